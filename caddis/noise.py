"""Noise budget of caddis-clock: the DCO's device noise and impulse sensitivity, each source
through the sampled loop, and the DCO's response to a supply tone. Every figure is an estimate."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

from caddis import design, fits, measure, spice
from caddis.design import F_REF, T_REF

# jitter band and output frequency of the specification
BAND_LOW_HZ = 10e3
BAND_HIGH_HZ = 50e6
F_OUT = 0.75e9

# The kick and tone run. The ring settles from its start within 80 ns, the supply tone starts at
# SETTLE_S, and the charge kicks into ring1 fall in the tone's first 210 ns. A time step above
# 40 ps made the fits worse and the run no cheaper at ff.
SETTLE_S = 100e-9
KICKS = 30
KICK_CYCLES = 4.618
KICK_CHARGE_C = 25e-15
KICK_WIDTH_S = 20e-12
KICK_START_S = 20e-9
TONE_HZ = 1e6
TONE_VPP = 10e-3
RUN_STEP_S = 40e-12
RUN_RELTOL = 2e-3
# edges this soon after a kick are still moving and are left out of the fit
KICK_RECOVERY_CYCLES = 1.5
DRIFT_DEGREE = 4
ISF_HARMONICS = 6

# .noise at bias points across one cycle of the ring
NOISE_PHASES = 12
NOISE_FIT_LOW_HZ = 1e3
NOISE_FIT_HIGH_HZ = 1e8

# supply paths of the shares runs, each with a net of its own in the deck
SUPPLY_PATHS = ("regulator", "bias", "dco_mirror", "logic_pins")

# The reference is no part of the IP. The budget takes a crystal source with a white floor of
# -150 dBc/Hz at 100 MHz, which is an assumption and no measurement.
REFERENCE_FLOOR_DBC = -150.0


class NoiseError(fits.FitError):
    pass


# Spectra and integration

def frequency_grid(low=BAND_LOW_HZ, high=BAND_HIGH_HZ, points_per_decade=200):
    decades = math.log10(high / low)
    return np.logspace(math.log10(low), math.log10(high), int(round(decades * points_per_decade)) + 1)


def integrated_rms(frequency, psd, low=BAND_LOW_HZ, high=BAND_HIGH_HZ):
    """rms of a one-sided density (s^2/Hz or rad^2/Hz) from low to high, by the trapezoid rule
    on the given points, which must cover the band."""
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if frequency.shape != psd.shape or frequency.ndim != 1 or frequency.size < 2:
        raise NoiseError("a density needs matching one-dimensional frequency and value arrays")
    if not np.all(np.isfinite(psd)) or np.any(psd < 0):
        raise NoiseError("a density holds a negative or non-finite value")
    if np.any(np.diff(frequency) <= 0):
        raise NoiseError("frequencies must rise")
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise NoiseError(f"the density covers {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, "
                         f"not the band {low:.3g} to {high:.3g} Hz")
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    return float(math.sqrt(np.trapezoid(psd[inside], frequency[inside])))


def phase_noise_dbc(time_psd, f_out=F_OUT):
    """L(f) in dBc/Hz from the one-sided density of the time error."""
    return 10 * np.log10(0.5 * (2 * math.pi * f_out) ** 2 * np.asarray(time_psd, dtype=float))


def time_psd_from_dbc(level_dbc, f_out):
    """One-sided time-error density of a phase noise given in dBc/Hz."""
    return 2 * 10 ** (np.asarray(level_dbc, dtype=float) / 10) / (2 * math.pi * f_out) ** 2


def sampled_white(variance, f_ref=F_REF):
    """One-sided density of a white sequence of that variance at the reference rate."""
    return 2 * variance / f_ref


# The loop

def open_loop(frequency, gain_p, gain_i, delay=design.LOOP_DELAY_CYCLES, f_ref=F_REF):
    """L at each frequency for the sampled loop that caddis.design designs, with k kp and k ki."""
    zi = np.exp(-2j * math.pi * np.asarray(frequency, dtype=float) / f_ref)
    return (gain_p + gain_i / (1 - zi)) * zi / (1 - zi) * zi ** delay


def loop_figures(kp_code, ki_code, kdco_hz, step_s, f_out=F_OUT, delay=design.LOOP_DELAY_CYCLES):
    """k kp and k ki of the loop with the gains its registers hold."""
    kp, ki = design.register_gains(kp_code, ki_code)
    k = design.loop_gain(abs(kdco_hz), step_s, f_out)
    return {"gain_p": k * kp, "gain_i": k * ki, "delay": delay, "kdco_hz": abs(kdco_hz), "step_s": step_s,
            "f_out": f_out}


def transfers(frequency, loop):
    """Input-referred (low-pass) and DCO-referred (high-pass) transfers of the time error."""
    opened = open_loop(frequency, loop["gain_p"], loop["gain_i"], loop["delay"])
    return np.abs(opened / (1 + opened)) ** 2, np.abs(1 / (1 + opened)) ** 2


# The DCO's impulse sensitivity and device noise

def kick_shifts(edges, kick_times, period, recovery=KICK_RECOVERY_CYCLES, degree=DRIFT_DEGREE):
    """The edge delay that each kick leaves, from one least-squares fit over every edge.

    Each edge time is a smooth drift (a polynomial in the edge count) plus the sum of the steps
    of the kicks before it. Edges within `recovery` periods after a kick are left out. Returns
    the delays (s) and the kicks' phases in the cycle, from the last edge before each kick.
    """
    edges = np.asarray(edges, dtype=float)
    kick_times = np.asarray(kick_times, dtype=float)
    if kick_times.size == 0 or edges.size < kick_times.size + degree + 4:
        raise NoiseError(f"{edges.size} edges are too few for {kick_times.size} kicks")
    if kick_times[0] < edges[1] or kick_times[-1] > edges[-3]:
        raise NoiseError("the kicks must fall between edges")
    keep = np.ones(edges.size, dtype=bool)
    for kick in kick_times:
        keep &= ~((edges > kick) & (edges < kick + recovery * period))
    count = np.arange(edges.size, dtype=float)
    scaled = 2 * count / count[-1] - 1
    columns = [np.polynomial.legendre.legval(scaled, np.eye(degree + 1)[order]) for order in range(degree + 1)]
    columns += [(edges > kick).astype(float) for kick in kick_times]
    matrix = np.column_stack(columns)[keep]
    solution, _, rank, _ = np.linalg.lstsq(matrix, edges[keep], rcond=None)
    if rank < matrix.shape[1]:
        raise NoiseError("the kicks lie too close together to be told apart")
    before = edges[np.searchsorted(edges, kick_times) - 1]
    phases = ((kick_times - before) / period) % 1.0
    residual = edges[keep] - matrix @ solution
    return solution[degree + 1:], phases, float(np.sqrt(np.mean(residual ** 2)))


def fourier_fit(phases, values, harmonics=ISF_HARMONICS):
    """Coefficients of a periodic fit (constant, then cosine and sine of each harmonic)."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.size < 2 * harmonics + 3:
        raise NoiseError(f"{phases.size} points are too few for {harmonics} harmonics")
    matrix = fourier_columns(phases, harmonics)
    coefficients, *_ = np.linalg.lstsq(matrix, values, rcond=None)
    return coefficients


