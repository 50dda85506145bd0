# Divider miscounts after its third cell has been gated off, ff 125 C

At ff, 125 C and 1.71 V the divider bench found one wrong period at 0.3 GHz: the first period of ratio 8 after two periods of 7 ran 4 input cycles instead of 8. Every other period at 0.3 GHz, and every period at 0.75 and 1.8 GHz, was right, and the other crossings gave no wrong period. Because the 0.3 GHz run failed, the bench reported fmax_ok_ghz = 0 as well.

For ratios 4 to 7 the third 2/3 cell gets no clock (clk2_gated is held low while ratio3_held is low). Its div_eval node is then precharged high and its clock is low, so neither M11 nor M12 conducts and clk3 floats. At 0.3 GHz the ratios 4 to 7 last about 150 ns before the word returns to 8, and at 125 C on ff devices clk3 leaked up from 0 V to 1.17 V over that time, past mid-rail, so the cell restarted from the wrong state when ratio 3 rose and the first count came out short. Only mod2 had a keeper.

In the loop this is worse than in the bench. At N just above 6 the modulator asks for 8 only now and then, so the cell can stay gated for microseconds, and each miscount is a phase step of several DCO cycles.

We added a keeper on clk3 in `netlist/divider.spice`: a minimum nfet to ground, driven by a minimum inverter of ratio3_held, so it holds clk3 low (its state at the load point) whenever the cell is gated and is off before the gated clock returns. The divider bench gained a fourth run, at 0.3 GHz, in which the word ring stops on one ratio below 8 for 2.2 us and then moves on to 8. Every period of that run must last the word it was given, the stretch below 8 must last at least 2 us, and it must end in a period of 8 (the divider_hold row).

| Run | Keeper | hold_errors | ratio_errors | fmax_ok_ghz |
|---|---|---|---|---|
| ff, 1.71 V, 125 C | none | 1 | 1 | 0 |
| ff, 1.71 V, 125 C | clk3 keeper | 0 | 0 | 1.8 |

In the run without the keeper the held-ratio run's first period of 8 after the hold counted 4, as the 0.3 GHz ratio run did. With the keeper every period was right at tt, ss and ff and at the four crossings, and the divider's power at 0.75 GHz stayed at 0.089 to 0.111 mW.

Shown by the divider bench (schematic) through `signoff sim`, at ff, 1.71 V, 125 C with and without the keeper, and at the CI corners and the crossings with it.
