"""Intervals along the stop path of each traverse, read from simulated waveforms."""

import math

from gantry import measure

COLUMNS = ("time", "in", "out", "ramp", "ref", "cmp", "q")
INTERVALS = ("start", "crossing", "stop", "q", "out")


def _check(columns):
    missing = [name for name in COLUMNS if name not in columns]
    if missing:
        raise ValueError(f"no column {' '.join(missing)}")
    time = columns["time"]
    if len(time) < 3:
        raise ValueError("need three or more samples")
    for name in COLUMNS:
        if len(columns[name]) != len(time):
            raise ValueError(f"column {name} differs in length from time")
        if not all(math.isfinite(value) for value in columns[name]):
            raise ValueError(f"column {name} holds a non-finite sample")
    for index in range(1, len(time)):
        if not time[index] > time[index - 1]:
            raise ValueError(f"time does not rise at sample {index}")


def _at(time, value, moment):
    for index in range(1, len(time)):
        if time[index] >= moment:
            span = time[index] - time[index - 1]
            return value[index - 1] + (value[index] - value[index - 1]) * (moment - time[index - 1]) / span
    raise ValueError(f"{moment:g} s lies beyond the samples")


def _next(edges, after, sense, what, limit):
    for edge in edges:
        if edge.time > after and edge.sense == sense:
            if edge.time > limit:
                break
            return edge.time
    raise ValueError(f"no {what} crossing between {after:.4g} s and {limit:.4g} s")


def traverse(columns, edge, limit, vdd, leave=5e-3, fraction=0.05):
    """Event times of the traverse that input EDGE starts, up to LIMIT, and the overshoot past the tap in V."""
    time, ramp = columns["time"], columns["ramp"]
    sense = edge.sense
    parked = _at(time, ramp, edge.time)

    start = None
    for index in range(1, len(time)):
        if time[index] > edge.time and time[index] <= limit and sense * (ramp[index] - parked) >= leave:
            before = sense * (ramp[index - 1] - parked)
            after = sense * (ramp[index] - parked)
            fraction_of_step = (leave - before) / (after - before) if after > before else 0.0
            start = max(time[index - 1] + fraction_of_step * (time[index] - time[index - 1]), edge.time)
            break
    if start is None:
        raise ValueError(f"the ramp does not leave its level after the input edge at {edge.time:.4g} s")

    difference = [level - tap for level, tap in zip(ramp, columns["ref"])]
    tap = _next(measure.crossings(time, difference, 0.0), start, sense, "tap", limit)
    cmp = _next(measure.crossings(time, columns["cmp"], vdd / 2), edge.time, sense, "cmp", limit)
    q = _next(measure.crossings(time, columns["q"], vdd / 2), cmp, sense, "q", limit)
    out = _next(measure.crossings(time, columns["out"], vdd / 2), q, sense, "OUT", limit)

    first, last = start + 0.25 * (tap - start), start + 0.75 * (tap - start)
    slope = abs(_at(time, ramp, last) - _at(time, ramp, first)) / (last - first)
    stop = None
    for index in range(1, len(time)):
        if time[index] <= cmp or time[index - 1] > limit:
            continue
        if abs(ramp[index] - ramp[index - 1]) / (time[index] - time[index - 1]) < fraction * slope:
            stop = max(time[index - 1], cmp)
            break
    if stop is None:
        raise ValueError(f"the ramp does not stop after the cmp edge at {cmp:.4g} s")

    level = _at(time, columns["ref"], tap)
    peak = max(sense * (value - level) for moment, value in zip(time, ramp) if tap <= moment <= limit)
    return {"in": edge.time, "start": start, "tap": tap, "cmp": cmp, "stop": stop, "q": q, "out": out,
            "overshoot": peak}


def intervals(columns, window_start, window_end, leave=5e-3, fraction=0.05):
    """Mean intervals in s and overshoot in V of the rising and the falling traverses of the window.

    The intervals are IN to ramp start, tap crossing to cmp, cmp to ramp stop, cmp to q and q to OUT.
    """
    _check(columns)
    time = columns["time"]
    vdd = max(columns["in"])
    inputs = measure.crossings(time, columns["in"], vdd / 2)
    chosen = [index for index, edge in enumerate(inputs) if window_start <= edge.time <= window_end]
    sums = {+1: {}, -1: {}}
    counts = {+1: 0, -1: 0}
    for index in chosen:
        edge = inputs[index]
        limit = inputs[index + 1].time if index + 1 < len(inputs) else time[-1]
        events = traverse(columns, edge, limit, vdd, leave, fraction)
        values = {
            "start": events["start"] - events["in"],
            "crossing": events["cmp"] - events["tap"],
            "stop": events["stop"] - events["cmp"],
            "q": events["q"] - events["cmp"],
            "out": events["out"] - events["q"],
            "overshoot": events["overshoot"],
        }
        for name, value in values.items():
            sums[edge.sense][name] = sums[edge.sense].get(name, 0.0) + value
        counts[edge.sense] += 1
    if not counts[+1] or not counts[-1]:
        raise ValueError("need at least one rising and one falling traverse in the window")
    return {direction: {name: total / counts[sense] for name, total in sums[sense].items()}
            for direction, sense in (("rising", +1), ("falling", -1))}


def worst(means):
    """The larger of the rising and the falling value of each interval and of the overshoot."""
    if set(means) != {"rising", "falling"}:
        raise ValueError("need the rising and the falling means")
    names = (*INTERVALS, "overshoot")
    for direction in means.values():
        missing = [name for name in names if name not in direction]
        if missing:
            raise ValueError(f"no {' '.join(missing)}")
    return {name: max(means["rising"][name], means["falling"][name]) for name in names}
