"""Behavioural loop model of caddis-clock, fitted to this corner's blocks and run from cold."""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from caddis import design, loop, measure

ROOT = Path(__file__).resolve().parent.parent

F_REF = 100e6
T_REF = 1 / F_REF
DEFAULT_N = 7.5

# DCO tuning deck
EN_PULSE_S = 1e-9
EN_LOW_S = 0.5e-9
FIRST_SEGMENT_S = 90e-9
FIRST_WINDOW_S = 20e-9
CODE_SEGMENT_S = 25e-9
RANGE_SEGMENT_S = 50e-9
WINDOW_S = 15e-9
TONE_S = 1e-6
TONE_HZ = 1e6
TONE_VPP = 0.05
SUPPLY_STEP_V = 0.06
SUPPLY_RUN_S = 50e-9
EDGE_S = 100e-12
FIT_LIMIT_PCT = 1.5

# TDC line deck
TDC_PERIOD_S = 20e-9
TDC_HIGH_S = 12e-9
TDC_CODE_CHANGE_S = 17e-9
TDC_CODES = (16, 48)
TDC_FIRST_TAP = 2
TDC_LAST_TAP = 27
# normal-mode windows for the line's offset, a third of a step apart
TDC_OFFSET_ERRORS_S = (1.0e-9, 1.067e-9, 1.133e-9)
TDC_WORD_AFTER_S = 8e-9

# timing deck
CLOCK_HZ = 0.75e9
PFD_LEAD_S = 0.5e-9
# the PFD's stop and the front end's delayed reference come 4.3 and 5.1 ns after the edge at ss
PFD_LIMIT_S = 8e-9

# bias and regulator start, as the sequencer orders them
BIAS_CYCLES = 130
FAST_START_CYCLES = 100
REGULATOR_CYCLES = 260
ENABLE_S = 10e-9
SETTLE_FRACTION = 0.01

# model run
GOOD_LOW_S = 10e-9
GOOD_RISE_S = 100e-9
REF_DELAY_S = 1e-9
LOCK_LIMIT_S = 20e-6
LOCK_MARGIN_S = 2e-6
HOLD_AFTER_LOCK_S = 1e-6
OUTAGE_PERIODS = 100
RELOCK_LIMIT_S = 10e-6
RELOCK_MARGIN_S = 1e-6
RELOCK_HOLD_S = 1e-6
LOCK_CHECK_S = 100e-9
MODEL_STEP_S = 1 / (50 * 0.8e9)
GEAR_CYCLES = 200
Q_DELAY = 2
# lock_detect's window at reset, in TDC steps, and the cycles over which the phase error is
# averaged to take out the modulator's pattern
LOCK_WINDOW_LSB = 2
WINDOW_AVERAGE_CYCLES = 8

# signals of the logic by their names in the model deck
DECK_NAMES = {"div_clk": "div", "bypass": "d_bypass", "clk": "d_ref", "rst_n": "d_rst_n"}
DECK_PATTERNS = ((r"dco_range(\d)", "range{}"), (r"tdc_coarse(\d)", "coarse{}"), (r"pvt_cap(\d)", "pvt{}"))
KNOWN_INPUTS = {"div", "d_bypass", "d_ref", "d_rst_n", "sign"} | {f"q{bit}" for bit in range(28)}
KNOWN_OUTPUTS = ({f"range{bit}" for bit in range(3)} | {f"coarse{bit}" for bit in range(2)}
                 | {f"ratio{bit}" for bit in range(4)} | {f"fine{bit}" for bit in range(8)}
                 | {f"band{bit}" for bit in range(4)} | {f"pvt{bit}" for bit in range(6)}
                 | {"comp", "phase", "en_bias", "en_ldo", "fast_start", "en_dco", "lock", "lol", "lor", "cal_fail",
                    "sel", "force_ref"})
RECORDED = ["d_ref", "d_rst_n", "div", "lock", "lol", "lor", "cal_fail", "comp", "en_dco", "sel"] \
    + [f"{prefix}{bit}" for prefix, width in (("fine", 8), ("band", 4), ("pvt", 6), ("range", 3), ("coarse", 2))
       for bit in range(width - 1, -1, -1)]
BUSES = {"fine": 8, "band": 4, "pvt": 6, "range": 3, "coarse": 2}


class ModelError(RuntimeError):
    pass


# Small pieces of SPICE

def subckt_ports(text, name):
    """The ports of `.subckt name`, continuation lines joined; parameters are left out."""
    for statement in loop.statements(text):
        fields = statement.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == name:
            return [field for field in fields[2:] if "=" not in field]
    raise ModelError(f"no subcircuit {name}")


def bit_levels(value, width):
    """Bits of a code, least significant first."""
    if not 0 <= value < 1 << width:
        raise ModelError(f"code {value} does not fit {width} bits")
    return [(value >> bit) & 1 for bit in range(width)]


def driven(name, node, source):
    """A logic-side source and the buffer that drives the pin, as the IP's logic would."""
    return f"v{name} {name}_source 0 {source}\nx{name} {name}_source {node} vdd 0 logic_drv"


def deck_head(corner, title):
    return f"{title}, corner {corner.name}\n.include {corner.header}\n{corner.cell_includes()}\n" \
           f".include {ROOT / 'netlist' / 'drivers.spice'}\n"


# DCO tuning

def tuning_runs(has_range):
    """(range, band, fine) settings of the tuning decks, one list for each run; the first
    setting is the reference point. A range step disturbs the sink's bias for some tens of
    nanoseconds, and a step down by several codes for longer, so the ranges above the
    reference follow it one code at a time, and those below run up from 0 in a run of their
    own."""
    base_range = 3 if has_range else 0
    first = [(base_range, 8, 128)]
    first += [(base_range, band, 128) for band in (0, 15)]
    first += [(base_range, 8, fine) for fine in (0, 255)]
    # each fine bit alone, for the bank's own bit weights (bit 7 is the reference point)
    first += [(base_range, 8, 1 << bit) for bit in range(7)]
    if not has_range:
        return [first]
    first += [(range_code, 8, 128) for range_code in range(base_range + 1, 8)]
    return [first, [(range_code, 8, 128) for range_code in range(base_range)]]


def tuning_settings(has_range):
    """Every setting of the tuning decks, the reference point first."""
    return [setting for run in tuning_runs(has_range) for setting in run]


def tuning_schedule(settings, tone):
    """Ends of the segments, one for each setting, then, where asked, the reference setting
    again and a supply tone on it."""
    ends = [FIRST_SEGMENT_S]
    for previous, setting in zip(settings, settings[1:]):
        ends.append(ends[-1] + (CODE_SEGMENT_S if setting[0] == previous[0] else RANGE_SEGMENT_S))
    if tone:
        for length in (2 * RANGE_SEGMENT_S, TONE_S):
            ends.append(ends[-1] + length)
    return ends


def segment_windows(settings, tone):
    """Measuring window at the end of each segment of tuning_schedule."""
    return [FIRST_WINDOW_S] + [WINDOW_S] * (len(settings) - 1) + [WINDOW_S, TONE_S] * tone


def dco_deck(corner, ports, settings, tone, output="tuning", supply_run=True):
    """The DCO with its regulator, bias and loads, stepped through the settings in one run,
    written to OUTPUT.txt. A second run from its own operating point, at the supply raised by
    SUPPLY_STEP_V, repeats the start of the first segment for the vreg sensitivity (supply.txt)."""
    has_range = "range0" in ports
    ends = tuning_schedule(settings, tone)
    # segment k holds settings[k]; a tone runs on the reference setting
    plan = list(settings) + [settings[0]] * (2 * tone)
    boundaries = ends[:-1]
    lines = [deck_head(corner, "caddis-clock model fit, DCO tuning")]
    lines.append("vsupply vdd_source 0 {vdd}")
    lines.append("vstep vdd_stepped vdd_source 0")
    if tone:
        tone_from, tone_to = ends[-2], ends[-1]
        lines.append(f"btone vdd vdd_stepped v='time > {tone_from:.6e} && time < {tone_to:.6e} ? "
                     f"{TONE_VPP / 2} * sin({2 * math.pi * TONE_HZ:.6e} * (time - {tone_from:.6e})) : 0'")
    else:
        lines.append("vtone vdd vdd_stepped 0")
    lines.append(driven("bias_en", "bias_en", "{vdd}"))
    lines.append(driven("fast_start", "fast_start", "0"))
    lines.append(bias_instance(corner, "ibias_dco", "ibias_tdc"))
    lines.append(ldo_instance(corner, "bias_en"))
    lines.append(loop.tdc_bias_load("ibias_tdc", "0"))
    lines.append("vreg_meter vreg vreg_dco 0")
    # The ring is on at the operating point, so the regulator starts loaded. A short low pulse
    # on en then starts it from a known state rather than from its metastable point.
    lines.append(driven("en", "en", f"pwl(0 {{vdd}} {EN_PULSE_S:.6e} {{vdd}} {EN_PULSE_S + EDGE_S:.6e} 0 "
                                    f"{EN_PULSE_S + EN_LOW_S:.6e} 0 {EN_PULSE_S + EN_LOW_S + EDGE_S:.6e} {{vdd}})"))
    codes = {}
    for index, (name, width) in enumerate((("range", 3), ("band", 4), ("fine", 8))):
        for bit in range(width):
            codes[f"{name}{bit}"] = [bit_levels(setting[index], width)[bit] for setting in plan]
    nodes = {"vreg": "vreg_dco", "vdd": "vdd", "vss": "0", "en": "en", "fast_start": "fast_start", "ibias": "ibias_dco",
             "out": "out"}
    for pin, levels in codes.items():
        if pin.startswith("range") and not has_range:
            continue
        lines.append(driven(pin, pin, pwl_vdd(levels, boundaries)))
        nodes[pin] = pin
    missing = [port for port in ports if port not in nodes]
    if missing:
        raise ModelError(f"the dco has ports the model does not know: {' '.join(missing)}")
    lines.append("xdco " + " ".join(nodes[port] for port in ports) + " dco")
    lines.append(dco_loads(corner))
    supply = ""
    if supply_run:
        supply = f"alter vstep dc={SUPPLY_STEP_V}\ntran 20p {SUPPLY_RUN_S:.6e}\n" \
                 "wrdata supply.txt v(out) v(vreg_dco) i(vreg_meter) v(vdd)"
    lines.append(f"""
.options method=trap
.tran 20p {ends[-1]:.6e}
.control
save v(out) v(vreg_dco) i(vreg_meter) v(vdd)
run
wrdata {output}.txt v(out) v(vreg_dco) i(vreg_meter) v(vdd)
{supply}
rusage all
.endc
.end
""")
    return "\n".join(lines), ends


