# caddis-clock

caddis-clock is a fractional-N all-digital PLL for SKY130 that clocks a many-core accelerator. It makes 0.5 to 0.8 GHz from a 100 MHz reference, and carries a glitch-free bypass to the reference, loss-of-reference handling and a regulator for the oscillator's rail. Its TDC compensates its own delay line for process, voltage and temperature: at start-up the logic trims a switched-MIM bank on every delay cell until half a reference period spans 25 cells, measuring the high and the low half in turn so that the reference's duty cycle drops out. The TDC step, and with it the loop gain and the modulator's cancellation gain, then hold over corners.

```
            +-----------+   up/dn    +-----------+  q[27:0]     +-------------------------+
ref_clk --->| pfd       |----------->| tdc       |------------->| logic (100 MHz, ref)    |
   |        | 2 ns      | start/stop | 28 cells  |   sign       | tdc_cal  sequencer      |
   |   +--->| delays    |            | PVT_CAP   |<-------------| loop_filter  mash11     |
   |   |    +-----------+            +-----------+  pvt_cap     +-------------------------+
   |   | div                                                         |        |
   |   |    +-----------+  ratio 4..15                  band, fine   |        | enables
   |   +----| divider   |<---------------------------------------------+      v
   |        | TSPC 2/3  |<--+        +------+  vreg 1.5 V  +---------+  +------+
   |        +-----------+   +--------| dco  |<-------------| ldo     |<-| bias |
   |                                 +------+              +---------+  +------+
   |        +------------+   +-----------+
   +------->| clk_switch |-->| clk_buf   |---> clk_out (200 fF)
   dco ---->| glitch-free|   +-----------+
            +------------+
```

Every analog block is an xschem leaf cell under `xschem/`, on nfet_01v8, pfet_01v8, cap_mim_m3_1 and res_high_po, with junction areas and estimated wire loads. The TDC line (`netlist/tdc.spice`), the divider chain (`netlist/divider.spice`) and the whole IP (`netlist/pll.spice`) are hand-written SPICE. The logic is SystemVerilog in `rtl/`, and runs inside ngspice through d_cosim and Verilator in the closed-loop deck. The behavioural blocks used to bring the loop up are in `model/`, and the Python that runs and measures the loop is in `caddis/`.

## Results

Every figure below names the run that made it and whether it comes from the schematic (transistor netlists from xschem, with estimated wire loads), the model or an extracted layout. Nothing is drawn yet, so no figure is from an extracted layout.

