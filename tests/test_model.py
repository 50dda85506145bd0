from pathlib import Path

import numpy as np
import pytest

from caddis import design, fits, model

CASES = Path(__file__).resolve().parent / "cases"


def square(frequency, stop, step=5e-12, start=0.0, high=1.8):
    time = np.arange(0, stop, step)
    wave = np.where(np.sin(2 * np.pi * frequency * (time - start)) > 0, high, 0.0)
    wave[time < start] = 0.0
    return time, wave


def vcd(tmp_path, signals, scale="1 ps"):
    """A VCD file from {name: [(time_ps, level), ...]}, first entries under $dumpvars."""
    codes = {name: chr(33 + index) for index, name in enumerate(signals)}
    lines = [f"$timescale {scale} $end"]
    lines += [f"$var wire 1 {codes[name]} {name} $end" for name in signals]
    lines += ["$enddefinitions $end", "$dumpvars"]
    lines += [f"{changes[0][1]}{codes[name]}" for name, changes in signals.items()]
    lines.append("$end")
    later = sorted((time, name, level) for name, changes in signals.items() for time, level in changes[1:])
    for time, name, level in later:
        lines += [f"#{time}", f"{level}{codes[name]}"]
    path = tmp_path / "events.vcd"
    path.write_text("\n".join(lines) + "\n")
    return path


# SPICE text

def test_ports_skip_parameters_and_continuations():
    text = ".subckt dco vreg vdd\n+ en out w=2\n.ends\n.subckt pfd a b\n.ends\n"
    assert fits.subckt_ports(text, "dco") == ["vreg", "vdd", "en", "out"]
    with pytest.raises(fits.FitError):
        fits.subckt_ports(text, "ldo")


def test_bits_least_significant_first_and_range():
    assert fits.bit_levels(6, 4) == [0, 1, 1, 0]
    with pytest.raises(fits.FitError):
        fits.bit_levels(16, 4)


def test_instance_maps_ports_and_refuses_unknown():
    line = fits.instance("xs", "clk_switch", ["vdd", "dco", "lor", "out"], {"vdd": "vdd", "dco": "o", "out": "so"},
                          "low")
    assert line == "xs vdd o low so clk_switch"
    with pytest.raises(fits.FitError):
        fits.instance("xs", "clk_switch", ["vdd", "lor"], {"vdd": "vdd"})


# DCO

def test_segment_frequencies_and_averages():
    time, wave = square(0.75e9, 100e-9)
    vreg = np.full(time.size, 1.5)
    current = np.full(time.size, 1e-3)
    figures = fits.segment_figures(time, wave, vreg, current, [40e-9, 90e-9], 20e-9, 0.9)
    assert figures[0]["frequency_hz"] == pytest.approx(0.75e9, rel=1e-3)
    assert figures[1]["current_a"] == pytest.approx(1e-3)
    time, wave = square(1.5e9, 100e-9)
    assert fits.segment_figures(time, wave, vreg, current, [40e-9], 20e-9, 0.9)[0]["frequency_hz"] == \
        pytest.approx(1.5e9, rel=1e-3)


def test_segment_windows_one_for_each_segment():
    # 0.5 GHz up to 40 ns, then 1 GHz; a window reaching back past 40 ns reads between the two
    time, slow = square(0.5e9, 40e-9)
    later, fast = square(1e9, 60e-9, start=40e-9)
    time = np.concatenate([time, later[later >= 40e-9]])
    wave = np.concatenate([slow, fast[later >= 40e-9]])
    flat = np.ones(time.size)
    short, long = fits.segment_figures(time, wave, flat, flat, [60e-9, 60e-9], [15e-9, 30e-9], 0.9)
    assert short["frequency_hz"] == pytest.approx(1e9, rel=1e-3)
    assert long["frequency_hz"] < 0.95e9
    with pytest.raises(ValueError):
        fits.segment_figures(time, wave, flat, flat, [60e-9], [15e-9, 30e-9], 0.9)


def test_segment_without_edges_fails():
    time, wave = square(0.75e9, 100e-9, start=80e-9)
    flat = np.ones(time.size)
    with pytest.raises(fits.FitError):
        fits.segment_figures(time, wave, flat, flat, [40e-9], 20e-9, 0.9)


def test_tone_amplitude_beside_a_drift():
    time = np.linspace(0, 2e-6, 4001)
    value = 1.5 + 0.01 * time / 1e-6 + 0.002 * np.sin(2 * np.pi * 1e6 * (time - 0.5e-6) + 0.7)
    assert fits.tone_amplitude(time, value, 0.5e-6, 1.5e-6, 1e6) == pytest.approx(0.002, rel=1e-3)
    doubled = 1.5 + 0.004 * np.sin(2 * np.pi * 1e6 * time)
    assert fits.tone_amplitude(time, doubled, 0.5e-6, 1.5e-6, 1e6) == pytest.approx(0.004, rel=1e-3)
    with pytest.raises(fits.FitError):
        fits.tone_amplitude(time, value, 0.5e-6, 0.6e-6, 1e6)


def test_tone_figures_rejection_and_frequency():
    step = 2e-12
    time = np.arange(0, 1.2e-6, step)
    supply = 1.8 + 0.025 * np.sin(2 * np.pi * 1e6 * time)
    vreg = 1.5 + 0.0005 * np.sin(2 * np.pi * 1e6 * time)
    # 0.75 GHz moved by 5 MHz peak in phase with the supply: 200 MHz/V
    frequency = 0.75e9 + 5e6 * np.sin(2 * np.pi * 1e6 * time)
    phase = np.cumsum(frequency) * step
    out = np.where(np.sin(2 * np.pi * phase) > 0, 1.8, 0.0)
    figures = fits.tone_figures(time, out, vreg, supply, 0.1e-6, 1.1e-6, 0.9)
    assert figures["psrr_db"] == pytest.approx(20 * np.log10(50), abs=0.05)
    assert figures["passing"] == pytest.approx(0.02, rel=1e-3)
    assert figures["supply_hz_per_v"] == pytest.approx(200e6, rel=0.02)


