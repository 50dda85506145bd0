"""Fits of the DCO's tuning and the TDC line, the divider and PFD timing and the bias and
regulator start, from short transistor decks at the corner."""

import math
import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from caddis import design, measure, spice
from caddis.design import F_REF, T_REF

ROOT = spice.ROOT

# DCO tuning deck
EN_PULSE_S = 1e-9
EN_LOW_S = 0.5e-9
FIRST_SEGMENT_S = 90e-9
FIRST_WINDOW_S = 20e-9
# A band or fine step settles within about 5 ns and a one-code range step in some tens of ns
CODE_SEGMENT_S = 15e-9
RANGE_SEGMENT_S = 50e-9
WINDOW_S = 10e-9
RANGE_WINDOW_S = 15e-9
TONE_S = 1e-6
TONE_HZ = 1e6
TONE_VPP = 0.05
SUPPLY_STEP_V = 0.06
SUPPLY_RUN_S = 50e-9

# block decks side by side, so a fit takes about its longest deck's time
DECKS_AT_ONCE = 3

EDGE_S = 100e-12
FIT_LIMIT_PCT = 1.5

# TDC line deck
TDC_PERIOD_S = 20e-9
TDC_HIGH_S = 12e-9
TDC_CODE_CHANGE_S = 17e-9
TDC_COMP_RISE_S = 0.5e-9
TDC_CODES = (16, 48)
TDC_FIRST_TAP = 2
TDC_LAST_TAP = 27
# normal-mode windows for the line's offset, a third of a step apart
TDC_OFFSET_ERRORS_S = (1.0e-9, 1.067e-9, 1.133e-9)
TDC_WORD_AFTER_S = 8e-9
# a normal-mode window only runs a few taps, so it is shorter, with its word read in the high phase
TDC_OFFSET_PERIOD_S = 12e-9
TDC_OFFSET_HIGH_S = 9e-9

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


class FitError(RuntimeError):
    pass


def subckt_ports(text, name):
    """The ports of `.subckt name`, continuation lines joined; parameters are left out."""
    for statement in spice.statements(text):
        fields = statement.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == name:
            return [field for field in fields[2:] if "=" not in field]
    raise FitError(f"no subcircuit {name}")


def bit_levels(value, width):
    """Bits of a code, least significant first."""
    if not 0 <= value < 1 << width:
        raise FitError(f"code {value} does not fit {width} bits")
    return [(value >> bit) & 1 for bit in range(width)]


def driven(name, node, source):
    """A logic-side source and the buffer that drives the pin, as the IP's logic would."""
    return f"v{name} {name}_source 0 {source}\nx{name} {name}_source {node} vdd 0 logic_drv"


def output_stage():
    """logic_drv's output inverter alone, as subcircuit logic_out, from netlist/drivers.spice."""
    body, inside = [], False
    for statement in spice.statements((ROOT / "netlist" / "drivers.spice").read_text()):
        fields = statement.split()
        if fields[:2] == [".subckt", "logic_drv"]:
            inside = True
        elif inside and fields and fields[0].lower() == ".ends":
            break
        elif inside and fields and fields[0][0].lower() in "xc" and fields[1] == "out":
            body.append(" ".join(["in" if field == "mid" else field for field in fields]))
    if len(body) != 3 or not any(line.lower().startswith("c") for line in body):
        raise FitError("logic_drv in netlist/drivers.spice has no output inverter and wire as expected")
    return "\n".join([".subckt logic_out in out vdd vss"] + body + [".ends"])


def staged(name, node, inverted):
    """A pin held by logic_drv's output inverter, whose input is the ideal source `inverted`.

    The tuning deck drives its static and stepped pins this way: the output stage gives the pin
    the buffer's own impedance, which moved the ring by 1.2 to 1.6% against ideal sources at ff,
    and the first stage, which only shapes the edges, is left out to save its devices.
    """
    return f"v{name} {name}_source 0 {inverted}\nx{name} {name}_source {node} vdd 0 logic_out"


