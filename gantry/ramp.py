"""Slopes and stop times of the ramp, read from a simulated waveform."""

import math

from gantry import measure


def _check(time, *columns):
    if len(time) < 3:
        raise ValueError("need three or more samples")
    for column in columns:
        if len(column) != len(time):
            raise ValueError("columns differ in length")
    for value in list(time) + [value for column in columns for value in column]:
        if not math.isfinite(value):
            raise ValueError("non-finite sample")
    for index in range(1, len(time)):
        if not time[index] > time[index - 1]:
            raise ValueError(f"time does not rise at sample {index}")


def _at(time, value, moment):
    for index in range(1, len(time)):
        if time[index] >= moment:
            span = time[index] - time[index - 1]
            return value[index - 1] + (value[index] - value[index - 1]) * (moment - time[index - 1]) / span
    raise ValueError(f"{moment:g} s lies beyond the samples")


def traverses(time, ramp, ref, inputs, start, end):
    """Each ramp run from an input edge to the next crossing of ref, as (sense, begin, crossing)."""
    _check(time, ramp, ref)
    difference = [level - tap for level, tap in zip(ramp, ref)]
    crossings = measure.crossings(time, difference, 0.0)
    runs = []
    for edge in inputs:
        if not start <= edge.time <= end:
            continue
        later = [crossing for crossing in crossings if crossing.time > edge.time]
        if not later:
            raise ValueError(f"no tap crossing after the input edge at {edge.time:.4g} s")
        if later[0].sense != edge.sense:
            raise ValueError(f"the ramp crosses its tap the wrong way after the edge at {edge.time:.4g} s")
        runs.append((edge.sense, edge.time, later[0].time))
    if not runs:
        raise ValueError("no input edge in the window")
    return runs


def slopes(time, ramp, runs, low=0.25, high=0.75):
    """Mean rising and mean falling slope in V/s, each taken between LOW and HIGH of its run.

    A run's slope is its voltage change over that part of its time, so the switching at
    its start and the trip at its end are left out.
    """
    rising, falling = [], []
    for sense, begin, crossing in runs:
        first = begin + low * (crossing - begin)
        last = begin + high * (crossing - begin)
        slope = (_at(time, ramp, last) - _at(time, ramp, first)) / (last - first)
        if slope * sense <= 0:
            raise ValueError(f"the run from {begin:.4g} s moves against its sense")
        (rising if sense > 0 else falling).append(abs(slope))
    if not rising or not falling:
        raise ValueError("need at least one rising and one falling run")
    return sum(rising) / len(rising), sum(falling) / len(falling)


def slope_ratio_pct(rising, falling):
    """Rising slope over falling slope, less one, in %."""
    if not rising > 0 or not falling > 0:
        raise ValueError("slopes must be positive")
    return 100.0 * (rising / falling - 1.0)


def stop_times(time, ramp, runs, fraction=0.1):
    """Time from each tap crossing until the ramp's slope falls below FRACTION of its run's slope.

    Returns the rising and the falling stop times, each the largest of its sense.
    """
    _check(time, ramp)
    rising, falling = [], []
    for sense, begin, crossing in runs:
        reference = abs((_at(time, ramp, crossing) - _at(time, ramp, begin + 0.5 * (crossing - begin)))
                        / (0.5 * (crossing - begin)))
        stopped = None
        for index in range(1, len(time)):
            if time[index] <= crossing:
                continue
            slope = (ramp[index] - ramp[index - 1]) / (time[index] - time[index - 1])
            if abs(slope) < fraction * reference:
                stopped = time[index - 1]
                break
        if stopped is None:
            raise ValueError(f"the ramp does not stop after the crossing at {crossing:.4g} s")
        (rising if sense > 0 else falling).append(max(stopped - crossing, 0.0))
    if not rising or not falling:
        raise ValueError("need at least one rising and one falling run")
    return max(rising), max(falling)
