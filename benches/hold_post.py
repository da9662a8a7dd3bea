"""Edges of the hold benches: one output edge of the same sense for every input edge, none during the holds."""

import sys

from gantry import count, measure, spice

RAMP = "v(xdut.xcore.ramp)"
SETTLING_EDGES = 2
SHORTEST_HOLD = 100e-6

# the held ramp's slope is taken over this span, from one level after the hold's first output edge
LEAK_SPAN = 1e-6

# a normal traverse's slope is taken between these shares of its swing
LOWER_SHARE = 0.3
UPPER_SHARE = 0.7
SMALLEST_SWING = 0.05


def sequence(table, columns):
    """Input and output edges, the high and the low hold, and the normal edges before them."""
    time = columns["time"]
    level = max(columns["v(in)"]) / 2
    inputs = measure.crossings(time, columns["v(in)"], level)
    outputs = measure.crossings(time, columns["v(out)"], level)

    # the two holds, high first
    found = count.holds(inputs, SHORTEST_HOLD)
    if len(found) != 2:
        raise ValueError(f"{table}: {len(found)} holds of {SHORTEST_HOLD:g} s or more, expected 2")
    (high_start, high_end), (low_start, low_end) = found
    if high_start.sense != 1 or low_start.sense != -1 or high_end is not low_start:
        raise ValueError(f"{table}: the holds are not a high hold followed at once by a low hold")
    before = [edge for edge in inputs[SETTLING_EDGES:] if edge.time < high_start.time]
    after = [edge for edge in inputs if edge.time > low_end.time]
    if len(before) < 2 or not after:
        raise ValueError(f"{table}: too few normal cycles around the holds")
    return inputs, outputs, (high_start, high_end, low_end), before


def input_levels(inputs):
    """Lengths of the input levels outside the holds."""
    levels = [following.time - edge.time for edge, following in zip(inputs, inputs[1:])
              if following.time - edge.time < SHORTEST_HOLD]
    if not levels:
        raise ValueError("no input level outside the holds")
    return levels


def evaluate(table):
    columns = spice.read_table(table, ["time", "v(in)", "v(out)", RAMP])
    time = columns["time"]
    inputs, outputs, (high_start, high_end, low_end), _ = sequence(table, columns)

    # an output edge later than the longest level outside the holds after its input
    # edge is taken as an edge made during a hold; a bench that expects a long first
    # delay after a hold gives that edge a longer level of its own
    levels = input_levels(inputs)
    latest = max(levels)
    park = min(levels)

    # pairing from the third input edge
    pairs = measure.pair_edges(inputs, outputs, inputs[SETTLING_EDGES].time, time[-1])
    ok = measure.edges_ok(pairs) and count.prompt(pairs, latest)
    figures = {"edges_ok": int(ok), "input_edges": len(pairs)}

    if ok:
        # normal delays only after normal levels, since settling levels can be longer
        after_normal = [following for edge, following in zip(inputs, inputs[1:])
                        if following.time - edge.time < 1.5 * park and following.time < high_start.time]
        normal = [pair for pair in pairs if any(pair.edge is edge for edge in after_normal)]
        delay = measure.cell_delay(normal)[0]
        figures["delay_ns"] = delay * 1e9
        for name, end in (("high", high_end), ("low", low_end)):
            pair = next(pair for pair in pairs if pair.edge is end)
            first = pair.outputs[0].time - end.time
            figures[f"first_delay_after_{name}_ns"] = first * 1e9
            figures[f"first_delay_after_{name}_ratio"] = first / delay

        # OUT follows at once when the ramp has left the low hold past the tap, and the
        # next edge then starts from where the ramp was held
        index = next(index for index, pair in enumerate(pairs) if pair.edge is low_end)
        second = pairs[index + 1].outputs[0].time - pairs[index + 1].edge.time
        figures["second_delay_after_low_ns"] = second * 1e9
        figures["second_delay_after_low_ratio"] = second / delay

    # ramp drift over each hold, from its park point to the end
    for name, start, end in (("high", high_start, high_end), ("low", high_end, low_end)):
        held = count.value_at(time, columns[RAMP], start.time + park)
        final = count.value_at(time, columns[RAMP], end.time)
        figures[f"ramp_end_{name}_hold_mv"] = final * 1e3
        figures[f"ramp_drift_{name}_hold_mv"] = (final - held) * 1e3
    return figures


