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

from caddis import design, fits, measure, noise, spice

ROOT = Path(__file__).resolve().parent.parent

F_REF = design.F_REF
T_REF = design.T_REF
DEFAULT_N = 7.5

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
SEARCH_WATCH_S = 1e-6
MAX_RUNS = 4
Q_DELAY = 2
# lock_detect's window at reset, in TDC steps, and the cycles over which the phase error is
# averaged to take out the modulator's pattern
LOCK_WINDOW_LSB = 2
WINDOW_AVERAGE_CYCLES = 8

# The model TDC's windows in compensation mode, from the gate delays of tdc_model: the ramp runs
# 4 ps longer than the high phase and 16 ps shorter than the low phase before its flops sample it
COMP_WINDOW_SHIFTS_S = (4e-12, -16e-12)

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


class ModelError(fits.FitError):
    pass


# Small pieces of SPICE

# DCO tuning

# TDC line

# Divider and PFD timing

# Bias and regulator start

# The measurements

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
    return spice.vlnggen(folder, "caddis_logic.so",
                        options + ["--top-module", "caddis_cosim"] + [str(source) for source in sources])


def comp_sum(tdc, code, coarse):
    """The model TDC's count sum over both half periods in compensation mode."""
    step = fits.trimmed_step(tdc, code, coarse)
    if not step > 0:
        raise ModelError(f"the TDC law gives no step at PVT_CAP {code}, coarse {coarse}")
    return sum(min(28, math.floor((T_REF / 2 + shift) / step)) for shift in COMP_WINDOW_SHIFTS_S)


def model_trim(tdc):
    """The coarse and PVT_CAP codes that tdc_cal holds on the model's TDC.

    design.tdc_trim takes the code nearest a sum of 50 on the continuous law, but the logic
    counts whole taps and its walk from PVT_CAP 32 stops at the first code whose sum is 50, or
    at the nearer of the two codes across 50 (the later on a tie). That is often a code or two
    short of the nearest one, and the gains must be set for the code that is held.
    """
    coarse, moved = 1, None
    while True:
        total = comp_sum(tdc, 32, coarse)
        up = total < design.TDC_TARGET_SUM
        if abs(total - design.TDC_TARGET_SUM) <= design.TDC_COARSE_REACH or (up and coarse == 3) \
                or (not up and coarse == 0) or (moved is not None and moved != up):
            break
        coarse, moved = coarse + (1 if up else -1), up
    code, previous = 32, None
    while True:
        total = comp_sum(tdc, code, coarse)
        above = total > design.TDC_TARGET_SUM
        if total == design.TDC_TARGET_SUM:
            return coarse, code
        if previous is not None and (previous[1] > design.TDC_TARGET_SUM) != above:
            nearer = abs(previous[1] - design.TDC_TARGET_SUM) < abs(total - design.TDC_TARGET_SUM)
            return coarse, previous[0] if nearer else code
        if (above and code == 63) or (not above and code == 0):
            return coarse, code
        previous = (code, total)
        code += 1 if above else -1


def logic_parameters(blocks, n_target, range_code, band, held=None):
    """The logic's parameters, with the search started from range_code and band. The gains and
    kc are set for that range and band and the trim that tdc_cal is predicted to hold, or for
    held, the (range, band, PVT_CAP, coarse) that a run read back."""
    law = blocks["law"]
    f_target = n_target * F_REF
    coarse, code = model_trim(blocks["tdc"])
    step = fits.trimmed_step(blocks["tdc"], code, coarse)
    gain_range, gain_band = range_code, band
    if held is not None:
        gain_range, gain_band, code, coarse = held
        step = fits.trimmed_step(blocks["tdc"], code, coarse)
    kdco = fits.fine_gain(law, gain_range, gain_band, 128)
    kp, ki = design.loop_gains(kdco, step, f_target)
    kp_code, ki_code = design.gain_registers(kp, ki)
    # band search counts divider edges at ratio 8 over 64 reference cycles, 12.5 MHz a count
    count_hz = 8 * F_REF / 64
    kdco_search = fits.fine_gain(law, range_code, band, 128)
    return {"N_WORD": design.n_word(n_target), "KP": kp_code, "KI": ki_code,
            "KC": design.cancellation_register(step, n_target), "Q_DELAY": Q_DELAY, "GEAR_CYCLES": GEAR_CYCLES,
            "HOLD_CYCLES": 0, "PRESET": 0, "BAND_OVR": band, "FINE_OVR": 128, "PVT_OVR": 32, "OUT_INVERT": 0,
            "OUT_INVERT_EXT": 0, "FINE_PER_COUNT": round(count_hz / kdco_search)}


