# Loop bench over its 40 CPU-minutes a corner

The loop bench took 41.1, 44.3 and 44.9 CPU-minutes at tt, ss and ff outside CI, and 50.0 at ff in the clean-clone CI run, against 40 a corner. The settling run (16.4 to 17.2) and the step run (11.5 to 13.4) are two thirds of it, the snapshot 4.8 to 5.2 and the block decks 3.7 to 4.2.

Both long runs spend their time in Newton iterations at the step limit. In a tt run of the unchanged bench on this machine, stopped during its settling and step runs, the whole IP took about 6 ms an iteration and 4.2 iterations a time point, every point at the 50-a-cycle limit, and the snapshot's core about 0.9 ms an iteration, again 4.2 a point. The IP's operating point took 1,735 iterations of some 60 ms each in gmin stepping (117 s), while the probe, step and lor runs solve theirs from its card in about 15 iterations. Only the snapshot core's operating point is solved twice, in a check deck and in its first run, and that takes seconds, so there was nothing to gain there.

## What was cut

- The snapshot's second try is aimed with the tuning law's mean code step scaled through the core's frequency, rather than with the fitted gain at the law's code, so that it follows the law's bend where the core needs many codes (71 at ss). At tt it gives fine code 137 from the first try's 747.34 MHz at 131, the same code as before, and two tries. At ff the first try ran at 758.34 MHz at fine code 141 and the aim gave 124, as the fitted gain would have, but the core ran at 745.55 MHz there. Its own gain was 0.752 MHz a code against the fitted 0.488, and a third try at 130 was needed. The core's gain is not known before its second try, so the new aim saved no try at tt or ff, and ss was not rerun.
- The step run and the model step run end 6 ns after the 100th reference edge past the first, the last edge that the comparison reads, instead of lasting 1.05 us (about 35 ns less).
- The settling run ends 0.12 us after the gear's release plus the microsecond of hold (2.35 us at tt) instead of lasting 2.4 us. The earlier runs settled within 50 ns after the release, and the tt run here 70 ns before it.

Tolerances and time steps were not touched.

## What was tried and dropped

We ran the snapshot's core from its operating point to 2.4 us, past fast_start's release, at four times the time step (107 ps), and then from those nodes at the normal step to the same 3 us instant. The coarse part took 150 CPU-seconds, where the same 2.4 us at the normal step takes about 355. But at 3 us the core ran at 745.88 MHz against 747.34 MHz in the continuous run at fine code 131 (3.5 fine codes), with vreg 0.4 mV higher. The fine and band capacitors' bottom plates float where their switch is off, and their mean level came out about 0.5 V lower after the coarse steps (plate1_2 at 0.23 V against 0.77 V). That slow state sets the ring's load, so the coarse start moves the snapshot and was dropped.

## Result

The tt and ff runs with these cuts are in the README's loop bench section. This machine was shared with other benches at a load of 7 to 12 on eight cores during those runs, and the same decks took 1.5 to 2 times the CPU of the earlier runs (the snapshot's first 3 us run took 444 CPU-seconds at tt here), so their totals of 87.9 CPU-minutes at tt and 107.2 at ff cannot be set against the 40-minute limit. The cuts save 2 to 3.5% of the settling run and about 3.5% of the step run, which is under a CPU-minute a corner at the earlier machine's pace, so the bench still misses its limit and loop_bench_cpu stays pending. A larger cut has to come from the settling run's time step or the snapshot's tries, and each of those needs its own check that the edges and the snapshot's state do not move.