| Block | Figure | Value | Budget or limit | Run |
|---|---|---|---|---|
| TDC | step after compensation | 194.4 to 199.3 ps at -40 and 125 C, ref_duty 0.49 and 0.51 | 188 to 206 ps | tdc bench, tt, schematic |
| TDC | step before compensation (PVT_CAP 32) | 192.6 ps at -40 C, 198.7 ps at 25 C, 212.8 ps at 125 C | reported | tdc bench, tt, schematic |
| TDC | line and front-end power | 0.57 mW | 1 mW | tdc bench, tt, schematic |
| DCO | range, bands 0 to 15 | 0.419 to 0.882 GHz at 25 C | 0.5 to 0.8 GHz | dco bench, tt, schematic |
| DCO | fine step near 0.75 GHz | 0.536 MHz | 0.6 MHz | dco bench, tt, schematic |
| DCO | fine span | 3.35 band steps | 3 | dco bench, tt, schematic |
| DCO | duty at 0.8 GHz | 50.3% | 48.5 to 51.5% | dco bench, tt, schematic |
| DCO | current from vreg at 0.75 GHz | 1.08 mA | 3 mA | dco bench, tt, schematic |
| DCO | sensitivity to vreg | 743 MHz/V | 400 MHz/V (missed) | dco bench, tt, schematic |
| Regulator | phase margin at 0 and 4 mA | 50.8 and 47.2 degrees | 45 degrees | ldo bench, tt, schematic |
| Regulator | PSRR at 1 MHz | 33.0 dB | 34 dB (missed) | ldo bench, tt, schematic |
| Regulator | own current | 67 uA | 80 uA | ldo bench, tt, schematic |
| Bias | supply current and settling | 36 uA, 0.22 us | 60 uA, 1 us | bias bench, tt, schematic |
| Divider | ratios 4 to 15 at 0.3 to 1.8 GHz | no wrong period | none | divider bench, tt, schematic |
| Divider | power at 0.75 GHz | 0.088 mW | 0.5 mW | divider bench, tt, schematic |
| PFD | reset overlap, delay mismatch | 247 ps, 1.4 ps | 150 ps, matched | pfd bench, tt, schematic |
| Output | shortest phase through a bypass switch at 0.8 GHz | 616 ps at ref_duty 0.49 and 0.51 | 560 ps | bypass bench, tt, schematic |
| Output | 20-80% edge into 200 fF | 67 ps | 120 ps | bypass bench, tt, schematic |
| Loop | time error over the last 1 us, settling run | 30.9 ps p-p, settled 0.57 us after a start 16 fine codes low with a 2.25 ns phase error | 500 ps | loop bench settling run, tt, DCO and divider model fitted to the schematic, every other block schematic |
| Loop | cycles of ten with a wrong divider count, and with the fine code against the phase error, after a 1 ns step | 0 and 0 | 0 and 0 | loop bench step run, tt, schematic |
| Loop | supply power of the analog blocks in lock | 5.1 mW | 16 mW with the logic | loop bench step run, tt, schematic |
| Loop | single run from a preset start to settling plus 1 us | not settled in 2.6 us: the phase wanders by about 1.5 ns (doc/failures/loop-long-run-wander.md) | 500 ps | loop_long bench, tt, schematic |
| Loop | time error over the last 1 us, every block behavioural | 38 ps p-p, settled 0.50 us after the same start | none | bring-up step behavioural, tt, model |

Figures at the ss and ff corners and the rows that miss there are in `signoff/pending` and in the report of `signoff run`.

The rows of the specification that are not met or not built yet are listed with their reasons in `signoff/pending`, which CI prints.

## Using it

Three commands cover daily work, run from the project's root after `make netlists`:

| Command | What it does |
|---|---|
| `make loop` | runs the loop bench at typical (`signoff sim signoff/caddis.toml loop --corner tt`) and prints its figures, about 41 CPU-minutes over two cores and 30 minutes of wall time |
| `make test` | runs the unit tests of the measurement code (pytest), the logic (Icarus) and the logic's d_cosim wrapper (ngspice and Verilator) |
| `make loop-long` | runs the single transistor run from a preset start at typical, about 34 CPU-minutes on one core |

`signoff sim signoff/caddis.toml BENCH --corner tt` runs any one bench at one corner (bias, ldo, dco, divider, pfd, tdc, bypass, loop, loop_long, logic).

## Tools

The project needs ngspice 45 with d_cosim and vlnggen, xschem, Icarus Verilog, Verilator, Yosys, OpenVAF, Python 3 with numpy and pytest, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command of this machine. `signoff run signoff/caddis.toml` judges the project against the specification's rows at the tt, ss and ff corners, and `signoff run signoff/caddis_dco.toml` judges the DCO alone once it is drawn. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

`.ci/run` installs the packages, builds the netlists, runs `make test`, runs `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`.

## The closed loop on transistors

One transistor run of the whole IP from a preset start to settling plus 1 us of hold costs more than 30 CPU-minutes on one thread, so the loop bench (`caddis/loop.py`, the `loop` bench of `signoff/caddis.toml`) uses the two-run form that the specification allows. Both runs start from the same measurements, and they run side by side as two one-thread ngspice processes.

