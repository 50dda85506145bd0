# Drawn DCO misses 0.8 GHz at ss

The drawn DCO reaches 0.8 GHz at tt and ff, but not at ss. The dco_alone bench (range 7, band 15, fine 255, loaded by the divider cell and the bypass switch's inputs, bias and regulator schematic) gives, in GHz:

| Netlist | tt -40 C | tt 125 C | ss -40 C | ss 125 C | ff -40 C | ff 125 C |
|---|---|---|---|---|---|---|
| schematic without wire loads | 1.2185 | 1.2992 | 1.0011 | 1.0969 | 1.5349 | 1.5624 |
| extracted, first floorplan | 0.7742 | 0.8509 | 0.6345 | 0.7167 | 0.9656 | 1.0230 |
| extracted, ring nodes spaced | 0.8017 | 0.8785 | 0.6569 | 0.7398 | 1.0000 | 1.0556 |
| extracted, ring reset, comparators and band units nearest the spines | 0.8217 | 0.8989 | 0.6736 | 0.7576 | 1.0241 | 1.0790 |

The extracted ring runs at 0.67 to 0.69 of the schematic without wire loads. The extraction puts 235, 243 and 212 fF of wiring on ring1, ring2 and ring3 (302, 278 and 221 fF in the first floorplan), against the 20 fF a node that the schematic estimates. Every ring node reaches ten rows (the ring's three, its band bank and fine bank rows, and the output stage), and in this floorplan each row joins it through a metal4 track of up to 200 um, and the rows are joined by a metal3 spine of 100 to 135 um at the left edge. The fine bank's rows are the widest, with ring tracks of about 165 um.

Attempts:

1. First floorplan, tracks and spines at the minimum pitch: 0.6345 GHz at ss, -40 C.
2. The ring nodes' spines and tracks get a free slot on each side, which takes about 26 fF off each node on average: 0.6569 GHz (+3.5%).
3. Shorter ring tracks over the output stage, with the comparators in a row of their own (input pairs first), and again with the comparators, latch and drivers in one row: ring1 and ring2 lost another 7 to 9 fF, but the output stage stopped toggling in both (doc/failures/dco-layout-output-stage.md), so the output stage's rows of attempt 2 were kept.
4. The ring reset device first in its row, the comparators first in theirs (each comparator's devices still together), and the band units ahead of their switches, so that the ring tracks end sooner: 0.6736 GHz (+2.5%), with ring1 down from 257 to 235 fF. A second free slot on each side of the ring nodes took only 4 to 8 fF more off them in an extraction, about 1% by the fit below, and was not kept.

At ss, -40 C the row needs 19% more frequency. Fitting f to 1/(C0 + Cw) over attempts 1 and 4 gives C0 near 370 fF a node, so 19% needs the wiring down to about 130 fF a node, about half of what this row-and-channel floorplan gives. What is left is a re-tune of the ring and banks in the schematic and the drawing together (the sink's current at range 7, or smaller band and fine banks with the fine span and band overlap held), or a floorplan that places each node's band and fine banks beside its ring stage. Neither fitted in this change.

Shown by `signoff sim signoff/caddis_dco.toml dco_alone --corner C` at tt, ss and ff, with `--schematic` for the first row.
