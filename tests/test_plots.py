import numpy as np
import pytest

from caddis import measure, plots


def test_responses_read_three_columns(tmp_path):
    path = tmp_path / "responses.txt"
    values = np.column_stack([np.linspace(1e-9, 0, 11), np.full(11, np.nan), np.linspace(1e-9, 0.1e-9, 11)])
    np.savetxt(path, values, header="transistors model designed")
    transistors, modelled, designed = plots.read_responses(path)
    assert transistors[0] == pytest.approx(1e-9) and designed[-1] == pytest.approx(0.1e-9)
    assert np.all(np.isnan(modelled))


def test_responses_missing_short_or_garbled_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        plots.read_responses(tmp_path / "none.txt")
    short = tmp_path / "short.txt"
    np.savetxt(short, np.ones((5, 2)))
    with pytest.raises(measure.MeasureError):
        plots.read_responses(short)
    empty = tmp_path / "empty.txt"
    np.savetxt(empty, np.column_stack([np.full(4, np.nan), np.ones(4), np.ones(4)]))
    with pytest.raises(measure.MeasureError):
        plots.read_responses(empty)