def fourier_columns(phases, harmonics):
    angle = 2 * math.pi * np.asarray(phases, dtype=float)[:, None] * np.arange(1, harmonics + 1)[None, :]
    return np.column_stack([np.ones(angle.shape[0]), np.cos(angle), np.sin(angle)])


def fourier_value(coefficients, phases):
    harmonics = (len(coefficients) - 1) // 2
    return fourier_columns(phases, harmonics) @ coefficients


def white_and_flicker(frequency, density):
    """W and F of a current density W + F / f (A^2/Hz), fitted in relative terms."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 3 or np.any(density <= 0) or not np.all(np.isfinite(density)):
        raise NoiseError("a noise density needs three or more positive points")
    matrix = np.column_stack([np.ones(frequency.size), 1 / frequency]) / density[:, None]
    (white, flicker), *_ = np.linalg.lstsq(matrix, np.ones(frequency.size), rcond=None)
    return max(float(white), 0.0), max(float(flicker), 0.0)


def ring_time_psd(frequency, sensitivity, white, flicker, nodes=3):
    """Free-running time-error density of the ring from its nodes' device noise.

    sensitivity is the delay per charge h (s/C) at each bias point and white and flicker the
    node's noise current there (W + F/f). The time error grows at h i, so white noise adds
    the cycle's mean of h^2 W, and slow noise its mean of h sqrt(F), squared, which is the
    impulse sensitivity's DC term weighted by how the noise follows the cycle. The three
    nodes are alike a third of a cycle apart, so their powers add.
    """
    sensitivity = np.asarray(sensitivity, dtype=float)
    white = np.asarray(white, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    rate_white = nodes * float(np.mean(sensitivity ** 2 * white))
    rate_flicker = nodes * float(np.mean(sensitivity * np.sqrt(flicker))) ** 2
    frequency = np.asarray(frequency, dtype=float)
    return (rate_white + rate_flicker / frequency) / (2 * math.pi * frequency) ** 2, rate_white, rate_flicker


def frequency_noise_time_psd(frequency, fractional_psd):
    """Time-error density of a fractional frequency noise (1/Hz)."""
    frequency = np.asarray(frequency, dtype=float)
    return np.asarray(fractional_psd, dtype=float) / (2 * math.pi * frequency) ** 2


def log_interpolate(frequency, table_frequency, table_density):
    table_frequency = np.asarray(table_frequency, dtype=float)
    table_density = np.asarray(table_density, dtype=float)
    if np.any(table_density <= 0):
        raise NoiseError("a tabulated density is not positive")
    if frequency[0] < table_frequency[0] or frequency[-1] > table_frequency[-1]:
        raise NoiseError("a tabulated density does not cover the band")
    return np.exp(np.interp(np.log(frequency), np.log(table_frequency), np.log(table_density)))


def current_exponent(netlist_text, range_factors, range_code):
    """d ln f / d ln I of the ring around range_code, from the range factors that the tuning
    deck measured and the sink's fingers in the DCO's netlist (the fixed sink on vstarve and
    the segment that each range bit adds)."""
    fixed, segments = sink_fingers(netlist_text)
    def current(code):
        return fixed + sum(fingers for bit, fingers in enumerate(segments) if code >> bit & 1)
    low, high = max(range_code - 1, 0), min(range_code + 1, 7)
    if low == high:
        raise NoiseError("the range factors need two range codes")
    ratio = range_factors[high] / range_factors[low]
    return math.log(ratio) / math.log(current(high) / current(low))


def sink_fingers(netlist_text):
    """The fixed sink's fingers and those of each range segment, from the dco subcircuit."""
    body = re.search(r"^\.subckt\s+dco\s.*?^\.ends", netlist_text, re.M | re.S | re.I)
    if body is None:
        raise NoiseError("no dco subcircuit in the netlist")
    fixed = 0
    segments = {}
    for statement in spice.statements(body.group(0)):
        fields = statement.split()
        if len(fields) < 6 or not fields[0].upper().startswith("X") or "nfet" not in fields[5]:
            continue
        drain, gate = fields[1], fields[2]
        values = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
        fingers = float(values.get("m", 1)) * float(values.get("W", values.get("w", 0)))
        if gate == "nbias" and drain == "vstarve":
            fixed += fingers
        match = re.fullmatch(r"segment(\d)", drain)
        if gate == "nbias" and match:
            segments[int(match.group(1))] = segments.get(int(match.group(1)), 0) + fingers
    if fixed == 0 or sorted(segments) != [0, 1, 2]:
        raise NoiseError("the dco's sink on nbias and its three range segments are not in its netlist")
    return fixed, [segments[bit] for bit in range(3)]