def test_vreg_correction_sign():
    segment = {"frequency_hz": 0.75e9, "vreg_v": 1.51}
    assert fits.vreg_corrected(segment, 700e6, 1.50) == pytest.approx(0.75e9 - 7e6)


def test_tuning_runs_step_one_range_at_a_time():
    runs = fits.tuning_runs(True)
    assert runs[0][0] == (3, 8, 128)
    settings = fits.tuning_settings(True)
    assert sorted(code for code, band, fine in settings if (band, fine) == (8, 128)) == list(range(8))
    for run in runs:
        assert all(abs(after[0] - before[0]) <= 1 for before, after in zip(run, run[1:]))
    assert fits.tuning_runs(False) == [fits.tuning_settings(False)]
    assert {code for code, _, _ in fits.tuning_settings(False)} == {0}


def test_tuning_schedule_longer_after_a_range_step():
    settings = [(3, 8, 128), (3, 0, 128), (4, 8, 128), (5, 8, 128)]
    ends = fits.tuning_schedule(settings, False)
    lengths = np.diff([0] + ends)
    assert lengths == pytest.approx([fits.FIRST_SEGMENT_S, fits.CODE_SEGMENT_S, fits.RANGE_SEGMENT_S,
                                     fits.RANGE_SEGMENT_S])
    with_tone = fits.tuning_schedule(settings, True)
    assert with_tone[:4] == ends and with_tone[-1] - with_tone[-2] == pytest.approx(fits.TONE_S)
    assert len(fits.segment_windows(settings, True)) == len(with_tone)
    windows = fits.segment_windows(settings, False)
    assert windows == pytest.approx([fits.FIRST_WINDOW_S, fits.WINDOW_S, fits.RANGE_WINDOW_S, fits.RANGE_WINDOW_S])
    assert fits.RANGE_WINDOW_S > fits.WINDOW_S
    assert all(window < length for window, length in zip(windows, lengths))


def test_vreg_sensitivity_sign_and_refusal():
    nominal = {"frequency_hz": 0.70e9, "vreg_v": 1.46}
    raised = {"frequency_hz": 0.705e9, "vreg_v": 1.51}
    assert fits.vreg_sensitivity(nominal, raised) == pytest.approx(100e6)
    assert fits.vreg_sensitivity(raised, nominal) == pytest.approx(100e6)
    slower = dict(raised, frequency_hz=0.695e9)
    assert fits.vreg_sensitivity(nominal, slower) == pytest.approx(-100e6)
    with pytest.raises(fits.FitError):
        fits.vreg_sensitivity(nominal, dict(raised, vreg_v=1.462))


def law_points(law, settings):
    return [setting + (fits.tuned_frequency(law, *setting),) for setting in settings]


RANGES = [0.52, 0.66, 0.83, 1.0, 1.17, 1.32, 1.5, 1.66]


def test_tuning_law_recovered():
    law = {"t_zero": 2.4e-9, "t_band": -68e-12, "t_fine": -0.9e-12, "range_factors": RANGES, "range_ref": 3}
    fitted = fits.fit_tuning(law_points(law, fits.tuning_settings(True)), 3)
    for name in ("t_zero", "t_band", "t_fine"):
        assert fitted[name] == pytest.approx(law[name], rel=1e-6)
    assert fitted["range_factors"] == pytest.approx(RANGES, rel=1e-6)
    assert fitted["error_pct"] < 1e-6


def test_tuning_law_without_range():
    law = {"t_zero": 2.4e-9, "t_band": -68e-12, "t_fine": -0.9e-12, "range_factors": [1.0] * 8, "range_ref": 0}
    fitted = fits.fit_tuning(law_points(law, fits.tuning_settings(False)), 0)
    assert fitted["range_factors"] == [1.0] * 8
    assert fitted["t_band"] == pytest.approx(-68e-12, rel=1e-6)


def test_a_fine_bank_wired_in_reverse_gives_its_own_weights():
    law = {"t_zero": 2.4e-9, "t_band": -68e-12, "t_fine": -0.9e-12, "range_factors": RANGES, "range_ref": 3}
    settings = fits.tuning_settings(True)
    fitted = fits.check_linear(fits.fit_tuning(law_points(law, settings), 3))
    assert fitted["fine_weights"] == pytest.approx([-0.9e-12 * 2 ** bit for bit in range(8)], rel=1e-6)
    assert fitted["t_fine"] == pytest.approx(-0.9e-12, rel=1e-6)

    def reversed_bits(code):
        return int(f"{code:08b}"[::-1], 2)

    wrong = [(r, b, f, fits.tuned_frequency(law, r, b, reversed_bits(f))) for r, b, f in settings]
    fitted = fits.check_linear(fits.fit_tuning(wrong, 3))
    assert fitted["fine_weights"] == pytest.approx([-0.9e-12 * 2 ** (7 - bit) for bit in range(8)], rel=1e-6)
    # the law is not monotonic: code 1 runs faster than code 2
    assert fits.tuned_frequency(fitted, 3, 8, 1) > fits.tuned_frequency(fitted, 3, 8, 2)
    with pytest.raises(fits.FitError):
        fits.check_linear(dict(fitted, error_pct=float("nan")))


