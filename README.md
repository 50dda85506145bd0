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

The DCO's ring runs from vreg into one long current sink fed by ibias_dco, which the bias block makes flat in temperature. Three binary segments of that sink (range[2:0]) scale its current from 1 to 2.84 times in steps of about 26%, so band search picks the range at each corner before it picks the band. The DCO filters its bias on its mirror gate (560 kOhm and 10.9 pF, near 26 kHz), with the resistor shorted while fast_start is high and while en is low, so the filter is charged when the ring starts. Its output stage has two comparators with swapped inputs on ring1 and ring2 whose matched falling edges set and reset a latch, so the duty holds from the first cycle. The TDC's cells carry a 2-bit coarse trim of their starving current (tdc_coarse[1:0]), which tdc_cal sets before it walks PVT_CAP.

## Results

Every figure below names the run that made it and whether it comes from the schematic (transistor netlists from xschem, with estimated wire loads), the model or an extracted layout. Nothing is drawn yet, so no figure is from an extracted layout. The corners are tt (1.8 V, 25 C), ss (1.71 V, 125 C, resistors and capacitors high) and ff (1.89 V, -40 C, low), each bench also at the temperatures its rows name.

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
| DCO | least band overlap, -40 / 125 C | 82.9 / 82.4% | 71.0 / 75.4% | 88.5 / 84.7% | 20% | dco bench, schematic |
| DCO | least range overlap, -40 / 125 C | 173 / 159% | 251 / 215% | 126 / 130% | 20% | dco bench, schematic |
| DCO | fine span at 0.75 GHz, -40 / 125 C | 5.76 / 7.30 band steps | 3.81 / 5.38 | 9.47 / 10.1 | 3 | dco bench, schematic |
| DCO | fine step at 0.75 GHz, -40 / 125 C | 0.359 / 0.372 MHz | 0.215 / 0.296 MHz | 0.525 / 0.525 MHz | 0.6 MHz (tt) | dco bench, schematic |
| DCO | duty near 0.8 GHz, -40 / 125 C | 51.3 / 52.6% | 51.3 / 52.2% | 50.6 / 53.2% | 48.5 to 51.5% | dco bench, schematic |
| DCO | vreg sensitivity at 0.75 GHz, -40 / 125 C | 142 / 87 MHz/V | 138 / 88 MHz/V | 131 / 102 MHz/V | 400 MHz/V | dco bench, schematic |
| DCO | frequency ratio -40 to 125 C at fixed codes, from each end | 1.086 / 1.095 | 1.081 / 1.089 | 1.080 / 1.090 | 1.25 | dco bench, schematic |
| DCO | current from vreg at 0.75 GHz, -40 / 125 C | 1.53 / 1.38 mA | 1.61 / 1.51 mA | 1.39 / 1.19 mA | 3 mA | dco bench, schematic |
| TDC | step after trim, -40 / 125 C, both ref_duty values | 192.2 to 196.5 ps | 192.6 to 202.1 ps | 197.4 to 197.6 ps | 188 to 206 ps | tdc bench, schematic, signoff sim outside CI |
| TDC | step after trim under mismatch, 10 samples | 191.9 to 198.7 ps on the cells before the PVT_CAP driver and coarse change (CI run); 193.1 and 196.0 ps for samples 1 and 2 of the present cells and PFD (signoff sim outside CI) | | | 188 to 206 ps | tdc bench, schematic |
| TDC | step before trim (PVT_CAP 32, coarse 1), -40 / 125 C | 216.0 / 221.5 ps | 286.0 / 280.8 ps | 162.3 / 184.1 ps | reported | tdc bench, schematic, signoff sim outside CI |
| TDC | one code as a share of the step | 0.91 to 1.08% | 0.90 to 1.34% | 1.08 to 1.31% | 1.5% | tdc bench, schematic, signoff sim outside CI |
| TDC | line and front-end power, with the PFD's longer reset | 0.58 to 0.65 mW | 0.56 to 0.61 mW | 0.49 to 0.66 mW | 1 mW | tdc bench, schematic, signoff sim outside CI |
| PFD | earliest and latest stop after a reference edge | 3.16 and 5.50 ns | 4.66 and 5.84 ns | 2.20 and 5.39 ns | 2 to 8 ns | pfd bench, schematic, signoff sim outside CI |
| PFD | overlap of up and dn at zero offset | 456 ps | 608 ps | 342 ps | at least 150 ps | pfd bench, schematic, signoff sim outside CI |
| PFD | reference-to-up less divider-to-dn delay | -1.86 ps | -3.43 ps | -1.86 ps | -10 to 10 ps | pfd bench, schematic, signoff sim outside CI |
| PFD | stops missing or extra, of the ten that reach 80% of the supply | none | none | none | none | pfd bench, schematic, signoff sim outside CI |
| Divider | ratios 4 to 15 at 0.3 to 1.8 GHz | no wrong period | no wrong period | no wrong period | none | divider bench, schematic, signoff sim outside CI |
| Divider | a ratio below 8 held for 2.35 us at 0.3 GHz, then 8 | no wrong period | no wrong period | no wrong period | none | divider bench, schematic, signoff sim outside CI |
| Divider | power at 0.75 GHz, ratio 8 | 0.104 mW | 0.097 mW | 0.111 mW | 0.5 mW | divider bench, schematic, signoff sim outside CI |
| Output | shortest phase through a bypass switch at 0.8 GHz, ref_duty 0.49 and 0.51 | 587.6 ps | 594.3 ps | 611.7 ps (0.49 only) | 560 ps | bypass bench, schematic |
| Output | 20-80% edge into 200 fF | 66.9 ps | 83.3 ps | 57.2 ps | 120 ps | bypass bench, schematic |
| Logic | cases of the logic bench, and failures | 32, 0 | | | at least 6, none | logic bench, behavioural model in Icarus |
| Logic | unknown outputs after reset | 0 | | | none | logic bench, Icarus |
| Logic | worst setup slack, synthesised, unplaced | +0.78 ns at ss 100 C 1.60 V with a 5% derate | | | 0 | logic bench, Yosys and OpenROAD, run outside CI |
| Logic | size, synthesised to sky130_fd_sc_hd at tt | 4,845 cells, 46,288 um2, 817 flops | | | reported | logic bench, Yosys, run outside CI |
| Model | supply_good to lock, N 5.0 / 7.5 / 8.0 | 15.97 / 15.23 / 15.23 us | 16.26 us at each N | 15.98 / 15.23 / 15.24 us | 20 us | model bench, model fitted to this corner's blocks, clean-clone CI run of this landing |
| Model | loss of reference flagged, codes moved while lost | 4.03 to 4.77 reference periods, 0 LSB | 5.03 to 6.37 periods, 0 LSB | 3.83 to 6.04 periods, 0 LSB | 8 periods, none | model bench, model, clean-clone CI run of this landing |
| Model | relock after the reference returns | 2.96 to 2.97 us | 2.97 us | 2.96 to 2.97 us | 10 us | model bench, model, clean-clone CI run of this landing |
| Model | acquisition to the lock window, N 5.0 / 7.5 / 8.0 | 3.17 / 0.59 / 0.93 us | 3.22 / 0.36 / 3.04 us | 3.26 / 3.10 / 3.07 us | | model bench, model, clean-clone CI run of this landing |
| Model | fine code during the gear, lowest and highest | 128 to 231 and 123 to 184 (N 7.5, earlier and final DCO) | 106 to 255 (N 5.013), 114 to 254 (N 6.37), 111 to 212 (N 7.999) | not run | | model bench outside CI, model |

