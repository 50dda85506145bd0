# caddis-clock

caddis-clock is a fractional-N all-digital PLL for SKY130 that clocks a many-core accelerator. It makes 0.5 to 0.8 GHz from a 100 MHz reference, and carries a glitch-free bypass to the reference, loss-of-reference handling and a regulator for the oscillator's rail. Its TDC compensates its own delay line for process, voltage and temperature: at start-up the logic trims a switched-MIM bank on every delay cell until half a reference period spans 25 cells, measuring the high and the low half in turn so that the reference's duty cycle drops out. The TDC step, and with it the loop gain and the modulator's cancellation gain, then hold over corners.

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

Every analog block is an xschem leaf cell under `xschem/`, on nfet_01v8, pfet_01v8, cap_mim_m3_1 and res_high_po, with junction areas and estimated wire loads. The TDC line (`netlist/tdc.spice`), the divider chain (`netlist/divider.spice`) and the whole IP (`netlist/pll.spice`) are hand-written SPICE. The logic is SystemVerilog in `rtl/`, and runs inside ngspice through d_cosim and Verilator in the model and the closed-loop decks. The behavioural blocks are in `model/`, and the Python that runs and measures the loop and the model is in `caddis/`.

The DCO's ring runs from vreg into one long current sink fed by ibias_dco, which the bias block makes flat in temperature. Three binary segments of that sink (range[2:0]) scale its current from 1 to 2.84 times in steps of about 26%, so band search picks the range at each corner before it picks the band. The DCO filters its bias on its mirror gate (560 kOhm and 10.9 pF, near 26 kHz), with the resistor shorted while fast_start is high and while en is low, so the filter is charged when the ring starts. Its output stage has two comparators with swapped inputs on ring1 and ring2 whose matched falling edges set and reset a latch, so the duty holds from the first cycle. The TDC's cells carry a 2-bit coarse trim of their starving current (tdc_coarse[1:0]), which tdc_cal sets before it walks PVT_CAP. In compensation mode the TDC's front end takes the high half from the reference and the low half from a delayed copy of it, and it passes tdc_cal's phase to its window select only while the reference is low and the copy is high, so a change of phase never ends a window early or late.

## Results

Every figure below names the run that made it and whether it comes from the schematic (transistor netlists from xschem, with estimated wire loads), the model or an extracted layout. Only the DCO is drawn so far. The table's DCO rows are still from the schematic, because the IP's configuration simulates the schematic DCO, and the drawn DCO's own figures are in the DCO layout section below. The corners are tt (1.8 V, 25 C), ss (1.71 V, 125 C, resistors and capacitors high) and ff (1.89 V, -40 C, low), each bench also at the temperatures its rows name.

| Block | Figure | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|---|
| Bias | supply current | 40.7 uA (36.5 to 46.4 over temperature) | 39.6 uA | 44.4 uA | 60 uA | bias bench, schematic |
| Bias | settling, timed on a replica of the TDC's tails | 0.24 us | 0.51 us | 0.51 us | 1 us | bias bench, schematic |
| Bias | ibias_dco drift, -40 to 125 C | 1.27% | 2.21% | 1.08% | 5% | bias bench, schematic |
| Regulator | rejection at 1 MHz into the DCO | 40.8 dB | 38.1 dB | 39.5 dB with the earlier DCO, not rerun | 34 dB | ldo bench, schematic |
| Regulator | phase margin at 0 and 4 mA | 47.6 and 49.5 degrees | 46.3 and 53.2 | 51.0 and 47.2 | 45 degrees | ldo bench, schematic |
| Regulator | dropout at 0 and 4 mA | 306 and 315 mV | 288 and 299 mV | 324 and 330 mV | 285 mV | ldo bench, schematic |
| Regulator | dropout with the DCO's largest current (range 7, band 15, fine 255) | 313.0 mV at 2.14 mA | 297.1 mV at 1.85 mA | not run | 285 mV | ldo bench, schematic |
| Regulator | own current | 67.5 uA | 62.5 uA | 77.8 uA | 80 uA | ldo bench, schematic |
| DCO | range over every setting, -40 / 125 C | 0.321 to 1.16 / 0.367 to 1.24 GHz | 0.258 to 0.956 / 0.293 to 1.04 GHz | 0.414 to 1.46 / 0.469 to 1.49 GHz | 0.5 to 0.8 GHz covered | dco bench, schematic |
| DCO | least band overlap, -40 / 125 C | 82.8 / 82.5% | 74.2 / 75.3% | 88.3 / 84.7% | 20% | dco bench, schematic |
| DCO | least range overlap, -40 / 125 C | 173 / 159% | 251 / 215% | 126 / 130% | 20% | dco bench, schematic |
| DCO | fine span at 0.75 GHz, -40 / 125 C | 5.79 / 7.22 band steps | 3.79 / 5.05 | 9.18 / 10.0 | 3 | dco bench, schematic |
| DCO | fine step at 0.75 GHz, -40 / 125 C | 0.360 / 0.360 MHz | 0.209 / 0.302 MHz | 0.508 / 0.525 MHz | 0.6 MHz (tt) | dco bench, schematic |
| DCO | duty near 0.8 GHz, -40 / 125 C | 49.9 / 51.0% | 49.6 / 50.4% | 48.9 / 51.3% | 48.5 to 51.5% | dco bench, schematic |
| DCO | vreg sensitivity at 0.75 GHz, -40 / 125 C | 142 / 88 MHz/V | 137 / 87 MHz/V | 131 / 104 MHz/V | 400 MHz/V | dco bench, schematic |
| DCO | frequency ratio -40 to 125 C at fixed codes, from each end | 1.086 / 1.095 | 1.081 / 1.088 | 1.080 / 1.090 | 1.25 | dco bench, schematic |
| DCO | current from vreg at 0.75 GHz, -40 / 125 C | 1.53 / 1.38 mA | 1.61 / 1.52 mA | 1.39 / 1.19 mA | 3 mA | dco bench, schematic |
| TDC | step after trim, -40 / 125 C, both ref_duty values | 192.3 to 196.6 ps | 188.9 to 191.8 ps | 197.5 to 198.0 ps | 188 to 206 ps | tdc bench, schematic, signoff sim outside CI |
| TDC | step after trim under mismatch, 10 samples | 190.8 to 197.4 ps | | | 188 to 206 ps | tdc bench, schematic, signoff sim outside CI |
| TDC | step before trim (PVT_CAP 32, coarse 1), -40 / 125 C | 216.0 / 221.8 ps | 286.0 / 281.0 ps | 162.4 / 184.4 ps | reported | tdc bench, schematic, signoff sim outside CI |
| TDC | one code as a share of the step | 0.87 to 1.07% | 0.93 to 1.35% | 1.04 to 1.29% | 1.5% | tdc bench, schematic, signoff sim outside CI |
| TDC | line and front-end power, with the PFD's longer reset | 0.55 to 0.61 mW | 0.58 to 0.64 mW | 0.49 to 0.53 mW | 1 mW | tdc bench, schematic, signoff sim outside CI |
| TDC | time from each compensation window's stop to the change of the window select | 1.00 to 1.16 ns | 1.33 to 1.57 ns | 0.77 to 0.91 ns | at least 0.5 ns | tdc bench, schematic, signoff sim outside CI |
| PFD | earliest and latest stop after a reference edge | 3.16 and 5.51 ns | 4.66 and 5.84 ns | 2.21 and 5.40 ns | 2 to 8 ns | pfd bench, schematic, signoff sim outside CI |
| PFD | overlap of up and dn at zero offset | 456 ps | 608 ps | 342 ps | at least 150 ps | pfd bench, schematic, signoff sim outside CI |
| PFD | reference-to-up less divider-to-dn delay | -1.92 ps | -3.49 ps | -1.88 ps | -10 to 10 ps | pfd bench, schematic, signoff sim outside CI |
| PFD | stops missing or extra, of the ten that reach 80% of the supply | none | none | none | none | pfd bench, schematic, signoff sim outside CI |
| Divider | ratios 4 to 15 at 0.3 to 1.8 GHz | no wrong period | no wrong period | no wrong period | none | divider bench, schematic, signoff sim outside CI |
| Divider | a ratio below 8 held for 2.35 us at 0.3 GHz, then 8 | no wrong period | no wrong period | no wrong period | none | divider bench, schematic, signoff sim outside CI |
| Divider | power at 0.75 GHz, ratio 8 | 0.104 mW | 0.097 mW | 0.111 mW | 0.5 mW | divider bench, schematic, signoff sim outside CI |
| Output | shortest phase through a bypass switch at 0.8 GHz, ref_duty 0.49 and 0.51 | 607.9 ps | 618.1 ps | 620.7 ps | 560 ps | bypass bench, schematic |
| Output | 20-80% edge into 200 fF | 66.9 ps | 83.3 ps | 57.2 ps | 120 ps | bypass bench, schematic |
| Logic | cases of the logic bench, and failures | 33, 0 | | | at least 6, none | logic bench, behavioural model in Icarus, signoff sim outside CI |
| Logic | unknown outputs after reset | 0 | | | none | logic bench, Icarus, signoff sim outside CI |
| Logic | worst setup and hold slack, routed, 5% derate | +0.084 and +0.152 ns at slow, +1.948 and +0.098 ns at fast | | | 0 | flow bench, routed and extracted, signoff sim outside CI |
| Logic | size, routed on sky130hd | 5,931 cells, 811 flops, 55,502 um2 of cells in a core of 125,570 um2 (44.2%) | | | reported | flow bench, signoff sim outside CI |
| Logic | power in lock at 0.75 GHz | 6.97 mW | | | reported | flow/logic_power.txt, routed netlist replayed on the model bench's run at N 7.5 |
| Model | supply_good to lock, N 5.0 / 7.5 / 8.0 | 15.97 / 15.23 / 15.23 us | 16.26 us at each N | 15.98 / 15.23 / 15.24 us | 20 us | model bench, model fitted to this corner's blocks, clean-clone CI run of this landing |
| Model | loss of reference flagged, codes moved while lost | 4.03 to 4.77 reference periods, 0 LSB | 5.03 to 6.37 periods, 0 LSB | 3.83 to 6.04 periods, 0 LSB | 8 periods, none | model bench, model, clean-clone CI run of this landing |
| Model | relock after the reference returns | 2.96 to 2.97 us | 2.97 us | 2.96 to 2.97 us | 10 us | model bench, model, clean-clone CI run of this landing |
| Model | acquisition to the lock window, N 5.0 / 7.5 / 8.0 | 3.17 / 0.59 / 0.93 us | 3.22 / 0.36 / 3.04 us | 3.26 / 3.10 / 3.07 us | | model bench, model, clean-clone CI run of this landing |
| Model | fine code during the gear, lowest and highest | 128 to 231 and 123 to 184 (N 7.5, earlier and final DCO) | 106 to 255 (N 5.013), 114 to 254 (N 6.37), 111 to 212 (N 7.999) | not run | | model bench outside CI, model |

