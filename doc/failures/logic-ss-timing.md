# The logic's arithmetic did not fit a period at ss

The synthesis-and-timing estimate (Yosys to sky130_fd_sc_hd, OpenROAD at ss 100 C 1.60 V, 10 ns with a 5% derate) first gave -16.6 ns of setup slack. Part of it came from paths that had only half a period: the modulator on the falling edge fed from rising-edge registers, the reset releasing the falling-edge flops, and q_acc taken straight into the cancellation product when q_delay is 0. The rest came from wide arithmetic, because the area-driven mapping builds every adder as a ripple of about 0.9 ns a bit at this corner.

We gave the falling-edge flops their own reset synchroniser, retimed N into the modulator's domain, pipelined the MASH between its accumulators, made q_delay 0 act as 1, registered the band-tracking request, judged band-search trials over two cycles with a shift-and-add band step, and kept the trim's two counts apart until they are used. In the loop filter the error is 8 bits, kc is used rounded to 4.4 and q_acc to 1/256 period, so both products are 8 bits wide, and the 23-bit sums and the modulator's 16-bit sums are carry-select adds whose halves are kept as named nets (the mapping folded them back into one ripple otherwise). The estimate then reached -4.07 ns.

That figure was the falling-edge TDC capture (q_low), which the estimate constrained as if the word came 8 ns after the rising edge. The trim now takes both words on rising edges, so that path is gone, and the estimate reads -3.66 ns (logic bench, after the trim's timing change). The worst path was then the filter's integrator-to-fine sum, with the proportional product and reset fanout before buffering (-0.95 ns) behind it.

Rerun on the same logic a little later, the estimate read -2.41 ns, and every filter stage missed: the integrator and fine sums by 2.4 ns, the proportional product with its saturation by 1.3 ns, the phase error by 0.7 ns and the cancellation by 0.2 ns. The reference domain's reset release missed recovery by 0.67 ns, because one synchroniser drove 629 flops and repair_design, with nothing placed, did not buffer that net. We kept the latency (a word registered on edge k still reaches fine on edge k + 3) and changed the following.

- Every adder on a filter path is a carry_select of 4-bit segments whose sums are kept as named nets. The modulator's two accumulators use it too.
- The integrator register keeps its sum before the clamp, and every reader clamps it, so the clamp sits ahead of the adder where it overlaps the operand selection. Its top is now 256 codes less one LSB, which gives the same fine code.
- The dither accumulator enters the fine sum through a carry-save step rather than a second add after the clamp, and it runs on at either end instead of holding.
- The products go from the multipliers straight into registers. The gear's shifts are made in stage 3, the proportional term stays whole (25 bits, with a 26-bit fine sum) instead of being saturated, and the half step at a gear release and the band step's operand are prepared a cycle ahead in one register, because the band tracker's request comes a cycle before its step.
- The phase error is one adder tree over the line's bits, the cancellation and a constant, and the word is complemented by the sign ahead of its flops (line_word), where the TDC input leaves 1.8 ns of the period unused.
- The cancellation uses the radix-4 Booth digits of kc, which changes only when written, and its five partial products are formed in the half period after q_acc and registered.
- Flops with a fanout near 30 or more are duplicated (the error for each product, and the gear), and the gains are copied into flops that reset to zero, because the register file's set-type flops are slower. Yosys merges equal flops unless the always_ff itself carries keep (keep on the net is not enough).
- Each group of reference-domain flops has its own reset synchroniser, and ratio_fixed is registered before it crosses to the falling edge.

The estimate moves by up to about 0.8 ns from one edit to the next, because abc restructures the whole netlist, so a stage that shows 0.2 ns after one change can show -0.6 ns after an unrelated one. We stopped once every filter stage had about 1 ns.

| Run | setup_slack_est_ns | Worst setup path |
|---|---|---|
| CI run after the trim's timing change | -3.66 | loop filter integrator to fine |
| same logic, rerun before these changes | -2.41 | loop filter integrator sum, reset recovery -0.67 |
| after these changes | +0.955 | lock detector's count of cycles inside the window; the filter's error stage +1.06 |

Both later rows are from `python3 -m caddis.logic` (Yosys to sky130_fd_sc_hd, OpenROAD at ss 100 C 1.60 V, 5% derate, unplaced), with 22 cases and no failures in the last. Synthesis estimate, no layout.

The routed flow later replaced the complemented word: the TDC word is now counted in groups of four taps ahead of its flops (doc/failures/flow-phase-error-slow-corner.md), and line_word is gone.
