import math

import numpy as np
import pytest

from caddis import measure, noise


def test_white_phase_noise_integrates_to_its_known_jitter():
    # -100 dBc/Hz from 10 kHz to 50 MHz at 0.75 GHz: 2e-10 rad^2/Hz over 49.99 MHz
    frequency = noise.frequency_grid()
    density = np.full(frequency.shape, noise.time_psd_from_dbc(-100, 0.75e9))
    expected = math.sqrt(2e-10 * (50e6 - 10e3)) / (2 * math.pi * 0.75e9)
    assert expected == pytest.approx(21.22e-12, rel=1e-3)
    assert noise.integrated_rms(frequency, density) == pytest.approx(expected, rel=1e-3)
    # a level 3 dB higher is twice the power
    louder = np.full(frequency.shape, noise.time_psd_from_dbc(-100 + 10 * math.log10(2), 0.75e9))
    assert noise.integrated_rms(frequency, louder) == pytest.approx(math.sqrt(2) * expected, rel=1e-3)
    assert noise.phase_noise_dbc(density[0], 0.75e9) == pytest.approx(-100, abs=1e-9)


def test_sampled_white_noise_keeps_its_variance_up_to_half_the_rate():
    frequency = np.linspace(1, 50e6, 1001)
    density = np.full(frequency.shape, noise.sampled_white(4.0))
    assert noise.integrated_rms(frequency, density, 1, 50e6) == pytest.approx(2.0, rel=1e-6)


def test_tdc_term_with_the_loop_matches_the_noise_bandwidth():
    # a 198 ps step gives 57.2 ps rms of quantisation, and the loop passes about 2 Bn / f_ref of it
    frequency = np.linspace(1e3, 50e6, 200001)
    loop = {"gain_p": 0.0, "gain_i": 0.0, "delay": 4}
    from caddis import design
    gain_p, gain_i, _, _ = design.normalised_gains()
    loop.update(gain_p=gain_p, gain_i=gain_i)
    low_pass, high_pass = noise.transfers(frequency, loop)
    assert low_pass[0] == pytest.approx(1, rel=1e-3)
    assert high_pass[0] < 1e-3
    assert high_pass[-1] == pytest.approx(1, rel=0.2)
    density = noise.sampled_white((198e-12) ** 2 / 12) * low_pass
    rms = noise.integrated_rms(frequency, density, 1e3, 50e6)
    bandwidth = np.trapezoid(low_pass, frequency)
    assert rms == pytest.approx(198e-12 / math.sqrt(12) * math.sqrt(2 * bandwidth / 100e6), rel=1e-3)
    assert 8e-12 < rms < 14e-12


def test_band_not_covered_or_bad_density_fails():
    frequency = np.logspace(5, 7, 50)
    with pytest.raises(noise.NoiseError):
        noise.integrated_rms(frequency, np.ones(50))
    with pytest.raises(noise.NoiseError):
        noise.integrated_rms(noise.frequency_grid()[:3], np.array([1.0, -1.0, 1.0]), 10e3, 10.5e3)
    with pytest.raises(noise.NoiseError):
        noise.integrated_rms(np.array([1.0, 2.0]), np.array([1.0]))


def test_missing_noise_table_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        noise.read_noise_table(tmp_path / "ring0.txt")
    (tmp_path / "ring0.txt").write_text("1e3 2e-12\n1e4 nan?\n")
    with pytest.raises(measure.MeasureError):
        noise.read_noise_table(tmp_path / "ring0.txt")


def test_dominant_source_in_both_orders():
    assert noise.dominant({"TDC quantisation": 10e-12, "DCO sink": 3e-12}) == "TDC quantisation"
    assert noise.dominant({"DCO sink": 3e-12, "TDC quantisation": 10e-12}) == "TDC quantisation"
    assert noise.dominant({"DCO sink": 12e-12, "TDC quantisation": 10e-12}) == "DCO sink"
    with pytest.raises(noise.NoiseError):
        noise.dominant({})


