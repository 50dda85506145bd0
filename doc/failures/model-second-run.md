# Model bench: a second whole run for the held trim

The model bench sets the loop's gains and kc for the range, band and TDC trim that the logic holds. It used to predict the trim with design.tdc_trim, which takes the PVT_CAP code whose count sum lies nearest 50 on the fitted line law, and where the run held another code it repeated the whole run with the gains and kc of that code. That second run cost a Verilator build and about a CPU-minute of the model. At ff and N 5.0 the prediction was PVT_CAP 42 at coarse 0 and tdc_cal held 39.

The cause is that the logic counts whole taps. The model TDC's ramp runs 4 ps longer than the high phase and 16 ps shorter than the low phase before its flops sample it, so a half period reads floor((5 ns + 4 ps) / step) or floor((5 ns - 16 ps) / step) taps, and the sum stays at 50 over four or five codes. The walk from PVT_CAP 32 stops at the first of them (39 at ff), not near the middle. model_trim in caddis/model.py now repeats tdc_cal's coarse steps and its walk on those counts. It gives the held code in every run since (PVT_CAP 31 at coarse 2 at tt, 39 at coarse 0 at ff).

At tt and N 5.0 the search was mispredicted as well, range 0 and band 15 where the logic picked range 1. Ranges 4, 2 and 1 all count above 8 N = 40 there (61, 48 and 41 edges), and the logic then also counts range 0 (34) and keeps the nearer of ranges 0 and 1. design.band_search leaves that trial out, so fits.logic_setting makes it. The band can still end one away from the prediction where a band counts within an edge of 8 N, because the logic counts edges in a window of its own phase: at tt and N 5.0 band 6 counts 40.0 on the law and the logic kept band 5.

Two changes keep that case cheap. A run is repeated only where the held setting gives other KP, KI or KC registers, because equal registers build the same logic and the run would repeat exactly. And the first run stops at the end of the band search, where the fine code first leaves 128, if the search's range and band or the trim already give other registers. The second run then costs about half a model run more instead of a whole one.
