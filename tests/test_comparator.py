import pytest

from benches import comparator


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
