# Crossings

`make crossings` runs each block's shortest bench once at the crossings of the specification's ranges, outside CI. `caddis/crossings.py` writes two configurations of kind models into `build/crossings/` from `signoff/caddis.toml`, with every row of the bias, ldo, dco, divider, pfd, tdc and bypass benches held at the crossing's own temperature (sampled rows left out), and runs `signoff run` on each with `-j` from `--jobs` (the Makefile passes `$(JOBS)`). `--benches` (the Makefile's `CROSSING_BENCHES`) keeps only the named benches, and a configuration left with none is not written or run.

| Crossing | Process | vdd | Temperature | Resistors and capacitors | Benches |
|---|---|---|---|---|---|
| ss_cold | ss | 1.71 V | -40 C | typical | all seven |
| ff_hot_low | ff | 1.71 V | 125 C | typical | all seven |
| ss_passives_low | ss | 1.71 V | 125 C | low | all seven |
| ff_passives_high | ff | 1.89 V | -40 C | high | all seven |
| sf | sf | 1.8 V | 25 C | typical | dco, bypass |
| fs | fs | 1.8 V | 25 C | typical | dco, bypass |

## Divider and PFD after their fixes

The divider gained a keeper on clk3 and a run that holds a ratio below 8 for 2.2 us, and the PFD a delay in its reset path with a row on its stop edges (doc/failures/crossings-divider.md, doc/failures/crossings-pfd.md). The pfd bench now also steps at up to 15 ps instead of 5 ps. Both benches were run again at the four crossings with `make crossings CROSSING_BENCHES=divider,pfd JOBS=2`, which gave SIGNOFF PASS with all 10 rows met at every crossing. The figures are from the schematic.

| Row | Figure | Limit | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|---|
| divider_ratios | divider.ratio_errors | at most 0 | 0 | 0 | 0 | 0 |
| divider_hold | divider.hold_errors | at most 0 | 0 | 0 | 0 | 0 |
| divider_fmax | divider.fmax_ok_ghz | at least 1.8 | 1.8 | 1.8 | 1.8 | 1.8 |
| divider_power | divider.power_mw | at most 0.5 | 0.0892 | 0.0991 | 0.0971 | 0.111 |
| pfd_reset | pfd.reset_ps | at least 150 | 604.8 | 449.1 | 583.6 | 358.8 |
| pfd_delay_match | pfd.delay_mismatch_ps | -10 to 10 | -2.60 | -1.43 | 1.43 | -6.66 |
| pfd_sign | pfd.sign_errors | at most 0 | 0 | 0 | 0 | 0 |
| pfd_stop_edges | pfd.extra_stop_edges | exactly 0 | 0 | 0 | 0 | 0 |
| tdc_window_early | pfd.out_window_ns_min | at least 2 | 3.631 | 3.449 | 3.083 | 3.418 |
| tdc_window_late | pfd.out_window_ns_max | at most 8 | 5.629 | 5.482 | 5.656 | 5.381 |

The held-ratio run kept ratios below 8 for 2.34 to 2.36 us at every crossing. The pfd bench's interval error (not a row) is now -64 to -112 ps at every crossing, where it was 10965 ps at ff_hot_low before. pfd_delay_match at ff_passives_high moved from -5.06 to -6.66 ps.

CPU minutes of these runs, one ngspice thread a run, sampled each second by `.ci/cpu_meter.py`:

| Bench | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|
| divider | 2.82 | 2.65 | 2.49 | 2.88 |
| pfd | 4.18 | 3.89 | 3.77 | 4.12 |

