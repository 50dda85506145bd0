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
| Loop | time error over the last 1 us, behavioural blocks | 83 ps p-p, settled 0.48 us after the start from preset codes | 500 ps | loop runner, step behavioural, tt, model (gains from the dco and tdc benches at tt) |
| Loop | time error over the last 1 us, transistors | not locked yet: vreg sags when the ring starts (see `signoff/pending` and doc/failures/loop-start-from-preset.md) | 500 ps | loop bench, tt, schematic |

Figures at the ss and ff corners and the rows that miss there are in `signoff/pending` and in the report of `signoff run`.

The rows of the specification that are not met or not built yet are listed with their reasons in `signoff/pending`, which CI prints.

## Using it

Two commands cover daily work, run from the project's root after `make netlists`:

| Command | What it does |
|---|---|
| `make loop` | runs the closed loop on transistors at typical (`signoff sim signoff/caddis.toml loop --corner tt`) and prints its figures |
| `make test` | runs the unit tests of the measurement code (pytest) and the logic (Icarus) |

`signoff sim signoff/caddis.toml BENCH --corner tt` runs any one bench at one corner (bias, ldo, dco, divider, pfd, tdc, bypass, loop, logic).

## Tools

The project needs ngspice 45 with d_cosim and vlnggen, xschem, Icarus Verilog, Verilator, Yosys, OpenVAF, Python 3 with numpy and pytest, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command of this machine. `signoff run signoff/caddis.toml` judges the project against the specification's rows at the tt, ss and ff corners. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

`.ci/run` installs the packages, builds the netlists, runs `make test`, runs `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`.

## The closed loop on transistors

The loop bench (`caddis/loop.py`, the `loop` bench of `signoff/caddis.toml`) first runs the dco and tdc benches at the corner, takes the band and fine codes nearest 0.75 GHz, the DCO gain and the trimmed TDC step from them, and sets the filter gains for a 1 MHz bandwidth at a damping of 0.8 from the measured gain. It then builds the logic with those settings and runs the whole IP on transistors from preset codes (the fine code 16 codes below its target) and preset voltages, at N = 7.5, with an initial phase error of over 1 ns. The acquisition gear (four times the bandwidth) is on for the first 50 reference cycles. The run lasts 1.6 us, and its figures count only if the loop has settled at least 1 us before the end.

The loop does not lock on transistors yet. The whole IP has no DC operating point that ngspice can find, so the run starts from the logic's preset levels (an inversion mask in the simulation wrapper keeps the operating point consistent with them) and from the regulator's reference held at its divider voltage, and the preset codes are held for 60 cycles while the regulator settles. In the runs so far the regulator has not held vreg against the ring's start, so the DCO slows out of the fine range. A 2.2 us run takes about 32 CPU-minutes on one thread (1.6 us took 21). That is over the 30 minutes at which the specification's two-run form (a settling run with behavioural oscillator and divider, plus ten reference cycles on transistors started in lock) takes the single run's place. The two-run form is not built yet, so the row stays open in `signoff/pending`.

The same runner brings the loop up one block at a time (`python3 -m caddis.loop loop --step NAME`, in the environment that signoff gives a bench, with the steps behavioural, dco, divider, pfd, tdc and transistors). With every block behavioural the loop settles in 0.48 us and holds 83 ps peak-to-peak over the last microsecond (1.4 CPU-minutes for 2 us).

## Plots

`caddis/plots.py` makes the plots in `doc/plots/` from the folder of a loop run.

| Plot | Run |
|---|---|
| `doc/plots/dco_tuning.png`: the 16 bands at fine codes 0 and 255 | dco bench inside the loop bench, tt 25 C, schematic |
| `doc/plots/lock_transient_model.png`: divider-to-reference offset and fine code from a preset start | loop runner, every block behavioural, tt, model |

## Documents

- `doc/design_review.rst`: the faults found in the plan before design, their fixes and what covers them.
- `doc/failures/`: one short note for each design failure met on the way, with its cause and fix.
