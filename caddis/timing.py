"""Slack estimate of the logic: Yosys synthesis to sky130_fd_sc_hd, timed in OpenROAD at the slow corner."""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd"
LIBERTY = "lib/sky130_fd_sc_hd__ss_100C_1v60.lib"
TYPICAL_LIBERTY = "lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
TECH_LEF = "techlef/sky130_fd_sc_hd__nom.tlef"
CELL_LEF = "lef/sky130_fd_sc_hd.lef"
TOP = "caddis_logic"
REFERENCE_NS = 10.0
DIVIDER_NS = 5.0
DERATE = 0.05

# The TDC word and sign settle 2 to 8 ns after a reference edge
TDC_EARLY_NS = 2.0
TDC_LATE_NS = 8.0

# Yosys leaves each reset synchroniser driving about a thousand flops from one cell, so the
# netlist is buffered to this fanout before it is timed, as the flow would
MAX_FANOUT = 16

SYNTH_MINUTES = 10


def library_files(liberty=LIBERTY):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise FileNotFoundError("PDK_ROOT is not set")
    library = Path(root) / LIBRARY
    files = [library / liberty, library / TECH_LEF, library / CELL_LEF]
    for path in files:
        if not path.is_file():
            raise FileNotFoundError(f"no kit file at {path}")
    return files


def sources():
    files = sorted((ROOT / "rtl").glob("*.sv"))
    if not files:
        raise FileNotFoundError("no SystemVerilog in rtl/")
    return files


def synth_script(files, liberty, netlist):
    names = " ".join(str(f) for f in files)
    return f"""read_slang {names} --top {TOP}
synth -top {TOP} -flatten
dfflibmap -liberty {liberty} -dont_use *lpflow*
abc -liberty {liberty} -dont_use *lpflow*
setundef -zero
splitnets
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean
stat -liberty {liberty}
write_verilog -noattr {netlist}
"""


def sta_script(liberty, tech_lef, cell_lef, netlist):
    late = 1.0 + DERATE
    early = 1.0 - DERATE
    return f"""read_lef {tech_lef}
read_lef {cell_lef}
read_liberty {liberty}
read_verilog {netlist}
link_design {TOP}

create_clock -name reference -period {REFERENCE_NS} [get_ports clk]
create_clock -name divider -period {DIVIDER_NS} [get_ports div_clk]

# A flop that divides div_clk clocks the loss-of-reference sampler
set halved {{}}
foreach pin [get_pins -hierarchical */CLK*] {{
    foreach driver [get_pins -quiet -of_objects [get_nets -of_objects $pin] -filter "direction == output"] {{
        set name [get_full_name $driver]
        if {{[string match */Q* $name] && [lsearch $halved $name] < 0}} {{
            create_generated_clock -name divided_[llength $halved] -source [get_ports div_clk] -divide_by 2 $driver
            lappend halved $name
        }}
    }}
}}
puts "generated clocks [llength $halved]"
set_clock_groups -asynchronous -group reference -group [get_clocks {{divider divided_*}}]

set_timing_derate -early {early:.3f}
set_timing_derate -late {late:.3f}
set_input_delay -clock reference -max {TDC_LATE_NS} [get_ports {{q* sign}}]
set_input_delay -clock reference -min {TDC_EARLY_NS} [get_ports {{q* sign}}]
set_input_transition 0.1 [all_inputs]
set_load 0.01 [all_outputs]
set_max_fanout {MAX_FANOUT} [current_design]
repair_design

report_checks -path_delay max -digits 3 -fields {{net}}
report_checks -path_delay min -digits 3
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
exit
"""


def parse_slack(log):
    """Worst setup and hold slack in ns from an OpenSTA log; a missing or garbled line is an error."""
    values = {}
    for kind in ("max", "min"):
        lines = re.findall(rf"^worst slack {kind} (\S+)\s*$", log, re.M)
        if len(lines) != 1:
            raise ValueError(f"OpenSTA printed {len(lines)} 'worst slack {kind}' lines")
        try:
            values[kind] = float(lines[0])
        except ValueError:
            raise ValueError(f"unreadable slack '{lines[0]}'") from None
        if values[kind] != values[kind] or abs(values[kind]) > 1e6:
            raise ValueError(f"slack {lines[0]} is no timing figure")
    return values["max"], values["min"]


def parse_size(log):
    """Cells, area in um2 and flops of the top module from the last Yosys stat report.

    A report without its cell line, its area line or any flop is an error.
    """
    start = log.rfind("Printing statistics.")
    if start < 0:
        raise ValueError("Yosys printed no statistics")
    report = log[start:]
    cells = re.search(r"^\s+(\d+)\s+\S+\s+cells\s*$", report, re.M)
    area = re.search(rf"^\s+Chip area for module '\\{TOP}': ([0-9.]+)\s*$", report, re.M)
    if cells is None or area is None:
        raise ValueError("the statistics have no cell count or no chip area")
    flops = sum(int(count) for count in
                re.findall(r"^\s+(\d+)\s+\S+\s+sky130_fd_sc_hd__(?:df|edf|sdf)\w*\s*$", report, re.M))
    if flops == 0:
        raise ValueError("the statistics list no flops")
    return int(cells.group(1)), float(area.group(1)), flops


def size(folder, files=None):
    """Cells, area and flops of the logic synthesised with the typical library."""
    folder = Path(folder)
    liberty = library_files(TYPICAL_LIBERTY)[0]
    (folder / "size.ys").write_text(synth_script(files or sources(), liberty, folder / "caddis_logic_tt.v"))
    run(["yosys", "-q", "-l", str(folder / "size.log"), str(folder / "size.ys")],
        folder / "yosys_size.out", SYNTH_MINUTES)
    return parse_size((folder / "size.log").read_text())


def run(command, log, minutes):
    result = subprocess.run(command, capture_output=True, text=True, timeout=minutes * 60)
    Path(log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"{command[0]} exited with {result.returncode}, log in {log}")
    return result.stdout + result.stderr


def estimate(folder, files=None):
    folder = Path(folder)
    liberty, tech_lef, cell_lef = library_files()
    netlist = folder / "caddis_logic_synth.v"

    (folder / "synth.ys").write_text(synth_script(files or sources(), liberty, netlist))
    run(["yosys", "-q", "-l", str(folder / "synth.log"), str(folder / "synth.ys")],
        folder / "yosys.out", SYNTH_MINUTES)
    if not netlist.is_file():
        raise FileNotFoundError("Yosys wrote no netlist")
    if "lpflow" in netlist.read_text():
        raise RuntimeError("the netlist contains lpflow cells")

    (folder / "sta.tcl").write_text(sta_script(liberty, tech_lef, cell_lef, netlist))
    log = run(["openroad", "-no_splash", "-exit", str(folder / "sta.tcl")], folder / "sta.log", SYNTH_MINUTES)
    return parse_slack(log)


def main():
    with tempfile.TemporaryDirectory() as folder:
        try:
            setup, hold = estimate(folder)
        except (OSError, RuntimeError, ValueError, subprocess.SubprocessError) as error:
            print(f"timing: {error}", file=sys.stderr)
            return 1
    print(f"setup_slack_est_ns = {setup:.3f}")
    print(f"hold_slack_est_ns = {hold:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