def deck_head(corner, title):
    return f"{title}, corner {corner.name}\n.include {corner.header}\n{corner.cell_includes()}\n" \
           f".include {ROOT / 'netlist' / 'drivers.spice'}\n"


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
    windows = [FIRST_WINDOW_S]
    for previous, setting in zip(settings, settings[1:]):
        windows.append(WINDOW_S if setting[0] == previous[0] else RANGE_WINDOW_S)
    return windows + [RANGE_WINDOW_S, TONE_S] * tone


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
    lines.append(output_stage())
    lines.append(staged("bias_en", "bias_en", "0"))
    lines.append(staged("fast_start", "fast_start", "{vdd}"))
    lines.append(bias_instance(corner, "ibias_dco", "ibias_tdc"))
    lines.append(ldo_instance(corner, "bias_en"))
    lines.append(tdc_bias_load("ibias_tdc", "0"))
    lines.append("vreg_meter vreg vreg_dco 0")
    # The ring is on at the operating point, so the regulator starts loaded. A short low pulse
    # on en then starts it from a known state rather than from its metastable point.
    lines.append(staged("en", "en", f"pwl(0 0 {EN_PULSE_S:.6e} 0 {EN_PULSE_S + EDGE_S:.6e} {{vdd}} "
                                    f"{EN_PULSE_S + EN_LOW_S:.6e} {{vdd}} {EN_PULSE_S + EN_LOW_S + EDGE_S:.6e} 0)"))
    codes = {}
    for index, (name, width) in enumerate((("range", 3), ("band", 4), ("fine", 8))):
        for bit in range(width):
            codes[f"{name}{bit}"] = [bit_levels(setting[index], width)[bit] for setting in plan]
    nodes = {"vreg": "vreg_dco", "vdd": "vdd", "vss": "0", "en": "en", "fast_start": "fast_start", "ibias": "ibias_dco",
             "out": "out"}
    for pin, levels in codes.items():
        if pin.startswith("range") and not has_range:
            continue
        lines.append(staged(pin, pin, pwl_vdd([1 - level for level in levels], boundaries)))
        nodes[pin] = pin
    missing = [port for port in ports if port not in nodes]
    if missing:
        raise FitError(f"the dco has ports the model does not know: {' '.join(missing)}")
    lines.append("xdco " + " ".join(nodes[port] for port in ports) + " dco")
    lines.append(dco_loads(corner))
    supply = ""
    if supply_run:
        supply = f"alter vstep dc={SUPPLY_STEP_V}\ntran 20p {SUPPLY_RUN_S:.6e}\n" \
                 "wrdata supply.txt v(out) v(vreg_dco) i(vreg_meter) v(vdd)"
    lines.append(f"""
.options klu method=trap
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
            raise FitError(f"{path}: not found; run make {path.relative_to(ROOT)}")
        text = path.read_text()
    return subckt_ports(text, cell)


def instance(name, cell, ports, nodes, others=None):
    """An instance line with each port on its node; ports not named go to `others`, or fail."""
    missing = [port for port in ports if port not in nodes and others is None]
    if missing:
        raise FitError(f"the {cell} has ports the model does not know: {' '.join(missing)}")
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
            raise FitError(f"{inside.size} DCO edges in the window before {end:.4g} s, expected at least 5")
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
        raise FitError("need at least one tone cycle and 20 samples for a tone amplitude")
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
        raise FitError("no tone on the supply or on vreg")
    edges = measure.crossings(time, out, level, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 20:
        raise FitError(f"{edges.size} DCO edges during the supply tone")
    middles = (edges[1:] + edges[:-1]) / 2
    return {"passing": vreg_amplitude / supply_amplitude,
            "psrr_db": float(20 * np.log10(supply_amplitude / vreg_amplitude)),
            "supply_hz_per_v": tone_amplitude(middles, 1 / np.diff(edges), start, stop, frequency) / supply_amplitude}


def vreg_sensitivity(nominal, raised):
    """Frequency change per volt of vreg between two segments at the same codes. vreg follows
    the supply, so this carries the supply's own effect on ibias too."""
    if abs(raised["vreg_v"] - nominal["vreg_v"]) < 5e-3:
        raise FitError("the supply step did not move vreg")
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
        raise FitError("tuning points must be (range, band, fine, frequency)")
    if np.any(points[:, 3] <= 0):
        raise FitError("a tuning point has no positive frequency")
    base = points[points[:, 0] == range_ref]
    design = np.column_stack([np.ones(len(base)), base[:, 1], fine_bits(base[:, 2])])
    if len(base) < 10 or np.linalg.matrix_rank(design) < 10:
        raise FitError("need ten independent band and fine-bit points at the reference range")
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
        raise FitError(f"the tuning law misses a measured point by {law['error_pct']:.2f}%, more than "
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
        raise FitError(f"the tuning law gives no period at band {band}, fine {fine}")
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


def tdc_deck(corner, ports, windows, errors=()):
    """The TDC in compensation mode with phase low and a 12 ns reference high phase, so each start
    edge runs the whole line. Each window holds its own PVT_CAP (and coarse) code. Then, for each
    of `errors`, a shorter window in normal mode at the first window's codes with the divider's
    edge that much behind the reference's, whose word is written to words.txt."""
    # The codes change once the line has reset, 5 ns after the reference falls. At ss and PVT_CAP 48
    # the last tap rises about 10.2 ns after the start and falls 2.5 ns after the reference.
    comp_windows = len(windows)
    windows = list(windows) + [windows[0]] * len(errors)
    lengths = [TDC_PERIOD_S] * comp_windows + [TDC_OFFSET_PERIOD_S] * len(errors)
    highs = [TDC_HIGH_S] * comp_windows + [TDC_OFFSET_HIGH_S] * len(errors)
    starts = [1e-9 + sum(lengths[:index]) for index in range(len(windows))]
    boundaries = [start + TDC_CODE_CHANGE_S - TDC_PERIOD_S for start in starts[1:]]
    lines = [deck_head(corner, "caddis-clock model fit, TDC line"), f".include {ROOT / 'netlist' / 'tdc.spice'}"]
    lines.append("vsupply vdd 0 {vdd}")
    lines.append(driven("bias_en", "bias_en", "{vdd}"))
    lines.append(bias_instance(corner, "ibias_dco", "ibias_tdc"))
    delays = [0.0] * comp_windows + list(errors)
    reference, divider = ["0 0"], ["0 0"]
    for start, high, delay in zip(starts, highs, delays):
        fall = start + high
        reference.append(f"{start:.6e} 0 {start + 40e-12:.6e} {{vdd}} {fall:.6e} {{vdd}} {fall + 40e-12:.6e} 0")
        rise = start + delay
        divider.append(f"{rise:.6e} 0 {rise + 40e-12:.6e} {{vdd}} {fall:.6e} {{vdd}} {fall + 40e-12:.6e} 0")
    lines.append(driven("ref", "ref", "pwl(" + " ".join(reference) + ")"))
    lines.append(driven("div", "div", "pwl(" + " ".join(divider) + ")"))
    lines.append(pfd_instance(corner, "xpfd", "ref", "div", "up", "dn"))
    # comp rises just before the first edge, so that the front end's phase latch, open in normal
    # mode, starts compensation with phase low rather than wherever the operating point left it
    lines.append(driven("comp", "comp", pwl_vdd([0] + [1] * comp_windows + [0] * len(errors),
                                                [TDC_COMP_RISE_S] + boundaries)))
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
        raise FitError(f"the tdc has ports the model does not know: {' '.join(missing)}")
    lines.append("xtdc " + " ".join(nodes[port] for port in ports) + " tdc")
    first, last = f"v(xtdc.xline.tap{TDC_FIRST_TAP})", f"v(xtdc.xline.tap{TDC_LAST_TAP})"
    words = " ".join(f"v(q{bit})" for bit in range(28))
    lines.append(f"""
.options klu method=trap
.tran 20p {starts[-1] + lengths[-1]:.6e} 0 50p
.control
save {first} {last} {words}
run
wrdata line.txt {first} {last}
wrdata words.txt {words}
rusage all
.endc
.end
""")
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
            raise FitError(f"the start edge at {start:.4g} s did not run the line")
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
        raise FitError("one count and one step for each error of the offset windows")
    if any(count <= 0 or count >= 28 for count in counts):
        raise FitError(f"an offset window's word sits at an end of the line: {list(counts)}")
    return float(np.mean([error - (count + 0.5) * step for error, count, step in zip(errors, counts, steps)]))


def fit_tdc(windows, steps):
    """step = (step_zero + step_code x PVT_CAP) x the coarse factor, factors relative to the
    coarse code of the code windows."""
    windows = list(windows)
    if len(windows) != len(steps):
        raise FitError("one step for each TDC window")
    reference = windows[0][1]
    codes = np.array([code for code, coarse in windows if coarse == reference], dtype=float)
    values = np.array([step for (code, coarse), step in zip(windows, steps) if coarse == reference])
    if codes.size < 2 or np.ptp(codes) == 0:
        raise FitError("need two PVT_CAP codes for the TDC law")
    step_code, step_zero = np.polyfit(codes, values, 1)
    if step_code <= 0:
        raise FitError(f"the TDC step falls with PVT_CAP ({step_code * 1e12:.3g} ps a code)")
    factors = {coarse: 1.0 for coarse in range(4)}
    for (code, coarse), step in zip(windows, steps):
        if coarse != reference:
            factors[coarse] = step / (step_zero + step_code * code)
    predicted = (step_zero + step_code * codes)
    return {"step_zero": float(step_zero), "step_code": float(step_code), "coarse_factors": factors,
            "coarse_ref": reference, "error_pct": float(np.max(np.abs(predicted / values - 1)) * 100)}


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
.options klu method=trap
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
        raise FitError("no effect edge follows a cause edge within the limit")
    return float(np.mean(delays))


def timing_figures(time, signals, level):
    clock, div, ref, late, up, dn, early_copy, late_copy = signals
    clock_edges = measure.crossings(time, clock, level, "rise")
    div_edges = measure.crossings(time, div, level, "rise")
    if div_edges.size < 2:
        raise FitError(f"the divider gave {div_edges.size} edges")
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
    lines.append(tdc_bias_load("ibias_tdc", "0"))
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
.options klu method=gear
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
        raise FitError("need matching samples for a settling time")
    final = value[time >= time[-1] - final_span].mean()
    if final == 0:
        raise FitError("the settled value is zero")
    outside = np.nonzero((time >= start) & (np.abs(value / final - 1) > fraction))[0]
    if outside.size == 0:
        raise FitError("the value never left its settled band after the start")
    last = outside[-1]
    if last >= time.size - 1 or time[last + 1] >= time[-1] - final_span:
        raise FitError("the value did not settle before the end of the record")
    return float(time[last + 1] - start)


def latest_settle(time, signals, start, fraction, final_span):
    """The slowest of several signals to settle after `start`."""
    if not signals:
        raise FitError("no signal to settle")
    return max(settle_after(time, value, start, fraction, final_span) for value in signals)


def measure_blocks(corner, folder, tone, timing_and_start=True):
    """The fitted tuning and TDC laws, and unless left out, the divider and PFD timing and the
    bias and regulator start."""
    dco_ports = cell_ports(corner, "dco")
    tdc_ports = subckt_ports((ROOT / "netlist" / "tdc.spice").read_text(), "tdc")
    has_range = "range0" in dco_ports
    cpu = 0.0
    level = corner.vdd / 2

    # every deck at once, up to DECKS_AT_ONCE processes, each in a folder of its own
    runs = tuning_runs(has_range)
    with ThreadPoolExecutor(max_workers=DECKS_AT_ONCE) as pool:
        tuning_jobs = []
        for index, run in enumerate(runs):
            name = "tuning" if index == 0 else f"tuning{index}"
            with_tone = tone and index == 0
            deck, ends = dco_deck(corner, dco_ports, run, with_tone, name, supply_run=index == 0)
            job = pool.submit(spice.run_ngspice, deck, folder / name, name)
            tuning_jobs.append((name, run, with_tone, ends, job))
        windows = tdc_windows("tdc_coarse0" in tdc_ports)
        deck, starts = tdc_deck(corner, tdc_ports, windows, TDC_OFFSET_ERRORS_S)
        line_job = pool.submit(spice.run_ngspice, deck, folder / "line", "line")
        if timing_and_start:
            timing_job = pool.submit(spice.run_ngspice, timing_deck(corner), folder / "timing", "timing")
            deck, bias_on, ldo_on, stop = start_deck(corner, dco_ports)
            start_job = pool.submit(spice.run_ngspice, deck, folder / "start", "start")
        jobs = [job for *_, job in tuning_jobs] + [line_job] + ([timing_job, start_job] if timing_and_start else [])
        for job in jobs:
            cpu += job.result()[1]

    settings, segments, rejection = [], [], {}
    for index, (name, run, with_tone, ends, _) in enumerate(tuning_jobs):
        time, (out, vreg, current, supply) = measure.read_wrdata(folder / name / f"{name}.txt", columns=4)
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
        raise FitError(f"the raised-supply run ended at {time[-1]:.4g} s")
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

    time, signals = measure.read_wrdata(folder / "timing" / "timing.txt", columns=8)
    timing = timing_figures(time, signals, level)

    time, (vreg, dco_bias, tdc_bias) = measure.read_wrdata(folder / "start" / "start.txt", columns=3)
    # the bias currents step again when the regulator starts, so they are judged to the end
    bias_settle = latest_settle(time, (dco_bias, tdc_bias), bias_on, SETTLE_FRACTION, 200e-9)
    regulator_settle = settle_after(time, vreg, ldo_on, SETTLE_FRACTION, 200e-9)
    start = {"bias_settle_s": bias_settle, "regulator_settle_s": regulator_settle,
             "vreg_idle_v": float(vreg[time >= stop - 200e-9].mean())}
    return {"law": law, "tdc": tdc, "timing": timing, "start": start, "has_range": has_range,
            "has_coarse": "tdc_coarse0" in tdc_ports, "cpu_s": cpu}


def trimmed_step(tdc, code, coarse):
    return (tdc["step_zero"] + tdc["step_code"] * code) * tdc["coarse_factors"][coarse]


def fine_weight_parameters(law):
    """The fine bits' period weights as dco_phase's parameters t_fine0 to t_fine7."""
    weights = law.get("fine_weights") or [law["t_fine"] * (1 << bit) for bit in range(8)]
    return " ".join(f"t_fine{bit}={weight:.6e}" for bit, weight in enumerate(weights))


def tdc_bias_load(node, ground):
    """The TDC's load on its bias line as three devices: its mirror diode, every tail gate of
    the line lumped into one device with its drain grounded, and the line's wire.

    The tail count comes from the line and cell netlists, so the load follows the TDC.
    """
    line_text = (ROOT / "netlist" / "tdc.spice").read_text()
    cell_path = ROOT / "build" / "schematic" / "tdc_cell.spice"
    if not cell_path.is_file():
        raise FitError(f"{cell_path}: not found; run make netlists")
    diode = cells = wire = None
    subckt = None
    for statement in spice.statements(line_text):
        fields = statement.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            subckt = fields[1]
        elif subckt == "tdc_line" and fields[-1] == "tdc_cell":
            cells = (cells or 0) + 1
        elif subckt == "tdc_line" and fields[:3] == ["cw_ibias", "ibias", "vss"]:
            wire = fields[3]
        elif subckt == "tdc" and fields[1:3] == ["ibias", "ibias"]:
            diode = fields[5:]
    tails = {}
    for statement in spice.statements(cell_path.read_text()):
        fields = statement.split()
        if len(fields) > 5 and fields[0].upper().startswith("X") and fields[2] == "ibias":
            values = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
            key = (fields[5], float(values["L"]), float(values["W"]))
            tails[key] = tails.get(key, 0) + int(values.get("m", 1))
    if diode is None or not cells or wire is None or len(tails) != 1:
        raise FitError("the TDC's bias diode, cells, wire or tail devices are not as expected in its netlists")
    (model, length, width), fingers = next(iter(tails.items()))
    return "\n".join([
        f"xtdc_diode {node} {node} {ground} {ground} " + " ".join(diode),
        f"xtdc_tails {ground} {node} {ground} {ground} {model} L={length:g} W={width:g} nf=1 "
        f"ad={width * 0.29:.4g} as={width * 0.29:.4g} pd={2 * (width + 0.29):.4g} ps={2 * (width + 0.29):.4g} "
        f"m={cells * fingers}",
        f"cw_tdc_bias {node} {ground} {wire}",
    ])


def logic_setting(law, target):
    """Range, band and fine code for the target: the range and band that the logic's search
    picks from the law's counts at fine 128, then the fine code from the tuning law."""
    n = target / F_REF

    def count(trial_range, trial_band):
        return design.search_count(tuned_frequency(law, trial_range, trial_band, 128))

    range_code, band = design.band_search(count, n)

    # Where ranges 4, 2 and 1 all count at or above 8 N, the logic also counts range 0 and keeps
    # range 1 if that lies nearer, a trial that design.band_search leaves out. The bands are then
    # searched again in range 1, by letting every range count as range 1.
    if range_code == 0 and all(count(trial, 8) >= 8 * n for trial in (4, 2, 1)) and count(0, 8) < 8 * n:
        fixed = math.floor(64 * n)
        if abs(8 * count(1, 8) - fixed) < abs(8 * count(0, 8) - fixed):
            range_code = 1
            band = design.band_search(lambda _, trial_band: count(1, trial_band), n)[1]
    period = law["range_factors"][range_code] / target
    fine = round((period - law["t_zero"] - law["t_band"] * band) / law["t_fine"])
    return range_code, band, fine
