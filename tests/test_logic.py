import subprocess

import pytest

from caddis import logic

PASSING = """case cold: N 7.50000, f_base 0.330 GHz, tdc_scale 1.00, seed 11
check lock_time: ok (lock 14.20 us after supply_good, limit 20.00 us)
check tdc_step: ok (198.0 ps at pvt_cap 32 tdc_coarse 1)
case cold: checks 2, failures 0
"""

FAILING = """case cold: N 7.50000, f_base 0.330 GHz, tdc_scale 1.00, seed 11
check lock_time: FAIL (lock -1.00 us after supply_good, limit 20.00 us)
check tdc_step: ok (198.0 ps at pvt_cap 32 tdc_coarse 1)
check lor_flag: FAIL (9.50 periods after the last edge)
case cold: checks 3, failures 2
"""


def test_reset_result_read():
    assert logic.reset_result("ok   x\nreset_unknowns = 0\nPASS tb_caddis_logic\n") == (0, True)
    assert logic.reset_result("FAIL x\nreset_unknowns = 3\nFATAL: t.sv:9: FAIL tb_caddis_logic: 1 failures\n") == (3, False)
    assert logic.reset_result("reset_unknowns = 0\nFATAL: FAIL tb_caddis_logic: 2 failures\n") == (0, False)


@pytest.mark.parametrize("log", [
    "",
    "reset_unknowns = \nPASS tb_caddis_logic\n",
    "reset_unknowns = 0\n",
    "reset_unknowns = 0\nPASS tb_caddis_logic\nFAIL tb_caddis_logic: 1 failures\n",
    "PASS tb_caddis_logic\n",
])
def test_reset_result_missing_or_garbled(log):
    with pytest.raises(ValueError):
        logic.reset_result(log)


def test_case_log_passing_and_failing():
    assert logic.read_log(PASSING, "cold") == []
    assert logic.read_log(FAILING, "cold") == ["lock_time", "lor_flag"]


def test_failures_add_up_over_cases_in_either_order():
    first = logic.read_log(FAILING, "cold")
    second = logic.read_log(PASSING.replace("case cold", "case warm"), "warm")
    assert len(first) + len(second) == 2
    assert len(second) + len(first) == 2


@pytest.mark.parametrize("log", [
    "",
    PASSING.replace("case cold: checks 2, failures 0\n", ""),
    PASSING.replace("checks 2", "checks 3"),
    FAILING.replace("failures 2", "failures 1"),
    PASSING.replace("case cold: N", "case other: N"),
    "case cold: N 7.5\ncase cold: checks 0, failures 0\n",
    PASSING + "case cold: checks 2, failures 0\n",
])
def test_case_log_garbled(log):
    with pytest.raises(logic.BenchError):
        logic.read_log(log, "cold")


def test_case_file_read():
    text = "# cold start\nn = 7.5\nseed = 3\nstop_when = cal  # during the trim\nstop_ns = 1000\n"
    settings = logic.read_case(text, "x")
    assert settings == {"n": 7.5, "seed": 3, "stop_when": "cal", "stop_ns": 1000.0}
    assert logic.plusargs("x", settings) == ["+case=x", "+seed=3", "+stop_when=cal", "+stop_ns=1000.0"]


def test_case_file_read_sweep_and_search_keys():
    text = "n = 7.5\nstop_when = range_trial\nouta ges = 1\nseed = 4\n"
    with pytest.raises(ValueError):
        logic.read_case(text, "x")
    text = ("n = 7.5\nstop_when = locked\noutages = 14\noutage_step_ns = 3\nsearch_range = 4\nsearch_band = 7\n"
            "acquire_drift_pct = 3.5\nseed = 4\n")
    settings = logic.read_case(text, "x")
    assert settings == {"n": 7.5, "stop_when": "locked", "outages": 14, "outage_step_ns": 3.0, "search_range": 4,
                        "search_band": 7, "acquire_drift_pct": 3.5, "seed": 4}
    assert "+outages=14" in logic.plusargs("x", settings)
    assert logic.read_case("n = 7.5\nstop_when = range_trial\nseed = 1\n", "x")["stop_when"] == "range_trial"


def test_case_file_read_new_n_and_holdover_drift():
    text = "n = 7.5\nwrite_n = 5.0\noutage_drift_pct = -12\nseed = 4\n"
    settings = logic.read_case(text, "x")
    assert settings == {"n": 7.5, "write_n": 5.0, "outage_drift_pct": -12.0, "seed": 4}
    assert "+write_n=5.0" in logic.plusargs("x", settings)
    assert "+outage_drift_pct=-12.0" in logic.plusargs("x", settings)


@pytest.mark.parametrize("text", [
    "seed = 1\n",
    "n = 7.5\n",
    "n = 9.0\nseed = 1\n",
    "n = 7.5\nwrite_n = 4.5\nseed = 1\n",
    "n = 7.5\nwrite_n = five\nseed = 1\n",
    "n = 7.5\noutage_drift_pct = a lot\nseed = 1\n",
    "n = 7.5\nseed = 1\nspeed = 2\n",
    "n = 7.5\nseed = 1\nstop_when = later\n",
    "n = 7.5\nseed = 1\nseed = 2\n",
    "n = 7.5\nseed = one\n",
    "n = 7.5\nseed = 1\noutages = 2.5\n",
    "n 7.5\nseed = 1\n",
])
def test_case_file_garbled(text):
    with pytest.raises(ValueError):
        logic.read_case(text, "x")


def test_n_word():
    assert logic.n_word(7.5) == 0x78000
    assert logic.n_word(5.0) == 0x50000
    assert logic.n_word(8.0) == 0x80000
    with pytest.raises(ValueError):
        logic.n_word(4.9)


def test_every_stored_case_reads():
    files = logic.case_files()
    assert len(files) >= 11
    for path in files:
        logic.read_case(path.read_text(), path.stem)


def test_analog_model_known_answers(tmp_path):
    image = tmp_path / "tb_analog_model"
    sources = [str(logic.BENCH / "tb_analog_model.sv"), str(logic.BENCH / "analog_model.sv")]
    subprocess.run(["iverilog", "-g2012", "-o", str(image)] + sources, check=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    assert "PASS tb_analog_model" in result.stdout, result.stdout
