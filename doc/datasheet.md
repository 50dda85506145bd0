# caddis-clock datasheet

caddis-clock is a fractional-N all-digital PLL for SKY130 that clocks a many-core accelerator. It makes 0.5 to 0.8 GHz from a 100 MHz crystal reference, runs from 1.8 V ±5% over -40 to 125 C, and carries its own regulator for the oscillator's rail, a glitch-free bypass to the reference and loss-of-reference handling. The output drives 200 fF, and the chip's clock-tree dividers outside the IP derive the core and mesh clocks from it.

The loop compares the reference with the divided DCO in a PFD and a 28-cell TDC. At start-up the logic trims the TDC's delay cells with a shared switched-MIM bank (PVT_CAP) until half a reference period spans 25 cells, measuring the high and the low half in turn so that the reference's duty cycle drops out. The TDC step, and with it the loop gain and the modulator's cancellation gain, then hold over process, voltage and temperature. A proportional-integral filter in the logic steers a three-stage ring DCO through a range trim of its starving current, a 4-bit band bank and an 8-bit fine bank, and a MASH 1-1 modulator dithers a TSPC divider between ratios 4 and 9.

## Block diagram

```
            +-----------+   up/dn    +-----------+  q[27:0]     +-------------------------+
ref_clk --->| pfd       |----------->| tdc       |------------->| logic (100 MHz, ref)    |
   |        | 2 ns      | start/stop | 28 cells  |   sign       | tdc_cal  band_search    |
   |   +--->| delays    |            | PVT_CAP   |<-------------| loop_filter  mash11     |
   |   |    +-----------+            | coarse    | pvt_cap,     | sequencer  lock/lol/lor |
   |   |                             +-----------+ tdc_coarse   | registers               |
   |   | div                                                    +-------------------------+
   |   |    +-----------+  ratio 4..15              range, band, fine |      | enables
   |   +----| divider   |<--------------------------------------------+      v
   |        | TSPC 2/3  |<--+        +------+  vreg 1.5 V  +---------+  +------+
   |        +-----------+   +--------| dco  |<-------------| ldo     |<-| bias |
   |                                 +------+              +---------+  +------+
   |        +------------+   +-----------+
   +------->| clk_switch |-->| clk_buf   |---> clk_out (200 fF)
   dco ---->| glitch-free|   +-----------+
            +------------+
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.8 V ±5% |
| ref_clk | in | 100 MHz reference, duty 49 to 51% |
| supply_good | in | low holds the IP in reset, and its rising edge starts it from cold |
| bypass | in | asynchronous, high selects the reference at clk_out |
| clk_out | out | output clock into 200 fF |
| lock, lol, lor, cal_fail | out | lock, loss of lock, loss of reference, failed TDC calibration |
| reg_addr[4:0], reg_wdata[15:0], reg_write | in | register port in the reference domain |
| reg_rdata[15:0] | out | read data, following reg_addr |

## Registers

A write is taken on the rising reference edge while reg_write is high. Every register resets while supply_good is low and for two reference edges after it rises, so software waits three reference cycles before its first write. The bits and reset values are in the register description (doc/registers.md).

| Address | Name | Function |
|---|---|---|
| 0x00, 0x01 | N_INTEGER, N_FRACTION | N, 5.0 to 8.0 with a 16-bit fraction (7.5 at reset) |
| 0x02, 0x03 | KP, KI | filter gains, in 1/32 and 1/2048 fine code per half TDC LSB |
| 0x04 | KC | cancellation gain, the DCO period over the trimmed step (8.8) |
| 0x05 | WINDOWS | lock and loss-of-lock windows in TDC LSB |
| 0x06 | CONTROL | preset start, and the modulator error's delay |
| 0x07, 0x08 | GEAR, HOLD | cycles of raised gains, and of held preset codes |
| 0x09 | FINE_PER_COUNT | fine codes worth one band-search count |
| 0x0A | OVERRIDE | override enables for range, band, fine, PVT_CAP and tdc_coarse |
| 0x0B to 0x0F | RANGE, BAND, FINE, PVT_CAP, TDC_COARSE | override and preset codes |
| 0x10 to 0x13 | STATUS, CODES, TRIMS, BAND_STEP | read only: flags and sequencer state, the codes in use, the trims, the band step |

## Operating conditions

| Quantity | Min | Typical | Max |
|---|---|---|---|
| Supply vdd | 1.71 V | 1.8 V | 1.89 V |
| Junction temperature | -40 C | 25 C | 125 C |
| Reference frequency | | 100 MHz | |
| Reference duty cycle | 49% | | 51% |
| N | 5.0 | 7.5 | 8.0 |
| Output frequency | 0.5 GHz | 0.75 GHz | 0.8 GHz |
| Output load | | 200 fF | |

With the drawn DCO the output does not reach 0.8 GHz at ss, -40 C, because the drawn DCO's fastest setting gives 0.761 GHz there (dco_reach), so the loop with the drawn DCO does not lock at N 8.0 at that corner. The schematic DCO covers 0.5 to 0.8 GHz at every corner and temperature end.

The corners are tt (1.8 V, 25 C), ss (1.71 V, 125 C, resistors and capacitors high) and ff (1.89 V, -40 C, low). A bench whose rows name temperatures runs each corner at both -40 and 125 C as well.

## Performance

The table below is generated from a signoff report, so every figure in it names its run through the bench and the settings. "From" says whether the figure comes from the model, from transistor netlists of the schematic or from an extracted layout. Every figure in it comes from the schematic DCO, because the IP's configuration still simulates the DCO's schematic. The DCO is drawn and signed off on its own, and the drawn DCO's figures are in the README's DCO layout section, where output_high misses at ss, -40 C. The jitter, supply-jitter and spur rows are estimates.

<!-- specification table: generated by python3 -m caddis.datasheet (make datasheet) from signoff's spec/table.md and spec/values.csv; edit the generator, not this part -->
Figures from a signoff run of the caddis configuration, whose verdict was FAIL. Min and max are taken over every corner and setting of a row, and typical over its tt ones.

| Row | Limit | Min | Typical | Max | Unit | Run | From | Status |
|---|---|---|---|---|---|---|---|---|
| lock_transistors_typical | at most 500 | 158.5 | 158.5 | 158.5 | ps | loop bench | schematic | met on the schematic |
| lock_transistors | at most 500 |  |  |  | ps |  |  | not measured |
| lock_transistors_count | at most 0 |  |  |  |  |  |  | not measured |
| lock_transistors_correction | at most 0 |  |  |  |  |  |  | not measured |
| model_agreement | at most 20 |  |  |  | % |  |  | not measured |
| lor_flag_transistors | at most 8 |  |  |  |  |  |  | not measured |
| power | at most 16 |  |  |  | mW |  |  | not measured |
| setup_slack_slow | at least 0 |  |  |  | ns |  |  | not measured |
| hold_slack_slow | at least 0 |  |  |  | ns |  |  | not measured |
| setup_slack_fast | at least 0 |  |  |  | ns |  |  | not measured |
| hold_slack_fast | at least 0 |  |  |  | ns |  |  | not measured |
| timing_derate | at least 5 |  |  |  | % |  |  | not measured |
| route_violations | at most 0 |  |  |  |  |  |  | not measured |
| lock_from_cold | at most 20 | 15.23 | 15.23 to 15.97 | 16.26 | us | model bench, n_target=5.0, n_target=7.5, n_target=8.0 | model fitted to schematic blocks | met on the schematic |
| lor_flag | at most 8 | 3.832 | 4.768 | 6.369 |  | model bench, n_target=7.5 | model fitted to schematic blocks | met on the schematic |
| lor_codes_held | at most 0 | 0 | 0 | 0 | LSB | model bench, n_target=7.5 | model fitted to schematic blocks | met on the schematic |
| relock | at most 10 | 2.974 | 2.974 | 2.974 | us | model bench, n_target=7.5 | model fitted to schematic blocks | met on the schematic |
| supply_jitter | at most 40 |  |  |  | ps |  |  | not measured |
| jitter | at most 15 |  |  |  | ps |  |  | not measured |
| jitter_stretch | at most 12 |  |  |  | ps |  |  | not measured (stretch) |
| reference_spur | at most -35 |  |  |  | dBc |  |  | not measured (stretch) |
| tdc_step | at least 188, at most 206 | 192.2 | 192.2 to 196.5 | 202.1 | ps | tdc bench, 4 settings | schematic | met on the schematic |
| tdc_step_mismatch | at least 188, at most 206 | 191.8 | 191.8 to 196.4 | 196.4 | ps | tdc bench, 10 settings | schematic | met on the schematic |
| tdc_step_untrimmed | no limit | 162.3 | 216 to 221.5 | 286 | ps | tdc bench, 4 settings | schematic | measured on the schematic (stretch) |
| output_low | at most 0.5 | 0.2579 | 0.3206 to 0.3665 | 0.4689 | GHz | dco bench, temp=-40, temp=125 | schematic | met on the schematic |
| output_high | at least 0.8 | 0.9557 | 1.158 to 1.24 | 1.492 | GHz | dco bench, temp=-40, temp=125 | schematic | met on the schematic |
| band_overlap | at least 20 | 71.04 | 82.44 to 82.93 | 88.5 | % | dco bench, temp=-40, temp=125 | schematic | met on the schematic |
| bypass_pulse | at least 560 | 587.6 | 587.6 | 611.8 | ps | bypass bench, ref_duty=0.49, ref_duty=0.51 | schematic | met on the schematic |
| logic_bench | at most 0 | 0 | 0 | 0 |  | logic bench | logic | met |
| logic_cases | at least 6 | 33 | 33 | 33 |  | logic bench | logic | met |
| logic_reset | at most 0 | 0 | 0 | 0 |  | logic bench | logic | met |
| bias_current | at most 60 | 31.27 | 36.5 to 46.44 | 56.87 | uA | bias bench, temp=-40, temp=125 | schematic | met on the schematic |
| bias_settle | at most 1 | 0.244 | 0.244 to 0.3385 | 0.5118 | us | bias bench, temp=-40, temp=125 | schematic | met on the schematic |
| bias_dco_flat | at most 5 | 1.083 | 1.275 | 2.21 | % | bias bench, temp=-40, temp=125 | schematic | met on the schematic |
| ldo_dropout | at least 285 | 288.2 | 306.4 to 314.8 | 330.1 | mV | ldo bench, iload=0, iload=4m | schematic | met on the schematic |
| ldo_phase_margin | at least 45 | 46.29 | 47.63 to 49.48 | 53.23 | deg | ldo bench, iload=0, iload=4m | schematic | met on the schematic |
| ldo_psrr | at least 34 | 38.1 | 40.79 | 40.79 | dB | ldo bench | schematic | met on the schematic |
| ldo_dropout_dco | at least 285 | 297.1 | 313 | 328.9 | mV | ldo bench, iload=0 | schematic | met on the schematic |
| ldo_quiescent | at most 80 | 60.95 | 67.48 | 77.73 | uA | ldo bench | schematic | met on the schematic |
| divider_ratios | at most 0 | 0 | 0 | 0 |  | divider bench | schematic | met on the schematic |
| divider_hold | at most 0 | 0 | 0 | 0 |  | divider bench | schematic | met on the schematic |
| divider_fmax | at least 1.8 | 1.8 | 1.8 | 1.8 | GHz | divider bench | schematic | met on the schematic |
| divider_power | at most 0.5 | 0.09706 | 0.1038 | 0.1106 | mW | divider bench | schematic | met on the schematic |
| pfd_reset | at least 150 | 341.9 | 456.1 | 608.2 | ps | pfd bench | schematic | met on the schematic |
| pfd_delay_match | at least -10, at most 10 | -3.43 | -1.86 | -1.86 | ps | pfd bench | schematic | met on the schematic |
| pfd_sign | at most 0 | 0 | 0 | 0 |  | pfd bench | schematic | met on the schematic |
| pfd_stop_edges | at least 0, at most 0 | 0 | 0 | 0 |  | pfd bench | schematic | met on the schematic |
| tdc_window_early | at least 2 | 2.202 | 3.159 | 4.655 | ns | pfd bench | schematic | met on the schematic |
| tdc_window_late | at most 8 | 5.389 | 5.498 | 5.84 | ns | pfd bench | schematic | met on the schematic |
| dco_duty | at least 48.5, at most 51.5 | 50.61 | 51.32 to 52.61 | 53.17 | % | dco bench, temp=-40, temp=125 | schematic | missed on the schematic |
| dco_fine_span | at least 3 | 3.808 | 5.758 to 7.298 | 10.07 |  | dco bench, temp=-40, temp=125 | schematic | met on the schematic |
| dco_fine_step | at most 0.6 | 0.3592 | 0.3592 to 0.3717 | 0.3717 | MHz | dco bench, temp=-40, temp=125 | schematic | met on the schematic |
| dco_current | at most 3 | 1.186 | 1.379 to 1.528 | 1.614 | mA | dco bench, temp=-40, temp=125 | schematic | met on the schematic |
| dco_supply_sensitivity | at most 400 | 86.77 | 86.77 to 142.1 | 142.1 | MHz/V | dco bench, temp=-40, temp=125 | schematic | met on the schematic |
| dco_range_overlap | at least 20 | 126.2 | 159.4 to 172.9 | 251.4 | % | dco bench, temp=-40, temp=125 | schematic | met on the schematic |
| dco_temp_ratio | at most 1.25 | 1.08 | 1.086 to 1.095 | 1.095 |  | dco bench, temp=-40, temp=125 | schematic | met on the schematic |
| tdc_code_size | at most 1.5 | 0.8969 | 0.9076 to 1.084 | 1.338 | % | tdc bench, 4 settings | schematic | met on the schematic |
| tdc_power | at most 1 | 0.492 | 0.5762 to 0.6543 | 0.6559 | mW | tdc bench, 4 settings | schematic | met on the schematic |
| output_edge | at most 120 | 57.24 | 66.9 | 83.28 | ps | bypass bench, ref_duty=0.49, ref_duty=0.51 | schematic | met on the schematic |
| force_ref | at least 1 | 1 | 1 | 1 |  | bypass bench, ref_duty=0.49, ref_duty=0.51 | schematic | met on the schematic |
| setup_slack_estimate | at least 0 | 0.76 | 0.76 | 0.76 | ns | logic bench | logic | met |

Rows without a figure in this report, and the reason each is open:

- lock_transistors: at ff the loop bench exits with an error because its settling run did not settle by the project's test (the output's time error, averaged over each reference cycle, staying within 100 ps of its final mean for the rest of the 2.4 us run): in the clean-clone CI run it overshot to -449 ps, came back within 160 ps by 1.2 us and wandered between -40 and +158 ps to the end, with the fine code steady at 137 to 139; a run before the last merges gave the same trace and passed the test by a few ps (settled 1.34 us, tie_pp_ps 189.5 ps), so the 2.4 us run is too short for the slow tail at ff; met at tt and ss (158.5 and 77.1 ps in runs outside CI)
- lock_transistors_count: at ff the loop bench exits with an error because its settling run did not settle by the project's test (the output's time error, averaged over each reference cycle, staying within 100 ps of its final mean for the rest of the 2.4 us run): in the clean-clone CI run it overshot to -449 ps, came back within 160 ps by 1.2 us and wandered between -40 and +158 ps to the end, with the fine code steady at 137 to 139; a run before the last merges gave the same trace and passed the test by a few ps (settled 1.34 us, tie_pp_ps 189.5 ps), so the 2.4 us run is too short for the slow tail at ff; met at tt and ss; the error voids the run's other figures, and the step run at ff itself gave 0 count errors
- lock_transistors_correction: at ff the loop bench exits with an error because its settling run did not settle by the project's test (the output's time error, averaged over each reference cycle, staying within 100 ps of its final mean for the rest of the 2.4 us run): in the clean-clone CI run it overshot to -449 ps, came back within 160 ps by 1.2 us and wandered between -40 and +158 ps to the end, with the fine code steady at 137 to 139; a run before the last merges gave the same trace and passed the test by a few ps (settled 1.34 us, tie_pp_ps 189.5 ps), so the 2.4 us run is too short for the slow tail at ff; met at tt and ss; the error voids the run's other figures, and the step run at ff itself gave 0 correction sign errors
- model_agreement: 53.2% at tt and 79.7% at ss in runs outside CI on the merged project, and 51.7% at ff in the clean-clone CI run, where the bench's error over the settling run voids it, with the comparison mended (the step run against the model's run from the IP probe's frequency, divided by the 1.667 ns step the loop sees); against the designed response the transistors depart by 80.4% and 131.9% and the model by 59.9% and 53.6% at tt and ss, and both runs end near -1.2 ns at cycle 100 where the design returns to -0.3 ns; three attempts after the mending gave 136%, 126% and 65.7% at tt (doc/failures/loop-model-agreement.md)
- lor_flag_transistors: at ff the loop bench exits with an error because its settling run did not settle by the project's test (the output's time error, averaged over each reference cycle, staying within 100 ps of its final mean for the rest of the 2.4 us run): in the clean-clone CI run it overshot to -449 ps, came back within 160 ps by 1.2 us and wandered between -40 and +158 ps to the end, with the fine code steady at 137 to 139; a run before the last merges gave the same trace and passed the test by a few ps (settled 1.34 us, tie_pp_ps 189.5 ps), so the 2.4 us run is too short for the slow tail at ff; met at tt and ss; the error voids the run's other figures, and the lor run at ff itself flagged after 6.79 periods with no code change
- power: the loop bench prints the analog blocks' supply power in its step run (step_analog_power_mw, 7.08 mW at tt in the clean-clone CI run, schematic), but not power_mw, because the logic's power from its routed netlist is not estimated
- setup_slack_slow: the logic's OpenROAD flow script is not built
- hold_slack_slow: the logic's OpenROAD flow script is not built
- setup_slack_fast: the logic's OpenROAD flow script is not built
- hold_slack_fast: the logic's OpenROAD flow script is not built
- timing_derate: the logic's OpenROAD flow script is not built
- route_violations: the logic's OpenROAD flow script is not built
- supply_jitter: 247.2, 254.3 and 214.5 ps pp at tt, ss and ff against 40 (estimate, model bench at N 7.5, with the DCO, regulator and bias block on the schematic, the tt figure with the output latch's wider reset pull-up): 10 mVpp at 1 MHz on vdd moves the DCO by 970 kHz pp at tt, because the supply reaches the ring around the regulator, through the DCO's own PMOS mirror on vdd (62% at tt) and the logic's pins (35%), while the regulator's own path gives 4.5 of the 102 ps amplitude free running; the fix lies in the DCO (doc/failures/noise-supply-paths.md)
- jitter: 42.51 ps rms at tt against 15 (estimate, model bench at N 7.5, with the DCO's .noise and impulse sensitivity on the schematic and the output latch's wider reset pull-up): 39.5 ps of it comes from the DCO's own bias mirror (MN17, MP5, MP6, MN18), which sits behind the bias filter and feeds the sink at about 20 to 1 (-83.6 dBc/Hz at 1 MHz free running); without it the sum is 15.4 ps; the PFD's, divider's, switch's and buffer's own edge noise is not estimated (doc/failures/noise-bias-mirror.md)
- jitter_stretch: not measured in this report
- reference_spur: not measured in this report
<!-- end of the generated specification table -->

## Jitter and supply-induced jitter

The noise budget and the supply tone are estimates from the model bench at N 7.5, with the DCO's device noise and impulse sensitivity taken on its schematic netlist. The README's noise and supply-jitter sections describe how they are made.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Integrated jitter, 10 kHz to 50 MHz at 0.75 GHz | 42.39 ps rms | 41.03 ps rms | 44.12 ps rms | 15 ps rms at tt, stretch 12 ps |
| DCO phase noise at 1 MHz, free running | -83.3 dBc/Hz | -83.2 dBc/Hz | -83.1 dBc/Hz | |
| Supply-induced jitter, 10 mVpp at 1 MHz on vdd | 239.7 ps pp | 254.3 ps pp | 214.5 ps pp | 40 ps pp |
| Reference spur | no line in the model | no line in the model | no line in the model | -35 dBc (stretch) |

The jitter rows and the supply-jitter row miss by far, and for reasons in the DCO. Its own bias mirror sits behind the bias filter and feeds the sink at about 20 to 1, so its noise reaches the ring unfiltered (doc/failures/noise-bias-mirror.md). The supply reaches the ring around the regulator through that mirror, which is on vdd, and through the logic's pins (doc/failures/noise-supply-paths.md).

## Plots

| Plot | Run |
|---|---|
| ![phase noise by source](plots/phase_noise_by_source.png) | model bench, tt, N 7.5, with the DCO's decks on the schematic, estimate |
| ![step response](plots/step_response.png) | loop bench step run and model step run, tt, schematic and model |
| ![lock transient](plots/lock_transient.png) | loop bench settling run, tt, DCO and divider model, every other block schematic |
| ![DCO tuning ranges](plots/dco_tuning_ranges.png) | dco bench at ss -40 C 1.71 V, tt 25 C and ff 125 C 1.89 V, schematic |
| ![model cold start](plots/model_cold_start.png) | model bench, tt, N 7.5, model |

## Closing note

The performance table comes from the clean-clone CI run of the project before the noise budget was added, so its jitter, jitter_stretch, supply_jitter and reference_spur rows have no figure there. `make datasheet` rewrites the table from a later signoff report. The jitter section comes from `signoff sim` runs of the model bench at N 7.5 at tt, ss and ff outside CI, and the supply paths from one run of each path at tt. The table comes from the schematic DCO. The drawn DCO is signed off in two configurations of its own on its extracted netlist, and its figures are in the README's DCO layout section, where output_high misses at ss, -40 C. With it, the bypass bench gives a shortest output phase of 599.2, 619.0 and 599.8 ps at tt, ss and ff (bypass_pulse_drawn, `signoff sim` of `signoff/caddis_drawn.toml` outside CI).

One open row has three or more recorded attempts behind it, and is printed as unmet with its best figure:

- model_agreement: 51.7% at ff and 53.2% at tt against 20%. After the comparison was mended, three attempts gave 136%, 126% and 65.7% at tt (doc/failures/loop-model-agreement.md).

The jitter, jitter_stretch and supply_jitter rows are missed with the figures above, and their fix lies in the DCO, which has not had its three attempts. Every other row that is open is listed under the table with its reason.
