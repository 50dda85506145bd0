import pytest

from caddis import snapshot
from caddis.measure import MeasureError

RAW = """Title: test
Date: today
Plotname: Transient Analysis
Flags: real
No. Variables: 5
No. Points: 3
Variables:
\t0\ttime\ttime
\t1\txpll.xdco.ring1\tvoltage
\t2\txpll.xdco.xm1.msky130_fd_pr__pfet_01v8#body\tvoltage
\t3\tvdd\tvoltage
\t4\tvsupply#branch\tcurrent
Values:
 0\t0.000000e+00
\t1.000000e+00
\t0.5
\t1.8
\t-1e-3
 1\t1.000000e-09
\t3.000000e+00
\t0.5
\t1.8
\t-1e-3
 2\t2.000000e-09
\t2.000000e+00
\t0.5
\t1.8
\t-1e-3
"""


def write(tmp_path, text):
    path = tmp_path / "snapshot.raw"
    path.write_text(text)
    return path


def test_values_at_an_instant_are_interpolated(tmp_path):
    names, values = snapshot.read_raw(write(tmp_path, RAW))
    assert names[1] == "xpll.xdco.ring1"
    nodes = snapshot.node_values(names, values, 1.25e-9)
    assert nodes["xpll.xdco.ring1"] == pytest.approx(2.75)
    assert snapshot.node_values(names, values, 1e-9)["xpll.xdco.ring1"] == pytest.approx(3.0)


def test_card_leaves_out_inner_nodes_currents_and_held_nodes(tmp_path):
    names, values = snapshot.read_raw(write(tmp_path, RAW))
    card = snapshot.ic_card(snapshot.node_values(names, values, 0.0), leave_out=[r"vdd"])
    assert card == ".ic v(xpll.xdco.ring1)=1"
    with pytest.raises(MeasureError):
        snapshot.ic_card({"vdd": 1.8}, leave_out=[r"vdd"])


def test_instant_outside_the_record_fails(tmp_path):
    names, values = snapshot.read_raw(write(tmp_path, RAW))
    with pytest.raises(MeasureError):
        snapshot.node_values(names, values, 3e-9)


@pytest.mark.parametrize("text", [
    RAW.replace("No. Points: 3", "No. Points: 4"),
    RAW.replace("\t3.000000e+00", "\tthree"),
    RAW.replace("Values:", "Binary:"),
    RAW.replace("\t2\txpll", "\t7\txpll"),
    "",
])
def test_garbled_raw_fails(tmp_path, text):
    with pytest.raises(MeasureError):
        snapshot.read_raw(write(tmp_path, text))


def test_missing_raw_fails(tmp_path):
    with pytest.raises(MeasureError):
        snapshot.read_raw(tmp_path / "none.raw")