def bias_instance(corner, dco_node, tdc_node):
    return instance("xbias", "bias", cell_ports(corner, "bias"),
                    {"vdd": "vdd", "vss": "0", "en": "bias_en", "ibias_ldo": "ibias_ldo", "ibias_dco": dco_node,
                     "ibias_tdc": tdc_node})


def ldo_instance(corner, enable):
    return instance("xldo", "ldo", cell_ports(corner, "ldo"),
                    {"vdd": "vdd", "vss": "0", "en": enable, "fast_start": "fast_start", "ibias": "ibias_ldo",
                     "vreg": "vreg"})


def pfd_instance(corner, name, ref, div, up, dn):
    return instance(name, "pfd", cell_ports(corner, "pfd"),
                    {"vdd": "vdd", "vss": "0", "ref": ref, "div": div, "up": up, "dn": dn})


def pwl_vdd(levels, boundaries):
    points = [f"0 {{vdd * {levels[0]}}}"]
    for instant, before, after in zip(boundaries, levels, levels[1:]):
        if after != before:
            points.append(f"{instant:.6e} {{vdd * {before}}} {instant + EDGE_S:.6e} {{vdd * {after}}}")
    return "pwl(" + " ".join(points) + ")"


def cell_ports(corner, cell):
    """A cell's ports, from signoff's netlist where it holds the cell, else from make's."""
    text = corner.netlist.read_text()
    if not re.search(rf"^\.subckt\s+{cell}\s", text, re.M | re.I):
        path = ROOT / "build" / "schematic" / f"{cell}.spice"
        if not path.is_file():
            raise ModelError(f"{path}: not found; run make {path.relative_to(ROOT)}")
        text = path.read_text()
    return subckt_ports(text, cell)


def instance(name, cell, ports, nodes, others=None):
    """An instance line with each port on its node; ports not named go to `others`, or fail."""
    missing = [port for port in ports if port not in nodes and others is None]
    if missing:
        raise ModelError(f"the {cell} has ports the model does not know: {' '.join(missing)}")
    return f"{name} " + " ".join(nodes.get(port, others) for port in ports) + f" {cell}"


def dco_loads(corner):
    """The first divider cell and the switch, with about 60 um of wire. The switch's control
    inputs are held low."""
    switch = instance("xswitch", "clk_switch", cell_ports(corner, "clk_switch"),
                      {"vdd": "vdd", "vss": "0", "dco": "out", "out": "switch_out"}, "controls")
    cell = instance("xdivider", "div23_cell", cell_ports(corner, "div23_cell"),
                    {"vdd": "vdd", "vss": "0", "clk_in": "out", "mod_in": "controls", "ratio_bit": "controls",
                     "clk_out": "divider_clk", "mod_out": "divider_mod"})
    return f"""xcontrols_low 0 controls vdd 0 logic_drv
{cell}
xdivider_clk_load divider_clk 0 logic_load
xdivider_mod_load divider_mod 0 logic_load
{switch}
xswitch_load switch_out 0 logic_load
cwire out 0 10f"""


def segment_figures(time, out, vreg, current, ends, window, level):
    """Frequency, mean vreg and mean current over the last `window` of each segment (one
    window for all, or one for each)."""
    edges = measure.crossings(time, out, level, "rise")
    windows = np.broadcast_to(np.asarray(window, dtype=float), (len(ends),))
    figures = []
    for end, window in zip(ends, windows):
        inside = edges[(edges >= end - window) & (edges <= end)]
        if inside.size < 5:
            raise ModelError(f"{inside.size} DCO edges in the window before {end:.4g} s, expected at least 5")
        span = (time >= inside[0]) & (time <= inside[-1])
        figures.append({"frequency_hz": measure.mean_frequency(inside),
                        "vreg_v": float(np.mean(vreg[span])), "current_a": float(np.mean(current[span]))})
    return figures


def tone_amplitude(time, value, start, stop, frequency):
    """Amplitude of the tone at `frequency` in the samples between start and stop, with a
    quadratic drift fitted beside it."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 20 or frequency * (stop - start) < 1:
        raise ModelError("need at least one tone cycle and 20 samples for a tone amplitude")
    span = time[inside] - start
    phase = 2 * np.pi * frequency * span
    design = np.column_stack([np.ones(span.size), span, span * span, np.sin(phase), np.cos(phase)])
    coefficients, *_ = np.linalg.lstsq(design, value[inside], rcond=None)
    return float(np.hypot(coefficients[3], coefficients[4]))


def tone_figures(time, out, vreg, supply, start, stop, level, frequency=TONE_HZ):
    """The regulator's rejection and the DCO's frequency change for a supply tone."""
    supply_amplitude = tone_amplitude(time, supply, start, stop, frequency)
    vreg_amplitude = tone_amplitude(time, vreg, start, stop, frequency)
    if supply_amplitude <= 0 or vreg_amplitude <= 0:
        raise ModelError("no tone on the supply or on vreg")
    edges = measure.crossings(time, out, level, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 20:
        raise ModelError(f"{edges.size} DCO edges during the supply tone")
    middles = (edges[1:] + edges[:-1]) / 2
    return {"passing": vreg_amplitude / supply_amplitude,
            "psrr_db": float(20 * np.log10(supply_amplitude / vreg_amplitude)),
            "supply_hz_per_v": tone_amplitude(middles, 1 / np.diff(edges), start, stop, frequency) / supply_amplitude}


def vreg_sensitivity(nominal, raised):
    """Frequency change per volt of vreg between two segments at the same codes. vreg follows
    the supply, so this carries the supply's own effect on ibias too."""
    if abs(raised["vreg_v"] - nominal["vreg_v"]) < 5e-3:
        raise ModelError("the supply step did not move vreg")
    return (raised["frequency_hz"] - nominal["frequency_hz"]) / (raised["vreg_v"] - nominal["vreg_v"])


def vreg_corrected(segment, k_vreg, vreg_ref):
    return segment["frequency_hz"] - k_vreg * (segment["vreg_v"] - vreg_ref)


def fine_bits(fine):
    fine = np.asarray(fine, dtype=int)
    return np.stack([(fine >> bit) & 1 for bit in range(8)], axis=-1)


def fit_tuning(points, range_ref):
    """Fit f = factor[range] / (t_zero + t_band band + sum of weight[b] for the fine bits set).

    points are (range, band, fine, frequency). The period law is fitted on the points at
    range_ref, where the factor is 1, and each other range's factor is the mean ratio of its
    points to the law. A range with no point keeps a factor of 1. Each fine bit keeps its own
    weight, so a bank whose bits are out of order gives a law that is not monotonic, as the
    circuit is. t_fine is the mean weight of one code. Returns the law and its largest error
    in percent.
    """
    points = np.asarray(points, dtype=float)
    if points.ndim != 2 or points.shape[1] != 4:
        raise ModelError("tuning points must be (range, band, fine, frequency)")
    if np.any(points[:, 3] <= 0):
        raise ModelError("a tuning point has no positive frequency")
    base = points[points[:, 0] == range_ref]
    design = np.column_stack([np.ones(len(base)), base[:, 1], fine_bits(base[:, 2])])
    if len(base) < 10 or np.linalg.matrix_rank(design) < 10:
        raise ModelError("need ten independent band and fine-bit points at the reference range")
    solution, *_ = np.linalg.lstsq(design, 1 / base[:, 3], rcond=None)
    t_zero, t_band, weights = solution[0], solution[1], [float(weight) for weight in solution[2:]]
    law = {"t_zero": float(t_zero), "t_band": float(t_band), "fine_weights": weights,
           "t_fine": sum(weights) / 255, "range_factors": [1.0] * 8, "range_ref": range_ref}
    factors = [1.0] * 8
    for range_code in range(8):
        others = points[(points[:, 0] == range_code) & (points[:, 0] != range_ref)]
        if len(others):
            # the law's factors are still 1 here, so it gives one over the period
            factors[range_code] = float(np.mean([point[3] / tuned_frequency(law, range_code, *point[1:3])
                                                 for point in others]))
    law["range_factors"] = factors
    predicted = np.array([tuned_frequency(law, *point[:3]) for point in points])
    law["error_pct"] = float(np.max(np.abs(predicted / points[:, 3] - 1)) * 100)
    return law