# The budget

def budget(frequency, sources, loop):
    """Output time-error density and rms of each source, and their sum.

    sources maps a name to (density, path): path "input" for a time error at the phase
    detector, "dco" for one at the DCO, and "output" for one after the loop.
    """
    if not sources:
        raise NoiseError("the budget has no source")
    low_pass, high_pass = transfers(frequency, loop)
    shaped = {}
    for name, (density, path) in sources.items():
        density = np.asarray(density, dtype=float)
        if density.shape != frequency.shape:
            raise NoiseError(f"source {name} is not on the budget's frequencies")
        gain = {"input": low_pass, "dco": high_pass, "output": np.ones_like(frequency)}.get(path)
        if gain is None:
            raise NoiseError(f"source {name} enters at an unknown point {path!r}")
        shaped[name] = density * gain
    total = sum(shaped.values())
    rms = {name: integrated_rms(frequency, density) for name, density in shaped.items()}
    return shaped, rms, integrated_rms(frequency, total)


def dominant(rms):
    """The source with the largest rms."""
    if not rms:
        raise NoiseError("no sources to compare")
    return max(rms, key=lambda name: rms[name])


def source_densities(frequency, measured, loop, f_out=F_OUT):
    """Every source's free-running or input-referred time-error density, with where it enters.

    measured holds the DCO's figures from its decks: the ring's rates, the sink and bias
    chain's current densities (A^2/Hz on `table_hz`), the sink current, the current exponent,
    vreg's density (V^2/Hz) and its sensitivity, and the loop's step, fine gain and
    cancellation gain error.
    """
    needed = {"ring_white_rate", "ring_flicker_rate", "current_exponent", "sink_current_a", "table_hz", "sink_density",
              "chain_density", "vreg_density", "k_vreg_hz_per_v", "cancellation_error"}
    missing = sorted(needed - set(measured)) + sorted({"step_s", "kdco_hz"} - set(loop))
    if missing:
        raise NoiseError("the budget lacks " + ", ".join(missing))
    if not measured["sink_current_a"] > 0:
        raise NoiseError("the sink current must be positive")
    sources = {}
    two_pi_f = 2 * math.pi * frequency
    sources["TDC quantisation"] = (np.full(frequency.shape, sampled_white(loop["step_s"] ** 2 / 12)), "input")

    ring_white, ring_flicker = measured["ring_white_rate"], measured["ring_flicker_rate"]
    sources["DCO ring, thermal"] = (np.full(frequency.shape, ring_white) / two_pi_f ** 2, "dco")
    sources["DCO ring, flicker"] = (ring_flicker / frequency / two_pi_f ** 2, "dco")

    # the sink current sets the frequency as I^exponent
    scale = (measured["current_exponent"] / measured["sink_current_a"]) ** 2
    sink = log_interpolate(frequency, measured["table_hz"], measured["sink_density"])
    chain = log_interpolate(frequency, measured["table_hz"], measured["chain_density"])
    sources["DCO sink"] = (frequency_noise_time_psd(frequency, scale * sink), "dco")
    sources["bias chain into ibias_dco"] = (frequency_noise_time_psd(frequency, scale * np.maximum(chain - sink, 0)),
                                            "dco")
    vreg = log_interpolate(frequency, measured["table_hz"], measured["vreg_density"])
    sources["regulator"] = (frequency_noise_time_psd(frequency, (measured["k_vreg_hz_per_v"] / f_out) ** 2 * vreg),
                            "dco")

    # the dithered fine code, first order, is white once the DCO integrates it
    per_code = loop["kdco_hz"] / f_out * T_REF
    sources["fine-code quantisation"] = (np.full(frequency.shape, sampled_white(per_code ** 2 / 12)), "dco")

    # the modulator's phase in DCO periods is its second stage's error differenced once
    difference = 2 - 2 * np.cos(2 * math.pi * frequency / F_REF)
    residual = measured["cancellation_error"] / f_out
    mash = sampled_white(residual ** 2 / 12) * difference
    sources["modulator residual"] = (mash, "input")
    sources["reference"] = (np.full(frequency.shape, time_psd_from_dbc(REFERENCE_FLOOR_DBC, F_REF)), "input")
    return sources


# The DCO's decks

def pin_driver(name, node, level, supply):
    """A static logic pin, driven from the logic's own supply net so that its high level
    follows that supply."""
    return f"v{name} {name}_source 0 {{vdd * {level}}}\nx{name} {name}_source {node} {supply} 0 logic_drv"


