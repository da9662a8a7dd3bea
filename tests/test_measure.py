import math
import pathlib

import pytest

from gantry import measure, spice
from gantry.measure import Edge, Pair

CASES = pathlib.Path(__file__).resolve().parent / "cases"
NS = 1e-9


def edges(*points):
    return [Edge(time * NS, sense) for time, sense in points]


def pairs_of(inputs, outputs, start=0.0, end=1000 * NS):
    return measure.pair_edges(edges(*inputs), edges(*outputs), start, end)


def pair_table(invert=False):
    columns = spice.read_table(CASES / "measure_pair.txt", ["time", "v(in)", "v(out)"])
    time = columns["time"]
    level = max(columns["v(in)"]) / 2
    if invert:
        columns = {name: [1.2 - value for value in values] for name, values in columns.items()}
    inputs = measure.crossings(time, columns["v(in)"], level)
    outputs = measure.crossings(time, columns["v(out)"], level)
    return measure.pair_edges(inputs, outputs, 0.0, time[-1])


# crossings

def test_crossings_interpolate():
    found = measure.crossings([0.0, 1.0, 2.0, 3.0, 4.0], [0.0, 0.3, 1.2, 0.9, 0.0], 0.6)
    assert [edge.sense for edge in found] == [1, -1]
    assert found[0].time == pytest.approx(4 / 3, rel=1e-12)
    assert found[1].time == pytest.approx(3 + 1 / 3, rel=1e-12)


def test_crossings_on_a_sample():
    found = measure.crossings([0.0, 1.0, 2.0, 3.0, 4.0], [0.0, 0.6, 1.2, 0.6, 0.0], 0.6)
    assert [(edge.time, edge.sense) for edge in found] == [(1.0, 1), (3.0, -1)]


def test_crossings_none_below_level():
    assert measure.crossings([0.0, 1.0, 2.0], [0.0, 0.5, 0.1], 0.6) == []


@pytest.mark.parametrize("value", [[0.0, 0.6, 0.0], [1.2, 0.6, 1.2]])
def test_crossings_touching_level_stays_balanced(value):
    found = measure.crossings([0.0, 1.0, 2.0], value, 0.6)
    assert sum(edge.sense for edge in found) == 0


@pytest.mark.parametrize("time, value", [
    ([0.0, 1.0, 2.0], [0.0, 1.2]),
    ([0.0], [0.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.2, 0.0]),
])
def test_crossings_bad_input(time, value):
    with pytest.raises(ValueError):
        measure.crossings(time, value, 0.6)


# whole pair from a table

def test_pair_table_known_delays():
    pairs = pair_table()
    assert len(pairs) == 4
    assert measure.edges_ok(pairs) == 1
    mean, rise_fall, rise, fall = measure.cell_delay(pairs)
    assert rise == pytest.approx(40 * NS, rel=1e-9)
    assert fall == pytest.approx(44 * NS, rel=1e-9)
    assert mean == pytest.approx(42 * NS, rel=1e-9)
    assert rise_fall == pytest.approx(-9.5238, abs=1e-4)


def test_pair_table_inverted_flips_sign():
    pairs = pair_table(invert=True)
    assert measure.edges_ok(pairs) == 1
    mean, rise_fall, rise, fall = measure.cell_delay(pairs)
    assert rise == pytest.approx(44 * NS, rel=1e-9)
    assert fall == pytest.approx(40 * NS, rel=1e-9)
    assert mean == pytest.approx(42 * NS, rel=1e-9)
    assert rise_fall == pytest.approx(9.5238, abs=1e-4)


# pair_edges and edges_ok

GOOD_INPUTS = [(100, 1), (300, -1), (500, 1), (700, -1)]
GOOD_OUTPUTS = [(140, 1), (344, -1), (540, 1), (744, -1)]


