import pytest

from caddis import plot_dco


def table(rows):
    return "noise before\nrange  band  f_fine0_ghz  f_fine255_ghz\n" + "\n".join(rows) + "\nfmin_ghz = 0.3\n"


def full_rows():
    return [f"{code} {band} {0.30 + 0.1 * code + 0.01 * band:.3f} {0.32 + 0.1 * code + 0.01 * band:.3f}"
            for code in range(8) for band in (0, 15)]


def test_table_read_in_order():
    rows = plot_dco.range_table(table(full_rows()))
    assert len(rows) == 16
    assert rows[0] == (0, 0, 0.30, 0.32)
    assert rows[-1] == (7, 15, pytest.approx(1.15), pytest.approx(1.17))


def test_swapped_edges_fail():
    rows = full_rows()
    rows[3] = "1 15 0.600 0.550"
    with pytest.raises(plot_dco.TableError):
        plot_dco.range_table(table(rows))


def test_missing_range_or_table_fails():
    with pytest.raises(plot_dco.TableError):
        plot_dco.range_table(table(full_rows()[:-2]))
    with pytest.raises(plot_dco.TableError):
        plot_dco.range_table("fmin_ghz = 0.3\n")
