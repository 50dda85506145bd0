"""The loop's design: filter gains and registers, the TDC trim, and the designed response."""

import functools
import math

import numpy as np

F_REF = 100e6
T_REF = 1 / F_REF
BANDWIDTH = 1e6

# settled: the output's time error, averaged over each reference cycle, within this band of its
# final mean for the rest of the run
SETTLE_BAND_S = 100e-12

# Reference cycles from a phase error to the fine code's first effect on the divider edge beyond
# the DCO's own cycle: the sampling edge, the registered TDC word and the filter's three stages
LOOP_DELAY_CYCLES = 4
PHASE_MARGIN_DEG = 55

# tdc_cal's aim: a count sum of 50 over both half periods, and the coarse step's reach
TDC_TARGET_SUM = 50
TDC_COARSE_REACH = 3

# register scales, in fine codes per half LSB
KP_SCALE = 32
KI_SCALE = 2048


class DesignError(ValueError):
    pass


@functools.lru_cache(maxsize=None)
def normalised_gains(delay=LOOP_DELAY_CYCLES, bandwidth=BANDWIDTH, margin=PHASE_MARGIN_DEG, f_ref=F_REF):
    """kp and ki times the loop's gain k, for the sampled loop with its latency.

    Per reference cycle the open loop is L(z) = k (kp + ki / (1 - 1/z)) / (z - 1) / z^delay,
    so it depends on k kp and k ki alone. Over a grid of both we keep the pair with at least
    `margin` degrees of phase margin and a closed-loop -3 dB bandwidth within 10% of
    `bandwidth` that has the largest integral gain.
    """
    f = np.logspace(4, math.log10(0.49 * f_ref), 400)
    zi = np.exp(-2j * math.pi * f / f_ref)
    gp = np.logspace(-2.5, -0.3, 100)[:, None, None]
    gi = np.logspace(-4, -1.3, 100)[None, :, None]
    loop = (gp + gi / (1 - zi)) * zi / (1 - zi) * zi ** delay
    below = np.abs(loop) < 1
    crossing = np.argmax(below, axis=2)
    at_crossing = np.take_along_axis(loop, crossing[..., None], axis=2)[..., 0]
    phase_margin = np.degrees(np.angle(-at_crossing))
    closed = np.abs(loop / (1 + loop))
    corner = f[np.argmax(closed < 1 / math.sqrt(2), axis=2)]
    usable = below.any(axis=2) & (phase_margin >= margin) & (closed[..., -1] < 1 / math.sqrt(2))
    near = usable & (np.abs(np.log(corner / bandwidth)) < math.log(1.1))
    if not near.any():
        raise DesignError(f"no gains give {margin} degrees and {bandwidth:.3g} Hz with a delay of {delay} cycles")
    # the PI zero sets the slow tail of the settling, so the largest integral gain wins
    i, j = np.unravel_index(np.argmax(np.where(near, np.broadcast_to(gi[..., 0], near.shape), -np.inf)), near.shape)
    return float(gp[i, 0, 0]), float(gi[0, j, 0]), float(phase_margin[i, j]), float(corner[i, j])


def loop_gain(kdco_hz, step_s, f_out, f_ref=F_REF):
    """k, the phase the loop moves in TDC LSB per reference cycle for one fine code.

    One code moves the output by kdco_hz, which moves the divider edge by kdco/f_out of a
    reference period per cycle, that is k = kdco / f_out * T_ref / step LSB per cycle.
    """
    if kdco_hz <= 0 or step_s <= 0:
        raise DesignError(f"DCO gain {kdco_hz} Hz and TDC step {step_s} s must be positive")
    return kdco_hz / f_out / (f_ref * step_s)


def loop_gains(kdco_hz, step_s, f_out, f_ref=F_REF, bandwidth=BANDWIDTH):
    """Proportional and integral gains, in fine codes per TDC LSB, for a type-II loop."""
    k = loop_gain(kdco_hz, step_s, f_out, f_ref)
    gp, gi, _, _ = normalised_gains(bandwidth=bandwidth, f_ref=f_ref)
    return gp / k, gi / k


def gain_registers(kp, ki):
    """Register codes: kp in 1/32 code per half LSB, ki in 1/2048 code per half LSB."""
    kp_code = round(kp / 2 * KP_SCALE)
    ki_code = round(ki / 2 * KI_SCALE)
    if not (1 <= kp_code <= 255 and 1 <= ki_code <= 255):
        raise DesignError(f"gains kp={kp:.3f}, ki={ki:.5f} do not fit the registers ({kp_code}, {ki_code})")
    return kp_code, ki_code


def register_gains(kp_code, ki_code):
    """kp and ki in fine codes per TDC LSB, as the registers hold them."""
    return 2 * kp_code / KP_SCALE, 2 * ki_code / KI_SCALE


def cancellation_register(step_s, n, f_ref=F_REF):
    """kc, the DCO period over the trimmed TDC step, in 8.8 fixed point (51/N after a good trim)."""
    code = round(1 / (n * f_ref) / step_s * 256)
    if not 0 < code < 65536:
        raise DesignError(f"cancellation gain {code / 256:.3f} does not fit its register")
    return code


