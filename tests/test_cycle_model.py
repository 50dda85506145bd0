import numpy as np
import pytest

from caddis import cycle_model, design


def run_filter(loop_filter, word, gear, edges):
    for _ in range(edges):
        fine = loop_filter.clock(word, gear)
    return fine


def test_tdc_word_is_mid_rise_and_signed():
    assert cycle_model.tdc_word(0.5e-9, 1e-9) == 1
    assert cycle_model.tdc_word(-2.3e-9, 1e-9) == -5
    assert cycle_model.tdc_word(40e-9, 1e-9) == 57
    # an offset takes from the magnitude on either side
    assert cycle_model.tdc_word(-2.3e-9, 1e-9, offset_s=1e-9) == -3


def test_geared_proportional_term_and_latency():
    loop_filter = cycle_model.Filter(32, 0, 100)
    # kp 32 is one code per half LSB at the plain gain, two with the gear; a word reaches fine
    # on the fourth edge after the one it measured
    fines = [loop_filter.clock(6, True) for _ in range(5)]
    assert fines[:3] == [100, 100, 100]
    assert fines[3:] == [112, 112]
    # the filter takes the gear a cycle late, and after a gear of one edge its release share
    # holds the fine code where the gear put it
    loop_filter = cycle_model.Filter(32, 0, 100)
    fines = [loop_filter.clock(6, edge == 2) for edge in range(7)]
    assert fines == [100, 100, 100, 106, 112, 112, 112]
    assert loop_filter.integrator == 106 * cycle_model.FRACTION


def test_release_moves_half_the_term_into_the_integrator():
    loop_filter = cycle_model.Filter(32, 0, 100)
    assert run_filter(loop_filter, -8, True, 6) == 84
    fines = [loop_filter.clock(-8, False) for _ in range(6)]
    assert fines == [84] * 6
    assert loop_filter.integrator == 92 * cycle_model.FRACTION


def test_step_response_follows_the_design():
    kdco, step = 0.55e6, 199e-12
    errors, _, kp_code, ki_code = cycle_model.settling_run(kdco, step, 0, 1e-9, 0, 0, 101)
    kp, ki = design.register_gains(kp_code, ki_code)
    k = design.loop_gain(kdco, step, 0.75e9)
    designed = design.designed_response(k * kp, k * ki, design.step_inputs(1e-9, 100))
    assert np.max(np.abs(errors - designed)) < 0.08e-9
    # both first move on the fifth edge after the step
    for response in (errors, designed):
        assert np.all(response[:5] == 1e-9) and response[5] < 0.97e-9


def test_settling_with_the_gear():
    times = []
    for fine_offset, phase in cycle_model.starts(32):
        errors, _, _, _ = cycle_model.settling_run(0.55e6, 199e-12, fine_offset, phase, 19, 100, 400)
        times.append(cycle_model.settle_time(errors))
    assert max(times) < 1.2e-6
    short = [cycle_model.settle_time(cycle_model.settling_run(0.55e6, 199e-12, offset, phase, 19, 30, 400)[0])
             for offset, phase in cycle_model.starts(8)]
    assert max(short) > max(times)


def test_settle_time_needs_a_settled_end():
    assert cycle_model.settle_time(np.array([1e-9, 0.2e-9, 0.0, 0.0])) == pytest.approx(2 * design.T_REF)
    with pytest.raises(ValueError):
        cycle_model.settle_time(np.array([1e-9, 0.0, 1e-9]))


def test_modulator_pattern_at_a_half_and_at_an_integer():
    pattern = cycle_model.mash_errors(7.5, 8) / 65536
    assert pattern == pytest.approx([0, -0.5, 0, 0.5, 0, -0.5, 0, 0.5], abs=1e-3)
    assert not np.any(cycle_model.mash_errors(7.0, 16))


def test_cancellation_in_half_lsb_both_signs():
    # a half period of 1.333 ns over a 200 ps step is 3.33 LSB, 6.67 half LSB
    kc_code = design.cancellation_register(200e-12, 7.5)
    assert cycle_model.cancellation(32768, kc_code) == 7
    assert cycle_model.cancellation(-32768, kc_code) == -7
    assert cycle_model.cancellation(0, kc_code) == 0
    assert cycle_model.cancellation(32768, 2 * kc_code) == 13


def test_settling_with_the_modulator_pattern():
    errors, _, _, _ = cycle_model.settling_run(0.49e6, 200e-12, -14, 1.8e-9, 20, 100, 300, tdc_offset_s=30e-12,
                                               n=7.5)
    assert cycle_model.settle_time(errors) < 1.3e-6
    assert np.ptp(errors[200:]) < 100e-12
