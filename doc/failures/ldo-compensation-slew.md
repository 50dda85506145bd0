# LDO recovery slowed by a large Ccomp

To reach 34 dB at 1 MHz into a 3 mA ideal load at ss we first widened the pass device to 1150 um, grew Cout to 1.1 nF, and doubled Ccomp to 90 pF with Rzero at 11.6 kOhm to keep the no-load phase margin. The small-signal figures were good (34.1 dB at ss with 3 mA, phase margin at least 46 degrees from 0 to 4 mA over tt, ss and ff), but the rail recovered from a 0 to 1.1 mA step twice as slowly as before. At tt, vreg was still 49 mV low 0.7 us after the step (25 mV before) and 18 mV low after 1.5 us. In the ldo bench the mean of vreg still rose by 12.6 mV from 1.2 to 2.2 us after the DCO started to 2.2 to 3.2 us.

The cause is slew. A load step moves the pass gate by about 240 mV, and the OTA can charge Ccomp only with its tail current, so the gate takes Ccomp x 0.24 V / 40 uA, about 0.5 us with 90 pF.

We kept Ccomp at 45 pF and took the margin from elsewhere. Cout is 810 pF, which holds the margin at 4 mA, and the pass device is 850 um. The feedback divider now carries a 26 uA floor so that the no-load crossover moves up, and the tail drops to 35 uA to pay for it and lower the 4 mA crossover. The input pair is 20/0.5, which cuts its gate load on the feedback node to a quarter. Recovery is back near the previous loop, 30 mV at 0.7 us and 6 mV at 1.5 us at tt (25 mV and 4 mV before). The price is rejection into a 3 mA ideal load, 32.4 dB at ss, which is no longer what the specification's row measures (see ldo-psrr.md).

Shown by a 0 to 1.1 mA load-step deck and AC sweeps at tt, ss and ff (schematic), outside the ldo bench.
