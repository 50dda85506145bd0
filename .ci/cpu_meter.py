"""CPU time of each simulation run under CI, sampled from /proc."""

import argparse
import json
import os
import sys
import time
from pathlib import Path

TICKS = os.sysconf("SC_CLK_TCK")


def stat_fields(text):
    """Fields of /proc/PID/stat from the state on, so that field n of proc(5) is index n - 3."""
    return text[text.rindex(")") + 2:].split()


def cpu_seconds(text):
    fields = stat_fields(text)
    return (int(fields[11]) + int(fields[12])) / TICKS


def parent_pid(text):
    return int(stat_fields(text)[1])


def start_ticks(text):
    return int(stat_fields(text)[19])


def run_key(environment, cwd):
    """The run folder that a process works for (SIGNOFF_DIR where signoff set it, else its own
    folder), cut after the bench and run names that follow signoff's spec folder."""
    folder = environment.get("SIGNOFF_DIR") or cwd
    parts = Path(folder).parts
    if "spec" not in parts:
        return None
    index = len(parts) - 1 - parts[::-1].index("spec")
    if len(parts) < index + 3:
        return None
    return str(Path(*parts[:index + 3]))


def run_label(key, root):
    """configuration/bench/run, marked when the run was in a copy of the project (a fault)."""
    parts = Path(key).parts
    label = "/".join(parts[-4:-3] + parts[-2:])
    inside = Path(key).is_relative_to(Path(root).resolve())
    return label if inside else f"fault copy {label}"


def read_environment(pid):
    raw = Path(f"/proc/{pid}/environ").read_bytes()
    pairs = (item.split(b"=", 1) for item in raw.split(b"\0") if b"=" in item)
    return {key.decode(errors="replace"): value.decode(errors="replace") for key, value in pairs}


def snapshot():
    """Every process the kernel lists, as pid: (stat text, environment, cwd); vanished ones are skipped."""
    processes = {}
    for entry in os.scandir("/proc"):
        if not entry.name.isdigit():
            continue
        pid = int(entry.name)
        try:
            text = Path(f"/proc/{pid}/stat").read_text()
            environment = read_environment(pid)
            cwd = os.readlink(f"/proc/{pid}/cwd")
        except (OSError, ValueError):
            continue
        processes[pid] = (text, environment, cwd)
    return processes


def descendants(processes, ancestor):
    parents = {pid: parent_pid(item[0]) for pid, item in processes.items()}
    kept = set()
    for pid in parents:
        chain = pid
        seen = set()
        while chain in parents and chain not in seen:
            if chain == ancestor:
                kept.add(pid)
                break
            seen.add(chain)
            chain = parents[chain]
    kept.discard(ancestor)
    return kept


def sample(processes, ancestor, record):
    """Updates record, keyed by pid and start time, with each run process's latest CPU seconds."""
    for pid in descendants(processes, ancestor):
        text, environment, cwd = processes[pid]
        key = run_key(environment, cwd)
        if key is None:
            continue
        record[f"{pid}:{start_ticks(text)}"] = {"run": key, "cpu_s": cpu_seconds(text)}


def watch(path, ancestor, interval):
    record = {}
    while True:
        try:
            os.kill(ancestor, 0)
        except OSError:
            return
        sample(snapshot(), ancestor, record)
        temporary = path.with_suffix(".tmp")
        temporary.write_text(json.dumps(record))
        temporary.replace(path)
        time.sleep(interval)


def totals(record, root):
    runs = {}
    for item in record.values():
        label = run_label(item["run"], root)
        runs[label] = runs.get(label, 0.0) + float(item["cpu_s"])
    return runs


def report_lines(record, root, interval):
    runs = totals(record, root)
    if not runs:
        return ["CPU minutes: no run was sampled, so no figure is given"]
    lines = [f"CPU minutes of each run (sampled every {interval:g} s, so a process may be up to "
             f"{interval:g} s longer, and processes shorter than that are not seen)"]
    benches = {}
    for label in sorted(runs):
        minutes = runs[label] / 60
        bench = label.rsplit("/", 1)[0]
        benches[bench] = benches.get(bench, 0.0) + minutes
        lines.append(f"  {label:<60} {minutes:8.2f}")
    lines.append("CPU minutes of each bench, all its runs")
    for bench in sorted(benches):
        lines.append(f"  {bench:<60} {benches[bench]:8.2f}")
    lines.append(f"  {'all runs':<60} {sum(benches.values()):8.2f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    watching = commands.add_parser("watch", help="sample until the given process ends")
    watching.add_argument("record", type=Path)
    watching.add_argument("--ancestor", type=int, required=True)
    watching.add_argument("--interval", type=float, default=1.0)
    reporting = commands.add_parser("report", help="print the CPU minutes of a record")
    reporting.add_argument("record", type=Path)
    reporting.add_argument("--interval", type=float, default=1.0)
    reporting.add_argument("--root", type=Path, default=Path.cwd())
    arguments = parser.parse_args(argv)

    if arguments.command == "watch":
        watch(arguments.record, arguments.ancestor, arguments.interval)
        return 0
    try:
        record = json.loads(arguments.record.read_text())
        lines = report_lines(record, arguments.root, arguments.interval)
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        print(f"CPU minutes: no readable record ({error!r}), so no figure is given")
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