The dco figures come from one run of the dco bench at each corner and temperature end (signoff sim, schematic, run outside CI). The bench at ss, 125 C once stopped on a crossing that ngspice returned a picosecond before its window, not on the fine bank (doc/failures/dco-bench-crossing-before-td.md). The duty misses by 0.7 to 1.7 points at 125 C, because the output stage now follows the ring's own crossings, and those move with temperature (doc/failures/dco-output-duty.md).

The model rows come from the model bench at N 5.0, 7.5 and 8.0 at each corner in the clean-clone CI run of this landing. Lock now takes 2.6 to 3.6 us longer than before, because the loop steps to the neighbouring band and back to measure the band step before it asserts lock, and the gear runs 200 cycles. lock_us is mostly the sequencer's timers and the 200 cycles of the gear, so the model bench also prints acquire_to_window_us, the time from the start of acquisition to the phase error (the divider's lead or lag averaged over eight cycles) staying inside lock_detect's window of two TDC steps. The model's vreg term is its own fit from a 60 mV supply step in its tuning deck (86.6 MHz/V at tt and 22.5 MHz/V at ss in these runs), which carries the supply's own effect on the bias, while the DCO row above is the dco bench's vreg step. The model's tuning deck also steps each fine bit alone, and the model's DCO carries each bit's weight, so a fine bank wired out of order gives a law that is not monotonic rather than a refused fit: on a copy with the planted fault that reverses the bits, the model did not lock within 22 us at tt and N 7.5. The model's tuning deck now starts the ring loaded and steps the range one code at a time, which mended both its stop at ss and the trim that never ended at ff and N 5.0 (doc/failures/model-tuning-deck-settling.md). Figures still missing or missed, with their reasons, are in `signoff/pending`, which CI prints.

