import math

import numpy as np
import pytest

from caddis import fits, loop, spice


def test_fine_codes_read_msb_first():
    time = [0.0, 1.0]
    bits = [[1.8, 1.8]] + [[0.0, 0.0]] * 6 + [[0.0, 1.8]]
    assert list(loop.fine_codes(time, bits, [0.0, 1.0], 0.9)) == [128, 129]


def test_figures_parse_and_skip_garbage():
    text = "fmin_ghz = 0.45\nnote = none\n  kdco_mhz = 5.6e-01\nfmin_ghz = 0.44\n"
    assert spice.parse_figures(text) == {"fmin_ghz": 0.44, "kdco_mhz": 0.56}


def test_inversion_masks_mark_the_preset_high_bits():
    presets = {"band": 15, "fine_start": 135, "pvt_cap": 32, "range": 4, "coarse": 1}
    mask, ext = loop.inversion_masks(presets)
    assert mask & 0xFFFFFFFF == 0x887F80D2 and ext == 0b1000100
    low, ext = loop.inversion_masks({"band": 0, "fine_start": 0, "pvt_cap": 0, "range": 3, "coarse": 2})
    assert low & 0xFFFFFFFF == 0x800000D2 and low < 0 and ext == 0b0111000


def test_output_bridge_split_by_preset():
    presets = {"band": 15, "fine_start": 135, "pvt_cap": 32, "range": 4, "coarse": 1}
    text = loop.split_output_bridge((loop.ROOT / "netlist" / "pll.spice").read_text(), presets)
    inverted = next(line for line in text.splitlines() if line.startswith("aout_inverted"))
    assert "d_band0" in inverted and "d_en_ldo" in inverted and "d_fine7" in inverted
    assert "d_range2" in inverted and "d_coarse0" in inverted
    assert "d_fine6" not in inverted and "d_lock" not in inverted and "d_range1" not in inverted


def test_correction_counts_codes_against_the_error():
    errors = [1e-9, 0.8e-9, 0.5e-9, -0.4e-9, 0.05e-9]
    codes = [80, 85, 83, 79, 84]
    # cycle 2: code 79 below lock against a late error; cycle 3: 84 above lock against an early one
    assert loop.correction_errors(errors, codes, 80, 0.5e6, 0.1e-9) == 2
    # a falling tuning law turns every judgement round
    assert loop.correction_errors(errors, codes, 80, -0.5e6, 0.1e-9) == 2
    assert loop.correction_errors(errors, [80, 75, 77, 78, 84], 80, -0.5e6, 0.1e-9) == 0


def test_correction_skips_small_errors_and_needs_a_move():
    assert loop.correction_errors([1e-9, 0.05e-9, 0.0], [80, 85, 70], 80, 0.5e6, 0.1e-9) == 0
    with pytest.raises(loop.LoopError):
        loop.correction_errors([1e-9, 1e-9, 1e-9], [80, 80, 80], 80, 0.5e6, 0.1e-9)
    with pytest.raises(loop.LoopError):
        loop.correction_errors([1e-9, 1e-9], [80, 85, 86], 80, 0.5e6, 0.1e-9)


def test_ratio_read_before_the_mod0_pulse_closes():
    time = np.linspace(0, 40e-9, 4001)
    # mod0 high from 9 to 10 ns and from 29 to 30 ns; ratio 8 until 20 ns, then 7
    mod0 = np.where(((time > 9e-9) & (time < 10e-9)) | ((time > 29e-9) & (time < 30e-9)), 1.8, 0.0)
    high = lambda on: np.where(on, 1.8, 0.0)
    bits = [high(time < 20e-9), high(time >= 20e-9), high(time >= 20e-9), high(time >= 20e-9)]
    assert list(loop.ratios_given(time, bits, mod0, [10.2e-9, 30.2e-9], 0.9)) == [8, 7]
    with pytest.raises(loop.LoopError):
        loop.ratios_given(time, bits, mod0, [5e-9], 0.9)


