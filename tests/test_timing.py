import pytest

from caddis import timing

LOG = """Startpoint: _101_ (rising edge-triggered flip-flop clocked by reference)
   -1.250   slack (VIOLATED)
worst slack max -1.250
worst slack min 0.310
"""


def test_slack_read():
    assert timing.parse_slack(LOG) == (-1.25, 0.31)


def test_setup_and_hold_not_swapped():
    swapped = "worst slack min -1.250\nworst slack max 0.310\n"
    assert timing.parse_slack(swapped) == (0.31, -1.25)


@pytest.mark.parametrize("log", [
    "",
    "worst slack min 0.310\n",
    "worst slack max -1.250\n",
    "worst slack max INF\nworst slack min 0.310\n",
    "worst slack max nan\nworst slack min 0.310\n",
    "worst slack max 1e9\nworst slack min 0.310\n",
    LOG + "worst slack max 2.000\n",
])
def test_slack_missing_or_garbled(log):
    with pytest.raises(ValueError):
        timing.parse_slack(log)


def test_scripts_carry_the_constraints():
    sta = timing.sta_script("slow.lib", "tech.lef", "cells.lef", "net.v")
    assert "-period 10.0 [get_ports clk]" in sta
    assert "-period 5.0 [get_ports div_clk]" in sta
    assert "set_timing_derate -late 1.050" in sta
    assert "set_timing_derate -early 0.950" in sta
    assert "-max 8.0 [get_ports {q* sign}]" in sta
    assert "-min 2.0 [get_ports {q* sign}]" in sta
    assert sta.index("repair_design") < sta.index("report_worst_slack")
    synth = timing.synth_script(["a.sv"], "slow.lib", "net.v")
    assert "-dont_use *lpflow*" in synth
    assert "read_slang a.sv --top caddis_logic" in synth


STAT = """2.27. Printing statistics.
     6100 5.70E+04 cells
       40 1.00E+03   sky130_fd_sc_hd__dfrtp_1
   Chip area for module '\\caddis_logic': 57000.000000

9. Printing statistics.

=== caddis_logic ===

     4845 4.63E+04 cells
       66 1.65E+03   sky130_fd_sc_hd__dfrtn_1
      669 1.67E+04   sky130_fd_sc_hd__dfrtp_1
       60 1.58E+03   sky130_fd_sc_hd__dfstp_1
       22  440.422   sky130_fd_sc_hd__dfxtp_1
      271 1.36E+03   sky130_fd_sc_hd__a21oi_1
   Chip area for module '\\caddis_logic': 46288.144000
"""


def test_size_read_from_the_last_report():
    assert timing.parse_size(STAT) == (4845, 46288.144, 817)


@pytest.mark.parametrize("log", [
    "",
    STAT.split("9. Printing")[0].replace("Printing statistics.", "Statistics."),
    STAT.replace("     4845 4.63E+04 cells\n", ""),
    STAT.replace("Chip area for module '\\caddis_logic': 46288.144000", "Chip area: 46288"),
    "9. Printing statistics.\n     4845 4.63E+04 cells\n   Chip area for module '\\caddis_logic': 4.0\n",
])
def test_size_missing_or_garbled(log):
    with pytest.raises(ValueError):
        timing.parse_size(log)