def test_tuning_law_needs_band_and_fine_points():
    with pytest.raises(fits.FitError):
        fits.fit_tuning([(0, 8, 128, 0.75e9), (0, 8, 0, 0.7e9)], 0)
    # band and fine end points alone do not give the bits' weights
    with pytest.raises(fits.FitError):
        fits.fit_tuning([(0, 8, 128, 0.75e9), (0, 0, 128, 0.5e9), (0, 15, 128, 0.9e9), (0, 8, 0, 0.7e9),
                          (0, 8, 255, 0.8e9)], 0)
    with pytest.raises(fits.FitError):
        fits.fit_tuning([(0, 8, 128, 0.75e9), (0, 0, 128, 0.5e9), (0, 8, 0, -1.0)], 0)


def test_logic_setting_counts_range_0_when_every_range_tried_lies_above():
    # the law of the model bench at tt: at 0.5 GHz ranges 4, 2 and 1 count 61, 48 and 41 against
    # 40, range 0 counts 34, and the logic keeps range 1, where band 6 counts 40
    weights = [-1816.43e-15, -2139.36e-15, -3391.59e-15, -6280.48e-15, -12525.5e-15, -25781e-15, -53432e-15,
               -109439e-15]
    law = {"t_zero": 1779.89e-12, "t_band": -24.8655e-12, "fine_weights": weights, "t_fine": sum(weights) / 255,
           "range_factors": [0.616266, 0.752464, 0.881082, 1, 1.12115, 1.23582, 1.34634, 1.45325], "range_ref": 3}
    assert design.band_search(lambda range_code, band: design.search_count(
        fits.tuned_frequency(law, range_code, band, 128)), 5.0)[0] == 0
    range_code, band, fine = fits.logic_setting(law, 0.5e9)
    assert (range_code, band) == (1, 6)
    assert fits.tuned_frequency(law, range_code, band, fine) == pytest.approx(0.5e9, rel=2e-3)
    # where range 0 lies nearer, it stays
    slow = {**law, "range_factors": [0.70, 0.80] + law["range_factors"][2:]}
    assert fits.logic_setting(slow, 0.5e9)[0] == 0


def test_fine_gain_and_nearest_band():
    law = {"t_zero": 2.389e-9, "t_band": -67.7e-12, "t_fine": -0.93e-12, "range_factors": [1.0] * 8,
           "range_ref": 0}
    # near 0.75 GHz one fine code moves the period by 0.93 ps, f^2 x 0.93 ps
    assert fits.fine_gain(law, 0, 14, 116) == pytest.approx(0.75e9 ** 2 * 0.93e-12, rel=0.01)
    assert fits.nearest_setting(law, 0.75e9, [0]) == (0, 14)
    assert fits.nearest_setting(law, 0.5e9, [0]) == (0, 4)
    law["range_factors"] = RANGES
    # range 7 at 1.66 times: band 0 mid-code runs 0.74 GHz
    assert fits.nearest_setting(law, 0.74e9, [3, 7]) == (7, 0)


# TDC

def test_line_steps_from_tap_edges():
    time = np.arange(0, 60e-9, 2e-12)
    starts = [1e-9, 21e-9, 41e-9]
    first = np.zeros(time.size)
    last = np.zeros(time.size)
    for start, step in zip(starts, (150e-12, 200e-12, 250e-12)):
        first[(time >= start + 2 * step) & (time < start + 10e-9)] = 1.8
        last[(time >= start + 27 * step) & (time < start + 10e-9)] = 1.8
    steps = fits.line_steps(time, first, last, starts, 10e-9, 0.9)
    assert steps == pytest.approx([150e-12, 200e-12, 250e-12], rel=1e-3)


def test_line_steps_need_a_span_past_a_slow_line():
    # a slow line whose last tap rises 10.2 ns after the start, as at ss and PVT_CAP 48
    time = np.arange(0, 20e-9, 2e-12)
    first = np.where((time >= 2.4e-9) & (time < 13e-9), 1.8, 0.0)
    last = np.where((time >= 11.2e-9) & (time < 14e-9), 1.8, 0.0)
    assert fits.line_steps(time, first, last, [1e-9], fits.TDC_CODE_CHANGE_S, 0.9) == \
        pytest.approx([8.8e-9 / 25], rel=1e-3)
    with pytest.raises(fits.FitError):
        fits.line_steps(time, first, last, [1e-9], 10e-9, 0.9)


def test_line_steps_swapped_taps_fail():
    time = np.arange(0, 20e-9, 2e-12)
    first = np.where(time >= 8e-9, 1.8, 0.0)
    last = np.where(time >= 3e-9, 1.8, 0.0)
    with pytest.raises(fits.FitError):
        fits.line_steps(time, first, last, [1e-9], 10e-9, 0.9)


def test_tdc_law_and_coarse_factors():
    windows = [(16, 1), (32, 1), (48, 1), (32, 0), (32, 2), (32, 3)]
    steps = [(140e-12 + 1.9e-12 * code) * {0: 1.2, 1: 1.0, 2: 0.85, 3: 0.75}[coarse] for code, coarse in windows]
    fitted = fits.fit_tdc(windows, steps)
    assert fitted["step_zero"] == pytest.approx(140e-12, rel=1e-6)
    assert fitted["step_code"] == pytest.approx(1.9e-12, rel=1e-6)
    assert fitted["coarse_factors"][0] == pytest.approx(1.2)
    assert fitted["coarse_factors"][3] == pytest.approx(0.75)


def test_tdc_law_refuses_a_falling_step():
    with pytest.raises(fits.FitError):
        fits.fit_tdc([(16, 0), (48, 0)], [200e-12, 150e-12])
    with pytest.raises(fits.FitError):
        fits.fit_tdc([(16, 0)], [200e-12])


