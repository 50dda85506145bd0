"""Operating point of every leaf cell at tt, ss and ff with ngspice's model check on."""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))

# The kit's own binned library, and the continuous one that signoff's decks simulate on.
LIBRARIES = {
    "kit": PDK_ROOT / "sky130A/libs.tech/ngspice/sky130.lib.spice",
    "combined": PDK_ROOT / "sky130A/libs.tech/combined/sky130.lib.spice",
}

# the specification's corners, each also checked at both ends of the temperature range
TEMPERATURE_ENDS = (-40, 125)
CORNERS = {
    "tt": {"vdd": 1.8, "temp": 25},
    "ss": {"vdd": 1.71, "temp": 125},
    "ff": {"vdd": 1.89, "temp": -40},
}

# bias of the cells' pins by name
SUPPLY_PINS = {"vdd"}
GROUND_PINS = {"vss"}
ENABLE_PINS = {"en", "rst_n"}
BIAS_CURRENT = 10e-6
VREG = 1.5

# The kit's resistor models carry HSPICE-only keys that ngspice ignores by name.
IGNORED_KEYS = {"sw_et", "isnoisy", "p2", "q2", "p3", "q3"}

OP_DONE = "modelcheck op done"

# A pfet of W 0.42 um and L 20 um has a negative Pclm at ss in the continuous models. Its deck must
# stop, or the check is not active and every clean result is void.
CANARY = ("canary", "ss", "combined")
CANARY_CELL = """.subckt canary vdd vss out
*.iopin vdd
*.iopin vss
*.opin out
xload out vss vdd vdd sky130_fd_pr__pfet_01v8 L=20 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends
"""


def cells_from_makefile(makefile):
    text = Path(makefile).read_text()
    match = re.search(r"^CELLS\s*:=\s*(.+)$", text, re.M)
    if not match:
        raise ValueError(f"no CELLS line in {makefile}")
    return match.group(1).split()


