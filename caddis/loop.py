"""Closed-loop runs of caddis-clock at one corner.

We measure the DCO and the TDC at the corner with their own benches, set the loop gains
from what was measured, and build the logic with those settings. One whole transistor run
from a preset start to settling plus 1 us of hold costs over 30 CPU-minutes, so the loop
bench uses the two-run form of the specification, both runs side by side:

- settling: the DCO and divider behavioural, fitted to this corner's dco bench, every other
  block on transistors, from preset codes 16 fine codes off, with the phase error that the
  start gives (at least 1 ns, or the run fails);
- step: every block on transistors, restarted in lock from a node snapshot of the DCO,
  regulator, bias and divider, with a 1 ns phase step at the first reference edge.

The single run from a preset start on transistors is `long` (make loop-long).
"""

import argparse
import concurrent.futures
import math
import os
import re
import shutil
import subprocess
import sys
import threading
from pathlib import Path

import numpy as np

from caddis import design, fits, measure, power, snapshot, spice

ROOT = Path(__file__).resolve().parent.parent

F_REF = design.F_REF
T_REF = design.T_REF
N_TARGET = 7.5
F_TARGET = N_TARGET * F_REF
FINE_OFFSET = 16
GEAR_CYCLES = 100
Q_DELAY = 2

LONG_STEP_S = 1.5e-9
SETTLE_PHASE_S = 2e-9
LOCK_STEP_S = 1e-9
# a step run ends this long after the last reference edge that the comparison reads, which
# leaves room for the divider's edge after it
STEP_TAIL_S = 6e-9
STEP_CYCLES = 10
AGREEMENT_CYCLES = 100
MODEL_PROBE_S = 45e-9
MODEL_FREQUENCY_TOLERANCE = 2e-4
IP_PROBE_S = 100e-9
IP_PROBE_EDGE_S = 4e-9
SNAPSHOT_US = 3.0
SNAPSHOT_RETAKE_US = 0.8
SNAPSHOT_SPACING_S = 3e-9
SNAPSHOT_CANDIDATES = 5
SNAPSHOT_TRIES = 4
SNAPSHOT_TOLERANCE_CODES = 3
# At ff the core's DCO wanders by about 3 MHz over some 60 ns, so a frequency read over 20 ns
# could be six codes off and the aim took four tries. The frequency is read over 120 ns.
SNAPSHOT_FREQUENCY_S = 120e-9
LONG_STOP_US = 2.6
LOR_EDGES = 4
LOR_PERIODS = 10

# The behavioural divider reads its ratio only once the logic first moves it, so its first edge
# follows the reference's first falling edge and cannot be placed against the reference. The
# settling run therefore holds its preset codes until the fine code's offset has moved the phase
# by SETTLE_PHASE_S. The offset is below the target at every corner. With it above at ss, the
# hold worked against the first divider edge's own lag of about 1.4 ns and left 0.64 ns of phase
# error at the start of acquisition.
SETTLE_REF_DELAY_S = 1.5e-9
FINE_SIGN = -1
# The cycle model (caddis/cycle_model.py) at N 7.5, with each corner's fitted TDC step, line
# offset and gains from the loop bench, settles up to 0.82, 0.75 and 1.17 us after the gear's
# release at tt, ss and ff over 64 starts, and the settling run at ss settled 1.10 us after it, so
# the run ends this long after the release plus the microsecond of hold.
SETTLE_MARGIN_S = 1.2e-6