1. The bench runs the dco and tdc benches at the corner. It takes from them the band and fine codes for 0.75 GHz, the DCO's gain, current and vreg sensitivity, the trimmed PVT_CAP code and the TDC step, and sets the filter gains for a 1 MHz bandwidth at a damping of 0.8 from the measured DCO gain.
2. It takes a node snapshot of a 3 us run of the DCO, regulator, bias and divider at ratio 8, where the regulator has settled, and retakes it with the fine code moved until that core runs within two fine codes of 0.75 GHz. The DCO in the IP does not run exactly where the dco bench puts it (see doc/failures/loop-snapshot-frequency.md).
3. The settling run has the DCO and divider behavioural, fitted to the dco bench at the corner, and every other block on transistors (PFD, TDC, bias, regulator, switch, buffer), with the logic through d_cosim. The bias block and regulator restart from the snapshot, and the behavioural DCO draws the ring's measured current but takes no vreg term (see doc/failures/loop-settling-regulator-unloaded.md). The fine code starts 16 codes below its target (above it at ss) and is held until that offset has moved the phase by 2 ns, then the loop acquires with the gear on for 50 cycles. Settling is judged on the output's time error against the ideal 0.75 GHz grid averaged over each reference cycle, which carries no modulator pattern, and the run prints tie_pp_ps over its last microsecond only if it settled at least 1 us before its end.
4. The step run has every block on transistors and restarts in lock from the snapshot. The reference's first edge is placed 1 ns before the divider's next edge, and the run lasts 1.2 us. Over its first ten reference cycles it prints count_errors (cycles in which the divider's count of DCO edges differs from the ratio word it latched) and correction_sign_errors (cycles in which the fine code stands on the wrong side of its locked value for the phase error measured a cycle before).

At tt the bench printed the figures below (`signoff sim signoff/caddis.toml loop --corner tt`, schematic netlists). CPU minutes are per process, one ngspice thread each.

| Run | Figure | Value |
|---|---|---|
| blocks | dco and tdc benches at tt | 4.9 CPU-minutes, fine code 114 in band 14 for 0.750 GHz, 0.536 MHz a code, PVT_CAP 32 at 198.7 ps |
| snapshot | core at 0.75 GHz | fine code 78 (0.7498 GHz, vreg 1.498 V) after 2 snapshots, 7.9 CPU-minutes |
| settling | tie_pp_ps | 30.9 ps, settled 0.57 us into a 2.6 us run, 16.5 CPU-minutes |
| step | count_errors, correction_sign_errors | 0 and 0, phase step 0.998 ns, vreg within 3.4 mV of its snapshot value, 11.5 CPU-minutes |
| whole bench | CPU | 40.9 CPU-minutes |

At ss and ff the loop bench cannot run yet: at ss its dco run stops on a device in a model bin that is invalid there, and at ff the tdc bench that it runs first ends at PVT_CAP 63 with cal_fail (`signoff/pending`). The whole CI run took 59.5 minutes, and the loop bench 41.7 CPU-minutes at tt. Both phase-error signs over the corners therefore wait for those corners; the settling run starts its fine code above the target at ss so that the error there is negative.

The single run from a preset start (`make loop-long`) took 22.7 CPU-minutes for 2.6 us of the whole IP on transistors, and 33.7 CPU-minutes with its block benches and snapshots, and did not settle (see the table above).

The same runner brings the loop up one block at a time (`python3 -m caddis.loop bringup --step NAME`, in the environment that signoff gives a bench, with the steps behavioural, dco, divider, pfd, tdc, settling and transistors), each step being a deck with those blocks on transistors and the rest behavioural.

## Plots

`caddis/plots.py` makes the plots in `doc/plots/` from the folder of a loop bench run (`python3 -m caddis.plots build/signoff/caddis.sim.loop/spec/loop/tt doc/plots`).

| Plot | Run |
|---|---|
| `doc/plots/dco_tuning.png`: the 16 bands at fine codes 0 and 255 | dco bench inside the loop bench, tt 25 C, schematic |
| `doc/plots/lock_transient.png`: the output's time error averaged over each reference cycle, and the fine code, from the preset start | loop bench settling run, tt, DCO and divider model, every other block schematic |

## Documents

- `doc/design_review.rst`: the faults found in the plan before design, their fixes and what covers them.
- `doc/failures/`: one short note for each design failure met on the way, with its cause and fix.
