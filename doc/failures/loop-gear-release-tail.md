# Loop settling run: a slow tail after the gear's release at tt

In a CI run of the loop bench with the gear on for 100 cycles and a 2.8 us settling run, the tt run never settled by the bench's rule. The averaged time error came within 30 ps of its value by cycle 56 and held there while the gear was on, then drifted by 390 ps over the 50 cycles after the release and was still moving back at the end of the run. The ss and ff runs of the same CI run settled at 0.99 and 0.81 us. Runs outside CI with the gear on for 50 cycles settled at 1.30 us (tt), 0.80 us (ss) and 1.54 us (ff) into 2.2 us runs.

With the gear on for 50 cycles and a 3.0 us run, tt settled 2.10 us into the run: after the release the averaged error rose by 400 ps over 50 cycles and took about 1.2 us to come back within 100 ps of its final value, while ss settled at 0.67 us. The settling run now lasts 3.6 us. The tail after the release, whose size depends on the corner, is not understood yet, and a release that does not disturb the phase is the fix to aim at.

## Cause and fix

The gear multiplied kp and ki by four each, which keeps the PI zero where it is, so the loop's slow tail (kp/ki, about 55 cycles) was the same with the gear on or off. On the release the integrator took half of the last geared proportional term where three quarters was needed, and a cycle late, which left one to three codes in the integrator and so the 400 ps rise after the release.

The gear now doubles kp and quadruples ki, which keeps the damping and doubles the bandwidth while it is on. On the edge where the gear drops, the integrator takes half of the last geared proportional term (exactly the half that goes away) in the same sum as that cycle's increment, through a carry-save step ahead of its adder. The filter takes the gear a cycle late from a flop of its own, because the sequencer decodes the gear from its counter late in the cycle and the share's path then missed the logic's setup time (-1.95 ns in the logic bench's estimate). The integrator is 24 bits wide so that the share needs no saturation test ahead of the adder, and the estimate is now +0.27 ns.

A cycle model of the filter's arithmetic in a sampled loop (`caddis/cycle_model.py`, with the gains for 0.55 MHz a code and a 199 ps step) settles in 0.58 to 1.11 us over 32 starts with the gear on for 100 cycles, against 0.59 to 1.78 us with 50 cycles, so the settling run keeps the gear for 100 cycles. With the gains of the loop bench's tt run (kp 32, ki 37) and its 33 held cycles the cycle model settles in 1.03 to 1.13 us, and that run settled at 1.24 us, which left too little of its 2.2 us for the microsecond of hold, so the run now lasts 2.4 us. The logic bench's gear_release case shortens the gear to 20 cycles by register, so that it drops while the loop still moves, and checks that the fine code moves across the release by no more than the change of the proportional term at its plain gain and one integral increment. With the final DCO at tt (0.424 MHz a code, kp 22, ki 25, 23 held cycles) the cycle model settles in 0.59 to 1.82 us over the same 32 starts, and the loop bench's settling run settled at 1.16 us into its 2.4 us.
