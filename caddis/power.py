"""Logic power at tt: the routed netlist replayed on the model's locked run, reported by OpenSTA."""

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

from caddis import flow, spice

# The generator's functions import the model where they need it, because the loop bench reads the
# report through this module and the loop does not import the model

ROOT = Path(__file__).resolve().parent.parent
REPORT = ROOT / "flow" / "logic_power.txt"
WORK = ROOT / "build" / "power"
TESTBENCH = ROOT / "flow" / "power_tb.sv"
TYPICAL_LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
CELL_MODELS = ("sky130A/libs.ref/sky130_fd_sc_hd/verilog/primitives.v",
               "sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v")

SIM_MINUTES = 20
SESSION_MINUTES = 10

# The logic's inputs by their model-deck names, in the testbench's index order
INPUTS = ["d_ref", "div", "d_rst_n", "d_bypass", "sign"] + [f"q{bit}" for bit in range(28)]
REGISTER_INDEX = {"reg_addr": 33, "reg_wdata": 34, "reg_write": 35}
FINE_BITS = [f"fine{bit}" for bit in range(8)]

# Registers that carry the logic's parameters, and the parameters that no write after reset can set
REGISTERS = {"KP": 0x02, "KI": 0x03, "KC": 0x04, "GEAR_CYCLES": 0x07, "HOLD_CYCLES": 0x08, "FINE_PER_COUNT": 0x09,
             "RANGE_OVR": 0x0B, "BAND_OVR": 0x0C, "FINE_OVR": 0x0D, "PVT_OVR": 0x0E, "COARSE_OVR": 0x0F}
FIXED = ("N_WORD", "PRESET")
WRAPPER_ONLY = ("OUT_INVERT", "OUT_INVERT_EXT")

# Register writes start this many reference edges after reset, one every two edges
WRITE_START_EDGES = 6
# The replay must keep the model run's lock within a reference period
LOCK_TOLERANCE_S = 10e-9
LEAST_ANNOTATED_PCT = 95.0


class PowerError(Exception):
    """A step of the power estimate failed, or a report it reads is missing or garbled."""


# Model run and its logic

def model_run(folder):
    """The run folder whose deck the model bench used last (its rerun where it repeated the run)."""
    folder = Path(folder)
    for name in ("rerun", "run"):
        if (folder / name / "model.sp").is_file():
            return folder / name
    raise PowerError(f"{folder}: no run/model.sp or rerun/model.sp of a model bench run")


def logic_parameters(text):
    """-GNAME=VALUE settings from Verilator's record of the command that built the model's logic."""
    lines = [line for line in text.splitlines() if line.startswith('C "')]
    if len(lines) != 1:
        raise PowerError("the Verilator record holds no single command line")
    settings = dict(re.findall(r"-G(\w+)=(\S+)", lines[0]))
    if not settings:
        raise PowerError("the Verilator command sets no parameter")
    return {name: int(value, 0) for name, value in settings.items()}


def rtl_defaults(text):
    """The top module's parameter defaults, with SystemVerilog's 'h prefix."""
    found = {}
    for name, value in re.findall(r"parameter\s+int\s+(\w+)\s*=\s*('h[0-9a-fA-F]+|\d+)", text):
        found[name] = int(value[2:], 16) if value.startswith("'h") else int(value)
    if not found:
        raise PowerError("no parameters in the top module")
    return found


def register_writes(parameters, defaults):
    """(address, value) writes that give the routed netlist the model run's parameters."""
    for name, value in parameters.items():
        if name in WRAPPER_ONLY:
            continue
        if name not in defaults:
            raise PowerError(f"the model's logic sets {name}, which caddis_logic does not declare")
        if name in FIXED and value != defaults[name]:
            raise PowerError(f"the model's logic sets {name} = {value}, which a write after reset cannot give")
    merged = {**defaults, **{name: value for name, value in parameters.items() if name not in WRAPPER_ONLY}}
    writes = [(address, merged[name]) for name, address in REGISTERS.items()]
    writes.append((0x05, (merged["LOSS_WINDOW"] << 4) | merged["LOCK_WINDOW"]))
    writes.append((0x06, (merged["Q_DELAY"] << 1) | merged["PRESET"]))
    return writes