def test_logic_gains_use_the_step_that_tdc_cal_holds():
    law = {"t_zero": 1.6e-9, "t_band": -0.02e-9, "t_fine": -0.001e-9, "range_factors": [1.0] * 8, "range_ref": 3}
    # a long step at coarse 1, so tdc_cal moves the coarse code before it walks PVT_CAP
    tdc = {"step_zero": 160e-12, "step_code": 2.5e-12, "coarse_factors": {0: 1.16, 1: 1.0, 2: 0.80, 3: 0.70}}
    coarse, code = model.model_trim(tdc)
    assert coarse != 1
    step = fits.trimmed_step(tdc, code, coarse)
    parameters = model.logic_parameters({"law": law, "tdc": tdc}, 7.5, 3, 8)
    assert parameters["KC"] == design.cancellation_register(step, 7.5)
    assert parameters["KC"] != design.cancellation_register(2 * step, 7.5)


def test_model_trim_stops_at_the_first_sum_of_50():
    # the line law of the model bench at ff, where tdc_cal held coarse 0 and PVT_CAP 39
    tdc = {"step_zero": 105.11e-12, "step_code": 1.92312e-12,
           "coarse_factors": {0: 1.07655, 1: 1.0, 2: 0.858826, 3: 0.843624}}
    assert model.model_trim(tdc) == (0, 39)
    assert design.tdc_trim(tdc)[:2] == (0, 42)
    assert model.comp_sum(tdc, 38, 0) == 51 and model.comp_sum(tdc, 39, 0) == 50


def test_model_trim_walks_down_from_a_short_sum():
    tdc = {"step_zero": 150e-12, "step_code": 2e-12, "coarse_factors": {0: 1.2, 1: 1.0, 2: 0.95, 3: 0.85}}
    assert model.comp_sum(tdc, 32, 1) == 46
    assert model.model_trim(tdc) == (2, 29)


def test_model_trim_keeps_the_nearer_code_across_50():
    law = {"step_code": 9e-12, "coarse_factors": {coarse: 1.0 for coarse in range(4)}}
    # sums 52 then 49, and 51 then 48
    assert model.model_trim({**law, "step_zero": -97e-12}) == (1, 33)
    assert model.model_trim({**law, "step_zero": -96e-12}) == (1, 32)
    # 49 at 32, then 51 at 31: a tie keeps the later code
    tie = {"step_zero": -56e-12, "step_code": 8e-12, "coarse_factors": law["coarse_factors"]}
    assert [model.comp_sum(tie, code, 1) for code in (32, 31)] == [49, 51]
    assert model.model_trim(tie) == (1, 31)


def test_model_trim_ends_at_the_bank_and_refuses_no_step():
    slow = {"step_zero": 300e-12, "step_code": 2e-12, "coarse_factors": {coarse: 1.0 for coarse in range(4)}}
    assert model.model_trim(slow) == (3, 0)
    with pytest.raises(model.ModelError):
        model.comp_sum({**slow, "step_zero": -300e-12}, 32, 1)


# Timing and start

def test_delays_after_latest_cause():
    assert fits.delays_after([0, 1e-9, 2e-9], [1.1e-9, 2.3e-9], 0.5e-9) == pytest.approx(0.2e-9)
    with pytest.raises(fits.FitError):
        fits.delays_after([5e-9], [1e-9], 1e-9)


def test_timing_figures_from_edges():
    time = np.arange(0, 40e-9, 1e-12)

    def pulses(edges, width):
        wave = np.zeros(time.size)
        for edge in edges:
            wave[(time >= edge) & (time < edge + width)] = 1.8
        return wave

    clock_edges = np.arange(1e-9, 40e-9, 1 / 0.75e9)
    signals = [pulses(clock_edges, 0.6e-9), pulses(clock_edges[7::8] + 0.12e-9, 1.2e-9),
               pulses([2e-9, 12e-9, 22e-9], 5e-9), pulses([2.5e-9, 12.5e-9, 22.5e-9], 5e-9),
               pulses([4.8e-9, 14.8e-9, 24.8e-9], 0.7e-9), pulses([5.3e-9, 15.3e-9, 25.3e-9], 0.2e-9),
               pulses([2.06e-9, 12.06e-9, 22.06e-9], 5e-9), pulses([4.9e-9, 14.9e-9, 24.9e-9], 5e-9)]
    figures = fits.timing_figures(time, signals, 0.9)
    assert figures["front_early_s"] == pytest.approx(0.06e-9, abs=2e-12)
    assert figures["front_late_s"] == pytest.approx(2.9e-9, abs=2e-12)
    assert figures["divider_delay_s"] == pytest.approx(0.12e-9, abs=2e-12)
    assert figures["pfd_delay_s"] == pytest.approx(2.8e-9, abs=2e-12)
    assert figures["pfd_dn_delay_s"] == pytest.approx(2.8e-9, abs=2e-12)
    assert figures["pfd_reset_s"] == pytest.approx(0.2e-9, abs=2e-12)
    signals[1] = np.zeros(time.size)
    with pytest.raises(fits.FitError):
        fits.timing_figures(time, signals, 0.9)


def test_settle_after_exponential():
    time = np.linspace(0, 10e-6, 10001)
    value = 1 - np.exp(-np.clip(time - 1e-6, 0, None) / 0.5e-6)
    # 1% at ln(100) time constants
    assert fits.settle_after(time, value, 1e-6, 0.01, 0.5e-6) == pytest.approx(0.5e-6 * np.log(100), rel=0.01)
    slower = 1 - np.exp(-np.clip(time - 1e-6, 0, None) / 1e-6)
    assert fits.settle_after(time, slower, 1e-6, 0.01, 0.5e-6) == pytest.approx(1e-6 * np.log(100), rel=0.01)


