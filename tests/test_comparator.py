import pathlib

import pytest

from benches import comparator

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def test_tail_margin_known_answer():
    assert comparator.tail_margin(1.14, 0.84, 0.2) == pytest.approx(0.10)


def test_tail_margin_goes_negative_out_of_saturation():
    assert comparator.tail_margin(1.14, 1.0, 0.2) == pytest.approx(-0.06)


def test_tail_margin_of_a_node_above_the_supply_raises():
    with pytest.raises(ValueError):
        comparator.tail_margin(1.14, 1.2, 0.2)


def test_tail_margin_without_saturation_voltage_raises():
    with pytest.raises(ValueError):
        comparator.tail_margin(1.14, 0.84, 0.0)


def test_missing_operating_point_value_raises():
    with pytest.raises(ValueError, match="common_source missing"):
        comparator.spice.read_measures("supply = 1.14\nsaturation = 0.2\n", ["supply", "common_source", "saturation"])


def rest_of(case):
    values = comparator.spice.read_measures((CASES / case).read_text(), comparator.rest_names())
    return comparator.rest_figures(values, 1.26)


def test_peak_current_leaves_out_the_settling():
    columns = comparator.spice.read_table(CASES / "crowbar_trip.txt", ["time", comparator.INVERTER])
    assert comparator.peak_current(columns["time"], columns[comparator.INVERTER], 20e-9) == pytest.approx(24e-6)
    assert comparator.peak_current(columns["time"], columns[comparator.INVERTER], 0.0) == pytest.approx(40e-6)


def test_peak_current_without_samples_raises():
    with pytest.raises(ValueError):
        comparator.peak_current([0.0, 1e-9], [1e-6, 2e-6], 2e-9)
    with pytest.raises(ValueError):
        comparator.peak_current([0.0, 1e-9], [1e-6], 0.0)
    with pytest.raises(ValueError):
        comparator.peak_current([0.0, 1e-9], [1e-6, float("nan")], 0.0)


def test_rail_gap_known_answers():
    assert comparator.rail_gap_pct(0.126, 1.26, high=False) == pytest.approx(10.0)
    assert comparator.rail_gap_pct(1.134, 1.26, high=True) == pytest.approx(10.0)


def test_rail_gap_with_the_wrong_rail_is_large():
    assert comparator.rail_gap_pct(0.126, 1.26, high=True) == pytest.approx(90.0)


def test_rail_gap_outside_the_supply_raises():
    with pytest.raises(ValueError):
        comparator.rail_gap_pct(2.0, 1.26, high=True)
    with pytest.raises(ValueError):
        comparator.rail_gap_pct(0.5, 0.0, high=True)


def test_worst_rest_in_either_order():
    assert comparator.worst_rest({"vh_above": 7.09e-6, "vl_above": 2.99e-6}) == ("vh_above", 7.09e-6)
    assert comparator.worst_rest({"vl_above": 2.99e-6, "vh_above": 7.09e-6}) == ("vh_above", 7.09e-6)


def test_worst_rest_of_nothing_raises():
    with pytest.raises(ValueError):
        comparator.worst_rest({})
    with pytest.raises(ValueError):
        comparator.worst_rest({"vh_above": float("nan")})


def test_rest_figures_known_answers():
    states = rest_of("crowbar_rest.log")
    assert states["vh_above"] == (pytest.approx(7.09e-6), pytest.approx(0.029 / 1.26 * 100))
    assert states["vh_below"] == (pytest.approx(4.9e-9), pytest.approx(0.0, abs=1e-9))
    assert states["vl_above"] == (pytest.approx(2.99e-6), pytest.approx(0.0088 / 1.26 * 100))
    assert states["vl_below"] == (pytest.approx(1.9e-8), pytest.approx(0.10 / 1.26 * 100))


def test_rest_figures_with_a_missing_value_raise():
    with pytest.raises(ValueError, match="missing"):
        rest_of("crowbar_rest_missing.log")


def test_rest_figures_with_a_garbled_value_raise():
    with pytest.raises(ValueError):
        rest_of("crowbar_rest_garbled.log")


def test_rest_figures_with_cmpb_outside_the_supply_raise():
    with pytest.raises(ValueError, match="outside"):
        rest_of("crowbar_rest_outside.log")


def test_rest_control_prints_every_name():
    printed = [name for line in comparator.rest_control(1.26) if line.startswith("print ")
               for name in line.split()[1:]]
    assert printed == comparator.rest_names()


def test_trip_error_known_answers():
    assert comparator.trip_error(1.2e-9, 5e6) == pytest.approx(6e-3)
    assert comparator.trip_error(-5.5e-9, 5e6) == pytest.approx(-27.5e-3)


def test_trip_error_without_a_slope_raises():
    with pytest.raises(ValueError):
        comparator.trip_error(1e-9, 0.0)
    with pytest.raises(ValueError):
        comparator.trip_error(float("nan"), 5e6)


def test_earlier_error_shows_an_early_trip():
    assert comparator.earlier_error({"rise": 6e-3, "fall": -27e-3}) == pytest.approx(-27e-3)
    assert comparator.earlier_error({"fall": -27e-3, "rise": 6e-3}) == pytest.approx(-27e-3)
    assert comparator.earlier_error({"rise": 23e-3, "fall": -2e-3}) == pytest.approx(-2e-3)
    assert comparator.earlier_error({"rise": 14e-3, "fall": 1e-3}) == pytest.approx(1e-3)


def test_earlier_error_of_nothing_raises():
    with pytest.raises(ValueError):
        comparator.earlier_error({})
    with pytest.raises(ValueError):
        comparator.earlier_error({"rise": float("inf")})