def check_linear(law):
    """The behavioural DCO is linear in band and fine code, so a law that misses a measured
    point by FIT_LIMIT_PCT (about half a band step) would give a loop that is not the circuit's."""
    if not law["error_pct"] <= FIT_LIMIT_PCT:
        raise ModelError(f"the tuning law misses a measured point by {law['error_pct']:.2f}%, more than "
                         f"{FIT_LIMIT_PCT}%: the DCO is not linear in its codes")
    return law


def tuned_frequency(law, range_code, band, fine):
    """The law's frequency at a setting. A law with bit weights takes the fine code's bits."""
    if "fine_weights" in law:
        bits = fine_bits(int(round(fine)))
        period = law["t_zero"] + law["t_band"] * band + float(np.dot(law["fine_weights"], bits))
    else:
        period = law["t_zero"] + law["t_band"] * band + law["t_fine"] * fine
    if period <= 0:
        raise ModelError(f"the tuning law gives no period at band {band}, fine {fine}")
    return law["range_factors"][int(range_code)] / period


def fine_gain(law, range_code, band, fine):
    """Frequency change for one fine code, from the law's mean weight of a code."""
    frequency = tuned_frequency(law, range_code, band, fine)
    return -frequency * frequency * law["t_fine"] / law["range_factors"][int(range_code)]


def nearest_setting(law, target_hz, ranges):
    """The range and band whose mid fine code runs nearest the target."""
    best = None
    for range_code in ranges:
        for band in range(16):
            distance = abs(tuned_frequency(law, range_code, band, 128) - target_hz)
            if best is None or distance < best[0]:
                best = (distance, range_code, band)
    return best[1], best[2]


# TDC line

def tdc_deck(corner, ports, windows, errors=()):
    """The TDC in compensation mode with phase low and a 12 ns reference high phase, so each start
    edge runs the whole line. Each window holds its own PVT_CAP (and coarse) code. Then, for each
    of `errors`, a window in normal mode at the first window's codes with the divider's edge that
    much behind the reference's, whose word is written to words.txt."""
    # The codes change once the line has reset, 5 ns after the reference falls. At ss and PVT_CAP 48
    # the last tap rises about 10.2 ns after the start and falls 2.5 ns after the reference.
    comp_windows = len(windows)
    windows = list(windows) + [windows[0]] * len(errors)
    boundaries = [1e-9 + TDC_PERIOD_S * index + TDC_CODE_CHANGE_S for index in range(len(windows) - 1)]
    lines = [deck_head(corner, "caddis-clock model fit, TDC line"), f".include {ROOT / 'netlist' / 'tdc.spice'}"]
    lines.append("vsupply vdd 0 {vdd}")
    lines.append(driven("bias_en", "bias_en", "{vdd}"))
    lines.append(bias_instance(corner, "ibias_dco", "ibias_tdc"))
    period = TDC_PERIOD_S
    lines.append(driven("ref", "ref", f"pulse(0 {{vdd}} 1n 40p 40p {TDC_HIGH_S - 40e-12:.6e} {period:.6e})"))
    delays = [0.0] * comp_windows + list(errors)
    points = ["0 0"]
    for index, delay in enumerate(delays):
        rise = 1e-9 + period * index + delay
        fall = 1e-9 + period * index + TDC_HIGH_S
        points.append(f"{rise:.6e} 0 {rise + 40e-12:.6e} {{vdd}} {fall:.6e} {{vdd}} {fall + 40e-12:.6e} 0")
    lines.append(driven("div", "div", "pwl(" + " ".join(points) + ")"))
    lines.append(pfd_instance(corner, "xpfd", "ref", "div", "up", "dn"))
    lines.append(driven("comp", "comp", pwl_vdd([1] * comp_windows + [0] * len(errors), boundaries)))
    lines.append(driven("phase", "phase", "0"))
    nodes = {"vdd": "vdd", "vss": "0", "ibias": "ibias_tdc", "up": "up", "dn": "dn", "ref": "ref", "comp": "comp",
             "phase": "phase", "sign": "sign"}
    for bit in range(28):
        nodes[f"q{bit}"] = f"q{bit}"
        lines.append(f"xload{bit} q{bit} 0 logic_load")
    for bit in range(6):
        lines.append(driven(f"pvt_cap{bit}", f"pvt_cap{bit}",
                            pwl_vdd([bit_levels(code, 6)[bit] for code, _ in windows], boundaries)))
        nodes[f"pvt_cap{bit}"] = f"pvt_cap{bit}"
    if "tdc_coarse0" in ports:
        for bit in range(2):
            lines.append(driven(f"tdc_coarse{bit}", f"tdc_coarse{bit}",
                                pwl_vdd([bit_levels(coarse, 2)[bit] for _, coarse in windows], boundaries)))
            nodes[f"tdc_coarse{bit}"] = f"tdc_coarse{bit}"
    missing = [port for port in ports if port not in nodes]
    if missing:
        raise ModelError(f"the tdc has ports the model does not know: {' '.join(missing)}")
    lines.append("xtdc " + " ".join(nodes[port] for port in ports) + " tdc")
    first, last = f"v(xtdc.xline.tap{TDC_FIRST_TAP})", f"v(xtdc.xline.tap{TDC_LAST_TAP})"
    words = " ".join(f"v(q{bit})" for bit in range(28))
    lines.append(f"""
.options method=trap
.tran 20p {period * len(windows):.6e} 0 50p
.control
save {first} {last} {words}
run
wrdata line.txt {first} {last}
wrdata words.txt {words}
rusage all
.endc
.end
""")
    starts = [1e-9 + period * index for index in range(len(windows))]
    return "\n".join(lines), starts


def tdc_windows(has_coarse):
    """(PVT_CAP, coarse) per window: codes across the bank, then every coarse code at 32."""
    if not has_coarse:
        return [(code, 0) for code in TDC_CODES]
    return [(code, 1) for code in TDC_CODES] + [(32, coarse) for coarse in (0, 2, 3)]


def line_steps(time, first_tap, last_tap, starts, span, level, taps=TDC_LAST_TAP - TDC_FIRST_TAP):
    """Mean cell delay from the first rise of each tap after each start, within `span`."""
    first = measure.crossings(time, first_tap, level, "rise")
    last = measure.crossings(time, last_tap, level, "rise")
    steps = []
    for start in starts:
        early = first[(first > start) & (first < start + span)]
        late = last[(last > start) & (last < start + span)]
        if early.size == 0 or late.size == 0 or late[0] <= early[0]:
            raise ModelError(f"the start edge at {start:.4g} s did not run the line")
        steps.append((late[0] - early[0]) / taps)
    return steps


def word_counts(time, words, instants, level):
    """Taps set in the line's word at each instant."""
    return [int(sum(np.interp(instant, time, word) > level for word in words)) for instant in instants]


def fit_offset(errors, counts, steps):
    """The line's offset o in count = (|error| - o) / step, from words at known errors.

    Each word gives o within one step, error - (count + 1) step < o <= error - count step, so
    we take the middle of each and average them. A count at either end of the line is an error.
    """
    if not errors or len(errors) != len(counts) or len(counts) != len(steps):
        raise ModelError("one count and one step for each error of the offset windows")
    if any(count <= 0 or count >= 28 for count in counts):
        raise ModelError(f"an offset window's word sits at an end of the line: {list(counts)}")
    return float(np.mean([error - (count + 0.5) * step for error, count, step in zip(errors, counts, steps)]))


def fit_tdc(windows, steps):
    """step = (step_zero + step_code x PVT_CAP) x the coarse factor, factors relative to the
    coarse code of the code windows."""
    windows = list(windows)
    if len(windows) != len(steps):
        raise ModelError("one step for each TDC window")
    reference = windows[0][1]
    codes = np.array([code for code, coarse in windows if coarse == reference], dtype=float)
    values = np.array([step for (code, coarse), step in zip(windows, steps) if coarse == reference])
    if codes.size < 2 or np.ptp(codes) == 0:
        raise ModelError("need two PVT_CAP codes for the TDC law")
    step_code, step_zero = np.polyfit(codes, values, 1)
    if step_code <= 0:
        raise ModelError(f"the TDC step falls with PVT_CAP ({step_code * 1e12:.3g} ps a code)")
    factors = {coarse: 1.0 for coarse in range(4)}
    for (code, coarse), step in zip(windows, steps):
        if coarse != reference:
            factors[coarse] = step / (step_zero + step_code * code)
    predicted = (step_zero + step_code * codes)
    return {"step_zero": float(step_zero), "step_code": float(step_code), "coarse_factors": factors,
            "coarse_ref": reference, "error_pct": float(np.max(np.abs(predicted / values - 1)) * 100)}


