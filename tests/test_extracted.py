import pytest

from caddis import extracted

NETLIST = """* dco, extracted by Magic
.subckt cell a b vss
X0 a b vss vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.0 as=0.1 ps=1.0 w=1 l=0.15
X1 vss b a vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3.0 as=0.7 ps=4.0 w=1 l=0.15
X2 a b vss vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.0 as=0.2 ps=1.0 w=2 l=0.15
X3 a vss sky130_fd_pr__cap_mim_m3_1 l=2.3 w=2.3
X4 b a
+ vss vss sky130_fd_pr__pfet_01v8 ad=0 pd=0 as=0 ps=0 w=1 l=0.15
Cw0 a vss 1.5e-15
.ends cell
"""


def cards(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line[:1] in "XC"}


def params(fields):
    return dict(field.split("=") for field in fields if "=" in field)


def test_parallel_fingers_become_one_card():
    merged = cards(extracted.merge(NETLIST))
    assert set(merged) == {"X0", "X2", "X3", "X4", "Cw0"}
    first = params(merged["X0"])
    assert first["m"] == "2"
    assert float(first["w"]) == 1.0


def test_reversed_finger_adds_its_drain_to_the_source():
    first = params(cards(extracted.merge(NETLIST))["X0"])
    # X1 lists vss as its drain, so its ad of 0.5 belongs with X0's as of 0.1
    assert float(first["ad"]) == pytest.approx((0.3 + 0.7) / 2)
    assert float(first["as"]) == pytest.approx((0.1 + 0.5) / 2)
    assert float(first["pd"]) == pytest.approx((2.0 + 4.0) / 2)
    assert float(first["ps"]) == pytest.approx((1.0 + 3.0) / 2)


def test_other_widths_and_cards_are_kept():
    merged = cards(extracted.merge(NETLIST))
    assert params(merged["X2"])["m"] == "1"
    assert merged["X3"][3] == "sky130_fd_pr__cap_mim_m3_1"
    assert merged["X4"][1:6] == ["b", "a", "vss", "vss", "sky130_fd_pr__pfet_01v8"]
    assert merged["Cw0"][3] == "1.5e-15"


def test_missing_ends_fails():
    with pytest.raises(extracted.NetlistError):
        extracted.merge(NETLIST.replace(".ends cell\n", ""))


def test_garbled_field_fails():
    with pytest.raises(extracted.NetlistError):
        extracted.merge(NETLIST.replace("w=2 l=0.15", "w=2 0.15"))


def test_multiplied_instance_fails():
    with pytest.raises(extracted.NetlistError):
        extracted.merge(NETLIST.replace("w=2 l=0.15", "w=2 l=0.15 m=4"))


def test_command_reports_a_bad_netlist(tmp_path, capsys):
    source = tmp_path / "bad.spice"
    source.write_text("X0 a b\n")
    assert extracted.main([str(source), str(tmp_path / "out.spice")]) == 1
    assert "no .subckt" in capsys.readouterr().err


def test_scale_suffixes_are_read():
    assert extracted.number("3.30286k") == pytest.approx(3302.86)
    assert extracted.number("2meg") == pytest.approx(2e6)
    assert extracted.number("1.5u") == pytest.approx(1.5e-6)
    assert extracted.number("0.29") == pytest.approx(0.29)


def test_suffixed_perimeters_add_up():
    text = NETLIST.replace("ad=0.5 pd=3.0 as=0.7 ps=4.0", "ad=0.5 pd=3.0 as=0.7 ps=2k")
    first = params(cards(extracted.merge(text))["X0"])
    # X1 is reversed, so its ps lands on the first finger's pd
    assert float(first["pd"]) == pytest.approx((2.0 + 2000) / 2)


def test_garbled_number_fails():
    with pytest.raises(extracted.NetlistError):
        extracted.number("3.3kk")
