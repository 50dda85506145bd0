# The logic's arithmetic did not fit a period at ss

The synthesis-and-timing estimate (Yosys to sky130_fd_sc_hd, OpenROAD at ss 100 C 1.60 V, 10 ns with a 5% derate) first gave -16.6 ns of setup slack. Part of it came from paths that had only half a period: the modulator on the falling edge fed from rising-edge registers, the reset releasing the falling-edge flops, and q_acc taken straight into the cancellation product when q_delay is 0. The rest came from wide arithmetic, because the area-driven mapping builds every adder as a ripple of about 0.9 ns a bit at this corner.

We gave the falling-edge flops their own reset synchroniser, retimed N into the modulator's domain, pipelined the MASH between its accumulators, made q_delay 0 act as 1, registered the band-tracking request, judged band-search trials over two cycles with a shift-and-add band step, and kept the trim's two counts apart until they are used. In the loop filter the error is 8 bits, kc is used rounded to 4.4 and q_acc to 1/256 period, so both products are 8 bits wide, and the 23-bit sums and the modulator's 16-bit sums are carry-select adds whose halves are kept as named nets (the mapping folded them back into one ripple otherwise). The estimate then reached -4.07 ns.

That figure was the falling-edge TDC capture (q_low), which the estimate constrained as if the word came 8 ns after the rising edge. The trim now takes both words on rising edges, so that path is gone, and the estimate reads -3.66 ns (logic bench, after the trim's timing change). The worst path is now the filter's integrator-to-fine sum, with the proportional product and reset fanout before buffering (-0.95 ns) behind it. These stay open. Synthesis estimate, no layout, ss corner.
