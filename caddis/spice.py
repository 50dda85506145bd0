"""ngspice runs, and the corner that signoff gives a command bench."""

import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

CELLS = ("bias", "ldo", "dco", "div23_cell", "pfd", "tdc_front", "tdc_cell", "clk_switch", "clk_buf")


class SpiceError(RuntimeError):
    pass


class Corner:
    """The corner's environment as signoff gives it."""

    def __init__(self):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
                                     "SIGNOFF_VDD", "SIGNOFF_TEMP") if not os.environ.get(name)]
        if missing:
            raise SpiceError("run under signoff (signoff sim signoff/caddis.toml loop): missing " + " ".join(missing))
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.name = os.environ["SIGNOFF_CORNER"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.temp = float(os.environ["SIGNOFF_TEMP"])
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SpiceError(f"{path}: not found")

    def cell_includes(self):
        """signoff's netlist of the bench's own cell, and the other leaf cells' schematic netlists.

        signoff hands the command bench only its own cell (the DCO, extracted once drawn), so
        the rest come from make netlists.
        """
        defined = set(re.findall(r"^\.subckt\s+(\S+)", self.netlist.read_text(), re.M | re.I))
        lines = [f".include {self.netlist}"]
        for cell in CELLS:
            if cell in defined:
                continue
            path = ROOT / "build" / "schematic" / f"{cell}.spice"
            if not path.is_file():
                raise SpiceError(f"{path}: not found; run make netlists")
            lines.append(f".include {path}")
        return "\n".join(lines)


def parse_figures(text):
    """Lines `name = number` as a dict; the last value of a name wins."""
    figures = {}
    for match in re.finditer(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$", text, re.M):
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            continue
    return figures


def run_ngspice(deck, folder, name):
    """Run one deck in batch mode; any ngspice error fails the run. Returns its log and CPU seconds."""
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck)
    shutil.copy(ROOT / ".spiceinit", folder / ".spiceinit")
    with log_path.open("w") as log_file:
        process = subprocess.Popen(["ngspice", "-b", deck_path.name], cwd=folder, stdout=log_file,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        # wait4 gives this child's own CPU time, also while another run goes on beside it
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    log = log_path.read_text(errors="replace")
    errors = [line for line in log.splitlines()
              if re.match(r"\s*(error|fatal)", line, re.I) and "no error" not in line.lower()]
    if process.returncode != 0 or errors:
        tail = "\n".join((errors or log.splitlines())[-15:])
        raise SpiceError(f"ngspice failed on {deck_path} (exit {process.returncode}):\n{tail}")
    return log, usage.ru_utime + usage.ru_stime


def statements(text):
    """SPICE lines with their continuation lines joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def vlnggen(folder, name, arguments):
    """ngspice's vlnggen names its library after a .v source; ours are .sv, so we rename it."""
    build = folder / f"{Path(name).stem}_build"
    if build.exists():
        shutil.rmtree(build)
    build.mkdir(parents=True)
    log = build / "vlnggen.log"
    result = subprocess.run(["ngspice", "vlnggen", "--", "-Wno-fatal"] + arguments, cwd=build, stdout=log.open("w"),
                            stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    libraries = sorted(set(build.glob("*.so")) | set(build.glob(".so")))
    if result.returncode != 0 or len(libraries) != 1:
        raise SpiceError(f"vlnggen failed for {name}; see {log}")
    target = folder / name
    shutil.move(str(libraries[0]), target)
    return target
