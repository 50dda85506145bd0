"""Each block's shortest bench at the crossings of the specification's ranges, judged by signoff."""

import argparse
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# slow and cold, fast and hot at low supply, passives against the transistors
CROSSINGS = [
    {"name": "ss_cold", "process": "ss", "vdd": 1.71, "temp": -40},
    {"name": "ff_hot_low", "process": "ff", "vdd": 1.71, "temp": 125},
    {"name": "ss_passives_low", "process": "ss", "vdd": 1.71, "temp": 125, "res": "low", "cap": "low"},
    {"name": "ff_passives_high", "process": "ff", "vdd": 1.89, "temp": -40, "res": "high", "cap": "high"},
]

# the duty-sensitive benches also at the skewed corners
SKEWED = [
    {"name": "sf", "process": "sf", "vdd": 1.8, "temp": 25},
    {"name": "fs", "process": "fs", "vdd": 1.8, "temp": 25},
]

SHORTEST = ["bias", "ldo", "dco", "divider", "pfd", "tdc", "bypass"]
DUTY_SENSITIVE = ["dco", "bypass"]


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    raise TypeError(f"no TOML form for {value!r}")


def table(name, entries, array=True):
    head = f"[[{name}]]" if array else f"[{name}]"
    return "\n".join([head] + [f"{key} = {toml_value(value)}" for key, value in entries.items()]) + "\n"


def crossing_rows(rows, benches):
    """The rows whose figure comes from one of these benches, held at the crossing's own temperature."""
    kept = []
    for row in rows:
        if row["figure"].split(".")[0] not in benches:
            continue
        if "samples" in row:
            continue
        row = {key: value for key, value in row.items() if key not in ("corners", "reason")}
        at = {key: value for key, value in row.get("at", {}).items() if key != "temp"}
        row.pop("at", None)
        if at:
            row["at"] = at
        kept.append(row)
    return kept


def configuration(name, corners, benches):
    project = tomllib.loads((ROOT / "signoff" / "caddis.toml").read_text())
    limits = tomllib.loads((ROOT / project["include"]).read_text())
    rows = crossing_rows(limits.get("spec", []) + project.get("spec", []), benches)

    parts = [f"# {name}: written by caddis/crossings.py from signoff/caddis.toml, do not edit\n"
             f'kind = "models"\nkit = "sky130"\nname = "{name}"\n',
             table("models", limits["models"], array=False),
             table("spice", project["spice"], array=False),
             table("library", project["library"], array=False)]
    parts += [table("corner", corner) for corner in corners]
    parts += [table("cell", cell) for cell in project["cell"] if cell["bench"] in benches]
    parts += [table("bench", bench) for bench in project["bench"] if bench["name"] in benches]
    parts += [table("spec", row) for row in rows]
    return "\n".join(parts)


def cores(text):
    count = int(text)
    if count < 1:
        raise argparse.ArgumentTypeError(f"at least one core, not {count}")
    return count


def run_command(path, jobs):
    return ["signoff", "run", str(path), "-j", str(jobs), "-v"]


def bench_names(text):
    names = [name.strip() for name in text.split(",") if name.strip()]
    unknown = [name for name in names if name not in SHORTEST]
    if not names or unknown:
        raise argparse.ArgumentTypeError(f"benches from {', '.join(SHORTEST)}, not {text!r}")
    return names


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--write-only", action="store_true", help="write the configurations and run nothing")
    parser.add_argument("--jobs", type=cores, default=3, help="cores each signoff run may use")
    parser.add_argument("--benches", type=bench_names, default=SHORTEST,
                        help="only these benches, with commas between them")
    arguments = parser.parse_args(argv)

    folder = ROOT / "build" / "crossings"
    folder.mkdir(parents=True, exist_ok=True)
    configs = []
    for name, corners, benches in (("caddis_crossings", CROSSINGS, SHORTEST),
                                   ("caddis_skewed", SKEWED, DUTY_SENSITIVE)):
        benches = [bench for bench in benches if bench in arguments.benches]
        if not benches:
            continue
        path = folder / f"{name}.toml"
        path.write_text(configuration(name, corners, benches))
        subprocess.run(["signoff", "validate", str(path)], check=True, cwd=ROOT)
        configs.append(path)
    if arguments.write_only:
        return 0

    status = 0
    for path in configs:
        result = subprocess.run(run_command(path, arguments.jobs), cwd=ROOT)
        status = status or result.returncode
    return status


if __name__ == "__main__":
    sys.exit(main())
