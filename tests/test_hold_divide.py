import pathlib

import pytest

from benches import divide_post, hold_post
from gantry import count, measure, spice
from gantry.measure import Edge, Pair

CASES = pathlib.Path(__file__).resolve().parent / "cases"


# hold tables, typed out by tests/cases/hold_tables.py

def test_hold_known_answer():
    figures = hold_post.evaluate(CASES / "hold_good.txt")
    assert figures["edges_ok"] == 1
    assert figures["input_edges"] == 10
    assert figures["delay_ns"] == pytest.approx(42.5, abs=0.01)
    assert figures["first_delay_after_high_ns"] == pytest.approx(37.0, abs=0.01)
    assert figures["first_delay_after_low_ns"] == pytest.approx(48.0, abs=0.01)
    assert figures["ramp_end_high_hold_mv"] == pytest.approx(540.0, abs=0.01)
    assert figures["ramp_end_low_hold_mv"] == pytest.approx(255.0, abs=0.01)
    assert figures["ramp_drift_high_hold_mv"] == pytest.approx(6.0, abs=0.01)
    assert figures["ramp_drift_low_hold_mv"] == pytest.approx(9.0, abs=0.01)


@pytest.mark.parametrize("name", ["hold_missing", "hold_extra_high", "hold_extra_low",
                                  "hold_late_high", "hold_late_low", "hold_swapped"])
def test_hold_faults_fail(name):
    figures = hold_post.evaluate(CASES / f"{name}.txt")
    assert figures["edges_ok"] == 0
    assert "first_delay_after_high_ns" not in figures


@pytest.mark.parametrize("name", ["hold_garbled", "hold_no_holds", "hold_no_ramp", "hold_absent"])
def test_hold_bad_table_raises(name):
    with pytest.raises(ValueError):
        hold_post.evaluate(CASES / f"{name}.txt")


