# Noise: supply tone reaches the DCO around the regulator

A 10 mVpp tone at 1 MHz on the whole 1.8 V supply moves the DCO by 970 kHz peak to peak at tt (206 ps pp of time error free running, 240 ps pp through the loop, whose response peaks near its bandwidth). At ss and ff the run gave 254.3 and 214.5 ps pp through the loop. The specification allows 40 ps pp. The plan had counted only the regulator's path, 0.28 mVpp on vreg at most, for 31 ps.

We found the paths by running the same deck with the tone on one supply net at a time (`python3 -m caddis.noise shares`, tt, schematic, outside CI). Each run is the DCO at its lock setting with its regulator, bias block and loads on transistors, 1 us of tone after 100 ns.

| Path | Tone on | Time-error amplitude, free running | Phase against the whole |
|---|---|---|---|
| regulator | the ldo's vdd | 4.5 ps | -132 degrees |
| bias block | the bias cell's vdd | 5.7 ps | -109 degrees |
| the DCO's own vdd pin | MP5 and MP6, the band bank's inverters and the output stage | 63.5 ps | -2 degrees |
| the logic's pins | the drivers of the fine, band and range bits, en and the enables | 36.0 ps | -2 degrees |
| every net together | | 102.0 ps | 0 |

The four paths add as phasors to 95.4 ps, and the rest is the loads' own supply (the first divider cell and the switch) and the fits' scatter.

The DCO's own pin is the largest path. MP5 is a diode on vdd and MP6 mirrors it into MN18, so the tone on vdd changes the drain voltage of both long devices. In the whole-supply run nbias moved by 32 uV peak at 1 MHz, and at about 1% a millivolt on the ring that is 240 kHz peak, or about 50 of the 63.5 ps. The bias filter sits before that mirror and does nothing for it. The logic's pins come next. Their high level is the supply: en on the ring's pull-down switches (MN4 to MN6), range2 on a segment switch of the sink, and the two fine bits that are high at fine code 132 on their varactors. We did not split that path further.

The fix belongs in the DCO: the mirror and the enable and range switches want the regulated rail or a filter on nbias, and the fine bank a level that does not follow the supply. It is not built yet, so supply_jitter stays on the pending list with the figures of the model bench at each corner.
