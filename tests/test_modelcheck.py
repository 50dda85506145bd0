from pathlib import Path

import pytest

from caddis import modelcheck

CASES = Path(__file__).parent / "cases" / "modelcheck"


def test_pclm_fatal_fails():
    failures, _ = modelcheck.parse_log((CASES / "pclm_fatal.log").read_text())
    assert any("Pclm" in failure and "xmstart_load" in failure for failure in failures)
    assert "no operating point" in failures


def test_clean_log_passes():
    failures, warnings = modelcheck.parse_log((CASES / "clean.log").read_text())
    assert failures == []
    assert warnings == []


def test_plain_model_warnings_pass_and_are_counted():
    failures, warnings = modelcheck.parse_log((CASES / "warnings_only.log").read_text())
    assert failures == []
    assert len(warnings) == 6
    assert all(warning.startswith("xcell.xm") for warning in warnings)


def test_fatal_after_a_clean_operating_point_still_fails():
    text = (CASES / "clean.log").read_text()
    text += "\nChecking parameters for BSIM 4.5 model xcell.xm9:pshort_model.41\nFatal: Pclm = -0.001 is not positive.\n"
    failures, _ = modelcheck.parse_log(text)
    assert failures == ["xcell.xm9:pshort_model.41: Fatal: Pclm = -0.001 is not positive."]


@pytest.mark.parametrize("text", ["", "   \n", "Circuit: model check of bias at tt\nDoing analysis at TEMP"])
def test_empty_or_garbled_log_fails(text):
    failures, _ = modelcheck.parse_log(text)
    assert failures


def test_known_resistor_keys_pass_and_unknown_keys_fail():
    clean = (CASES / "clean.log").read_text()
    known = "Warning: Model issue on line 12 :\nunrecognized parameter (sw_et) - ignored\n" + clean
    unknown = "Warning: Model issue on line 12 :\nunrecognized parameter (vth9) - ignored\n" + clean
    assert modelcheck.parse_log(known)[0] == []
    assert modelcheck.parse_log(unknown)[0] == ["unrecognized parameter (vth9) - ignored"]


def test_ports_follow_continuation_lines(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt cell vdd vss ibias\n+ en out\n*.iopin vdd\n*.iopin vss\n*.ipin ibias\n"
                       "*.ipin en\n*.opin out\n.ends\n")
    ports = modelcheck.read_ports(netlist, "cell")
    assert ports == [("vdd", "iopin"), ("vss", "iopin"), ("ibias", "ipin"), ("en", "ipin"), ("out", "opin")]
    lines = modelcheck.pin_sources(ports, 1.71)
    assert lines[0] == "vpin0 p_vdd 0 1.71"
    assert lines[2] == "ipin2 p_vdd p_ibias 1e-05"
    assert lines[3] == "vpin3 p_en 0 1.71"
    assert lines[4] == "rpin4 p_out 0 1meg"


def test_port_without_direction_is_refused(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt cell vdd vss out\n*.iopin vdd\n*.iopin vss\n.ends\n")
    with pytest.raises(ValueError):
        modelcheck.read_ports(netlist, "cell")


def test_missing_cell_is_refused(tmp_path):
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt other vdd\n*.iopin vdd\n.ends\n")
    with pytest.raises(ValueError):
        modelcheck.read_ports(netlist, "cell")


def test_cells_come_from_the_makefile(tmp_path):
    makefile = tmp_path / "Makefile"
    makefile.write_text("CELLS := bias ldo dco\n")
    assert modelcheck.cells_from_makefile(makefile) == ["bias", "ldo", "dco"]
    makefile.write_text("NOTHING := here\n")
    with pytest.raises(ValueError):
        modelcheck.cells_from_makefile(makefile)


def fake_runner(canary_failures, cell_failures):
    def run(cell, corner, library, netlist, workdir):
        if cell == "canary":
            return cell, corner, library, list(canary_failures), []
        return cell, corner, library, list(cell_failures.get((cell, corner, library), [])), []
    return run


def test_inactive_model_check_fails_the_whole_run(monkeypatch, tmp_path):
    monkeypatch.setattr(modelcheck, "run_one", fake_runner([], {}))
    assert modelcheck.main(["bias", "--workdir", str(tmp_path)]) == 1


def test_one_failing_corner_fails_the_run(monkeypatch, tmp_path, capsys):
    pclm = ["xcell.xm1:pshort_model.41: Fatal: Pclm = -0.001 is not positive."]
    monkeypatch.setattr(modelcheck, "run_one", fake_runner(pclm, {("ldo", "ss", "combined"): ["no operating point"]}))
    assert modelcheck.main(["bias", "ldo", "--workdir", str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert "FAIL ldo          ss combined no operating point" in out
    assert "11 of 12 cell runs clean, 1 failed" in out


def test_all_clean_passes(monkeypatch, tmp_path, capsys):
    pclm = ["xcell.xm1:pshort_model.41: Fatal: Pclm = -0.001 is not positive."]
    monkeypatch.setattr(modelcheck, "run_one", fake_runner(pclm, {}))
    assert modelcheck.main(["bias", "--workdir", str(tmp_path)]) == 0
    assert "6 of 6 cell runs clean, 0 failed" in capsys.readouterr().out


def test_deck_turns_the_check_on_and_covers_both_temperature_ends():
    deck = modelcheck.make_deck("cell", [("vdd", "iopin"), ("vss", "iopin")], "/x/cell.spice", "/x/lib", "tt")
    assert "unset ng_nomodcheck" in deck
    assert [line for line in deck.splitlines() if line.startswith("option temp=")] == [
        "option temp=25", "option temp=-40", "option temp=125"]
    assert "if points = 3" in deck
    ss = modelcheck.make_deck("cell", [("vdd", "iopin"), ("vss", "iopin")], "/x/cell.spice", "/x/lib", "ss")
    assert "if points = 2" in ss
