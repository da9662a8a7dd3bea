import pytest

from gantry import stop_path

NS = 1e-9
VDD, LOW, HIGH = 1.2, 0.3, 0.6
EDGE = 0.02 * NS
RISING = {"start": 0.10 * NS, "crossing": 0.40 * NS, "stop": 0.25 * NS, "q": 0.15 * NS, "out": 0.12 * NS,
          "slope": 0.3 / NS}
FALLING = {"start": 0.20 * NS, "crossing": 0.30 * NS, "stop": 0.35 * NS, "q": 0.22 * NS, "out": 0.08 * NS,
           "slope": 0.25 / NS}


def level(points, moment):
    for (left, first), (right, second) in zip(points, points[1:]):
        if left <= moment <= right:
            return first if right == left else first + (second - first) * (moment - left) / (right - left)
    return points[-1][1] if moment > points[-1][0] else points[0][1]


def digital(edges, stop):
    """Rail-to-rail levels that cross half the supply at each (time, sense) of EDGES."""
    points = [(0.0, 0.0 if edges[0][1] > 0 else VDD)]
    for moment, sense in edges:
        low, high = (0.0, VDD) if sense > 0 else (VDD, 0.0)
        points += [(moment - EDGE / 2, low), (moment + EDGE / 2, high)]
    return points + [(stop, points[-1][1])]


def waveforms(rising=RISING, falling=FALLING, *, period=16 * NS, cycles=3, step=0.002 * NS):
    stop = cycles * period
    ramp_points = [(0.0, LOW - 0.1)]
    parked = LOW - 0.1
    inputs, cmps, qs, outs = [], [], [], []
    for cycle in range(cycles):
        for sense, values, offset in ((1, rising, 0.125), (-1, falling, 0.625)):
            begin = cycle * period + offset * period
            tap = HIGH if sense > 0 else LOW
            start = begin + values["start"]
            crossing = start + abs(tap - parked) / values["slope"]
            compare = crossing + values["crossing"]
            halt = compare + values["stop"]
            parked = tap + sense * values["slope"] * (halt - crossing)
            ramp_points += [(start, ramp_points[-1][1]), (halt, parked)]
            inputs.append((begin, sense))
            cmps.append((compare, sense))
            qs.append((compare + values["q"], sense))
            outs.append((compare + values["q"] + values["out"], sense))
    ramp_points.append((stop, parked))
    series = {name: digital(edges, stop) for name, edges in
              (("in", inputs), ("cmp", cmps), ("q", qs), ("out", outs))}
    columns = {name: [] for name in stop_path.COLUMNS}
    moment = 0.0
    while moment <= stop:
        columns["time"].append(moment)
        columns["ramp"].append(level(ramp_points, moment))
        for name, points in series.items():
            columns[name].append(level(points, moment))
        columns["ref"].append(LOW + (HIGH - LOW) * (1 - columns["q"][-1] / VDD))
        moment += step
    return columns


def expected(values):
    result = dict(values)
    result["start"] = values["start"] + 5e-3 / values["slope"]
    result["overshoot"] = values["slope"] * (values["crossing"] + values["stop"])
    return result


@pytest.fixture(scope="module")
def known():
    return stop_path.intervals(waveforms(), 0.0, 48 * NS)


@pytest.mark.parametrize("direction, values", [("rising", RISING), ("falling", FALLING)])
def test_known_intervals_each_direction(known, direction, values):
    want = expected(values)
    for name in stop_path.INTERVALS:
        assert known[direction][name] == pytest.approx(want[name], abs=0.005 * NS), name
    assert known[direction]["overshoot"] == pytest.approx(want["overshoot"], abs=2e-3)


def test_worst_takes_the_later_direction_of_each(known):
    worst = stop_path.worst(known)
    assert worst["start"] == pytest.approx(0.2 * NS + 5e-3 / FALLING["slope"], abs=0.005 * NS)
    assert worst["crossing"] == pytest.approx(0.40 * NS, abs=0.005 * NS)
    assert worst["stop"] == pytest.approx(0.35 * NS, abs=0.005 * NS)
    assert worst["q"] == pytest.approx(0.22 * NS, abs=0.005 * NS)
    assert worst["out"] == pytest.approx(0.12 * NS, abs=0.005 * NS)
    assert worst["overshoot"] == pytest.approx(0.195, abs=2e-3)


def test_swapped_directions_swap_the_means_and_keep_the_worst(known):
    swapped = stop_path.intervals(waveforms(FALLING, RISING), 0.0, 48 * NS)
    for name in (*stop_path.INTERVALS, "overshoot"):
        assert swapped["rising"][name] == pytest.approx(known["falling"][name], abs=0.005 * NS)
        assert swapped["falling"][name] == pytest.approx(known["rising"][name], abs=0.005 * NS)
    assert stop_path.worst(swapped) == pytest.approx(stop_path.worst(known), abs=0.005 * NS)


def test_worst_in_both_orders():
    names = (*stop_path.INTERVALS, "overshoot")
    first = {name: 1.0 for name in names}
    second = {name: 2.0 for name in names}
    assert stop_path.worst({"rising": first, "falling": second}) == {name: 2.0 for name in names}
    assert stop_path.worst({"rising": second, "falling": first}) == {name: 2.0 for name in names}


def test_missing_column_fails():
    columns = waveforms(cycles=1)
    del columns["cmp"]
    with pytest.raises(ValueError, match="no column cmp"):
        stop_path.intervals(columns, 0.0, 16 * NS)


def test_cmp_without_crossing_fails():
    columns = waveforms(cycles=1)
    columns["cmp"] = [0.0] * len(columns["time"])
    with pytest.raises(ValueError, match="no cmp crossing"):
        stop_path.intervals(columns, 0.0, 16 * NS)


def test_ramp_that_never_stops_fails():
    columns = waveforms(cycles=1)
    columns["ramp"] = [LOW + 0.3 / NS * moment for moment in columns["time"]]
    with pytest.raises(ValueError):
        stop_path.intervals(columns, 0.0, 16 * NS)


def test_garbled_samples_fail():
    columns = waveforms(cycles=1)
    columns["q"][100] = float("nan")
    with pytest.raises(ValueError, match="non-finite"):
        stop_path.intervals(columns, 0.0, 16 * NS)
    columns = waveforms(cycles=1)
    columns["out"] = columns["out"][:-1]
    with pytest.raises(ValueError, match="length"):
        stop_path.intervals(columns, 0.0, 16 * NS)
    with pytest.raises(ValueError):
        stop_path.worst({"rising": {"start": 1.0}, "falling": {"start": 2.0}})
