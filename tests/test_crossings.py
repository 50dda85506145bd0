import tomllib

import pytest

from caddis import crossings


def test_values_read_back():
    entries = {"name": "a \"b\"", "vdd": 1.71, "temp": -40, "list": [0.49, 0.51], "at": {"iload": ["0", "4m"]}}
    assert tomllib.loads(crossings.table("corner", entries))["corner"][0] == entries


def test_unknown_value_fails():
    with pytest.raises(TypeError):
        crossings.toml_value(object())


def test_rows_keep_their_bench_and_lose_temperature():
    rows = [
        {"name": "step", "figure": "tdc.step_ps", "min": 188, "at": {"temp": [-40, 125], "ref_duty": [0.49, 0.51]}},
        {"name": "step_mismatch", "figure": "tdc.step_ps", "min": 188, "samples": 10},
        {"name": "lock", "figure": "model.lock_us", "max": 20},
        {"name": "low", "figure": "dco.fmin_ghz", "max": 0.5, "at": {"temp": [-40, 125]}, "corners": ["tt"]},
    ]
    kept = crossings.crossing_rows(rows, ["tdc", "dco"])
    assert [row["name"] for row in kept] == ["step", "low"]
    assert kept[0]["at"] == {"ref_duty": [0.49, 0.51]}
    assert "at" not in kept[1] and "corners" not in kept[1]