# Divider and PFD timing

def timing_deck(corner):
    """The divider chain at ratio 8 from a 0.75 GHz clock, the PFD with the reference 0.5 ns
    ahead of its divider input, loaded by the TDC's front end, and a second front end in
    compensation mode."""
    period = 1 / CLOCK_HZ
    lines = [deck_head(corner, "caddis-clock model fit, divider and PFD timing"),
             f".include {ROOT / 'netlist' / 'divider.spice'}", "vsupply vdd 0 {vdd}"]
    lines.append(driven("clock", "clock", f"pulse(0 {{vdd}} 1n 30p 30p {period / 2 - 30e-12:.6e} {period:.6e})"))
    for bit, level in zip(range(3, -1, -1), (1, 0, 0, 0)):
        lines.append(driven(f"ratio{bit}", f"ratio{bit}", "{vdd}" if level else "0"))
    divider_ports = subckt_ports((ROOT / "netlist" / "divider.spice").read_text(), "divider")
    lines.append(instance("xdivider", "divider", divider_ports,
                          {"vdd": "vdd", "vss": "0", "clk_in": "clock", "ratio3": "ratio3", "ratio2": "ratio2",
                           "ratio1": "ratio1", "ratio0": "ratio0", "out": "div"}))
    lines.append(driven("quiet", "quiet", "0"))
    lines.append(pfd_instance(corner, "xdivider_load", "quiet", "div", "load_up", "load_dn"))
    lines.append(driven("ref", "ref", f"pulse(0 {{vdd}} 2n 40p 40p {T_REF / 2 - 40e-12:.6e} {T_REF:.6e})"))
    lines.append(driven("late", "late", f"pulse(0 {{vdd}} {2e-9 + PFD_LEAD_S:.6e} 40p 40p "
                                        f"{T_REF / 2 - 40e-12:.6e} {T_REF:.6e})"))
    lines.append(pfd_instance(corner, "xpfd", "ref", "late", "up", "dn"))
    lines.append(driven("comp", "comp", "0"))
    lines.append(instance("xfront", "tdc_front", cell_ports(corner, "tdc_front"),
                          {"vdd": "vdd", "vss": "0", "up": "up", "dn": "dn", "ref": "ref", "comp": "comp",
                           "phase": "comp", "start": "start", "stop": "stop", "sign": "sign"}))
    for node in ("start", "stop", "sign"):
        lines.append(f"x{node}_load {node} 0 logic_load")
    # a second front end in compensation mode shows its own early and late copies of the reference
    lines.append(driven("comp_on", "comp_on", "{vdd}"))
    lines.append(instance("xfront_comp", "tdc_front", cell_ports(corner, "tdc_front"),
                          {"vdd": "vdd", "vss": "0", "up": "quiet", "dn": "quiet", "ref": "ref", "comp": "comp_on",
                           "phase": "quiet", "start": "comp_start", "stop": "comp_stop", "sign": "comp_sign"}))
    for node in ("comp_start", "comp_stop", "comp_sign"):
        lines.append(f"x{node}_load {node} 0 logic_load")
    probes = "v(clock) v(div) v(ref) v(late) v(up) v(dn) v(xfront_comp.ref_early) v(xfront_comp.ref_late)"
    lines.append(f"""
.options method=trap
.tran 10p 26n
.control
save {probes}
run
wrdata timing.txt {probes}
rusage all
.endc
.end
""")
    return "\n".join(lines)


def delays_after(causes, effects, limit):
    """For each effect, the time since the latest cause before it, where that is under limit."""
    causes = np.asarray(causes, dtype=float)
    delays = []
    for effect in effects:
        before = causes[causes < effect]
        if before.size and effect - before[-1] < limit:
            delays.append(effect - before[-1])
    if not delays:
        raise ModelError("no effect edge follows a cause edge within the limit")
    return float(np.mean(delays))


def timing_figures(time, signals, level):
    clock, div, ref, late, up, dn, early_copy, late_copy = signals
    clock_edges = measure.crossings(time, clock, level, "rise")
    div_edges = measure.crossings(time, div, level, "rise")
    if div_edges.size < 2:
        raise ModelError(f"the divider gave {div_edges.size} edges")
    up_rise = measure.crossings(time, up, level, "rise")
    dn_rise = measure.crossings(time, dn, level, "rise")
    dn_fall = measure.crossings(time, dn, level, "fall")
    ref_rise = measure.crossings(time, ref, level, "rise")
    return {
        "divider_delay_s": delays_after(clock_edges, div_edges[1:], 1 / CLOCK_HZ),
        "pfd_delay_s": delays_after(ref_rise, up_rise, PFD_LIMIT_S),
        "pfd_dn_delay_s": delays_after(measure.crossings(time, late, level, "rise"), dn_rise, PFD_LIMIT_S),
        "pfd_reset_s": delays_after(dn_rise, dn_fall, 2e-9),
        "front_early_s": delays_after(ref_rise, measure.crossings(time, early_copy, level, "rise"), 1e-9),
        "front_late_s": delays_after(ref_rise, measure.crossings(time, late_copy, level, "rise"), PFD_LIMIT_S),
    }


# Bias and regulator start

def start_deck(corner, ports):
    bias_on = ENABLE_S
    ldo_on = bias_on + BIAS_CYCLES * T_REF
    fast_off = ldo_on + FAST_START_CYCLES * T_REF
    stop = ldo_on + REGULATOR_CYCLES * T_REF
    lines = [deck_head(corner, "caddis-clock model fit, bias and regulator start"), "vsupply vdd 0 {vdd}"]
    lines.append(driven("bias_en", "bias_en", f"pwl(0 0 {bias_on:.6e} 0 {bias_on + EDGE_S:.6e} {{vdd}})"))
    lines.append(driven("ldo_en", "ldo_en", f"pwl(0 0 {ldo_on:.6e} 0 {ldo_on + EDGE_S:.6e} {{vdd}})"))
    lines.append(driven("fast_start", "fast_start", f"pwl(0 0 {ldo_on:.6e} 0 {ldo_on + EDGE_S:.6e} {{vdd}} "
                                                    f"{fast_off:.6e} {{vdd}} {fast_off + EDGE_S:.6e} 0)"))
    lines.append(bias_instance(corner, "ibias_dco_pin", "ibias_tdc_pin"))
    lines.append("vdco_meter ibias_dco_pin ibias_dco 0")
    lines.append("vtdc_meter ibias_tdc_pin ibias_tdc 0")
    lines.append(ldo_instance(corner, "ldo_en"))
    lines.append(loop.tdc_bias_load("ibias_tdc", "0"))
    # the DCO stays off, as it is until the regulator's wait ends
    nodes = {"vreg": "vreg", "vdd": "vdd", "vss": "0", "en": "low", "fast_start": "fast_start", "ibias": "ibias_dco",
             "out": "out"}
    for port in ports:
        if re.fullmatch(r"(range|band|fine)\d", port):
            nodes[port] = "low"
    lines.append(driven("low", "low", "0"))
    lines.append(instance("xdco", "dco", ports, nodes))
    lines.append(dco_loads(corner))
    probes = "v(vreg) i(vdco_meter) i(vtdc_meter)"
    # Gear, because at 1 ns steps the trapezoidal rule rings on the DCO's filtered bias input by
    # 9% from one point to the next, and the current never reads as settled.
    lines.append(f"""
.options method=gear
.tran 1n {stop:.6e}
.control
save {probes}
run
wrdata start.txt {probes}
rusage all
.endc
.end
""")
    return "\n".join(lines), bias_on, ldo_on, stop