def test_pairs_window():
    pairs = pairs_of(GOOD_INPUTS, GOOD_OUTPUTS, start=250 * NS, end=720 * NS)
    assert [pair.edge.time for pair in pairs] == pytest.approx([300 * NS, 500 * NS, 700 * NS])
    assert [len(pair.outputs) for pair in pairs] == [1, 1, 0]
    assert measure.edges_ok(pairs) == 0


def test_pairs_no_input_in_window():
    with pytest.raises(ValueError):
        pairs_of(GOOD_INPUTS, GOOD_OUTPUTS, start=800 * NS, end=900 * NS)


def test_edges_ok_empty():
    with pytest.raises(ValueError):
        measure.edges_ok([])


@pytest.mark.parametrize("outputs", [
    [(140, 1), (540, 1), (744, -1)],
    [(140, 1), (344, -1), (350, 1), (356, -1), (540, 1), (744, -1)],
    [(140, 1), (344, 1), (540, 1), (744, -1)],
], ids=["missing", "doubled", "wrong_sense"])
def test_bad_output_edge(outputs):
    pairs = pairs_of(GOOD_INPUTS, outputs)
    assert measure.edges_ok(pairs) == 0
    with pytest.raises(ValueError):
        measure.delays(pairs)
    with pytest.raises(ValueError):
        measure.cell_delay(pairs)


@pytest.mark.parametrize("outputs", [
    [(344, -1), (540, 1), (744, -1)],
    [(140, 1), (344, -1), (540, 1)],
], ids=["first", "last"])
def test_edges_ok_judges_every_pair(outputs):
    assert measure.edges_ok(pairs_of(GOOD_INPUTS, outputs)) == 0


# delays and cell_delay

def test_delays_by_sense():
    rising, falling = measure.delays(pairs_of(GOOD_INPUTS, GOOD_OUTPUTS))
    assert rising == pytest.approx([40 * NS, 40 * NS])
    assert falling == pytest.approx([44 * NS, 44 * NS])


@pytest.mark.parametrize("outputs", [
    [(140, 1), (344, -1), (542, 1), (746, -1)],
    [(142, 1), (346, -1), (540, 1), (744, -1)],
], ids=["short_first", "long_first"])
def test_cell_delay_means_in_either_order(outputs):
    mean, rise_fall, rise, fall = measure.cell_delay(pairs_of(GOOD_INPUTS, outputs))
    assert rise == pytest.approx(41 * NS, rel=1e-9)
    assert fall == pytest.approx(45 * NS, rel=1e-9)
    assert mean == pytest.approx(43 * NS, rel=1e-9)
    assert rise_fall == pytest.approx(-400 / 43, rel=1e-9)


def test_cell_delay_needs_both_senses():
    pairs = pairs_of([(100, 1), (500, 1)], [(140, 1), (540, 1)])
    assert measure.edges_ok(pairs) == 1
    with pytest.raises(ValueError):
        measure.cell_delay(pairs)


def test_pair_of_hand_made_edges():
    pairs = [Pair(Edge(1e-7, -1), [Edge(1.5e-7, -1)]), Pair(Edge(3e-7, 1), [Edge(3.2e-7, 1)])]
    mean, rise_fall, rise, fall = measure.cell_delay(pairs)
    assert (rise, fall) == pytest.approx((2e-8, 5e-8))
    assert rise_fall == pytest.approx(-100 * 3 / 3.5)


# is_monotonic

CURRENTS = [20e-6, 10e-6, 5e-6, 2e-6, 1e-6, 0.5e-6, 0.2e-6, 0.1e-6]
DELAYS = [2.1e-9, 4.1e-9, 8.1e-9, 20e-9, 40e-9, 80e-9, 200e-9, 400e-9]


def test_monotonic_descending_currents():
    assert measure.is_monotonic(CURRENTS, DELAYS) == 1


def test_monotonic_ascending_currents():
    assert measure.is_monotonic(CURRENTS[::-1], DELAYS[::-1]) == 1


