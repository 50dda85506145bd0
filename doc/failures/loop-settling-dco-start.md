# Loop settling run: the behavioural DCO's phase node at the operating point

The first loop bench run with the phase-integrating DCO in the settling run stopped at its first time point ("Timestep too small; initial timepoint"), and so did the model's step run. In both, the logic's preset outputs hold en_dco high through the operating point, so the ring runs there, and its phase node, which only a leak of 1e-21 S holds at DC, would sit near 1e21 V.

The behavioural DCO of the loop runs now takes its enable through a ramp from 0.5 ns to 0.6 ns, so the ring is stopped at the operating point and starts once the run has begun. Seen in the loop bench at tt.