def settle_after(time, value, start, fraction, final_span):
    """Time from `start` until the value stays within `fraction` of its mean over the last
    final_span of the record."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 4 or time.size != value.size:
        raise ModelError("need matching samples for a settling time")
    final = value[time >= time[-1] - final_span].mean()
    if final == 0:
        raise ModelError("the settled value is zero")
    outside = np.nonzero((time >= start) & (np.abs(value / final - 1) > fraction))[0]
    if outside.size == 0:
        raise ModelError("the value never left its settled band after the start")
    last = outside[-1]
    if last >= time.size - 1 or time[last + 1] >= time[-1] - final_span:
        raise ModelError("the value did not settle before the end of the record")
    return float(time[last + 1] - start)


def latest_settle(time, signals, start, fraction, final_span):
    """The slowest of several signals to settle after `start`."""
    if not signals:
        raise ModelError("no signal to settle")
    return max(settle_after(time, value, start, fraction, final_span) for value in signals)


# The measurements

def measure_blocks(corner, folder, tone, timing_and_start=True):
    """The fitted tuning and TDC laws, and unless left out, the divider and PFD timing and the
    bias and regulator start."""
    dco_ports = cell_ports(corner, "dco")
    tdc_ports = subckt_ports((ROOT / "netlist" / "tdc.spice").read_text(), "tdc")
    has_range = "range0" in dco_ports
    cpu = 0.0
    level = corner.vdd / 2

    runs = tuning_runs(has_range)
    settings, segments, rejection = [], [], {}
    for index, run in enumerate(runs):
        name = "tuning" if index == 0 else f"tuning{index}"
        with_tone = tone and index == 0
        deck, ends = dco_deck(corner, dco_ports, run, with_tone, name, supply_run=index == 0)
        _, seconds = loop.run_ngspice(deck, folder / "tuning", name)
        cpu += seconds
        time, (out, vreg, current, supply) = measure.read_wrdata(folder / "tuning" / f"{name}.txt", columns=4)
        found = segment_figures(time, out, vreg, current, ends, segment_windows(run, with_tone), level)
        if with_tone:
            rejection = tone_figures(time, out, vreg, supply, ends[-2], ends[-1], level)
        settings += run
        segments += found[:len(run)]
        if index == 0:
            # the same early window as the raised-supply run, whose start is alike
            nominal = segment_figures(time, out, vreg, current, [SUPPLY_RUN_S], FIRST_WINDOW_S, level)[0]
    time, (out, vreg, current, supply) = measure.read_wrdata(folder / "tuning" / "supply.txt", columns=4)
    if time[-1] < SUPPLY_RUN_S * 0.99:
        raise ModelError(f"the raised-supply run ended at {time[-1]:.4g} s")
    raised = segment_figures(time, out, vreg, current, [SUPPLY_RUN_S], FIRST_WINDOW_S, level)[0]
    k_vreg = vreg_sensitivity(nominal, raised)
    before = segments[0]
    # Each range draws its own current, so vreg moves a little from segment to segment. Each
    # point is moved to the vreg of the reference point by the measured sensitivity.
    points = [setting + (vreg_corrected(segment, k_vreg, before["vreg_v"]),)
              for setting, segment in zip(settings, segments)]
    law = check_linear(fit_tuning(points, settings[0][0]))
    law["k_vreg"] = k_vreg
    law["vreg_ref"] = before["vreg_v"]
    law["i_per_hz"] = before["current_a"] / before["frequency_hz"]
    law["points"] = points
    law.update(rejection)

    windows = tdc_windows("tdc_coarse0" in tdc_ports)
    deck, starts = tdc_deck(corner, tdc_ports, windows, TDC_OFFSET_ERRORS_S)
    _, seconds = loop.run_ngspice(deck, folder / "line", "line")
    cpu += seconds
    time, (first, last) = measure.read_wrdata(folder / "line" / "line.txt", columns=2)
    steps = line_steps(time, first, last, starts[:len(windows)], TDC_CODE_CHANGE_S, level)
    tdc = fit_tdc(windows, steps)
    tdc["steps"] = list(zip(windows, steps))
    time, words = measure.read_wrdata(folder / "line" / "words.txt", columns=28)
    counts = word_counts(time, words, [start + TDC_WORD_AFTER_S for start in starts[len(windows):]], level)
    code, coarse = windows[0]
    step = (tdc["step_zero"] + tdc["step_code"] * code) * tdc["coarse_factors"][coarse]
    tdc["offset_s"] = fit_offset(TDC_OFFSET_ERRORS_S, counts, [step] * len(counts))
    tdc["offset_counts"] = counts

    if not timing_and_start:
        return {"law": law, "tdc": tdc, "has_range": has_range, "has_coarse": "tdc_coarse0" in tdc_ports, "cpu_s": cpu}

    _, seconds = loop.run_ngspice(timing_deck(corner), folder / "timing", "timing")
    cpu += seconds
    time, signals = measure.read_wrdata(folder / "timing" / "timing.txt", columns=8)
    timing = timing_figures(time, signals, level)

    deck, bias_on, ldo_on, stop = start_deck(corner, dco_ports)
    _, seconds = loop.run_ngspice(deck, folder / "start", "start")
    cpu += seconds
    time, (vreg, dco_bias, tdc_bias) = measure.read_wrdata(folder / "start" / "start.txt", columns=3)
    # the bias currents step again when the regulator starts, so they are judged to the end
    bias_settle = latest_settle(time, (dco_bias, tdc_bias), bias_on, SETTLE_FRACTION, 200e-9)
    regulator_settle = settle_after(time, vreg, ldo_on, SETTLE_FRACTION, 200e-9)
    start = {"bias_settle_s": bias_settle, "regulator_settle_s": regulator_settle,
             "vreg_idle_v": float(vreg[time >= stop - 200e-9].mean())}
    return {"law": law, "tdc": tdc, "timing": timing, "start": start, "has_range": has_range,
            "has_coarse": "tdc_coarse0" in tdc_ports, "cpu_s": cpu}


# The model deck

def deck_name(name):
    for pattern, form in DECK_PATTERNS:
        match = re.fullmatch(pattern, name)
        if match:
            return form.format(match.group(1))
    return DECK_NAMES.get(name, name)


def expand(first, last):
    """q27, q0 -> q27 q26 ... q0; a single name stands alone."""
    if last is None:
        return [first]
    head, tail = re.fullmatch(r"(.*?)(\d+)", first), re.fullmatch(r"(.*?)(\d+)", last)
    if head is None or tail is None or head.group(1) != tail.group(1):
        raise ModelError(f"cannot expand {first} to {last}")
    start, stop = int(head.group(2)), int(tail.group(2))
    step = -1 if stop < start else 1
    return [f"{head.group(1)}{index}" for index in range(start, stop + step, step)]


def logic_pins(text):
    """The d_cosim pin order from the header of rtl/sim/caddis_cosim.sv, as deck names.

    The header lists `inputs, N pins` and `outputs, N pins`, each followed by lines of a pin
    number (or a range `A to B`) and the signal (or `first to last`). Every pin must be listed
    once, in order, and known to the model.
    """
    pins = {}
    section = None
    for line in text.splitlines():
        if not line.startswith("//"):
            if pins:
                break
            continue
        heading = re.match(r"//\s+(inputs|outputs), (\d+) pins", line)
        if heading:
            section = heading.group(1)
            pins[section] = (int(heading.group(2)), [])
            continue
        entry = re.match(r"//\s+(\d+)(?:\s+to\s+(\d+))?\s+([A-Za-z_]\w*)(?:\s+to\s+([A-Za-z_]\w*))?", line)
        if section and entry:
            first_pin = int(entry.group(1))
            last_pin = int(entry.group(2) or entry.group(1))
            names = expand(entry.group(3), entry.group(4))
            listed = pins[section][1]
            if first_pin != len(listed) or last_pin - first_pin + 1 != len(names):
                raise ModelError(f"pin map line out of order or miscounted: {line.strip()}")
            listed.extend(deck_name(name) for name in names)
    for section, known in (("inputs", KNOWN_INPUTS), ("outputs", KNOWN_OUTPUTS)):
        if section not in pins:
            raise ModelError(f"the wrapper lists no {section}")
        count, listed = pins[section]
        if len(listed) != count:
            raise ModelError(f"the wrapper lists {len(listed)} {section} of {count}")
        unknown = [name for name in listed if name not in known]
        if unknown or len(set(listed)) != len(listed):
            raise ModelError(f"the wrapper's {section} hold unknown or repeated signals: {' '.join(unknown)}")
    return pins["inputs"][1], pins["outputs"][1]


def build_logic(folder, parameters, rtl):
    """Verilate the wrapper and the logic with the parameters that the wrapper declares."""
    wrapper = rtl / "sim" / "caddis_cosim.sv"
    declared = set(re.findall(r"parameter\s+int\s+(\w+)", wrapper.read_text()))
    sources = [wrapper.resolve()] + sorted(path.resolve() for path in rtl.glob("*.sv"))
    options = [f"-G{key}={value}" for key, value in parameters.items() if key in declared]
    return loop.vlnggen(folder, "caddis_logic.so",
                        options + ["--top-module", "caddis_cosim"] + [str(source) for source in sources])


def trimmed_step(tdc, code, coarse):
    return (tdc["step_zero"] + tdc["step_code"] * code) * tdc["coarse_factors"][coarse]


def logic_parameters(blocks, n_target, range_code, band, held=None):
    """The logic's parameters, with the search started from range_code and band. The gains and
    kc are set for that range and band and the trim that tdc_cal is predicted to hold, or for
    held, the (range, band, PVT_CAP, coarse) that a run read back."""
    law = blocks["law"]
    f_target = n_target * F_REF
    coarse, code, step, _ = design.tdc_trim(blocks["tdc"])
    gain_range, gain_band = range_code, band
    if held is not None:
        gain_range, gain_band, code, coarse = held
        step = trimmed_step(blocks["tdc"], code, coarse)
    kdco = fine_gain(law, gain_range, gain_band, 128)
    kp, ki = design.loop_gains(kdco, step, f_target)
    kp_code, ki_code = design.gain_registers(kp, ki)
    # band search counts divider edges at ratio 8 over 64 reference cycles, 12.5 MHz a count
    count_hz = 8 * F_REF / 64
    kdco_search = fine_gain(law, range_code, band, 128)
    return {"N_WORD": design.n_word(n_target), "KP": kp_code, "KI": ki_code,
            "KC": design.cancellation_register(step, n_target), "Q_DELAY": Q_DELAY, "GEAR_CYCLES": GEAR_CYCLES,
            "HOLD_CYCLES": 0, "PRESET": 0, "BAND_OVR": band, "FINE_OVR": 128, "PVT_OVR": 32, "OUT_INVERT": 0,
            "OUT_INVERT_EXT": 0, "FINE_PER_COUNT": round(count_hz / kdco_search)}


def fine_weight_parameters(law):
    """The fine bits' period weights as dco_phase's parameters t_fine0 to t_fine7."""
    weights = law.get("fine_weights") or [law["t_fine"] * (1 << bit) for bit in range(8)]
    return " ".join(f"t_fine{bit}={weight:.6e}" for bit, weight in enumerate(weights))


def vector(names):
    return "[" + " ".join(names) + "]"


def model_deck(corner, blocks, n_target, lor, pins):
    law, tdc, timing, start = blocks["law"], blocks["tdc"], blocks["timing"], blocks["start"]
    factors = tdc["coarse_factors"]
    lock_limit = GOOD_RISE_S + LOCK_LIMIT_S + LOCK_MARGIN_S
    whole_run = lock_limit + HOLD_AFTER_LOCK_S + OUTAGE_PERIODS * T_REF + RELOCK_LIMIT_S + RELOCK_MARGIN_S
    inputs, outputs = pins
    probes = " ".join(name for name in RECORDED if name in outputs or name in ("d_ref", "d_rst_n", "div"))
    undriven = "\n".join(f"alow_{name} {name} model_low" for name in
                         [f"range{bit}" for bit in range(3)] + [f"coarse{bit}" for bit in range(2)]
                         if name not in outputs)
    if lor:
        after_lock = f"""
  * stop the reference in its low phase, a known edge before, and return it the same way
  let cut = {REF_DELAY_S:.6e} + (floor((locked + {HOLD_AFTER_LOCK_S - REF_DELAY_S:.6e}) / {T_REF:.6e}) + 0.6) * {T_REF:.6e}
  let back = cut + {OUTAGE_PERIODS * T_REF:.6e}
  let finish = back + {RELOCK_LIMIT_S + RELOCK_MARGIN_S:.6e}
  echo reference_cut_s = $&cut
  echo reference_back_s = $&back
  delete all
  stop when time > $&cut
  resume
  alter vgate dc=0
  delete all
  stop when time > $&back
  resume
  alter vgate dc={corner.vdd}
  * Run on for a while once lock returns, rather than to the end of the relock limit. lock
  * can pulse for up to a reference period as the reference returns, so a lock counts only
  * once it has lasted {LOCK_CHECK_S * 1e9:g} ns.
  let hold = finish
  let searching = 1
  while searching > 0
    let searching = 0
    delete all
    stop when v(lock_level) > 0.5
    stop when time > $&finish
    resume
    let last = length(time) - 1
    let check = time[last] + {LOCK_CHECK_S:.6e}
    if check < finish
      delete all
      stop when time > $&check
      resume
      let last = length(time) - 1
      let level = v(lock_level)
      if level[last] > 0.5
        let hold = time[last] + {RELOCK_HOLD_S:.6e}
      else
        let searching = 1
      end
    end
  end
  if hold > finish
    let hold = finish
  end
  delete all
  stop when time > $&hold
  resume"""
    else:
        after_lock = ""
    return f"""caddis-clock loop model, corner {corner.name}, N {n_target}