def record_inputs(deck):
    """The model deck with its event dump replaced by one of the logic's inputs, lock and fine."""
    lines = [line for line in deck.splitlines() if line.startswith("eprvcd ")]
    if len(lines) != 1:
        raise PowerError("the model deck has no single eprvcd line")
    probes = " ".join(INPUTS + ["lock"] + FINE_BITS)
    return deck.replace(lines[0], f"eprvcd {probes} > inputs.vcd")


# Testbench stimulus

def stimulus(events, writes, start_s, stop_s):
    """Lines 'time_ps index value' for the testbench, in time order, with the register writes
    placed after reset between falling reference edges."""
    from caddis import model

    entries = []
    for index, name in enumerate(INPUTS):
        times, levels = model.signal(events, name)
        for time, level in zip(times, levels):
            entries.append((round(time * 1e12), index, int(level) if level >= 0 else 2))
    resets = model.rises(events, "d_rst_n")
    if resets.size == 0:
        raise PowerError("reset never rises in the model run")
    edges = model.rises(events, "d_ref")
    edges = edges[edges > resets[-1]]
    if edges.size < WRITE_START_EDGES + 2 * len(writes) + 1:
        raise PowerError("too few reference edges after reset for the register writes")
    half = float(edges[1] - edges[0]) / 2
    for number, (address, value) in enumerate(writes):
        begin = edges[WRITE_START_EDGES + 2 * number] + half
        end = edges[WRITE_START_EDGES + 2 * number + 1] + half
        for name, level in (("reg_addr", address), ("reg_wdata", value), ("reg_write", 1)):
            entries.append((round(begin * 1e12), REGISTER_INDEX[name], level))
        entries.append((round(end * 1e12), REGISTER_INDEX["reg_write"], 0))
    if edges[WRITE_START_EDGES + 2 * len(writes)] > start_s:
        raise PowerError("the register writes would reach into the power window")
    entries.sort()
    return "".join(f"{time} {index} {value}\n" for time, index, value in entries if time <= stop_s * 1e12)


def shift_vcd(source, target, offset_ps):
    """Copy a VCD with offset_ps taken off every time, so the dump starts at zero."""
    with open(source) as reading, open(target, "w") as writing:
        for line in reading:
            if line.startswith("#"):
                line = f"#{int(line[1:]) - offset_ps}\n"
            writing.write(line)


def replay_check(log, events, lock_s, start_s, stop_s):
    """The replay's lock time and fine codes against the model run's; a departure is an error."""
    from caddis import model

    samples = re.findall(r"^sample (\d+) (\d+|[xXzZ]+) (\d|[xXzZ])$", log, re.M)
    rises = re.findall(r"^lock (\d+)$", log, re.M)
    if not rises:
        raise PowerError("the replay never locked")
    if abs(int(rises[0]) * 1e-12 - lock_s) > LOCK_TOLERANCE_S:
        raise PowerError(f"the replay locked at {int(rises[0]) * 1e-6:.3f} us, the model at {lock_s * 1e6:.3f} us")
    instants, codes = model.bus_history(events, "fine", 8)
    checked = 0
    for time, fine, _ in samples:
        instant = int(time) * 1e-12
        if not start_s <= instant <= stop_s:
            continue
        before = codes[instants <= instant]
        expected = int(before[-1]) if before.size else -1
        if not fine.isdigit() or int(fine) != expected:
            raise PowerError(f"the replay's fine code {fine} at {instant * 1e6:.4f} us differs from the model's "
                             f"{expected}")
        checked += 1
    if checked == 0:
        raise PowerError("the replay printed no fine code inside the window")
    return checked


# OpenSTA

def power_script(odb, sdc, liberty, rules, vcd, scope, folder):
    return f"""read_db {odb}
read_liberty {liberty}
read_sdc {sdc}
set_propagated_clock [all_clocks]

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file {rules}
write_spef {folder / "typical.spef"}
read_spef {folder / "typical.spef"}

read_vcd -scope {scope} {vcd}
report_activity_annotation > {folder / "annotation.rpt"}
report_power -digits 6 > {folder / "power.rpt"}
exit
"""


POWER_GROUPS = ("Sequential", "Combinational", "Clock", "Macro", "Pad", "Total")