def test_budget_shapes_each_path_and_refuses_an_unknown_one():
    frequency = noise.frequency_grid()
    loop = {"gain_p": 0.05, "gain_i": 0.002, "delay": 4}
    flat = np.full(frequency.shape, 1e-30)
    shaped, rms, total = noise.budget(frequency, {"after": (flat, "output"), "dco": (flat, "dco")}, loop)
    assert rms["after"] == pytest.approx(math.sqrt(1e-30 * (50e6 - 10e3)), rel=1e-3)
    _, high_pass = noise.transfers(frequency, loop)
    assert rms["dco"] == pytest.approx(math.sqrt(np.trapezoid(1e-30 * high_pass, frequency)), rel=1e-9)
    assert total == pytest.approx(math.hypot(rms["after"], rms["dco"]), rel=1e-9)
    with pytest.raises(noise.NoiseError):
        noise.budget(frequency, {"odd": (flat, "divider")}, loop)
    with pytest.raises(noise.NoiseError):
        noise.budget(frequency, {}, loop)


def test_kick_shifts_recover_known_steps_under_drift():
    period = 1.333e-9
    count = np.arange(200)
    edges = 100e-9 + count * period + 1e-21 * count ** 2
    kicks = 110e-9 + np.arange(20) * 4.618 * period
    steps = 1e-12 * np.sin(2 * math.pi * np.arange(20) / 7) + 0.5e-12
    for kick, step in zip(kicks, steps):
        edges = edges + step * (edges > kick)
    shifts, phases, residual = noise.kick_shifts(edges, kicks, period)
    assert shifts == pytest.approx(steps, abs=1e-16)
    assert np.all((phases >= 0) & (phases < 1))
    assert residual < 1e-16
    with pytest.raises(noise.NoiseError):
        noise.kick_shifts(edges[:10], kicks, period)


def test_ring_rates_follow_the_sensitivity_and_its_sign():
    h = np.full(12, 400.0)
    white = np.full(12, 1e-22)
    flicker = np.full(12, 1e-16)
    _, rate_white, rate_flicker = noise.ring_time_psd(np.array([1e6]), h, white, flicker)
    assert rate_white == pytest.approx(3 * 400 ** 2 * 1e-22)
    assert rate_flicker == pytest.approx(3 * 400 ** 2 * 1e-16)
    # a sensitivity that changes sign halfway through the cycle takes no slow noise up
    alternating = np.where(np.arange(12) < 6, 400.0, -400.0)
    _, rate_white, rate_flicker = noise.ring_time_psd(np.array([1e6]), alternating, white, flicker)
    assert rate_white == pytest.approx(3 * 400 ** 2 * 1e-22)
    assert rate_flicker == pytest.approx(0, abs=1e-30)


def test_white_and_flicker_fit():
    frequency = np.logspace(3, 8, 26)
    white, flicker = noise.white_and_flicker(frequency, 1e-22 + 1e-16 / frequency)
    assert white == pytest.approx(1e-22, rel=1e-6)
    assert flicker == pytest.approx(1e-16, rel=1e-6)
    with pytest.raises(noise.NoiseError):
        noise.white_and_flicker(frequency[:2], np.array([1e-22, 1e-22]))


def test_tone_fit_finds_a_known_amplitude():
    period = 1 / 0.75e9
    edges = 100e-9 + np.arange(800) * period
    edges = edges + 5e-12 * np.sin(2 * math.pi * 1e6 * (edges - 100e-9) + 0.4) + 1e-9 * ((edges - 100e-9) / 1e-6) ** 2
    amplitude, residual = noise.tone_fit(edges, 100e-9, 1100e-9)
    assert amplitude == pytest.approx(5e-12, rel=1e-3)
    with pytest.raises(noise.NoiseError):
        noise.tone_fit(edges, 100e-9, 500e-9)


