# Loop bench over its 40 CPU-minutes a corner

The loop bench took 41.1, 44.3 and 44.9 CPU-minutes at tt, ss and ff outside CI, and 50.0 at ff in the clean-clone CI run, against 40 a corner. The settling run (16.4 to 17.2) and the step run (11.5 to 13.4) are two thirds of it, the snapshot 4.8 to 5.2 and the block decks 3.7 to 4.2.

Both long runs spend their time in Newton iterations at the step limit. In a tt run of the unchanged bench on this machine the whole IP took about 6 ms an iteration and 4.2 iterations a time point, every point at the 50-a-cycle limit, and the snapshot's core about 0.9 ms an iteration, again 4.2 a point. The IP's operating point took 1,735 iterations of some 60 ms each in gmin stepping (117 s), while the probe, step and lor runs solve theirs from its card in about 15 iterations. No operating point is solved twice in the bench, so there was nothing to gain there.

## What was cut

- The snapshot's second try is aimed with the tuning law's mean code step scaled through the core's frequency, rather than with the fitted gain at the law's code. This follows the law's bend over the 71 codes that the core needs at ss, where the fitted gain left the second try outside the three-code window and took a third 0.8 us try. From the third try on the core's own gain between its last two tries is used, as before. At tt the new aim gives fine code 137 from the first try's 747.34 MHz, the same code as before, so the tt figures are unchanged by it.
- The step run and the model step run end 6 ns after the 100th reference edge past the first, the last edge that the comparison reads, instead of lasting 1.05 us (about 35 ns less).
- The settling run ends 0.12 us after the gear's release plus the microsecond of hold (2.35 us at tt) instead of lasting 2.4 us. The earlier runs settled within 50 ns of the release.

Tolerances and time steps were not touched.

## What was tried and dropped

We ran the snapshot's core from its operating point to 2.4 us, past fast_start's release, at four times the time step (107 ps), and then from those nodes at the normal step to the same 3 us instant. The coarse part took 150 CPU-seconds, where the same 2.4 us at the normal step takes about 355. But at 3 us the core ran at 745.88 MHz against 747.34 MHz in the continuous run at fine code 131 (3.5 fine codes), with vreg 0.4 mV higher. The fine and band capacitors' bottom plates float where their switch is off, and their mean level came out about 0.5 V lower after the coarse steps (plate1_2 at 0.23 V against 0.77 V). That slow state sets the ring's load, so the coarse start moves the snapshot and was dropped.

## Result

The tt and ff runs with these cuts are listed in the README's loop bench section. This machine was shared with other benches at a load of 7 to 11 on eight cores during those runs, and the same decks took 1.5 to 2 times the CPU of the earlier runs (the snapshot's first 3 us run 444 CPU-seconds at tt here), so the totals are not comparable with the 40-minute limit. The cuts save about 4% of the settling run and 3% of the step run, and a 0.8 us try where the second try now lands, which does not bring the bench within 40 CPU-minutes on the earlier machine either. loop_bench_cpu stays pending.
