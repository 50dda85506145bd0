"""Cycle model of the loop filter's arithmetic in a sampled loop, one step a reference cycle.

    python3 -m caddis.cycle_model --kdco-mhz 0.55 --step-ps 199

The filter follows rtl/loop_filter.sv: mid-rise error in half LSB, gain products registered
with the gear (which the filter takes a cycle late), integrator and fine word in 1/4096 code
with a first-order dither, and the gear's release share on the edge where the gear drops. The DCO
is linear in its fine code. The TDC reads the phase error after an ideal cancellation of the
modulator's pattern, or, given N, the error with the pattern on it less the filter's own
cancellation.
"""

import argparse
import sys

import numpy as np

from caddis import design

FRACTION = 4096
LINE_CELLS = 28


def mash_errors(n, cycles, seed=0xACE1):
    """The modulator's accumulated error at each reference edge in 1/65536 DCO period, as
    rtl/mash11.sv forms q_acc, with the pseudo-random LSB on a non-zero fraction."""
    fraction = round((n - int(n)) * 65536)
    first = second = 0
    lfsr = seed
    errors = []
    for _ in range(cycles):
        dither = int(fraction != 0 and lfsr & 1)
        total1 = first + fraction + dither
        total2 = second + first
        errors.append(65536 - first if total2 >> 16 else -first)
        first, second = total1 & 0xFFFF, total2 & 0xFFFF
        lfsr = (lfsr >> 1) ^ (0xB400 if lfsr & 1 else 0)
    return np.array(errors)


def cancellation(q_acc, kc_code):
    """The filter's cancellation in half LSB: kc rounded to 4.4 times q_acc to 1/256 period."""
    short = min(255, (kc_code >> 4) + ((kc_code >> 3) & 1))
    return (short * (int(q_acc) >> 8) + 1024) >> 11


def tdc_word(error_s, step_s, offset_s=0.0):
    """Mid-rise error in half LSB, sign x (2 count + 1), from a line of LINE_CELLS cells."""
    count = int(max(0.0, abs(error_s) - offset_s) // step_s)
    count = min(count, LINE_CELLS)
    return (2 * count + 1) * (1 if error_s >= 0 else -1)


class Filter:
    """The filter's registers from the TDC word to the fine code."""

    def __init__(self, kp_code, ki_code, fine):
        self.kp, self.ki = kp_code, ki_code
        self.word = 0
        self.error = 0
        self.proportional_product = 0
        self.integral_product = 0
        self.gear_delayed = False
        self.geared = False
        self.integrator = fine * FRACTION
        self.dither = 0
        self.fine = fine

    def clock(self, error_half, gear, hold=False):
        """One reference edge: error_half is the TDC's word for the edge before, which the logic
        registers on this edge, and gear the sequencer's gear on this edge. Returns the fine
        code from this edge on."""
        shift = 8 if self.geared else 7
        proportional = self.proportional_product << shift
        operand = self.integral_product << (3 if self.geared else 1)
        share = proportional >> 1 if self.geared and not self.gear_delayed else 0
        integrator = min(max(self.integrator, 0), 256 * FRACTION - 1)
        total = integrator + proportional + (self.dither << 8)
        if not hold:
            self.integrator = integrator + operand + share
            if total < 0:
                self.fine = 0
            elif total >= 256 * FRACTION:
                self.fine = 255
            else:
                self.fine = total // FRACTION
                self.dither = (total >> 8) & 15

        self.proportional_product = self.error * self.kp
        self.integral_product = self.error * self.ki
        self.geared = self.gear_delayed
        self.gear_delayed = gear
        self.error = self.word
        self.word = error_half
        return self.fine


def settling_run(kdco_hz, step_s, fine_offset, phase_s, hold_cycles, gear_cycles, cycles, f_out=7.5e8,
                 tdc_offset_s=0.0, lock_fine=128, n=None, registers=None):
    """Averaged phase error (s) at each reference edge and the fine code, for a start held at
    lock_fine + fine_offset for hold_cycles, then acquisition with the gear for gear_cycles.

    With n, the TDC reads the error plus the modulator's accumulated error at that N, and the
    filter takes off its cancellation, so the line's steps fall where the pattern puts them.
    registers gives kp and ki codes in place of the designed ones.
    """
    kp_code, ki_code = registers or design.gain_registers(*design.loop_gains(kdco_hz, step_s, f_out))
    loop_filter = Filter(kp_code, ki_code, lock_fine + fine_offset)
    pattern = mash_errors(n, cycles) if n is not None else np.zeros(cycles, dtype=int)
    kc_code = design.cancellation_register(step_s, f_out / design.F_REF) if n is not None else 0
    registered = 0
    error = phase_s
    errors, codes = [], []
    for cycle in range(cycles):
        acquiring = cycle >= hold_cycles
        gear = acquiring and cycle < hold_cycles + gear_cycles
        fine = loop_filter.clock(registered, gear, hold=not acquiring)
        registered = 0
        if acquiring:
            sampled = error + pattern[cycle] / 65536 / f_out
            registered = tdc_word(sampled, step_s, tdc_offset_s) - cancellation(pattern[cycle], kc_code)
        errors.append(error)
        codes.append(fine)
        error -= (fine - lock_fine) * kdco_hz / f_out * design.T_REF
    return np.array(errors), np.array(codes), kp_code, ki_code


def settle_time(errors, band_s=design.SETTLE_BAND_S):
    """Time from the first edge to the cycle after which the error stays within band_s of zero."""
    outside = np.nonzero(np.abs(errors) > band_s)[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] == errors.size - 1:
        raise ValueError("the loop did not settle within the run")
    return (outside[-1] + 1) * design.T_REF


def release_steps(codes, proportional, release):
    """Largest change of the fine code across the release, less that of its proportional term."""
    window = slice(max(release - 2, 1), release + 4)
    code_steps = np.abs(np.diff(codes)[window.start - 1:window.stop - 1])
    term_steps = np.abs(np.diff(proportional)[window.start - 1:window.stop - 1])
    return float(np.max(code_steps - term_steps))


def starts(count, seed=7):
    """Fine offsets of both signs, 16 codes, each with a start phase within 0.5 ns of zero. The
    hold then moves the phase the way the offset drives it, as in the settling run."""
    generator = np.random.default_rng(seed)
    return [(16 * (1 if index % 2 else -1), generator.uniform(-0.5e-9, 0.5e-9)) for index in range(count)]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--kdco-mhz", type=float, required=True)
    parser.add_argument("--step-ps", type=float, required=True)
    parser.add_argument("--gear-cycles", type=int, default=100)
    parser.add_argument("--hold-cycles", type=int, default=33)
    parser.add_argument("--starts", type=int, default=32)
    arguments = parser.parse_args(argv)
    times = []
    for fine_offset, phase in starts(arguments.starts):
        errors, _, kp_code, ki_code = settling_run(arguments.kdco_mhz * 1e6, arguments.step_ps * 1e-12, fine_offset,
                                                   phase, arguments.hold_cycles, arguments.gear_cycles, 400)
        times.append(settle_time(errors))
    print(f"registers kp {kp_code}, ki {ki_code}, gear {arguments.gear_cycles} cycles, {len(times)} starts")
    print(f"settle_min_us = {min(times) * 1e6:.3f}")
    print(f"settle_max_us = {max(times) * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