def test_logic_setting_picks_range_band_and_fine():
    law = {"t_zero": 1750e-12, "t_band": -36e-12, "t_fine": -0.53e-12, "range_factors": [0.6, 0.75, 0.9, 1.0, 1.15,
                                                                                          1.25, 1.35, 1.45]}
    range_code, band, fine = fits.logic_setting(law, 0.75e9)
    # bands 9 and 10 count 59 and 61 against 60, a tie that the search gives to the lower band
    assert (range_code, band) == (3, 9)
    period = law["t_zero"] + law["t_band"] * band + law["t_fine"] * fine
    assert abs(1 / period - 0.75e9) < 0.6e6
    # a slower ring needs a higher range
    slower = dict(law, range_factors=[factor * 0.8 for factor in law["range_factors"]])
    assert fits.logic_setting(slower, 0.75e9)[0] > 3


AIM_LAW = {"t_zero": 1750e-12, "t_band": -36e-12, "t_fine": -0.53e-12,
           "range_factors": [0.6, 0.75, 0.9, 1.0, 1.15, 1.25, 1.35, 1.45]}


def aim_blocks(law=AIM_LAW):
    return {"law": law, "range_075": 3, "band_075": 9, "fine_075": 175,
            "kdco_mhz": fits.fine_gain(law, 3, 9, 175) / 1e6}


def test_first_aim_scales_the_law_through_the_core():
    blocks = aim_blocks()
    # a core 2% slower than the law needs the code where 0.98 times the law gives 0.75 GHz
    core = lambda code: 0.98 * fits.tuned_frequency(AIM_LAW, 3, 9, code)
    aimed = loop.aimed_lock_code(blocks, [(175, core(175))])
    assert abs(core(aimed) - 0.75e9) < 0.6 * 0.98 * fits.fine_gain(AIM_LAW, 3, 9, aimed)
    assert 215 < aimed < 235
    # a faster core is aimed below, and a core on the law stays where it is
    assert loop.aimed_lock_code(blocks, [(175, 1.02 * fits.tuned_frequency(AIM_LAW, 3, 9, 175))]) < 140
    assert loop.aimed_lock_code(blocks, [(175, fits.tuned_frequency(AIM_LAW, 3, 9, 175))]) == 175
    # fine bit weights do not bend the aim
    weighted = dict(AIM_LAW, fine_weights=[AIM_LAW["t_fine"] * 3 * (1 << bit) for bit in range(8)])
    assert loop.aimed_lock_code(aim_blocks(weighted), [(175, core(175))]) == aimed


def test_later_aims_take_the_core_gain_within_a_factor_of_two():
    blocks = aim_blocks()
    gain = blocks["kdco_mhz"] * 1e6
    # the core moves 1.5 times the fitted gain a code; 20 codes short at 140
    tried = [(100, 0.75e9 - 60 * 1.5 * gain), (140, 0.75e9 - 20 * 1.5 * gain)]
    assert loop.aimed_lock_code(blocks, tried) == 160
    # with an offset the tries ran 16 codes below their lock codes, and the aim is the lock code
    assert loop.aimed_lock_code(blocks, [(116, tried[0][1]), (156, tried[1][1])], -16) == 160
    # a gain of the wrong sign or three times the fit falls back on the scaled law
    for factor in (-1.5, 3):
        bad = [(100, 0.75e9 - 60 * factor * gain), (140, 0.75e9 - 20 * factor * gain)]
        assert loop.aimed_lock_code(blocks, bad) == loop.aimed_lock_code(blocks, bad[-1:])


def test_step_runs_end_after_the_compared_edges():
    stop = loop.step_stop(4e-9)
    assert stop == pytest.approx(4e-9 + loop.AGREEMENT_CYCLES * loop.T_REF + loop.STEP_TAIL_S)
    assert 0 < loop.STEP_TAIL_S < loop.T_REF


