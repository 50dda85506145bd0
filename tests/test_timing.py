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
