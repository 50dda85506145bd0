# Compensation sum off by 350 ps

In the first tdc_front the start output had a small inverter for its few fF and the stop output a large one for the 100 fF of sense-flop clocks, behind pass gates of different widths. The delayed reference reaches start in one phase and stop in the other through these stages, so their difference does not cancel in the sum of the two phases. The pfd bench at tt gave comp_high_ns = 5.057 and comp_low_ns = 5.297, a sum of 10.354 ns instead of 10.

The start and stop stages are now identical (pass gates, keepers and output inverters), and a 95 fF cap_mim_m3_1 on start brings its load up to that of stop. The sum is 10.001 ns at tt, 9.966 at ss and 10.024 at ff (pfd bench).