def parse_power(text):
    """Internal, switching, leakage and total power in mW for each group of report_power."""
    groups = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in POWER_GROUPS:
            continue
        # the share of the total follows the four figures
        if len(words) == 6 and words[5].endswith("%"):
            words = words[:5]
        if len(words) != 5 or words[0] in groups:
            raise PowerError(f"unparsed power line '{line.strip()}'")
        try:
            groups[words[0]] = [float(word) * 1e3 for word in words[1:]]
        except ValueError:
            raise PowerError(f"unparsed power line '{line.strip()}'") from None
    missing = [group for group in ("Sequential", "Combinational", "Clock", "Total") if group not in groups]
    if missing:
        raise PowerError(f"the power report has no {', '.join(missing)} row")
    total = groups["Total"]
    parts = sum(values[3] for name, values in groups.items() if name != "Total")
    if total[3] <= 0 or abs(parts - total[3]) > 1e-3 * total[3] + 1e-6:
        raise PowerError(f"the groups add to {parts:.6g} mW against a total of {total[3]:.6g} mW")
    return groups


def parse_annotation(text):
    """Share of the pins whose activity came from the VCD, in percent, from the count of pins
    by the source of their activity."""
    counts = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\w+)\s+(\d+)\s*", line)
        if match is None or match.group(1) in counts:
            raise PowerError(f"unparsed annotation line '{line.strip()}'")
        counts[match.group(1)] = int(match.group(2))
    total = sum(counts.values())
    if "vcd" not in counts or total == 0:
        raise PowerError("the annotation report counts no pin from the VCD")
    return counts["vcd"] / total * 100


# The committed report

def write_report(figures, path=REPORT):
    lines = ["# Generated by python3 -m caddis.power (make logic-power); do not edit.",
             "# The routed logic at tt (1.8 V, 25 C), OpenSTA report_power with the switching of its gate-level",
             "# replay on the model bench's locked run at N 7.5 (zero-delay cells, so no glitch power)."]
    lines += [f"{name} = {value}" for name, value in figures.items()]
    Path(path).write_text("\n".join(lines) + "\n")


REPORT_KEYS = ("logic_power_mw", "netlist_sha256")


def read_report(text):
    """The committed report's figures; a line that is neither a comment nor 'name = value',
    a repeated name or a missing logic_power_mw or netlist_sha256 is an error."""
    values = {}
    for line in text.splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match is None or match.group(1) in values:
            raise PowerError(f"unparsed logic power line '{line.strip()}'")
        values[match.group(1)] = match.group(2)
    missing = [key for key in REPORT_KEYS if key not in values]
    if missing:
        raise PowerError(f"the logic power report has no {', '.join(missing)}")
    try:
        power = float(values["logic_power_mw"])
    except ValueError:
        raise PowerError(f"logic_power_mw '{values['logic_power_mw']}' is no number") from None
    if not 0 < power < 1e3:
        raise PowerError(f"logic_power_mw {power} is no power")
    values["logic_power_mw"] = power
    return values


def logic_power_mw(path=REPORT):
    path = Path(path)
    if not path.is_file():
        raise PowerError(f"no {path}")
    return read_report(path.read_text())["logic_power_mw"]


def power_lines(analog_mw, path=REPORT):
    """The loop bench's power row: the transistor run's supply power plus the routed logic's."""
    logic = logic_power_mw(path)
    return (f"power_mw: the step run's 1.8 V supply power (step_analog_power_mw) plus the routed logic's at tt "
            f"({Path(path).relative_to(ROOT) if Path(path).is_relative_to(ROOT) else path})\n"
            f"logic_power_mw = {logic:.6g}\npower_mw = {analog_mw + logic:.6g}")


# Generator

