# TDC bench too slow for CI

A tdc bench run with a coarse step cost 9 to 12 CPU-minutes, at or over the 10 minutes a deck bench may take, and CI runs the bench 31 times. Most of it went into the 64-cycle wait after the first coarse step (640 ns of the whole line in compensation mode), which ran at the 20 ps step limit that the tap times need. The deck also used ngspice's Sparse solver, and read PVT_CAP 32 twice and every walk code again after the bracket search.

We now solve with KLU and let the run step up to 1 ns. A 6.7 GHz sine on a lone capacitor holds the step near 18 ps through its own truncation error while it swings, and the control block silences it for the wait and for the power cycle. The read of PVT_CAP 32 after the wait counts for the walk, the bracket search aims each read at the code where the sum should reach 50, and the walk over the last codes takes the search's reads. At tt -40 C the run fell from 6.9 to 5.2 CPU-minutes on the same cells, with the held code, coarse code and sums unchanged and the step within 0.1%.

The wait alone still costs about 2.5 CPU-minutes, because the line switches all through it and each nanosecond takes about 140 Newton iterations at any step limit above 50 ps (200 at 20 ps). Runs with a coarse step therefore still took 5.2 to 7.1 CPU-minutes where timed, and 4.8 to 9.9 minutes of wall time each on a machine shared with other simulations, against 9 to 12.4 before.

Seen on the tdc bench, schematic, at tt (1.8 V, -40 C, ref_duty 0.5) timed with /usr/bin/time on one ngspice thread, and at tt, ss and ff at -40 and 125 C through signoff sim, on a machine shared with other simulations.