The crossings of the bias, ldo, dco and bypass benches were not rerun, and the tdc bench's rerun is in the next section. Their figures below, and the divider, pfd and tdc figures of the same tables, are from the earlier run of all seven benches, made before these changes. The PFD's longer reset keeps the TDC's start and stop high for longer in normal mode, so the tdc bench's power at the crossings is likely higher than that run shows (at ss, -40 C the CI corner's tdc_power at ref_duty 0.49 rose from 0.417 to 0.562 mW).

## TDC after the phase latch

The TDC's front end now latches phase between the compensation windows, and the tdc bench reads each word on the rising edge where the logic takes it, with a row on the time from each window's stop to the change of the window select (doc/failures/tdc_front-phase-cuts-windows.md). `make crossings CROSSING_BENCHES=tdc JOBS=1` ran the tdc bench alone at the four crossings, on the schematic, and signed off with every row met.

| Row | Figure | Limit | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|---|
| tdc_step | tdc.step_ps | 188 to 206 | 189.1 / 190.7 | 196.3 / 198.5 | 196.7 / 196.7 | 196.4 / 196.5 |
| tdc_step_untrimmed | tdc.untrimmed_step_ps | reported | 255.0 / 255.0 | 219.4 / 219.4 | 244.5 / 244.6 | 225.7 / 225.9 |
| tdc_code_size | tdc.code_pct | at most 1.5 | 0.826 / 0.795 | 1.144 / 1.082 | 1.039 / 1.041 | 1.388 / 1.396 |
| tdc_phase_margin | tdc.phase_margin_ns | at least 0.5 | 1.343 / 1.342 | 1.087 / 1.088 | 1.570 / 1.570 | 0.770 / 0.770 |
| tdc_power | tdc.power_mw | at most 1 | 0.595 / 0.591 | 0.608 / 0.604 | 0.641 / 0.639 | 0.604 / 0.603 |

Each cell gives ref_duty 0.49 / 0.51. The power at ss_cold no longer depends on the duty (0.412 and 0.095 mW in the earlier run, see below). The eight runs took 17.7 CPU-minutes in all (user and system time of the make target), and ngspice's own elapsed time was 1.9 to 2.8 minutes a run.

## Results of the earlier run

In the earlier run the first configuration ran under `make crossings JOBS=3`. The script was stopped once the first signoff run had started its last benches, and the second configuration was started by hand with the same command that the script issues (`signoff run build/crossings/caddis_skewed.toml -j 3 -v`) after the first had finished, so that single decks could be rerun in between without more than three simulations at a time. The make target itself therefore ended as terminated, not with the second verdict. Every figure below is from the schematic (transistor netlists from xschem with estimated wire loads), from these runs.

Where a row has two `at` values the cell gives both (ref_duty 0.49 / 0.51 for tdc_step and bypass_pulse, iload 0 / 4 mA for the ldo rows). Rows without a limit are reported only.

| Row | Figure | Limit | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high | sf | fs |
|---|---|---|---|---|---|---|---|---|
| output_low | dco.fmin_ghz | at most 0.5 | 0.3 | 0.367 | 0.435 | 0.27 | 0.318 | 0.351 |
| output_high | dco.fmax_ghz | at least 0.8 | 1.169 | 1.359 | 1.444 | 1.225 | 1.276 | 1.332 |
| band_overlap | dco.overlap_pct | at least 20 | 58.49 | 69.26 | 74.82 | 63.01 | 72.79 | 69.19 |
| tdc_step | tdc.step_ps | 188 to 206 | 190.7 / 193.8 | 198.3 / 198.4 | 196.5 / 196.5 | 196.7 / 196.7 |  |  |
| tdc_step_untrimmed | tdc.untrimmed_step_ps | reported | 255.0 | 219.0 | 244.4 | 225.7 |  |  |
| bypass_pulse | bypass.min_phase_ps | at least 560 | 578.2 / 578.3 | 584.7 / 584.8 | 621.9 / 621.9 | 577.8 / 577.9 | 616.1 / 616.2 | 618.7 / 618.7 |
| bias_current | bias.current_ua | at most 60 | 36.71 | 44.81 | 58.56 | 31.09 |  |  |
| bias_settle | bias.settle_us | at most 1 | 0.522 | 0.248 | 0.576 | 0.637 |  |  |
| bias_dco_flat | bias.idco_drift_pct | at most 5 | 0.863 | 2.323 | 1.346 | 4.051 |  |  |
| ldo_dropout | ldo.dropout_mv | at least 285 | 294.6 / 302.2 | 287.4 / 298.7 | 288.6 / 298.3 | 324.1 / 331.4 |  |  |
| ldo_phase_margin | ldo.pm_deg | at least 45 | 48.01 / 49.43 | 46.49 / 52.69 | 45.94 / 54.15 | 50.80 / 46.24 |  |  |
| ldo_psrr | ldo.psrr_db | at least 34 | 38.30 | 40.74 | 39.45 | 40.72 |  |  |
| ldo_quiescent | ldo.iq_ua | at most 80 | 61.36 | 68.65 | **84.66 missed** | 56.30 |  |  |
| divider_ratios | divider.ratio_errors | at most 0 | 0 | **1 missed** | 0 | 0 |  |  |
| divider_fmax | divider.fmax_ok_ghz | at least 1.8 | 1.800 | **0 missed** | 1.800 | 1.800 |  |  |
| divider_power | divider.power_mw | at most 0.5 | 0.0888 | 0.0989 | 0.0968 | 0.11 |  |  |
| pfd_reset | pfd.reset_ps | at least 150 | 386.4 | 279.7 | 356.4 | 237.0 |  |  |
| pfd_delay_match | pfd.delay_mismatch_ps | -10 to 10 | -3.210 | -1.230 | 1.220 | -5.060 |  |  |
| pfd_sign | pfd.sign_errors | at most 0 | 0 | 0 | 0 | 0 |  |  |
| tdc_window_early | pfd.out_window_ns_min | at least 2 | 3.627 | 3.461 | 3.082 | 3.420 |  |  |
| tdc_window_late | pfd.out_window_ns_max | at most 8 | 5.629 | 5.482 | 5.656 | 5.381 |  |  |
| dco_duty | dco.duty_pct | 48.5 to 51.5 | **53.11 missed** | **46.80 missed** | 49.83 | **45.99 missed** | **48.24 missed** | 50.63 |
| dco_fine_span | dco.fine_span_bands | at least 3 | **2.123 missed** | 3.219 | 3.530 | **2.862 missed** | 3.838 | **2.762 missed** |
| dco_fine_step | dco.fine_step_mhz | at most 0.6 | 0.297 | **0.719 missed** | 0.489 | **0.612 missed** | **0.668 missed** | 0.483 |
| dco_current | dco.current_ma | at most 3 | 1.496 | 1.309 | 1.439 | 1.335 | 1.319 | 1.416 |
| dco_supply_sensitivity | dco.vreg_sens_mhz_per_v | at most 400 | **-1970 missed** (its sign; not usable, and no figure after the bench change) | 108.6 | 140.6 | 112.5 | 121.0 | 100.3 |
| dco_range_overlap | dco.range_overlap_pct | at least 20 | 539.0 | 372.2 | 303.0 | 512.3 | 391.6 | 419.2 |
| dco_temp_ratio | dco.temp_ratio | at most 1.25 | 1.005 (met but not usable; no figure after the bench change, so missed) | 1.080 | 1.058 | 1.041 | 1.132 | 1.065 |
| tdc_code_size | tdc.code_pct | at most 1.5 | 0.802 | 1.117 | 0.981 | 1.409 |  |  |
| tdc_power | tdc.power_mw | at most 1 | 0.409 | 0.445 | 0.438 | 0.358 |  |  |
| output_edge | bypass.edge_ps | at most 120 | 85.10 | 68.31 | 83.20 | 57.28 | 73.50 | 62.58 |
| force_ref | bypass.force_ref_ok | at least 1 | 1 | 1 | 1 | 1 | 1 | 1 |

Verdicts: caddis_crossings SIGNOFF FAIL, 24 of 31 rows met at every crossing (23 with the dco bench change, which takes dco_temp_ratio at ss_cold off). caddis_skewed SIGNOFF FAIL, 10 of 13 rows met at both corners.

The dco_fine_step row holds the fine step at typical only (its `corners` is tt in `signoff/caddis.toml`), but `caddis/crossings.py` drops `corners` along with `temp`, so the crossings judge it too. Its three misses (0.719 MHz at ff_hot_low, 0.612 MHz at ff_passives_high, 0.668 MHz at sf) are therefore not misses of the specification. The CI ff corner gives 0.699 MHz on the same row and is not judged.

## CPU minutes of the earlier run

One ngspice thread a run. The figures are the process CPU time sampled every 15 s, so a run can be up to 0.25 minutes longer than shown, and runs under 15 s (bias, and the ldo bench's iload runs) show as under 0.3.

| Bench | runs a crossing | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high | sf | fs |
|---|---|---|---|---|---|---|---|
| bias | plain | under 0.3 | under 0.3 | under 0.3 | under 0.3 |  |  |
| ldo | plain, iload 0, iload 4m | 7.6 / under 0.3 / under 0.3 | 7.6 / under 0.3 / under 0.3 | 8.0 / under 0.3 / under 0.3 | 8.9 / under 0.3 / under 0.3 |  |  |
| dco | plain | 7.0 | 7.0 | 7.5 | 7.3 | 7.8 | 7.8 |
| divider | plain | 1.3 | 1.4 | 1.2 | 1.6 |  |  |
| pfd | plain | 5.4 | 5.2 | 5.3 | 5.8 |  |  |
| tdc | plain, ref_duty 0.49, ref_duty 0.51 | 8.2 / 7.2 / 7.7 | 7.0 / 6.9 / 6.9 | 7.7 / 7.0 / 6.9 | 8.3 / 8.1 / 8.2 |  |  |
| bypass | plain, ref_duty 0.49, ref_duty 0.51 | 6.4 / 5.5 / 5.6 | 5.3 / 4.8 / 4.6 | 5.0 / 4.6 / 4.6 | 6.9 / 6.3 / 6.2 | 5.1 / 6.0 / 6.1 | 5.0 / 5.5 / 5.5 |

The two configurations took 293 CPU-minutes in all (about 90 minutes of wall time for the first configuration and 21 for the second, on three cores). No run went over the 10 CPU-minutes of one bench at one corner; the tdc bench has its own 20.

## Misses of the earlier run and their causes

| Bench | Crossing | Row | Cause | Fix |
|---|---|---|---|---|
| ldo | ss_passives_low | ldo_quiescent, 84.7 uA | ibias_ldo from the bias block rises to 8.08 uA (3.5 to 6.1 uA elsewhere) with the low resistor corner at 125 C, and the regulator mirrors it about six times into its amplifier. | None here (circuit). Listed. |
| divider | ff_hot_low | divider_ratios 1, divider_fmax 0 | At 0.3 GHz the third 2/3 cell sits with its clock gated low for about 150 ns during ratios 4 to 7, its output clk3 leaks up past mid-rail at 125 C, and the first period of ratio 8 after ratio 7 counts 4. | A keeper on clk3, added after this run and met at every crossing since (see above). |
| dco | ss_cold, ff_hot_low, ff_passives_high | dco_duty, 53.1, 46.8 and 46.0% | The output stage's comparator and inverters move the ring's duty by a different amount at each corner, and the spread is wider than the 3-point window. | None here (the reworked DCO with its duty loop is the fix). Listed. |
| dco | ss_cold, ff_passives_high | dco_fine_span, 2.12 and 2.86 | The fine bank's span falls short of three band steps where the fine step is small (0.30 MHz at ss_cold) or the MIM band units are large (high capacitor corner). | None here (the reworked DCO's wider fine units and narrower band units). Listed. |
| dco | ss_cold | dco_supply_sensitivity, -1970 MHz/V (and temp_ratio 1.005, met but not usable) | Bench fault. The vreg step and the temperature ends come from fresh 60 ns runs started from an operating point, and at ss, -40 C, 1.71 V the regulator is still recovering from the ring's start there (vreg 1.378 V at 40 ns, 1.391 V at 780 ns), so the ring reads 0.851 GHz where the main run found 0.752 GHz at the same codes. | The bench now gives neither figure when the fresh run is more than 5% off the main run, so the rows fail for want of a figure instead of reporting on the wrong condition. The real figure needs the step taken from the running transient. |
| dco | sf | dco_duty, 48.24% | The same output-stage spread, just under the window. The bypass bench sees 48.2% there and keeps every phase above 616 ps. | None here. Listed with the other duty misses. |
| dco | fs | dco_fine_span, 2.76 | The fine span falls short of three band steps, as at ss_cold and ff_passives_high. | None here. Listed with the other fine span misses. |

Each design failure has a note in `doc/failures/` (crossings-dco, crossings-divider, crossings-ldo and crossings-pfd).

## Faults that no row holds

- pfd bench at ff_hot_low: extra_stop_edges = -2 and interval_error_ps = 10965. In the two normal-mode cycles with a 1 ns offset the later PFD output stays above mid-rail only about 175 ps and the front end's stop pulse peaks at 0.73 to 0.75 V, so no stop reaches the line. At zero and 100 ps offsets the stop peaks at only 1.00 to 1.14 V. The window rows pass on the stops that did arrive, and pfd_reset is measured at zero offset only. A row on extra_stop_edges (at most 0 and at least 0) would catch it. The reset delay added after this run fixes it, and pfd_stop_edges now holds it (see above).
- tdc bench at ss_cold: power_mw is 0.412 mW at ref_duty 0.49 and 0.095 mW at 0.51 (0.409 mW in the run that the tdc_power row reads), and 0.669 against 0.358 mW at ff_passives_high. The power cycle is one reference period in normal mode at the held code, and the two duties were expected to draw about the same. A rerun of the ss_cold, 0.51 deck outside signoff (same netlist and seed, one thread, seven more nodes saved, 9.6 CPU-minutes) took a different walk: 12 slots instead of 13, held code 12 instead of 9, step 198.4 ps instead of 193.8 ps, and 0.413 mW. So the 0.095 mW was not reproduced, and the held code at this crossing moves by several codes for changes that should not matter (the held codes of the three ss_cold runs are 7, 9 and 10). Every step stays within 188 to 206 ps, but the cause was not found.
- At ff_passives_high the pfd bench's operating point converged only through ngspice's transient fallback (gmin and source stepping failed), which signoff notes. Its figures there are in line with the other crossings.

## Bench change

`benches/dco.sp`: after the fresh run at nominal vdd the bench compares its frequency with the main run's at the same codes. If they differ by more than 5% it prints a line saying so and leaves out vreg_step_mv, vreg_sens_mhz_per_v, f_cold_ghz, f_hot_ghz and temp_ratio. Nothing else in the deck changed. The changed bench was rerun at tt, 25 C (`signoff sim signoff/caddis.toml dco --corner tt --at temp=25`, 6.8 CPU-minutes), where the fresh run lands 1.8% off the main run (0.766 against 0.752 GHz), so every figure is still given. The fine step (0.579 MHz), fine span (3.18), current (1.37 mA), vreg sensitivity (113.4 MHz/V) and temperature ratio (1.101) match the tt figures in the README, and the duty at 25 C is 49.3%. At ss_cold the changed bench (`signoff sim build/crossings/caddis_crossings.toml dco --corner ss_cold`, 7.6 CPU-minutes) gave the same figures as the crossings run up to f_075_fresh_ghz = 0.851, printed that the fresh run is more than 5% off, and gave no vreg_sens_mhz_per_v or temp_ratio, which signoff then reports as not measured for dco_supply_sensitivity and dco_temp_ratio.

At the CI ss corner the same fault gave f_075_fresh_ghz = 0.929 against 0.751 GHz at -40 C and vreg_sens_mhz_per_v = -4279, so after this change the dco bench gives neither figure there. Both rows are already pending at ss.

## Not run

Each crossing ran each bench once, with no mismatch samples. The tdc bench's untrimmed row was run only at each crossing's own temperature. The loop, lor and model benches were not run at the crossings. The dco bench change was rerun at tt, 25 C and at ss_cold only, not at the CI ss and ff corners or the other crossings. In that run no circuit was changed. After the divider and PFD changes only the divider and pfd benches were rerun at the crossings, and the tdc bench, which holds the PFD, was not. The tdc power spread and the pfd bench at tt were not looked into beyond what is written above.