The dco figures come from one run of the dco bench at each corner and temperature end (signoff sim, schematic, run outside CI) with the output latch's reset pull-up widened for the drawn loads (doc/failures/dco-layout-output-duty.md). The bench at ss, 125 C once stopped on a crossing that ngspice returned a picosecond before its window, not on the fine bank (doc/failures/dco-bench-crossing-before-td.md). The duty follows the ring's own crossings, which move with temperature (doc/failures/dco-output-duty.md), and the stage now lands them inside the row at both ends. The Output rows come from one run of the bypass bench at each corner and both reference duties (signoff sim, schematic, run outside CI), with its range search now asking a range's top setting for 0.82 GHz.

The model rows come from the model bench at N 5.0, 7.5 and 8.0 at each corner in the clean-clone CI run of this landing. Lock now takes 2.6 to 3.6 us longer than before, because the loop steps to the neighbouring band and back to measure the band step before it asserts lock, and the gear runs 200 cycles. lock_us is mostly the sequencer's timers and the 200 cycles of the gear, so the model bench also prints acquire_to_window_us, the time from the start of acquisition to the phase error (the divider's lead or lag averaged over eight cycles) staying inside lock_detect's window of two TDC steps. The model's vreg term is its own fit from a 60 mV supply step in its tuning deck (86.6 MHz/V at tt and 22.5 MHz/V at ss in these runs), which carries the supply's own effect on the bias, while the DCO row above is the dco bench's vreg step. The model's tuning deck also steps each fine bit alone, and the model's DCO carries each bit's weight, so a fine bank wired out of order gives a law that is not monotonic rather than a refused fit: on a copy with the planted fault that reverses the bits, the model did not lock within 22 us at tt and N 7.5. The model's tuning deck now starts the ring loaded and steps the range one code at a time, which mended both its stop at ss and the trim that never ended at ff and N 5.0 (doc/failures/model-tuning-deck-settling.md). Figures still missing or missed, with their reasons, are in `signoff/pending`, which CI prints.

The model bench's block decks have since been cut to keep a run within 5 CPU-minutes. Every fit deck runs on KLU, the tuning deck takes a band or fine point over 10 ns from 5 ns after its step (a range point still over 15 ns from 35 ns after its step) and holds its pins through the logic buffer's output stage alone, and the line deck's normal-mode windows last 12 ns instead of 20. At tt and ff the figures that the loop bench takes from these laws moved by at most one fine code at 0.75 GHz and 0.4% in DCO gain, and the TDC law did not move (tests/test_fits.py holds both pairs of runs). The gains and kc must follow the trim and the search that the logic holds, so the bench predicts the trim on the model TDC's whole-tap counts and the search with the logic's trial of range 0. Near a boundary the model's trim and band still differ from run to run by one code, so the bench cuts a run where compensation mode or the band search ends if they give other registers, and builds the next run for what was held (doc/failures/model-second-run.md). A run cut at the end of compensation mode costs about 0.3 CPU-minutes and one cut at the end of the search about 0.7. These runs of `signoff sim` on the schematic, outside CI on a shared machine, gave:

