import pathlib

import pytest

from gantry import spice

CASES = pathlib.Path(__file__).resolve().parent / "cases"
NAMES = ["time", "v(in)", "v(out)"]


# read_table

def test_table_known_values():
    columns = spice.read_table(CASES / "spice_table.txt", NAMES)
    assert list(columns) == NAMES
    assert columns["time"] == [0.0, 1e-9, 2e-9, 3e-9]
    assert columns["v(in)"] == [0.0, 0.6, 1.2, 1.2]
    assert columns["v(out)"] == [1.2, 1.15, -2.5e-3, 0.0]


def test_table_without_wanted_names():
    columns = spice.read_table(CASES / "spice_table.txt")
    assert columns["v(out)"][2] == -2.5e-3


def test_table_missing_file(tmp_path):
    with pytest.raises(ValueError, match="no such table"):
        spice.read_table(tmp_path / "absent.txt", NAMES)


def test_table_missing_column():
    with pytest.raises(ValueError, match="no column v\\(ramp\\)"):
        spice.read_table(CASES / "spice_table.txt", ["time", "v(ramp)"])


@pytest.mark.parametrize("case", [
    "spice_table_short_row.txt",
    "spice_table_text_field.txt",
    "spice_table_nan.txt",
    "spice_table_one_row.txt",
    "spice_table_header_only.txt",
    "spice_table_empty.txt",
    "spice_table_no_header.txt",
])
def test_table_garbled(case):
    with pytest.raises(ValueError):
        spice.read_table(CASES / case, NAMES)


def test_table_repeated_name():
    with pytest.raises(ValueError):
        spice.read_table(CASES / "spice_table_repeated_name.txt", NAMES)


# read_measures

def test_measures_known_values():
    log = (CASES / "spice_log_measures.log").read_text()
    values = spice.read_measures(log, ["delay_fall", "delay_rise", "supply_current"])
    assert values == {"delay_fall": 4.4e-8, "delay_rise": 4e-8, "supply_current": -3.05627e-5}


def test_measures_name_is_not_a_prefix():
    log = (CASES / "spice_log_measures.log").read_text()
    with pytest.raises(ValueError, match="measure delay missing"):
        spice.read_measures(log, ["delay"])


def test_measures_failed_measure_is_missing():
    log = (CASES / "spice_log_measure_failed.log").read_text()
    assert spice.read_measures(log, ["delay_rise"]) == {"delay_rise": 4e-8}
    with pytest.raises(ValueError, match="delay_fall"):
        spice.read_measures(log, ["delay_rise", "delay_fall"])


def test_measures_garbled_value():
    with pytest.raises(ValueError):
        spice.read_measures("delay_rise = 4.0.0e-08\n", ["delay_rise"])


def test_measures_empty_log():
    with pytest.raises(ValueError):
        spice.read_measures("", ["delay_rise"])


# check_log

def test_log_clean():
    spice.check_log((CASES / "spice_log_clean.log").read_text())


@pytest.mark.parametrize("case, line", [
    ("spice_log_error.log", "no such vector"),
    ("spice_log_timestep.log", "Timestep too small"),
    ("spice_log_measure_failed.log", "measure  delay_fall"),
])
def test_log_failures(case, line):
    with pytest.raises(spice.SimulationError, match=line):
        spice.check_log((CASES / case).read_text(), case)


def test_log_empty():
    with pytest.raises(spice.SimulationError, match="empty log"):
        spice.check_log(" \n\n")