def write_lor_waves(folder, flag_rise_s, fine_after=200, edges=4, stop_s=200e-9):
    """Synthetic lor-run waves: reference edges every 10 ns from 10 ns, fine code 200 until
    the last edge and fine_after from 5 ns after it, band 10, PVT_CAP 30."""
    time = np.arange(0, stop_s, 0.1e-9)
    last = 10e-9 * edges
    ref = np.zeros_like(time)
    for edge in range(edges):
        start = 10e-9 * (edge + 1)
        ref[(time >= start) & (time < start + 5e-9)] = 1.8
    flag = np.where(time >= flag_rise_s, 1.8, 0.0)
    fine = np.where(time < last + 5e-9, 200, fine_after)
    columns = [ref, ref, ref, np.zeros_like(time), np.full_like(time, 1.48)]
    columns += [((fine >> bit) & 1) * 1.8 for bit in range(7, -1, -1)]
    columns += [flag]
    columns += [np.full_like(time, ((10 >> bit) & 1) * 1.8) for bit in range(3, -1, -1)]
    columns += [np.full_like(time, ((30 >> bit) & 1) * 1.8) for bit in range(5, -1, -1)]
    assert len(columns) == len(loop.LOR_NODES)
    table = np.column_stack([part for column in columns for part in (time, column)])
    np.savetxt(folder / "waves.txt", table)


def test_lor_analysis_counts_periods_from_the_last_edge(tmp_path):
    write_lor_waves(tmp_path, 40e-9 + 55e-9)
    figures = loop.lor_analysis(tmp_path, 1.8)
    assert abs(figures["flag_periods"] - 5.5) < 0.05
    assert figures["code_change_lsb"] == 0


def test_lor_analysis_reports_the_largest_code_change(tmp_path):
    write_lor_waves(tmp_path, 100e-9, fine_after=197)
    assert loop.lor_analysis(tmp_path, 1.8)["code_change_lsb"] == 3
    write_lor_waves(tmp_path, 100e-9, fine_after=203)
    assert loop.lor_analysis(tmp_path, 1.8)["code_change_lsb"] == 3


def test_lor_analysis_refuses_a_missing_or_early_flag_and_a_wrong_edge_count(tmp_path):
    write_lor_waves(tmp_path, 1.0)
    with pytest.raises(loop.LoopError, match="no loss-of-reference flag"):
        loop.lor_analysis(tmp_path, 1.8)
    write_lor_waves(tmp_path, 25e-9)
    with pytest.raises(loop.LoopError, match="already high"):
        loop.lor_analysis(tmp_path, 1.8)
    write_lor_waves(tmp_path, 100e-9, edges=3)
    with pytest.raises(loop.LoopError, match="3 rising edges"):
        loop.lor_analysis(tmp_path, 1.8)
    (tmp_path / "waves.txt").write_text("0 1 0 x\n")
    with pytest.raises(Exception):
        loop.lor_analysis(tmp_path, 1.8)