.param vdd={corner.vdd}
.temp {corner.temp}
.include {ROOT / 'model' / 'loop_model.spice'}

vsupply vdd 0 {{vdd}}

* supply_good pulses high first, because the logic's wrapper passes its outputs only after a
* falling reset, and then rises at {GOOD_RISE_S * 1e9:g} ns
vgood good_source 0 pwl(0 {{vdd}} {GOOD_LOW_S:.6e} {{vdd}} {GOOD_LOW_S + EDGE_S:.6e} 0
+ {GOOD_RISE_S:.6e} 0 {GOOD_RISE_S + EDGE_S:.6e} {{vdd}})
vref ref_source 0 pulse(0 {{vdd}} {REF_DELAY_S:.6e} 50p 50p {T_REF / 2 - 50e-12:.6e} {T_REF:.6e})
vgate gate_source 0 {{vdd}}
vbypass bypass_source 0 0
ain [ref_source gate_source good_source bypass_source] [ref_free gate d_rst_n d_bypass] model_in
aref [ref_free gate] d_ref model_and

alogic {vector(inputs)}
+ {vector(outputs)} logic_model

* range and coarse trims that the logic does not drive stay at 0
{undriven}

xbias 0 en_bias bias bias_model tau={start['bias_settle_s'] / math.log(1 / SETTLE_FRACTION):.6e}
xldo vdd 0 en_ldo bias vreg ldo_model tau={start['regulator_settle_s'] / math.log(1 / SETTLE_FRACTION):.6e}
+ vreg_dc={law['vreg_ref']:.6g} vdd_dc={corner.vdd} passing={law.get('passing', 0):.6g}
xdco vreg 0 bias en_dco range2 range1 range0 band3 band2 band1 band0
+ fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 dco_out dco_model
xdivider 0 dco_out ratio3 ratio2 ratio1 ratio0 div divider_model delay={timing['divider_delay_s']:.6e}
xpfd d_ref div up dn pfd_model delay={timing['pfd_delay_s']:.6e} reset={timing['pfd_reset_s']:.6e}
xtdc 0 bias up dn d_ref comp phase pvt5 pvt4 pvt3 pvt2 pvt1 pvt0 coarse1 coarse0
+ {' '.join(f'q{bit}' for bit in range(27, -1, -1))} sign tdc_model
+ step_zero={tdc['step_zero']:.6e} step_code={tdc['step_code']:.6e} coarse0_factor={factors[0]:.6g}
+ coarse1_factor={factors[1]:.6g} coarse2_factor={factors[2]:.6g} coarse3_factor={factors[3]:.6g}
+ early={timing['front_early_s']:.6e} late={timing['front_late_s']:.6e} offset={tdc['offset_s']:.6e}
alock [lock] [lock_level] model_out

* ngspice drops the first parameter of an OSDI model card written as name(param, so keep the space
.model dco_ring_fit dco_phase (t_base={law['t_zero']:.6e} t_band={law['t_band']:.6e}
+ {fine_weight_parameters(law)}
+ {' '.join(f'range_factor{code}={factor:.6g}' for code, factor in enumerate(law['range_factors']))}
+ k_vreg={law['k_vreg']:.6g} vreg_ref={law['vreg_ref']:.6g}
+ i_per_hz={law['i_per_hz']:.6e} f_edge={n_target * F_REF:.6g} vdd={corner.vdd})
.model logic_model d_cosim(simulation="./caddis_logic.so" delay=300p)
.model model_in adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1p fall_delay=1p)
.model model_and d_and(rise_delay=1p fall_delay=1p)
.model model_low d_pulldown
.model model_out dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=100p t_fall=100p)

.options method=trap reltol=2e-3 abstol=1e-9 vntol=1e-4
.control
pre_osdi dco_phase.osdi
set num_threads=1
save v(vreg) v(lock_level)
stop when v(lock_level) > 0.5
stop when time > {lock_limit:.6e}
tran {MODEL_STEP_S:.4g} {whole_run:.6e}
let last = length(time) - 1
let now = time[last]
let level = v(lock_level)
if level[last] > 0.5
  let locked = now
  echo lock_seen_s = $&locked{after_lock}
else
  echo no lock by $&now
end
eprvcd {probes} > events.vcd
rusage all
.endc
.end
"""


def read_vcd(path):
    """Event history of each signal in an ngspice eprvcd file: name -> (times, levels).

    Values under $dumpvars hold from time 0. Unknown levels (x, z) read as -1. A missing file
    or a file with no signals is an error.
    """
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no event file")
    scale = None
    codes = {}
    history = {}
    now = None
    in_header = True
    units = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
    tokens = path.read_text().split()
    index = 0
    while index < len(tokens):
        token = tokens[index]
        if in_header:
            if token == "$timescale":
                text = ""
                index += 1
                while tokens[index] != "$end":
                    text += tokens[index]
                    index += 1
                match = re.fullmatch(r"(\d+)(s|ms|us|ns|ps|fs)", text)
                if match is None:
                    raise ModelError(f"{path}: timescale {text!r} not understood")
                scale = int(match.group(1)) * units[match.group(2)]
            elif token == "$var":
                # $var wire 1 CODE NAME $end
                code, name = tokens[index + 3], tokens[index + 4]
                codes[code] = name
                history[name] = ([], [])
                index += 5
            elif token == "$enddefinitions":
                in_header = False
                index += 1
            index += 1
            continue
        if token.startswith("#"):
            now = int(token[1:]) * scale
        elif token == "$dumpvars":
            now = 0.0 if now is None else now
        elif token == "$end":
            pass
        elif token[0] in "01xXzZ" and token[1:] in codes:
            if now is None:
                raise ModelError(f"{path}: a value before any time")
            times, levels = history[codes[token[1:]]]
            times.append(now)
            levels.append(int(token[0]) if token[0] in "01" else -1)
        elif token[0] in "bBrR":
            raise ModelError(f"{path}: vector values are not expected ({token})")
        else:
            raise ModelError(f"{path}: unexpected token {token!r}")
        index += 1
    if scale is None or not history:
        raise ModelError(f"{path}: no timescale or no signals")
    return {name: (np.array(times), np.array(levels)) for name, (times, levels) in history.items()}


def level_at(events, name, instant):
    times, levels = signal(events, name)
    before = np.nonzero(times <= instant)[0]
    return int(levels[before[-1]]) if before.size else -1


def signal(events, name):
    if name not in events:
        raise ModelError(f"the model run recorded no signal {name}")
    return events[name]


def rises(events, name):
    times, levels = signal(events, name)
    previous = np.concatenate([[0], levels[:-1]])
    return times[(levels == 1) & (previous != 1)]


def bus_history(events, prefix, width):
    """(change times, codes) of a bus from its bit signals, least significant bit prefix0.
    A code with an unknown bit is -1."""
    names = [f"{prefix}{bit}" for bit in range(width)]
    instants = np.unique(np.concatenate([signal(events, name)[0] for name in names]))
    codes = []
    for instant in instants:
        bits = [level_at(events, name, instant) for name in names]
        codes.append(-1 if min(bits) < 0 else sum(bit << index for index, bit in enumerate(bits)))
    return instants, np.array(codes)


def lock_time(events, good_rise):
    """Time from supply_good's rise to the first rise of lock."""
    locks = rises(events, "lock")
    locks = locks[locks > good_rise]
    if locks.size == 0:
        raise ModelError("lock never rose")
    return float(locks[0] - good_rise)


