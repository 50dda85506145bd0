# clk_switch: shortest output phase below 560 ps at ss with the real DCO

With the ideal 48.5% stand-in clock, the bypass testbench gave a shortest output phase of 605.4 ps at ss (1.71 V, 125 C). With the real DCO at 0.8 GHz (band 15, fine code 216) it gave 547.2 ps at ref_duty 0.49, which misses the specification's 560 ps.

The DCO output itself runs at 45.9% duty at this corner, 2.6 points under the 48.5% that the plan budgets for it, and the switch and buffer take a further 1.96 points, which is their whole share of 2 points. A DCO at 48.5% would give about 582 ps through the same switch and buffer, so the DCO output stage is the first place to look. The switch and buffer have no margin left at ss either, although they lose only 0.87 points at tt.

Shown by the bypass testbench at ss, 1.71 V, 125 C, ref_duty 0.49, schematic.

The switch and buffer lost more than their share because the DCO's output device pulls up through a 3 um PMOS against a 3 um NMOS, so its rising edge is much slower than its falling one, and a slow input edge delays the rising path of every gate behind it. Driven by a sharp clock in a short deck of the switch and buffer alone, the same two lose only 1.4 points at ss. We lowered the threshold of the DCO gate in the switch (PMOS 0.95 to 0.85 um, the two NMOS 1.05 to 1.15 um) and widened the buffer's first NMOS from 2 to 2.2 um. In that deck, driven through a copy of the DCO's output inverter, the switch now moves the duty by -0.16, -0.13 and -0.06 points and the buffer by +0.48, +0.15 and +0.75 points at the tt, ss and ff corners (schematic).

In the bypass testbench with the DCO that has the range trim (range 4, band 15, fine code 44 at ss), the DCO runs at 48.1% duty, the switch and buffer together move it by +0.18 points, and the shortest output phase is 601.9 ps at both reference duties (bypass testbench, ss, 125 C, schematic).