def read_ports(netlist, cell):
    """The cell's ports in order, each with xschem's direction (ipin, opin or iopin)."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.+)$", text, re.M)
    if not match:
        raise ValueError(f"no .subckt {cell} in {netlist}")
    ports = match.group(1).split()
    directions = {name: kind for kind, name in re.findall(r"^\*\.(ipin|opin|iopin)\s+(\S+)", text, re.M)}
    missing = [port for port in ports if port not in directions]
    if missing:
        raise ValueError(f"{cell}: no direction for {' '.join(missing)}")
    return [(port, directions[port]) for port in ports]


def pin_sources(ports, vdd):
    """Sources and loads that hold every pin at a sane level for an operating point."""
    lines = []
    for index, (port, direction) in enumerate(ports):
        node = f"p_{port}"
        if port in SUPPLY_PINS:
            lines.append(f"vpin{index} {node} 0 {vdd}")
        elif port in GROUND_PINS:
            lines.append(f"vpin{index} {node} 0 0")
        elif port == "vreg" and direction != "opin":
            lines.append(f"vpin{index} {node} 0 {VREG}")
        elif port.startswith("ibias") and direction != "opin":
            lines.append(f"ipin{index} p_vdd {node} {BIAS_CURRENT}")
        elif direction == "opin":
            lines.append(f"rpin{index} {node} 0 1meg")
        elif port in ENABLE_PINS:
            lines.append(f"vpin{index} {node} 0 {vdd}")
        else:
            lines.append(f"vpin{index} {node} 0 0")
    return lines


def check_temperatures(corner_temp):
    return [corner_temp] + [temp for temp in TEMPERATURE_ENDS if temp != corner_temp]


def operating_points(corner_temp):
    """One operating point at each temperature, counted in the const plot."""
    lines = []
    for temp in check_temperatures(corner_temp):
        lines += [
            f"option temp={temp}",
            "op",
            "if length(v(p_vdd)) = 1",
            "  let const.points = const.points + 1",
            "  destroy $curplot",
            "end",
        ]
    return lines


def make_deck(cell, ports, netlist, library, corner):
    settings = CORNERS[corner]
    nodes = " ".join(f"p_{port}" for port, _ in ports)
    lines = [
        f"model check of {cell} at {corner}",
        f".lib {library} {corner}",
        f".include {netlist}",
        f".temp {settings['temp']}",
        f"xcell {nodes} {cell}",
        *pin_sources(ports, settings["vdd"]),
        ".control",
        "unset ng_nomodcheck",
        "setplot const",
        "let points = 0",
        *operating_points(settings["temp"]),
        f"if points = {len(check_temperatures(settings['temp']))}",
        f"  echo \"{OP_DONE}\"",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def parse_log(text):
    """Failures and model warnings in one ngspice log with the model check on.

    The check's plain warnings (a negative Eta0 or Pdibl1, an A2 above 1) are counted but pass, because
    the kit's continuous models give them on minimum-length devices at ss and ff.
    """
    failures, warnings = [], []
    if not text.strip():
        return ["empty log"], warnings
    lines = text.splitlines()
    model = None
    for line in lines:
        stripped = line.strip()
        checking = re.match(r"Checking parameters for BSIM \S+ model (\S+)", stripped)
        if checking:
            model = checking.group(1)
        elif stripped.startswith("Fatal"):
            failures.append(f"{model or 'model'}: {stripped}")
        elif stripped.startswith("Warning:") and model:
            warnings.append(f"{model}: {stripped}")
        elif re.match(r"(Error|ERROR)\b", stripped) or "simulation(s) aborted" in stripped:
            failures.append(stripped)
        elif stripped.startswith("unrecognized parameter"):
            key = re.match(r"unrecognized parameter \((\S+)\)", stripped)
            if not key or key.group(1) not in IGNORED_KEYS:
                failures.append(stripped)
        elif stripped == "":
            model = None
    if not any(line.strip() == OP_DONE for line in lines):
        failures.append("no operating point")
    return failures, warnings


def run_one(cell, corner, library_name, netlist, workdir):
    folder = workdir / library_name / corner
    folder.mkdir(parents=True, exist_ok=True)
    # signoff's own init sets ng_nomodcheck, so the folder's init unsets it
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nunset ng_nomodcheck\n")
    try:
        ports = read_ports(netlist, cell)
    except (OSError, ValueError) as error:
        return cell, corner, library_name, [f"cannot build the deck: {error}"], []
    deck = folder / f"{cell}.sp"
    deck.write_text(make_deck(cell, ports, netlist.resolve(), LIBRARIES[library_name], corner))
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                                text=True, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        return cell, corner, library_name, [f"ngspice did not run: {error}"], []
    log = result.stdout + result.stderr
    (folder / f"{cell}.log").write_text(log)
    failures, warnings = parse_log(log)
    if result.returncode != 0 and not failures:
        failures.append(f"ngspice exited with {result.returncode}")
    return cell, corner, library_name, failures, warnings


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", help="cells to check (default: CELLS of the Makefile)")
    parser.add_argument("--netlists", default=str(ROOT / "build/schematic"))
    parser.add_argument("--workdir", default=str(ROOT / "build/modelcheck"))
    parser.add_argument("--library", choices=sorted(LIBRARIES), action="append")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    cells = args.cells or cells_from_makefile(ROOT / "Makefile")
    libraries = args.library or list(LIBRARIES)
    for name in libraries:
        if not LIBRARIES[name].is_file():
            print(f"missing model library {LIBRARIES[name]}")
            return 1
    workdir = Path(args.workdir)

    canary_netlist = workdir / "canary.spice"
    canary_netlist.parent.mkdir(parents=True, exist_ok=True)
    canary_netlist.write_text(CANARY_CELL)
    canary_failures = run_one(CANARY[0], CANARY[1], CANARY[2], canary_netlist, workdir)[3]
    if not any("Pclm" in failure for failure in canary_failures):
        print("FAIL the model check is not active: a pfet of W 0.42 um, L 20 um ran at ss without its Pclm fatal")
        return 1

    jobs = [(cell, corner, name, Path(args.netlists) / f"{cell}.spice", workdir)
            for name in libraries for cell in cells for corner in CORNERS]

    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        results = list(pool.map(lambda job: run_one(*job), jobs))

    failed = 0
    for cell, corner, name, failures, warnings in results:
        note = f" ({len(warnings)} model warnings)" if warnings else ""
        if failures:
            failed += 1
            print(f"FAIL {cell:12s} {corner} {name:8s} {failures[0]}{note}")
            for failure in failures[1:]:
                print(f"     {'':12s} {'':2s} {'':8s} {failure}")
        else:
            print(f"ok   {cell:12s} {corner} {name}{note}")
    print(f"{len(results) - failed} of {len(results)} cell runs clean, {failed} failed")
    return 1 if failed or not results else 0


if __name__ == "__main__":
    sys.exit(main())
