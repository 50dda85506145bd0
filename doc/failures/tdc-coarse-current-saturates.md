# Coarse trim cannot shorten the step at ss

The coarse trim adds starving fingers in parallel with the fixed mirror. We first sized it as if the step fell as one over the current, but above about 200 fingers the step barely moves. Going from 200 to 240 fingers shortened the step at PVT_CAP 32 by 3% at tt, and at ss 125 C the step at PVT_CAP 0 only went from 183 ps to 178 ps across all four coarse codes. At that current the tail mirror leaves its saturation region and the series NMOS and the fixed capacitance on mid set the delay.

We therefore pointed the trim the other way. Coarse code 1 (150 fingers) is the start, codes 2 and 3 (200 and 240 fingers) serve the slow corners, and code 0 (110 fingers) slows the cell down for ff at -40 C, where PVT_CAP 63 at 200 fingers gave only 192 ps against the 205 ps the bank must reach. At ss the step at PVT_CAP 0 stays under 190 ps because of the fixed capacitance, not because of the trim, so that margin is small.

Seen on a step deck of the 28-cell line with the bias block, schematic, at tt, ss and ff and both temperature ends.
