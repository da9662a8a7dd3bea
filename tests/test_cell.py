import pytest

from gantry import cell, trim

HEADER = """* slow_cold temp=-30 vdd=1.14
.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.option seed=1 method=gear reltol=1e-4
.temp -30
.param vdd=1.14
"""


def test_header_at_replaces_both_lines():
    text = cell.header_at(HEADER, 27, 1.2)
    lines = text.splitlines()
    assert lines.count(".temp 27") == 1
    assert lines.count(".param vdd=1.2") == 1
    assert ".temp -30" not in lines
    assert ".param vdd=1.14" not in lines
    untouched = [line for line in HEADER.splitlines() if not line.startswith((".temp", ".param"))]
    assert [line for line in lines if not line.startswith((".temp", ".param"))] == untouched


def test_header_at_keeps_order_of_arguments():
    text = cell.header_at(HEADER, 125, 1.26)
    assert ".temp 125" in text.splitlines()
    assert ".param vdd=1.26" in text.splitlines()


def test_header_at_spaced_param():
    header = HEADER.replace(".param vdd=1.14", ".param vdd = 1.14")
    assert ".param vdd=1.2" in cell.header_at(header, 27, 1.2).splitlines()


@pytest.mark.parametrize("header", [
    HEADER.replace(".temp -30\n", ""),
    HEADER.replace(".param vdd=1.14\n", ""),
    HEADER + ".temp 125\n",
    HEADER + ".param vdd=1.26\n",
    "",
], ids=["no_temp", "no_vdd", "two_temps", "two_vdds", "empty"])
def test_header_at_rejects(header):
    with pytest.raises(ValueError):
        cell.header_at(header, 27, 1.2)


@pytest.mark.parametrize("extra", [".TEMP 125\n", ".PARAM VDD=1.26\n"])
def test_header_at_rejects_upper_case_double(extra):
    with pytest.raises(ValueError):
        cell.header_at(HEADER + extra, 27, 1.2)


TYPICAL = HEADER.replace(".temp -30", ".temp 27").replace(".param vdd=1.14", ".param vdd=1.2")
REFERENCE = {"delay": 40e-9, "rise_fall_pct": 0.1, "rise": 40.02e-9, "fall": 39.98e-9}


def fake_runs(monkeypatch):
    calls = []

    def run(workdir, name, header, netlist, *, ich, code):
        calls.append((name, header, code))
        return {"delay": 41e-9, "rise_fall_pct": -0.2, "rise": 40.9e-9, "fall": 41.1e-9}

    monkeypatch.setattr(cell, "delay_run", run)
    return calls


def test_trimmed_delay_reuses_trim_run_at_its_own_condition(monkeypatch):
    calls = fake_runs(monkeypatch)
    pick = trim.Pick(trim.REFERENCE_CODE, 7.1, False)
    assert cell.trimmed_delay("work", TYPICAL, "cells.spice", pick, REFERENCE) is REFERENCE
    assert calls == []


@pytest.mark.parametrize("header, code", [(TYPICAL, 8), (TYPICAL, 6), (HEADER, trim.REFERENCE_CODE)],
                         ids=["code_above", "code_below", "other_corner"])
def test_trimmed_delay_runs_otherwise(monkeypatch, header, code):
    calls = fake_runs(monkeypatch)
    result = cell.trimmed_delay("work", header, "cells.spice", trim.Pick(code, code, False), REFERENCE)
    assert result["delay"] == 41e-9
    assert calls == [("trimmed", header, code)]


def test_trimmed_delay_rejects_a_header_without_temperature(monkeypatch):
    fake_runs(monkeypatch)
    pick = trim.Pick(trim.REFERENCE_CODE, 7.0, False)
    with pytest.raises(ValueError):
        cell.trimmed_delay("work", TYPICAL.replace(".temp 27\n", ""), "cells.spice", pick, REFERENCE)


def test_condition_reads_both_lines():
    assert cell.condition(HEADER) == (-30.0, 1.14)
    assert cell.condition(TYPICAL) == (27.0, 1.2)
