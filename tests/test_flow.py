import pytest

from caddis import flow

REPORT = """corner slow
worst slack max 0.4123
worst slack min 0.0871
cells 5214
flops 832
cell_area_um2 52011.6
core_area_um2 121716.7
die_area_um2 123992.0
antenna_nets 0
"""


def test_report_read():
    values = flow.parse_report(REPORT)
    assert values["corner"] == "slow"
    assert values["setup_slack_ns"] == 0.4123
    assert values["hold_slack_ns"] == 0.0871
    assert values["cells"] == 5214
    assert values["flops"] == 832
    assert values["antenna_nets"] == 0


def test_setup_and_hold_not_swapped():
    lines = REPORT.splitlines()
    swapped = "\n".join([lines[0], lines[2], lines[1]] + lines[3:])
    values = flow.parse_report(swapped)
    assert (values["setup_slack_ns"], values["hold_slack_ns"]) == (0.4123, 0.0871)


@pytest.mark.parametrize("text", [
    "",
    REPORT.replace("worst slack min 0.0871\n", ""),
    REPORT.replace("antenna_nets 0\n", ""),
    REPORT + "worst slack max 1.0\n",
    REPORT.replace("0.4123", "INF"),
    REPORT.replace("0.4123", "nan"),
    REPORT.replace("0.4123", "1e9"),
    REPORT + "Warning: 3 unconstrained endpoints\n",
])
def test_report_missing_or_garbled(text):
    with pytest.raises(flow.FlowError):
        flow.parse_report(text)


@pytest.mark.parametrize("values", [[{"x": 0.3}, {"x": -0.2}], [{"x": -0.2}, {"x": 0.3}]])
def test_worst_of_the_corners(values):
    assert flow.worst(values, "x") == -0.2


def test_worst_of_no_corner():
    with pytest.raises(flow.FlowError):
        flow.worst([], "x")


def test_derates_read_back():
    assert flow.parse_derates("set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n") \
        == pytest.approx(5.0)


@pytest.mark.parametrize("sdc, expected", [
    ("set_timing_derate -early 0.9700\nset_timing_derate -late 1.0500\n", 3.0),
    ("set_timing_derate -early 0.9500\nset_timing_derate -late 1.0300\n", 3.0),
    ("set_timing_derate -cell_delay -early 0.9500\nset_timing_derate -net_delay -early 0.9800\n"
     "set_timing_derate -late 1.0500\n", 2.0),
    ("set_timing_derate -net_delay -early 0.9800\nset_timing_derate -cell_delay -early 0.9500\n"
     "set_timing_derate -late 1.0500\n", 2.0),
    ("set_timing_derate -late 1.0500\n", 0.0),
    ("set_timing_derate -cell_delay -early 0.9500\nset_timing_derate -late 1.0500\n", 0.0),
    ("create_clock -name reference -period 10.0000 [get_ports {clk}]\n", 0.0),
])
def test_least_derate(sdc, expected):
    assert flow.parse_derates(sdc) == pytest.approx(expected)


@pytest.mark.parametrize("sdc", [
    "set_timing_derate 0.95\n",
    "set_timing_derate -early -late 0.95\n",
    "set_timing_derate -early -cell_delay 0.95 [get_cells x]\n",
    "set_timing_derate -early early\n",
])
def test_derate_garbled(sdc):
    with pytest.raises(flow.FlowError):
        flow.parse_derates(sdc)


ROUTE = """[INFO DRT-0194] Start detail routing.
[INFO DRT-0199]   Number of violations = 2234.
[INFO DRT-0199]   Number of violations = 12.
[INFO DRT-0199]   Number of violations = 0.
[INFO DRT-0198] Complete detail routing.
[INFO DRT-0194] Start detail routing.
[INFO DRT-0199]   Number of violations = 8.
[INFO DRT-0199]   Number of violations = 3.
[INFO DRT-0198] Complete detail routing.
"""


def test_drc_of_the_last_route():
    assert flow.parse_drc(ROUTE) == 3


@pytest.mark.parametrize("log", [
    "",
    ROUTE.replace("[INFO DRT-0198] Complete detail routing.\n", ""),
    ROUTE + "[INFO DRT-0194] Start detail routing.\n[INFO DRT-0199]   Number of violations = 40.\n",
])
def test_drc_missing_or_unfinished(log):
    with pytest.raises(flow.FlowError):
        flow.parse_drc(log)


def test_timing_script_per_corner():
    script = flow.timing_script("slow", "d.odb", "c.sdc", "ss.lib", "r.rules", 1.11, flow.WORK)
    assert "read_liberty ss.lib" in script
    assert "adjust_rc -res_factor 1.11" in script
    assert script.index("read_spef") < script.index("report_worst_slack -max")
    assert "set_propagated_clock [all_clocks]" in script
