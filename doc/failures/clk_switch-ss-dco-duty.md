# clk_switch: shortest output phase below 560 ps at ss with the real DCO

With the ideal 48.5% stand-in clock, the bypass testbench gave a shortest output phase of 605.4 ps at ss (1.71 V, 125 C). With the real DCO at 0.8 GHz (band 15, fine code 216) it gave 547.2 ps at ref_duty 0.49, which misses the specification's 560 ps.

The DCO output itself runs at 45.9% duty at this corner, 2.6 points under the 48.5% that the plan budgets for it, and the switch and buffer take a further 1.96 points, which is their whole share of 2 points. A DCO at 48.5% would give about 582 ps through the same switch and buffer, so the DCO output stage is the first place to look. The switch and buffer have no margin left at ss either, although they lose only 0.87 points at tt.

This is not fixed yet. Shown by the bypass testbench at ss, 1.71 V, 125 C, ref_duty 0.49, schematic.
