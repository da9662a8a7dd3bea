import pytest

from benches import line

HEADER = """* run at ss
.lib models.lib mos_ss
.option seed=1 method=gear reltol=1e-4 rshunt=1e10 abstol=1e-14 gmin=1e-14 chgtol=1e-16
.temp -30
.param vdd=1.14
"""


def values(ins, ramps):
    table = {f"v(n{index})": level for index, level in enumerate(ins)}
    table.update({f"v(xc{index + 1}.xcore.ramp)": level for index, level in enumerate(ramps)})
    return table


def test_header_keeps_everything_else():
    text = line.header_without(HEADER, ("rshunt",))
    assert ".option seed=1 method=gear reltol=1e-4 abstol=1e-14 gmin=1e-14 chgtol=1e-16" in text
    assert ".temp -30" in text and "mos_ss" in text


def test_header_without_every_aid():
    text = line.header_without(HEADER, line.CONVERGENCE_AIDS)
    assert ".option seed=1 method=gear reltol=1e-4\n" in text


def test_header_without_shunt_line_fails():
    with pytest.raises(ValueError):
        line.header_without(HEADER.replace(" rshunt=1e10", ""), ("rshunt",))


def test_header_with_option_missing_fails():
    with pytest.raises(ValueError):
        line.header_without(HEADER.replace(" gmin=1e-14", ""), line.CONVERGENCE_AIDS)


def test_every_cell_defined():
    ins = [0.0, 1.2] * 4 + [0.0]
    assert line.judge(values(ins, [0.3] * 8), 1.2) == 8


def test_cell_between_rails_counted_out():
    ins = [0.0, 1.2, 0.6, 1.2, 0.0, 1.2, 0.0, 1.2, 0.0]
    # the middle level is cell 2's OUT and cell 3's IN
    assert line.judge(values(ins, [0.3] * 8), 1.2) == 6


def test_ramp_outside_rails_counted_out():
    ins = [0.0] * 9
    assert line.judge(values(ins, [0.3, -0.2, 0.3, 0.3, 0.3, 0.3, 0.3, 1.5]), 1.2) == 6


def test_missing_probe_fails():
    table = values([0.0] * 9, [0.3] * 8)
    del table["v(xc4.xcore.ramp)"]
    with pytest.raises(KeyError):
        line.judge(table, 1.2)