def locked_edges(step_s=1e-9, slip_s=0.0, cycles=20):
    """Reference edges from 5 ns, placed step_s early against a DCO on the 0.75 GHz grid, whose
    edges fall slip_s later every reference period after the first reference edge; the divider
    takes every 8th then 7th DCO edge, with a divider edge 1/0.75 GHz after each grid point."""
    period = 1 / 0.75e9
    dco = np.arange(1, 8 * (cycles + 4)) * period
    first = 5e-9
    dco = dco + np.clip(dco - first, 0, None) / 10e-9 * slip_s
    ref = first - step_s + np.arange(cycles + 3) * 10e-9
    counts = np.tile([8, 7], cycles // 2 + 2)[:cycles + 3]
    div = dco[3 + np.concatenate([[0], np.cumsum(counts)])]
    return ref, div, dco


def test_phase_response_reads_the_step_and_a_late_dco():
    ref, div, dco = locked_edges()
    errors, counts, _ = loop.phase_response(ref, div, dco, 1e-9, 10)
    assert errors[0] == pytest.approx(1e-9, abs=1e-12)
    assert list(counts[:2]) == [7, 8] or list(counts[:2]) == [8, 7]
    ref, div, dco = locked_edges(slip_s=20e-12)
    late, _, _ = loop.phase_response(ref, div, dco, 1e-9, 10)
    assert np.diff(late - errors)[1:] == pytest.approx(np.full(9, 20e-12), abs=1e-13)


def test_phase_response_needs_enough_edges():
    ref, div, dco = locked_edges(cycles=5)
    with pytest.raises(loop.LoopError):
        loop.phase_response(ref, div, dco, 1e-9, 20)
    with pytest.raises(loop.LoopError):
        loop.phase_response(ref, div[:3], dco, 1e-9, 5)


def test_model_error_is_the_largest_difference_in_both_orders():
    transistors = np.array([1.0, 0.6, 0.3, 0.1, 0.0]) * 1e-9
    model = np.array([1.0, 0.5, 0.35, 0.1, 0.02]) * 1e-9
    assert loop.model_error(transistors, model, 1e-9) == pytest.approx(10.0)
    assert loop.model_error(model, transistors, 1e-9) == pytest.approx(10.0)
    assert loop.model_error(transistors, model, 0.5e-9) == pytest.approx(20.0)


def test_model_error_refuses_unequal_or_garbled_responses():
    with pytest.raises(loop.LoopError):
        loop.model_error([1e-9, 0.5e-9], [1e-9], 1e-9)
    with pytest.raises(loop.LoopError):
        loop.model_error([1e-9, float("nan")], [1e-9, 0.5e-9], 1e-9)
    with pytest.raises(loop.LoopError):
        loop.model_error([1e-9, 0.5e-9], [1e-9, 0.5e-9], 0.0)


def write_step_waves(path, frequencies, codes, extra):
    """Synthetic step-run waves: reference edges every 10 ns from 5 ns, a DCO square wave at
    the given frequency in each reference cycle, the fine code's bits, and extra lines."""
    time = np.arange(0, 5e-9 + 10e-9 * len(frequencies) + 3e-9, 5e-12)
    columns = [np.zeros_like(time) for _ in range(len(loop.STEP_NODES) + len(extra))]
    columns[0] = np.where(((time - 5e-9) % 10e-9 < 5e-9) & (time >= 5e-9), 1.8, 0.0)
    cycle = np.clip(((time - 5e-9) // 10e-9).astype(int), 0, len(frequencies) - 1)
    phase = np.cumsum(np.asarray(frequencies)[cycle]) * 5e-12
    columns[13] = np.where(phase % 1 < 0.5, 1.8, 0.0)
    code = np.asarray(codes)[np.clip(((time - 10e-9) // 10e-9).astype(int), 0, len(codes) - 1)]
    for bit in range(8):
        columns[5 + bit] = np.where((code >> (7 - bit)) & 1, 1.8, 0.0)
    for index, value in enumerate(extra):
        columns[len(loop.STEP_NODES) + index] = np.full_like(time, value)
    np.savetxt(path, np.column_stack([item for column in columns for item in (time, column)]))


def test_frequency_table_finds_a_departure_from_the_code(tmp_path):
    cycles = 12
    codes = [100] * 6 + [110] * 6
    # 0.5 MHz a code, and 6 MHz low in cycles 2 to 4 at the same code
    frequencies = [750e6 + 0.5e6 * (code - 100) for code in codes]
    for cycle in (2, 3, 4):
        frequencies[cycle] -= 6e6
    write_step_waves(tmp_path / "waves.txt", frequencies, codes, [0.6, 0.45])
    figures = loop.frequency_table(tmp_path, 1.8, 100, 750e6, 0.5e6, ["ibias_dco", "ibias_tdc"], cycles=cycles - 1)
    assert figures["departure_mhz"] == pytest.approx(6, abs=0.4)
    assert figures["ibias_dco_span_mv"] == pytest.approx(0, abs=1e-6)
    rows = np.loadtxt(tmp_path / "frequencies.txt")
    assert rows[7, 1] == 110 and rows[7, 3] == pytest.approx(0, abs=0.4)
    assert rows[3, 3] == pytest.approx(-6, abs=0.4)
    # a wrong gain shows as a departure where the code moved
    assert loop.frequency_table(tmp_path, 1.8, 100, 750e6, 1e6, ["ibias_dco", "ibias_tdc"],
                                cycles=cycles - 1)["departure_mhz"] > 4.5


def test_frequency_table_needs_enough_cycles(tmp_path):
    write_step_waves(tmp_path / "waves.txt", [750e6] * 4, [100] * 4, [])
    with pytest.raises(loop.LoopError):
        loop.frequency_table(tmp_path, 1.8, 100, 750e6, 0.5e6, [], cycles=10)


def test_operating_point_failed_only_without_a_later_stepping():
    assert not loop.operating_point_failed("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    assert loop.operating_point_failed("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
                                       "Note: Starting true gmin stepping\nWarning: True gmin stepping failed\n")
    assert not loop.operating_point_failed("Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n"
                                           "Note: True gmin stepping completed\n")
    assert not loop.operating_point_failed("Warning: Dynamic gmin stepping failed\nNote: Source stepping completed\n")


def write_settling_waves(folder, error, stop_s=1.4e-6, step_s=60e-12):
    """Synthetic settling-run waves: reference edges every 10 ns from 1 ns, and clk_out on the
    0.75 GHz grid delayed by error(time), as sines sampled every step_s."""
    time = np.arange(0, stop_s, step_s)
    ref = 0.9 + 0.9 * np.sin(2 * np.pi * (time - 1e-9) / 10e-9)
    out = 0.9 + 0.9 * np.sin(2 * np.pi * 0.75e9 * (time - error(time)))
    constant = np.full_like(time, 1.5)
    columns = [ref, ref, out, constant, constant]
    columns += [np.full_like(time, 1.8 * (bit == 7)) for bit in range(7, -1, -1)]
    assert len(columns) == len(loop.BASE_NODES)
    np.savetxt(folder / "waves.txt", np.column_stack([part for column in columns for part in (time, column)]),
               fmt="%.6e")


def test_settling_analysis_times_the_settling_and_both_time_errors(tmp_path):
    def decaying(time, sign=1):
        return sign * 2e-9 * np.exp(-np.clip(time - 100e-9, 0, None) / 50e-9)

    write_settling_waves(tmp_path, decaying)
    figures = loop.settling_analysis(tmp_path, 1.8, start_cycle=10)
    # within 100 ps once 2 ns exp(-t / 50 ns) has fallen by 20, 150 ns after the decay starts
    assert 0.23 < figures["settle_us"] < 0.28
    assert figures["tie_pp_ps"] < 20
    assert 1900 < figures["acquired_tie_pp_ps"] < 2100
    assert 1.6 < figures["initial_phase_error_ns"] < 2.0
    assert loop.settled_with_hold(figures)

    write_settling_waves(tmp_path, lambda time: decaying(time, -1))
    assert -2.0 < loop.settling_analysis(tmp_path, 1.8, start_cycle=10)["initial_phase_error_ns"] < -1.6


def test_settling_analysis_finds_a_wander_that_never_settles(tmp_path):
    write_settling_waves(tmp_path, lambda time: 150e-12 * np.sin(2 * np.pi * time / 0.5e-6))
    figures = loop.settling_analysis(tmp_path, 1.8, start_cycle=10)
    assert figures["settle_us"] == float("inf")
    assert not loop.settled_with_hold(figures)
    assert 280 < figures["acquired_tie_pp_ps"] < 320
    (tmp_path / "waves.txt").write_text("0 1 0\n")
    with pytest.raises(Exception):
        loop.settling_analysis(tmp_path, 1.8)