def registers_match(blocks, n_target, figures, held):
    """Whether gains and kc set for the held (range, band, PVT_CAP, coarse) fill the registers as
    the run's own did."""
    again = logic_parameters(blocks, n_target, figures["range_override"], figures["band_override"], held)
    return all(again[key] == figures["parameters"][key] for key in ("KP", "KI", "KC"))


def vector(names):
    return "[" + " ".join(names) + "]"


def control_code(name, prefix, width, threshold):
    """Control lines that read a bus from its bridged bits at the last time point into `name`."""
    # a vector's element compares only once it is a scalar of its own
    lines = [f"let {name} = 0"]
    for bit in range(width):
        lines += [f"let probe = v({prefix}{bit})", "let bit_level = probe[last]",
                  f"let {name} = {name} + {1 << bit} * (bit_level gt {threshold:g})"]
    return "\n".join(lines)


def run_checks(settings, trim, vdd, limit):
    """Control lines that stop the run where compensation mode ends and where the band search
    ends, and cut it short there unless the trim is `trim` (PVT_CAP x 4 + coarse) and then the
    range and band are among `settings` (range x 16 + band). They leave two if blocks open, so
    the rest of the run and two `end` lines must follow."""
    half = vdd / 2
    stops = f"stop when v(lock_level) > 0.5\nstop when time > {limit:.6e}\nresume\nlet last = length(time) - 1"
    trim_code = "\n".join([control_code("held_pvt", "xtdc.a_pvt", 6, 0.5),
                           control_code("held_coarse", "xtdc.a_coarse", 2, 0.5)])
    setting_code = "\n".join([control_code("held_range", "xdco.a_range", 3, half),
                              control_code("held_band", "xdco.a_band", 4, half)])
    return f"""delete all
stop when v(comp_level) > 0.5
{stops}
delete all
stop when v(comp_level) < 0.5
{stops}
{trim_code}
if 4 * held_pvt + held_coarse <> {trim}
  let cut = time[last]
  echo held_pvt = $&held_pvt
  echo held_coarse = $&held_coarse
  echo trim_cut_s = $&cut
else
delete all
* the search holds the fine code at 128, so its first move marks the end of the search
stop when v(xdco.a_fine0) > {half:g}
stop when v(xdco.a_fine7) < {half:g}
{stops}
{setting_code}
let setting = 16 * held_range + held_band
let found = 0
compose accepted values {' '.join(str(setting) for setting in settings)}
let index = 0
while index < length(accepted)
  if accepted[index] = setting
    let found = 1
  end
  let index = index + 1
end
if found = 0
  let cut = time[last]
  echo held_range = $&held_range
  echo held_band = $&held_band
  echo search_cut_s = $&cut
else
delete all
{stops}
"""


