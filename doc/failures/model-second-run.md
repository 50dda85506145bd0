# Model bench: a second whole run for the held trim

The model bench sets the loop's gains and kc for the range, band and TDC trim that the logic holds. It used to predict the trim with design.tdc_trim, which takes the PVT_CAP code whose count sum lies nearest 50 on the fitted line law, and where the run held another code it repeated the whole run with the gains and kc of that code. That second run cost a Verilator build and about a CPU-minute of the model. At ff and N 5.0 the prediction was PVT_CAP 42 at coarse 0 and tdc_cal held 39.

The cause is that the logic counts whole taps. The model TDC's ramp runs 4 ps longer than the high phase and 16 ps shorter than the low phase before its flops sample it, so a half period reads floor((5 ns + 4 ps) / step) or floor((5 ns - 16 ps) / step) taps, and the sum stays at 50 over four or five codes. The walk from PVT_CAP 32 stops at the first of them (39 at ff), not near the middle. model_trim in caddis/model.py now repeats tdc_cal's coarse steps and its walk on those counts.

At tt and N 5.0 the search was mispredicted as well, range 0 and band 15 where the logic picked range 1. Ranges 4, 2 and 1 all count above 8 N = 40 there (61, 48 and 41 edges), and the logic then also counts range 0 (34) and keeps the nearer of ranges 0 and 1. design.band_search leaves that trial out, so fits.logic_setting makes it.

Neither prediction can be exact. The model's ramp is sampled on its 25 ps time steps, so a half period that lies within a few ps of a whole tap reads one way or the other from run to run: at ff and N 8.0 one run held PVT_CAP 38 and the next 39 on the same fit. A band that counts within an edge of 8 N behaves the same way, because the logic counts edges in a window of its own phase (bands 5 and 6 at tt and N 5.0). So the bench now does three things.

- A run stops where compensation mode ends and again where the band search ends (the fine code's first move away from 128). If the trim, or then the range and band, give other KP, KI or KC registers than the run was built with, the run is cut there, and the next run is built for what it held. Every run stops at the same points, so up to its cut it repeats the run before.
- A run goes on to the end where the codes held at lock give the same registers, because equal registers build the same logic and a repeat would give the same run.
- The codes held at lock start one more run at most, because band tracking can end elsewhere in the next run, and after four runs the bench fails rather than report figures for gains that do not follow the held codes.

| Run (model bench, schematic fits, outside CI) | Runs | CPU minutes |
|---|---|---|
| ff, N 5.0, before (whole second run for PVT_CAP 39) | 2 | 7.01 |
| ff, N 8.0, first run cut at the end of compensation mode (PVT_CAP 38 held, 39 predicted) | 2 | 5.39 |
| tt, N 5.0, first run cut at the end of the search (band 5 held, 6 predicted) | 2 | 4.63 |
| tt, N 5.0, as predicted and held | 1 | 4.04 |