## Using it

These commands cover daily work, run from the project's root. The first runs the model at typical from cold and prints the loop's figures.

| Command | What it does |
|---|---|
| `make model` | fits the behavioural loop to the blocks at typical and runs it from supply_good through calibration, band search, acquisition and lock, then stops and returns the reference (`signoff sim signoff/caddis.toml model --corner tt --at n_target=7.5`), about 5 CPU-minutes |
| `make test` | runs the unit tests of the measurement code (pytest), the logic (Icarus) and the logic's d_cosim wrapper (ngspice and Verilator) |
| `make loop` | runs the loop bench at typical (`signoff sim signoff/caddis.toml loop --corner tt`) and prints its figures, about 40 CPU-minutes over three cores |
| `make loop-long` | runs the single transistor run from a preset start at typical, about 34 CPU-minutes on one core |
| `make modelcheck` | runs every cell's operating point at tt, ss and ff with ngspice's model check on, in the kit's binned and continuous models, and fails on any model error |
| `make crossings` | runs each block's shortest bench at the crossings of the ranges (ss at -40 C, ff at 125 C and 1.71 V, the passives against the transistors, and sf and fs for the dco and bypass benches), judged by `signoff run` on a configuration that `caddis/crossings.py` writes into build/, on `$(JOBS)` cores, for the benches that `CROSSING_BENCHES` names (all by default); its results are in `doc/crossings.md` |

`signoff sim signoff/caddis.toml BENCH --corner tt` runs any one bench at one corner (bias, ldo, dco, divider, pfd, tdc, bypass, model, loop, loop_long, logic).

The CPU cost of each bench at one corner, one ngspice thread a run, as measured while the blocks were designed:

| Bench | CPU minutes a run | Runs a corner |
|---|---|---|
| bias | 0.06 | 2 (-40, 125 C) |
| ldo | 4.5 to 4.9 at 3 mA with the DCO, 0.4 to 0.5 at no load | 3 (no load, 3 mA with the DCO, 4 mA) |
| dco | 3.3 to 4.4 | 2 (-40 and 125 C) |
| divider | 2.2 to 2.9 | 1 |
| pfd | 2.9 to 4.4 | 1 |
| tdc | 1.7 to 3.4 at the temperature ends, 0.7 to 1.0 for a mismatch sample at 25 C | 4 (both temperature ends at both duties), and 10 mismatch samples at tt |
| bypass | 3.8 to 5.5 | 2 (ref_duty 0.49 and 0.51) |
| model | 4.7 at tt and 7.0 at ss with the final DCO, each with a repeated run | 3 (N 5.0, 7.5, 8.0) |
| loop | about 40 over three processes at tt, 44 at ff | 1 |
| logic | 0.8 to 0.9 | 1, no corner |

## Tools