def code_span(events, prefix, start, span):
    """Lowest and highest code of a bus from start to start + span."""
    instants, codes = bus_history(events, prefix, BUSES[prefix])
    before = codes[instants <= start]
    inside = codes[(instants > start) & (instants <= start + span)]
    seen = np.concatenate([before[-1:], inside])
    if seen.size == 0 or np.any(seen < 0):
        raise ModelError(f"no known {prefix} code from {start * 1e6:.3f} us on")
    return int(seen.min()), int(seen.max())


def held_setting(events, good_rise):
    """Range, band, PVT_CAP and coarse codes held when lock first rises."""
    locked = good_rise + lock_time(events, good_rise)
    held = []
    for prefix in ("range", "band", "pvt", "coarse"):
        if f"{prefix}0" not in events:
            held.append(0)
            continue
        instants, codes = bus_history(events, prefix, BUSES[prefix])
        before = codes[instants <= locked]
        if before.size == 0 or before[-1] < 0:
            raise ModelError(f"no known {prefix} code at lock")
        held.append(int(before[-1]))
    return tuple(held)


def window_time(events, good_rise, step_s, window_lsb=LOCK_WINDOW_LSB, average=WINDOW_AVERAGE_CYCLES):
    """Time from the start of acquisition to the phase error entering the lock window for good.

    Band search holds the fine code, so acquisition starts at the first fine code change after
    supply_good. The phase error at each reference edge is the nearest divider edge's lead or
    lag, averaged over `average` cycles to take out most of the modulator's pattern, and the
    window is lock_detect's, window_lsb TDC steps. The error must stay inside it from that edge
    until lock rises. lock itself comes later, because lock_detect only starts counting once
    the gear has dropped.
    """
    locked = good_rise + lock_time(events, good_rise)
    instants, codes = bus_history(events, "fine", BUSES["fine"])
    moves = instants[(instants > good_rise) & (instants < locked)]
    if moves.size == 0:
        raise ModelError("the fine code did not move between supply_good and lock")
    start = moves[0]
    references = rises(events, "d_ref")
    references = references[(references >= start) & (references <= locked)]
    dividers = rises(events, "div")
    if references.size < average + 1 or dividers.size == 0:
        raise ModelError("too few reference or divider edges between acquisition and lock")
    nearest = np.clip(np.searchsorted(dividers, references), 1, dividers.size - 1)
    before, after = dividers[nearest - 1], dividers[nearest]
    errors = np.where(references - before < after - references, before, after) - references
    means = np.convolve(errors, np.ones(average) / average, mode="valid")
    outside = np.nonzero(np.abs(means) > window_lsb * step_s)[0]
    entered_index = 0 if outside.size == 0 else outside[-1] + 1
    if entered_index >= means.size:
        raise ModelError("the phase error was outside the lock window when lock rose")
    # the mean over cycles i to i + average - 1 is placed at its last cycle
    entered = references[entered_index + average - 1]
    return float(entered - start), float(start - good_rise)


def outage_figures(events, cut, back, end, buses=BUSES):
    """Loss-of-reference figures around an outage from `cut` to `back`.

    lor_flag_periods: reference periods from the last reference edge to the rise of lor.
    lor_code_change_lsb: largest change of any trim or tuning code, in its own LSB, between half
    a period after the last reference edge (the logic's own update on that edge comes 300 ps
    after it) and the return. relock_us: the return to the start of a lock that lasts to the
    end of the run, and lock must have fallen at some time in between.
    """
    edges = rises(events, "d_ref")
    edges = edges[edges <= cut]
    if edges.size == 0:
        raise ModelError("no reference edge before the cut")
    last = edges[-1]
    flags = rises(events, "lor")
    flags = flags[(flags > last) & (flags < back)]
    if flags.size == 0:
        raise ModelError("lor did not rise while the reference was away")
    change = 0
    for prefix, width in buses.items():
        if f"{prefix}0" not in events:
            continue
        instants, codes = bus_history(events, prefix, width)
        settled = last + T_REF / 2
        held = codes[instants <= settled]
        if held.size == 0 or held[-1] < 0:
            raise ModelError(f"{prefix} has no known code after the last reference edge")
        inside = codes[(instants > settled) & (instants <= back)]
        if np.any(inside < 0):
            raise ModelError(f"{prefix} went unknown while the reference was away")
        if inside.size:
            change = max(change, int(np.max(np.abs(inside - held[-1]))))
    times, levels = signal(events, "lock")
    falls = times[(levels != 1) & (times > last)]
    if falls.size == 0:
        raise ModelError("lock never fell after the reference stopped")
    final = levels[-1] == 1
    if not final:
        raise ModelError("lock was not held at the end of the run")
    last_rise = rises(events, "lock")
    last_rise = last_rise[last_rise > falls[0]]
    if last_rise.size == 0:
        raise ModelError("lock did not return")
    relock = max(last_rise[-1], back) - back
    return {"lor_flag_periods": float((flags[0] - last) / T_REF), "lor_code_change_lsb": float(change),
            "relock_us": float(relock * 1e6), "run_after_return_us": float((end - back) * 1e6)}


def calibration_figures(events, good_rise):
    """The held PVT_CAP code and the time from supply_good to the end of compensation mode."""
    times, levels = signal(events, "comp")
    ends = times[(levels == 0) & (times > good_rise)]
    starts = rises(events, "comp")
    starts = starts[starts > good_rise]
    if starts.size == 0 or ends[ends > starts[0]].size == 0:
        raise ModelError("the TDC compensation did not run and end")
    done = ends[ends > starts[0]][0]
    instants, codes = bus_history(events, "pvt", 6)
    code = codes[instants <= done][-1]
    return {"cal_done_us": float((done - good_rise) * 1e6), "cal_code": int(code),
            "cal_fail": level_at(events, "cal_fail", times[-1])}