def test_hold_main_fails_without_table(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stopped:
        hold_post.main()
    assert stopped.value.code not in (0, None)


# divide tables, typed out by tests/cases/divide_tables.py

@pytest.mark.parametrize("name, levels, slope, swing", [("divide_two", 2, 2.4, 204.8),
                                                         ("divide_three", 3, 1.6, 203.2)])
def test_divide_known_answer(name, levels, slope, swing):
    figures = divide_post.evaluate(CASES / f"{name}.txt")
    assert figures["division_ok"] == 1
    assert figures["N_measured"] == levels
    assert figures["N_expected"] == levels
    assert figures["division"] == 2 * levels - 1
    assert figures["division_expected"] == 2 * levels - 1
    assert figures["slope_mv_per_ns"] == pytest.approx(slope, rel=1e-3)
    assert figures["swing_mv"] == pytest.approx(swing, abs=0.05)


@pytest.mark.parametrize("name", ["divide_swapped", "divide_extra", "divide_missing", "divide_stall"])
def test_divide_faults_fail(name):
    assert divide_post.evaluate(CASES / f"{name}.txt")["division_ok"] == 0


def test_divide_stall_counts_edges():
    assert divide_post.evaluate(CASES / "divide_stall.txt")["out_edges"] == 3


@pytest.mark.parametrize("name", ["divide_short", "divide_garbled", "divide_absent"])
def test_divide_bad_table_raises(name):
    with pytest.raises(ValueError):
        divide_post.evaluate(CASES / f"{name}.txt")


def test_divide_main_fails_without_table(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stopped:
        divide_post.main()
    assert stopped.value.code not in (0, None)


@pytest.mark.parametrize("counts, periods, expected", [
    ([2, 2, 2], [3, 3], [2, 2, 2]),
])
def test_verdict_passes(counts, periods, expected):
    assert divide_post.verdict(counts, periods, 1, expected) == 1


@pytest.mark.parametrize("counts, periods, own, expected", [
    ([3, 2, 2], [3, 3], 1, [2, 2, 2]),
    ([2, 2, 3], [3, 3], 1, [2, 2, 2]),
    ([2, 2, 2], [5, 3], 1, [2, 2, 2]),
    ([2, 2, 2], [3, 5], 1, [2, 2, 2]),
    ([2, 2, 2], [3, 3], 1, [3, 2, 2]),
    ([2, 2, 2], [3, 3], 1, [2, 2, 3]),
    ([2, 2, 2], [4, 4], 1, [2, 2, 2]),
    ([2, 2, 2], [3, 3], 0, [2, 2, 2]),
    ([1, 1, 1], [1, 1], 1, [1, 1, 1]),
])
def test_verdict_fails(counts, periods, own, expected):
    assert divide_post.verdict(counts, periods, own, expected) == 0


def test_verdict_needs_counts():
    with pytest.raises(ValueError):
        divide_post.verdict([], [3], 1, [2])


# counting helpers

def edges(*items):
    return [Edge(time, sense) for time, sense in items]


def test_value_at_interpolates():
    assert count.value_at([0.0, 1.0, 3.0], [0.0, 2.0, 0.0], 2.0) == pytest.approx(1.0)
    assert count.value_at([0.0, 1.0, 3.0], [0.0, 2.0, 0.0], 3.0) == pytest.approx(0.0)
    with pytest.raises(ValueError):
        count.value_at([0.0, 1.0], [0.0, 2.0], 1.5)


def test_holds_and_clock_start():
    inputs = edges((0.0, 1), (10.0, -1), (11.0, 1), (20.0, -1), (20.5, 1), (21.0, -1))
    assert [(start.time, end.time) for start, end in count.holds(inputs, 5.0)] == [(0.0, 10.0), (11.0, 20.0)]
    assert count.clock_start(inputs, 0.5) == 3
    with pytest.raises(ValueError):
        count.clock_start(edges((0.0, 1), (10.0, -1)), 0.5)


@pytest.mark.parametrize("late", [0, 2])
def test_prompt_finds_a_late_edge_first_or_last(late):
    pairs = [Pair(Edge(index * 100.0, 1 - 2 * (index % 2)), [Edge(index * 100.0 + 40.0, 1 - 2 * (index % 2))])
             for index in range(3)]
    pairs[late].outputs[0].time += 30.0
    assert count.prompt(pairs, 60.0) == 0
    assert count.prompt(pairs, 80.0) == 1


def test_level_counts_unequal_in_both_orders():
    inputs = edges(*[(float(index), 1 - 2 * (index % 2)) for index in range(20)])
    early = edges((2.5, 1), (7.5, -1), (10.5, 1), (13.5, -1), (16.5, 1))
    assert count.level_counts(inputs, early) == [3, 2, 2, 2]
    late = edges((2.5, 1), (5.5, -1), (8.5, 1), (11.5, -1), (16.5, 1))
    assert count.level_counts(inputs, late) == [2, 2, 2, 3]
    assert count.in_own_level(inputs, early) == 1
    assert count.in_own_level(inputs, late) == 1
    assert count.in_own_level(inputs, edges((3.5, 1))) == 0


def test_input_periods():
    inputs = edges(*[(float(index), 1 - 2 * (index % 2)) for index in range(20)])
    outputs = edges((2.5, 1), (5.5, -1), (8.5, 1), (11.5, -1), (14.5, 1))
    assert sorted(count.input_periods(inputs, outputs)) == [3, 3, 3]


def test_levels_needed():
    assert count.levels_needed(0.2048, 0.12) == 2
    assert count.levels_needed(0.2032, 0.08) == 3
    assert count.levels_needed(0.05, 0.12) == 1
    for swing, gain in ((0.2, 0.0), (0.2, -0.1), (-0.2, 0.1), (float("nan"), 0.1)):
        with pytest.raises(ValueError):
            count.levels_needed(swing, gain)


def test_ramp_phases_need_trips():
    columns = spice.read_table(CASES / "divide_two.txt")
    time = columns["time"]
    inputs = measure.crossings(time, columns["v(in)"], 0.6)
    outputs = measure.crossings(time, columns["v(out)"], 0.6)
    with pytest.raises(ValueError):
        count.ramp_phases(time, columns["v(xdut.xcore.ramp)"], inputs, outputs, [])