| Corner, N | lock_us | acquire_to_window_us | lor_flag_periods | relock_us | Model runs | CPU minutes |
|---|---|---|---|---|---|---|
| tt, 5.0 | 15.97 | 3.25 | 6.03 | 2.97 | 1 | 4.04 (6.57 with the earlier decks and a repeated run) |
| tt, 7.5 | 15.23 | 0.50 | 4.77 | 2.97 | 1 | 3.78 |
| tt, 8.0 | 15.23 | 0.84 | 6.03 | 2.96 | 2, the first cut at the end of the search | 4.94 |
| ss, 5.0 | 16.26 | 3.25 | 4.03 | 2.97 | 2, the first cut at the end of the search | 4.75 |
| ss, 8.0 | 16.26 | 3.10 | 5.04 | 2.96 | 1 | 3.26 |
| ff, 5.0 | 15.98 | 3.26 | 4.03 | 2.96 | 1 | 4.18 (7.01 with the earlier decks and a repeated run) |
| ff, 7.5 | 15.24 | 3.03 | 4.23 | 2.97 | 1 | 5.61, its line deck at 1.6 CPU-minutes beside another line deck, against 0.9 to 1.1 in the other ff runs |
| ff, 8.0 | 15.24 | 3.04 | 6.03 | 2.97 | 1 | 4.96 (5.39 for a run cut at the end of compensation mode, on the decks before the output-stage drivers) |

The CPU time of one deck moved by up to 50% between these runs with the load on the machine: a second run of ff at N 8.0 gave the same figures in 5.48 CPU-minutes, and one of tt at N 8.0 in 5.01.
No code moved while the reference was away in any of them. On a copy with the planted fault that reverses the fine bits, the bench on these decks fitted the reversed weights (109 ps for fine0 and 0.4 ps for fine7) and did not lock within 22 us at tt and N 7.5, as before. On such a copy of the present project, `signoff sim` of the model bench did not lock within 22 us at tt and N 5.0 or 8.0 (8.7 and 8.9 CPU-minutes), and at ss and N 5.0 it stopped in its tuning fit with four DCO edges in a window that needs five, so the bench still stops there rather than giving a figure. The fault is judged on lock_from_cold_typical, the tt and N 5.0 run of lock_from_cold, because signoff reruns a fault's rows two runs at a time and the nine runs of lock_from_cold took 23 minutes of a CI run.

## DCO layout

The DCO is drawn by `layout/dco.tcl`, a Magic script for this block alone, which `make layout` runs in batch Magic to write `build/layout/dco.gds`. Every device comes from the kit's own generator with its own guard ring, and is placed in rows from the bottom up: the starving sink with its three range segments (sizes and area as in the schematic), the bias input with the filter resistor (14 segments of 40 um in series) and the boost mirror, the MIM rows of the starving and filter capacitors, the ring (starving switches, NMOS and PMOS, three stages drawn alike at a 16 um pitch), one band bank row and one fine bank row for each ring node, and the output stage in two rows. A band bank row holds the four switches and the binary MIM units of one node, with the node on every top plate, so each node sees the same bank in the same place. The fine bank's 0.6 um units are drawn as fingers of up to 4.8 um with the same gate area (bit 7 as 16 fingers of 4.8 um), which keeps its rows a fifth as wide as one finger a unit would. Each terminal leaves its device on a metal2 strap to a metal3 stub, which rises to one metal4 track for its net in the channel above the row, and nets that span rows are joined by metal3 spines at the left edge. The ring nodes have two free slots on each side of their spines and tracks, and what loads them in a row (the ring reset device, the comparators, the band units) is placed nearest the spines, so that their tracks end soon. The ports are labelled on their spines at the top edge.

`signoff/caddis_dco.toml` signs the drawn DCO off on its own, against the schematic netlist without its estimated wire loads. The extracted netlist keeps all of Magic's capacitance (capacitance only), and `make layout` merges its parallel fingers into one card each (`caddis/extracted.py`), which cuts a 400 ns dco_alone run from 5.2 to 0.6 CPU-minutes and moves its frequency by under 0.01%.

| Figure | Value | Run |
|---|---|---|
| Area | 99,809 um2 (dco.area_um2) | `signoff run signoff/caddis_dco.toml` |
| Wiring capacitance | 4,350.2 fF (dco.wiring_fF) | same run |
| DRC | no violation in the kit's KLayout deck and in Magic's full rules | same run |
| LVS | 127 devices and 22 ports match | same run |
| Layout fault | a band bank on the wrong ring node is caught by lvs | same run |
| Wiring on ring1, ring2, ring3 | 163.9, 165.0 and 136.9 fF | the extracted netlist of the same run |

