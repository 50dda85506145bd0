# Reference load from the front end unbalanced the PFD delays

With the new reference paths in tdc_front, the ref net carries a NAND input, an inverter input and about 30 um of wire, around 14 fF, while div carries only the PFD. The logic driver slowed the ref edge by that load, and delay_mismatch_ps went from 1.4 to 16.6 ps in the pfd bench at tt.

A 2 by 2 um cap_mim_m3_1 on div inside the pfd cell now matches the load. Note that the pfd bench now loads start and stop with the real 28-cell line, because the lumped loads it used before left out most of the flop clock gates.

Seen on the pfd bench, schematic, at tt (1.8 V, 25 C).
