"""Closed-loop runs of caddis-clock at one corner.

We measure the DCO and the TDC at the corner with their own benches, set the loop gains
from what was measured, build the logic with those settings, and run the loop deck from
preset codes with a phase error. Each block can be its transistor cell or its behavioural
model, so the loop can be brought up one block at a time (see STEPS).
"""

import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from caddis import measure

ROOT = Path(__file__).resolve().parent.parent

F_REF = 100e6
N_TARGET = 7.5
F_TARGET = N_TARGET * F_REF
BANDWIDTH = 1e6
DAMPING = 0.8
FINE_OFFSET = 16
REF_DELAY_NS = 0.5
HOLD_CYCLES = 60
STOP_US = 2.2

# transistor cells (True) or behavioural models (False), in the order the loop was brought up
BLOCKS = ("dco", "divider", "pfd", "tdc", "bias_ldo", "output")
STEPS = {
    "behavioural": dict.fromkeys(BLOCKS, False),
    "dco": {**dict.fromkeys(BLOCKS, False), "dco": True, "bias_ldo": True},
    "divider": {**dict.fromkeys(BLOCKS, False), "dco": True, "bias_ldo": True, "divider": True},
    "pfd": {**dict.fromkeys(BLOCKS, True), "tdc": False, "output": False},
    "tdc": {**dict.fromkeys(BLOCKS, True), "output": False},
    "transistors": dict.fromkeys(BLOCKS, True),
}

BEHAVIOURAL_NAMES = {
    "bias": "bias_bhv", "ldo": "ldo_bhv", "dco": "dco_bhv", "divider": "divider_bhv",
    "pfd": "pfd_bhv", "tdc": "tdc_bhv", "clk_switch": "clk_switch_bhv", "clk_buf": "clk_buf_bhv",
}
CELL_BLOCK = {
    "bias": "bias_ldo", "ldo": "bias_ldo", "dco": "dco", "divider": "divider",
    "pfd": "pfd", "tdc": "tdc", "clk_switch": "output", "clk_buf": "output",
}


FINE_NODES = " ".join(f"v(xpll.fine{bit})" for bit in range(7, -1, -1))
WAVE_COLUMNS = 13


CELLS = ("bias", "ldo", "dco", "div23_cell", "pfd", "tdc_front", "tdc_cell", "clk_switch", "clk_buf")


class LoopError(RuntimeError):
    pass