def test_reference_spur_of_a_known_pattern():
    # The code alternates every half reference period, so the time error is a triangle at f_ref
    # whose fundamental gives 20 log10(2 d T f_out / pi) for a fractional step of +-d.
    f_ref, f_out, d = 100e6, 0.75e9, 1e-4
    instants = np.arange(400) / (2 * f_ref) + 1e-12
    codes = np.arange(400) % 2
    rates = {0: f_out * (1 + d), 1: f_out * (1 - d)}
    spur = noise.reference_spur_dbc(instants, codes, rates.__getitem__, 0.5 / f_ref, 150 / f_ref, f_out)
    assert spur == pytest.approx(20 * math.log10(2 * d / f_ref * f_out / math.pi), abs=0.05)
    # a code that changes once a period on the reference edge leaves no line there
    steady = noise.reference_spur_dbc(instants[::2], codes[::2] * 0 + np.arange(200) % 2, rates.__getitem__,
                                      0.5 / f_ref, 150 / f_ref, f_out)
    assert steady < spur - 40
    with pytest.raises(noise.NoiseError):
        noise.reference_spur_dbc(instants, codes, rates.__getitem__, 0.5 / f_ref, 5 / f_ref, f_out)


DCO_NETLIST = """.subckt dco vreg vdd vss nbias vstarve
XMN7 vstarve nbias vss vss sky130_fd_pr__nfet_01v8 L=1 W=12 nf=1 m=80
XMN8 segment0 nbias vss vss sky130_fd_pr__nfet_01v8 L=1 W=12 nf=1 m=20
XMN10 segment1 nbias vss vss sky130_fd_pr__nfet_01v8 L=1 W=12 nf=1 m=40
XMN12 segment2 nbias vss vss sky130_fd_pr__nfet_01v8 L=1 W=12 nf=1
+ m=80
.ends
"""


def test_current_exponent_from_the_sink_and_range_factors():
    # f follows I exactly: range r gives 80 + 20 r fingers
    factors = [(80 + 20 * code) / 80 for code in range(8)]
    assert noise.current_exponent(DCO_NETLIST, factors, 3) == pytest.approx(1.0)
    square_root = [math.sqrt(factor) for factor in factors]
    assert noise.current_exponent(DCO_NETLIST, square_root, 3) == pytest.approx(0.5)
    with pytest.raises(noise.NoiseError):
        noise.current_exponent(DCO_NETLIST.replace("segment2", "other"), factors, 3)


def measured_dco():
    table = np.logspace(3, 9, 31)
    return {"ring_white_rate": 1e-15, "ring_flicker_rate": 1e-9, "current_exponent": 0.8, "sink_current_a": 1.5e-3,
            "table_hz": table, "sink_density": np.full(31, 1e-21), "chain_density": np.full(31, 4e-21),
            "vreg_density": np.full(31, 1e-15), "k_vreg_hz_per_v": 1e8, "cancellation_error": 0.1}


def test_sources_need_every_input_and_scale_as_expected():
    frequency = noise.frequency_grid()
    loop = {"gain_p": 0.05, "gain_i": 0.002, "delay": 4, "step_s": 198e-12, "kdco_hz": 0.4e6}
    sources = noise.source_densities(frequency, measured_dco(), loop)
    # the chain is what the sink's hold sees beyond the sink alone, three times the sink here
    assert sources["bias chain into ibias_dco"][0] == pytest.approx(3 * sources["DCO sink"][0])
    # fractional frequency noise of (0.8 / 1.5 mA)^2 x 1e-21 A^2/Hz, at 1 MHz
    expected = (0.8 / 1.5e-3) ** 2 * 1e-21 / (2 * math.pi * frequency) ** 2
    assert sources["DCO sink"][0] == pytest.approx(expected)
    assert sources["TDC quantisation"][0][0] == pytest.approx(2 * (198e-12) ** 2 / 12 / 100e6)
    for name in measured_dco():
        partial = measured_dco()
        del partial[name]
        with pytest.raises(noise.NoiseError):
            noise.source_densities(frequency, partial, loop)
    with pytest.raises(noise.NoiseError):
        noise.source_densities(frequency, measured_dco(), {"gain_p": 0.05, "gain_i": 0.002, "delay": 4})