def n_word(n):
    integer = int(math.floor(n))
    fraction = round((n - integer) * 65536)
    return (integer << 16) | fraction


def tdc_trim(tdc):
    """The coarse and PVT_CAP codes that tdc_cal settles on, from the line's fitted law.

    The count sum over both half periods is about T_REF over the step. tdc_cal steps the
    coarse code from 1 at PVT_CAP 32 until the sum is within COARSE_REACH of 50, an end is
    reached or the direction turns, then walks PVT_CAP to the code whose sum lies nearest 50.
    """
    def step(code, coarse):
        return (tdc["step_zero"] + tdc["step_code"] * code) * tdc["coarse_factors"][coarse]

    coarse, moved = 1, None
    while True:
        total = T_REF / step(32, coarse)
        up = total < TDC_TARGET_SUM
        if abs(total - TDC_TARGET_SUM) <= TDC_COARSE_REACH or (up and coarse == 3) or (not up and coarse == 0) \
                or (moved is not None and moved != up):
            break
        coarse, moved = coarse + (1 if up else -1), up
    code = min(range(64), key=lambda candidate: abs(T_REF / step(candidate, coarse) - TDC_TARGET_SUM))
    failed = code in (0, 63) and abs(T_REF / step(code, coarse) - TDC_TARGET_SUM) > 0.5
    return coarse, code, step(code, coarse), failed


def step_inputs(step_s, cycles, extra_s=0.0, offset_hz=0.0, f_out=1.0):
    """The reference's lead over the DCO at each of cycles + 1 edges, before the loop acts.

    The step arrives at edge 0, a first divider cycle longer than N adds extra_s from edge 1
    on, and a DCO that runs offset_hz above f_out gains offset_hz / f_out of a period per cycle.
    """
    edges = np.arange(cycles + 1)
    return step_s + extra_s * (edges >= 1) - edges * offset_hz / f_out * T_REF


def designed_response(gain_p, gain_i, inputs, delay=LOOP_DELAY_CYCLES):
    """Phase error at each reference edge of the linear sampled loop, for the given inputs.

    gain_p and gain_i are k kp and k ki (per cycle). The DCO's phase follows
    y[j] = y[j - 1] + k kp e[j - 1 - delay] + k ki (e[0] + ... + e[j - 1 - delay]), which is
    the open loop that normalised_gains designs.
    """
    inputs = np.asarray(inputs, dtype=float)
    if inputs.ndim != 1 or inputs.size < 2 or not np.all(np.isfinite(inputs)):
        raise DesignError("the designed response needs at least two finite inputs")
    if delay < 0:
        raise DesignError("the loop's delay cannot be negative")
    errors = np.zeros(inputs.size)
    phase = 0.0
    total = 0.0
    sums = np.zeros(inputs.size)
    for j in range(inputs.size):
        source = j - 1 - delay
        if source >= 0:
            phase += gain_p * errors[source] + gain_i * sums[source]
        errors[j] = inputs[j] - phase
        total += errors[j]
        sums[j] = total
    return errors


# band search: divider edges at ratio 8 over 64 reference cycles
SEARCH_RATIO = 8
SEARCH_CYCLES = 64


def search_count(frequency_hz, f_ref=F_REF):
    """Divider edges that a band-search trial counts, to the nearest edge."""
    return int(round(frequency_hz / SEARCH_RATIO * SEARCH_CYCLES / f_ref))


def band_search(count, n):
    """Range and band as the logic's band_search picks them, with count(range, band) giving each
    trial's count at fine code 128.

    A binary search over the range at band 8 keeps the nearer of the last range below 8 N and
    the one above it, and a binary search over the band plus a trial of its neighbour keeps the
    nearer of the two bands either side of 8 N. Distances are in eighths of a count.
    """
    target = 8 * n
    fixed = math.floor(target * 8)

    def judge(value):
        return value < target, abs(value * 8 - fixed)

    low_known = high_known = False
    low_distance = high_distance = 0
    result, current = 0, 4
    for bit in (2, 1, 0):
        below, distance = judge(count(current, 8))
        if bit == 0:
            kept = current if below else result
            low_final = distance if below else low_distance
            high_final = high_distance if below else distance
            known = (below or low_known) and (not below or high_known)
            range_code = kept + 1 if known and high_final < low_final and kept != 7 else kept
            break
        if below:
            result, low_distance, low_known = current, distance, True
        else:
            high_distance, high_known = distance, True
        current = (current if below else result) | (1 << (bit - 1))

    band_result = low_band = low_distance = high_distance = 0
    band = 8
    for bit in (3, 2, 1, 0):
        below, distance = judge(count(range_code, band))
        if below:
            band_result, low_band, low_distance = band, band, distance
        else:
            high_distance = distance
        if bit == 0:
            break
        band = (band if below else band_result) | (1 << (bit - 1))
    if below and band == 15:
        neighbour = 14
    elif below:
        neighbour = band + 1
    else:
        neighbour, low_band = band_result, band_result
    _, distance = judge(count(range_code, neighbour))
    if neighbour == 14 and low_band == 15:
        return range_code, 15
    if neighbour == low_band:
        return range_code, low_band if distance <= high_distance else low_band + 1
    return range_code, low_band if low_distance <= distance else neighbour
