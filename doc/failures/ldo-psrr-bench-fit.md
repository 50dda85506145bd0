# LDO rejection bench read the wrong condition

The first form of the rejection run into the DCO picked the band from separate 250 ns runs, each starting the DCO from rest. The rail was still in its start dip when the frequency was measured, so every trial read about 7% low, and the run kept band 15 at 0.784 GHz at tt. In the same form the tone was fitted from 1.2 to 3.2 us, while the mean of vreg still rose by 12.6 mV from the first tone period to the second, and the fit gave 17.7 dB.

The search over range and band now runs inside the long run itself, from 0.5 us, with the codes stepped every 70 ns. A single run fitted from 3 us still moved by several dB between two nearly equal designs (34.0 and 45.2 dB at ss), and a single fit and a two-run fit of the same design differed by 2.3 dB. The rest of the start transient was leaking into the sine and cosine terms. The bench therefore runs twice with the tone's sign flipped and replays the same codes, and the tone is taken from the difference of the two fits. It fails if the two runs end on different codes, if the DCO is not within 0.7 to 0.8 GHz, or if vreg moves by more than 20 mV between the two tone periods. A smaller drift is allowed because it drops out of the difference. With an ideal 0.73 mA load in place of the DCO at ss, the two-run fit gave 38.40 dB, the same as the AC analysis.

Shown by the ldo bench at tt and ss (schematic).
