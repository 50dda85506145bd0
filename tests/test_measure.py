import math

import numpy as np
import pytest

from caddis import measure


def square(frequency, duty, stop, step=1e-12, delay=0.0, rise=20e-12):
    """A trapezoid clock from 0 to 1.8 V, first rising edge at `delay`."""
    time = np.arange(0.0, stop, step)
    phase = np.mod((time - delay) * frequency, 1.0)
    period = 1.0 / frequency
    high = duty * period
    t = phase * period
    value = np.clip(t / rise, 0, 1) * (t < high) + np.clip(1 - (t - high) / rise, 0, 1) * (t >= high)
    value[time < delay] = 0.0
    return time, 1.8 * value


def test_frequency_of_known_clock():
    time, value = square(0.75e9, 0.5, 40e-9)
    rise = measure.crossings(time, value, 0.9, "rise")
    assert measure.mean_frequency(rise) == pytest.approx(0.75e9, rel=1e-4)


def test_rise_and_fall_are_not_swapped():
    time, value = square(100e6, 0.3, 45e-9, step=10e-12, delay=1e-9)
    rise = measure.crossings(time, value, 0.9, "rise")
    fall = measure.crossings(time, value, 0.9, "fall")
    assert rise[0] == pytest.approx(1e-9 + 10e-12, abs=2e-12)
    assert fall[0] == pytest.approx(1e-9 + 3e-9 + 10e-12, abs=2e-12)


def test_duty_cycle_distinguishes_high_from_low():
    time, value = square(100e6, 0.3, 100e-9, step=10e-12)
    assert measure.duty_cycle(time, value, 0.9) == pytest.approx(0.3, abs=0.003)
    assert measure.shortest_phase(time, value, 0.9) == pytest.approx(3e-9, abs=30e-12)


def test_time_error_of_a_known_step():
    period = 1 / 0.75e9
    edges = np.arange(100) * period
    edges[50:] += 40e-12
    error = measure.time_error(edges, period)
    assert measure.peak_to_peak(error) == pytest.approx(40e-12, rel=1e-6)


def test_time_error_ramp_sign_and_size():
    period = 1 / 0.75e9
    fast = np.arange(751) * period * (1 - 1e-4)
    error = measure.time_error(fast, period)
    assert error[-1] < error[0]
    assert measure.peak_to_peak(error) == pytest.approx(750 * period * 1e-4, rel=1e-3)


@pytest.mark.parametrize("order", [(3.0, -5.0), (-5.0, 3.0)])
def test_peak_to_peak_either_order(order):
    values = [0.0, order[0], 1.0, order[1]]
    assert measure.peak_to_peak(values) == pytest.approx(8.0)


def test_phase_offsets_sign():
    reference = np.arange(10) * 10e-9
    lagging = reference + 1e-9
    leading = reference[1:] - 2e-9
    assert np.allclose(measure.phase_offsets(reference, lagging, 10e-9)[1], 1e-9)
    assert np.allclose(measure.phase_offsets(reference, leading, 10e-9)[1], -2e-9)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_settling_time_of_a_decay(sign):
    times = np.arange(0, 10e-6, 10e-9)
    values = sign * 5e-9 * np.exp(-times / 1e-6)
    settled = measure.settling_time(times, values, 50e-12)
    assert settled == pytest.approx(1e-6 * math.log(100), rel=0.02)


def test_settling_time_never_settles():
    times = np.arange(100.0)
    values = np.where(np.arange(100) % 2, 1.0, -1.0)
    assert measure.settling_time(times, values, 0.1) == math.inf


def test_wrdata_round_trip(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" 0.0 0.1 0.0 1.0\n 1e-9 0.2 1e-9 2.0\n 2e-9 0.3 2e-9 3.0\n")
    time, (first, second) = measure.read_wrdata(path, columns=2)
    assert time[-1] == pytest.approx(2e-9)
    assert second[1] == pytest.approx(2.0)


def test_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such"):
        measure.read_wrdata(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", [
    " 0.0 0.1\n 1e-9 nan?\n",
    " 0.0 0.1 0.0\n 1e-9 0.2 1e-9\n",
    " 0.0 0.1\n 1e-9 0.2 5\n",
    " 0.0 0.1\n",
    " 1e-9 0.1\n 0.0 0.2\n",
])
def test_wrdata_garbled_fails(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path)


def test_too_few_edges_fail():
    with pytest.raises(measure.MeasureError):
        measure.mean_frequency([1e-9])
    with pytest.raises(measure.MeasureError):
        measure.time_error([], 1e-9)
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1], [0, float("nan")], 0.5)


def test_edge_counts_between_divider_edges():
    period = 1 / 0.75e9
    clock = np.arange(40) * period + 10e-12
    # divider edges just after clock edges 0, 8, 15 and 23: cycles of 8, 7 and 8
    divider = clock[[0, 8, 15, 23]] + 30e-12
    assert list(measure.edge_counts(clock, divider)) == [8, 7, 8]


def test_edge_counts_refuse_unordered_or_short():
    with pytest.raises(measure.MeasureError):
        measure.edge_counts([0.0, 1.0, 2.0], [1.5])
    with pytest.raises(measure.MeasureError):
        measure.edge_counts([0.0, 1.0, 2.0], [1.5, 0.5])


def test_grid_error_sign_and_size():
    period = 1 / 0.75e9
    late = np.arange(100) * period
    late[50:] += 40e-12
    error = measure.grid_error(late, period, [late[10], late[60], 0.5 * (late[70] + late[71])])
    assert error == pytest.approx([0.0, 40e-12, 40e-12], abs=1e-15)
    slow = np.arange(101) * period * 1.001
    assert measure.grid_error(slow, period, [slow[100]])[0] == pytest.approx(100 * period * 0.001, rel=1e-6)


def test_grid_error_refuses_instants_outside():
    edges = np.arange(10) * 1e-9
    with pytest.raises(measure.MeasureError):
        measure.grid_error(edges, 1e-9, [-1e-9])
    with pytest.raises(measure.MeasureError):
        measure.grid_error(edges, 0.0, [1e-9])


def test_interval_means_and_an_empty_interval():
    times = np.array([0.1, 0.2, 1.1, 1.5, 1.9])
    values = np.array([1.0, 3.0, 10.0, 20.0, 60.0])
    assert list(measure.interval_means(times, values, [0.0, 1.0, 2.0])) == [2.0, 30.0]
    with pytest.raises(measure.MeasureError):
        measure.interval_means(times, values, [0.0, 1.0, 1.05, 2.0])
