"""Flow bench: the logic through OpenROAD-flow-scripts, timed one corner at a time."""

import hashlib
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
DESIGN = "sky130hd/caddis_logic/base"
RESULTS = WORK / "results" / DESIGN
LOGS = WORK / "logs" / DESIGN
SDC = ROOT / "flow" / "constraint.sdc"
LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
RCX_RULES = "platforms/sky130hd/rcx_patterns.rules"

FLOW_MINUTES = 60
TIMING_MINUTES = 5

# Each corner is timed in a session of its own, with the kit's nominal extraction scaled to the
# corner's RC, as sign-off times one corner at a time
CORNERS = {
    "slow": ("sky130_fd_sc_hd__ss_100C_1v60.lib", 1.11),
    "fast": ("sky130_fd_sc_hd__ff_n40C_1v95.lib", 0.89),
}

DERATE_KINDS = [(when, kind) for when in ("early", "late") for kind in ("cell_delay", "net_delay")]


class FlowError(Exception):
    """A flow step, a timing session or a report that the bench needs failed or is unreadable."""


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what}: '{text}' is no number") from None
    if value != value or abs(value) > 1e6:
        raise FlowError(f"{what}: {text} is no figure")
    return value


def timing_script(corner, odb, sdc, liberty, rules, factor, folder):
    """One openroad session that extracts the routed design at a corner and writes its report."""
    report = folder / f"{corner}.rpt"
    return f"""read_db {odb}
read_liberty {liberty}
read_sdc {sdc}
set_propagated_clock [all_clocks]

# Extraction at the corner's RC
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file {rules}
adjust_rc -res_factor {factor} -cc_factor {factor} -gndc_factor {factor}
write_spef {folder / f"{corner}.spef"}
read_spef {folder / f"{corner}.spef"}

set report [open {report} w]
puts $report "corner {corner}"
close $report
report_worst_slack -max -digits 4 >> {report}
report_worst_slack -min -digits 4 >> {report}
write_sdc -digits 4 {folder / f"{corner}_readback.sdc"}

# Size and antennas
set block [ord::get_db_block]
set cells 0
set cell_area 0
foreach inst [$block getInsts] {{
    set master [$inst getMaster]
    if {{[$master isFiller] || [$master getType] == "CORE_WELLTAP"}} {{
        continue
    }}
    incr cells
    set cell_area [expr {{$cell_area + [$master getWidth] * [$master getHeight]}}]
}}
set units [$block getDbUnitsPerMicron]
set core [$block getCoreArea]
set die [$block getDieArea]
set report [open {report} a]
puts $report "cells $cells"
puts $report "flops [llength [all_registers -cells -edge_triggered]]"
puts $report "cell_area_um2 [expr {{double($cell_area) / $units / $units}}]"
puts $report "core_area_um2 [expr {{double([$core dx]) * [$core dy] / $units / $units}}]"
puts $report "die_area_um2 [expr {{double([$die dx]) * [$die dy] / $units / $units}}]"
puts $report "antenna_nets [check_antennas]"
close $report

report_checks -path_delay max -digits 3 -format full_clock_expanded -group_path_count 5
report_checks -path_delay min -digits 3 -format full_clock_expanded -group_path_count 5
exit
"""


REPORT_LINES = {
    "corner": re.compile(r"corner (\w+)"),
    "setup_slack_ns": re.compile(r"worst slack max (\S+)"),
    "hold_slack_ns": re.compile(r"worst slack min (\S+)"),
    "cells": re.compile(r"cells (\d+)"),
    "flops": re.compile(r"flops (\d+)"),
    "cell_area_um2": re.compile(r"cell_area_um2 (\S+)"),
    "core_area_um2": re.compile(r"core_area_um2 (\S+)"),
    "die_area_um2": re.compile(r"die_area_um2 (\S+)"),
    "antenna_nets": re.compile(r"antenna_nets (\d+)"),
}


def parse_report(text):
    """Figures of one corner's report. Every line must be known, and each figure given once."""
    values = {}
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        for name, pattern in REPORT_LINES.items():
            match = pattern.fullmatch(line)
            if match:
                break
        else:
            raise FlowError(f"unparsed report line '{line}'")
        if name in values:
            raise FlowError(f"{name} given twice")
        values[name] = match.group(1) if name == "corner" else number(match.group(1), name)
    missing = [name for name in REPORT_LINES if name not in values]
    if missing:
        raise FlowError(f"the report has no {', '.join(missing)}")
    return values


def parse_derates(sdc):
    """Smallest early and late derate in percent, over cell and net delays, as the timer wrote
    its constraints back. A kind that is not derated counts as 0%."""
    found = {}
    for line in sdc.splitlines():
        if not line.startswith("set_timing_derate"):
            continue
        words = line.split()
        when = [word[1:] for word in words if word in ("-early", "-late")]
        kinds = [word[1:] for word in words if word in ("-cell_delay", "-net_delay", "-cell_check")]
        if len(when) != 1 or len(words) < 3:
            raise FlowError(f"unparsed derate '{line}'")
        factor = number(words[-1] if not words[-1].startswith("-") else "", "derate")
        for kind in kinds or ["cell_delay", "net_delay"]:
            if kind == "cell_check":
                continue
            pct = (factor - 1) * 100 if when[0] == "late" else (1 - factor) * 100
            key = (when[0], kind)
            found[key] = min(found.get(key, pct), pct)
    return min(found.get(key, 0.0) for key in DERATE_KINDS)