def run_model(corner, blocks, folder, n_target, lor, rtl=ROOT / "rtl", held=None):
    pins = logic_pins((rtl / "sim" / "caddis_cosim.sv").read_text())
    law = blocks["law"]
    # the search starts from the range and band predicted for the target
    if blocks["has_range"]:
        range_code, band, _ = loop.logic_setting(law, n_target * F_REF)
    else:
        range_code, band = nearest_setting(law, n_target * F_REF, [law["range_ref"]])
    parameters = logic_parameters(blocks, n_target, range_code, band, held)
    parameters["RANGE_OVR"] = range_code
    folder.mkdir(parents=True, exist_ok=True)
    build_logic(folder, parameters, rtl)
    osdi = folder / "dco_phase.osdi"
    result = subprocess.run(["openvaf", str(ROOT / "model" / "dco_phase.va"), "-o", str(osdi)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not osdi.is_file():
        raise ModelError("openvaf failed on model/dco_phase.va:\n" + result.stdout + result.stderr)
    log, cpu = loop.run_ngspice(model_deck(corner, blocks, n_target, lor, pins), folder, "model")
    events = read_vcd(folder / "events.vcd")
    coarse, code, _, _ = design.tdc_trim(blocks["tdc"])
    figures = {"cpu_s": cpu, "band_override": band, "range_override": range_code, "kp_code": parameters["KP"],
               "ki_code": parameters["KI"], "kc_code": parameters["KC"],
               "gains_at": held or (range_code, band, code, coarse)}
    printed = loop.parse_figures(log)
    end = max(times[-1] for times, _ in events.values() if times.size)
    figures["run_us"] = float(end * 1e6)
    return figures, events, printed


def plot_cold_start(folder, path):
    """Trim and tuning codes and the status flags against time from supply_good, from the
    events.vcd of a model run."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    events = read_vcd(Path(folder) / "events.vcd")
    end = max(times[-1] for times, _ in events.values() if times.size)
    panels = ((("pvt", 6, "PVT_CAP"), ("coarse", 2, "coarse")), (("band", 4, "band"), ("range", 3, "range")),
              (("fine", 8, "fine code"),), (("lock", 1, "lock"), ("lor", 1, "lor"), ("cal_fail", 1, "cal_fail")))
    figure, axes = plt.subplots(len(panels), 1, sharex=True, figsize=(7, 7))
    for axis, panel in zip(axes, panels):
        for prefix, width, label in panel:
            if width == 1:
                if prefix not in events:
                    continue
                instants, codes = signal(events, prefix)
            elif all(f"{prefix}{bit}" in events for bit in range(width)):
                instants, codes = bus_history(events, prefix, width)
            else:
                continue
            instants = np.append(instants, end)
            codes = np.append(codes, codes[-1])
            axis.step((instants - GOOD_RISE_S) * 1e6, codes, where="post", label=label)
        if axis.get_lines():
            axis.legend(loc="upper left", fontsize="small")
    axes[-1].set_xlabel("time from supply_good (us)")
    figure.suptitle(f"model bench run {Path(folder).resolve().parent.name}, model fitted to the schematic cells",
                    fontsize="medium")
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


# The bench

def print_fit(blocks):
    law, tdc, timing, start = blocks["law"], blocks["tdc"], blocks["timing"], blocks["start"]
    print("fitted parameters (model, from this corner's transistor decks)")
    for setting, segment in zip(law["points"], range(len(law["points"]))):
        print(f"  DCO range {setting[0]} band {setting[1]} fine {setting[2]}: {setting[3] / 1e9:.5f} GHz")
    for (code, coarse), step in tdc["steps"]:
        print(f"  TDC PVT_CAP {code} coarse {coarse}: {step * 1e12:.2f} ps")
    values = {
        "fit_dco_t_zero_ps": law["t_zero"] * 1e12, "fit_dco_t_band_ps": law["t_band"] * 1e12,
        "fit_dco_t_fine_fs": law["t_fine"] * 1e15,
        **{f"fit_dco_fine_bit{bit}_fs": weight * 1e15 for bit, weight in enumerate(law.get("fine_weights", []))},
        "fit_dco_error_pct": law["error_pct"], "fit_dco_vreg_mhz_per_v": law["k_vreg"] / 1e6,
        "fit_dco_vreg_v": law["vreg_ref"], "fit_dco_current_ma_per_ghz": law["i_per_hz"] * 1e12,
        "fit_tdc_step_zero_ps": tdc["step_zero"] * 1e12, "fit_tdc_step_code_ps": tdc["step_code"] * 1e12,
        "fit_tdc_error_pct": tdc["error_pct"], "fit_tdc_offset_ps": tdc["offset_s"] * 1e12,
        "fit_divider_delay_ps": timing["divider_delay_s"] * 1e12, "fit_pfd_delay_ps": timing["pfd_delay_s"] * 1e12,
        "fit_pfd_dn_delay_ps": timing["pfd_dn_delay_s"] * 1e12, "fit_pfd_reset_ps": timing["pfd_reset_s"] * 1e12,
        "fit_front_early_ps": timing["front_early_s"] * 1e12, "fit_front_late_ps": timing["front_late_s"] * 1e12,
        "fit_bias_settle_us": start["bias_settle_s"] * 1e6,
        "fit_regulator_settle_us": start["regulator_settle_s"] * 1e6,
    }
    if "psrr_db" in law:
        values["fit_ldo_psrr_1mhz_db"] = law["psrr_db"]
        values["fit_dco_supply_1mhz_mhz_per_v"] = law["supply_hz_per_v"] / 1e6
    for range_code, factor in enumerate(law["range_factors"]):
        if blocks["has_range"]:
            values[f"fit_dco_range{range_code}_factor"] = factor
    for coarse, factor in tdc["coarse_factors"].items():
        if blocks["has_coarse"]:
            values[f"fit_tdc_coarse{coarse}_factor"] = factor
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--plot", nargs=2, metavar=("RUN", "PNG"),
                        help="plot the cold start of a finished bench run (its run folder) and exit")
    parser.add_argument("--tone", action="store_true",
                        help="also measure the regulator's rejection and the DCO's response to a 1 MHz supply tone")
    arguments = parser.parse_args(argv)
    if arguments.plot:
        try:
            plot_cold_start(*arguments.plot)
        except ModelError as error:
            print(f"model: {error}", file=sys.stderr)
            return 1
        return 0
    try:
        corner = loop.Corner()
        n_target = float(os.environ.get("SIGNOFF_N_TARGET") or DEFAULT_N)
        if not 5.0 <= n_target <= 8.0:
            raise ModelError(f"n_target {n_target} lies outside 5.0 to 8.0")
        folder = corner.folder
        # The supply tone adds a microsecond of the DCO and regulator (about 2 CPU-minutes) and no
        # row takes its figures yet, so it runs only when asked.
        blocks = measure_blocks(corner, folder / "blocks", tone=arguments.tone)
        print_fit(blocks)
        lor = True
        figures, events, printed = run_model(corner, blocks, folder / "run", n_target, lor)
        # The gains and kc must be those of the range, band and trim that the logic holds. Where
        # the first run holds others than were predicted, the run is repeated with those.
        runs, note = 1, ", as predicted and held"
        try:
            held = held_setting(events, GOOD_RISE_S)
        except ModelError:
            held, note = figures["gains_at"], ", as predicted, with no lock to read back"
        if held != figures["gains_at"]:
            first_cpu = figures["cpu_s"]
            figures, events, printed = run_model(corner, blocks, folder / "rerun", n_target, lor, held=held)
            figures["cpu_s"] += first_cpu
            runs, note = 2, ", as a first run held them"
    except (ModelError, loop.LoopError, design.DesignError, measure.MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print(f"cold start, model at {corner.name}, N {n_target:g}, logic through d_cosim")
    print(f"  registers: kp {figures['kp_code']}, ki {figures['ki_code']}, kc {figures['kc_code']}, "
          f"range and band override registers {figures['range_override']} and {figures['band_override']}")
    print("  gains and kc set for range {}, band {}, PVT_CAP {}, coarse {}".format(*figures["gains_at"]) + note)
    print(f"model_runs = {runs}")
    end = figures["run_us"] * 1e-6
    held = {prefix: bus_history(events, prefix, width)[1][-1] for prefix, width in BUSES.items()
            if f"{prefix}0" in events}
    print("  codes at the end of the run: " + ", ".join(f"{prefix} {code}" for prefix, code in held.items())
          + f" at {end * 1e6:.2f} us")
    missing = []
    try:
        calibration = calibration_figures(events, GOOD_RISE_S)
        for name in ("cal_done_us", "cal_code", "cal_fail"):
            print(f"{name} = {calibration[name]:.6g}")
    except ModelError as error:
        missing.append(f"calibration: {error}")
    locked = "lock_seen_s" in printed
    if locked:
        try:
            print(f"lock_us = {lock_time(events, GOOD_RISE_S) * 1e6:.6g}")
            window, start = window_time(events, GOOD_RISE_S, trimmed_step(blocks["tdc"], *figures["gains_at"][2:]))
            print(f"acquire_start_us = {start * 1e6:.6g}")
            print(f"acquire_to_window_us = {window * 1e6:.6g}")
            low, high = code_span(events, "fine", GOOD_RISE_S + start, GEAR_CYCLES * T_REF)
            print(f"gear_fine_min = {low}\ngear_fine_max = {high}")
        except ModelError as error:
            missing.append(f"lock_us: {error}")
    else:
        # A run that never locks has run its whole search, so lock_us is given as that span,
        # which is less than the lock time and fails the row as a figure.
        searched = LOCK_LIMIT_S + LOCK_MARGIN_S
        print(f"lock_us = {searched * 1e6:.6g}")
        print(f"model: no lock within {searched * 1e6:.3g} us of supply_good; lock_us gives that span",
              file=sys.stderr)
    if lor and "reference_cut_s" in printed:
        try:
            outage = outage_figures(events, printed["reference_cut_s"], printed["reference_back_s"],
                                    figures["run_us"] * 1e-6)
            print("loss of reference after lock, model")
            for name in ("lor_flag_periods", "lor_code_change_lsb", "relock_us"):
                print(f"{name} = {outage[name]:.6g}")
        except ModelError as error:
            missing.append(f"loss of reference: {error}")
    elif lor and locked:
        missing.append("loss of reference: not run")
    elif lor:
        print("model: loss of reference not run, because the cold start did not lock", file=sys.stderr)
    blocks_cpu = blocks["cpu_s"] / 60
    print(f"blocks_cpu_min = {blocks_cpu:.6g}")
    print(f"model_cpu_min = {figures['cpu_s'] / 60:.6g}")
    print(f"model_run_us = {figures['run_us']:.6g}")
    # every child (ngspice, vlnggen, openvaf) and this process
    used = [resource.getrusage(who) for who in (resource.RUSAGE_CHILDREN, resource.RUSAGE_SELF)]
    print(f"cpu_min = {sum(usage.ru_utime + usage.ru_stime for usage in used) / 60:.6g}")
    for reason in missing:
        print(f"model: {reason}", file=sys.stderr)
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