The highest frequency at range 7, band 15 and fine 255 (dco_alone bench, the DCO loaded by the divider cell and the bypass switch's inputs, bias and regulator schematic), against the limit of 0.8 GHz:

| Corner | -40 C extracted | -40 C schematic without wire loads | ratio | 125 C extracted | 125 C schematic without wire loads | ratio |
|---|---|---|---|---|---|---|
| tt | 0.9296 GHz | 1.2185 GHz | 0.763 | 1.0093 GHz | 1.2993 GHz | 0.777 |
| ss | 0.7608 GHz | 1.0011 GHz | 0.760 | 0.8502 GHz | 1.0970 GHz | 0.775 |
| ff | 1.1594 GHz | 1.5352 GHz | 0.755 | 1.2110 GHz | 1.5624 GHz | 0.775 |

The extracted columns come from `signoff run signoff/caddis_dco.toml` with the output latch's wider reset pull-up, and the schematic columns from `signoff sim signoff/caddis_dco.toml dco_alone --corner C --schematic` before it, run outside CI (1.9 to 2.5 CPU-minutes for the two temperature ends of a corner). dco_reach is met at tt and ff and at ss, 125 C, and misses at ss, -40 C by 5% (doc/failures/dco-layout-reach.md). Re-tunes of the sink's range segments, with the latch's pull-ups widened, reached 0.810 to 0.825 GHz there, but each broke a row of the dco bench on the schematic that was met, so this drawing stays. The dco bench on the extracted DCO (a copy of `signoff/caddis.toml` that gives the dco cell its layout, run outside CI, 3.0 to 3.4 CPU-minutes a run) gives the output rows below. Its fmax over the same bench's on the schematic with estimated wire loads (1.158 / 1.240 GHz at tt, 0.956 / 1.045 at ss, 1.463 / 1.493 at ff) is 0.798 / 0.809 at tt, 0.800 / 0.810 at ss and 0.789 / 0.808 at ff.

| Figure, -40 / 125 C | tt | ss | ff | Limit |
|---|---|---|---|---|
| fmin (output_low) | 0.274 / 0.314 GHz | 0.221 / 0.252 GHz | 0.352 / 0.402 GHz | at most 0.5 GHz |
| fmax (output_high) | 0.924 / 1.003 GHz | 0.765 / 0.847 GHz | 1.155 / 1.207 GHz | at least 0.8 GHz |
| least band overlap (band_overlap) | 80.2 / 82.9% | 67.7 / 49.9% | 86.0 / 87.6% | at least 20% |
| fine span at 0.75 GHz (dco_fine_span) | 4.53 / 5.32 band steps | not measured / 5.04 | 7.46 / 7.07 | at least 3 |
| duty near 0.8 GHz (dco_duty) | 52.6 / 49.8% | not measured / 50.0% | 51.1 / 49.3% | 48.5 to 51.5% |

Where the bench runs to its end, its other figures hold: fine step 0.199 / 0.303 MHz at tt, current 1.63 to 1.91 mA, vreg sensitivity 74 to 161 MHz/V and temperature ratio 1.082 to 1.095. At ff the 0.75 GHz range tops out below 0.8 GHz at -40 C, and the bench now maps the rest of range 4 and takes band 15 there. At ss, -40 C no setting reaches 0.8 GHz, so the bench stops after its band maps there and its other figures are void. The extracted ring runs at about three quarters of the schematic because each ring node reaches ten rows of this floorplan (doc/failures/dco-layout-reach.md). The duty at tt, -40 C reads 52.6% here against 49.9% on the schematic, the one measured duty of the drawn DCO outside the row. The IP's configuration still simulates the schematic DCO because of the reach at ss, -40 C. Its schematic keeps the estimated wire loads, and the model and loop benches have not been run on the drawn DCO. `doc/plots/dco_layout.png` shows the drawing.

`signoff/caddis_drawn.toml` runs the bypass bench on the drawn DCO, extracted, with every other block on its schematic, and holds it to bypass_pulse_drawn, which copies the specification's bypass_pulse row. The output latch's reset pull-up is 2.75 um against 2 um on the set side, because out falls only after the reset edge has crossed both sides of the latch, and the drawn latch nets carry 27 to 33 fF of wiring (doc/failures/dco-layout-output-duty.md). These figures come from `signoff sim signoff/caddis_drawn.toml bypass --corner C`, run outside CI, and `signoff run signoff/caddis_drawn.toml` gave the same figures and SIGNOFF PASS in 27.9 CPU-minutes for its six runs. Both reference duties gave the same figures within 0.3 ps.

| Corner | Shortest phase at clk_out | DCO duty | DCO setting | 20-80% edge | CPU minutes a run |
|---|---|---|---|---|---|
| tt | 599.2 ps | 51.6% | range 5, band 15, fine 207 (0.798 GHz) | 66.9 ps | 4.5 |
| ss | 619.0 ps | 50.0% | range 7, band 15, fine 123 (0.791 GHz) | 83.2 ps | 4.1 |
| ff | 599.8 ps | 51.1% | range 4, band 15, fine 95 (0.799 GHz) | 57.2 ps | 6.1 |

## Using it

These commands cover daily work, run from the project's root. The first runs the model at typical from cold and prints the loop's figures.

| Command | What it does |
|---|---|
| `make model` | fits the behavioural loop to the blocks at typical and runs it from supply_good through calibration, band search, acquisition and lock, then stops and returns the reference (`signoff sim signoff/caddis.toml model --corner tt --at n_target=7.5`), about 4 CPU-minutes |
| `make layout` | draws the DCO in batch Magic (`build/layout/dco.gds`), writes its schematic netlist without the estimated wire loads, and extracts it with `signoff extract` and merges its parallel fingers (`build/layout/dco_merged.spice`), in about 11 CPU-seconds |
| `make test` | runs the unit tests of the measurement code (pytest), the logic (Icarus) and the logic's d_cosim wrapper (ngspice and Verilator) |
| `make loop` | runs the loop bench at typical (`signoff sim signoff/caddis.toml loop --corner tt`) and prints its figures, about 40 CPU-minutes over three cores |
| `make loop-long` | runs the single transistor run from a preset start at typical, about 34 CPU-minutes on one core |
| `make modelcheck` | runs every cell's operating point at tt, ss and ff with ngspice's model check on, in the kit's binned and continuous models, and fails on any model error |
| `make datasheet` | rewrites the specification table of `doc/datasheet.md` from a signoff report (`REPORT=build/signoff/caddis` by default) |
| `make flow` | runs the logic through OpenROAD-flow-scripts and times the routed design at its slow and fast corners (`signoff sim signoff/caddis.toml flow --corner tt`), about 16 CPU-minutes on two cores |
| `make logic-power` | runs the flow and the model bench at tt and N 7.5, and writes the routed logic's power in lock to `flow/logic_power.txt`, about 24 CPU-minutes |
| `make crossings` | runs each block's shortest bench at the crossings of the ranges (ss at -40 C, ff at 125 C and 1.71 V, the passives against the transistors, and sf and fs for the dco and bypass benches), judged by `signoff run` on a configuration that `caddis/crossings.py` writes into build/, on `$(JOBS)` cores, for the benches that `CROSSING_BENCHES` names (all by default); its results are in `doc/crossings.md` |

`signoff sim signoff/caddis.toml BENCH --corner tt` runs any one bench at one corner (bias, ldo, dco, divider, pfd, tdc, bypass, model, loop, loop_long, logic, flow).

The CPU cost of each bench at one corner, one ngspice thread a run, as measured while the blocks were designed:

| Bench | CPU minutes a run | Runs a corner |
|---|---|---|
| bias | 0.06 | 2 (-40, 125 C) |
| ldo | 3.6 at tt, 4.0 at ss and 5.8 at ff at 3 mA with the DCO (5.3, 5.4 and 7.8 before its rejection runs were shortened), 0.4 to 0.5 at no load | 3 (no load, 3 mA with the DCO, 4 mA) |
| dco | 3.3 to 4.4 | 2 (-40 and 125 C) |
| divider | 2.2 to 2.9 | 1 |
| pfd | about 2.1 | 1 |
| tdc | 1.8 to 2.8 at the temperature ends, 0.8 to 1.8 for a mismatch sample at 25 C | 4 (both temperature ends at both duties), and 10 mismatch samples at tt |
| bypass | 3.8 to 5.5 | 2 (ref_duty 0.49 and 0.51) |
| model | 3.3 to 5.0, of which 2.1 to 3.8 in the block decks, and up to 0.7 more where a run is cut and built again for the codes it held | 3 (N 5.0, 7.5, 8.0) |
| loop | about 40 over three processes at tt, 44 at ff | 1 |
| logic | 0.8 to 0.9 | 1, no corner |
| bypass (caddis_drawn.toml) | 4.1 to 6.1 on the drawn DCO | 2 (ref_duty 0.49 and 0.51) |
| dco_alone (caddis_dco.toml) | 0.85 to 0.94 on the drawn DCO, 0.7 to 1.1 on its schematic | 2 (-40 and 125 C) |
| flow | 16.0, two threads in detailed routing | 1, no corner |

## Tools

The project needs ngspice 45 with d_cosim and vlnggen, xschem, Icarus Verilog, Verilator, Yosys, OpenROAD-flow-scripts under `$FLOW_HOME` with its OpenROAD (for the logic's flow, timing and power), OpenVAF, Python 3 with numpy and pytest, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command of this machine. `signoff run signoff/caddis.toml` judges the project against the specification's rows at the tt, ss and ff corners, `signoff run signoff/caddis_dco.toml` judges the DCO alone once it is drawn, and `signoff run signoff/caddis_drawn.toml` judges the bypass path with it. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

`.ci/run` installs the packages, builds the netlists, runs `make test` and `make modelcheck`, runs `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`. It prints the wall time of each step and configuration, and the CPU minutes of every simulation run, which `.ci/cpu_meter.py` samples from /proc because neither signoff nor ngspice reports a run's CPU.

## Registers

The register port is in the reference domain: a write is taken on the rising reference edge while `reg_write` is high, and `reg_rdata` follows `reg_addr`. Every register resets while supply_good is low and for two reference edges after it rises. `doc/registers.md` gives every bit, the preset start and the sequencer's states.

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
| 0x10 to 0x13 | STATUS, CODES, TRIMS, BAND_STEP | read only: flags and sequencer state, the codes in use, the trims (a reference cycle late), the band step |

## The logic through OpenROAD

`flow/run.sh` runs OpenROAD-flow-scripts from `$FLOW_HOME` on caddis_logic for the sky130hd platform, from synthesis (Yosys with read_slang, every file of `rtl/`) through detailed routing and the flow's final report. Its settings are in `flow/config.mk` and its constraints in `flow/constraint.sdc`, and everything it writes goes under `build/flow/`, which each run empties first. The flow repairs the slow and fast corners together (ss 100 C 1.60 V and ff -40 C 1.95 V, with 0.1 ns of setup and hold margin), keeps every lpflow cell out, leaves adders to ABC because the kit's adder cells are slow at ss, builds the clock tree from clkbuf_4 and clkbuf_8, and places the cells at 40% with a site of padding on each side. The flow's own `make lvs` fails as installed. The logic has no LVS row, so nothing here depends on it, and signoff runs Magic and Netgen on the drawn blocks.

The logic has three clocks. Every crossing between them is bounded to 5 ns at the first flop of its synchroniser (set_max_delay -ignore_clock_latency, with no hold check), and every other path between the clocks is timed as if synchronous, so an unsynchronised crossing would show up as a slack.

| Clock | Source | Period | Flops on it |
|---|---|---|---|
| reference | clk | 10 ns | nearly all of the logic, some on the falling edge |
| divider | div_clk | 5 ns, ratio 4 at 0.8 GHz | the edge counter that band search reads, the halving flop, their reset |
| divider_half | div_half, the divider halved | 10 ns | the loss-of-reference sampler |

| Crossing | From | To |
|---|---|---|
| divider edge count (Gray) | divider | search.gray_meta |
| reference edge count (Gray), lor_ack | reference | reference_watch.sample_meta, ack_meta |
| lor | divider_half | lor_meta |
| lor and lock at their ports | divider_half | whatever reads them |

The TDC word and sign arrive 2 to 8 ns after the rising reference edge. The register port and bypass arrive 0.5 to 2 ns after it, and reg_rdata must leave 2 ns before the next one. The ratio must be stable 1.5 ns before the next rising edge, to clear the divider's load window, and every other code and enable must have settled by that edge, ahead of the 2 ns by which the PFD delays it. The reset input is asynchronous and reaches only the reset synchronisers.

The flow bench (`make flow`, the `flow` bench of `signoff/caddis.toml`, `caddis/flow.py`) runs the script and then times the routed design in one OpenROAD session for each corner, as signoff times one corner at a time. Each session extracts the routed design with OpenRCX and the platform's rules, scaled by 1.11 at the slow corner and 0.89 at the fast one to stand for maximum and minimum RC, reads the committed SDC with propagated clocks and its 5% derate, early and late, on cells and nets, and reports the worst setup (recovery included) and hold slack. derate_pct is the smallest derate that the timer writes back with its constraints, and route_violations adds the last violation count of detailed routing to the nets that check_antennas flags. A missing report, an unknown line in one, or a failed step fails the bench.

These figures come from one run of the flow bench (signoff sim, run outside CI), routed and extracted.

| Figure | slow | fast | Limit |
|---|---|---|---|
| worst setup slack, 5% derate | +0.084 ns | +1.948 ns | 0 |
| worst hold slack, 5% derate | +0.152 ns | +0.098 ns | 0 |
| derate read back | 5% | 5% | 5% |
| detailed-route DRC and antenna violations | 0 | | 0 |

| Size, routed | Value |
|---|---|
| cells (fill and tap cells excluded) | 5,931 |
| flops | 811 |
| cell area | 55,502 um2 |
| core area, and die area | 125,570 um2, 132,009 um2 |
| utilisation of the core | 44.2% |
| CPU of the bench | 16.0 CPU-minutes |

## The logic's power

The power row adds the logic to the analog blocks. `make logic-power` runs the flow and the model bench at tt and N 7.5, reruns the model's deck with the logic's inputs recorded, and replays them on the routed netlist in Icarus with the kit's cell models (zero-delay cells, with 0.1 ns from clock to output in the flops). The replay writes the registers with the parameters that the model's logic was built with, and it must match the model run's lock time and its fine code in every reference cycle of the window, or nothing is written. OpenSTA then reports the routed design's power at tt (1.8 V, 25 C, nominal extraction) with the switching of the microsecond in lock before the model stops the reference. The result goes to `flow/logic_power.txt`, which is generated and committed, and the loop bench prints power_mw as its step run's supply power (step_analog_power_mw) plus logic_power_mw from that file. The flow bench fails when the file was made on another routed netlist, so it must be remade after any change that moves the netlist or its routing.

The first routed logic took 8.94 mW in lock, which with the analog blocks' 7.08 mW would reach the 16 mW limit. Most of it was the clock: a tree of clkbuf_16 and 811 flops clocked every cycle. A tree of clkbuf_4 and clkbuf_8 saved 0.34 mW. tdc_cal and band_search are idle in lock, so their clocks are now gated by the kit's integrated clock gate, which saved a further 1.64 mW, mostly in their 207 flops and their share of the tree. The glitch power of the combinational logic is not in these figures.

| Run | Clock tree | Flops | Other logic | Logic in all |
|---|---|---|---|---|
| clkbuf_16 tree, every block clocked | 3.78 mW | 3.78 mW | 1.38 mW | 8.94 mW |
| clkbuf_4 and clkbuf_8 tree | 3.44 mW | 3.78 mW | 1.38 mW | 8.61 mW |
| and tdc_cal and band_search gated (the committed report) | 2.60 mW | 2.92 mW | 1.44 mW | 6.97 mW |

Each row is a flow run with `make logic-power`'s replay on a model bench run at tt and N 7.5. The first two replay a model run made before the clock gates and the change to the ratio flops, and the last one a run of the present logic, whose routed netlist is the one whose figures are above (the earlier model run gave 6.96 mW on it). The last row also has the cell padding and the ratio change. With the 7.08 mW of the analog blocks in the loop bench's step run at tt in the clean-clone CI run, the IP would take 14.05 mW against 16, but the loop bench has not been run since it began to add the logic.

## The closed loop on transistors

One transistor run of the whole IP from a preset start to settling plus 1 us of hold costs more than 30 CPU-minutes on one thread, so the loop bench (`caddis/loop.py`, the `loop` bench of `signoff/caddis.toml`) uses the two-run form that the specification allows. Every run starts from the same block measurements and the same node snapshot, and they run as one-thread ngspice processes, three at a time at most. The loop's design (filter gains, registers, the TDC trim, the band search and the designed response) is in `caddis/design.py`, the block fits (tuning and TDC decks and their laws) in `caddis/fits.py` and the ngspice runs in `caddis/spice.py`. The transistor runs (`caddis/loop.py`) and the model (`caddis/model.py`) each import those, and neither imports the other.

1. The bench fits the DCO's tuning and the TDC line with the model bench's short decks at the corner. The tuning deck steps range, band and each fine bit alone, and the law keeps a weight for each fine bit. The line deck gives the step against PVT_CAP and the coarse code, and the line's offset from three words in normal mode at errors a third of a step apart. From the laws the bench takes the range, band and fine code for 0.75 GHz as the logic's search picks them, the fine gain there, and the coarse and PVT_CAP codes that tdc_cal settles on with their step. It sets the filter gains for the sampled loop with its four cycles of latency (the registered TDC word and the filter's three stages): of the gain pairs with at least 55 degrees of phase margin and a closed-loop bandwidth within 10% of 1 MHz, it takes the one with the largest integral gain.
2. It takes a node snapshot of a 3 us run of the DCO, regulator, bias and divider at ratio 8, with the TDC's whole load on ibias_tdc (its diode, the 6720 tail fingers of the line lumped into one device, and the line's wire). If that core runs more than three fine codes from 0.75 GHz, it moves the fine code and runs on for 0.8 us from the snapshot's nodes, up to four times in all. The core's frequency is read over the 120 ns before the snapshot's instant, because at ff the core's DCO wanders by about 3 MHz over some 60 ns. After the first try we scale the law's mean code step through the core's frequency and solve it for 0.75 GHz, which follows the law's bend where the core needs many codes (71 at ss). From the third try on, the code is moved by the core's own gain between its last two tries. The output switch is not in the core, because with it the operating point failed at ff (doc/failures/loop-snapshot-switch-load.md).
3. The settling run has the DCO and divider behavioural and every other block on transistors (PFD, TDC, bias, regulator, switch, buffer), with the logic through d_cosim. The DCO is the model's phase-integrating ring with the fitted law, with the law's mean code step on every fine bit rather than each bit's fitted weight (doc/failures/loop-settling-ff-fine-law.md). The fine code starts 16 codes below its target and is held until that offset has moved the phase by 2 ns, then the loop acquires with the gear on for 100 cycles. The cycle model below, with each corner's fitted step, line offset and gains, settles up to 1.17 us after the gear's release, and the run at ss settled 1.10 us after it, so the run ends 1.2 us after the release plus the microsecond of hold (3.43 us at tt and ss, with 23 held cycles; doc/failures/loop-settling-run-length-ss.md). Its time step is held to 25 a DCO cycle. Settling is judged on the output's time error against the ideal 0.75 GHz grid averaged over each reference cycle, and the run gives tie_pp_ps over its last microsecond only if it settled at least 1 us before its end. Otherwise the bench prints tie_pp_ps over the whole run from the start of acquisition, which holds the pull-in, so the lock rows fail on a measured figure while the step and lor figures still count. A run that stops or cannot be measured still fails the bench.
4. The IP's operating point is solved once from the snapshot's card, and the probe, step and lor runs hold every node of the IP at it, because each of them spent one to two CPU-minutes at ff solving the same point. The IP probe restarts every block on transistors there with no reference edge for 96 ns, so the logic holds its preset codes, and gives the DCO's own frequency at the lock code over the second half of that time. One reference edge at its end gives the reference pad's delay.
5. The step run has every block on transistors and restarts in lock from the snapshot. The reference's first edge is placed 1 ns before the divider's next edge, and the run ends 6 ns after the 100th reference edge past it, the last one that the comparison reads (1.01 to 1.02 us). Over its first ten reference cycles it prints count_errors and correction_sign_errors. It also records ibias_dco, ibias_tdc and the DCO's starved rail, and writes the DCO's frequency in each cycle against the one its fine code gives (`frequencies.txt` in the step run's folder).
6. The model step run repeats the step run with every block behavioural and the DCO scaled to run at the probe's frequency at the lock code, so the model starts where the transistors start.
7. The lor run restarts every block on transistors in lock from the same snapshot with no phase step, stops the reference low after four edges, and prints lor_flag_periods (reference periods from the last reference edge to the rise of lor) and lor_code_change_lsb (the largest change of the fine, band and PVT_CAP codes from that edge to the end of the run, ten periods later). It has no bench of its own, so the block fits and the snapshot are made once a corner.

The bench then compares the phase error at each of the first 100 reference edges (the DCO's time error against the ideal grid, as the TDC reads it once the modulator's pattern is removed) of three responses: the step run, the model step run, and the designed response of the linear sampled loop with the register gains, the fitted DCO gain, the trimmed step, four cycles of latency and the IP's frequency offset from 0.75 GHz. The divider's first cycle after the step runs at the preset ratio 8 rather than N, so the loop sees the 1 ns step at edge 0 and 1.667 ns from edge 1 on. The bench keeps that start and divides every difference by the step that the loop sees from edge 1 on (step_seen_ns). It prints model_error_pct (transistors against the model), design_error_pct (transistors against the design) and model_design_error_pct (model against the design), and writes the three responses to `responses.txt`.

Every closed-loop deck uses ngspice's KLU solver. On a 60 ns piece of the step run at tt it kept the DCO's edges within 25 ps of a run with ten times tighter tolerances, where the default sparse solver drifted by 350 ps, and it is faster. The deck benches use it too, except the ldo bench, whose run at ff stopped at its first time point under KLU (timestep too small on a source branch) and keeps the default solver.

The loop bench's figures, schematic (the model step run is the model). Each column comes from one `signoff sim signoff/caddis.toml loop` at that corner outside CI, with the settling run ending 1.2 us after the gear's release plus the microsecond of hold. The three ran side by side on eight cores.

| Figure | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|
| tie_pp_ps over the last microsecond | 50.7 ps | 93.2 ps | 56.8 ps | 500 ps | settling run, gear 100 cycles |
| settled after the start, and the run's length | 1.16 us of 3.43 us | 2.33 us of 3.43 us | 1.15 us of 3.40 us | | settling run |
| count_errors and correction_sign_errors over ten cycles | 0 and 0 | 0 and 0 | 0 and 0 | none | step run |
| IP probe, and the snapshot's core | 749.81 MHz, 749.90 MHz at fine code 137 | 750.79 MHz, 751.12 MHz at fine code 136 | 751.29 MHz, 751.04 MHz at fine code 132 | | IP probe, snapshot |
| snapshot tries | 2 | 3 | 2 | | snapshot |
| design_error_pct, model_design_error_pct, model_error_pct | 35.2%, 57.4%, 46.7% | 133.2%, 63.4%, 72.0% | 35.5%, 57.5%, 59.8% | model_error_pct 20% | step run, model step run, designed response |
| lor_flag_periods and lor_code_change_lsb | 6.81, 0 | 6.73, 0 | 6.81, 0 | 8 periods, none | lor run |
| analog supply power in the step run | 7.01 mW | 6.30 mW | 7.46 mW | | step run |
| CPU minutes of the whole bench (user and system time of signoff sim) | 38.3 | 35.9 | 43.4 | 40 | see below |

In these runs at tt, ss and ff the parts took, in CPU minutes: block decks 2.2, 2.1 and 2.7, snapshot 4.1, 4.7 and 4.4, settling run 18.3, 16.9 and 20.7, the IP's operating point 1.3, 1.5 and 1.1, IP probe 0.9, 0.8 and 1.0, step run 9.0, 7.5 and 10.8, model step run 0.4, 0.4 and 0.4, and lor run 1.4, 1.4 and 1.7. At most three of the runs go on at once. In the clean-clone CI run before the settling run was lengthened, with 2.35 us settling runs, the whole bench took 41.1, 39.3 and 46.7 CPU-minutes at tt, ss and ff beside the other benches.

The bench misses its 40 CPU-minutes at ff, and in CI beside the other benches at every corner (doc/failures/loop-bench-cpu.md). The step response moves from run to run with the IP probe's frequency: at tt model_error_pct has read 29.4%, 83.8% and 46.7% in runs whose probes read 749.90, 749.97 and 749.81 MHz, and the cause has not been traced.

In the clean-clone CI run of the merged project the settling run at ff did not settle by the 100 ps test. Its averaged time error wandered between -40 and +158 ps to the end of the 2.4 us run, and the bench's error then voided the step and lor figures at ff as well. The cause was the DCO model's fine law. The tuning fit spreads the law's bend over every bit alike, which at ff gave bit 0 four times its own measured step, so the model ran slower at fine code 140 than at 139, beside the lock code, and the loop hunted between them (doc/failures/loop-settling-ff-fine-law.md). With the law's mean code step on every bit, the settling run at ff settles 1.25 us into the run. In an earlier run with the DCO before its bias filter the model comparison read 137%, 74% and 65%, the IP probe ran 5.3 MHz above 0.75 GHz and was still moving after the restart, and the bench cost 64 CPU-minutes, 27.9 of them in a settling run at 50 time steps a DCO cycle. The model does not follow the transistors' phase step, nor does either follow the design: once the reference starts, the DCO slows by 3.5 MHz at an unchanged code, and the model and the transistors share a tail to about -1.2 ns that the design lacks (doc/failures/loop-model-agreement.md). The step response is plotted in `doc/plots/step_response.png`. At ss the snapshot's core first ran at 571 MHz at the code that the tuning law gives for 0.75 GHz, because fast_start fell 1.5 us after en_bias while the bias block was still settling and the DCO's bias filter kept the unsettled level. fast_start now falls 2.3 us after en_bias, as the sequencer lets it, and the core starts at 720.6 MHz there and reaches 0.75 GHz 71 fine codes above the law's code (doc/failures/loop-snapshot-final-dco-ss.md). The single run from a preset start (`make loop-long`) took 22.7 CPU-minutes for 2.6 us of the whole IP on transistors, before the KLU solver and the present blocks, and did not settle.

The same runner brings the loop up one block at a time (`python3 -m caddis.loop bringup --step NAME`, in the environment that signoff gives a bench, with the steps behavioural, dco, divider, pfd, tdc, settling and transistors), each step being a deck with those blocks on transistors and the rest behavioural.

A cycle model of the filter's arithmetic in the sampled loop (`python3 -m caddis.cycle_model --kdco-mhz 0.4237 --step-ps 199.3 --hold-cycles 23`) gives the settling time over 32 starts like the settling run's. With the gains of the final DCO at tt (kp 22, ki 25), 23 held cycles and the gear on for 100 cycles it settles in 0.59 to 1.82 us, where the settling run settled at 1.16 us, so some starts would leave the settling run too little hold. With the earlier DCO's gains (kp 32, ki 37) and 33 held cycles it gave 1.03 to 1.13 us against 1.24 us in that run. Called from Python with N 7.5 (the modulator's pattern and the filter's cancellation) and each corner's fitted step, line offset and gains from the loop bench's clean-clone CI run (kp 22, 22 and 19, ki 25, 26 and 22, line offset 140.7, 173.4 and 49.5 ps, 23, 23 and 20 held cycles), it settles over 64 starts up to 0.82, 0.75 and 1.17 us after the gear's release at tt, ss and ff, which sets the settling run's length.

## Noise budget

The noise budget (`caddis/noise.py`) runs inside the model bench after the model's locked run at N 7.5, at every corner, and prints jitter_rms_ps, ref_spur_dbc and supply_jitter_pspp. Every figure it gives is an estimate. ngspice has no periodic noise analysis and its devices are silent in transient, so we take the DCO's device noise from .noise at bias points across its cycle and its impulse sensitivity from charge kicks, and carry each source through the loop's transfer.

The budget makes two ngspice runs on the DCO that signoff hands the model bench (the schematic until the DCO is drawn, the extracted netlist after that), with the regulator, the bias block, the DCO's loads and the TDC's bias load on transistors, at the range, band and mean fine code that the model held in lock.

1. The kick and tone run lasts 1.1 us with a 40 ps time step. From 100 ns the whole 1.8 V supply carries 10 mVpp at 1 MHz, and from 120 ns 30 triangular kicks of 25 fC go into ring1, 4.618 DCO periods apart, so that their phases step through the cycle by the golden fraction whatever the period turns out to be. One least-squares fit of ring2's rising edges near the kicks (a smooth drift and a step at each kick) gives the delay that each kick leaves, and a six-harmonic fit of delay against phase is the impulse sensitivity, as delay per charge. We time the kicks on ring2 because the time step resolves its slower edges to 0.13 ps rms at tt, where the output stage's edges scatter by 0.85 ps (3.4 ps at ff). A second fit, of the output's edges over the tone's microsecond, gives the tone's time error.
2. The noise deck runs .noise from 1 kHz to 1 GHz on four copies of the DCO, each with its own bias block and regulator. In the first the ring's nodes are held at each of 12 bias points of one cycle, taken from the run just before the tone, with vreg from a quiet source and vstarve held, and the noise current into ring1's hold is fitted as white plus flicker. The second holds the ring at 0 V, so that vstarve's hold sees only the sink and the bias chain behind it. The third also holds nbias (the sink alone), and the fourth runs the DCO from its regulator for the noise on vreg.

The ring's three nodes are alike a third of a cycle apart, so their powers add. White noise adds the cycle's mean of h²W (h the delay per charge, W the white current density), and slow noise adds the square of the mean of h√F, which is the sensitivity's DC term weighted by the way the noise follows the cycle. The sink and the bias chain set the ring's current, so they enter as a frequency noise through the exponent of frequency against current, which the range factors of the tuning deck give (0.82 at tt). The loop is the sampled loop of `caddis/design.py` with the gains in the registers, the fine gain of the fitted law at the lock code, the trimmed TDC step and four cycles of latency. A source at the DCO is shaped by |1/(1+L)|² and a source at the TDC by |L/(1+L)|².

| Source | How it is estimated | Enters at | tt | ss | ff |
|---|---|---|---|---|---|
| bias chain into ibias_dco | nbias free, less the sink | DCO | 39.52 ps | 38.42 ps | 39.75 ps |
| TDC quantisation | the trimmed step over √12, white at 100 MHz | TDC | 10.69 ps | 10.75 ps | 10.45 ps |
| DCO ring, flicker | (mean of h√F)² over the cycle, three nodes | DCO | 7.26 ps | 6.02 ps | 12.20 ps |
| DCO sink | nbias held | DCO | 7.02 ps | 6.30 ps | 8.25 ps |
| DCO ring, thermal | mean of h²W over the cycle, three nodes | DCO | 3.91 ps | 3.60 ps | 5.77 ps |
| fine-code quantisation | one fine step over √12 after the first-order dither | DCO | 1.66 ps | 1.65 ps | 1.91 ps |
| regulator | vreg's noise at the model's vreg sensitivity | DCO | 1.23 ps | 0.32 ps | 1.79 ps |
| reference | an assumed crystal floor of -150 dBc/Hz at 100 MHz | TDC | 0.09 ps | 0.10 ps | 0.10 ps |
| modulator residual | MASH 1-1 error at the cancellation gain error of the run (kc against the trimmed step, +0.013% at tt) | TDC | 0.002 ps | 0.002 ps | 0.003 ps |
| jitter_rms_ps, 10 kHz to 50 MHz | sum of squares | | 42.39 ps | 41.03 ps | 44.12 ps |

The row holds 15 ps at tt (12 ps for the stretch row), so the estimate misses it. The DCO's own bias mirror (MN17, MP5, MP6 and MN18) sits behind the bias filter and feeds the sink at about 20 to 1, so its noise reaches the ring unfiltered, -83.6 dBc/Hz at 1 MHz free running at tt against -99.3 and -102.8 dBc/Hz for the ring's flicker and thermal noise (doc/failures/noise-bias-mirror.md). Without that term the budget sums to 15.4 ps at tt. The reference is no part of the IP and its floor is an assumption, not a measurement. The PFD's, the divider's, the switch's and the output buffer's own edge noise is not estimated yet. `doc/plots/phase_noise_by_source.png` shows each source at the output (`python3 -m caddis.noise plot RUN_FOLDER/noise/budget.json PNG`).

The model holds the DCO's frequency over each reference period, because the fine code changes once a period at a fixed instant after the reference edge, so its locked run carries almost no line at 100 MHz. The bench prints ref_spur_dbc from the fine code's history over the last microsecond of lock (-296 dBc at tt, -117 dBc at ss and -89.6 dBc at ff). What little it finds comes from the picoseconds by which the model's own time steps move the code's changes off the reference grid, so it is not an estimate of a real spur, and the stretch row's pass says nothing about the circuit. Coupling at the reference rate through the supply, the substrate and the bias lines is not in the model. The one such path that was measured, the TDC's pull on ibias_dco, gave 1.7 uV pp ahead of the DCO's 26 kHz bias filter (doc/failures/loop-tdc-activity-moves-dco.md).

The two runs added 2.54, 2.19 and 5.96 CPU-minutes to the model bench's run at N 7.5 at tt, ss and ff in the runs above, and the whole bench run took 8.93, 7.43 and 13.70 CPU-minutes (the tt run repeats the model's run because tdc_cal held another trim than predicted). At ff most of the noise's share was the noise deck, whose twelve ring analyses solved the operating point of all four copies again each time. The deck has since been split in two, which gave the same densities from the ff run's bias points in 12.6 CPU-seconds instead of 156. A model bench run at ff with the split deck gave the same figures, 4.18 CPU-minutes for the noise and 12.39 for the whole run, nearly all of the noise's share now the kick and tone run. These runs shared the machine with four other simulations, and a tt run in a quieter hour took 1.97 CPU-minutes for the noise.

## Supply-induced jitter

The kick and tone run gives the DCO's time error for 10 mVpp at 1 MHz on the whole 1.8 V supply, with the regulator, the bias block, the DCO and its loads on transistors and the logic's pins driven from the same supply. The bench prints its peak-to-peak value free running (supply_open_loop_pspp) and through the loop's |1/(1+L)| at 1 MHz, which peaks a little there (supply_jitter_pspp).

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| DCO frequency, peak to peak | 970 kHz | 1022 kHz | 875 kHz | |
| time error free running, peak to peak | 205.9 ps | 216.9 ps | 185.7 ps | |
| supply_jitter_pspp, through the loop | 239.7 ps | 254.3 ps | 214.5 ps | 40 ps |

The tables above come from the runs before the output latch's reset pull-up was widened. One run of the model bench at tt and N 7.5 after it (signoff sim, schematic, outside CI, 5.7 CPU-minutes) gave 42.51 ps rms and 247.2 ps pp.

The plan counted only the regulator's path, but the supply reaches the ring by three more. We ran the tone on each supply net alone at tt, range 4, band 7 and fine code 132 (`python3 -m caddis.noise shares FOLDER RANGE BAND FINE` in the environment that signoff gives a command bench, outside CI, about 1.8 CPU-minutes a path). The amplitudes below are free running and add as phasors.

| Path | Amplitude | Share of the whole |
|---|---|---|
| regulator (the ldo's vdd) | 4.5 ps | -3% |
| bias block (the bias cell's vdd) | 5.7 ps | -2% |
| the DCO's own vdd pin (the MP5 and MP6 mirror, the band bank's inverters and the output stage) | 63.5 ps | 62% |
| the logic's pins (fine, band and range bits, en) | 36.0 ps | 35% |
| every net together | 102.0 ps | |

Each share is the path's projection on the whole. The regulator and the bias block act 132 and 109 degrees away from it, so they take a little off, and the loads' own supply (the first divider cell and the switch) and the fits' scatter make up the last 8%. Most of the DCO pin's part comes from its mirror, because the tone moves nbias by 32 uV peak and the ring follows nbias at about 1% a millivolt (doc/failures/noise-supply-paths.md).

## Plots

`caddis/plots.py` makes the step response and the settling plot in `doc/plots/` from the folder of a loop bench run (`python3 -m caddis.plots build/signoff/caddis.sim.loop/spec/loop/tt doc/plots`).

| Plot | Run |
|---|---|
| `doc/plots/step_response.png`: the phase error after a 1 ns step from lock, on transistors, on the model and as designed | loop bench step run and model step run, tt, schematic and model |
| `doc/plots/lock_transient.png`: the output's time error averaged over each reference cycle, and the fine code, from the preset start | loop bench settling run, tt, DCO and divider model, every other block schematic |
| `doc/plots/dco_tuning_ranges.png`: every band's span from fine code 0 to 255 over the eight range codes, at ss -40 C 1.71 V, tt 25 C and ff 125 C 1.89 V (`python3 -m caddis.plot_dco RUN_FOLDER ...`) | dco bench at those three points, schematic |
| `doc/plots/dco_layout.png`: the drawn DCO, from build/layout/dco.gds (`$PYTHON_EXE -m caddis.plot_layout build/layout/dco.gds doc/plots/dco_layout.png`) | `make layout`, the drawing of the layout section's runs |
| `doc/plots/phase_noise_by_source.png`: each source's phase noise at the output and their sum, from the noise budget (`python3 -m caddis.noise plot RUN_FOLDER/noise/budget.json PNG`) | model bench, tt, N 7.5, DCO decks on the schematic, estimate |
| `doc/plots/model_cold_start.png`: the trims, codes and flags of the model from supply_good through lock, loss of reference and relock (`python3 -m caddis.model --plot RUN_FOLDER PNG`) | model bench, tt, N 7.5, model |

## Documents

- `doc/datasheet.md`: the IP's datasheet, whose specification table `make datasheet` writes from a signoff report (`caddis/datasheet.py`).
- `doc/design_review.rst`: the faults found in the plan before design, their fixes and what covers them.
- `doc/failures/`: one short note for each design failure met on the way, with its cause and fix.
- `doc/crossings.md`: each block's shortest bench at the crossings of the ranges, with every figure, the misses and their causes.
