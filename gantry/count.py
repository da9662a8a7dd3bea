"""Counting input and output edges over holds and divided clocks."""

import bisect
import math
import os
import pathlib
import sys

from gantry import measure, spice


def value_at(time, value, moment):
    """VALUE linearly interpolated at MOMENT, which must lie within the samples."""
    if len(time) != len(value) or len(time) < 2:
        raise ValueError("time and value must be equal and at least two samples long")
    if not time[0] <= moment <= time[-1]:
        raise ValueError(f"{moment:.6g} s lies outside the samples")
    index = bisect.bisect_right(time, moment)
    if index >= len(time):
        return value[-1]
    before = index - 1
    span = time[index] - time[before]
    if span <= 0:
        return value[index]
    return value[before] + (value[index] - value[before]) * (moment - time[before]) / span


def holds(inputs, shortest):
    """Each pair of consecutive input edges at least SHORTEST apart, as (start, end)."""
    return [(edge, following) for edge, following in zip(inputs, inputs[1:])
            if following.time - edge.time >= shortest]


def prompt(pairs, limit):
    """1 when every output edge of every pair comes at most LIMIT after its input edge, else 0."""
    if not pairs:
        raise ValueError("no edges to judge")
    return int(all(output.time - pair.edge.time <= limit for pair in pairs for output in pair.outputs))


def clock_start(inputs, longest):
    """Index of the first input edge from which no level is longer than LONGEST."""
    if len(inputs) < 2:
        raise ValueError("need two or more input edges")
    index = len(inputs) - 1
    while index > 0 and inputs[index].time - inputs[index - 1].time <= longest:
        index -= 1
    if index == len(inputs) - 1:
        raise ValueError(f"no input level of {longest:.4g} s or less at the end")
    return index


def level_counts(inputs, outputs):
    """For each output edge after the first, the input edges of its sense since the output edge before it."""
    counts = []
    for previous, edge in zip(outputs, outputs[1:]):
        counts.append(sum(1 for item in inputs
                          if previous.time < item.time < edge.time and item.sense == edge.sense))
    return counts


def in_own_level(inputs, outputs):
    """1 when every output edge falls in an input level of its own sense, else 0."""
    if not outputs:
        raise ValueError("no output edges")
    times = [edge.time for edge in inputs]
    for edge in outputs:
        index = bisect.bisect_left(times, edge.time)
        if index == 0 or inputs[index - 1].sense != edge.sense:
            return 0
    return 1


def input_periods(inputs, outputs):
    """Input periods in each output period, counted between output edges of the same sense."""
    periods = []
    for sense in (1, -1):
        own = [edge for edge in outputs if edge.sense == sense]
        for previous, edge in zip(own, own[1:]):
            periods.append(sum(1 for item in inputs
                               if previous.time < item.time <= edge.time and item.sense == sense))
    return periods


def ramp_phases(time, ramp, inputs, outputs, trips):
    """Swing and gain per full level of the ramp, for every phase between two output edges.

    A phase moves the ramp in the sense of the output edge that ends it.  The swing
    runs from the ramp at the phase's first input edge of that sense (its park point)
    to the ramp at the last comparator trip of that sense before the output edge.
    The gain of a full level is the change of the ramp between consecutive input
    edges of that sense, so it holds the switching kicks at both ends of the level.
    Both come back signed in the phase's sense, keyed by that sense.
    """
    phases = {1: ([], []), -1: ([], [])}
    for previous, edge in zip(outputs, outputs[1:]):
        sense = edge.sense
        moving = [item for item in inputs if previous.time < item.time < edge.time and item.sense == sense]
        if not moving:
            raise ValueError(f"no input edge moves the ramp before the output edge at {edge.time:.6g} s")
        tripped = [item for item in trips if previous.time < item.time <= edge.time and item.sense == sense]
        if not tripped:
            raise ValueError(f"no comparator trip before the output edge at {edge.time:.6g} s")
        levels = [value_at(time, ramp, item.time) for item in moving]
        swings, gains = phases[sense]
        swings.append(sense * (value_at(time, ramp, tripped[-1].time) - levels[0]))
        gains.extend(sense * (later - earlier) for earlier, later in zip(levels, levels[1:]))
    return phases


def levels_needed(swing, gain):
    """Whole levels of GAIN that the ramp needs to cover SWING."""
    if not (math.isfinite(swing) and math.isfinite(gain)) or gain <= 0 or swing <= 0:
        raise ValueError(f"swing {swing!r} and gain {gain!r} must be positive")
    return math.ceil(swing / gain)


def report(name, evaluate):
    """Run a post script's EVALUATE on NAME.txt in the run folder and print its figures."""
    table = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")) / f"{name}.txt"
    try:
        figures = evaluate(table)
    except ValueError as error:
        sys.exit(f"{name}: {error}")
    for key, value in figures.items():
        print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}")


def followed_edges(table, output, settled):
    """Edges of IN and of OUTPUT in TABLE, the pairs after SETTLED, the edge count's figures and the end time."""
    columns = spice.read_table(table, ["time", "v(in)", output])
    time = columns["time"]
    level = max(columns["v(in)"]) / 2
    inputs = measure.crossings(time, columns["v(in)"], level)
    outputs = measure.crossings(time, columns[output], level)
    pairs = measure.pair_edges(inputs, outputs, settled, time[-1])
    if len(pairs) < 4:
        raise ValueError(f"{table}: only {len(pairs)} input edges after {settled:g} s")
    figures = {"edges_ok": measure.edges_ok(pairs), "input_edges": len(pairs)}
    return inputs, outputs, pairs, figures, time[-1]
