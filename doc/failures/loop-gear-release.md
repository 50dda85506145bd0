# Settling run slowed by the filter's latency and the gear release

Once the TDC word was registered and the filter pipelined, a word reaches the fine code four reference cycles after its edge instead of one. The loop bench still set Kp and Ki from the continuous-time type-II formula, and the gear now raises both gains four times where it raised only Ki before. In the behavioural bring-up step at tt (fine code 16 low, 2 ns of phase) the loop had not settled after 2.6 us: the fine code fell by about five codes on the edge where the gear dropped, because the proportional term fell to a quarter with 1 ns of error still standing, and the PI zero left a tail of about 0.85 us.

We now pick Kp and Ki for the sampled loop with its latency (`normalised_gains` in caddis/loop.py), keeping 55 degrees of phase margin and a 1 MHz bandwidth with the largest integral gain, which shortens the tail to about 0.55 us. On the gear's release the filter moves half of the last geared proportional term into the integrator, so the fine code jumps by a quarter of that term rather than three quarters, and the settling run keeps the gear for 100 cycles.
