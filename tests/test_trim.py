import math

import pytest

from gantry import trim


# pick_code

def test_pick_known_answer():
    pick = trim.pick_code(45.0)
    assert pick.exact == pytest.approx(10.125, abs=1e-12)
    assert (pick.code, pick.clamped) == (10, False)


def test_pick_on_target_keeps_reference():
    pick = trim.pick_code(40.0)
    assert (pick.code, pick.exact, pick.clamped) == (7, 7.0, False)


def test_pick_short_delay_lowers_code():
    pick = trim.pick_code(38.0)
    assert pick.exact == pytest.approx(5.75, abs=1e-12)
    assert (pick.code, pick.clamped) == (6, False)


@pytest.mark.parametrize("delay, reference, exact, code", [
    (36.0, 7, 4.5, 5),
    (30.625, 14, 6.5, 7),
    (41.875, 14, 15.5, 15),
])
def test_pick_rounds_half_up(delay, reference, exact, code):
    pick = trim.pick_code(delay, reference_code=reference)
    assert pick.exact == exact
    assert pick.code == code


@pytest.mark.parametrize("delay, exact, code", [
    (20.0, -5.5, 0),
    (80.0, 32.0, 15),
])
def test_pick_clamps(delay, exact, code):
    pick = trim.pick_code(delay)
    assert pick.exact == pytest.approx(exact, abs=1e-12)
    assert (pick.code, pick.clamped) == (code, True)


@pytest.mark.parametrize("delay, code", [(28.8, 0), (52.8, 15)])
def test_pick_ends_are_not_clamped(delay, code):
    pick = trim.pick_code(delay)
    assert (pick.code, pick.clamped) == (code, False)


def test_pick_target_and_reference():
    pick = trim.pick_code(45.0, reference_code=2, target_ns=50.0)
    assert pick.exact == pytest.approx(0.0, abs=1e-12)
    assert pick.code == 0


@pytest.mark.parametrize("delay", [0.0, -40.0, math.nan, math.inf, -math.inf, "45", None])
def test_pick_rejects_delay(delay):
    with pytest.raises(ValueError):
        trim.pick_code(delay)


@pytest.mark.parametrize("target", [0.0, -40.0, math.nan, math.inf])
def test_pick_rejects_target(target):
    with pytest.raises(ValueError):
        trim.pick_code(45.0, target_ns=target)


@pytest.mark.parametrize("reference", [-1, 16, 7.5])
def test_pick_rejects_reference(reference):
    with pytest.raises(ValueError):
        trim.pick_code(45.0, reference_code=reference)


# code_pins

@pytest.mark.parametrize("code, pins", [
    (0, ["0", "0", "0", "0"]),
    (7, ["0", "{vdd}", "{vdd}", "{vdd}"]),
    (8, ["{vdd}", "0", "0", "0"]),
    (10, ["{vdd}", "0", "{vdd}", "0"]),
    (15, ["{vdd}", "{vdd}", "{vdd}", "{vdd}"]),
])
def test_code_pins_trim3_first(code, pins):
    assert trim.code_pins(code) == pins


def test_code_pins_level():
    assert trim.code_pins(1, vdd="1.2") == ["0", "0", "0", "1.2"]


@pytest.mark.parametrize("code", [-1, 16, "7", None])
def test_code_pins_out_of_range(code):
    with pytest.raises(ValueError):
        trim.code_pins(code)