def kick_times(period, kicks=KICKS):
    """Kicks 4.618 periods apart, so that their phases step through the cycle by the golden
    fraction whatever the period turns out to be."""
    return SETTLE_S + KICK_START_S + np.arange(kicks) * KICK_CYCLES * period


def tone_window():
    return SETTLE_S, SETTLE_S + 1 / TONE_HZ


def run_deck(corner, setting, period, tone_paths=SUPPLY_PATHS + ("loads",), kicks=KICKS, step=RUN_STEP_S,
             reltol=RUN_RELTOL):
    """The DCO at its lock setting with its regulator, bias and loads, a supply tone on the
    supply nets of tone_paths, and charge kicks into ring1 during its first part (run.txt)."""
    dco_ports = fits.cell_ports(corner, "dco")
    range_code, band, fine = setting
    kicks = kick_times(period, kicks)
    tone_on, tone_off = tone_window()
    stop = tone_off + 2e-9
    nets = {"regulator": "vdd_regulator", "bias": "vdd_bias", "dco_mirror": "vdd_dco", "logic_pins": "vdd_logic",
            "loads": "vdd"}
    lines = [fits.deck_head(corner, "caddis-clock noise budget, DCO charge kicks and supply tone")]
    lines.append("vsupply vdd_source 0 {vdd}")
    omega = 2 * math.pi * TONE_HZ
    for path, net in nets.items():
        amplitude = TONE_VPP / 2 if path in tone_paths else 0
        lines.append(f"btone_{path} {net} vdd_source v='time > {tone_on:.6e} && time < {tone_off:.6e} ? "
                     f"{amplitude} * sin({omega:.6e} * (time - {tone_on:.6e})) : 0'")
    lines.append(pin_driver("bias_en", "bias_en", 1, "vdd_logic"))
    lines.append(pin_driver("fast_start", "fast_start", 0, "vdd_logic"))
    lines.append(fits.instance("xbias", "bias", fits.cell_ports(corner, "bias"),
                               {"vdd": "vdd_bias", "vss": "0", "en": "bias_en", "ibias_ldo": "ibias_ldo",
                                "ibias_dco": "ibias_dco", "ibias_tdc": "ibias_tdc"}))
    lines.append(fits.instance("xldo", "ldo", fits.cell_ports(corner, "ldo"),
                               {"vdd": "vdd_regulator", "vss": "0", "en": "bias_en", "fast_start": "fast_start",
                                "ibias": "ibias_ldo", "vreg": "vreg"}))
    lines.append(fits.tdc_bias_load("ibias_tdc", "0"))
    lines.append("vreg_meter vreg vreg_dco 0")
    edge = fits.EDGE_S
    enable = (f"pwl(0 {{vdd}} {fits.EN_PULSE_S:.6e} {{vdd}} {fits.EN_PULSE_S + edge:.6e} 0 "
              f"{fits.EN_PULSE_S + fits.EN_LOW_S:.6e} 0 {fits.EN_PULSE_S + fits.EN_LOW_S + edge:.6e} {{vdd}})")
    lines.append(f"ven en_source 0 {enable}\nxen en_source en vdd_logic 0 logic_drv")
    nodes = {"vreg": "vreg_dco", "vdd": "vdd_dco", "vss": "0", "en": "en", "fast_start": "fast_start",
             "ibias": "ibias_dco", "out": "out"}
    for name, width, code in (("range", 3, range_code), ("band", 4, band), ("fine", 8, fine)):
        for bit, level in enumerate(fits.bit_levels(code, width)):
            pin = f"{name}{bit}"
            if pin in dco_ports:
                lines.append(pin_driver(pin, pin, level, "vdd_logic"))
                nodes[pin] = pin
    lines.append(fits.instance("xdco", "dco", dco_ports, nodes))
    lines.append(fits.dco_loads(corner))
    # each kick a triangle of KICK_CHARGE_C into ring1
    peak = 2 * KICK_CHARGE_C / KICK_WIDTH_S
    points = ["0 0"]
    for kick in kicks:
        points.append(f"{kick - KICK_WIDTH_S / 2:.6e} 0 {kick:.6e} {peak:.6e} {kick + KICK_WIDTH_S / 2:.6e} 0")
    if kicks.size:
        lines.append("ikick 0 xdco.ring1 pwl(" + " ".join(points) + ")")
    probes = ("v(out) v(xdco.ring1) v(xdco.ring2) v(xdco.ring3) v(xdco.vstarve) v(xdco.nbias) v(vreg_dco) "
              "v(vdd_source)")
    lines.append(f"""
.options method=trap reltol={reltol:g}
.tran {step / 4:.4g} {stop:.6e} 0 {step:.4g}
.control
save {probes}
run
wrdata run.txt {probes}
rusage all
.endc
.end
""")
    return "\n".join(lines), kicks, (tone_on, tone_off)


def bias_points(time, waves, edges, phases=NOISE_PHASES, before=SETTLE_S):
    """The ring's node voltages at `phases` instants across the last whole cycle of out before
    `before`, with that cycle's start and period."""
    edges = np.asarray(edges)
    edges = edges[edges < before]
    if edges.size < 2:
        raise NoiseError("no whole DCO cycle before the first kick")
    start, end = edges[-2], edges[-1]
    instants = start + np.arange(phases) / phases * (end - start)
    return {name: np.interp(instants, time, value) for name, value in waves.items()}, start, end - start


