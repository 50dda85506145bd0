# Trimmed TDC step below the tdc_step row

At tt the search holds at code 32 with a count sum of exactly 50 (high phase 23, low phase 27), yet the step at that code is 173 ps, under the 188 ps floor of the tdc_step row. The counts add up to 8.65 ns of line delay rather than one 10 ns reference period. About 0.8 of a step per phase is expected, because q0 needs the start edge to pass the first cell. The remaining 0.5 ns per phase is not accounted for yet. The suspects are the sense flop's setup on the slow mid ramp (its first stage pulls up through two stacked PMOS only once mid is well below vdd), the stop edge at the line under the real flop load, and the bank's stored level, which is higher after the DC point than after a 5 ns reset.

This is still open. The next step is to probe start, stop and the first taps in the bench and split the offset between those causes.

Seen on the tdc bench, schematic, at tt (1.8 V, 25 C, ref_duty 0.5).
