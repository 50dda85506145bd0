import pytest

from caddis import measure, plots


def table(rows):
    return "noise\nband  f_fine0_ghz  f_fine255_ghz\n" + "".join(f"{b}  {lo}  {hi}\n" for b, lo, hi in rows) + "fmin_ghz = 0.4\n"


def test_band_table_reads_sixteen_bands():
    rows = [(b, 0.4 + 0.02 * b, 0.45 + 0.02 * b) for b in range(16)]
    assert plots.band_table(table(rows)) == rows


@pytest.mark.parametrize("text", [
    "fmin_ghz = 0.4\n",
    table([(b, 0.4, 0.45) for b in range(15)]),
    table([(b if b != 3 else 4, 0.4, 0.45) for b in range(16)]),
])
def test_band_table_missing_or_short_fails(text):
    with pytest.raises(measure.MeasureError):
        plots.band_table(text)
