import pathlib

import pytest

from scripts import results_table

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def test_known_table():
    rows = results_table.rows_of(CASES / "results_config.toml")
    text = results_table.table(rows, results_table.read_values(CASES / "results_values.csv"), "run x")
    lines = text.splitlines()
    start = lines.index("   * - delay_20u (ns)")
    assert lines[start:start + 6] == ["   * - delay_20u (ns)", "     - 4 or less", "     - 3.5", "     - 5.25",
                                      "     - ", "     - "]
    start = lines.index("   * - rise_fall (%)")
    assert lines[start + 1:start + 3] == ["     - -3 to 3", "     - 2.75"]
    start = lines.index("   * - delay_100n (ns)")
    assert lines[start + 1] == "     - 200 or more"
    assert lines[start + 2:start + 6] == ["     - "] * 4


def test_corners_not_swapped():
    values = results_table.read_values(CASES / "results_values.csv")
    assert values["delay_20u"] == {"typical": 3.5, "slow_cold": 5.25}


def test_garbled_value_fails():
    with pytest.raises(ValueError, match="n/a"):
        results_table.read_values(CASES / "results_values_garbled.csv")


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        results_table.read_values(tmp_path / "absent.csv")


def test_missing_column_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,value\ndelay_20u,3.5\n")
    with pytest.raises(ValueError, match="where"):
        results_table.read_values(path)
