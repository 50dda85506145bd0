import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("cpu_meter", ROOT / ".ci" / "cpu_meter.py")
cpu_meter = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cpu_meter)


def stat_text(pid, parent, utime, stime, start, name="ngspice -b (run)"):
    fields = ["S", str(parent)] + ["0"] * 9 + [str(utime), str(stime)] + ["0"] * 6 + [str(start)] + ["0"] * 20
    return f"{pid} ({name}) " + " ".join(fields)


def test_cpu_is_user_plus_system():
    text = stat_text(10, 1, utime=600 * cpu_meter.TICKS // 100, stime=120 * cpu_meter.TICKS // 100, start=99)
    assert cpu_meter.cpu_seconds(text) == pytest.approx(7.2)
    assert cpu_meter.parent_pid(text) == 1
    assert cpu_meter.start_ticks(text) == 99


def test_run_key_prefers_signoff_dir_and_cuts_at_the_run():
    run = "/p/build/signoff/caddis/spec/loop/tt"
    assert cpu_meter.run_key({"SIGNOFF_DIR": run}, "/p") == run
    assert cpu_meter.run_key({}, run + "/step") == run
    assert cpu_meter.run_key({}, "/p/build/modelcheck") is None
    assert cpu_meter.run_key({}, "/p/build/signoff/caddis/spec/loop") is None


def test_labels_mark_fault_copies(tmp_path):
    inside = tmp_path / "build/signoff/caddis/spec/divider/tt"
    assert cpu_meter.run_label(str(inside), tmp_path) == "caddis/divider/tt"
    assert cpu_meter.run_label("/elsewhere/build/signoff/caddis/spec/divider/tt", tmp_path) == \
        "fault copy caddis/divider/tt"


def test_only_descendants_count():
    processes = {
        1: (stat_text(1, 0, 0, 0, 1), {}, "/"),
        5: (stat_text(5, 1, 0, 0, 2), {}, "/p"),
        6: (stat_text(6, 5, 0, 0, 3), {}, "/p"),
        7: (stat_text(7, 6, 0, 0, 4), {}, "/p"),
        8: (stat_text(8, 1, 0, 0, 5), {}, "/p"),
    }
    assert cpu_meter.descendants(processes, 5) == {6, 7}


def test_sample_keeps_the_latest_figure_of_each_run_process():
    run = "/p/build/signoff/caddis/spec/tdc/tt"
    record = {}
    for utime in (100, 300):
        processes = {
            5: (stat_text(5, 1, 0, 0, 2), {}, "/p"),
            6: (stat_text(6, 5, utime, 0, 3), {}, run),
            7: (stat_text(7, 5, 50, 0, 4), {}, "/p"),
        }
        cpu_meter.sample(processes, 5, record)
    assert list(record.values()) == [{"run": run, "cpu_s": 300 / cpu_meter.TICKS}]


def test_report_sums_runs_and_benches(tmp_path):
    base = tmp_path / "build/signoff/caddis/spec"
    record = {
        "1:1": {"run": str(base / "tdc/tt"), "cpu_s": 120.0},
        "2:1": {"run": str(base / "tdc/ss"), "cpu_s": 60.0},
        "3:1": {"run": str(base / "loop/tt"), "cpu_s": 600.0},
        "4:1": {"run": str(base / "loop/tt"), "cpu_s": 300.0},
    }
    lines = cpu_meter.report_lines(record, tmp_path, 1.0)
    figures = {line.split()[0]: float(line.split()[-1]) for line in lines[1:] if line.startswith("  ")
               and not line.startswith("  all")}
    assert figures["caddis/tdc/tt"] == pytest.approx(2.0)
    assert figures["caddis/tdc/ss"] == pytest.approx(1.0)
    assert figures["caddis/tdc"] == pytest.approx(3.0)
    assert figures["caddis/loop"] == pytest.approx(15.0)
    assert lines[-1].split()[-1] == "18.00"


def test_empty_record_gives_no_figure():
    lines = cpu_meter.report_lines({}, "/p", 1.0)
    assert lines == ["CPU minutes: no run was sampled, so no figure is given"]
    assert not any(character.isdigit() for character in lines[0])


@pytest.mark.parametrize("content", [None, "not json", json.dumps({"1:1": {"cpu_s": 3}}),
                                     json.dumps({"1:1": {"run": "/p/spec/a/b", "cpu_s": "many"}})])
def test_missing_or_garbled_record_fails(tmp_path, capsys, content):
    path = tmp_path / "cpu.json"
    if content is not None:
        path.write_text(content)
    assert cpu_meter.main(["report", str(path), "--root", str(tmp_path)]) == 1
    assert "no figure is given" in capsys.readouterr().out