def noise_deck(corner, setting, points, vreg, nbias, vstarve, copies=("ring", "chain", "sink", "regulator")):
    """Copies of the DCO, each with its own bias block and regulator.

    ring: vreg from a quiet source, vstarve held, and the ring's nodes held at each bias point
    in turn, for the noise current into ring1's hold. chain: the ring's nodes held at 0 V so
    that no ring current reaches vstarve, whose hold then takes the sink's noise with that of
    the bias chain. sink: as chain with nbias held too, so vstarve's hold sees the sink alone.
    regulator: the DCO runs from its regulator with the ring at its operating point, for the
    noise on vreg. Every analysis solves the whole deck's operating point again, so the ring's
    twelve go in a deck of their own.
    """
    dco_ports = fits.cell_ports(corner, "dco")
    range_code, band, fine = setting
    lines = [fits.deck_head(corner, "caddis-clock noise budget, device noise at bias points of the DCO's cycle")]
    lines.append("vsupply vdd 0 {vdd}")
    lines.append("vhigh high 0 {vdd}")
    lines.append(f"vreg_quiet vreg_quiet 0 dc {vreg:.6f} ac 1")
    for copy in copies:
        lines.append(fits.instance(f"xbias_{copy}", "bias", fits.cell_ports(corner, "bias"),
                                   {"vdd": "vdd", "vss": "0", "en": "high", "ibias_ldo": f"ibias_ldo_{copy}",
                                    "ibias_dco": f"ibias_dco_{copy}", "ibias_tdc": f"ibias_tdc_{copy}"}))
        lines.append(fits.instance(f"xldo_{copy}", "ldo", fits.cell_ports(corner, "ldo"),
                                   {"vdd": "vdd", "vss": "0", "en": "high", "fast_start": "0",
                                    "ibias": f"ibias_ldo_{copy}", "vreg": f"vreg_{copy}"}))
        load = fits.tdc_bias_load(f"ibias_tdc_{copy}", "0")
        lines.append(re.sub(r"^(\w+?)_", rf"\1_{copy}_", load, flags=re.M))
        nodes = {"vreg": "vreg_regulator" if copy == "regulator" else "vreg_quiet", "vdd": "vdd", "vss": "0",
                 "en": "high", "fast_start": "0", "ibias": f"ibias_dco_{copy}", "out": f"out_{copy}"}
        for name, width, code in (("range", 3, range_code), ("band", 4, band), ("fine", 8, fine)):
            for bit, level in enumerate(fits.bit_levels(code, width)):
                if f"{name}{bit}" in dco_ports:
                    nodes[f"{name}{bit}"] = "high" if level else "0"
        lines.append(fits.instance(f"xdco_{copy}", "dco", dco_ports, nodes))
        lines.append(f"xout_load_{copy} out_{copy} 0 logic_load")
        if copy == "regulator":
            continue
        for ring in (1, 2, 3):
            level = points[f"ring{ring}"][0] if copy == "ring" else 0.0
            lines.append(f"vhold_ring{ring}_{copy} xdco_{copy}.ring{ring} ring{ring}_meter_{copy} dc {level:.6f}")
            lines.append(f"vmeter_ring{ring}_{copy} ring{ring}_meter_{copy} 0 0")
        lines.append(f"vhold_starve_{copy} xdco_{copy}.vstarve starve_meter_{copy} dc {vstarve:.6f}")
        lines.append(f"vmeter_starve_{copy} starve_meter_{copy} 0 0")
        lines.append(f"hstarve_{copy} starve_sense_{copy} 0 vmeter_starve_{copy} 1")
    sweep = "dec 5 1e3 1e9"
    control = [".control", "op"]
    if "ring" in copies:
        lines.append("hring ring_sense 0 vmeter_ring1_ring 1")
    if "sink" in copies:
        lines.append(f"vhold_nbias xdco_sink.nbias 0 dc {nbias:.6f}")
    if "chain" in copies:
        control.append("print i(vmeter_starve_chain) > sink_current.txt")
    for index in range(len(points["ring1"]) if "ring" in copies else 0):
        for ring in (1, 2, 3):
            control.append(f"alter vhold_ring{ring}_ring dc={points[f'ring{ring}'][index]:.6f}")
        control.append(f"noise v(ring_sense) vreg_quiet {sweep}")
        control.append("setplot previous")
        control.append(f"wrdata ring{index}.txt onoise_spectrum")
    for name, copy, output in (("chain", "chain", "v(starve_sense_chain)"), ("sink", "sink", "v(starve_sense_sink)"),
                               ("vreg", "regulator", "v(vreg_regulator)")):
        if copy not in copies:
            continue
        control.append(f"noise {output} vreg_quiet {sweep}")
        control.append("setplot previous")
        control.append(f"wrdata {name}.txt onoise_spectrum")
    control += ["rusage all", ".endc", ".end"]
    return "\n".join(lines + [""] + control) + "\n"


def tone_fit(edges, start, stop, frequency=TONE_HZ, degree=3, steps=()):
    """Amplitude of the time-error tone at `frequency` in the edges between start and stop,
    beside a polynomial drift of the edge times (the mean period and its slow change) and a
    step at each of `steps`."""
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 50 or frequency * (stop - start) < 0.99:
        raise NoiseError(f"{inside.size} edges over {(stop - start) * 1e9:.4g} ns are too few for a tone fit")
    count = np.arange(inside.size, dtype=float)
    scaled = 2 * count / count[-1] - 1
    angle = 2 * math.pi * frequency * (inside - start)
    columns = [np.polynomial.legendre.legval(scaled, np.eye(degree + 1)[order]) for order in range(degree + 1)]
    columns += [(inside > instant).astype(float) for instant in steps]
    matrix = np.column_stack(columns + [np.sin(angle), np.cos(angle)])
    solution, *_ = np.linalg.lstsq(matrix, inside, rcond=None)
    residual = inside - matrix @ solution
    return float(math.hypot(solution[-2], solution[-1])), float(np.sqrt(np.mean(residual ** 2)))


