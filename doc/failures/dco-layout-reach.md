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

11. The top range segment (MN12) enlarged alone, from 84 to 100, 104, 106, 110 and 120 units, with its switch scaled. These were tried on the extracted netlist with the sink's cards edited, at ss, -40 C only. With 100 units the bench read 0.8010 GHz, but out fell only to 0.44 V and latch to 0.21 V. From 104 units up out had no edges. At 110 units the ring itself ran at 0.824 GHz (vstarve at 0.137 V), while latch fell only to 0.32 V and drive_b rose only to 0.79 V. So the output stage, not the ring, stops near 0.80 GHz at ss, -40 C. Its latch falls only after reset_b has lifted latch_b through the 2 um pull-up MP24, and that path did not finish within the 0.45 ns for which set_b was high.
12. Both input pull-ups of the latch (MP22 and MP24) at 4 um. On the edited netlist 110 units gave 0.8245 GHz and 120 units 0.8459 GHz, and stacked pull-downs of 6 um instead of 4 added nothing (0.8246). Drawn with 110 units and a 24 um switch, the caddis_dco run passed drc, lvs, pex and the fault, and dco_reach read 1.0133 / 1.0928 GHz at tt, 0.8246 / 0.9206 at ss and 1.2629 / 1.3070 at ff (-40 / 125 C), with the area (99,809 um2) and the ring nodes' wiring unchanged. The dco bench on the schematic then failed at ss. At 125 C the range search kept range 3, because band 8 of range 4 already read above 0.75 GHz, and band 15 of range 3 ended at 0.7344 GHz, so the bench found no 0.75 GHz setting. The current step from range 3 to 4 had grown from 15% to 33%. At -40 C the duty read 51.91% (51.35% before), and vreg moved 55.03 mV for the 60 mV supply step, outside the bench's 45 to 55 mV, so the vreg sensitivity was void. This was not kept.
13. Segments of 21, 47 and 106 units, so that no range step exceeds the first one (26%), with 254 units at range 7. At ss, 125 C band 15 of range 3 reached 0.7557 GHz, but 0.75 GHz then needed fine code 241 (the bench allows 16 to 239) while band 8 of range 4 still read above it, so the bench stopped again. The duty read 51.92% at ss, -40 C, 50.79% at ff, -40 C and 53.51% at ff, 125 C (52.47% before), and the vreg step 54.77 mV at ss, -40 C. Each ff run of the bench took 7.9 CPU-minutes on the shared machine. Only the schematic bench was run on it, and it was not kept.
14. A fixed part of 84 units and segments of 22, 44 and 97, which gives 247 units at range 7 (2.94 times range 0) with steps of 26% from range 0 to 1 and at most 21% above, and only MP24 at 4 um, which starts the latch's fall sooner. On the edited extracted netlist ss, -40 C gave 0.8100 GHz, and the same with MP24 at 3 um or MP22 also at 3 um. On the schematic the range search now held 0.75 GHz at ss, 125 C (range 4, duty 48.76%), and fmin at ff, 125 C rose to 0.4866 GHz (duty 50.24%). But the duty fell to 47.75% at ss, -40 C and 47.99% at ff, -40 C against the 48.5% floor, and vreg moved 55.89 mV at ss, -40 C (1.76 mA at range 6), so the vreg sensitivity was void there. Each run of the bench took 6.5 CPU-minutes at ss and 7.7 at ff on the shared machine, more than the 4.4 that the bench's time-out was set from. This was not kept.
15. As attempt 14 with MP24 at 3 um, on a copy of the schematic netlists. At ss, -40 C the duty read 48.79%, but vreg again moved 55.95 mV (1.75 mA at range 6), so the vreg sensitivity stayed void. At ff, -40 C the duty read 49.01%. The two runs took 7.2 and 8.2 CPU-minutes. This was not kept.

With the present drawing the ring nodes carry 137 to 165 fF, and ss, -40 C needs 5.1% more frequency for the limit. Fitting f to 1/(C0 + Cw) over attempts 4 and 5 (230 and 164 fF a node on average) gives C0 near 465 fF, so the limit needs about 125 fF a node and 0.84 GHz about 100 fF. Of what is left, 36 to 37 fF a node couples to vreg (the ring PMOS's sources and well, and vreg's own tracks), and 39 to 52 fF goes to vss, much of it in the tracks and spines that span seven rows. Scaling the ring's devices instead raises the frequency only on the wiring's share of the load (about 5% for 1.25 times the width), and it also raises fmin, which at ff, 125 C is already 0.469 GHz on the schematic against the 0.5 GHz limit, so it needs the range segments re-tuned with it. A floorplan with each node's banks in a column above its own stage is what remains besides the re-tune.

What these attempts show is that a re-tune of the sink alone does not close the row. Three things must be met together. First, the output stage stops near 0.80 GHz at ss, -40 C when drawn, so the latch needs a change, and each change tried moves the schematic's duty (with the range plans tried, both pull-ups at 4 um moved it by +0.6 points at ss, -40 C, and MP24 alone at 4 and 3 um by -3.6 and -2.6 points). Second, the range search needs every range step near 0.75 GHz at or below about 21% of the current, so with the fixed part unchanged range 7 can grow by only about 3%, and the rest must come from a larger fixed part, which raises fmin at ff, 125 C (0.469 GHz with 80 units against the 0.5 GHz limit). Third, the dco bench's vreg step at ss, -40 C reads 54.8 to 56.0 mV depending on the range that holds 0.75 GHz, against its window of 45 to 55 mV. Attempt 15 came closest. Its duty lies inside the window at both -40 C ends that were run, and the vreg step at ss, -40 C is what still fails. Neither tt nor the 125 C ends were run with it, and it was not drawn. The drawing and the schematic were left as they were before attempt 11.

The earlier analysis follows. At ss, -40 C the row needed 19% more frequency. Fitting f to 1/(C0 + Cw) over attempts 1 and 4 gives C0 near 370 fF a node, so 19% needs the wiring down to about 130 fF a node, about half of what this row-and-channel floorplan gives. What is left is a re-tune of the ring and banks in the schematic and the drawing together (the sink's current at range 7, or smaller band and fine banks with the fine span and band overlap held), or a floorplan that places each node's band and fine banks beside its ring stage. Neither fitted in this change.

Shown by `signoff sim signoff/caddis_dco.toml dco_alone --corner C` at tt, ss and ff, with `--schematic` for the first row. Attempts 11 to 15 were shown by `signoff run signoff/caddis_dco.toml` on the drawing of attempt 12, by `signoff sim signoff/caddis_dco.toml dco_alone --corner ss --at temp=-40` on copies of the extracted netlist with the sink's and the latch's cards edited (1.7 to 2.1 CPU-minutes a run), and by `signoff sim signoff/caddis.toml dco --corner C` at ss and ff on the schematic.
