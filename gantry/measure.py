"""Edges and delays read from simulated waveforms."""

import math
from dataclasses import dataclass


@dataclass
class Edge:
    time: float
    sense: int  # +1 rising, -1 falling


@dataclass
class Pair:
    edge: Edge
    outputs: list


def crossings(time, value, level):
    """Every crossing of LEVEL, linearly interpolated, with its sense."""
    if len(time) != len(value) or len(time) < 2:
        raise ValueError("time and value must be equal and at least two samples long")
    edges = []
    for index in range(1, len(time)):
        before, after = value[index - 1], value[index]
        if time[index] < time[index - 1]:
            raise ValueError(f"time runs backwards at sample {index}")
        if before < level <= after:
            sense = 1
        elif before >= level > after:
            sense = -1
        else:
            continue
        fraction = (level - before) / (after - before)
        edges.append(Edge(time[index - 1] + fraction * (time[index] - time[index - 1]), sense))
    return edges


def pair_edges(inputs, outputs, start, end):
    """Give each input edge after START the output edges up to the next input edge (or END)."""
    chosen = [edge for edge in inputs if start <= edge.time <= end]
    if not chosen:
        raise ValueError("no input edge in the window")
    pairs = []
    for index, edge in enumerate(chosen):
        limit = chosen[index + 1].time if index + 1 < len(chosen) else end
        pairs.append(Pair(edge, [out for out in outputs if edge.time < out.time <= limit]))
    return pairs


def edges_ok(pairs):
    """1 when every input edge has exactly one output edge of its own sense, else 0."""
    if not pairs:
        raise ValueError("no edges to judge")
    for pair in pairs:
        if len(pair.outputs) != 1 or pair.outputs[0].sense != pair.edge.sense:
            return 0
    return 1


def delays(pairs):
    """Rising and falling delays of well-formed pairs; a malformed pair is an error."""
    rising, falling = [], []
    for pair in pairs:
        if len(pair.outputs) != 1 or pair.outputs[0].sense != pair.edge.sense:
            raise ValueError(f"input edge at {pair.edge.time:.4g} s has no single output edge")
        delay = pair.outputs[0].time - pair.edge.time
        (rising if pair.edge.sense > 0 else falling).append(delay)
    return rising, falling


def settling(pairs, band=0.01, tail=2):
    """Input edges before every delay stays within BAND of its own sense's steady value, and the
    first delay over that value; the steady value is the mean of each sense's last TAIL delays.

    An input edge without exactly one output edge of its sense counts as not settled.
    """
    senses = {1: [], -1: []}
    for pair in pairs:
        if len(pair.outputs) == 1 and pair.outputs[0].sense == pair.edge.sense:
            senses[pair.edge.sense].append(pair.outputs[0].time - pair.edge.time)
    if any(len(values) < tail + 1 for values in senses.values()):
        raise ValueError(f"need more than {tail} well-formed delays of each sense")
    steady = {sense: sum(values[-tail:]) / tail for sense, values in senses.items()}
    if not pairs[-1].outputs or abs(pairs[-1].outputs[0].time - pairs[-1].edge.time - steady[pairs[-1].edge.sense]) \
            > band * steady[pairs[-1].edge.sense]:
        raise ValueError("the last delay is not settled")
    settled = len(pairs)
    for index in range(len(pairs) - 1, -1, -1):
        pair = pairs[index]
        good = len(pair.outputs) == 1 and pair.outputs[0].sense == pair.edge.sense
        if not good or abs(pair.outputs[0].time - pair.edge.time - steady[pair.edge.sense]) > band * steady[pair.edge.sense]:
            break
        settled = index
    first = next(pair for pair in pairs if len(pair.outputs) == 1 and pair.outputs[0].sense == pair.edge.sense)
    return settled, (first.outputs[0].time - first.edge.time) / steady[first.edge.sense]


def cell_delay(pairs):
    """Mean of the mean rising and mean falling delay, and their difference over that mean in %."""
    rising, falling = delays(pairs)
    if not rising or not falling:
        raise ValueError("need at least one rising and one falling edge")
    rise = sum(rising) / len(rising)
    fall = sum(falling) / len(falling)
    mean = (rise + fall) / 2
    return mean, 100.0 * (rise - fall) / mean, rise, fall


def is_monotonic(currents, delays_s):
    """1 when the delay rises at every step as the current falls, else 0."""
    if len(currents) != len(delays_s) or len(currents) < 2:
        raise ValueError("need matching current and delay lists of two or more points")
    if any(not math.isfinite(value) for value in list(currents) + list(delays_s)):
        raise ValueError("non-finite point")
    order = sorted(range(len(currents)), key=lambda index: currents[index], reverse=True)
    ordered = [delays_s[index] for index in order]
    return int(all(later > earlier for earlier, later in zip(ordered, ordered[1:])))


def mean_over(time, value, start, end):
    """Time average of VALUE from START to END by the trapezoid rule."""
    if not end > start:
        raise ValueError("the window must have a positive length")
    if len(time) != len(value) or len(time) < 2 or time[0] > start or time[-1] < end:
        raise ValueError("the samples do not cover the window")
    total = 0.0
    for index in range(1, len(time)):
        left, right = max(time[index - 1], start), min(time[index], end)
        if right <= left:
            continue
        span = time[index] - time[index - 1]

        def at(moment):
            return value[index - 1] + (value[index] - value[index - 1]) * (moment - time[index - 1]) / span

        total += (at(left) + at(right)) / 2 * (right - left)
    return total / (end - start)
