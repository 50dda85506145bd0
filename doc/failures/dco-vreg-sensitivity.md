# DCO sensitivity to vreg

An unstarved ring moved 935 MHz/V at 0.71 GHz, more than twice the 400 MHz/V budget, because both devices run close to threshold on 1.5 V.

A shared starving tail for all three pull-downs did not help. The ring draws its current in short pulses, so the tail node bounced and the mirror spent most of the cycle in triode. Separate mirror transistors (W = 1 um, L = 0.5 um, mult 104) under each stage starve only the falling edge. This brought the figure down to about 580 MHz/V at 0.75 GHz, which still misses the budget.

Shown by the dco testbench (vreg_sens_mhz_per_v) at tt, 25 C. Still open: starving the rising edge as well, or a stronger tail with a larger swing loss, are the next candidates.
