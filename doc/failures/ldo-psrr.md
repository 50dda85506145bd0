# LDO supply rejection at 1 MHz

The first loop (Cout 200 pF, Rzero about 3.7 kOhm, 25 uA tail) gave 26.9 dB at 1 MHz with 3 mA, against the 34 dB budget.

The pass device sits at only 300 mV source-drain, where its output conductance is about 1 mS at 3 mA (L = 0.3 um), and a longer device buys back no rejection because its gate capacitance grows faster than its output resistance. Rejection then comes from loop gain at 1 MHz, which is set by Gm x Rzero x gm(pass). A larger Rzero moves the pole of Rzero with the pass gate capacitance below the crossover, so phase margin at 4 mA falls under 45 degrees first. A resistive load in place of the current source (500 Ohm) changed the figure by under 1 dB.

We raised the tail to 40 uA, grew Cout to 300 pF, and added a 0.9 pF feedforward capacitor across the upper feedback resistor for phase lead. Rejection is now 30.7 dB at tt (28.1 dB at ss, 32.0 dB at ff), still short of 34 dB. In this topology each doubling of the output capacitance or of the OTA current buys about 3 dB at the same phase margin.

Shown by the ldo bench at tt, iload 3m (schematic).

The next loop (pass device 700 um, Cout 450 pF) gave 33.0 dB at tt and 29.7 dB at ss, still into a 3 mA ideal current load. At ss the pass device has only 285 mV across it and sits close to triode at 3 mA, so its output conductance is high and the loop gain at 1 MHz is only 22 dB. That load was also the wrong condition, because the row is about the DCO. The ldo bench now measures the rejection into the DCO itself, running near 0.75 GHz from the bias block, and keeps the 3 mA small-signal figure as psrr_ideal_db for comparison.

The pass device is now 850 um wide, so it sits nearer saturation at ss, with the compensation changes of ldo-compensation-slew.md. Into a 3 mA ideal load this gives 32.4 dB at ss, and 38.4 dB at ss into 0.73 mA, which the DCO drew at one setting near 0.75 GHz in an earlier run. Into the DCO the figure is higher again. We expect this is the ring's current rising with vreg, which loads the rail like a conductance, but we have not separated that effect. To check the transient extraction we ran the same two-run fit with an ideal 0.73 mA load in place of the DCO at ss. It gave 38.40 dB, the same as the AC analysis.

The ldo bench now reads as below (schematic, tt at 25 C, ss at 125 C, ff at -40 C). The DCO settings are the ones its search picked for fine code 128.

| Figure | tt | ss | ff |
|---|---|---|---|
| psrr_db, into the DCO | 40.8 dB | 40.5 dB | 39.5 dB |
| DCO range, band, frequency, current | 2, 14, 0.746 GHz, 1.17 mA | 4, 9, 0.757 GHz, 1.35 mA | 1, 13, 0.748 GHz, 1.15 mA |
| psrr_ideal_db, 3 mA ideal load | 35.3 dB | 32.4 dB | 36.5 dB |
| pm_deg at 0 and 4 mA | 47.6, 49.5 | 46.3, 53.2 | 51.0, 47.2 |
| dropout_mv at 0 and 4 mA | 306.4, 314.8 | 288.2, 299.3 | 323.5, 330.1 |
| iq_ua, most of the three runs | 67.5 | 62.5 | 77.8 |

Shown by the ldo bench at tt, ss and ff, and by a copy of its rejection run at ss with the DCO off and a 0.73 mA ideal load (schematic).