def test_latest_settle_picks_the_slower_in_either_order():
    time = np.linspace(0, 10e-6, 10001)
    fast = 1 - np.exp(-time / 0.3e-6)
    slow = 1 - np.exp(-time / 0.9e-6)
    one = fits.latest_settle(time, (fast, slow), 0, 0.01, 0.5e-6)
    other = fits.latest_settle(time, (slow, fast), 0, 0.01, 0.5e-6)
    assert one == other == pytest.approx(0.9e-6 * np.log(100), rel=0.01)


def test_settle_fails_when_still_moving():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(fits.FitError):
        fits.settle_after(time, 1 + time * 1e6, 0, 0.01, 0.1e-6)


# Logic pin map

HEADER = """// wrapper
//
//   inputs, 4 pins
//     0        div_clk
//     1        clk (ref_clk)   din[1]
//     2 to 3   q1 to q0        din[1:0]
//
//   outputs, 4 pins
//     0 to 1   dco_range1 to dco_range0    dout[3:2]
//     2        lor                         dout[1]
//     3        lock                        dout[0]
//
module caddis_cosim;
"""


def test_pin_map_read_in_order(monkeypatch):
    monkeypatch.setattr(model, "KNOWN_INPUTS", {"div", "d_ref", "q1", "q0"})
    inputs, outputs = model.logic_pins(HEADER)
    assert inputs == ["div", "d_ref", "q1", "q0"]
    assert outputs == ["range1", "range0", "lor", "lock"]


def test_pin_map_miscounted_or_unknown_fails(monkeypatch):
    monkeypatch.setattr(model, "KNOWN_INPUTS", {"div", "d_ref", "q1", "q0"})
    with pytest.raises(fits.FitError):
        model.logic_pins(HEADER.replace("inputs, 4 pins", "inputs, 5 pins"))
    with pytest.raises(fits.FitError):
        model.logic_pins(HEADER.replace("lor ", "spare "))
    with pytest.raises(fits.FitError):
        model.logic_pins("module caddis_cosim;\n")


def test_expand_counts_down_and_up():
    assert model.expand("q2", "q0") == ["q2", "q1", "q0"]
    assert model.expand("fine0", "fine1") == ["fine0", "fine1"]
    with pytest.raises(fits.FitError):
        model.expand("q2", "fine0")


# Events

def test_vcd_case_file():
    events = model.read_vcd(CASES / "model_events.vcd")
    assert list(model.rises(events, "d_ref")) == pytest.approx([1e-9, 11e-9])
    instants, codes = model.bus_history(events, "fine", 2)
    assert list(codes) == [2, 3, 1]
    assert model.level_at(events, "lock", 12e-9) == 1
    assert model.lock_time(events, 0.5e-9) == pytest.approx(10.5e-9)


def test_vcd_missing_or_garbled_fails(tmp_path):
    with pytest.raises(fits.FitError):
        model.read_vcd(tmp_path / "none.vcd")
    bad = tmp_path / "bad.vcd"
    bad.write_text("$timescale 1 ps $end\n$var wire 1 ! lock $end\n$enddefinitions $end\n#10\n1?\n")
    with pytest.raises(fits.FitError):
        model.read_vcd(bad)
    with pytest.raises(fits.FitError):
        model.lock_time(model.read_vcd(CASES / "model_events.vcd"), 20e-9)


def reference_edges(start_ps, stop_ps):
    changes = [(0, 0)]
    for edge in range(start_ps, stop_ps, 10000):
        changes += [(edge, 1), (edge + 5000, 0)]
    return changes


LAST_PS = 1_001_000
CUT = 1_006_000e-12
BACK = 2_006_000e-12


def outage_events(tmp_path, fine_changes, band_changes, lor_ps=LAST_PS + 56_000, relock_ps=2_900_000):
    # reference edges every 10 ns up to LAST_PS, then none until just after BACK
    lock = [(0, 0), (500_000, 1), (lor_ps, 0)] + ([(relock_ps, 1)] if relock_ps else [])
    return model.read_vcd(vcd(tmp_path, {
        "d_ref": reference_edges(1000, LAST_PS + 1) + reference_edges(2_011_000, 4_000_000)[1:],
        "lor": [(0, 0), (lor_ps, 1), (2_011_000, 0)],
        "lock": lock,
        "fine1": fine_changes[0], "fine0": fine_changes[1],
        "band1": band_changes[0], "band0": band_changes[1],
    }))


def test_outage_figures(tmp_path):
    held = [(0, 1)], [(0, 0)]
    figures = model.outage_figures(outage_events(tmp_path, held, held), CUT, BACK, 4e-6, {"fine": 2, "band": 2})
    assert figures["lor_flag_periods"] == pytest.approx(5.6)
    assert figures["lor_code_change_lsb"] == 0
    assert figures["relock_us"] == pytest.approx(0.894)


def test_outage_code_change_is_the_largest_in_either_order(tmp_path):
    # fine moves by 2 (2 to 0) and band by 1 (2 to 3) while the reference is away
    fine = [(0, 1), (1_500_000, 0)], [(0, 0)]
    band = [(0, 1)], [(0, 0), (1_600_000, 1)]
    one = model.outage_figures(outage_events(tmp_path, fine, band), CUT, BACK, 4e-6, {"fine": 2, "band": 2})
    other = model.outage_figures(outage_events(tmp_path, band, fine), CUT, BACK, 4e-6, {"fine": 2, "band": 2})
    assert one["lor_code_change_lsb"] == other["lor_code_change_lsb"] == 2


