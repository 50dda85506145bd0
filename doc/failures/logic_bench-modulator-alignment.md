# Modulator error one cycle out of step with the registered TDC word

In the logic bench every fractional-N cold start (N = 7.5, the band-edge target at N = 6.69, and the slow and fast model corners) failed to lock, while N = 5.0 and 8.0 locked. The phase error after cancellation swung by 7 to 13 half-LSB every reference cycle in the modulator's own pattern, so lock_detect never saw 64 quiet cycles.

The behavioural divider loads its ratio at its output edge, as the loop model's divider and the transistor chain do, so in lock the word launched on the falling edge before divider edge j sets the interval from edge j to edge j+1. The logic had just begun to register the TDC word and sign on the edge that samples them, which adds one reference cycle to the error path, but Q_DELAY still reset to 1. We ran the cold start at N = 7.5 with the reset value overridden: Q_DELAY = 2 locked in 12.4 us with 3 ppm of frequency error, and 0, 1 and 3 never locked. Integer N hides the fault because the modulator is idle there.

The fix is a reset value of 2 for Q_DELAY, in caddis_logic and in its d_cosim wrapper, which the logic now has. With it every fractional-N case of the logic bench locks (cold start at N = 7.5 in 12.6 us, frequency error within 10 ppm over 2 us).
