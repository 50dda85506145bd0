"""Logic bench: closed-loop cases around the behavioural model, the reset test and a slack estimate."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

from caddis import timing

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tests" / "rtl" / "logic"
CASES = ROOT / "tests" / "cases" / "logic"

CASE_MINUTES = 5
COMPILE_MINUTES = 2

# Case keys and how each reaches the testbench
REAL_KEYS = {"f_base_ghz", "band_span", "tdc_scale", "run_us", "duty", "stop_ns", "reset_ns", "drift_pct", "drift_us",
             "bypass_ns", "outage_drift_pct", "outage_step_ns", "acquire_drift_pct"}
N_KEYS = {"n", "write_n"}
INT_KEYS = {"stop_after", "reset_after", "expect_cal_fail", "band_edge", "gear_release", "seed", "outages", "search_range",
            "search_band"}
WORD_KEYS = {"stop_when": {"none", "cal", "range_trial", "band_trial", "locked"}, "reset_when": {"none", "cal"}}


class BenchError(Exception):
    """Something the bench needs could not run or could not be read."""


def n_word(n):
    """N as the logic's 4.16 word; N must lie in the specification's 5 to 8."""
    if not 5.0 <= n <= 8.0:
        raise ValueError(f"N = {n} is outside 5 to 8")
    return round(n * 65536)


def read_case(text, name):
    """Settings of one case file: 'key = value' lines, '#' comments, n and seed required."""
    settings = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        match = re.fullmatch(r"(\w+)\s*=\s*(\S+)", line)
        if match is None:
            raise ValueError(f"{name}, line {number}: unreadable '{line}'")
        key, value = match.groups()
        if key in settings:
            raise ValueError(f"{name}, line {number}: {key} given twice")
        if key in N_KEYS:
            settings[key] = float(value)
            n_word(settings[key])
        elif key in REAL_KEYS:
            settings[key] = float(value)
        elif key in INT_KEYS:
            settings[key] = int(value)
        elif key in WORD_KEYS:
            if value not in WORD_KEYS[key]:
                raise ValueError(f"{name}, line {number}: {key} cannot be {value}")
            settings[key] = value
        else:
            raise ValueError(f"{name}, line {number}: unknown key {key}")
    for key in ("n", "seed"):
        if key not in settings:
            raise ValueError(f"{name}: no {key}")
    return settings


def plusargs(name, settings):
    args = [f"+case={name}"]
    for key, value in settings.items():
        if key != "n":
            args.append(f"+{key}={value}")
    return args


def read_log(log, name):
    """Failed check names of one case; a log that does not end its case cleanly is an error."""
    header = re.search(rf"^case {re.escape(name)}: N ", log, re.M)
    summary = re.findall(rf"^case {re.escape(name)}: checks (\d+), failures (\d+)$", log, re.M)
    if header is None or len(summary) != 1:
        raise BenchError(f"case {name}: the log has no header or no single summary line")
    checks = re.findall(r"^check (\w+): (ok|FAIL) \(", log, re.M)
    failed = [check for check, verdict in checks if verdict == "FAIL"]
    expected_checks, expected_failures = (int(v) for v in summary[0])
    if len(checks) != expected_checks or len(failed) != expected_failures:
        raise BenchError(f"case {name}: {len(checks)} checks and {len(failed)} failures in the log, "
                         f"{expected_checks} and {expected_failures} in its summary")
    if expected_checks == 0:
        raise BenchError(f"case {name}: no check ran")
    return failed


def reset_result(log):
    """Unknown outputs counted by the reset testbench, and whether its other checks passed.

    A log with no count, or with neither or both of its PASS and FAIL lines, is an error.
    """
    match = re.search(r"^reset_unknowns = (\d+)$", log, re.M)
    if match is None:
        raise ValueError("the reset testbench printed no reset_unknowns line")
    passed = re.search(r"^PASS tb_caddis_logic$", log, re.M) is not None
    failed = re.search(r"FAIL tb_caddis_logic", log) is not None
    if passed == failed:
        raise ValueError("the reset testbench printed no single verdict")
    return int(match.group(1)), passed


def rtl_sources():
    files = sorted(str(p) for p in (ROOT / "rtl").glob("*.sv"))
    if not files:
        raise BenchError("no SystemVerilog in rtl/")
    return files


def run_reset_test(folder):
    image = Path(folder) / "tb_caddis_logic"
    sources = [str(ROOT / "tests" / "rtl" / "tb_caddis_logic.sv")] + rtl_sources()
    subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-o", str(image)] + sources, check=True,
                   timeout=COMPILE_MINUTES * 60)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=CASE_MINUTES * 60)
    log = result.stdout + result.stderr
    (Path(folder) / "tb_caddis_logic.log").write_text(log)
    return log


def compile_bench(folder, word):
    image = Path(folder) / f"tb_logic_bench_{word:05x}"
    sources = [str(BENCH / "tb_logic_bench.sv"), str(BENCH / "analog_model.sv")] + rtl_sources()
    result = subprocess.run(["iverilog", "-g2012", "-Wno-timescale", f"-DN_WORD=20'h{word:05x}", "-o", str(image)]
                            + sources, capture_output=True, text=True, timeout=COMPILE_MINUTES * 60)
    if result.returncode != 0:
        raise BenchError("the logic bench does not compile:\n" + (result.stdout + result.stderr)[-3000:])
    return image


def run_case(folder, name, settings, images):
    word = n_word(settings["n"])
    if word not in images:
        images[word] = compile_bench(folder, word)
    image = images[word]
    try:
        result = subprocess.run(["vvp", "-n", str(image)] + plusargs(name, settings), capture_output=True,
                                text=True, timeout=CASE_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise BenchError(f"case {name}: no end within {CASE_MINUTES} minutes") from None
    log = result.stdout + result.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"case {name}: vvp exited with {result.returncode}")
    return read_log(log, name), log


def case_files():
    files = sorted(CASES.glob("*.case"))
    if not files:
        raise BenchError(f"no case files in {CASES}")
    return files


def run_bench(folder):
    cases = 0
    failures = 0
    images = {}
    for path in case_files():
        name = path.stem
        settings = read_case(path.read_text(), name)
        failed, log = run_case(folder, name, settings, images)
        cases += 1
        failures += len(failed)
        for line in re.findall(r"^check \w+: .*$", log, re.M):
            print(f"  {name}: {line[6:]}")
        if failed:
            print(f"listed miss: {name} ({', '.join(failed)})")
        else:
            print(f"case passed: {name}")
    return cases, failures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    try:
        cases, failures = run_bench(folder)
        unknowns, passed = reset_result(run_reset_test(folder))
        setup, hold = timing.estimate(folder)
        cells, area, flops = timing.size(folder)
    except (BenchError, OSError, RuntimeError, ValueError, subprocess.SubprocessError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    # The reset test's own checks count as one more check of the bench
    if passed:
        print("reset test passed: tb_caddis_logic")
    else:
        print("listed miss: tb_caddis_logic (its log is in the run folder)")
        failures += 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"CPU time of the simulations, synthesis and timing: {(usage.ru_utime + usage.ru_stime) / 60:.2f} minutes")
    print(f"cases = {cases}")
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    print(f"setup_slack_est_ns = {setup:.3f}")
    print(f"hold_slack_est_ns = {hold:.3f}")
    print(f"cells_tt = {cells}")
    print(f"area_tt_um2 = {area:.0f}")
    print(f"flops_tt = {flops}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
