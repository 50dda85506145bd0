# Loop settling run too short for the slow tail at ss

In the clean-clone CI run after the DCO's output latch was widened and the TDC front end got its phase latch, the loop bench's settling run at ss settled 1.352 us into its 2.352 us run, 0.2 ns too late for the microsecond of hold that the lock figure needs. The bench therefore printed tie_pp_ps over the whole run from the start of acquisition (4149.76 ps), and lock_transistors missed its 500 ps at ss. tt and ff settled at 1.20 and 1.15 us.

## What the runs show

The settling run ended 0.12 us after the gear's release plus the microsecond of hold, because the runs until then had settled between 70 ns before and 50 ns after the release. At ss the output's time error, averaged over each reference cycle, now rises slowly after the release, from -83 ps at 1.21 us to +211 ps at 1.76 us against its final mean, and comes back within 100 ps only at 2.25 us, while the fine code moves from 117 to 119. Each end of the run sets its own final mean, so the settling instant moved with the run's length: 1.352 us in the 2.35 us run, none at all in a 2.53 us run, 2.252 us in a 3.03 us run.

The same bench on the tree before both circuit changes settled at 1.202 us at ss (tie_pp_ps 66.3 ps). With the TDC front end of that tree and the widened DCO latch it settled at 1.352 us, as with both changes, so the later settling comes with the DCO's change. The tuning fit at ss moved by 51 kHz at the 0.75 GHz code (0.749052 to 0.749103 GHz at fine code 118), and the TDC fit did not move (173.45 and 173.40 ps of line offset). The mechanism of the slow rise is not traced.

The cycle model (`caddis/cycle_model.py`) at N 7.5, with the loop bench's fitted step, line offset and gains at each corner, settles up to 0.82, 0.75 and 1.17 us after the release at tt, ss and ff over 64 starts. The runs of 0.12 us after the release were inside that spread only by the start they had.

## Attempts

Each is `signoff sim signoff/caddis.toml loop` at the corner outside CI, schematic, user and system time of the whole bench.

| Run end after the release plus 1 us | Corner | Settled | tie_pp_ps | CPU minutes |
|---|---|---|---|---|
| 0.12 us (2.35 us), CI | ss | 1.352 us, 0.2 ns late | 4149.76, whole run | 39.3 |
| 0.3 us (2.53 us) | ss | never | 4149.76, whole run | 30.6 |
| 0.8 us (3.03 us) | ss | 2.252 us, 0.22 us late | 4149.76, whole run | 42.5 |
| 0.8 us (3.03 us) | tt, ff | 1.162, 1.152 us | 56.9, 46.2 | 43.3, 47.3 |
| 1.2 us (3.43 us at tt and ss, 3.40 us at ff) | tt, ss, ff | 1.162, 2.332, 1.152 us | 50.7, 93.2, 56.8 | 38.3, 35.9, 43.4 |

The 0.8 and 1.2 us runs went three at a time beside each other on eight cores. The cycle model's figures come from calls of its settling_run with N 7.5 and each corner's fitted step, offset, gains and held cycles from the CI run.

## Fix

The settling run now ends 1.2 us after the gear's release plus the microsecond of hold, which covers the cycle model's spread at every corner (1.17 us at ff) and the 1.10 us at ss. At ss it settles with 100 ns to spare. The run is 1.08 us longer than before, which costs about 5 CPU-minutes a corner at this machine's pace (settling runs of 16.9 to 20.7 CPU-minutes), so the loop bench stays over its 40 CPU-minutes at ff and loop_bench_cpu and ci_time stay pending. Tolerances and time steps were not touched, and the 100 ps settling test is unchanged.