def tone_phasor(edges, start, stop, frequency=TONE_HZ, degree=3):
    """The tone as a complex amplitude (sine part plus j times cosine part), for adding paths."""
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= start) & (edges <= stop)]
    amplitude, _ = tone_fit(edges, start, stop, frequency, degree)
    count = np.arange(inside.size, dtype=float)
    scaled = 2 * count / count[-1] - 1
    angle = 2 * math.pi * frequency * (inside - start)
    columns = [np.polynomial.legendre.legval(scaled, np.eye(degree + 1)[order]) for order in range(degree + 1)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns + [np.sin(angle), np.cos(angle)]), inside, rcond=None)
    return complex(solution[-2], solution[-1])


def read_noise_table(path):
    time, (density,) = measure.read_wrdata(path, columns=1)
    return time, density ** 2


def run_figures(folder, corner, kicks, window):
    """The impulse sensitivity from the kicks, the ring's bias points, and the supply tone's
    time-error amplitude, from run.txt."""
    time, waves = measure.read_wrdata(Path(folder) / "run.txt", columns=8)
    out, ring1, ring2, ring3, vstarve, nbias, vreg, supply = waves
    if time[-1] < window[1]:
        raise NoiseError(f"the run ended at {time[-1]:.4g} s, before its tone did")
    edges = measure.crossings(time, out, corner.vdd / 2, "rise")
    # The kicks are timed on ring2, whose slower edges the time step resolves far better than
    # the output stage's (0.1 to 0.4 ps rms against up to 3.4 ps at ff), and the tone on the output.
    settled = (time > window[0] - 30e-9) & (time < window[0])
    ring_edges = measure.crossings(time, ring2, 0.5 * (ring2[settled].max() + ring2[settled].min()), "rise")
    before = edges[(edges > window[0] - 30e-9) & (edges < window[0])]
    if before.size < 10:
        raise NoiseError(f"{before.size} DCO edges in the 30 ns before the tone")
    period = float(np.median(np.diff(before)))
    figures = {}
    if kicks.size:
        kicked = ring_edges[(ring_edges > kicks[0] - 6 * period) & (ring_edges < kicks[-1] + 6 * period)]
        shifts, phases, residual = kick_shifts(kicked, kicks, period)
        figures = {"kick_phases": phases, "sensitivity_s_per_c": shifts / KICK_CHARGE_C, "kick_residual_s": residual}
    points, _, cycle = bias_points(time, {"ring1": ring1, "ring2": ring2, "ring3": ring3}, ring_edges, before=window[0])
    span = (time > window[0] - 10 * period) & (time < window[0])
    amplitude, tone_residual = tone_fit(edges, window[0], window[1], steps=kicks)
    return {**figures, "period_s": period, "points": points, "cycle_s": cycle,
            "vreg_v": float(np.mean(vreg[span])), "vstarve_v": float(np.mean(vstarve[span])),
            "nbias_v": float(np.mean(nbias[span])), "tone_amplitude_s": amplitude, "tone_residual_s": tone_residual}


def measure_dco(corner, setting, period, folder):
    """The DCO's figures for the budget from the kick and tone run and the noise deck."""
    folder = Path(folder)
    deck, kicks, window = run_deck(corner, setting, period)
    _, run_cpu = spice.run_ngspice(deck, folder / "run", "run")
    run = run_figures(folder / "run", corner, kicks, window)
    noise_cpu = 0.0
    for name, copies in (("ring", ("ring",)), ("chain", ("chain", "sink", "regulator"))):
        deck = noise_deck(corner, setting, run["points"], run["vreg_v"], run["nbias_v"], run["vstarve_v"], copies)
        _, seconds = spice.run_ngspice(deck, folder / "noise", name)
        noise_cpu += seconds
    figures = dco_figures(folder / "noise", run)
    figures["cpu_s"] = run_cpu + noise_cpu
    return figures


def dco_figures(folder, run):
    """The ring's rates, the sink and chain densities and vreg's density from the noise
    deck's tables, with the impulse sensitivity of the kick and tone run."""
    folder = Path(folder)
    ring = []
    for index in range(len(run["points"]["ring1"])):
        frequency, density = read_noise_table(folder / f"ring{index}.txt")
        fit = (frequency >= NOISE_FIT_LOW_HZ) & (frequency <= NOISE_FIT_HIGH_HZ)
        ring.append(white_and_flicker(frequency[fit], density[fit]))
    tables = {name: read_noise_table(folder / f"{name}.txt") for name in ("chain", "sink", "vreg")}
    printed = folder / "sink_current.txt"
    current = re.search(r"i\(vmeter_starve_chain\)\s*=\s*([-+0-9.eE]+)", printed.read_text() if printed.is_file() else "")
    if current is None:
        raise NoiseError("the noise deck did not print the sink current")

    # the ring's sensitivity at the bias points, from a periodic fit to the kicks
    coefficients = fourier_fit(run["kick_phases"], run["sensitivity_s_per_c"])
    sensitivity = fourier_value(coefficients, np.arange(len(ring)) / len(ring))
    white = np.array([value[0] for value in ring])
    flicker = np.array([value[1] for value in ring])
    _, rate_white, rate_flicker = ring_time_psd(np.array([1.0]), sensitivity, white, flicker)
    return {"run": run, "ring_white_rate": rate_white, "ring_flicker_rate": rate_flicker,
            "ring_white": white, "ring_flicker": flicker, "ring_sensitivity": sensitivity,
            "isf_coefficients": coefficients, "sink_current_a": abs(float(current.group(1))),
            "table_hz": tables["chain"][0], "chain_density": tables["chain"][1], "sink_density": tables["sink"][1],
            "vreg_density": tables["vreg"][1]}


