import tomllib

import pytest

from caddis import crossings


def test_values_read_back():
    entries = {"name": "a \"b\"", "vdd": 1.71, "temp": -40, "list": [0.49, 0.51], "at": {"iload": ["0", "4m"]}}
    assert tomllib.loads(crossings.table("corner", entries))["corner"][0] == entries


def test_unknown_value_fails():
    with pytest.raises(TypeError):
        crossings.toml_value(object())


def test_rows_keep_their_bench_and_lose_temperature():
    rows = [
        {"name": "step", "figure": "tdc.step_ps", "min": 188, "at": {"temp": [-40, 125], "ref_duty": [0.49, 0.51]}},
        {"name": "step_mismatch", "figure": "tdc.step_ps", "min": 188, "samples": 10},
        {"name": "lock", "figure": "model.lock_us", "max": 20},
        {"name": "low", "figure": "dco.fmin_ghz", "max": 0.5, "at": {"temp": [-40, 125]}, "corners": ["tt"]},
    ]
    kept = crossings.crossing_rows(rows, ["tdc", "dco"])
    assert [row["name"] for row in kept] == ["step", "low"]
    assert kept[0]["at"] == {"ref_duty": [0.49, 0.51]}
    assert "at" not in kept[1] and "corners" not in kept[1]


class Ran:
    def __init__(self, returncode=0):
        self.returncode = returncode


def signoff_runs(monkeypatch, argv, returncode=0):
    calls = []

    def run(command, **options):
        calls.append(command)
        return Ran(returncode if command[1] == "run" else 0)

    monkeypatch.setattr(crossings.subprocess, "run", run)
    status = crossings.main(argv)
    return status, [command for command in calls if command[:2] == ["signoff", "run"]]


def test_jobs_reach_signoff(monkeypatch):
    status, runs = signoff_runs(monkeypatch, ["--jobs", "5"])
    assert status == 0
    assert [command[2].rsplit("/", 1)[-1] for command in runs] == ["caddis_crossings.toml", "caddis_skewed.toml"]
    assert all(command[command.index("-j") + 1] == "5" for command in runs)


def test_jobs_default_to_three(monkeypatch):
    status, runs = signoff_runs(monkeypatch, [])
    assert len(runs) == 2
    assert all(command[command.index("-j") + 1] == "3" for command in runs)


def test_failed_run_fails(monkeypatch):
    status, runs = signoff_runs(monkeypatch, ["--jobs", "1"], returncode=1)
    assert status == 1 and len(runs) == 2


@pytest.mark.parametrize("text", ["0", "-2", "two", ""])
def test_bad_jobs_fail(text):
    with pytest.raises(SystemExit):
        crossings.main(["--write-only", "--jobs", text])


def test_bench_selection_reaches_the_configuration(monkeypatch):
    status, runs = signoff_runs(monkeypatch, ["--benches", "pfd,divider"])
    assert status == 0
    assert [command[2].rsplit("/", 1)[-1] for command in runs] == ["caddis_crossings.toml"]
    written = tomllib.loads((crossings.ROOT / "build/crossings/caddis_crossings.toml").read_text())
    assert sorted(bench["name"] for bench in written["bench"]) == ["divider", "pfd"]
    assert {row["figure"].split(".")[0] for row in written["spec"]} == {"divider", "pfd"}
    assert sorted(cell["name"] for cell in written["cell"]) == ["div23_cell", "pfd"]


def test_skewed_corners_run_for_their_benches_only(monkeypatch):
    status, runs = signoff_runs(monkeypatch, ["--benches", "bypass"])
    assert [command[2].rsplit("/", 1)[-1] for command in runs] == ["caddis_crossings.toml", "caddis_skewed.toml"]


@pytest.mark.parametrize("text", ["", "nobench", "pfd,nobench", ","])
def test_unknown_bench_fails(text):
    with pytest.raises(SystemExit):
        crossings.main(["--write-only", "--benches", text])
