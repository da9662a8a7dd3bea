import pytest

from benches import walk
from gantry.measure import Edge, Pair

NS = 1e-9


def alternating(delays, level=120.0):
    # input edges every LEVEL ns, rising first, each followed by one output edge of its sense
    pairs = []
    for index, delay in enumerate(delays):
        sense = 1 if index % 2 == 0 else -1
        start = index * level * NS
        pairs.append(Pair(Edge(start, sense), [Edge(start + delay * NS, sense)]))
    return pairs


# edge times

def test_edge_times_opening_then_levels():
    times = walk.edge_times(3.0, 40 * NS, length=2000 * NS, start=10 * NS)
    assert times[:4] == pytest.approx([10 * NS, 290 * NS, 570 * NS, 850 * NS])
    steps = [later - earlier for earlier, later in zip(times[3:], times[4:])]
    assert steps == pytest.approx([120 * NS] * len(steps))
    assert times[-1] + 120 * NS >= 2000 * NS > times[-1]


def test_edge_times_short_levels():
    times = walk.edge_times(1.5, 40 * NS, length=1200 * NS, start=10 * NS)
    assert times[4] - times[3] == pytest.approx(60 * NS)
    assert len(times) == 4 + 5


def test_source_rises_first_and_alternates():
    text = walk.source([10 * NS, 290 * NS, 570 * NS], vdd="1.2", edge=1 * NS)
    assert text.startswith("pwl(0 0 ")
    points = text[4:-1].split()
    values = points[1::2]
    assert values == ["0", "0", "1.2", "1.2", "0", "0", "1.2"]
    assert float(points[4]) == pytest.approx(11 * NS)


# tail delays

def test_tail_delays_known_answer():
    delays = [50.0, 60.0] * 10 + [40.0, 38.0] * 20
    rise, fall = walk.tail_delays(alternating(delays))
    assert rise == pytest.approx(40 * NS)
    assert fall == pytest.approx(38 * NS)


def test_tail_delays_keeps_the_senses_apart():
    delays = [38.0, 40.0] * 20
    rise, fall = walk.tail_delays(alternating(delays))
    assert (rise, fall) == pytest.approx((38 * NS, 40 * NS))


def test_tail_delays_reads_only_the_tail():
    delays = [30.0, 30.0] * 5 + [41.0, 41.0] * 20
    rise, fall = walk.tail_delays(alternating(delays))
    assert rise == pytest.approx(41 * NS) and fall == pytest.approx(41 * NS)


def test_tail_delays_too_few_edges_fail():
    with pytest.raises(ValueError):
        walk.tail_delays(alternating([40.0] * 39))


def test_tail_delays_lost_edge_fails():
    pairs = alternating([40.0] * 50)
    pairs[-3] = Pair(pairs[-3].edge, [])
    with pytest.raises(ValueError):
        walk.tail_delays(pairs)


def test_tail_delays_wrong_sense_fails():
    pairs = alternating([40.0] * 50)
    edge = pairs[-2].outputs[0]
    pairs[-2] = Pair(pairs[-2].edge, [Edge(edge.time, -edge.sense)])
    with pytest.raises(ValueError):
        walk.tail_delays(pairs)
