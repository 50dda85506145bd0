import numpy as np
import pytest

from caddis import design


def sampled_loop(kp, ki, k, delay, f):
    zi = np.exp(-2j * np.pi * f / 100e6)
    return k * (kp + ki / (1 - zi)) * zi / (1 - zi) * zi ** delay


def margin_and_bandwidth(kp, ki, k, delay):
    f = np.linspace(1e4, 10e6, 200001)
    open_loop = sampled_loop(kp, ki, k, delay, f)
    crossing = np.argmax(np.abs(open_loop) < 1)
    closed = np.abs(open_loop / (1 + open_loop))
    return 180 + np.degrees(np.angle(open_loop[crossing])), f[np.argmax(closed < 1 / np.sqrt(2))]


def test_gains_give_the_bandwidth_and_margin():
    kp, ki = design.loop_gains(0.5e6, 196e-12, 0.75e9)
    k = 0.5e6 / 0.75e9 / (100e6 * 196e-12)
    margin, bandwidth = margin_and_bandwidth(kp, ki, k, 4)
    assert margin >= 55
    assert bandwidth == pytest.approx(1e6, rel=0.1)


def test_gains_follow_the_delay():
    short = design.normalised_gains(delay=1)
    long = design.normalised_gains(delay=8)
    assert margin_and_bandwidth(long[0], long[1], 1.0, 8)[0] >= 55
    assert margin_and_bandwidth(short[0], short[1], 1.0, 8)[0] < 55
    with pytest.raises(design.DesignError):
        design.normalised_gains(margin=89)


def test_gains_scale_with_dco_gain():
    slow = design.loop_gains(0.25e6, 196e-12, 0.75e9)
    fast = design.loop_gains(0.5e6, 196e-12, 0.75e9)
    assert slow[0] == pytest.approx(2 * fast[0])
    assert slow[1] == pytest.approx(2 * fast[1])


def test_gain_registers_round_and_refuse():
    assert design.gain_registers(1.5, 0.04) == (24, 41)
    with pytest.raises(design.DesignError):
        design.gain_registers(20.0, 0.04)
    with pytest.raises(design.DesignError):
        design.loop_gains(-1.0, 196e-12, 0.75e9)


def test_cancellation_register_is_period_over_step():
    assert design.cancellation_register(1 / (51 * 100e6), 7.5) == round(51 / 7.5 * 256)
    assert design.cancellation_register(2 / (51 * 100e6), 7.5) == round(51 / 7.5 * 128)


def test_n_word():
    assert design.n_word(7.5) == (7 << 16) | 0x8000
    assert design.n_word(5.0) == 5 << 16


TDC_LAW = {"step_zero": 140e-12, "step_code": 2.5e-12, "coarse_factors": {0: 1.16, 1: 1.0, 2: 0.93, 3: 0.90}}


def test_tdc_trim_steps_coarse_then_holds_the_nearest_code():
    # PVT_CAP 32 at coarse 1 gives 220 ps (sum 45.5, outside 50 +- 3), so coarse steps up to 2
    coarse, code, step, failed = design.tdc_trim(TDC_LAW)
    assert coarse == 2 and not failed
    assert abs(step - 200e-12) < 2.5e-12
    assert code == round((200e-12 / 0.93 - 140e-12) / 2.5e-12)


def test_tdc_trim_steps_down_for_a_short_step_and_fails_out_of_reach():
    fast = dict(TDC_LAW, step_zero=60e-12)
    coarse, _, step, failed = design.tdc_trim(fast)
    assert coarse == 0 and not failed and abs(step - 200e-12) < 3e-12
    slow = dict(TDC_LAW, step_zero=400e-12)
    assert design.tdc_trim(slow)[3]




def test_register_gains_undo_the_registers():
    assert design.register_gains(24, 41) == pytest.approx((1.5, 0.04), rel=0.02)
    assert design.register_gains(*design.gain_registers(1.5, 0.04)) == pytest.approx((1.5, 0.04), rel=0.02)


def test_designed_response_waits_for_the_latency():
    # one cycle of latency and a proportional gain of 1: the phase answers two edges late
    errors = design.designed_response(1.0, 0.0, np.ones(5), delay=1)
    assert list(errors) == [1.0, 1.0, 0.0, -1.0, -1.0]
    # with no latency the same loop is deadbeat
    assert list(design.designed_response(1.0, 0.0, np.ones(4), delay=0)) == [1.0, 0.0, 0.0, 0.0]


def test_designed_response_integrates_a_frequency_offset_away():
    gp, gi, _, _ = design.normalised_gains()
    # a DCO 1 MHz fast at 0.75 GHz gains 13.3 ps a cycle, which the integral path must remove
    inputs = design.step_inputs(0.0, 2000, offset_hz=1e6, f_out=0.75e9)
    assert inputs[1] == pytest.approx(-1e6 / 0.75e9 * 10e-9)
    errors = design.designed_response(gp, gi, inputs)
    assert errors[:100].min() < -200e-12
    assert abs(errors[-1]) < 1e-12
    # the proportional path alone leaves a steady error
    assert design.designed_response(gp, 0.0, inputs)[-1] < -100e-12


def test_designed_step_response_at_typical():
    gp, gi, _, _ = design.normalised_gains()
    inputs = design.step_inputs(1e-9, 100, extra_s=0.5 / 0.75e9)
    assert list(inputs[:2]) == pytest.approx([1e-9, 1e-9 + 0.5 / 0.75e9])
    errors = design.designed_response(gp, gi, inputs)
    # the undershoot of the PI zero, near -0.4 ns late in the first 100 cycles
    assert -0.45e-9 < errors.min() < -0.33e-9
    assert 60 <= int(np.argmin(errors)) <= 90
    # twice the gains settle faster and undershoot less
    assert design.designed_response(2 * gp, 2 * gi, inputs).min() > errors.min()


def test_designed_response_refuses_bad_inputs():
    with pytest.raises(design.DesignError):
        design.designed_response(0.1, 0.01, [1.0])
    with pytest.raises(design.DesignError):
        design.designed_response(0.1, 0.01, [1.0, float("nan")])


def test_search_count_is_edges_at_ratio_8_over_64_cycles():
    assert design.search_count(0.75e9) == 60
    assert design.search_count(0.7563e9) == 61


def linear_counts(range_step, band_step, base):
    return lambda range_code, band: base + range_step * range_code + band_step * band


def test_band_search_keeps_the_nearer_range_and_band():
    # band 8 counts 40, 46, 52, 58, 64, ... over the ranges, and each band adds 1.5 counts
    counts = lambda range_code, band: int(28 + 6 * range_code + 1.5 * band)
    # 8 N = 60 lies between range 3 (58) and range 4 (64), nearer 3; at range 3 bands 9 and
    # 10 count 59 and 61, a tie that goes to the band below
    assert design.band_search(counts, 7.5) == (3, 9)
    # 8 N = 57.6 takes range 3, where band 8 (58) is nearer than band 7 (56)
    assert design.band_search(counts, 7.2) == (3, 8)
    # a ring far below the target needs the top range and band, and one far above the bottom
    assert design.band_search(lambda range_code, band: 10 + range_code + band, 7.9) == (7, 15)
    assert design.band_search(lambda range_code, band: 200 + range_code + band, 5.0) == (0, 0)
