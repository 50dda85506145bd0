# Trimmed TDC step below the tdc_step row

At tt the search held code 32 with a count sum of exactly 50 (high phase 23, low phase 27), yet the step at that code was 173 ps, under the 188 ps floor of the tdc_step row. Read as whole steps, the counts stood for 8.65 ns of line delay instead of one 10 ns reference period. Probing start, stop, the taps and the flops split the loss into four parts:

- The bench read the high phase from the first reference pulse after the DC point. The front end's RC then starts from 0 V instead of its periodic level, and start rose 3.07 ns after ref instead of 2.51 ns, so that phase was 0.56 ns short (23 counts against 25 on the next pulse).
- The cells were not alike. The NMOS bank switches pulled the shared PVT_CAP lines around, so the first cells took 250 ps and the last 165 ps, and the DC-start run that gives step_ps did not see the step that the counts saw (see the note on the bank gate kick).
- The sense flop decided late, about one count per phase (see the note on the sense flop).
- The first cell is about 40 ps slower than the others, because it is driven by start rather than by a tap.

The start and stop paths themselves were within 20 ps of each other in steady state. The bench now reads the high phase on the second reference pulse, the bank switches are PMOS, and the flop decides at the tap crossing. At code 32 the counts are 25 and 25 with a step of 199 ps in the compensation cycle, and the bench prints offset_ps, half the difference between 50 steps and 10 ns, to keep the remainder visible.

Seen on the tdc bench, schematic, at tt (1.8 V, 25 C, ref_duty 0.5).