def drift_rate(time, value, start, end):
    """Mean slope of VALUE from START to END, per second."""
    if not end > start:
        raise ValueError("the span must have a positive length")
    return (count.value_at(time, value, end) - count.value_at(time, value, start)) / (end - start)


def traverse_slope(time, ramp, edge, following):
    """Slope of the ramp's traverse after input EDGE, before input edge FOLLOWING.

    The traverse runs from the ramp at EDGE to its extreme in EDGE's sense before
    FOLLOWING, and its slope is taken between the crossings of LOWER_SHARE and
    UPPER_SHARE of that swing, which leaves out the kicks at both ends.
    """
    inside = [index for index, moment in enumerate(time) if edge.time <= moment <= following.time]
    if len(inside) < 2:
        raise ValueError(f"no samples after the input edge at {edge.time:.6g} s")
    first = count.value_at(time, ramp, edge.time)
    extreme = (max if edge.sense > 0 else min)(ramp[index] for index in inside)
    if edge.sense * (extreme - first) < SMALLEST_SWING:
        raise ValueError(f"no traverse after the input edge at {edge.time:.6g} s")
    times = [time[index] for index in inside]
    values = [ramp[index] for index in inside]
    ends = []
    for share in (LOWER_SHARE, UPPER_SHARE):
        level = first + share * (extreme - first)
        later = [item for item in measure.crossings(times, values, level)
                 if item.sense == edge.sense and (not ends or item.time > ends[-1][0])]
        if not later:
            raise ValueError(f"the traverse after the input edge at {edge.time:.6g} s does not cross {level:.4g} V")
        ends.append((later[0].time, level))
    (early, low), (late, high) = ends
    return (high - low) / (late - early)


def ramp_slopes(time, ramp, edges, following):
    """Mean rising and mean falling traverse slope, one traverse for each of EDGES."""
    rising, falling = [], []
    for edge, after in zip(edges, following):
        (rising if edge.sense > 0 else falling).append(traverse_slope(time, ramp, edge, after))
    if not rising or not falling:
        raise ValueError("need at least one rising and one falling traverse")
    return sum(rising) / len(rising), sum(falling) / len(falling)


def parked(edge, following, outputs):
    """The first output edge after input EDGE and before FOLLOWING, else EDGE itself.

    A traverse that starts from a rail can outlast a level, so the ramp is taken
    as parked from the output edge that ends it.
    """
    later = [item.time for item in outputs if edge.time < item.time <= following.time]
    return later[0] if later else edge.time


def leakage(table):
    """Net current onto the held ramp in each hold, in % of the ramp current, positive into the ramp.

    Both are slopes of the ramp: its drift once parked in a hold over the mean
    magnitude of its rising and falling slopes in the normal traverses before the
    holds, so no value of the ramp capacitance enters.
    """
    columns = spice.read_table(table, ["time", "v(in)", "v(out)", RAMP])
    time, ramp = columns["time"], columns[RAMP]
    inputs, outputs, (high_start, high_end, low_end), before = sequence(table, columns)
    park = min(input_levels(inputs))

    first = inputs.index(before[0])
    rising, falling = ramp_slopes(time, ramp, before, inputs[first + 1 : first + 1 + len(before)])
    normal = (rising - falling) / 2
    if not normal > 0:
        raise ValueError(f"{table}: the normal traverses do not rise and fall")

    figures = {}
    for name, start, end in (("high", high_start, high_end), ("low", high_end, low_end)):
        begin = parked(start, end, outputs) + park
        figures[f"leak_{name}_hold_pct"] = 100 * drift_rate(time, ramp, begin, begin + LEAK_SPAN) / normal
    figures["leak_pct"] = max(abs(figures["leak_high_hold_pct"]), abs(figures["leak_low_hold_pct"]))
    return figures


def all_figures(table):
    return {**evaluate(table), **leakage(table)}


def main(name="hold"):
    count.report(name, all_figures)


if __name__ == "__main__":
    main(*sys.argv[1:2])