# transistor cells (True) or behavioural models (False), in the order the loop was brought up
BLOCKS = ("dco", "divider", "pfd", "tdc", "bias_ldo", "output")
STEPS = {
    "behavioural": dict.fromkeys(BLOCKS, False),
    "dco": {**dict.fromkeys(BLOCKS, False), "dco": True, "bias_ldo": True},
    "divider": {**dict.fromkeys(BLOCKS, False), "dco": True, "bias_ldo": True, "divider": True},
    "pfd": {**dict.fromkeys(BLOCKS, True), "tdc": False, "output": False},
    "tdc": {**dict.fromkeys(BLOCKS, True), "output": False},
    "settling": {**dict.fromkeys(BLOCKS, True), "dco": False, "divider": False},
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

FINE_NODES = [f"v(xpll.fine{bit})" for bit in range(7, -1, -1)]
RATIO_NODES = [f"v(xpll.ratio{bit})" for bit in range(3, -1, -1)]
BASE_NODES = ["v(ref_clk)", "v(xpll.div)", "v(clk_out)", "i(vsupply)", "v(xpll.vreg)"] + FINE_NODES
STEP_NODES = BASE_NODES + ["v(xpll.dco_out)"] + RATIO_NODES + ["v(xpll.xdivider.mod0)"]
# bias lines that the step run also records, for the DCO's frequency against its code
BIAS_NODES = ["v(xpll.ibias_dco)", "v(xpll.ibias_tdc)"]
STARVE_NODE = "v(xpll.xdco.vstarve)"
MODEL_STEP_NODES = BASE_NODES + ["v(xpll.dco_out)"]
PROBE_NODES = ["v(ref_clk)", "v(xpll.dco_out)", "v(xpll.vreg)"]
WAVE_COLUMNS = len(BASE_NODES)
BAND_NODES = [f"v(xpll.band{bit})" for bit in range(3, -1, -1)]
PVT_NODES = [f"v(xpll.pvt_cap{bit})" for bit in range(5, -1, -1)]
LOR_NODES = BASE_NODES + ["v(xpll.lor)"] + BAND_NODES + PVT_NODES

# Tolerances for long runs of mostly digital activity, with the step held to 50 a DCO cycle.
# KLU rather than the default sparse solver: on a 60 ns step run it kept the DCO's edges within
# 25 ps of a run with ten times tighter tolerances, where the default solver drifted by 350 ps,
# and it runs faster.
GOOD_RISE_S = 1e-9
SIM_OPTIONS = ".options klu method=trap reltol=2e-3 vntol=1e-4 abstol=1e-9 chgtol=1e-13 bypass=1"
STEP_TIME = 1 / (50 * F_TARGET)
# The settling run's DCO integrates its phase exactly, so its time step is held to 25 a cycle,
# which halves that run's time points; the transistor blocks still set their own steps.
SETTLE_STEP_TIME = 1 / (25 * F_TARGET)


class LoopError(spice.SpiceError):
    pass


def measure_blocks(corner, folder):
    """The DCO's tuning and the TDC line at this corner, from the model bench's short decks.

    The loop needs only the codes for 0.75 GHz, the DCO's gain, current and vreg there, and the
    trimmed TDC step, so it takes them from the fitted tuning and line laws rather than from the
    whole dco and tdc benches.
    """
    try:
        measured = fits.measure_blocks(corner, folder, tone=False, timing_and_start=False)
    except fits.FitError as error:
        raise LoopError(f"block decks: {error}") from None
    law, tdc = measured["law"], measured["tdc"]
    range_code, band, fine = fits.logic_setting(law, F_TARGET)
    if not 0 <= fine <= 255:
        raise LoopError(f"no fine code holds 0.75 GHz at {corner.name} (range {range_code}, band {band}, fine {fine})")
    coarse, code, step, failed = design.tdc_trim(tdc)
    if failed:
        raise LoopError(f"TDC compensation fails at {corner.name} (code {code}, coarse {coarse})")
    frequency = fits.tuned_frequency(law, range_code, band, fine)
    return {
        "range_075": range_code, "band_075": band, "fine_075": fine, "f_075_ghz": frequency / 1e9,
        "kdco_mhz": fits.fine_gain(law, range_code, band, fine) / 1e6,
        "current_ma": law["i_per_hz"] * frequency * 1e3, "vreg_075_v": law["vreg_ref"],
        "cal_code": code, "coarse_code": coarse, "step_ps": step * 1e12, "cal_fail": 0,
        "cpu_s": measured["cpu_s"], "law": law, "tdc_offset_ps": tdc["offset_s"] * 1e12,
    }


BUILT_LOGIC = {}
BUILT_LOCK = threading.Lock()


def build_logic(folder, parameters):
    """Verilate the logic with its configuration as parameters, for d_cosim. A configuration
    built before in this process is copied rather than built again."""
    folder.mkdir(parents=True, exist_ok=True)
    key = tuple(sorted(parameters.items()))
    with BUILT_LOCK:
        built = BUILT_LOGIC.get(key)
        if built is not None and built.is_file():
            shutil.copy(built, folder / "caddis_logic.so")
            return folder / "caddis_logic.so"
        sources = [ROOT / "rtl" / "sim" / "caddis_cosim.sv"] + sorted((ROOT / "rtl").glob("*.sv"))
        options = [f"-G{name}={value}" for name, value in parameters.items()]
        target = spice.vlnggen(folder, "caddis_logic.so", options + ["--top-module", "caddis_cosim"]
                         + [str(source) for source in sources])
        BUILT_LOGIC[key] = target
        return target


def build_models(folder):
    folder.mkdir(parents=True, exist_ok=True)
    osdi = folder / "dco_phase.osdi"
    result = subprocess.run(["openvaf", str(ROOT / "model" / "dco_phase.va"), "-o", str(osdi)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not osdi.is_file():
        raise LoopError("openvaf failed on model/dco_phase.va:\n" + result.stdout + result.stderr)
    return osdi


def top_level(step, presets):
    """netlist/pll.spice with each block's instance pointed at its cell or its model."""
    text = split_output_bridge((ROOT / "netlist" / "pll.spice").read_text(), presets)
    choice = STEPS[step]
    model_parameters = {
        "dco": f" t_base={presets['t_base_s']:.8g} t_band={presets['t_band_s']:.8g} {presets['fine_weights']}"
               f" range_factor={presets['range_factor']:.8g} k_vreg=0 vreg_ref={presets['vreg_fit_v']:.6g}"
               f" i_per_hz={presets['i_per_hz']:.6g} f_edge={F_TARGET:.6g}",
        "tdc": f" step={presets['step_s']:.6g} offset={presets['tdc_offset_s']:.6g}",
        "divider": f" mid_cycle={presets.get('mid_cycle', 0)}",
    }
    for cell, model in BEHAVIOURAL_NAMES.items():
        if not choice[CELL_BLOCK[cell]]:
            text = re.sub(rf"^(x\w+ (?:.*\n\+)*.*) {cell}$", rf"\1 {model}{model_parameters.get(cell, '')}",
                          text, flags=re.M)
    return text


OUTPUT_BITS_EXT = ["range2", "range1", "range0", "coarse1", "coarse0", "lol", "lor"]
OUTPUT_BITS = ([f"ratio{b}" for b in range(3, -1, -1)] + [f"fine{b}" for b in range(7, -1, -1)]
               + [f"band{b}" for b in range(3, -1, -1)] + [f"pvt{b}" for b in range(5, -1, -1)]
               + ["comp", "phase", "en_bias", "en_ldo", "fast_start", "en_dco", "lock", "cal_fail", "sel",
                  "force_ref"])


def preset_outputs(presets):
    """The logic's outputs at a preset start, by name, in the bridge's order (dout_ext, then dout)."""
    levels = {"en_bias": 1, "en_ldo": 1, "en_dco": 1, "sel": 1}
    for name, value, width in (("ratio", 8, 4), ("fine", presets["fine_start"], 8), ("band", presets["band"], 4),
                               ("pvt", presets["pvt_cap"], 6), ("range", presets["range"], 3),
                               ("coarse", presets["coarse"], 2)):
        for bit in range(width):
            levels[f"{name}{bit}"] = (int(value) >> bit) & 1
    return {name: levels.get(name, 0) for name in OUTPUT_BITS_EXT + OUTPUT_BITS}


def inversion_masks(presets):
    """The preset-high output bits as the int parameters OUT_INVERT (dout, 32 bits, signed) and
    OUT_INVERT_EXT (dout_ext)."""
    levels = preset_outputs(presets)
    mask = sum(levels[name] << (31 - index) for index, name in enumerate(OUTPUT_BITS))
    ext = sum(levels[name] << (len(OUTPUT_BITS_EXT) - 1 - index) for index, name in enumerate(OUTPUT_BITS_EXT))
    return (mask - (1 << 32) if mask >= 1 << 31 else mask), ext


def split_output_bridge(text, presets):
    """Give the preset-high bits of the logic's output bridge the opposite polarity."""
    match = re.search(r"^aout \[([^\]]*)\]\s*\n?\+?\s*\[([^\]]*)\] caddis_logic_out$", text, re.M)
    if match is None:
        raise LoopError("netlist/pll.spice has no single aout bridge to split")
    digital = match.group(1).replace("+", " ").split()
    analog = match.group(2).replace("+", " ").split()
    levels = list(preset_outputs(presets).values())
    width = len(levels)
    if len(digital) != width or len(analog) != width:
        raise LoopError(f"the logic's output bridge does not have {width} bits")
    normal = [index for index in range(width) if not levels[index]]
    inverted = [index for index in range(width) if levels[index]]
    lines = []
    for name, indices, model in (("aout", normal, "caddis_logic_out"), ("aout_inverted", inverted, "caddis_logic_out_inverted")):
        if indices:
            lines.append(f"{name} [{' '.join(digital[i] for i in indices)}] [{' '.join(analog[i] for i in indices)}] {model}")
    lines.append(".model caddis_logic_out_inverted dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} "
                 "t_rise=50p t_fall=50p)")
    return text[:match.start()] + "\n".join(lines) + text[match.end():]


def filter_registers(blocks):
    """kp and ki register codes from the DCO's gain and the trimmed TDC step."""
    kp, ki = design.loop_gains(blocks["kdco_mhz"] * 1e6, blocks["step_ps"] * 1e-12, F_TARGET)
    return design.gain_registers(kp, ki)


def logic_parameters(blocks, fine_start, gear_cycles, hold_cycles=0):
    kp_code, ki_code = filter_registers(blocks)
    return {
        "N_WORD": design.n_word(N_TARGET), "KP": kp_code, "KI": ki_code,
        "KC": design.cancellation_register(blocks["step_ps"] * 1e-12, N_TARGET), "Q_DELAY": Q_DELAY,
        "GEAR_CYCLES": gear_cycles,
        "HOLD_CYCLES": hold_cycles, "PRESET": 1,
        "RANGE_OVR": int(blocks["range_075"]), "BAND_OVR": int(blocks["band_075"]), "FINE_OVR": fine_start,
        "PVT_OVR": int(blocks["cal_code"]), "COARSE_OVR": int(blocks["coarse_code"]),
    }


def presets_for(blocks, fine_start, measured=None, linear=False):
    """Codes and the behavioural blocks' fit.

    The behavioural DCO follows the fitted period law at the held range. With measured, a
    (fine code, frequency) pair, its range factor is scaled so that it runs at that frequency
    at that code. It takes no vreg term: it draws the ring's mean current, which leaves the
    regulator wandering by several mV over microseconds where the real ring does not, and at
    the measured sensitivity that wander would move the model's frequency by megahertz.
    With linear, every fine bit takes the law's mean code step instead of its own weight.
    """
    law = blocks["law"]
    if linear:
        law = {name: value for name, value in law.items() if name != "fine_weights"}
    range_code, band = int(blocks["range_075"]), int(blocks["band_075"])
    factor = law["range_factors"][range_code]
    if measured is not None:
        fine, frequency = measured
        factor *= frequency / fits.tuned_frequency(law, range_code, band, fine)
    return {"t_base_s": law["t_zero"], "t_band_s": law["t_band"], "fine_weights": fits.fine_weight_parameters(law),
            "range_factor": factor,
            "i_per_hz": law["i_per_hz"], "band": band,
            "vreg_fit_v": blocks["vreg_075_v"], "step_s": blocks["step_ps"] * 1e-12,
            "tdc_offset_s": blocks["tdc_offset_ps"] * 1e-12,
            "fine_start": fine_start, "pvt_cap": int(blocks["cal_code"]), "range": range_code,
            "coarse": int(blocks["coarse_code"])}


def prepare_logic(folder, step, blocks, fine_start, gear_cycles, hold_cycles=0, measured=None, linear=False):
    """Build the logic (and the behavioural models where the step has any) into the run folder."""
    parameters = logic_parameters(blocks, fine_start, gear_cycles, hold_cycles)
    presets = presets_for(blocks, fine_start, measured, linear)
    parameters["OUT_INVERT"], parameters["OUT_INVERT_EXT"] = inversion_masks(presets)
    build_logic(folder, parameters)
    if not all(STEPS[step].values()):
        build_models(folder)
    return presets


def ip_deck(corner, step, presets, stop_s, ref_delay_s, nodes, initial="", ref_edges=None, step_time=STEP_TIME,
            operating_point=False):
    """The closed-loop deck: IP top level, reference through a pad driver, supply and probes.

    The logic's outputs start at their preset levels (see inversion_masks), so the operating
    point already sees the preset codes and enables. With operating_point, the deck solves the
    operating point alone and writes every node to operating_point.raw.
    """
    choice = STEPS[step]
    includes = [ROOT / "netlist" / "drivers.spice"]
    if choice["divider"]:
        includes.append(ROOT / "netlist" / "divider.spice")
    if choice["tdc"]:
        includes.append(ROOT / "netlist" / "tdc.spice")
    behavioural = not all(choice.values())
    if behavioural:
        includes += [ROOT / "model" / "blocks.spice", ROOT / "model" / "loop_model.spice"]
    include_lines = "\n".join(f".include {path}" for path in includes)
    osdi = "pre_osdi dco_phase.osdi\n" if behavioural else ""
    probes = " ".join(nodes)
    reference = f"pulse(0 {{vdd}} {ref_delay_s:.6e} 50p 50p {0.5 * T_REF - 50e-12:.6e} {T_REF:.6e})"
    if ref_edges is not None:
        # a reference that stops low after ref_edges rising edges
        points = ["0 0"]
        for edge in range(ref_edges):
            rise = ref_delay_s + edge * T_REF
            points.append(f"{rise:.6e} 0 {rise + 50e-12:.6e} {{vdd}} {rise + 0.5 * T_REF:.6e} {{vdd}} "
                          f"{rise + 0.5 * T_REF + 50e-12:.6e} 0")
        reference = "pwl(" + " ".join(points) + ")"
    analysis = f""".tran {step_time:.4g} {stop_s:.6g}
.control
{osdi}save {probes}
run
wrdata waves.txt {probes}
rusage all
.endc
.end"""
    if operating_point:
        # op ignores the .ic card, so a transient of one short step gives its initial solution
        analysis = f""".tran 1e-13 1e-13
.control
{osdi}set filetype=ascii
run
write operating_point.raw
rusage all
.endc
.end"""
    return f"""caddis-clock closed loop, {step}, corner {corner.name}
.include {corner.header}
{corner.cell_includes()}
{include_lines}
{top_level(step, presets)}
.model caddis_logic_model d_cosim(simulation="./caddis_logic.so" delay=300p)

* supply, and the reference through a pad buffer. supply_good pulses low before the first
* reference edge: the logic's registers take their reset values only on the falling edge of a
* reset, and for a preset start those are the levels that the operating point saw.
vsupply vdd 0 {{vdd}}
vref_source ref_raw 0 {reference}
xref_pad ref_raw ref_clk vdd 0 logic_drv
vgood_source good_raw 0 pwl(0 {{vdd}} 50p {{vdd}} 100p 0 {GOOD_RISE_S:.4g} 0 {GOOD_RISE_S + 50e-12:.4g} {{vdd}})
xgood_pad good_raw supply_good vdd 0 logic_drv
vbypass_source bypass_raw 0 0
xbypass_pad bypass_raw bypass vdd 0 logic_drv
xpll vdd 0 ref_clk supply_good bypass clk_out lock cal_fail caddis_pll
cload clk_out 0 200f

{initial}

{SIM_OPTIONS}
{analysis}
"""


# Snapshot of the DCO, regulator, bias and divider

SNAPSHOT_INSTANCES = ("xbias", "xldo", "xdco", "cw_dco_out", "xdivider")
SNAPSHOT_DRIVEN = re.compile(r"en_bias|en_ldo|fast_start|en_dco|range\d|band\d|fine\d|ratio\d")
# nodes held by sources in the snapshot deck and by the logic's bridges in the IP
SNAPSHOT_LEAVE_OUT = (r"vdd", r"mark", r"xpll\.b_\w+")
# the codes' own nets, which a retake with other codes must not hold at their old levels
SNAPSHOT_CODES = (r"xpll\.(fine|band|range)\d", r"xpll\.xdr_(fine|band|range)\d\.\S+")
OP_FAILED = "Dynamic gmin stepping failed"
# ngspice goes on to true gmin or source stepping after a failed dynamic step, and a start that
# one of those completes is a start
OP_RECOVERED = re.compile(r"(true gmin|source) stepping completed", re.I)


def operating_point_failed(log):
    """Whether ngspice found no operating point: dynamic gmin stepping failed and no later
    stepping completed."""
    return OP_FAILED in log and not OP_RECOVERED.search(log.split(OP_FAILED, 1)[1])


def snapshot_core(presets, restart=False, bias_at_start=False):
    """The IP's bias, regulator, DCO and divider with their instance names, their logic
    inputs held at the preset levels through the same output stages, and the TDC's load on
    its bias line.
    A restart from an earlier snapshot holds every input at its running level from the start,
    and bias_at_start holds the bias block's en high through the operating point.
    """
    levels = preset_outputs(presets)
    body = []
    found = set()
    for statement in spice.statements((ROOT / "netlist" / "pll.spice").read_text()):
        fields = statement.split()
        if not fields:
            continue
        driver = re.fullmatch(r"xdr_(\w+)", fields[0])
        if driver and SNAPSHOT_DRIVEN.fullmatch(driver.group(1)):
            name = driver.group(1)
            # the output stage inverts, so a high level is driven from 0 V
            if name == "en_bias" and not restart and not bias_at_start:
                # the bias block starts on the rising edge of en, as in the IP's own sequence;
                # held high through the operating point it drifts away and takes vreg with it
                body.append(f"vb_{name} b_{name} vss pwl(0 {{vdd}} 1n {{vdd}} 1.05n 0)")
            elif name == "fast_start" and not restart:
                # The DCO's bias filter charges through its switch while fast_start is high, and from
                # 0 V through the filter's resistor it would take over 20 us. The switch opens 2.3 us
                # after en_bias, as in the IP's own sequence, because at ss the bias block is still
                # settling at 1.5 us and the filter would keep the unsettled level.
                release = (fits.BIAS_CYCLES + fits.FAST_START_CYCLES) * T_REF
                body.append(f"vb_{name} b_{name} vss pwl(0 0 {release:.6e} 0 {release + 5e-9:.6e} {{vdd}})")
            elif name == "en_dco" and not restart:
                # a 0.5 ns low pulse on en starts the ring from a known state, because from its
                # metastable operating point the starved ring can stay put
                body.append(f"vb_{name} b_{name} vss pwl(0 0 1n 0 1.05n {{vdd}} 1.5n {{vdd}} 1.55n 0)")
            else:
                body.append(f"vb_{name} b_{name} vss {'0' if levels[name] else '{vdd}'}")
            body.append(statement)
        elif fields[0] in SNAPSHOT_INSTANCES:
            body.append(statement)
            found.add(fields[0])
    if found != set(SNAPSHOT_INSTANCES):
        raise LoopError(f"netlist/pll.spice lacks {sorted(set(SNAPSHOT_INSTANCES) - found)}")
    body.append(fits.tdc_bias_load("ibias_tdc", "vss"))
    return ".subckt caddis_pll_core vdd vss\n" + "\n".join(body) + "\n.ends\n"


def snapshot_deck(corner, presets, instants, after_s, initial="", bias_at_start=False, operating_point=False):
    """A run of the core from its operating point with the ring enabled (or from an earlier
    snapshot's .ic card), kept from SNAPSHOT_FREQUENCY_S before the first candidate instant to
    after_s past the last. PWL corners put a time point on each candidate instant. With
    operating_point, the deck solves the operating point alone."""
    includes = "\n".join(f".include {ROOT / 'netlist' / name}" for name in ("drivers.spice", "divider.spice"))
    corners = " ".join(f"{instant:.6e} 0" for instant in instants)
    kept = max(0.0, instants[0] - SNAPSHOT_FREQUENCY_S - 5e-9)
    analysis = f""".tran {STEP_TIME:.4g} {instants[-1] + after_s:.6e} {kept:.6e}
.control
set filetype=ascii
save all
run
write snapshot.raw
rusage all
.endc
.end"""
    if operating_point:
        analysis = ".control\nop\nprint v(xpll.vreg)\n.endc\n.end"
    return f"""caddis-clock snapshot of the DCO, regulator, bias and divider, corner {corner.name}
.include {corner.header}
{corner.cell_includes()}
{includes}
{snapshot_core(presets, restart=bool(initial), bias_at_start=bias_at_start)}
vsupply vdd 0 {{vdd}}
xpll vdd 0 caddis_pll_core
vmark mark 0 pwl(0 0 {corners} {instants[-1] + 10e-12:.6e} 1)
{initial}

{SIM_OPTIONS}
{analysis}
"""


def take_snapshot(corner, presets, folder, lead_s, start=None):
    """Run the core, and take its nodes at the latest candidate instant whose next divider
    edge comes at least lead_s after it.

    A first snapshot runs SNAPSHOT_US from the operating point; a retake with other codes runs
    SNAPSHOT_RETAKE_US on from the nodes of an earlier one (start), without the codes' own nodes.
    The reference in the next run must have an edge before the divider's first edge, or the
    PFD takes that divider edge against no reference edge. Candidates 3 ns apart, over more
    than a divider period, always hold one such instant. Returns the .ic card, the nodes, the
    time from the instant to that divider edge, the DCO's frequency over the SNAPSHOT_FREQUENCY_S
    before the instant, vreg and the CPU seconds.
    """
    initial = ""
    last = SNAPSHOT_US * 1e-6
    bias_at_start = False
    cpu = 0.0
    if start is not None:
        initial = snapshot.ic_card(start, SNAPSHOT_LEAVE_OUT + SNAPSHOT_CODES)
        last = SNAPSHOT_RETAKE_US * 1e-6
    instants = [last - SNAPSHOT_SPACING_S * index for index in range(SNAPSHOT_CANDIDATES - 1, -1, -1)]
    if start is None:
        # The core's operating point with the bias block off is found at tt, but at ss dynamic
        # gmin stepping fails there and ends on a false solution with vreg collapsing, while
        # with the bias block on it converges. We take whichever start converges.
        log, cpu = spice.run_ngspice(snapshot_deck(corner, presets, instants, 30e-9, operating_point=True),
                               folder, "operating_point")
        bias_at_start = OP_FAILED in log
    log, seconds = spice.run_ngspice(snapshot_deck(corner, presets, instants, 30e-9, initial, bias_at_start), folder,
                               "snapshot")
    cpu += seconds
    if operating_point_failed(log):
        raise LoopError(f"the snapshot's operating point did not converge ({OP_FAILED.lower()}); see {folder}")
    names, values = snapshot.read_raw(folder / "snapshot.raw")
    column = {name: index for index, name in enumerate(names)}
    for needed in ("v(xpll.div)", "v(xpll.dco_out)", "v(xpll.vreg)"):
        if needed not in column:
            raise LoopError(f"the snapshot has no node {needed}")
    time = values[:, 0]
    level = corner.vdd / 2
    divider = measure.crossings(time, values[:, column["v(xpll.div)"]], level, "rise")
    chosen = None
    for instant in reversed(instants):
        following = divider[divider > instant]
        if following.size and lead_s <= following[0] - instant:
            chosen, after = instant, following[0] - instant
            break
    if chosen is None:
        raise LoopError("no candidate instant leaves the reference room before the divider's next edge")
    nodes = snapshot.node_values(names, values, chosen)
    dco = measure.crossings(time, values[:, column["v(xpll.dco_out)"]], level, "rise")
    return {
        "nodes": nodes,
        "card": snapshot.ic_card(nodes, SNAPSHOT_LEAVE_OUT),
        "divider_after_s": float(after),
        "frequency_hz": measure.mean_frequency(dco[(dco <= chosen) & (dco >= chosen - SNAPSHOT_FREQUENCY_S)]),
        "vreg_v": nodes["v(xpll.vreg)"],
        "cpu_s": cpu,
    }


# sources and the logic's output bridges drive these nodes of the IP deck
IP_LEAVE_OUT = (r"vdd", r"ref_raw", r"good_raw", r"bypass_raw", r"xpll\.b_\w+")


def ip_operating_point(corner, blocks, folder, taken):
    """The whole IP's operating point from the snapshot's card, as a card of every node.

    Each restart of the IP on transistors spent one to two CPU-minutes at ff solving the same
    operating point (dynamic gmin stepping fails there and true gmin stepping follows), so it
    is solved once, and the probe, step and lor runs hold every node at it.
    """
    presets = prepare_logic(folder, "transistors", blocks, taken["fine_lock"], 0)
    _, cpu = spice.run_ngspice(ip_deck(corner, "transistors", presets, 0, 0, [], taken["card"], operating_point=True),
                               folder, "operating_point")
    names, values = snapshot.read_raw(folder / "operating_point.raw")
    if names[0] != "time" or values[0, 0] != 0:
        raise LoopError("the IP's operating point run does not start at time 0")
    nodes = {name: float(values[0, column]) for column, name in enumerate(names) if name.startswith("v(")}
    return snapshot.ic_card(nodes, IP_LEAVE_OUT), cpu


def pad_delay(corner, step, presets, folder):
    """The reference pad's delay into the IP's load, from a short run with one reference edge."""
    probe_edge = 12e-9
    _, cpu = spice.run_ngspice(ip_deck(corner, step, presets, probe_edge + 2e-9, probe_edge, BASE_NODES), folder, "pad")
    time, signals = measure.read_wrdata(folder / "waves.txt", columns=WAVE_COLUMNS)
    reference = measure.crossings(time, signals[0], corner.vdd / 2, "rise")
    if reference.size != 1:
        raise LoopError(f"the pad run shows {reference.size} reference edges, expected 1")
    return float(reference[0] - probe_edge), cpu


def fine_codes(time, bits, sample_times, level):
    """A code read from its bits (most significant first) at each sample time."""
    code = np.zeros(len(sample_times), dtype=int)
    for bit in bits:
        code = 2 * code + (np.interp(sample_times, time, bit) > level)
    return code


def settling_analysis(folder, vdd, start_cycle=0, settle_band=design.SETTLE_BAND_S):
    """Settling, time error over the last microsecond, and the start's phase error.

    The output's time error against the ideal 0.75 GHz grid, averaged over each reference
    cycle, carries no modulator pattern (that is only on the divider's edges), so we judge
    settling on it: the loop is settled from the first cycle after which that average stays
    within settle_band of its mean over the last quarter of the run. The start's phase error
    is that average in the cycle where acquisition starts (start_cycle reference cycles in)
    against the settled mean, positive where the output is late.
    """
    time, signals = measure.read_wrdata(folder / "waves.txt")
    if len(signals) < WAVE_COLUMNS:
        raise LoopError(f"{folder / 'waves.txt'}: {len(signals)} vectors, expected at least {WAVE_COLUMNS}")
    ref, _, out, _, vreg = signals[:5]
    level = vdd / 2
    out_edges = measure.crossings(time, out, level, "rise")
    ref_edges = measure.crossings(time, ref, level, "rise")
    if out_edges.size < 100 or ref_edges.size < 20:
        raise LoopError(f"too few edges: clk_out {out_edges.size}, ref {ref_edges.size}")

    error = measure.grid_error(out_edges, 1 / F_TARGET, out_edges)
    cycles = ref_edges[(ref_edges >= out_edges[0]) & (ref_edges <= out_edges[-1])]
    means = measure.interval_means(out_edges, error, cycles)
    settled_s = measure.settling_time(cycles[:-1], means, settle_band)
    # the phase error when acquisition starts, against the settled mean
    initial = means[start_cycle] - means[-max(1, means.size // 4):].mean()

    end = time[-1]
    last = out_edges[out_edges >= end - 1e-6]
    tie = measure.time_error(last, 1 / F_TARGET)
    acquiring = out_edges[out_edges >= cycles[start_cycle]]
    samples = ref_edges[ref_edges + 5e-9 < end] + 5e-9
    codes = fine_codes(time, signals[5:13], samples, level)
    running = vreg[time >= end - 1e-6].mean()
    return {
        "settle_us": settled_s * 1e6,
        "tie_pp_ps": measure.peak_to_peak(tie) * 1e12,
        "acquired_tie_pp_ps": measure.peak_to_peak(measure.time_error(acquiring, 1 / F_TARGET)) * 1e12,
        "initial_phase_error_ns": initial * 1e9,
        "final_frequency_ghz": measure.mean_frequency(last) / 1e9,
        "final_fine_code": float(codes[samples >= end - 1e-6].mean()),
        "vreg_excursion_mv": float(np.max(np.abs(vreg - running))) * 1e3,
        "run_us": end * 1e6,
    }


def ratios_given(time, ratio_bits, mod0, divider_edges, level):
    """The ratio word latched for each divider cycle that starts at one of divider_edges.

    The chain takes its word while mod0 is high, and mod0's pulse closes as the cycle that
    uses it begins, so we read the word just before the fall of the last mod0 pulse that rose
    before each edge.
    """
    rises = measure.crossings(time, mod0, level, "rise")
    falls = measure.crossings(time, mod0, level, "fall")
    words = []
    for edge in divider_edges:
        before = rises[rises < edge]
        if before.size == 0:
            raise LoopError(f"no mod0 pulse before the divider edge at {edge:.4g} s")
        closing = falls[falls > before[-1]]
        if closing.size == 0:
            raise LoopError(f"the mod0 pulse at {before[-1]:.4g} s does not close")
        words.append(fine_codes(time, ratio_bits, [closing[0] - 20e-12], level)[0])
    return np.array(words)


def phase_response(ref_edges, div_edges, dco_edges, step_s, cycles):
    """Phase error at each of the first `cycles` + 1 reference edges of a run started in lock
    with a phase step, and the DCO edges counted in each divider cycle from the first one.

    The phase error is the DCO's time error against the ideal grid at that reference edge,
    taken as zero before the first edge, plus the step: the reference was placed `step_s`
    early, so a positive error is a DCO behind its new place, which a fine code that raises
    the frequency corrects. This is the error that the TDC reads once the modulator's
    accumulated error is removed.
    """
    ref_edges, div_edges, dco_edges = (np.asarray(edges, dtype=float) for edges in (ref_edges, div_edges, dco_edges))
    if ref_edges.size < cycles + 1:
        raise LoopError(f"{ref_edges.size} reference edges, fewer than {cycles + 1}")
    start = ref_edges[0]
    following = div_edges[div_edges > start - T_REF / 2]
    if following.size < cycles + 1:
        raise LoopError(f"{following.size} divider edges after the first reference edge, fewer than {cycles + 1}")
    boundaries = following[:cycles + 1]
    counts = measure.edge_counts(dco_edges, boundaries)
    before = dco_edges[(dco_edges >= start - 5e-9) & (dco_edges < start)]
    if before.size == 0:
        raise LoopError("no DCO edge before the first reference edge")
    grid = measure.grid_error(dco_edges, 1 / F_TARGET, ref_edges[:cycles + 1])
    zero = measure.grid_error(dco_edges, 1 / F_TARGET, before).mean()
    errors = grid - zero + step_s
    # The modulator counts its error from the logic's reset, but the divider's first cycle ran
    # at the ratio it held before the first reference edge, so the loop sees that cycle's
    # excess over N as phase error from the next reference edge on.
    errors[1:] += (counts[0] - N_TARGET) / F_TARGET
    return errors, counts, boundaries


def model_error(transistor_s, model_s, step_s):
    """Largest difference between two phase-step responses, in percent of the step."""
    transistor_s = np.asarray(transistor_s, dtype=float)
    model_s = np.asarray(model_s, dtype=float)
    if transistor_s.shape != model_s.shape or transistor_s.size < 2:
        raise LoopError(f"responses of {transistor_s.size} and {model_s.size} cycles cannot be compared")
    if not (np.all(np.isfinite(transistor_s)) and np.all(np.isfinite(model_s))) or step_s <= 0:
        raise LoopError("a response holds no number, or the step is not positive")
    return float(np.max(np.abs(transistor_s - model_s)) / step_s * 100)


def step_analysis(folder, vdd, step_s, fine_lock, kdco_hz, tdc_step_s, cycles=STEP_CYCLES, extra=0):
    """Counts, correction signs and the response of the run started in lock with a phase step."""
    time, signals = measure.read_wrdata(folder / "waves.txt", columns=len(STEP_NODES) + extra)
    ref, div, out, current, vreg = signals[:5]
    fine_bits = signals[5:13]
    dco, ratio_bits, mod0 = signals[13], signals[14:18], signals[18]
    level = vdd / 2
    ref_edges = measure.crossings(time, ref, level, "rise")
    div_edges = measure.crossings(time, div, level, "rise")
    dco_edges = measure.crossings(time, dco, level, "rise")
    # the first cycles of the longer response, which model_error compares, are the ones counted
    response, counts, boundaries = phase_response(ref_edges, div_edges, dco_edges, step_s,
                                                  max(cycles, AGREEMENT_CYCLES))
    errors, counts, boundaries = response[:cycles + 1], counts[:cycles], boundaries[:cycles + 1]
    given = ratios_given(time, ratio_bits, mod0, boundaries[:-1], level)

    codes = fine_codes(time, fine_bits, ref_edges[:cycles + 1] + 5e-9, level)
    running = vreg[0]
    return {
        "count_errors": int(np.sum(counts != given)),
        "correction_sign_errors": correction_errors(errors, codes, fine_lock, kdco_hz, tdc_step_s / 2),
        "initial_phase_error_ns": float(boundaries[0] - ref_edges[0]) * 1e9,
        "vreg_excursion_mv": float(np.max(np.abs(vreg - running))) * 1e3,
        "analog_power_mw": float(-np.trapezoid(current, time) / (time[-1] - time[0]) * vdd) * 1e3,
        "counts": counts, "given": given, "errors_ps": errors * 1e12, "codes": codes, "response_s": response,
    }


def model_step_analysis(folder, vdd, step_s):
    """The phase-step response of the model's run, as phase_response reads the transistor run's."""
    time, signals = measure.read_wrdata(folder / "waves.txt", columns=len(MODEL_STEP_NODES))
    level = vdd / 2
    ref_edges, div_edges, dco_edges = (measure.crossings(time, signals[index], level, "rise") for index in (0, 1, 13))
    response, counts, boundaries = phase_response(ref_edges, div_edges, dco_edges, step_s, AGREEMENT_CYCLES)
    return {"response_s": response, "first_count": int(counts[0]),
            "initial_phase_error_ns": float(boundaries[0] - ref_edges[0]) * 1e9}


def lor_analysis(folder, vdd, edges=LOR_EDGES):
    """Reference periods from the last reference edge to the loss-of-reference flag, and the
    largest change of the fine, band and PVT_CAP codes from that edge to the end of the run.

    The reference must show exactly `edges` rising edges, the flag must be low at the last of
    them, and it must rise before the run ends, or the run is an error.
    """
    time, signals = measure.read_wrdata(folder / "waves.txt", columns=len(LOR_NODES))
    level = vdd / 2
    ref = signals[0]
    flag = signals[WAVE_COLUMNS]
    fine_bits = signals[5:13]
    band_bits = signals[WAVE_COLUMNS + 1:WAVE_COLUMNS + 5]
    pvt_bits = signals[WAVE_COLUMNS + 5:WAVE_COLUMNS + 11]
    ref_edges = measure.crossings(time, ref, level, "rise")
    if ref_edges.size != edges:
        raise LoopError(f"the reference shows {ref_edges.size} rising edges, expected {edges}")
    last = ref_edges[-1]
    if np.interp(last, time, flag) > level:
        raise LoopError("the loss-of-reference flag is already high at the last reference edge")
    rises = measure.crossings(time, flag, level, "rise")
    rises = rises[rises > last]
    if rises.size == 0:
        raise LoopError(f"no loss-of-reference flag within {(time[-1] - last) / T_REF:.1f} periods of the last edge")
    samples = time[time >= last]
    change = 0
    for bits in (fine_bits, band_bits, pvt_bits):
        codes = fine_codes(time, bits, samples, level)
        change = max(change, int(np.max(np.abs(codes - codes[0]))))
    return {"flag_periods": float(rises[0] - last) / T_REF, "code_change_lsb": change, "last_edge_us": last * 1e6}


def correction_errors(errors, codes, fine_lock, kdco_hz, threshold):
    """Cycles in which the fine code stands against the phase error measured a cycle before.

    codes[k + 1] answers errors[k]. A code above fine_lock raises the frequency where kdco_hz is
    positive, which corrects a positive (late) error. Errors smaller than threshold are not
    judged. A loop whose code never moved toward the error is an error, not a pass.
    """
    errors = np.asarray(errors, dtype=float)
    codes = np.asarray(codes)
    if codes.size != errors.size or errors.size < 2:
        raise LoopError("need a fine code for each phase error, and at least two")
    deviation = codes[1:] - fine_lock
    direction = np.sign(errors[:-1]) * math.copysign(1, kdco_hz)
    if not np.any(deviation * direction > 0):
        raise LoopError(f"the fine code did not move toward the error: {list(codes)}")
    return int(np.sum((np.abs(errors[:-1]) >= threshold) & (deviation * direction < 0)))


# The runs

def snapshot_nodes(step):
    """The snapshot's nodes that a step's transistor blocks take: the bias block and regulator,
    and the DCO and divider where those are on transistors too."""
    choice = STEPS[step]
    parts = []
    if choice["bias_ldo"]:
        parts += [r"xbias\.\S+", r"xldo\.\S+", "vreg", "ibias_ldo", "ibias_tdc"]
    if choice["dco"]:
        parts += [r"xdco\.\S+", "ibias_dco", "dco_out"]
    if choice["divider"]:
        parts += [r"xdivider\.\S+", "div"]
    return re.compile(r"v\(xpll\.(" + "|".join(parts) + r")\)") if parts else None


def settling_run(corner, blocks, folder, taken, step="settling"):
    """A run from preset codes FINE_OFFSET from 0.75 GHz with the step's blocks, its
    transistor blocks restarted from the snapshot (taken at that offset where the DCO is on
    transistors), held until the phase has moved by SETTLE_PHASE_S. The settling run has the
    behavioural DCO and divider, fitted to the dco bench, and every other block on transistors."""
    sign = FINE_SIGN
    if STEPS[step]["dco"]:
        fine_start = taken["fine_lock"] + sign * FINE_OFFSET
    else:
        fine_start = int(blocks["fine_075"]) + sign * FINE_OFFSET
    drift = T_REF * FINE_OFFSET * blocks["kdco_mhz"] * 1e6 / F_TARGET
    hold = math.ceil(SETTLE_PHASE_S / drift)
    # The DCO model takes the law's mean code step on every fine bit. The fit's own bit weights
    # are not good enough in the low bits: at ff it gave bit 0 four times its measured step, the
    # law ran backwards from code 139 to 140 beside the lock code, and the loop hunted by 200 ps.
    presets = prepare_logic(folder, step, blocks, fine_start, GEAR_CYCLES, hold, linear=True)
    pattern = snapshot_nodes(step)
    initial = ""
    if pattern is not None:
        initial = snapshot.ic_card({name: value for name, value in taken["nodes"].items() if pattern.fullmatch(name)})
    ref_delay = SETTLE_REF_DELAY_S
    _, cpu = spice.run_ngspice(ip_deck(corner, step, presets, settle_stop(hold), ref_delay, BASE_NODES, initial,
                                 step_time=STEP_TIME if STEPS[step]["dco"] else SETTLE_STEP_TIME),
                         folder, "loop")
    figures = settling_analysis(folder, corner.vdd, hold)
    figures.update({"cpu_min": cpu / 60, "hold_cycles": hold, "fine_start": fine_start})
    return figures


def aimed_lock_code(blocks, tried, fine_offset=0):
    """The lock code for the next snapshot try, from the tries so far as (lock code, frequency)
    pairs, each run at its lock code plus fine_offset.

    After one try the tuning law's mean code step is scaled through the core's frequency and
    solved for 0.75 GHz, which follows the law's bend over the 70 codes that the core needs at
    ss. Later tries take the core's own gain between the last two, where that lies within a
    factor of two of the fitted gain.
    """
    fine_lock, frequency = tried[-1]
    if len(tried) > 1 and tried[-2][0] != fine_lock:
        gain = (frequency - tried[-2][1]) / (fine_lock - tried[-2][0])
        if 0.5 <= gain / (blocks["kdco_mhz"] * 1e6) <= 2:
            return fine_lock + fine_offset + round((F_TARGET - frequency) / gain)
    law = {name: value for name, value in blocks["law"].items() if name != "fine_weights"}
    range_code, band = int(blocks["range_075"]), int(blocks["band_075"])
    scale = frequency / fits.tuned_frequency(law, range_code, band, fine_lock + fine_offset)
    period = scale * law["range_factors"][range_code] / F_TARGET
    return round((period - law["t_zero"] - law["t_band"] * band) / law["t_fine"])


def settle_stop(hold_cycles):
    return SETTLE_REF_DELAY_S + (hold_cycles + GEAR_CYCLES) * T_REF + SETTLE_MARGIN_S + 1e-6


def lock_snapshot(corner, blocks, folder, fine_offset, step_s):
    """A snapshot of the DCO, regulator, bias and divider running near 0.75 GHz.

    The DCO in the IP does not run exactly where its tuning law puts it, so the snapshot is
    retaken with the fine code moved until the core runs within SNAPSHOT_TOLERANCE_CODES fine
    steps of 0.75 GHz (fine_offset codes away from that where asked). Each retake runs
    SNAPSHOT_RETAKE_US, so that the regulator takes the new load, and aimed_lock_code picks
    its code.
    """
    fine_lock = int(blocks["fine_075"])
    lead = 3e-9 + step_s
    cpu = 0.0
    taken = None
    tried = []
    for attempt in range(SNAPSHOT_TRIES):
        presets = presets_for(blocks, fine_lock + fine_offset)
        taken = take_snapshot(corner, presets, folder / f"snapshot{attempt}", lead, taken and taken["nodes"])
        cpu += taken["cpu_s"]
        tried.append((fine_lock, taken["frequency_hz"]))
        correction = aimed_lock_code(blocks, tried, fine_offset) - fine_lock
        if abs(correction) <= SNAPSHOT_TOLERANCE_CODES:
            break
        fine_lock += correction
        if not 0 <= fine_lock + fine_offset <= 255:
            raise LoopError(f"the DCO in the IP needs fine code {fine_lock + fine_offset} for 0.75 GHz")
    else:
        raise LoopError(f"the snapshot stayed {correction} fine codes from 0.75 GHz after {SNAPSHOT_TRIES} tries")
    taken.update({"cpu_s": cpu, "fine_lock": fine_lock, "tries": attempt + 1})
    return taken


def transistor_run(corner, blocks, folder, taken, fine_offset, step_s, gear_cycles, stop_us=None, nodes=STEP_NODES):
    """Every block on transistors, restarted from the snapshot with a phase step at the first
    reference edge, to stop_us or else STEP_TAIL_S past the last edge that the comparison reads."""
    presets = prepare_logic(folder, "transistors", blocks, taken["fine_lock"] + fine_offset, gear_cycles)
    # the reference's first edge (after the pad's delay) falls step_s before the divider's
    ref_delay = taken["divider_after_s"] - step_s - blocks["pad_delay_s"]
    stop = step_stop(ref_delay + blocks["pad_delay_s"]) if stop_us is None else stop_us * 1e-6
    _, cpu = spice.run_ngspice(ip_deck(corner, "transistors", presets, stop, ref_delay, nodes, taken["card"]),
                               folder, "loop")
    return cpu


def step_stop(first_edge_s):
    return first_edge_s + AGREEMENT_CYCLES * T_REF + STEP_TAIL_S


def bias_nodes(corner):
    """The bias lines, and the DCO's starved rail where its netlist has one."""
    text = corner.netlist.read_text() + (ROOT / "build" / "schematic" / "dco.spice").read_text()
    return BIAS_NODES + ([STARVE_NODE] if re.search(r"\bvstarve\b", text) else [])


def step_run(corner, blocks, folder, taken, probe_hz):
    extra = bias_nodes(corner)
    cpu = transistor_run(corner, blocks, folder, taken, 0, LOCK_STEP_S, 0, nodes=STEP_NODES + extra)
    figures = step_analysis(folder, corner.vdd, LOCK_STEP_S, taken["fine_lock"], blocks["kdco_mhz"],
                            blocks["step_ps"] * 1e-12, extra=len(extra))
    figures.update(frequency_table(folder, corner.vdd, taken["fine_lock"], probe_hz, blocks["kdco_mhz"] * 1e6,
                                   [name[2:-1].replace("xpll.", "") for name in extra]))
    figures["cpu_min"] = cpu / 60
    return figures


def frequency_table(folder, vdd, fine_lock, probe_hz, kdco_hz, names, cycles=AGREEMENT_CYCLES):
    """The DCO's frequency in each reference cycle of the step run against the one its fine code
    gives (the probe's frequency at the lock code plus the fitted gain), with the mean of each
    recorded bias line, written to frequencies.txt.

    Returns the largest departure and each line's span over the cycles, in mV.
    """
    time, signals = measure.read_wrdata(folder / "waves.txt", columns=len(STEP_NODES) + len(names))
    level = vdd / 2
    references = measure.crossings(time, signals[0], level, "rise")
    dco = measure.crossings(time, signals[13], level, "rise")
    if references.size < cycles + 1:
        raise LoopError(f"{references.size} reference edges in the step run, fewer than {cycles + 1}")
    codes = fine_codes(time, signals[5:13], references[:cycles] + 5e-9, level)
    rows = []
    for cycle in range(cycles):
        start, stop = references[cycle], references[cycle + 1]
        edges = dco[(dco >= start) & (dco < stop)]
        if edges.size < 3:
            raise LoopError(f"{edges.size} DCO edges in reference cycle {cycle} of the step run")
        inside = (time >= start) & (time < stop)
        frequency = measure.mean_frequency(edges)
        expected = probe_hz + kdco_hz * (codes[cycle] - fine_lock)
        rows.append([cycle, codes[cycle], frequency / 1e6, (frequency - expected) / 1e6]
                    + [float(signals[len(STEP_NODES) + index][inside].mean()) * 1e3 for index in range(len(names))])
    rows = np.array(rows)
    np.savetxt(folder / "frequencies.txt", rows, fmt="%.4f",
               header="cycle, fine code, DCO frequency (MHz), departure from the code's frequency (MHz), mean "
                      + ", ".join(f"{name} (mV)" for name in names))
    figures = {"departure_mhz": float(np.max(np.abs(rows[:, 3])))}
    for index, name in enumerate(names):
        figures[f"{name}_span_mv"] = float(np.ptp(rows[:, 4 + index]))
    return figures


def ip_probe(corner, blocks, folder, taken):
    """The IP's own DCO frequency at the lock code, and the reference pad's delay.

    Every block is on transistors, restarted from the snapshot, and the logic holds its preset
    codes until the one reference edge at the end of the run. The core lacks the output switch,
    whose load moves the ring by about ten fine codes at tt, so the core's own frequency is not
    the one that the step run starts from, and the IP's drifts for some tens of nanoseconds after
    the restart. We take the mean over the second half of the run before the reference edge.
    """
    presets = prepare_logic(folder, "transistors", blocks, taken["fine_lock"], 0)
    edge = IP_PROBE_S - IP_PROBE_EDGE_S
    _, cpu = spice.run_ngspice(ip_deck(corner, "transistors", presets, IP_PROBE_S, edge, PROBE_NODES, taken["card"],
                                 ref_edges=1), folder, "probe")
    time, signals = measure.read_wrdata(folder / "waves.txt", columns=len(PROBE_NODES))
    level = corner.vdd / 2
    dco = measure.crossings(time, signals[1], level, "rise")
    dco = dco[(dco >= edge / 2) & (dco <= edge)]
    if dco.size < 10:
        raise LoopError(f"the IP probe shows {dco.size} DCO edges in the second half before its reference edge")
    reference = measure.crossings(time, signals[0], level, "rise")
    if reference.size != 1:
        raise LoopError(f"the IP probe shows {reference.size} reference edges, expected 1")
    return measure.mean_frequency(dco), float(reference[0] - edge), cpu


def model_step_run(corner, blocks, folder, taken, probe_hz, step_s=LOCK_STEP_S):
    """The step run on the model: every block behavioural, the DCO fitted to run at the IP
    probe's frequency at the lock code, the divider started in the middle of its cycle, and the
    reference's first edge step_s before the divider's first edge, as in the step run.

    A probe run with no reference edge gives the divider's first edge, which the logic's preset
    outputs leave unchanged until the first reference edge arrives, and checks the frequency.
    """
    presets = dict(prepare_logic(folder, "behavioural", blocks, taken["fine_lock"], 0,
                                 measured=(taken["fine_lock"], probe_hz)), mid_cycle=1)
    pad, cpu = pad_delay(corner, "behavioural", presets, folder)
    _, seconds = spice.run_ngspice(ip_deck(corner, "behavioural", presets, MODEL_PROBE_S, 1e-6, MODEL_STEP_NODES),
                             folder, "probe")
    cpu += seconds
    time, signals = measure.read_wrdata(folder / "waves.txt", columns=len(MODEL_STEP_NODES))
    dco = measure.crossings(time, signals[13], corner.vdd / 2, "rise")
    frequency = measure.mean_frequency(dco[dco >= MODEL_PROBE_S / 4])
    if abs(frequency / probe_hz - 1) > MODEL_FREQUENCY_TOLERANCE:
        raise LoopError(f"the model's DCO runs {frequency / 1e6:.3f} MHz against the IP's {probe_hz / 1e6:.3f} MHz")

    # the logic must see the reference's edge before any divider edge after its reset
    edges = measure.crossings(time, signals[1], corner.vdd / 2, "rise")
    if edges.size == 0 or edges[0] < GOOD_RISE_S + step_s + pad + 0.5e-9:
        raise LoopError("the model's divider gives no first edge that leaves room for the reference")
    _, seconds = spice.run_ngspice(ip_deck(corner, "behavioural", presets, step_stop(edges[0] - step_s),
                                     edges[0] - step_s - pad, MODEL_STEP_NODES), folder, "loop")
    figures = model_step_analysis(folder, corner.vdd, step_s)
    figures.update({"cpu_min": (cpu + seconds) / 60, "probe_mhz": frequency / 1e6})
    return figures


def restarted_probe(corner, blocks, folder, taken):
    """The IP's operating point from the snapshot, then the probe from it. Returns the probe's
    figures and the snapshot with the card of every IP node, which the step and lor runs take."""
    card, cpu = ip_operating_point(corner, blocks, folder / "operating_point", taken)
    restarted = dict(taken, card=card, operating_point_cpu_s=cpu)
    return ip_probe(corner, blocks, folder / "probe", restarted), restarted


def model_and_lor_runs(corner, blocks, folder, probing):
    """The model's step run at the IP probe's frequency, then the loss-of-reference run."""
    (probe_hz, pad, _), taken = probing.result()
    blocks = dict(blocks, pad_delay_s=pad)
    try:
        model_figures = model_step_run(corner, blocks, folder / "model", taken, probe_hz)
        model_failure = None
    except (spice.SpiceError, measure.MeasureError) as error:
        model_figures, model_failure = None, error
    lor_figures = lor_run(corner, blocks, folder / "lor", taken)
    return model_figures, model_failure, lor_figures


def probed_step_run(corner, blocks, folder, probing):
    (probe_hz, pad, _), taken = probing.result()
    return step_run(corner, dict(blocks, pad_delay_s=pad), folder, taken, probe_hz)


def long_run(corner, blocks, folder):
    taken = lock_snapshot(corner, blocks, folder, -FINE_OFFSET, LONG_STEP_S)
    cpu = transistor_run(corner, blocks, folder, taken, -FINE_OFFSET, LONG_STEP_S, GEAR_CYCLES, LONG_STOP_US)
    figures = settling_analysis(folder, corner.vdd)
    figures.update({"snapshot_cpu_min": taken["cpu_s"] / 60, "cpu_min": cpu / 60})
    return figures


def lor_run(corner, blocks, folder, taken):
    """Every block on transistors, restarted in lock from the snapshot with no phase step, and
    the reference stopped low after LOR_EDGES edges."""
    presets = prepare_logic(folder, "transistors", blocks, taken["fine_lock"], 0)
    ref_delay = taken["divider_after_s"] - blocks["pad_delay_s"]
    stop = ref_delay + (LOR_EDGES - 1 + LOR_PERIODS) * T_REF
    _, cpu = spice.run_ngspice(ip_deck(corner, "transistors", presets, stop, ref_delay, LOR_NODES, taken["card"],
                                 ref_edges=LOR_EDGES), folder, "loop")
    figures = lor_analysis(folder, corner.vdd)
    figures["cpu_min"] = cpu / 60
    return figures


def measured_pad_delay(corner, blocks, folder):
    """The reference pad's delay into the IP's load, from a short settling-step probe."""
    presets = prepare_logic(folder, "settling", blocks, int(blocks["fine_075"]), 0)
    return pad_delay(corner, "settling", presets, folder)


def settled_with_hold(figures):
    """A run counts for a lock figure only if it settled at least 1 us before its end."""
    return figures["settle_us"] + 1 <= figures["run_us"]


def print_run(prefix, figures, names):
    for name in names:
        print(f"{prefix}{name} = {figures[name]:.6g}")


def comparison(blocks, step_figures, model_figures, probe_hz, step_s=LOCK_STEP_S):
    """The designed response beside both runs, and the differences as shares of the step the
    loop sees.

    The divider's first cycle runs at the preset ratio, not N, so from edge 1 on the loop sees
    the step plus that cycle's excess, and every figure is divided by that larger step.
    """
    extra = (step_figures["counts"][0] - N_TARGET) / F_TARGET
    seen = step_s + extra
    kp, ki = design.register_gains(*filter_registers(blocks))
    k = design.loop_gain(blocks["kdco_mhz"] * 1e6, blocks["step_ps"] * 1e-12, F_TARGET)
    inputs = design.step_inputs(step_s, AGREEMENT_CYCLES, extra, probe_hz - F_TARGET, F_TARGET)
    designed = design.designed_response(k * kp, k * ki, inputs)
    transistors = step_figures["response_s"]
    figures = {"step_seen_ns": seen * 1e9, "offset_mhz": (probe_hz - F_TARGET) / 1e6, "designed_s": designed,
               "design_error_pct": model_error(transistors, designed, seen)}
    if model_figures is not None:
        figures["model_design_error_pct"] = model_error(model_figures["response_s"], designed, seen)
        figures["model_error_pct"] = model_error(transistors, model_figures["response_s"], seen)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("stage", choices=["loop", "long", "bringup"],
                        help="the loop bench (settling, step, model step and loss-of-reference runs), the single "
                             "long run, or one bring-up step")
    parser.add_argument("--step", choices=sorted(STEPS), default="settling",
                        help="bringup: which blocks are on transistors (the rest behavioural)")
    arguments = parser.parse_args(argv)
    try:
        corner = spice.Corner()
        folder = corner.folder
        blocks = measure_blocks(corner, folder / "blocks")
        kp_code, ki_code = filter_registers(blocks)
        print(f"blocks: DCO tuning and TDC line decks at {corner.name}, fitted laws, schematic")
        print_run("", blocks, ("range_075", "band_075", "fine_075", "f_075_ghz", "kdco_mhz", "current_ma", "vreg_075_v",
                               "coarse_code", "cal_code", "step_ps", "tdc_offset_ps"))
        print(f"kp_code = {kp_code}\nki_code = {ki_code}")
        if arguments.stage == "bringup":
            taken = None
            if STEPS[arguments.step]["bias_ldo"]:
                offset = FINE_SIGN * FINE_OFFSET if STEPS[arguments.step]["dco"] else 0
                taken = lock_snapshot(corner, blocks, folder / arguments.step, offset, LONG_STEP_S)
            figures = settling_run(corner, blocks, folder / arguments.step, taken, arguments.step)
            print(f"bring-up run, step {arguments.step}: {', '.join(b for b in BLOCKS if STEPS[arguments.step][b]) or 'no'}"
                  f" blocks on transistors, from preset codes, {corner.name}")
            print_run("", figures, ("fine_start", "hold_cycles", "settle_us", "initial_phase_error_ns",
                                    "final_frequency_ghz", "final_fine_code", "vreg_excursion_mv", "run_us", "cpu_min"))
            if settled_with_hold(figures):
                print(f"bringup_tie_pp_ps = {figures['tie_pp_ps']:.6g}")
            return 0

        if arguments.stage == "long":
            blocks["pad_delay_s"], _ = measured_pad_delay(corner, blocks, folder / "pad")
            figures = long_run(corner, blocks, folder / "long")
            print(f"long run: every block on transistors from a snapshot, fine code {FINE_OFFSET} below, "
                  f"{LONG_STEP_S * 1e9:g} ns phase error, {corner.name}")
            print_run("long_", figures, ("settle_us", "initial_phase_error_ns", "final_frequency_ghz",
                                         "final_fine_code", "vreg_excursion_mv", "run_us", "snapshot_cpu_min",
                                         "cpu_min"))
            settled = settled_with_hold(figures)
            if settled:
                print(f"long_tie_pp_ps = {figures['tie_pp_ps']:.6g}")
            else:
                print(f"loop: long run not settled {figures['settle_us']:.2f} us into {figures['run_us']:.2f} us",
                      file=sys.stderr)
            return 0 if settled else 1

        taken = lock_snapshot(corner, blocks, folder / "step", 0, LOCK_STEP_S)
        # three processes at most: the settling run, the IP's operating point, the probe and
        # then the step run, and the model and lor runs once the probe has ended
        with concurrent.futures.ThreadPoolExecutor(max_workers=4) as pool:
            settling = pool.submit(settling_run, corner, blocks, folder / "settling", taken)
            probing = pool.submit(restarted_probe, corner, blocks, folder, taken)
            stepping = pool.submit(probed_step_run, corner, blocks, folder / "step", probing)
            others = pool.submit(model_and_lor_runs, corner, blocks, folder, probing)
            concurrent.futures.wait([settling, probing, stepping, others])
    except (spice.SpiceError, design.DesignError, measure.MeasureError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1

    # a failed run leaves its own figures and those that need it unprinted, not the others
    failures = []

    def outcome(future, name):
        try:
            return future.result()
        except (spice.SpiceError, design.DesignError, measure.MeasureError) as error:
            failures.append(f"{name}: {error}")
            return None

    settle_figures = outcome(settling, "settling run")
    probed = outcome(probing, "IP probe")
    step_figures = outcome(stepping, "step run") if probed else None
    model_figures = model_failure = lor_figures = None
    if probed:
        result = outcome(others, "model and lor runs")
        if result:
            model_figures, model_failure, lor_figures = result
            if model_failure is not None:
                failures.append(f"model step run: {model_failure}")
    total = blocks["cpu_s"] / 60 + taken["cpu_s"] / 60

    if settle_figures:
        print(f"settling run: DCO and divider behavioural, fitted to the tuning law at {corner.name}, "
              f"every other block on transistors")
        print_run("settling_", settle_figures, ("fine_start", "hold_cycles", "settle_us",
                                                "initial_phase_error_ns", "final_frequency_ghz", "final_fine_code",
                                                "vreg_excursion_mv", "run_us", "cpu_min"))
        total += settle_figures["cpu_min"]
    if probed:
        (probe_hz, pad_delay_s, probe_cpu), restarted = probed
        print(f"IP probe: every block on transistors from the IP's operating point at the snapshot, no reference "
              f"edge, {corner.name}")
        print(f"probe_ghz = {probe_hz / 1e9:.6g}\nprobe_pad_delay_ps = {pad_delay_s * 1e12:.6g}\n"
              f"probe_cpu_min = {probe_cpu / 60:.6g}\n"
              f"operating_point_cpu_min = {restarted['operating_point_cpu_s'] / 60:.6g}")
        total += (probe_cpu + restarted["operating_point_cpu_s"]) / 60
    print(f"snapshot_ghz = {taken['frequency_hz'] / 1e9:.6g}\nsnapshot_vreg_v = {taken['vreg_v']:.6g}\n"
          f"fine_lock = {taken['fine_lock']}\nsnapshot_tries = {taken['tries']}\n"
          f"snapshot_cpu_min = {taken['cpu_s'] / 60:.6g}")
    if step_figures:
        print(f"step run: every block on transistors, from a snapshot in lock, "
              f"{LOCK_STEP_S * 1e9:g} ns phase step, {corner.name}")
        print_run("step_", step_figures, ("initial_phase_error_ns", "vreg_excursion_mv", "analog_power_mw",
                                          "departure_mhz", "cpu_min"))
        for name in sorted(key for key in step_figures if key.endswith("_span_mv")):
            print(f"step_{name} = {step_figures[name]:.6g}")
        try:
            print(power.power_lines(step_figures["analog_power_mw"]))
        except power.PowerError as error:
            failures.append(f"power: {error}")
        print("step run, cycle by cycle: count, ratio given, phase error (ps), fine code in the next cycle")
        for cycle in range(STEP_CYCLES):
            print(f"  {cycle} {step_figures['counts'][cycle]} {step_figures['given'][cycle]} "
                  f"{step_figures['errors_ps'][cycle]:.0f} {step_figures['codes'][cycle + 1]}")
        print(f"count_errors = {step_figures['count_errors']}")
        print(f"correction_sign_errors = {step_figures['correction_sign_errors']}")
        total += step_figures["cpu_min"]
    if lor_figures:
        print(f"loss-of-reference run: every block on transistors from the same snapshot, reference stopped "
              f"after {LOR_EDGES} edges, {corner.name}")
        print_run("lor_", lor_figures, ("flag_periods", "code_change_lsb", "last_edge_us", "cpu_min"))
        total += lor_figures["cpu_min"]
    if model_figures:
        print(f"model step run: every block behavioural, fitted at {corner.name}, DCO at the IP probe's "
              f"frequency, {LOCK_STEP_S * 1e9:g} ns phase step")
        print_run("model_step_", model_figures, ("initial_phase_error_ns", "first_count", "probe_mhz", "cpu_min"))
        total += model_figures["cpu_min"]

    if step_figures:
        try:
            compared = comparison(blocks, step_figures, model_figures, probe_hz)
        except (spice.SpiceError, design.DesignError) as error:
            failures.append(f"comparison: {error}")
            compared = None
        if compared:
            print(f"designed response: registers kp {kp_code} and ki {ki_code}, DCO gain {blocks['kdco_mhz']:.4g} "
                  f"MHz, TDC step {blocks['step_ps']:.4g} ps, {design.LOOP_DELAY_CYCLES} cycles of latency, the "
                  f"IP's {compared['offset_mhz']:+.3f} MHz offset, step seen {compared['step_seen_ns']:.4g} ns")
            print(f"design_error_pct = {compared['design_error_pct']:.6g}")
            if model_figures:
                print(f"model_design_error_pct = {compared['model_design_error_pct']:.6g}")
                print(f"model_error_pct = {compared['model_error_pct']:.6g}")
            print(f"phase error over {AGREEMENT_CYCLES} reference cycles (ps): transistors, model, designed, "
                  f"every tenth cycle")
            modelled = model_figures["response_s"] if model_figures else np.full(AGREEMENT_CYCLES + 1, np.nan)
            for cycle in range(0, AGREEMENT_CYCLES + 1, 10):
                print(f"  {cycle} {step_figures['response_s'][cycle] * 1e12:.0f} {modelled[cycle] * 1e12:.0f} "
                      f"{compared['designed_s'][cycle] * 1e12:.0f}")
            np.savetxt(folder / "responses.txt", np.column_stack([step_figures["response_s"], modelled,
                                                                  compared["designed_s"]]),
                       header="phase error (s) at each reference edge: transistors model designed")

    print(f"blocks_cpu_min = {blocks['cpu_s'] / 60:.6g}")
    print(f"cpu_min = {total:.6g}")
    for failure in failures:
        print(f"loop: {failure}", file=sys.stderr)

    if settle_figures is None:
        return 1
    if abs(settle_figures["initial_phase_error_ns"]) < 1:
        print("loop: the settling run started with less than 1 ns of phase error", file=sys.stderr)
        return 1

    # The lock figure is the last microsecond only where the run settled a whole microsecond
    # before its end. Otherwise it is the time error over the whole run from the start of
    # acquisition, which holds the pull-in, so the lock rows fail on a measured figure while the
    # step and lor figures still count.
    if settled_with_hold(settle_figures):
        print(f"tie_pp_ps = {settle_figures['tie_pp_ps']:.6g}")
    else:
        print(f"settling run not settled {settle_figures['settle_us']:.2f} us into {settle_figures['run_us']:.2f} us: "
              f"tie_pp_ps over the whole run from the start of acquisition")
        print(f"tie_pp_ps = {settle_figures['acquired_tie_pp_ps']:.6g}")
        print(f"loop: settling run not settled {settle_figures['settle_us']:.2f} us into "
              f"{settle_figures['run_us']:.2f} us", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