# The reference spur

def reference_spur_dbc(instants, codes, frequency_of_code, start, stop, f_out, f_ref=F_REF, points=64):
    """Sideband at f_ref of the DCO's phase, from its fine code history between start and stop.

    The model's DCO runs at frequency_of_code(code) from each change of the code to the next,
    so its time error is piecewise linear. The window is cut to whole reference periods, and
    the line at f_ref is taken from the time error on a grid of `points` a period.
    """
    instants = np.asarray(instants, dtype=float)
    codes = np.asarray(codes)
    cycles = int(math.floor((stop - start) * f_ref))
    if cycles < 16:
        raise NoiseError(f"{cycles} reference periods of lock are too few for a spur")
    grid = start + np.arange(cycles * points) / (points * f_ref)
    held = np.searchsorted(instants, grid, side="right") - 1
    if np.any(held < 0) or np.any(codes[np.clip(held, 0, None)] < 0):
        raise NoiseError("the fine code is unknown in the spur's window")
    frequency = np.array([frequency_of_code(code) for code in codes])[held]
    deviation = frequency / frequency.mean() - 1
    error = np.cumsum(deviation) / (points * f_ref)
    line = 2 * np.mean(error * np.exp(-2j * math.pi * f_ref * (grid - start)))
    phase = 2 * math.pi * f_out * abs(line)
    return 20 * math.log10(max(phase / 2, 1e-15))


# The model bench's figures

def lock_window(events, printed):
    """The locked hold of the model's run: from the lock to the reference's cut."""
    if "lock_seen_s" not in printed or "reference_cut_s" not in printed:
        raise NoiseError("the model's run has no locked hold before the reference was cut")
    return printed["lock_seen_s"], printed["reference_cut_s"]


def held_codes(events, start, stop):
    """Range, band and fine history in the locked hold, from the model's events."""
    from caddis import model

    codes = {}
    for prefix, width in (("range", 3), ("band", 4), ("fine", 8)):
        if f"{prefix}0" not in events:
            codes[prefix] = (np.array([0.0]), np.array([0]))
            continue
        instants, values = model.bus_history(events, prefix, width)
        codes[prefix] = (instants, values)
    range_code = int(codes["range"][1][np.searchsorted(codes["range"][0], start, side="right") - 1])
    band = int(codes["band"][1][np.searchsorted(codes["band"][0], start, side="right") - 1])
    for prefix in ("range", "band"):
        instants, values = codes[prefix]
        if np.any(values[(instants > start) & (instants < stop)] != values[instants <= start][-1]):
            raise NoiseError(f"the {prefix} code moved during the locked hold")
    return range_code, band, codes["fine"]


def bench(corner, blocks, figures, events, printed, folder, n_target):
    """Run the DCO's decks, print the budget, the reference spur and the supply-induced jitter,
    and write budget.json for the plot."""
    folder = Path(folder)
    law, tdc = blocks["law"], blocks["tdc"]
    f_out = n_target * F_REF
    start, stop = lock_window(events, printed)
    # the last microsecond of the hold at most
    start = max(start, stop - 1e-6)
    range_code, band, (instants, fine_codes) = held_codes(events, start, stop)
    inside = (instants > start) & (instants < stop)
    last = fine_codes[instants <= start][-1]
    fine_mean = float(np.mean(np.append(fine_codes[inside], last)))
    setting = (range_code, band, int(round(fine_mean)))
    kdco = fits.fine_gain(law, range_code, band, fine_mean)
    _, _, code, coarse = figures["gains_at"]
    step = fits.trimmed_step(tdc, code, coarse)
    loop = loop_figures(figures["kp_code"], figures["ki_code"], kdco, step, f_out)

    period = 1 / fits.tuned_frequency(law, *setting)
    dco = measure_dco(corner, setting, period, folder)
    measured = dict(dco)
    measured["current_exponent"] = current_exponent(corner.netlist.read_text(), law["range_factors"], range_code)
    measured["k_vreg_hz_per_v"] = law["k_vreg"]
    measured["cancellation_error"] = figures["kc_code"] / 256 * f_out * step - 1

    frequency = frequency_grid()
    sources = source_densities(frequency, measured, loop, f_out)
    shaped, rms, total = budget(frequency, sources, loop)
    free_running = sum(density for density, path in sources.values() if path == "dco")
    at_1mhz = {name: float(phase_noise_dbc(np.interp(1e6, frequency, density), f_out))
               for name, (density, path) in sources.items() if path == "dco"}

    spur = reference_spur_dbc(instants, fine_codes, lambda value: fits.tuned_frequency(law, range_code, band, value),
                              start, stop, f_out)

    _, high_pass = transfers(np.array([TONE_HZ]), loop)
    open_pp = 2 * dco["run"]["tone_amplitude_s"]
    closed_pp = open_pp * math.sqrt(high_pass[0])

    print(f"noise budget at {corner.name}, N {n_target:g}, {BAND_LOW_HZ / 1e3:g} kHz to {BAND_HIGH_HZ / 1e6:g} MHz "
          "(estimate: the DCO's .noise and impulse sensitivity on the netlist signoff gives, the rest from the model)")
    print(f"  DCO setting range {range_code}, band {band}, fine {fine_mean:.2f}; fine gain {abs(kdco) / 1e3:.1f} kHz, "
          f"TDC step {step * 1e12:.2f} ps, kp {figures['kp_code']}, ki {figures['ki_code']}, "
          f"cancellation gain error {measured['cancellation_error'] * 100:+.3f}%")
    for name in sorted(rms, key=lambda key: -rms[key]):
        print(f"  {name}: {rms[name] * 1e12:.3f} ps rms")
    print(f"  dominant source: {dominant(rms)}")
    for name, level in at_1mhz.items():
        print(f"  {name}, free running: {level:.1f} dBc/Hz at 1 MHz")
    values = {
        "jitter_rms_ps": total * 1e12,
        "ref_spur_dbc": spur,
        "supply_jitter_pspp": closed_pp * 1e12,
        "supply_open_loop_pspp": open_pp * 1e12,
        "supply_fm_khz_pp": open_pp * 2 * math.pi * TONE_HZ * f_out / 1e3,
        "dco_phase_noise_1mhz_dbc": float(phase_noise_dbc(np.interp(1e6, frequency, free_running), f_out)),
        "isf_kick_residual_ps": dco["run"]["kick_residual_s"] * 1e12,
        "supply_tone_residual_ps": dco["run"]["tone_residual_s"] * 1e12,
        "sink_current_ua": dco["sink_current_a"] * 1e6,
        "sink_current_exponent": measured["current_exponent"],
        "noise_cpu_min": dco["cpu_s"] / 60,
    }
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    record = {"corner": corner.name, "n_target": n_target, "frequency_hz": frequency.tolist(),
              "sources": {name: density.tolist() for name, density in shaped.items()},
              "rms_ps": {name: value * 1e12 for name, value in rms.items()}, "total_ps": total * 1e12,
              "free_running_dco": free_running.tolist(), "free_running_1mhz_dbc": at_1mhz, "figures": values}
    (folder / "budget.json").write_text(json.dumps(record))
    return values