@pytest.mark.parametrize("flip", [False, True], ids=["descending", "ascending"])
def test_monotonic_flat_step(flip):
    delays = list(DELAYS)
    delays[4] = delays[3]
    currents = CURRENTS[::-1] if flip else CURRENTS
    assert measure.is_monotonic(currents, delays[::-1] if flip else delays) == 0


@pytest.mark.parametrize("flip", [False, True], ids=["descending", "ascending"])
def test_monotonic_reversed_step(flip):
    delays = list(DELAYS)
    delays[5], delays[6] = delays[6], delays[5]
    currents = CURRENTS[::-1] if flip else CURRENTS
    assert measure.is_monotonic(currents, delays[::-1] if flip else delays) == 0


@pytest.mark.parametrize("currents, delays", [
    (CURRENTS, DELAYS[:-1]),
    (CURRENTS[:-1], DELAYS),
    ([1e-6], [40e-9]),
    (CURRENTS, DELAYS[:-1] + [math.nan]),
    (CURRENTS[:-1] + [math.inf], DELAYS),
])
def test_monotonic_bad_input(currents, delays):
    with pytest.raises(ValueError):
        measure.is_monotonic(currents, delays)


# mean_over

def test_mean_over_ramp_known_answer():
    time = [0.0, 1.0, 2.0]
    value = [0.0, 2.0, 4.0]
    assert measure.mean_over(time, value, 0.0, 2.0) == pytest.approx(2.0)
    assert measure.mean_over(time, value, 0.5, 1.5) == pytest.approx(2.0)
    assert measure.mean_over(time, value, 1.0, 2.0) == pytest.approx(3.0)


def test_mean_over_keeps_sign_of_a_sourced_current():
    time = [0.0, 1e-9, 2e-9]
    value = [-20e-6, -60e-6, -20e-6]
    assert measure.mean_over(time, value, 0.0, 2e-9) == pytest.approx(-40e-6)


@pytest.mark.parametrize("start, end", [(0.0, 0.0), (1.0, 0.5), (-0.1, 1.0), (0.0, 2.5)])
def test_mean_over_rejects_bad_windows(start, end):
    with pytest.raises(ValueError):
        measure.mean_over([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], start, end)


# settling

def _pairs(delays_ns, missing=()):
    pairs = []
    for index, delay in enumerate(delays_ns):
        sense = 1 if index % 2 == 0 else -1
        edge = measure.Edge(index * 1e-6, sense)
        outputs = [] if index in missing else [measure.Edge(edge.time + delay * 1e-9, sense)]
        pairs.append(measure.Pair(edge, outputs))
    return pairs


def test_settling_known_answer():
    # rising settles at 40, falling at 50; the third edge is the last one out of band
    count, first = measure.settling(_pairs([80, 60, 40.8, 50, 40, 50, 40, 50]))
    assert count == 3
    assert first == pytest.approx(2.0)


def test_settling_each_sense_against_its_own_value():
    # 45 is within 1 % of neither 40 nor 50; read against the other sense it would pass or fail wrongly
    assert measure.settling(_pairs([40, 50, 40, 50.2, 40, 50, 40, 50]))[0] == 0
    assert measure.settling(_pairs([40, 50, 50, 50, 40, 50, 40, 50]))[0] == 3


def test_settling_first_delay_short():
    count, first = measure.settling(_pairs([20, 50, 40, 50, 40, 50, 40, 50]))
    assert (count, first) == (1, pytest.approx(0.5))


def test_settling_lost_edge_not_settled():
    count, first = measure.settling(_pairs([40, 50, 40, 50, 40, 50, 40, 50, 40, 50], missing={0, 2}))
    assert count == 3
    assert first == pytest.approx(1.0)


def test_settling_unsettled_end_fails():
    with pytest.raises(ValueError, match="not settled"):
        measure.settling(_pairs([40, 50, 40, 50, 40, 50, 40, 60]))


def test_settling_too_few_edges_fails():
    with pytest.raises(ValueError, match="well-formed"):
        measure.settling(_pairs([40, 50, 40, 50]))