The project needs ngspice 45 with d_cosim and vlnggen, xschem, Icarus Verilog, Verilator, Yosys, OpenROAD (for the logic's timing estimate), OpenVAF, Python 3 with numpy and pytest, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command of this machine. `signoff run signoff/caddis.toml` judges the project against the specification's rows at the tt, ss and ff corners, and `signoff run signoff/caddis_dco.toml` judges the DCO alone once it is drawn. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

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
| 0x10 to 0x13 | STATUS, CODES, TRIMS, BAND_STEP | read only: flags and sequencer state, the codes in use, the trims, the band step |

## The closed loop on transistors

One transistor run of the whole IP from a preset start to settling plus 1 us of hold costs more than 30 CPU-minutes on one thread, so the loop bench (`caddis/loop.py`, the `loop` bench of `signoff/caddis.toml`) uses the two-run form that the specification allows. Every run starts from the same block measurements and the same node snapshot, and they run as one-thread ngspice processes, three at a time at most. The loop's design (filter gains, registers, the TDC trim, the band search and the designed response) is in `caddis/design.py`, the block fits (tuning and TDC decks and their laws) in `caddis/fits.py` and the ngspice runs in `caddis/spice.py`. The transistor runs (`caddis/loop.py`) and the model (`caddis/model.py`) each import those, and neither imports the other.

1. The bench fits the DCO's tuning and the TDC line with the model bench's short decks at the corner. The tuning deck steps range, band and each fine bit alone, and the law keeps a weight for each fine bit. The line deck gives the step against PVT_CAP and the coarse code, and the line's offset from three words in normal mode at errors a third of a step apart. From the laws the bench takes the range, band and fine code for 0.75 GHz as the logic's search picks them, the fine gain there, and the coarse and PVT_CAP codes that tdc_cal settles on with their step. It sets the filter gains for the sampled loop with its four cycles of latency (the registered TDC word and the filter's three stages): of the gain pairs with at least 55 degrees of phase margin and a closed-loop bandwidth within 10% of 1 MHz, it takes the one with the largest integral gain.
2. It takes a node snapshot of a 3 us run of the DCO, regulator, bias and divider at ratio 8, with the TDC's whole load on ibias_tdc (its diode, the 6720 tail fingers of the line lumped into one device, and the line's wire). If that core runs more than three fine codes from 0.75 GHz, it moves the fine code and runs on for 0.8 us from the snapshot's nodes, up to four times in all. The core's frequency is read over the 120 ns before the snapshot's instant, because at ff the core's DCO wanders by about 3 MHz over some 60 ns. From the second try on, the code is moved by the core's own gain between its last two tries. The output switch is not in the core, because with it the operating point failed at ff (doc/failures/loop-snapshot-switch-load.md).
3. The settling run has the DCO and divider behavioural and every other block on transistors (PFD, TDC, bias, regulator, switch, buffer), with the logic through d_cosim. The DCO is the model's phase-integrating ring with the fitted law, with the law's mean code step on every fine bit rather than each bit's fitted weight (doc/failures/loop-settling-ff-fine-law.md). The fine code starts 16 codes below its target and is held until that offset has moved the phase by 2 ns, then the loop acquires with the gear on for 100 cycles, and the run lasts 2.4 us with its time step held to 25 a DCO cycle. Settling is judged on the output's time error against the ideal 0.75 GHz grid averaged over each reference cycle, and the run gives tie_pp_ps over its last microsecond only if it settled at least 1 us before its end. Otherwise the bench prints tie_pp_ps over the whole run from the start of acquisition, which holds the pull-in, so the lock rows fail on a measured figure while the step and lor figures still count. A run that stops or cannot be measured still fails the bench.
4. The IP's operating point is solved once from the snapshot's card, and the probe, step and lor runs hold every node of the IP at it, because each of them spent one to two CPU-minutes at ff solving the same point. The IP probe restarts every block on transistors there with no reference edge for 96 ns, so the logic holds its preset codes, and gives the DCO's own frequency at the lock code over the second half of that time. One reference edge at its end gives the reference pad's delay.
5. The step run has every block on transistors and restarts in lock from the snapshot. The reference's first edge is placed 1 ns before the divider's next edge, and the run lasts 1.05 us. Over its first ten reference cycles it prints count_errors and correction_sign_errors. It also records ibias_dco, ibias_tdc and the DCO's starved rail, and writes the DCO's frequency in each cycle against the one its fine code gives (`frequencies.txt` in the step run's folder).
6. The model step run repeats the step run with every block behavioural and the DCO scaled to run at the probe's frequency at the lock code, so the model starts where the transistors start.
7. The lor run restarts every block on transistors in lock from the same snapshot with no phase step, stops the reference low after four edges, and prints lor_flag_periods (reference periods from the last reference edge to the rise of lor) and lor_code_change_lsb (the largest change of the fine, band and PVT_CAP codes from that edge to the end of the run, ten periods later). It has no bench of its own, so the block fits and the snapshot are made once a corner.

The bench then compares the phase error at each of the first 100 reference edges (the DCO's time error against the ideal grid, as the TDC reads it once the modulator's pattern is removed) of three responses: the step run, the model step run, and the designed response of the linear sampled loop with the register gains, the fitted DCO gain, the trimmed step, four cycles of latency and the IP's frequency offset from 0.75 GHz. The divider's first cycle after the step runs at the preset ratio 8 rather than N, so the loop sees the 1 ns step at edge 0 and 1.667 ns from edge 1 on. The bench keeps that start and divides every difference by the step that the loop sees from edge 1 on (step_seen_ns). It prints model_error_pct (transistors against the model), design_error_pct (transistors against the design) and model_design_error_pct (model against the design), and writes the three responses to `responses.txt`.

Every closed-loop deck uses ngspice's KLU solver. On a 60 ns piece of the step run at tt it kept the DCO's edges within 25 ps of a run with ten times tighter tolerances, where the default sparse solver drifted by 350 ps, and it is faster. The deck benches use it too, except the ldo bench, whose run at ff stopped at its first time point under KLU (timestep too small on a source branch) and keeps the default solver.

The loop bench's figures, schematic (the model step run is the model). Each column comes from one `signoff sim signoff/caddis.toml loop` at that corner outside CI, with the settling run's linear fine law, the IP's operating point solved once and the snapshot's frequency read over 120 ns. Other runs shared the machine, which made CPU times some 10% longer than on a quiet one: two settling runs at ff with nearly the same iteration count took 15.6 and 17.2 CPU-minutes.

| Figure | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|
| tie_pp_ps over the last microsecond | 125.0 ps | 183.3 ps | 146.2 ps | 500 ps | settling run, 2.4 us, gear 100 cycles |
| settled after the start | 1.24 us | 1.28 us | 1.25 us | | settling run |
| count_errors and correction_sign_errors over ten cycles | 0 and 0 | 0 and 0 | 0 and 0 | none | step run |
| IP probe, and the snapshot's core | 749.90 MHz, 749.90 MHz at fine code 137 | 752.22 MHz, 750.90 MHz at fine code 192 | 749.64 MHz, 749.53 MHz at fine code 131 | | IP probe, snapshot |
| snapshot tries | 2 | 3 | 2 | | snapshot |
| design_error_pct, model_design_error_pct, model_error_pct | 85.0%, 56.0%, 29.4% | 118.2%, 49.8%, 68.8% | 105.6%, 52.1%, 55.7% | model_error_pct 20% | step run, model step run, designed response |
| lor_flag_periods and lor_code_change_lsb | 6.80, 0 | 6.75, 0 | 6.75, 0 | 8 periods, none | lor run |
| analog supply power in the step run | 6.99 mW | 6.19 mW | 7.68 mW | | step run |
| CPU minutes of the whole bench | 40.5 | 43.6 | 44.5 | 40 | see below |

The CPU minutes of each part at tt, ss and ff were: block decks 3.7, 3.7 and 4.2; snapshot 4.8, 5.2 and 5.1; settling run 16.4, 17.2 and 17.2; the IP's operating point 1.2, 1.2 and 1.2; IP probe 1.1, 1.3 and 1.0; step run 11.5, 12.6 and 13.4; model step run 0.5, 0.5 and 0.5; lor run 1.4, 1.8 and 1.9. At most three of the runs go on at once.

In the clean-clone CI run of the merged project the settling run at ff did not settle by the 100 ps test. Its averaged time error wandered between -40 and +158 ps to the end of the 2.4 us run, and the bench's error then voided the step and lor figures at ff as well. The cause was the DCO model's fine law. The tuning fit spreads the law's bend over every bit alike, which at ff gave bit 0 four times its own measured step, so the model ran slower at fine code 140 than at 139, beside the lock code, and the loop hunted between them (doc/failures/loop-settling-ff-fine-law.md). With the law's mean code step on every bit, the settling run at ff settles 1.25 us into the run. In an earlier run with the DCO before its bias filter the model comparison read 137%, 74% and 65%, the IP probe ran 5.3 MHz above 0.75 GHz and was still moving after the restart, and the bench cost 64 CPU-minutes, 27.9 of them in a settling run at 50 time steps a DCO cycle. The model does not follow the transistors' phase step, nor does either follow the design: once the reference starts, the DCO slows by 3.5 MHz at an unchanged code, and the model and the transistors share a tail to about -1.2 ns that the design lacks (doc/failures/loop-model-agreement.md). The step response is plotted in `doc/plots/step_response.png`. At ss the snapshot's core first ran at 571 MHz at the code that the tuning law gives for 0.75 GHz, because fast_start fell 1.5 us after en_bias while the bias block was still settling and the DCO's bias filter kept the unsettled level. fast_start now falls 2.3 us after en_bias, as the sequencer lets it, and the core starts at 720.6 MHz there and reaches 0.75 GHz 71 fine codes above the law's code (doc/failures/loop-snapshot-final-dco-ss.md). The single run from a preset start (`make loop-long`) took 22.7 CPU-minutes for 2.6 us of the whole IP on transistors, before the KLU solver and the present blocks, and did not settle.

The same runner brings the loop up one block at a time (`python3 -m caddis.loop bringup --step NAME`, in the environment that signoff gives a bench, with the steps behavioural, dco, divider, pfd, tdc, settling and transistors), each step being a deck with those blocks on transistors and the rest behavioural.

A cycle model of the filter's arithmetic in the sampled loop (`python3 -m caddis.cycle_model --kdco-mhz 0.4237 --step-ps 199.3 --hold-cycles 23`) gives the settling time over 32 starts like the settling run's. With the gains of the final DCO at tt (kp 22, ki 25), 23 held cycles and the gear on for 100 cycles it settles in 0.59 to 1.82 us, where the settling run settled at 1.16 us, so some starts would leave a 2.4 us run too little hold. With the earlier DCO's gains (kp 32, ki 37) and 33 held cycles it gave 1.03 to 1.13 us against 1.24 us in that run.

## Plots

`caddis/plots.py` makes the step response and the settling plot in `doc/plots/` from the folder of a loop bench run (`python3 -m caddis.plots build/signoff/caddis.sim.loop/spec/loop/tt doc/plots`).

| Plot | Run |
|---|---|
| `doc/plots/step_response.png`: the phase error after a 1 ns step from lock, on transistors, on the model and as designed | loop bench step run and model step run, tt, schematic and model |
| `doc/plots/lock_transient.png`: the output's time error averaged over each reference cycle, and the fine code, from the preset start | loop bench settling run, tt, DCO and divider model, every other block schematic |
| `doc/plots/dco_tuning_ranges.png`: every band's span from fine code 0 to 255 over the eight range codes, at ss -40 C 1.71 V, tt 25 C and ff 125 C 1.89 V (`python3 -m caddis.plot_dco RUN_FOLDER ...`) | dco bench at those three points, schematic |
| `doc/plots/model_cold_start.png`: the trims, codes and flags of the model from supply_good through lock, loss of reference and relock (`python3 -m caddis.model --plot RUN_FOLDER PNG`) | model bench, tt, N 7.5, model |

## Documents

- `doc/design_review.rst`: the faults found in the plan before design, their fixes and what covers them.
- `doc/failures/`: one short note for each design failure met on the way, with its cause and fix.
- `doc/crossings.md`: each block's shortest bench at the crossings of the ranges, with every figure, the misses and their causes.
