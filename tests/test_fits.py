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


def test_shorter_fit_decks_leave_what_the_loop_reads():
    # the model bench at tt and N 5.0, schematic, with the fit decks before and after they were cut
    before = loop_reads(*fitted(CASES / "model_fit_tt_longer_decks.txt"))
    after = loop_reads(*fitted(CASES / "model_fit_tt.txt"))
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
