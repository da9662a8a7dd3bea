import pytest

from gantry import cell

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