class Corner:
    """The corner's environment as signoff gives it."""

    def __init__(self):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
                                     "SIGNOFF_VDD", "SIGNOFF_TEMP") if not os.environ.get(name)]
        if missing:
            raise LoopError("run under signoff (signoff sim signoff/caddis.toml loop): missing " + " ".join(missing))
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.name = os.environ["SIGNOFF_CORNER"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.temp = float(os.environ["SIGNOFF_TEMP"])
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise LoopError(f"{path}: not found")

    def cell_includes(self):
        """signoff's netlist of the bench's own cell, and the other leaf cells' schematic netlists.

        signoff hands the command bench only its own cell (the DCO, extracted once drawn), so
        the rest come from make netlists.
        """
        defined = set(re.findall(r"^\.subckt\s+(\S+)", self.netlist.read_text(), re.M | re.I))
        lines = [f".include {self.netlist}"]
        for cell in CELLS:
            if cell in defined:
                continue
            path = ROOT / "build" / "schematic" / f"{cell}.spice"
            if not path.is_file():
                raise LoopError(f"{path}: not found; run make netlists")
            lines.append(f".include {path}")
        return "\n".join(lines)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def parse_figures(text):
    """Lines `name = number` as a dict; the last value of a name wins."""
    figures = {}
    for match in re.finditer(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$", text, re.M):
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            continue
    return figures


def run_ngspice(deck, folder, name):
    """Run one deck in batch mode; any ngspice error fails the run."""
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck)
    shutil.copy(ROOT / ".spiceinit", folder / ".spiceinit")
    result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, stdout=log_path.open("w"),
                            stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    log = log_path.read_text(errors="replace")
    errors = [line for line in log.splitlines()
              if re.match(r"\s*(error|fatal)", line, re.I) and "no error" not in line.lower()]
    if result.returncode != 0 or errors:
        tail = "\n".join((errors or log.splitlines())[-15:])
        raise LoopError(f"ngspice failed on {deck_path} (exit {result.returncode}):\n{tail}")
    return log


def bench_deck(corner, bench, params=None):
    """A bench deck as signoff would run it: header, cells, then the deck with its includes inlined."""
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    lines = text.splitlines()
    body = []
    for line in lines[1:]:
        match = re.match(r"\s*\.include\s+\$ROOT/(\S+)", line, re.I)
        body.append(f".include {ROOT / match.group(1)}" if match else line)
    extra = "".join(f".param {key}={value}\n" for key, value in (params or {}).items())
    return f"{lines[0]}\n.include {corner.header}\n{corner.cell_includes()}\n{extra}" + "\n".join(body) + "\n"


def measure_blocks(corner, folder):
    """Run the dco and tdc benches at this corner for the loop's presets."""
    figures = {}
    for bench, needed in (("dco", ("band_075", "fine_075", "kdco_mhz", "current_ma")),
                          ("tdc", ("cal_code", "step_ps", "cal_fail"))):
        log = run_ngspice(bench_deck(corner, bench), folder / bench, bench)
        found = parse_figures(log)
        absent = [name for name in needed if name not in found]
        if absent:
            raise LoopError(f"{bench} bench printed no {', '.join(absent)}; see {folder / bench}")
        figures.update({name: found[name] for name in needed})
    if figures["cal_fail"]:
        raise LoopError(f"TDC compensation failed at {corner.name} (code {figures['cal_code']:.0f})")
    return figures


def loop_gains(kdco_hz, step_s, f_out=F_TARGET, f_ref=F_REF, bandwidth=BANDWIDTH, damping=DAMPING):
    """Proportional and integral gains, in fine codes per TDC LSB, for a type-II loop.

    One code moves the output by kdco_hz, which moves the divider edge by kdco/f_out of a
    reference period per cycle, that is k = kdco / f_out * T_ref / step LSB per cycle.
    With fine = kp e + ki sum(e), the continuous-time equivalent has
    wn = f_ref sqrt(k ki) and zeta = kp sqrt(k) / (2 sqrt(ki)).
    We place wn so that the -3 dB bandwidth of the closed loop is `bandwidth`.
    """
    if kdco_hz <= 0 or step_s <= 0:
        raise LoopError(f"DCO gain {kdco_hz} Hz and TDC step {step_s} s must be positive")
    k = kdco_hz / f_out / (f_ref * step_s)
    zeta2 = damping * damping
    shape = math.sqrt(1 + 2 * zeta2 + math.sqrt((1 + 2 * zeta2) ** 2 + 1))
    wn = 2 * math.pi * bandwidth / shape
    ki = (wn / f_ref) ** 2 / k
    kp = 2 * damping * math.sqrt(ki / k)
    return kp, ki


def gain_registers(kp, ki):
    """Register codes: kp in 1/32 code per half LSB, ki in 1/2048 code per half LSB."""
    kp_code = round(kp / 2 * 32)
    ki_code = round(ki / 2 * 2048)
    if not (1 <= kp_code <= 255 and 1 <= ki_code <= 255):
        raise LoopError(f"gains kp={kp:.3f}, ki={ki:.5f} do not fit the registers ({kp_code}, {ki_code})")
    return kp_code, ki_code


def cancellation_register(step_s, n=N_TARGET, f_ref=F_REF):
    """kc, the DCO period over the trimmed TDC step, in 8.8 fixed point (51/N after a good trim)."""
    code = round(1 / (n * f_ref) / step_s * 256)
    if not 0 < code < 65536:
        raise LoopError(f"cancellation gain {code / 256:.3f} does not fit its register")
    return code


def n_word(n):
    integer = int(math.floor(n))
    fraction = round((n - integer) * 65536)
    return (integer << 16) | fraction


def build_logic(folder, parameters):
    """Verilate the logic with its configuration as parameters, for d_cosim."""
    folder.mkdir(parents=True, exist_ok=True)
    sources = [ROOT / "rtl" / "sim" / "caddis_cosim.sv"] + sorted((ROOT / "rtl").glob("*.sv"))
    top = "caddis_cosim"
    options = [f"-G{key}={value}" for key, value in parameters.items()]
    return vlnggen(folder, "caddis_logic.so", options + ["--top-module", top] + [str(s) for s in sources])


def vlnggen(folder, name, arguments):
    """ngspice's vlnggen names its library after a .v source; ours are .sv, so we rename it."""
    build = folder / f"{Path(name).stem}_build"
    if build.exists():
        shutil.rmtree(build)
    build.mkdir(parents=True)
    log = build / "vlnggen.log"
    result = subprocess.run(["ngspice", "vlnggen", "--", "-Wno-fatal"] + arguments, cwd=build, stdout=log.open("w"),
                            stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    libraries = sorted(set(build.glob("*.so")) | set(build.glob(".so")))
    if result.returncode != 0 or len(libraries) != 1:
        raise LoopError(f"vlnggen failed for {name}; see {log}")
    target = folder / name
    shutil.move(str(libraries[0]), target)
    return target


def build_models(folder):
    folder.mkdir(parents=True, exist_ok=True)
    osdi = folder / "dco_model.osdi"
    result = subprocess.run(["openvaf", str(ROOT / "model" / "dco.va"), "-o", str(osdi)], capture_output=True, text=True)
    if result.returncode != 0 or not osdi.is_file():
        raise LoopError("openvaf failed on model/dco.va:\n" + result.stdout + result.stderr)
    return osdi


def top_level(step, presets):
    """netlist/pll.spice with each block's instance pointed at its cell or its model."""
    text = split_output_bridge((ROOT / "netlist" / "pll.spice").read_text(), presets)
    choice = STEPS[step]
    model_parameters = {
        "dco": f" f_ref={F_TARGET:.6g} band_ref={presets['band']} fine_ref={presets['fine_target']}"
               f" k_fine={presets['kdco_hz']:.6g}",
        "tdc": f" step={presets['step_s']:.6g}",
    }
    for cell, model in BEHAVIOURAL_NAMES.items():
        if not choice[CELL_BLOCK[cell]]:
            text = re.sub(rf"^(x\w+ (?:.*\n\+)*.*) {cell}$", rf"\1 {model}{model_parameters.get(cell, '')}",
                          text, flags=re.M)
    return text


OUTPUT_BITS = ([f"ratio{b}" for b in range(3, -1, -1)] + [f"fine{b}" for b in range(7, -1, -1)]
               + [f"band{b}" for b in range(3, -1, -1)] + [f"pvt{b}" for b in range(5, -1, -1)]
               + ["comp", "phase", "en_bias", "en_ldo", "fast_start", "en_dco", "lock", "cal_fail", "sel",
                  "force_ref"])


def preset_outputs(presets):
    """The logic's outputs at a preset start, by name, most significant bit first."""
    levels = {"en_bias": 1, "en_ldo": 1, "en_dco": 1, "sel": 1}
    for name, value, width in (("ratio", 8, 4), ("fine", presets["fine_start"], 8), ("band", presets["band"], 4),
                               ("pvt", presets["pvt_cap"], 6)):
        for bit in range(width):
            levels[f"{name}{bit}"] = (int(value) >> bit) & 1
    return {name: levels.get(name, 0) for name in OUTPUT_BITS}


def inversion_mask(presets):
    """The preset-high output bits as a signed 32-bit int, for the int parameter OUT_INVERT."""
    mask = sum(level << (31 - index) for index, level in enumerate(preset_outputs(presets).values()))
    return mask - (1 << 32) if mask >= 1 << 31 else mask


def split_output_bridge(text, presets):
    """Give the preset-high bits of the logic's output bridge the opposite polarity."""
    match = re.search(r"^aout \[([^\]]*)\]\s*\n?\+?\s*\[([^\]]*)\] caddis_logic_out$", text, re.M)
    if match is None:
        raise LoopError("netlist/pll.spice has no single aout bridge to split")
    digital = match.group(1).replace("+", " ").split()
    analog = match.group(2).replace("+", " ").split()
    levels = list(preset_outputs(presets).values())
    if len(digital) != 32 or len(analog) != 32:
        raise LoopError("the logic's output bridge does not have 32 bits")
    normal = [index for index in range(32) if not levels[index]]
    inverted = [index for index in range(32) if levels[index]]
    lines = []
    for name, indices, model in (("aout", normal, "caddis_logic_out"), ("aout_inverted", inverted, "caddis_logic_out_inverted")):
        if indices:
            lines.append(f"{name} [{' '.join(digital[i] for i in indices)}] [{' '.join(analog[i] for i in indices)}] {model}")
    lines.append(".model caddis_logic_out_inverted dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} "
                 "t_rise=50p t_fall=50p)")
    return text[:match.start()] + "\n".join(lines) + text[match.end():]


def loop_deck(corner, step, presets, run):
    """The closed-loop deck: IP top level, reference, supply and probes.

    The run starts from the operating point with the logic's outputs at their preset levels
    (see inversion_mask), so the bias block and the regulator start where they run, and the
    ring starts from one node held low.
    """
    choice = STEPS[step]
    includes = [ROOT / "netlist" / "drivers.spice"]
    if choice["divider"]:
        includes.append(ROOT / "netlist" / "divider.spice")
    if choice["tdc"]:
        includes.append(ROOT / "netlist" / "tdc.spice")
    behavioural = not all(choice.values())
    if behavioural:
        includes.append(ROOT / "model" / "blocks.spice")
    include_lines = "\n".join(f".include {path}" for path in includes)
    osdi = "pre_osdi dco_model.osdi\n" if behavioural else ""
    kick = ".ic v(xpll.xdco.ring1)=0" if choice["dco"] else ""
    reference = ".ic v(xpll.xldo.reference)={vdd * 5 / 9} v(xpll.xldo.divider)={vdd * 5 / 9}" if choice["bias_ldo"] else ""
    stop = run["stop_us"] * 1e-6
    step_time = 1 / (50 * F_TARGET)
    return f"""caddis-clock closed loop, step {step}, corner {corner.name}
.include {corner.header}
{corner.cell_includes()}
{include_lines}
{top_level(step, presets)}
.model caddis_logic_model d_cosim(simulation="./caddis_logic.so" delay=300p)

* supply, reference through a pad buffer, supply_good already high
vsupply vdd 0 {{vdd}}
vref_source ref_raw 0 pulse(0 {{vdd}} {run['ref_delay_ns']}n 50p 50p {0.5 / F_REF - 50e-12} {1 / F_REF})
xref_pad ref_raw ref_clk vdd 0 logic_drv
vgood_source good_raw 0 {{vdd}}
xgood_pad good_raw supply_good vdd 0 logic_drv
vbypass_source bypass_raw 0 0
xbypass_pad bypass_raw bypass vdd 0 logic_drv
xpll vdd 0 ref_clk supply_good bypass clk_out lock cal_fail caddis_pll
cload clk_out 0 200f

* the ring starts from one node held low at the operating point, and the regulator's slow
* reference filter from its divider's voltage, because the operating point of the whole IP
* does not converge
{kick}
{reference}

* tolerances for a long run of mostly digital activity, with the step held to 50 a DCO cycle
.options method=trap reltol=2e-3 vntol=1e-4 abstol=1e-9 chgtol=1e-13 bypass=1
.tran {step_time:.4g} {stop:.4g}
.control
{osdi}save v(ref_clk) v(xpll.div) v(clk_out) i(vsupply) v(xpll.vreg) {FINE_NODES}
run
wrdata waves.txt v(ref_clk) v(xpll.div) v(clk_out) i(vsupply) v(xpll.vreg) {FINE_NODES}
rusage all
.endc
.end
"""


def fine_codes(time, bits, sample_times, level):
    """The fine code read from its eight driven bits (most significant first) at each sample time."""
    code = np.zeros(len(sample_times), dtype=int)
    for bit in bits:
        code = 2 * code + (np.interp(sample_times, time, bit) > level)
    return code


def analyse(folder, vdd, start_s=0.0, settle_band=100e-12, average=16):
    """Settling, time error over the last microsecond, and supply power.

    The divider-to-reference offset carries the modulator's pattern, so we judge settling on
    its average over `average` reference cycles: the loop is settled from the first cycle
    after which that average stays within `settle_band` of its value over the last quarter
    of the run. Acquisition starts at start_s, after the hold on the preset codes.
    """
    time, signals = measure.read_wrdata(folder / "waves.txt", columns=WAVE_COLUMNS)
    ref, div, out, current, vreg = signals[:5]
    level = vdd / 2
    out_edges = measure.crossings(time, out, level, "rise")
    ref_edges = measure.crossings(time, ref, level, "rise")
    div_edges = measure.crossings(time, div, level, "rise")
    if out_edges.size < 100 or ref_edges.size < 2 * average or div_edges.size < 2 * average:
        raise LoopError(f"too few edges: clk_out {out_edges.size}, ref {ref_edges.size}, div {div_edges.size}")

    divider_times, offsets = measure.phase_offsets(ref_edges, div_edges, 1 / F_REF)
    smooth = np.convolve(offsets, np.ones(average) / average, mode="valid")
    settled_s = measure.settling_time(divider_times[average - 1:], smooth, settle_band)

    # fine code half a period after each reference edge, where the logic's outputs are still
    end = time[-1]
    samples = ref_edges[ref_edges + 5e-9 < end] + 5e-9
    codes = fine_codes(time, signals[5:], samples, level)

    last = out_edges[out_edges >= end - 1e-6]
    tie = measure.time_error(last, 1 / F_TARGET)
    window = time >= end - 1e-6
    power = -np.trapezoid(current[window], time[window]) / (time[window][-1] - time[window][0]) * vdd
    return {
        "settle_us": settled_s * 1e6,
        "tie_pp_ps": measure.peak_to_peak(tie) * 1e12,
        "initial_phase_error_ns": float(np.max(np.abs(offsets[divider_times >= start_s][:5]))) * 1e9,
        "final_frequency_ghz": measure.mean_frequency(last) / 1e9,
        "final_fine_code": float(codes[samples >= end - 1e-6].mean()),
        "analog_power_mw": power * 1e3,
        "vreg_min_v": float(vreg[window].min()),
        "vreg_max_v": float(vreg[window].max()),
        "run_us": end * 1e6,
    }


def run_loop(corner, step, stop_us, folder, assumed=None, q_delay=2, gear_cycles=0, hold_cycles=0):
    start_cpu = cpu_seconds()
    blocks = assumed or measure_blocks(corner, folder / "blocks")
    kdco = blocks["kdco_mhz"] * 1e6
    step_s = blocks["step_ps"] * 1e-12
    kp, ki = loop_gains(kdco, step_s)
    kp_code, ki_code = gain_registers(kp, ki)
    fine_start = int(round(blocks["fine_075"])) - FINE_OFFSET
    parameters = {
        "N_WORD": n_word(N_TARGET), "KP": kp_code, "KI": ki_code,
        "KC": cancellation_register(step_s), "Q_DELAY": q_delay, "GEAR_CYCLES": gear_cycles,
        "HOLD_CYCLES": hold_cycles, "PRESET": 1,
        "BAND_OVR": int(blocks["band_075"]), "FINE_OVR": fine_start, "PVT_OVR": int(blocks["cal_code"]),
    }
    presets = {"kdco_hz": kdco, "band": int(blocks["band_075"]), "fine_target": blocks["fine_075"], "step_s": step_s,
               "fine_start": fine_start, "pvt_cap": int(blocks["cal_code"])}
    parameters["OUT_INVERT"] = inversion_mask(presets)
    run_folder = folder / step
    build_logic(run_folder, parameters)
    if not all(STEPS[step].values()):
        build_models(run_folder)
    run = {"stop_us": stop_us, "ref_delay_ns": REF_DELAY_NS}
    loop_cpu = cpu_seconds()
    run_ngspice(loop_deck(corner, step, presets, run), run_folder, "loop")
    figures = analyse(run_folder, corner.vdd, start_s=(hold_cycles + 1) / F_REF)
    figures.update({
        "kdco_mhz": blocks["kdco_mhz"], "tdc_step_ps": blocks["step_ps"], "kp_code": kp_code, "ki_code": ki_code,
        "pvt_cap": blocks["cal_code"], "band": blocks["band_075"], "fine_start": fine_start,
        "loop_cpu_min": (cpu_seconds() - loop_cpu) / 60, "cpu_min": (cpu_seconds() - start_cpu) / 60,
    })
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("stage", choices=["loop"], help="what to run")
    parser.add_argument("--step", choices=sorted(STEPS), default="transistors")
    parser.add_argument("--stop-us", type=float, default=STOP_US)
    parser.add_argument("--gear-cycles", type=int, default=50, help="cycles of four times the bandwidth at the start")
    parser.add_argument("--hold-cycles", type=int, default=HOLD_CYCLES,
                        help="cycles the preset codes are held while the regulator settles")
    parser.add_argument("--q-delay", type=int, default=2, choices=range(4),
                        help="reference cycles between the modulator's error and the divider edge that carries it")
    parser.add_argument("--assume", metavar="NAME=VALUE,...",
                        help="bring-up only: take the block figures as given instead of measuring them")
    arguments = parser.parse_args(argv)
    try:
        corner = Corner()
        assumed = None
        if arguments.assume:
            assumed = {key: float(value) for key, value in (item.split("=") for item in arguments.assume.split(","))}
            print("loop: block figures assumed, not measured", file=sys.stderr)
        figures = run_loop(corner, arguments.step, arguments.stop_us, corner.folder, assumed, arguments.q_delay,
                           arguments.gear_cycles, arguments.hold_cycles)
    except (LoopError, measure.MeasureError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1

    # figures judged only when the loop settled early enough to leave a whole microsecond
    settled = figures["settle_us"] + 1 <= figures["run_us"]
    for name, value in figures.items():
        if name == "tie_pp_ps" and not settled:
            print(f"loop: not settled {figures['settle_us']:.2f} us into a {figures['run_us']:.2f} us run", file=sys.stderr)
            continue
        print(f"{name} = {value:.6g}")
    if figures["initial_phase_error_ns"] < 1:
        print("loop: the start had less than 1 ns of phase error", file=sys.stderr)
        return 1
    return 0 if settled else 1


if __name__ == "__main__":
    sys.exit(main())
