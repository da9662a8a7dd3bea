import cmath
import pathlib

import pytest

from benches import edges
from gantry import levels, measure, ramp, spice

CASES = pathlib.Path(__file__).resolve().parent / "cases"
NAMES = ["time", "v(in)", "v(xdut.xcore.ramp)", "v(xdut.xcore.ref)", "v(xdut.xcore.dn)", "v(xdut.xcore.pc)"]
FF = 1e-15


def node_voltage(conductance, capacitance, frequency):
    """AC voltage of a node with 1 A drawn out of it."""
    return -1 / complex(conductance, 2 * cmath.pi * frequency * capacitance)


def traverses_of(case):
    columns = spice.read_table(CASES / case, NAMES)
    time = columns["time"]
    inputs = measure.crossings(time, columns["v(in)"], 0.6)
    runs = ramp.traverses(time, columns["v(xdut.xcore.ramp)"], columns["v(xdut.xcore.ref)"], inputs, 0.0, time[-1])
    return time, columns, runs


def test_node_capacitance_known_answer():
    voltage = node_voltage(40e-6, 48 * FF, 1e9)
    assert levels.node_capacitance(1e9, voltage.real, voltage.imag) == pytest.approx(48 * FF, rel=1e-9)


def test_node_capacitance_at_the_wrong_frequency_is_off_by_its_ratio():
    voltage = node_voltage(40e-6, 48 * FF, 1e9)
    assert levels.node_capacitance(2e9, voltage.real, voltage.imag) == pytest.approx(24 * FF, rel=1e-9)


def test_node_capacitance_with_the_current_pushed_in_raises():
    voltage = -node_voltage(40e-6, 48 * FF, 1e9)
    with pytest.raises(ValueError, match="not capacitive"):
        levels.node_capacitance(1e9, voltage.real, voltage.imag)


def test_node_capacitance_of_a_resistive_node_raises():
    voltage = node_voltage(1e-3, 48 * FF, 1e9)
    with pytest.raises(ValueError, match="not capacitive"):
        levels.node_capacitance(1e9, voltage.real, voltage.imag)


def test_node_capacitance_without_a_voltage_raises():
    with pytest.raises(ValueError):
        levels.node_capacitance(1e9, 0.0, 0.0)
    with pytest.raises(ValueError):
        levels.node_capacitance(0.0, -1.0, 3.0)
    with pytest.raises(ValueError):
        levels.node_capacitance(1e9, float("nan"), 3.0)


def test_traverse_charges_known_answer_and_sense():
    time, columns, runs = traverses_of("charge_good.txt")
    assert [sense for sense, _, _ in runs] == [1, -1]
    dn = levels.traverse_charges(time, columns["v(xdut.xcore.dn)"], runs, 50 * FF)
    pc = levels.traverse_charges(time, columns["v(xdut.xcore.pc)"], runs, 100 * FF)
    assert dn[0] == (1, pytest.approx(0.0, abs=1e-21))
    assert dn[1] == (-1, pytest.approx(-0.15 * FF, rel=1e-6))
    assert pc[0] == (1, pytest.approx(0.8 * FF, rel=1e-6))
    assert pc[1] == (-1, pytest.approx(0.0, abs=1e-21))


def test_traverse_charges_over_the_wrong_window_differ():
    # from the crossing to the next input edge the dump restores pc, so the sign turns over
    time, columns, runs = traverses_of("charge_good.txt")
    (sense, begin, crossing), (_, following, _) = runs
    moved = levels.traverse_charges(time, columns["v(xdut.xcore.pc)"], [(sense, crossing, following)], 100 * FF)
    assert moved[0][1] == pytest.approx(-0.8 * FF, rel=1e-6)


def test_largest_charge_in_either_order():
    assert levels.largest_charge([(1, 0.8 * FF), (-1, -0.15 * FF)]) == pytest.approx(0.8 * FF)
    assert levels.largest_charge([(-1, -0.15 * FF), (1, 0.8 * FF)]) == pytest.approx(0.8 * FF)
    assert levels.largest_charge([(1, 0.1 * FF), (-1, -0.3 * FF)]) == pytest.approx(0.3 * FF)


def test_traverse_charges_need_a_positive_capacitance_and_runs():
    time, columns, runs = traverses_of("charge_good.txt")
    with pytest.raises(ValueError):
        levels.traverse_charges(time, columns["v(xdut.xcore.dn)"], runs, 0.0)
    with pytest.raises(ValueError):
        levels.traverse_charges(time, columns["v(xdut.xcore.dn)"], [], 50 * FF)
    with pytest.raises(ValueError):
        levels.largest_charge([])


def test_traverse_outside_the_samples_raises():
    time, columns, _ = traverses_of("charge_good.txt")
    with pytest.raises(ValueError, match="outside"):
        levels.traverse_charges(time, columns["v(xdut.xcore.dn)"], [(1, 350e-9, 450e-9)], 50 * FF)


def test_table_without_dn_raises():
    with pytest.raises(ValueError, match="no column"):
        traverses_of("charge_missing.txt")


def test_garbled_table_raises():
    with pytest.raises(ValueError, match="not a number"):
        traverses_of("charge_garbled.txt")


def test_admittance_lines_excite_one_node_at_a_time():
    lines = edges.admittance_lines().splitlines()
    runs = [index for index, line in enumerate(lines) if line.startswith("ac ")]
    assert len(runs) == 2
    first = lines[:runs[0]]
    second = lines[runs[0]:runs[1]]
    assert "alter iacdn acmag = 1" in first and "alter iacpc acmag = 0" in first
    assert "alter iacdn acmag = 0" in second and "alter iacpc acmag = 1" in second
    assert lines[0].startswith("iacdn xdut.xcore.dn 0") and lines[1].startswith("iacpc xdut.xcore.pc 0")
