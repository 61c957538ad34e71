from pathlib import Path

import pytest

from belcoil import datasheet

CASES = Path(__file__).parent / "cases" / "datasheet"


def table_text():
    rows = datasheet.rows_of(CASES / "signoff" / "case.toml")
    return datasheet.characteristics(datasheet.read_table(CASES / "table.md"),
                                     datasheet.read_values(CASES / "values.csv"), rows, "of a test")


def test_rows_come_from_the_configuration_and_its_include():
    rows = datasheet.rows_of(CASES / "signoff" / "case.toml")
    assert set(rows) == {"receive_efficiency", "charge_current_5ma"}


def test_least_typical_and_greatest_in_their_columns():
    lines = table_text().splitlines()
    start = lines.index("   * - Receive efficiency at 50 mA (``receive_efficiency``)")
    assert lines[start + 1:start + 4] == ["     - 94.05", "     - 95.02", "     - 95.02"]


def test_typical_leaves_out_other_corners_and_samples():
    values = datasheet.read_values(CASES / "values.csv")
    assert datasheet.typical(values, "receive_efficiency") == [95.018]
    assert datasheet.typical(values, "charge_current_5ma") == []


def test_a_row_not_measured_says_so():
    lines = table_text().splitlines()
    start = lines.index("   * - Charge current at 5 mA (``charge_current_5ma``)")
    assert lines[start + 6] == "     - not measured"


def test_the_table_names_its_run():
    assert table_text().splitlines()[0].endswith("the sign-off run of a test; do not edit.")


def test_a_garbled_table_fails(tmp_path):
    (tmp_path / "table.md").write_text("| Row | Limit |\n|---|---|\n| a | b |\n")
    with pytest.raises(datasheet.DatasheetError, match="columns"):
        datasheet.read_table(tmp_path / "table.md")
    with pytest.raises(datasheet.DatasheetError, match="cannot read"):
        datasheet.read_table(tmp_path / "missing.md")


def test_a_row_unknown_to_the_configuration_fails():
    table = datasheet.read_table(CASES / "table.md")
    with pytest.raises(datasheet.DatasheetError, match="Receive efficiency"):
        datasheet.characteristics(table, [], {}, "of a test")