def supply_shares(corner, setting, period, folder):
    """The tone's time error with the tone on each supply path alone, and on all of them."""
    folder = Path(folder)
    results = {}
    for path in SUPPLY_PATHS + ("whole",):
        paths = SUPPLY_PATHS + ("loads",) if path == "whole" else (path,)
        deck, _, window = run_deck(corner, setting, period, paths, kicks=0)
        _, cpu = spice.run_ngspice(deck, folder / path, "run")
        time, waves = measure.read_wrdata(folder / path / "run.txt", columns=8)
        edges = measure.crossings(time, waves[0], corner.vdd / 2, "rise")
        phasor = tone_phasor(edges, *window)
        results[path] = {"amplitude_ps": abs(phasor) * 1e12, "real_ps": phasor.real * 1e12,
                         "imaginary_ps": phasor.imag * 1e12, "cpu_s": cpu}
        print(f"{path}: {abs(phasor) * 1e12:.3f} ps amplitude, {cpu / 60:.2f} CPU-minutes", flush=True)
    (folder / "shares.json").write_text(json.dumps(results, indent=1))
    return results


def plot_budget(budget_path, png, title):
    """Each source's share of the output's phase noise, and the sum, from a budget.json."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    path = Path(budget_path)
    if not path.is_file():
        raise NoiseError(f"{path}: no budget")
    record = json.loads(path.read_text())
    frequency = np.array(record["frequency_hz"])
    f_out = record["n_target"] * F_REF
    figure, axis = plt.subplots(figsize=(7.5, 4.8))
    order = sorted(record["sources"], key=lambda name: -record["rms_ps"][name])
    for name in order:
        density = np.array(record["sources"][name])
        if np.all(density <= 0):
            continue
        axis.semilogx(frequency, phase_noise_dbc(np.maximum(density, 1e-60), f_out),
                      label=f"{name}, {record['rms_ps'][name]:.2f} ps")
    total = sum(np.array(record["sources"][name]) for name in order)
    axis.semilogx(frequency, phase_noise_dbc(total, f_out), color="black", linewidth=2,
                  label=f"sum, {record['total_ps']:.2f} ps rms")
    axis.set_ylim(-170, -60)
    axis.set_xlabel("offset from the carrier (Hz)")
    axis.set_ylabel("phase noise at the output (dBc/Hz)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize="x-small", loc="upper right")
    axis.set_title(title, fontsize="small")
    figure.tight_layout()
    figure.savefig(png, dpi=100)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)
    shares = commands.add_parser("shares", help="the supply tone on each path alone, in signoff's environment")
    shares.add_argument("folder")
    shares.add_argument("setting", nargs=3, type=int, metavar=("RANGE", "BAND", "FINE"))
    plot = commands.add_parser("plot", help="plot a model bench run's budget.json")
    plot.add_argument("budget")
    plot.add_argument("png")
    plot.add_argument("--title", default="noise budget, estimate")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "plot":
            plot_budget(arguments.budget, arguments.png, arguments.title)
        elif arguments.command == "shares":
            corner = spice.Corner()
            # the shares runs carry no kicks, so the period is only a guess for the deck
            supply_shares(corner, tuple(arguments.setting), 1 / F_OUT, arguments.folder)
    except (NoiseError, spice.SpiceError, measure.MeasureError, fits.FitError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