def run(command, log, minutes, cwd=None):
    result = subprocess.run(command, capture_output=True, text=True, timeout=minutes * 60, cwd=cwd)
    Path(log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise PowerError(f"{Path(command[0]).name} exited with {result.returncode}, log in {log}")
    return result.stdout + result.stderr


def build(model_folder):
    from caddis import model

    pdk = os.environ.get("PDK_ROOT")
    flow_home = os.environ.get("FLOW_HOME")
    if not pdk or not flow_home:
        raise PowerError("PDK_ROOT or FLOW_HOME is not set")
    source = model_run(model_folder)
    folder = WORK
    folder.mkdir(parents=True, exist_ok=True)

    # The model's deck again, recording the logic's inputs
    verilator = sorted(source.glob("caddis_logic_build/_obj_dir/*verFiles.dat"))
    if len(verilator) != 1:
        raise PowerError(f"{source}: no single Verilator record of the logic's build")
    parameters = logic_parameters(verilator[0].read_text())
    writes = register_writes(parameters, rtl_defaults((ROOT / "rtl" / "caddis_logic.sv").read_text()))
    replay = folder / "model"
    replay.mkdir(exist_ok=True)
    for name in ("caddis_logic.so", "dco_phase.osdi"):
        if not (source / name).is_file():
            raise PowerError(f"{source}: no {name}")
        (replay / name).write_bytes((source / name).read_bytes())
    log, model_cpu = spice.run_ngspice(record_inputs((source / "model.sp").read_text()), replay, "model")
    printed = spice.parse_figures(log)
    for name in ("lock_seen_s", "reference_cut_s"):
        if name not in printed:
            raise PowerError(f"the model run printed no {name}")
    start_s, stop_s = printed["lock_seen_s"], printed["reference_cut_s"]
    events = model.read_vcd(replay / "inputs.vcd")

    # Gate-level replay of the routed netlist
    netlist = flow.RESULTS / "6_final.v"
    if not netlist.is_file():
        raise PowerError(f"no {netlist}; run flow/run.sh first")
    (folder / "stimulus.txt").write_text(stimulus(events, writes, start_s, stop_s))
    image = folder / "power_tb"
    run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#0.1", "-o", str(image), str(TESTBENCH), str(netlist)]
        + [str(Path(pdk) / path) for path in CELL_MODELS], folder / "iverilog.log", SIM_MINUTES)
    start_ps, stop_ps = round(start_s * 1e12), round(stop_s * 1e12)
    sim_log = run(["vvp", "-n", str(image), f"+stimulus={folder / 'stimulus.txt'}", f"+start={start_ps}",
                   f"+stop={stop_ps}", f"+dump={folder / 'replay.vcd'}"], folder / "replay.log", SIM_MINUTES)
    checked = replay_check(sim_log, events, start_s, start_s, stop_s)
    shift_vcd(folder / "replay.vcd", folder / "window.vcd", start_ps)

    # OpenSTA at tt with the switching of the window
    script = power_script(flow.RESULTS / "6_final.odb", flow.SDC, Path(pdk) / TYPICAL_LIBERTY,
                          Path(flow_home) / flow.RCX_RULES, folder / "window.vcd", "power_tb/dut", folder)
    (folder / "power.tcl").write_text(script)
    run(["openroad", "-no_splash", "-exit", str(folder / "power.tcl")], folder / "power.log", SESSION_MINUTES)
    groups = parse_power((folder / "power.rpt").read_text())
    annotated = parse_annotation((folder / "annotation.rpt").read_text())
    if annotated < LEAST_ANNOTATED_PCT:
        raise PowerError(f"the replay annotated {annotated:.1f}% of the pins, fewer than {LEAST_ANNOTATED_PCT}%")

    total = groups["Total"]
    figures = {
        "logic_power_mw": f"{total[3]:.4f}",
        "internal_mw": f"{total[0]:.4f}",
        "switching_mw": f"{total[1]:.4f}",
        "leakage_mw": f"{total[2]:.6f}",
        "sequential_mw": f"{groups['Sequential'][3]:.4f}",
        "combinational_mw": f"{groups['Combinational'][3]:.4f}",
        "clock_mw": f"{groups['Clock'][3]:.4f}",
        "window_us": f"{(stop_s - start_s) * 1e6:.4f}",
        "window_start_us": f"{start_s * 1e6:.4f}",
        "fine_codes_checked": str(checked),
        "annotated_pct": f"{annotated:.1f}",
        "model_run": str(source.relative_to(ROOT) if source.is_relative_to(ROOT) else source),
        "model_parameters": ",".join(f"{name}={value}" for name, value in sorted(parameters.items())),
        "netlist_sha256": flow.netlist_digest(),
    }
    return figures, model_cpu


def main(argv=None):
    from caddis import model

    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("model_folder", help="the folder of a model bench run at tt and N 7.5")
    parser.add_argument("--report", default=str(REPORT), help="where the report is written")
    arguments = parser.parse_args(argv)
    try:
        figures, model_cpu = build(arguments.model_folder)
    except (PowerError, model.ModelError, spice.SpiceError, flow.FlowError, OSError,
            subprocess.SubprocessError) as error:
        print(f"power: {error}", file=sys.stderr)
        return 1
    write_report(figures, arguments.report)
    for name, value in figures.items():
        print(f"{name} = {value}")
    used = [resource.getrusage(who) for who in (resource.RUSAGE_CHILDREN, resource.RUSAGE_SELF)]
    print(f"cpu_min = {sum(usage.ru_utime + usage.ru_stime for usage in used) / 60:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
