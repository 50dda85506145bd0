import shutil
from pathlib import Path

import pytest

from caddis import datasheet

CASES = Path(__file__).parent / "cases" / "datasheet"


def generated(tmp_path, **changes):
    report = tmp_path / "report"
    shutil.copytree(CASES / "report", report)
    for name, text in changes.items():
        (report / "spec" / name).write_text(text)
    return datasheet.table(CASES / "config.toml", report, CASES / "pending")


def test_rows_keep_their_order_and_spread(tmp_path):
    lines = generated(tmp_path).splitlines()[2:]
    assert lines[2].startswith("| jitter | at most 15 | 42.5 | 42.5 | 42.5 | ps | model bench, n_target=7.5 | "
                               "model fitted to schematic blocks, estimate | missed on the schematic |")
    # least, the two tt values, greatest, whatever order they come in
    assert lines[3].startswith("| dco_current | at most 3 | 1.19 | 1.38 to 1.53 | 1.61 | mA | dco bench, temp=-40, "
                               "temp=125 | schematic |")


def test_values_in_the_other_order_give_the_same_row(tmp_path):
    rows = (CASES / "report" / "spec" / "values.csv").read_text().splitlines()
    reordered = "\n".join([rows[0]] + rows[1:][::-1]) + "\n"
    assert generated(tmp_path, **{"values.csv": reordered}) == generated(tmp_path / "first")


def test_a_row_without_figures_says_so_with_its_reason(tmp_path):
    text = generated(tmp_path)
    assert "| power | at most 16 |  |  |  | mW |  |  | not measured |" in text
    assert "- power: the logic's power is not estimated" in text


def test_missing_or_garbled_report_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.table(CASES / "config.toml", tmp_path, CASES / "pending")
    with pytest.raises(datasheet.DatasheetError):
        generated(tmp_path / "garbled", **{"values.csv": "row,where,value,unit,netlist\njitter,tt,fast,ps,schematic\n"})
    table = (CASES / "report" / "spec" / "table.md").read_text().splitlines()
    with pytest.raises(datasheet.DatasheetError):
        generated(tmp_path / "short", **{"table.md": "\n".join(table[:-1]) + "\n"})
    with pytest.raises(datasheet.DatasheetError):
        generated(tmp_path / "swapped", **{"table.md": "\n".join(table[:2] + [table[3], table[2], table[4]]) + "\n"})


def test_document_is_rewritten_between_its_markers_only(tmp_path):
    document = tmp_path / "document.md"
    shutil.copy(CASES / "document.md", document)
    datasheet.rewrite(document, "new table")
    text = document.read_text()
    assert "old" not in text and "new table" in text
    assert text.startswith("# Datasheet\n\nBefore.") and text.endswith("After.\n")
    datasheet.rewrite(document, "newer table")
    assert "newer table" in document.read_text() and "new table\n" not in document.read_text()
    document.write_text("no markers\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.rewrite(document, "table")
