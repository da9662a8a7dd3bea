import pathlib

import pytest

from benches import dc
from gantry import levels, spice

CASES = pathlib.Path(__file__).resolve().parent / "cases"
NAMES = [name for label, _ in dc.LEVEL_CURRENTS for name in dc.level_names(label) + dc.copy_names(label)]


def figures_of(case):
    return dc.level_figures(spice.read_measures((CASES / case).read_text(), NAMES))


def test_largest_difference_known_answer():
    points = [{"pc": 0.745, "db": 0.741}, {"pc": 0.800, "db": 0.809}]
    assert levels.largest_difference(points, "pc", "db") == pytest.approx(0.009)


def test_largest_difference_in_either_order():
    first = {"dn": 0.160, "n0d": 0.131}
    second = {"dn": 0.170, "n0d": 0.165}
    assert levels.largest_difference([first, second], "dn", "n0d") == pytest.approx(0.029)
    assert levels.largest_difference([second, first], "dn", "n0d") == pytest.approx(0.029)


def test_largest_difference_takes_the_magnitude():
    assert levels.largest_difference([{"pc": 0.70, "db": 0.72}], "pc", "db") == pytest.approx(0.02)
    assert levels.largest_difference([{"pc": 0.72, "db": 0.70}], "pc", "db") == pytest.approx(0.02)


def test_largest_difference_without_a_node_raises():
    with pytest.raises(ValueError):
        levels.largest_difference([{"pc": 0.7}], "pc", "db")
    with pytest.raises(ValueError):
        levels.largest_difference([], "pc", "db")
    with pytest.raises(ValueError):
        levels.largest_difference([{"pc": 0.7, "db": float("nan")}], "pc", "db")


def test_saturation_margin_known_answer_and_sign():
    assert levels.saturation_margin(0.30, 0.11) == pytest.approx(0.19)
    assert levels.saturation_margin(0.11, 0.30) == pytest.approx(-0.19)


def test_saturation_margin_without_saturation_voltage_raises():
    with pytest.raises(ValueError):
        levels.saturation_margin(0.3, 0.0)
    with pytest.raises(ValueError):
        levels.saturation_margin("0.3", 0.1)


def test_smallest_margin_in_either_order():
    devices = {"xpr": (0.28, 0.11), "xnd": (0.19, 0.11), "nc": (0.10, 0.12)}
    assert levels.smallest_margin(devices) == ("nc", pytest.approx(-0.02))
    reordered = dict(reversed(list(devices.items())))
    assert levels.smallest_margin(reordered) == ("nc", pytest.approx(-0.02))


def test_smallest_margin_of_nothing_raises():
    with pytest.raises(ValueError):
        levels.smallest_margin({})


def test_drain_sensitivity_known_answer():
    # 1.000 uA at 0.74 V and 1.002 uA at 0.76 V: 0.2 % over 20 mV
    value = levels.drain_sensitivity_pct_per_mv(0.74, 1.000e-6, 0.76, 1.002e-6)
    assert value == pytest.approx(0.2 / 1.001 / 20, rel=1e-9)


def test_drain_sensitivity_sign_follows_the_current():
    falling = levels.drain_sensitivity_pct_per_mv(0.74, 1.002e-6, 0.76, 1.000e-6)
    assert falling == pytest.approx(-0.2 / 1.001 / 20, rel=1e-9)


def test_drain_sensitivity_with_swapped_levels_raises():
    with pytest.raises(ValueError):
        levels.drain_sensitivity_pct_per_mv(0.76, 1.0e-6, 0.74, 1.002e-6)
    with pytest.raises(ValueError):
        levels.drain_sensitivity_pct_per_mv(0.74, 0.0, 0.76, 1.0e-6)


def test_level_figures_known_answers():
    figures = figures_of("dc_levels_good.log")
    assert figures["pc_db_mv"] == pytest.approx(6.0)
    assert figures["dn_n0d_mv"] == pytest.approx(31.0)
    assert figures["steer_margin_mv"] == pytest.approx(-45.0)
    assert figures["dac_margin_mv"] == pytest.approx(27.0)
    assert figures["nc_margin_mv"] == pytest.approx(-60.0)
    assert figures["saturation_margin_mv"] == pytest.approx(-60.0)
    assert figures["dac_drain_pct_per_mv"] == pytest.approx(0.02, rel=1e-6)
    assert figures["nc_drain_pct_per_mv"] == pytest.approx(0.14, rel=1e-6)


def test_level_figures_with_a_missing_value_raise():
    with pytest.raises(ValueError, match="missing"):
        figures_of("dc_levels_missing.log")


def test_level_figures_with_a_garbled_value_raise():
    with pytest.raises(ValueError):
        figures_of("dc_levels_garbled.log")


def test_level_figures_with_a_negative_saturation_voltage_raise():
    with pytest.raises(ValueError, match="V_DSsat"):
        figures_of("dc_levels_negative.log")


def test_level_steps_name_every_printed_value():
    steps = dc.level_steps(1e-6, "1u", 1.2) + dc.copy_steps(1e-6, "1u", 0.75, 0.16)
    printed = [name for line in steps if line.startswith("print ") for name in line.split()[1:]]
    assert printed == dc.level_names("1u") + dc.copy_names("1u")


def test_copy_steps_straddle_the_levels():
    steps = dc.copy_steps(1e-6, "1u", 0.75, 0.16)
    assert "alter vpcs dc = 0.74" in steps and "alter vpcs dc = 0.76" in steps
    assert "alter vdns dc = 0.15" in steps and "alter vdns dc = 0.17" in steps
    assert steps.index("alter vpcs dc = 0.74") < steps.index("alter vpcs dc = 0.76")