def test_outage_update_on_the_last_edge_is_not_a_change(tmp_path):
    fine = [(0, 1)], [(0, 0), (LAST_PS + 300, 1)]
    held = [(0, 1)], [(0, 0)]
    figures = model.outage_figures(outage_events(tmp_path, fine, held), CUT, BACK, 4e-6, {"fine": 2, "band": 2})
    assert figures["lor_code_change_lsb"] == 0
    later = [(0, 1)], [(0, 0), (LAST_PS + 20_000, 1)]
    figures = model.outage_figures(outage_events(tmp_path, later, held), CUT, BACK, 4e-6, {"fine": 2, "band": 2})
    assert figures["lor_code_change_lsb"] == 1


def test_outage_without_flag_or_relock_fails(tmp_path):
    held = [(0, 1)], [(0, 0)]
    with pytest.raises(fits.FitError):
        model.outage_figures(outage_events(tmp_path, held, held, lor_ps=2_500_000), CUT, BACK, 4e-6, {"fine": 2})
    with pytest.raises(fits.FitError):
        model.outage_figures(outage_events(tmp_path, held, held, relock_ps=None), CUT, BACK, 4e-6, {"fine": 2})


def test_calibration_figures(tmp_path):
    events = model.read_vcd(vcd(tmp_path, {
        "comp": [(0, 0), (2_000_000, 1), (3_000_000, 0)],
        "cal_fail": [(0, 0)],
        **{f"pvt{bit}": [(0, 0), (2_500_000, (31 >> bit) & 1)] for bit in range(6)},
    }))
    figures = model.calibration_figures(events, 100e-9)
    assert figures["cal_code"] == 31
    assert figures["cal_done_us"] == pytest.approx(2.9)
    assert figures["cal_fail"] == 0


def test_plot_writes_a_picture(tmp_path):
    vcd(tmp_path, {"lock": [(0, 0), (5000, 1)], **{f"band{bit}": [(0, 0), (2000, 1)] for bit in range(4)}})
    model.plot_cold_start(tmp_path, tmp_path / "cold.png")
    assert (tmp_path / "cold.png").stat().st_size > 1000
    with pytest.raises(fits.FitError):
        model.plot_cold_start(tmp_path / "none", tmp_path / "none.png")


def test_wrapper_pin_map_is_one_the_model_knows():
    inputs, outputs = model.logic_pins((model.ROOT / "rtl" / "sim" / "caddis_cosim.sv").read_text())
    assert {"d_ref", "d_rst_n", "sign", "q0", "q27"} <= set(inputs)
    assert {"lock", "fine0", "band3", "pvt5", "comp", "phase"} <= set(outputs)


def test_model_deck_writes_the_dco_card_at_top_level():
    class Corner:
        name, vdd, temp = "tt", 1.8, 25

    blocks = {
        "law": {"t_zero": 2.4e-9, "t_band": -68e-12, "t_fine": -0.9e-12, "range_factors": RANGES, "range_ref": 3,
                "k_vreg": 6e8, "vreg_ref": 1.5, "i_per_hz": 1.4e-12, "passing": 0.02},
        "tdc": {"step_zero": 140e-12, "step_code": 1.9e-12, "coarse_factors": {0: 1.1, 1: 1, 2: 0.9, 3: 0.8},
                "coarse_ref": 1, "offset_s": 2e-10},
        "timing": {"divider_delay_s": 1.3e-10, "pfd_delay_s": 2.8e-9, "pfd_reset_s": 2e-10, "front_early_s": 6e-11,
                   "front_late_s": 2.9e-9},
        "start": {"bias_settle_s": 1.3e-6, "regulator_settle_s": 1.5e-6},
    }
    pins = (["div", "d_bypass", "d_ref", "d_rst_n", "sign"] + [f"q{bit}" for bit in range(27, -1, -1)],
            ["lock", "lor"] + [f"fine{bit}" for bit in range(7, -1, -1)])
    deck = model.model_deck(Corner(), blocks, 7.5, True, pins)
    # ngspice drops the first parameter of an OSDI card written name(param
    assert ".model dco_ring_fit dco_phase (t_base=2.400000e-09" in deck
    assert "range_factor7=1.66" in deck
    assert "offset=2.000000e-10" in deck
    # range and coarse trims that the logic does not drive are held low
    assert "alow_range0 range0 model_low" in deck and "alow_coarse1 coarse1 model_low" in deck
    assert "lor" in deck.split("eprvcd")[1]
    assert "search_cut_s" not in deck

    # with the checks, the run stops where compensation mode ends and goes on only at the
    # predicted trim, then stops where the fine code first leaves 128 and goes on only for an
    # accepted setting; the rest of the run sits in the inner else branch
    checked = model.model_deck(Corner(), blocks, 7.5, True, pins, ([70, 71], 4 * 29 + 2))
    control = checked.split(".control")[1]
    assert "acomp [comp] [comp_level] model_out" in checked
    assert control.index("stop when v(comp_level) > 0.5") < control.index("stop when v(comp_level) < 0.5") \
        < control.index("stop when v(xdco.a_fine0) > 0.9")
    assert "stop when v(xdco.a_fine7) < 0.9" in control
    assert "if 4 * held_pvt + held_coarse <> 118" in control and "compose accepted values 70 71" in control
    assert "let probe = v(xdco.a_band3)\nlet bit_level = probe[last]\nlet held_band = held_band + 8 * " \
           "(bit_level gt 0.9)" in control
    assert "let held_pvt = held_pvt + 32 * (bit_level gt 0.5)" in control
    trim_cut, rest = control.split("if 4 * held_pvt + held_coarse <> 118")[1].split("else", 1)
    assert "echo trim_cut_s" in trim_cut and "lock_seen_s" not in trim_cut
    search_cut, rest = rest.split("if found = 0")[1].split("else", 1)
    assert "echo search_cut_s" in search_cut and "lock_seen_s" not in search_cut
    assert "lock_seen_s" in rest and "reference_cut_s" in rest
    assert control.count("\nend\nend\neprvcd") == 1


