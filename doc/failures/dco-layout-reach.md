# Drawn DCO misses 0.8 GHz at ss

The drawn DCO reaches 0.8 GHz at tt and ff, but not at ss. The dco_alone bench (range 7, band 15, fine 255, loaded by the divider cell and the bypass switch's inputs, bias and regulator schematic) gives, in GHz:

| Netlist | tt -40 C | tt 125 C | ss -40 C | ss 125 C | ff -40 C | ff 125 C |
|---|---|---|---|---|---|---|
| schematic without wire loads | 1.2185 | 1.2992 | 1.0011 | 1.0969 | 1.5349 | 1.5624 |
| extracted, first floorplan | 0.7742 | 0.8509 | 0.6345 | 0.7167 | 0.9656 | 1.0230 |
| extracted, ring nodes spaced | 0.8017 | 0.8785 | 0.6569 | 0.7398 | 1.0000 | 1.0556 |
| extracted, ring reset, comparators and band units nearest the spines | 0.8217 | 0.8989 | 0.6736 | 0.7576 | 1.0241 | 1.0790 |
| extracted, fine bank in wide fingers, output stage resized | 0.9092 | 0.9897 | 0.7442 | 0.8333 | 1.1345 | 1.1885 |
| extracted, stages at a 16 um pitch, two free slots beside the ring wires | 0.9296 | 1.0093 | 0.7609 | 0.8502 | 1.1595 | 1.2110 |

The extracted ring runs at 0.67 to 0.69 of the schematic without wire loads. The extraction puts 235, 243 and 212 fF of wiring on ring1, ring2 and ring3 (302, 278 and 221 fF in the first floorplan), against the 20 fF a node that the schematic estimates. Every ring node reaches ten rows (the ring's three, its band bank and fine bank rows, and the output stage), and in this floorplan each row joins it through a metal4 track of up to 200 um, and the rows are joined by a metal3 spine of 100 to 135 um at the left edge. The fine bank's rows are the widest, with ring tracks of about 165 um.

Attempts:

1. First floorplan, tracks and spines at the minimum pitch: 0.6345 GHz at ss, -40 C.
2. The ring nodes' spines and tracks get a free slot on each side, which takes about 26 fF off each node on average: 0.6569 GHz (+3.5%).
3. Shorter ring tracks over the output stage, with the comparators in a row of their own (input pairs first), and again with the comparators, latch and drivers in one row: ring1 and ring2 lost another 7 to 9 fF, but the output stage stopped toggling in both (doc/failures/dco-layout-output-stage.md), so the output stage's rows of attempt 2 were kept.
4. The ring reset device first in its row, the comparators first in theirs (each comparator's devices still together), and the band units ahead of their switches, so that the ring tracks end sooner: 0.6736 GHz (+2.5%), with ring1 down from 257 to 235 fF. A second free slot on each side of the ring nodes took only 4 to 8 fF more off them in an extraction, about 1% by the fit below, and was not kept.
5. The fine bank drawn with fingers of up to 4.8 um (bit 7 as 16 fingers of 4.8 um instead of 128 of 0.6 um), with the schematic's gate area. Its rows are a fifth as wide, and ring1, ring2 and ring3 carry 168.9, 177.1 and 146.3 fF (66 fF less each). The ring then ran at 0.834 GHz at ss, 125 C, and the output stage stopped there in the way described in doc/failures/dco-layout-output-stage.md, so at 125 C the bench found no edges, while -40 C gave 0.7442 GHz (+10.5%).
6. The latch's pull-downs and both output drivers doubled in the schematic and the drawing, for the drawn loads. The stage now follows the ring at every corner, and the last row of the table above is this drawing.
7. The input pairs of both comparators first in their row, so that the ring tracks end at the fourth pair. Ring1 and ring2 lost another 10.4 and 12.1 fF, but reset_b gained 10 fF (68.2 fF), and at ss, -40 C the output stopped after about 500 ns. This was not kept.
8. The fine fingers up to 9.6 um wide. The taller rows lengthen the spines, so each ring node gained about 2 fF, and ss, -40 C gave 0.7414 GHz. This was not kept.
9. The ring stages at a pitch of 16 um instead of 32, which shortens the ring tracks in the ring rows: 2 to 7 fF less a node, 0.7541 GHz.
10. A second free slot on each side of the ring nodes' spines and tracks. The coupling between ring1 and ring2 fell from 18.9 to 14.5 fF, the nodes carry 163.9, 165.0 and 136.9 fF, and ss, -40 C gives 0.7609 GHz (the last row of the table). The area grew from 94,922 to 99,809 um2.

With the present drawing the ring nodes carry 137 to 165 fF, and ss, -40 C needs 5.1% more frequency for the limit. Fitting f to 1/(C0 + Cw) over attempts 4 and 5 (230 and 164 fF a node on average) gives C0 near 465 fF, so the limit needs about 125 fF a node and 0.84 GHz about 100 fF. Of what is left, 36 to 37 fF a node couples to vreg (the ring PMOS's sources and well, and vreg's own tracks), and 39 to 52 fF goes to vss, much of it in the tracks and spines that span seven rows. Scaling the ring's devices instead raises the frequency only on the wiring's share of the load (about 5% for 1.25 times the width), and it also raises fmin, which at ff, 125 C is already 0.469 GHz on the schematic against the 0.5 GHz limit, so it needs the range segments re-tuned with it. That re-tune, or a floorplan with each node's banks in a column above its own stage, is what remains.

The earlier analysis follows. At ss, -40 C the row needed 19% more frequency. Fitting f to 1/(C0 + Cw) over attempts 1 and 4 gives C0 near 370 fF a node, so 19% needs the wiring down to about 130 fF a node, about half of what this row-and-channel floorplan gives. What is left is a re-tune of the ring and banks in the schematic and the drawing together (the sink's current at range 7, or smaller band and fine banks with the fine span and band overlap held), or a floorplan that places each node's band and fine banks beside its ring stage. Neither fitted in this change.

Shown by `signoff sim signoff/caddis_dco.toml dco_alone --corner C` at tt, ss and ff, with `--schematic` for the first row.
