# Noise: supply tone reaches the DCO around the regulator

A 10 mVpp tone at 1 MHz on the whole 1.8 V supply moved the first DCO by 970 kHz peak to peak at tt (206 ps pp of time error free running, 240 ps pp through the loop, whose response peaks near its bandwidth). At ss and ff the run gave 254.3 and 214.5 ps pp through the loop. The specification allows 40 ps pp. The plan had counted only the regulator's path, 0.28 mVpp on vreg at most, for 31 ps.

## Paths

We found the paths by running the same deck with the tone on one supply net at a time (`python3 -m caddis.noise shares`, tt, schematic, outside CI). Each run is the DCO at its lock setting with its regulator, bias block and loads on transistors, 1 us of tone after 100 ns. The amplitudes are free running and add as phasors.

| Path | Tone on | First DCO | First DCO, phase against the whole | Current DCO |
|---|---|---|---|---|
| regulator | the ldo's vdd | 4.5 ps | -132 degrees | 4.0 ps |
| bias block | the bias cell's vdd | 5.7 ps | -109 degrees | 3.8 ps |
| the DCO's own vdd pin | MP5 and MP6, the band bank's inverters and the output stage | 63.5 ps | -2 degrees | 3.4 ps |
| the logic's pins | the drivers of the fine, band and range bits, en and the enables | 36.0 ps | -2 degrees | 35.9 ps |
| every net together | | 102.0 ps | 0 | 38.4 ps |

The first DCO ran at range 4, band 7, fine 132 and the current one at fine 134. In the first DCO the four paths added as phasors to 95.4 ps, and the rest was the loads' own supply (the first divider cell and the switch) and the fits' scatter.

The DCO's own pin was the largest path. MP5 is a diode on vdd and MP6 mirrored it into MN18, so the tone on vdd changed the drain voltage of both long devices, and MN17, whose drain is MP5's diode, sits close to triode. In the whole-supply run nbias moved by 32 uV peak at 1 MHz, and at about 1% a millivolt on the ring that is 240 kHz peak, or about 50 of the 63.5 ps. The bias filter sits before that mirror and did nothing for it.

## Fix

MP6's gate now has its own filter, R2 and a 38 pF PMOS capacitor to vdd with a corner near 7 kHz (doc/failures/noise-bias-mirror.md). Above the corner the gate follows vdd through the capacitor, so MP6's gate-source voltage holds and MN17's part of the tone is filtered out. The model bench at tt, N 7.5 (schematic, outside CI, an estimate) now gives 392.8 kHz pp, 83.4 ps pp free running and 97.0 ps pp through the loop, against 970 kHz, 205.9 and 239.7 ps before. The shares runs on the current DCO (4.4 to 5.4 CPU-minutes a path on a busy machine) put its own pin at 3.4 ps, 7% of the whole as a projection, and the logic's pins at 35.9 ps, 93% of it. The logic's pins are now nearly the whole path.

The logic's pins are not changed yet. Their high level is the supply: en on the ring's pull-down switches (MN4 to MN6) and on the comparators' NMOS tails (MN62 and MN68), range2 on a segment switch of the sink, and the fine bits that are high at the lock code on their varactors. We split that path with the tone on one group of pins at a time (same deck, current DCO, tt, outside CI, 4.9 to 5.2 CPU-minutes a run):

| Pins carrying the tone | Amplitude, free running |
|---|---|
| en | 31.5 ps |
| the fine bits (7, 2 and 1 high at code 134) | 3.1 ps |
| the range bits (range2 high) | 0.7 ps |
| every logic pin | 35.9 ps |

So en is nearly all of it. Inverters inside the DCO on vreg could re-drive en onto MN4 to MN6 and the two tails. Their gates would then sit at vreg (1.37 to 1.56 V across the corners in the dco_alone runs) instead of 1.8 V, which weakens the switches at the top range and the comparators' tails, so fmax and the duty would have to be measured again. The fine bits matter less, and for them the varactors' high level sets the fine gain, while the charge of a fine bit's change would come from the regulator once a reference period. The band bank's inverters and the output stage also stay on vdd. supply_jitter stays on the pending list. At ss and ff the model bench on the current DCO gave 139.5 and 84.7 ps pp through the loop (254.3 and 214.5 before).