def parse_drc(log):
    """Violations left by the last detailed route in the route step's log."""
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", log, re.M)
    ends = [match.start() for match in re.finditer(r"^\[INFO DRT-0198\] Complete detail routing\.", log, re.M)]
    if not counts or not ends:
        raise FlowError("the route log has no violation count or no end of detailed routing")
    last_count = max(match.start() for match in
                     re.finditer(r"^\[INFO DRT-0199\]\s+Number of violations = \d+\.", log, re.M))
    if last_count > ends[-1]:
        raise FlowError("the route log ends inside a detailed route")
    return int(counts[-1])


def worst(values, name):
    """The least of one figure over the corners' reports."""
    if not values:
        raise FlowError(f"no corner gave {name}")
    return min(value[name] for value in values)


def openroad(script, log, minutes):
    path = Path(log).with_suffix(".tcl")
    path.write_text(script)
    result = subprocess.run(["openroad", "-no_splash", "-exit", str(path)], capture_output=True, text=True,
                            timeout=minutes * 60)
    Path(log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"openroad exited with {result.returncode}, log in {log}")


def time_corners(folder):
    pdk = os.environ.get("PDK_ROOT")
    flow_home = os.environ.get("FLOW_HOME")
    if not pdk or not flow_home:
        raise FlowError("PDK_ROOT or FLOW_HOME is not set")
    odb = RESULTS / "6_final.odb"
    rules = Path(flow_home) / RCX_RULES
    for path in (odb, rules):
        if not path.is_file():
            raise FlowError(f"no {path}")
    reports = {}
    for corner, (liberty, factor) in CORNERS.items():
        liberty = Path(pdk) / LIBRARY / liberty
        if not liberty.is_file():
            raise FlowError(f"no kit file at {liberty}")
        openroad(timing_script(corner, odb, SDC, liberty, rules, factor, folder), folder / f"{corner}.log",
                 TIMING_MINUTES)
        for name in (f"{corner}.rpt", f"{corner}_readback.sdc"):
            if not (folder / name).is_file():
                raise FlowError(f"the {corner} session wrote no {name}")
        values = parse_report((folder / f"{corner}.rpt").read_text())
        if values["corner"] != corner:
            raise FlowError(f"the {corner} report names corner {values['corner']}")
        values["derate_pct"] = parse_derates((folder / f"{corner}_readback.sdc").read_text())
        reports[corner] = values
    return reports


def netlist_digest():
    """SHA-256 of the routed netlist and its placement and routing, which the logic power was made on."""
    digest = hashlib.sha256()
    for name in ("6_final.v", "6_final.def"):
        path = RESULTS / name
        if not path.is_file():
            raise FlowError(f"no {path}")
        digest.update(path.read_bytes())
    return digest.hexdigest()


def committed_power():
    """The committed logic power, which must have been made on the netlist just routed."""
    from caddis import power

    try:
        committed = power.read_report(power.REPORT.read_text()) if power.REPORT.is_file() else None
    except power.PowerError as error:
        raise FlowError(str(error)) from None
    if committed is None:
        raise FlowError(f"no {power.REPORT}")
    if committed["netlist_sha256"] != netlist_digest():
        raise FlowError(f"{power.REPORT.relative_to(ROOT)} was made on another routed netlist; remake it with "
                        f"make logic-power")
    return committed["logic_power_mw"]


def main():
    folder = WORK / "timing"
    try:
        result = subprocess.run([str(ROOT / "flow" / "run.sh")], capture_output=True, text=True,
                                timeout=FLOW_MINUTES * 60)
        WORK.mkdir(parents=True, exist_ok=True)
        (WORK / "run.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise FlowError(f"flow/run.sh exited with {result.returncode}, log in {WORK / 'run.log'}")
        folder.mkdir(parents=True, exist_ok=True)
        reports = time_corners(folder)
        route_log = LOGS / "5_2_route.log"
        if not route_log.is_file():
            raise FlowError(f"no {route_log}")
        drc = parse_drc(route_log.read_text())
        slow, fast = reports["slow"], reports["fast"]
        if slow["antenna_nets"] != fast["antenna_nets"] or slow["cells"] != fast["cells"]:
            raise FlowError("the two corners read different designs")
    except (FlowError, OSError, subprocess.SubprocessError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_min = {(usage.ru_utime + usage.ru_stime) / 60:.3g}")
    print(f"setup_slack_slow_ns = {slow['setup_slack_ns']:.4f}")
    print(f"hold_slack_slow_ns = {slow['hold_slack_ns']:.4f}")
    print(f"setup_slack_fast_ns = {fast['setup_slack_ns']:.4f}")
    print(f"hold_slack_fast_ns = {fast['hold_slack_ns']:.4f}")
    print(f"derate_pct = {worst(reports.values(), 'derate_pct'):.3g}")
    print(f"drc_violations = {drc}")
    print(f"antenna_nets = {int(slow['antenna_nets'])}")
    print(f"route_violations = {drc + int(slow['antenna_nets'])}")
    print(f"cells = {int(slow['cells'])}")
    print(f"flops = {int(slow['flops'])}")
    print(f"cell_area_um2 = {slow['cell_area_um2']:.0f}")
    print(f"core_area_um2 = {slow['core_area_um2']:.0f}")
    print(f"die_area_um2 = {slow['die_area_um2']:.0f}")
    print(f"utilisation_pct = {slow['cell_area_um2'] / slow['core_area_um2'] * 100:.1f}")

    # The logic power that the loop bench adds must be that of this netlist
    try:
        print(f"logic_power_mw = {committed_power():.4g}")
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
