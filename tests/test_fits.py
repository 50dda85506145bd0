from pathlib import Path

import pytest

from caddis import design, fits, spice

CASES = Path(__file__).parent / "cases"


def fitted(path):
    """The DCO and TDC laws from the fit lines that the model bench printed."""
    figures = spice.parse_figures(Path(path).read_text())
    weights = [figures[f"fit_dco_fine_bit{bit}_fs"] * 1e-15 for bit in range(8)]
    law = {"t_zero": figures["fit_dco_t_zero_ps"] * 1e-12, "t_band": figures["fit_dco_t_band_ps"] * 1e-12,
           "fine_weights": weights, "t_fine": sum(weights) / 255, "range_ref": 3,
           "range_factors": [figures[f"fit_dco_range{code}_factor"] for code in range(8)],
           "vreg_ref": figures["fit_dco_vreg_v"], "i_per_hz": figures["fit_dco_current_ma_per_ghz"] * 1e-12}
    tdc = {"step_zero": figures["fit_tdc_step_zero_ps"] * 1e-12, "step_code": figures["fit_tdc_step_code_ps"] * 1e-12,
           "coarse_factors": {coarse: figures[f"fit_tdc_coarse{coarse}_factor"] for coarse in range(4)},
           "offset_s": figures["fit_tdc_offset_ps"] * 1e-12}
    return law, tdc


def loop_reads(law, tdc):
    """What the loop bench takes from the fits: the codes for 0.75 GHz, the DCO's gain, current
    and vreg there, and the trimmed TDC step and offset."""
    range_code, band, fine = fits.logic_setting(law, 0.75e9)
    frequency = fits.tuned_frequency(law, range_code, band, fine)
    coarse, code, step, _ = design.tdc_trim(tdc)
    return {"setting": (range_code, band), "fine": fine, "frequency": frequency,
            "kdco": fits.fine_gain(law, range_code, band, fine), "current": law["i_per_hz"] * frequency,
            "vreg": law["vreg_ref"], "trim": (coarse, code), "step": step, "offset": tdc["offset_s"]}


@pytest.mark.parametrize("corner", ["tt", "ff"])
def test_shorter_fit_decks_leave_what_the_loop_reads(corner):
    # the model bench at N 5.0, schematic, with the fit decks before and after they were cut
    before = loop_reads(*fitted(CASES / f"model_fit_{corner}_longer_decks.txt"))
    after = loop_reads(*fitted(CASES / f"model_fit_{corner}.txt"))
    assert after["setting"] == before["setting"] and after["trim"] == before["trim"]
    assert abs(after["fine"] - before["fine"]) <= 2
    for name in ("frequency", "current", "vreg", "step"):
        assert after[name] == pytest.approx(before[name], rel=2e-3)
    assert after["kdco"] == pytest.approx(before["kdco"], rel=0.03)
    assert after["offset"] == pytest.approx(before["offset"], abs=5e-12)


def test_fit_lines_must_be_complete(tmp_path):
    text = (CASES / "model_fit_tt.txt").read_text()
    broken = tmp_path / "broken.txt"
    broken.write_text("\n".join(line for line in text.splitlines() if "range5" not in line))
    with pytest.raises(KeyError):
        fitted(broken)


def test_output_stage_is_the_buffer_last_inverter():
    stage = fits.output_stage().splitlines()
    assert stage[0] == ".subckt logic_out in out vdd vss" and stage[-1] == ".ends"
    devices = [line.split() for line in stage[1:-1]]
    assert [fields[:3] for fields in devices if fields[0].startswith("x")] == [["xmp2", "out", "in"],
                                                                               ["xmn2", "out", "in"]]
    assert any(fields[0] == "cw" for fields in devices)


def test_output_stage_refuses_a_buffer_it_does_not_know(tmp_path, monkeypatch):
    (tmp_path / "netlist").mkdir()
    (tmp_path / "netlist" / "drivers.spice").write_text(".subckt logic_drv in out vdd vss\n"
                                                       "xmp1 out in vdd vdd pfet w=1\n.ends\n")
    monkeypatch.setattr(fits, "ROOT", tmp_path)
    with pytest.raises(fits.FitError):
        fits.output_stage()


def test_tuning_deck_holds_each_pin_through_the_output_stage(tmp_path):
    class Corner:
        name, vdd = "tt", 1.8
        header = tmp_path / "header.spice"
        netlist = tmp_path / "cells.spice"

        def cell_includes(self):
            return ".include cells.spice"

    Corner.netlist.write_text("")
    for cell in ("bias", "ldo", "clk_switch", "div23_cell"):
        if not (spice.ROOT / "build" / "schematic" / f"{cell}.spice").is_file():
            pytest.skip("make netlists first")
    ports = ["vreg", "vdd", "vss", "en", "fast_start", "ibias"] + [f"range{bit}" for bit in range(3)] \
        + [f"band{bit}" for bit in range(4)] + [f"fine{bit}" for bit in range(8)] + ["out"]
    settings = [(3, 8, 128), (3, 8, 0)]
    deck, _ = fits.dco_deck(Corner(), ports, settings, False, supply_run=False)
    lines = deck.splitlines()
    # fine7 is 1 then 0, so its inverted source is low then high
    source = next(line for line in lines if line.startswith("vfine7 "))
    assert source.startswith("vfine7 fine7_source 0 pwl(0 {vdd * 0}") and source.endswith("{vdd * 1})")
    assert "xfine7 fine7_source fine7 vdd 0 logic_out" in lines
    assert "vbias_en bias_en_source 0 0" in lines and "vfast_start fast_start_source 0 {vdd}" in lines
    assert not any(line.endswith(" logic_drv") and line.startswith(("xfine", "xband", "xrange", "xen"))
                   for line in lines)


def test_tdc_deck_gives_normal_mode_windows_of_their_own_length(tmp_path):
    class Corner:
        name, vdd = "tt", 1.8
        header = tmp_path / "header.spice"
        netlist = tmp_path / "cells.spice"

        def cell_includes(self):
            return ".include cells.spice"

    Corner.netlist.write_text("")
    for cell in ("bias", "pfd"):
        if not (spice.ROOT / "build" / "schematic" / f"{cell}.spice").is_file():
            pytest.skip("make netlists first")
    ports = fits.subckt_ports((spice.ROOT / "netlist" / "tdc.spice").read_text(), "tdc")
    windows = fits.tdc_windows(True)
    deck, starts = fits.tdc_deck(Corner(), ports, windows, fits.TDC_OFFSET_ERRORS_S)
    gaps = [after - before for before, after in zip(starts, starts[1:])]
    assert gaps == pytest.approx([fits.TDC_PERIOD_S] * len(windows) + [fits.TDC_OFFSET_PERIOD_S] * 2)
    # each word is read in its window's high phase, before the next window starts
    assert fits.TDC_WORD_AFTER_S < fits.TDC_OFFSET_HIGH_S < fits.TDC_OFFSET_PERIOD_S
    stop = float(next(line for line in deck.splitlines() if line.startswith(".tran")).split()[2])
    assert stop == pytest.approx(starts[-1] + fits.TDC_OFFSET_PERIOD_S)
    # compensation mode ends 3 ns before the first normal-mode window
    comp = next(line for line in deck.splitlines() if line.startswith("vcomp "))
    assert f"{starts[len(windows)] - 3e-9:.6e}" in comp
