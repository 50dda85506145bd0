# Divider miscounts after its third cell has been gated off, ff 125 C

At ff, 125 C and 1.71 V the divider bench found one wrong period at 0.3 GHz: the first period of ratio 8 after two periods of 7 ran 4 input cycles instead of 8. Every other period at 0.3 GHz, and every period at 0.75 and 1.8 GHz, was right, and the other crossings gave no wrong period. Because the 0.3 GHz run failed, the bench reports fmax_ok_ghz = 0 as well.

For ratios 4 to 7 the third 2/3 cell gets no clock (clk2_gated is held low while ratio3_held is low). Its TSPC nodes then float. At 0.3 GHz the ratios 4 to 7 last about 150 ns before the word returns to 8, and at 125 C on ff devices the cell's output clk3 leaked up from 0 V to 1.17 V over that time, past mid-rail, so the cell restarted from the wrong state when ratio 3 rose and the first count came out short. At 0.75 GHz the same ratios last only about 60 ns and the count is right.

In the loop this can happen at ff and high temperature whenever N sits just above 6 or 7, where the modulator asks for a ratio of 8 or more only now and then, and each miscount is a phase step of several DCO cycles. The cell needs a defined state while it is gated, for example a keeper on clk3 like the one that already holds mod2. No circuit was changed here, so the other benches did not need a rerun. The row stays unmet at this crossing.

Shown by the divider bench at ff, 1.71 V, 125 C (schematic), and by a rerun of its 0.3 GHz part with every node saved.