def test_accepted_settings_hold_the_run_own_registers():
    law = {"t_zero": 1.6e-9, "t_band": -0.02e-9, "t_fine": -0.001e-9, "range_factors": [1.0] * 8, "range_ref": 3}
    tdc = {"step_zero": 160e-12, "step_code": 2.5e-12, "coarse_factors": {0: 1.16, 1: 1.0, 2: 0.80, 3: 0.70}}
    blocks = {"law": law, "tdc": tdc}
    coarse, code = model.model_trim(tdc)
    figures = {"range_override": 3, "band_override": 8, "parameters": model.logic_parameters(blocks, 7.5, 3, 8)}
    settings = model.accepted_settings(blocks, 7.5, figures, (code, coarse))
    assert 16 * 3 + 8 in settings and 16 * 3 + 0 not in settings


def test_line_offset_from_words_at_known_errors():
    step = 200e-12
    # a line that reads (|error| - 0.2 ns) / step, at errors a quarter step apart
    errors = [1.0e-9, 1.05e-9, 1.10e-9, 1.15e-9]
    counts = [int((error - 0.2e-9) // step) for error in errors]
    assert counts == [4, 4, 4, 4]
    assert fits.fit_offset(errors, counts, [step] * 4) == pytest.approx(0.2e-9, abs=0.06e-9)
    shifted = [int((error - 0.37e-9) // step) for error in errors]
    assert fits.fit_offset(errors, shifted, [step] * 4) == pytest.approx(0.37e-9, abs=0.06e-9)
    with pytest.raises(fits.FitError):
        fits.fit_offset(errors, [0, 4, 4, 4], [step] * 4)
    with pytest.raises(fits.FitError):
        fits.fit_offset(errors, counts[:3], [step] * 4)


def test_word_counts_read_the_set_taps():
    time = np.array([0.0, 1e-9, 2e-9])
    words = [np.array([0.0, 1.8, 1.8])] * 5 + [np.array([0.0, 0.0, 1.8])] * 3 + [np.zeros(3)] * 20
    assert fits.word_counts(time, words, [0.5e-9, 1.5e-9, 2e-9], 0.9) == [0, 5, 8]


def fine_and_lock_events(fine_changes, lock_rise):
    """Events of a fine bus (list of (time, code)) and a lock that rises once."""
    events = {}
    for bit in range(8):
        events[f"fine{bit}"] = (np.array([t for t, _ in fine_changes]),
                                np.array([(code >> bit) & 1 for _, code in fine_changes]))
    events["lock"] = (np.array([0.0, lock_rise]), np.array([0, 1]))
    return events


def edge_events(events, name, rises_s):
    """A one-bit signal that rises at each instant and falls 5 ns later."""
    rises_s = np.asarray(rises_s, dtype=float)
    times = np.concatenate([rises_s, rises_s + 5e-9])
    levels = np.concatenate([np.ones(rises_s.size, dtype=int), np.zeros(rises_s.size, dtype=int)])
    order = np.argsort(times, kind="stable")
    events[name] = (times[order], levels[order])


def test_window_time_from_acquisition_to_the_lock_window():
    events = fine_and_lock_events([(0.0, 128), (2.0e-6, 131), (3.0e-6, 126)], 9.9e-6)
    references = 0.05e-9 + np.arange(1000) * 10e-9
    # the divider lags by 1 ns, falling to 0.1 ns from 5 us on, with a modulator pattern of
    # +-0.6 ns that the average over eight cycles takes out
    lag = np.where(references < 5e-6, 1e-9, 0.1e-9) + 0.6e-9 * (-1) ** np.arange(1000)
    edge_events(events, "d_ref", references)
    edge_events(events, "div", references + lag)
    window, start = model.window_time(events, 0.1e-6, 200e-12)
    assert start == pytest.approx(1.9e-6)
    # the mean over eight cycles is inside 0.4 ns once six of them follow the fall
    assert window == pytest.approx(5e-6 + 5 * 10e-9 - 2.0e-6, abs=2e-9)
    # a window wider than the early lag holds from the start of acquisition
    assert model.window_time(events, 0.1e-6, 600e-12)[0] < 0.1e-6


def test_window_time_needs_a_moving_fine_code():
    events = fine_and_lock_events([(0.0, 128)], 9.9e-6)
    edge_events(events, "d_ref", np.arange(1000) * 10e-9)
    edge_events(events, "div", np.arange(1000) * 10e-9)
    with pytest.raises(fits.FitError):
        model.window_time(events, 0.1e-6, 200e-12)


def test_held_setting_reads_the_codes_at_lock():
    events = fine_and_lock_events([(0.0, 128), (2.0e-6, 131)], 10e-6)
    for prefix, width, changes in (("range", 3, [(0.0, 4), (3e-6, 3)]), ("band", 4, [(0.0, 8), (4e-6, 9), (11e-6, 10)]),
                                   ("pvt", 6, [(0.0, 32), (1e-6, 9)]), ("coarse", 2, [(0.0, 1), (1e-6, 2)])):
        for bit in range(width):
            events[f"{prefix}{bit}"] = (np.array([t for t, _ in changes]),
                                        np.array([(code >> bit) & 1 for _, code in changes]))
    # the band step after lock is not the held band
    assert model.held_setting(events, 0.1e-6) == (3, 9, 9, 2)


def test_gains_and_kc_follow_the_held_trim():
    law = {"t_zero": 1.6e-9, "t_band": -0.02e-9, "t_fine": -0.001e-9, "range_factors": [1.0] * 8, "range_ref": 3}
    tdc = {"step_zero": 160e-12, "step_code": 2.5e-12, "coarse_factors": {0: 1.16, 1: 1.0, 2: 0.80, 3: 0.70}}
    blocks = {"law": law, "tdc": tdc}
    predicted = model.logic_parameters(blocks, 7.5, 3, 8)
    held = model.logic_parameters(blocks, 7.5, 3, 8, held=(3, 8, 9, 2))
    step = fits.trimmed_step(tdc, 9, 2)
    assert held["KC"] == design.cancellation_register(step, 7.5)
    assert held["KC"] != predicted["KC"]
    # the search still starts where it was predicted
    assert held["BAND_OVR"] == predicted["BAND_OVR"] and held["FINE_PER_COUNT"] == predicted["FINE_PER_COUNT"]


def test_registers_match_only_for_the_same_gains_and_kc():
    law = {"t_zero": 1.6e-9, "t_band": -0.02e-9, "t_fine": -0.001e-9, "range_factors": [1.0] * 8, "range_ref": 3}
    tdc = {"step_zero": 160e-12, "step_code": 2.5e-12, "coarse_factors": {0: 1.16, 1: 1.0, 2: 0.80, 3: 0.70}}
    blocks = {"law": law, "tdc": tdc}
    coarse, code = model.model_trim(tdc)
    figures = {"range_override": 3, "band_override": 8, "parameters": model.logic_parameters(blocks, 7.5, 3, 8)}
    assert model.registers_match(blocks, 7.5, figures, (3, 8, code, coarse))
    # another PVT_CAP code moves kc, and a band far off moves the gains
    assert not model.registers_match(blocks, 7.5, figures, (3, 8, code + 4, coarse))
    assert not model.registers_match(blocks, 7.5, figures, (3, 0, code, coarse))


def test_code_span_over_the_gear():
    events = fine_and_lock_events([(0.0, 128), (2.0e-6, 200), (2.5e-6, 40), (5e-6, 255)], 10e-6)
    assert model.code_span(events, "fine", 1.0e-6, 2e-6) == (40, 200)
    assert model.code_span(events, "fine", 2.2e-6, 1e-6) == (40, 200)
    assert model.code_span(events, "fine", 0.5e-6, 5e-6) == (40, 255)


def test_held_runs_build_each_run_for_what_the_one_before_held(monkeypatch):
    law = {"t_zero": 1.6e-9, "t_band": -0.02e-9, "t_fine": -0.001e-9, "range_factors": [1.0] * 8, "range_ref": 3}
    tdc = {"step_zero": 160e-12, "step_code": 2.5e-12, "coarse_factors": {0: 1.16, 1: 1.0, 2: 0.80, 3: 0.70}}
    blocks = {"law": law, "tdc": tdc}
    coarse, code = model.model_trim(tdc)
    outcomes = [{"trim_cut_s": 4e-6, "held_pvt": code - 1, "held_coarse": coarse},
                {"search_cut_s": 10e-6, "held_range": 3, "held_band": 0},
                {"lock_seen_s": 15e-6}]
    asked = []

    def run(index, held):
        asked.append((index, held))
        predicted = (3, 8, code, coarse) if held is None else held
        figures = {"cpu_s": 10.0, "gains_at": predicted, "range_override": 3, "band_override": 8,
                   "parameters": model.logic_parameters(blocks, 7.5, 3, 8, held)}
        return figures, {}, outcomes[index - 1]

    monkeypatch.setattr(model, "held_setting", lambda events, good_rise: (3, 0, code - 1, coarse))
    figures, _, printed, runs, note = model.held_runs(run, blocks, 7.5)
    assert asked == [(1, None), (2, (3, 8, code - 1, coarse)), (3, (3, 0, code - 1, coarse))]
    assert runs == 3 and figures["cpu_s"] == 30.0 and "lock_seen_s" in printed
    assert "run 1 cut where compensation mode ended" in note and "run 2 cut where the band search ended" in note

    # a run that keeps holding other codes stops the bench rather than run on
    outcomes[:] = [{"trim_cut_s": 4e-6, "held_pvt": code - 1, "held_coarse": coarse}] * model.MAX_RUNS
    asked.clear()
    with pytest.raises(model.ModelError):
        model.held_runs(run, blocks, 7.5)
    assert len(asked) == model.MAX_RUNS


def test_held_runs_repeat_once_for_codes_held_at_lock(monkeypatch):
    law = {"t_zero": 1.6e-9, "t_band": -0.02e-9, "t_fine": -0.001e-9, "range_factors": [1.0] * 8, "range_ref": 3}
    tdc = {"step_zero": 160e-12, "step_code": 2.5e-12, "coarse_factors": {0: 1.16, 1: 1.0, 2: 0.80, 3: 0.70}}
    blocks = {"law": law, "tdc": tdc}
    coarse, code = model.model_trim(tdc)
    asked = []

    def run(index, held):
        asked.append(held)
        predicted = (3, 8, code, coarse) if held is None else held
        figures = {"cpu_s": 10.0, "gains_at": predicted, "range_override": 3, "band_override": 8,
                   "parameters": model.logic_parameters(blocks, 7.5, 3, 8, held)}
        return figures, {}, {"lock_seen_s": 15e-6}

    # band tracking ends on band 0 after a search on 8, then on 8 again
    ends = iter([(3, 0, code, coarse), (3, 8, code, coarse)])
    monkeypatch.setattr(model, "held_setting", lambda events, good_rise: next(ends))
    figures, _, _, runs, note = model.held_runs(run, blocks, 7.5)
    assert asked == [None, (3, 0, code, coarse)] and runs == 2
    assert "run 1 held other codes at lock" in note and note.endswith(f"coarse {coarse} were held at lock")
    assert figures["trim"] == (code, coarse)