def model_deck(corner, blocks, n_target, lor, pins, check=None):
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
    code_nodes, first_stop, checked, check_end, comp_bridge = "", "stop when v(lock_level) > 0.5", "", "", ""
    if check is not None:
        settings, trim = check
        code_nodes = " v(comp_level) " + " ".join(f"v(xdco.a_{name})" for name in
                                                  ["fine0", "fine7"] + [f"range{bit}" for bit in range(3)]
                                                  + [f"band{bit}" for bit in range(4)]) \
            + " " + " ".join(f"v(xtdc.a_{name})" for name in [f"pvt{bit}" for bit in range(6)]
                             + ["coarse0", "coarse1"])
        # comp and the fine code stay low until the logic's reset ends
        first_stop = f"stop when time > {GOOD_RISE_S + SEARCH_WATCH_S:.6e}"
        checked = run_checks(settings, trim, corner.vdd, lock_limit)
        check_end = "end\nend\n"
        comp_bridge = "acomp [comp] [comp_level] model_out\n"
    return f"""caddis-clock loop model, corner {corner.name}, N {n_target}
.param vdd={corner.vdd}
.temp {corner.temp}
.include {ROOT / 'model' / 'loop_model.spice'}

vsupply vdd 0 {{vdd}}

* supply_good pulses high first, because the logic's wrapper passes its outputs only after a
* falling reset, and then rises at {GOOD_RISE_S * 1e9:g} ns
vgood good_source 0 pwl(0 {{vdd}} {GOOD_LOW_S:.6e} {{vdd}} {GOOD_LOW_S + fits.EDGE_S:.6e} 0
+ {GOOD_RISE_S:.6e} 0 {GOOD_RISE_S + fits.EDGE_S:.6e} {{vdd}})
vref ref_source 0 pulse(0 {{vdd}} {REF_DELAY_S:.6e} 50p 50p {T_REF / 2 - 50e-12:.6e} {T_REF:.6e})
vgate gate_source 0 {{vdd}}
vbypass bypass_source 0 0
ain [ref_source gate_source good_source bypass_source] [ref_free gate d_rst_n d_bypass] model_in
aref [ref_free gate] d_ref model_and

alogic {vector(inputs)}
+ {vector(outputs)} logic_model

* range and coarse trims that the logic does not drive stay at 0
{undriven}

xbias 0 en_bias bias bias_model tau={start['bias_settle_s'] / math.log(1 / fits.SETTLE_FRACTION):.6e}
xldo vdd 0 en_ldo bias vreg ldo_model tau={start['regulator_settle_s'] / math.log(1 / fits.SETTLE_FRACTION):.6e}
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
{comp_bridge}
* ngspice drops the first parameter of an OSDI model card written as name(param, so keep the space
.model dco_ring_fit dco_phase (t_base={law['t_zero']:.6e} t_band={law['t_band']:.6e}
+ {fits.fine_weight_parameters(law)}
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
save v(vreg) v(lock_level){code_nodes}
{first_stop}
stop when time > {lock_limit:.6e}
tran {MODEL_STEP_S:.4g} {whole_run:.6e}
{checked}let last = length(time) - 1
let now = time[last]
let level = v(lock_level)
if level[last] > 0.5
  let locked = now
  echo lock_seen_s = $&locked{after_lock}
else
  echo no lock by $&now
end
{check_end}eprvcd {probes} > events.vcd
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


def accepted_settings(blocks, n_target, figures, trim):
    """Range x 16 + band of every setting whose gains fill the registers as the run's own, at
    the trim (PVT_CAP, coarse)."""
    return [16 * range_code + band for range_code in range(8) for band in range(16)
            if registers_match(blocks, n_target, figures, (range_code, band) + tuple(trim))]


def run_model(corner, blocks, folder, n_target, lor, rtl=ROOT / "rtl", held=None, check=False):
    pins = logic_pins((rtl / "sim" / "caddis_cosim.sv").read_text())
    law = blocks["law"]
    # the search starts from the range and band predicted for the target
    if blocks["has_range"]:
        range_code, band, _ = fits.logic_setting(law, n_target * F_REF)
    else:
        range_code, band = fits.nearest_setting(law, n_target * F_REF, [law["range_ref"]])
    parameters = logic_parameters(blocks, n_target, range_code, band, held)
    parameters["RANGE_OVR"] = range_code
    folder.mkdir(parents=True, exist_ok=True)
    build_logic(folder, parameters, rtl)
    osdi = folder / "dco_phase.osdi"
    result = subprocess.run(["openvaf", str(ROOT / "model" / "dco_phase.va"), "-o", str(osdi)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not osdi.is_file():
        raise ModelError("openvaf failed on model/dco_phase.va:\n" + result.stdout + result.stderr)
    coarse, code = model_trim(blocks["tdc"])
    if held is not None:
        code, coarse = held[2:]
    search = None
    if check:
        own = {"range_override": range_code, "band_override": band, "parameters": parameters}
        search = (accepted_settings(blocks, n_target, own, (code, coarse)), 4 * code + coarse)
    log, cpu = spice.run_ngspice(model_deck(corner, blocks, n_target, lor, pins, search), folder, "model")
    events = read_vcd(folder / "events.vcd")
    figures = {"cpu_s": cpu, "band_override": band, "range_override": range_code, "kp_code": parameters["KP"],
               "ki_code": parameters["KI"], "kc_code": parameters["KC"], "parameters": parameters,
               "gains_at": (range_code, band, code, coarse) if held is None else held}
    printed = spice.parse_figures(log)
    end = max(times[-1] for times, _ in events.values() if times.size)
    figures["run_us"] = float(end * 1e6)
    return figures, events, printed


def held_runs(run, blocks, n_target):
    """Model runs until the gains and kc follow the codes that the logic holds.

    run(index, held) makes run number index with the gains and kc set for held, or for the
    prediction where held is None. A run is cut where compensation mode or the band search ends
    if the trim or the search gives other registers than it was built with, and the next run is
    built for what it held. Every run stops at the same points, so up to the cut it repeats the
    one before. Where the codes held at lock give other registers, the run is repeated too.
    Equal registers give the same logic, so that run would repeat this one exactly.
    """
    held, runs, cpu, notes = None, 0, 0.0, []
    while True:
        if runs == MAX_RUNS:
            raise ModelError(f"the gains still followed other codes than were held after {runs} runs")
        figures, events, printed = run(runs + 1, held)
        runs += 1
        cpu += figures["cpu_s"]
        predicted = figures["gains_at"]
        if "trim_cut_s" in printed:
            held = predicted[:2] + (int(printed["held_pvt"]), int(printed["held_coarse"]))
            notes.append(f"run {runs} cut where compensation mode ended")
            continue
        if "search_cut_s" in printed:
            held = (int(printed["held_range"]), int(printed["held_band"])) + predicted[2:]
            notes.append(f"run {runs} cut where the band search ended")
            continue
        try:
            at_lock = held_setting(events, GOOD_RISE_S)
        except ModelError:
            notes.append("with no lock to read back")
            break
        if at_lock == predicted:
            break
        if registers_match(blocks, n_target, figures, at_lock):
            notes.append("range {}, band {}, PVT_CAP {} and coarse {} were held at lock, with the same "
                         "registers".format(*at_lock))
            figures["trim"] = at_lock[2:]
            break
        # band tracking after the search can move the band again in the next run, so the codes
        # held at lock start one more run at most
        if any("at lock" in text for text in notes):
            notes.append("range {}, band {}, PVT_CAP {} and coarse {} were held at lock".format(*at_lock))
            figures["trim"] = at_lock[2:]
            break
        held = at_lock
        notes.append(f"run {runs} held other codes at lock")
    figures["cpu_s"] = cpu
    note = "".join(f", {text}" for text in notes) or ", as predicted and held"
    return figures, events, printed, runs, note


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
        corner = spice.Corner()
        n_target = float(os.environ.get("SIGNOFF_N_TARGET") or DEFAULT_N)
        if not 5.0 <= n_target <= 8.0:
            raise ModelError(f"n_target {n_target} lies outside 5.0 to 8.0")
        folder = corner.folder
        # The supply tone adds a microsecond of the DCO and regulator (about 2 CPU-minutes) and no
        # row takes its figures yet, so it runs only when asked.
        blocks = fits.measure_blocks(corner, folder / "blocks", tone=arguments.tone)
        print_fit(blocks)
        lor = True
        figures, events, printed, runs, note = held_runs(
            lambda index, held: run_model(corner, blocks, folder / f"run{index}", n_target, lor, held=held,
                                          check=True), blocks, n_target)
    except (fits.FitError, spice.SpiceError, design.DesignError, measure.MeasureError) as error:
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
            trim = figures.get("trim", figures["gains_at"][2:])
            window, start = window_time(events, GOOD_RISE_S, fits.trimmed_step(blocks["tdc"], *trim))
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
    if lor and locked and n_target == DEFAULT_N:
        try:
            noise.bench(corner, blocks, figures, events, printed, folder / "noise", n_target)
        except (fits.FitError, spice.SpiceError, measure.MeasureError, design.DesignError) as error:
            missing.append(f"noise budget: {error}")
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
