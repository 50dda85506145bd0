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

RESULTS_TABLE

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

LOOP_CPU

## Documents

- `doc/design_review.rst`: the faults found in the plan before design, their fixes and what covers them.
- `doc/failures/`: one short note for each design failure met on the way, with its cause and fix.
