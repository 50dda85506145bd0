# Loop model: compensation reads cut phase windows

In compensation mode the front end measures the high phase on the reference as it comes and the low phase on its own delayed copy (3.86 ns behind at tt), and phase chooses between them by level. The logic moves phase 300 ps after a rising reference edge. Raising phase there hands stop to the delayed copy while start is already running, so the low-phase word covers the time from the rising edge to the delayed rising edge (about 3.7 ns). Lowering phase there hands start to the undelayed reference while the delayed low-phase window is still running, so the high-phase word runs from the delayed falling edge to the next falling edge (about 6.3 ns). The two words then add up to more than a period in time but read short in taps, because the long one saturates at 28.

A short transistor deck of the TDC at tt (schematic, PVT_CAP 32, coarse code 1, 221 ps a step) with phase moved 300 ps after every other rising edge gave 17 taps in the low-phase cycles and 27 in the high-phase ones. The model's TDC, driven the same way, gave 17 and 27 too. With phase moved 0.5 ns after a falling edge instead, both gave 22 and 22, a whole half period at that step.

In the model bench at tt (N 7.5) the words read 16 and 28 at PVT_CAP 32, the trim walked down to PVT_CAP 10 and held there, where the step is about 166 ps instead of the 198 ps that a sum of 50 should give. The loop still locked, because its gains come from the registers rather than from the trim. With the front end of the first cut, which used the delayed copy for both phases, the same rhythm ended at PVT_CAP 0 with cal_fail.

The fix is in the logic. tdc_cal now launches phase, PVT_CAP and tdc_coarse on the falling reference edge, and each code measures the high phase first and the low phase second (see the note on the two-cycle trim losing the low-phase word). Every change then falls where neither window runs. comp falls one cycle after the held code is launched, so the code read at the end of compensation mode is the one that stays.

Note that phase must still reach the front end after the stop of the high window, which comes on the front end's undelayed path (189.7 ps after the edge in the tt fit). Through d_cosim phase arrives about 0.3 ns after the falling edge, which is enough here, but the layout must keep the logic's clock-to-output on phase above that path's delay.

| Run (model bench, tt, N 7.5, schematic fits, logic through d_cosim) | cal_code | tdc_coarse | Step from the fit | lock_us |
|---|---|---|---|---|
| phase launched on the rising edge | 10 | not recorded | about 166 ps | locked, not recorded |
| launched on the falling edge | 29 | 2 | 198.0 ps | 12.62 |

The step in the second row is (139.94 ps + 29 x 2.523 ps) x 0.929, from the fitted line law of that run. The logic bench's behavioural front end now selects its windows by the level of phase as well, so a cut window gives a wrong held step there too.

The same decks first showed a glitch of the model's own. Its phase mux took phase and its inverse through different delays, so a 10 ps low pulse on stop clocked the sense flops on an empty ramp at each change of phase and the low-phase word read 0. Phase and comp now reach every mux input on the same event.
