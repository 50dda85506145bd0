# TDC bench too slow for CI

A tdc bench run with a coarse step cost 9 to 12 CPU-minutes, at or over the 10 minutes a deck bench may take, and CI runs the bench 31 times. Most of it went into the 64-cycle wait after the first coarse step (640 ns of the whole line in compensation mode), which ran at the 20 ps step limit that the tap times need. The deck also used ngspice's Sparse solver, and read PVT_CAP 32 twice and every walk code again after the bracket search.

We then solved with KLU and let the run step up to 1 ns. A 6.7 GHz sine on a lone capacitor holds the step near 18 ps through its own truncation error while it swings, and the control block silenced it for the wait and for the power cycle. The read of PVT_CAP 32 after the wait counted for the walk, the bracket search aims each read at the code where the sum should reach 50, and the walk over the last codes takes the search's reads. At tt -40 C the run fell from 6.9 to 5.2 CPU-minutes on the same cells, with the held code, coarse code and sums unchanged and the step within 0.1%.

That was still too slow. A clean-clone CI run on a slower machine of the same kind took 14 to 19 minutes a tdc run, and one run alone there took 18.9 CPU-minutes. On this machine the run at ss, -40 C and ref_duty 0.49 took 10.3 CPU-minutes, most of it in the wait, because the line switches all through it and each nanosecond takes about 140 Newton iterations at any step limit above 50 ps.

Three changes brought that run to 3.2 CPU-minutes:

- Every coarse step now restarts from the operating point at the new code, as later coarse steps already did, and the wait is no longer simulated. The operating point is the settled bias that the wait stands for. At ss, -40 C the read of PVT_CAP 32 at coarse code 2 gave a sum of 38 both after the simulated wait and after the restart, with steps of 249.28 and 248.90 ps.
- The guard swings only while the line is busy, from just before each rising edge to 1.5 ns after the high phase's stop, and from 0.5 ns before the low phase's start to the end of the slot. The bench takes both times from its first slot, which runs with the guard throughout. A first trial that let the guard rest over the whole low phase lost one count in each phase at code 5 and moved the held code, so the low phase keeps it.
- The extra reads of both ends of the bank and of PVT_CAP 32 after the walk are gone, with their figures (step_code0_ps, step_code63_ps and paced_sum_error). No row read them.

| Run (schematic, one ngspice thread) | CPU minutes | Slots | Held code | Step |
|---|---|---|---|---|
| ss, -40 C, ref_duty 0.49, before | 10.3 | 10 | 5 | 192.63 ps |
| ss, -40 C, ref_duty 0.49, after | 3.2 | 8 | 5 | 192.64 ps |
| tt, 125 C, ref_duty 0.51, after | 2.8 | 8 | 26 | 196.51 ps |

The sums of every code read in both ss runs are the same, and the steps agree within 0.03%.

Seen on the tdc bench through `signoff sim` with `--samples 0` on one core, timed with /usr/bin/time.
