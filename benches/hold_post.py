"""Edges of the hold bench: one output edge of the same sense for every input edge, none during the holds."""


from gantry import count, measure, spice

RAMP = "v(xdut.xcore.ramp)"
SETTLING_EDGES = 2
SHORTEST_HOLD = 100e-6

# an output edge later than half the 320 ns clock period after its input edge
# is taken as an edge made during the hold
LATEST = 160e-9


def evaluate(table):
    columns = spice.read_table(table, ["time", "v(in)", "v(out)", RAMP])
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

    # pairing from the third input edge
    pairs = measure.pair_edges(inputs, outputs, inputs[SETTLING_EDGES].time, time[-1])
    ok = measure.edges_ok(pairs) and count.prompt(pairs, LATEST)
    figures = {"edges_ok": int(ok), "input_edges": len(pairs)}

    if ok:
        normal = [pair for pair in pairs if pair.edge.time < high_start.time]
        figures["delay_ns"] = measure.cell_delay(normal)[0] * 1e9
        for name, end in (("high", high_end), ("low", low_end)):
            pair = next(pair for pair in pairs if pair.edge is end)
            figures[f"first_delay_after_{name}_ns"] = (pair.outputs[0].time - end.time) * 1e9

    # ramp drift over each hold, from its park point to the end
    for name, start, end in (("high", high_start, high_end), ("low", low_start, low_end)):
        parked = count.value_at(time, columns[RAMP], start.time + LATEST)
        final = count.value_at(time, columns[RAMP], end.time)
        figures[f"ramp_end_{name}_hold_mv"] = final * 1e3
        figures[f"ramp_drift_{name}_hold_mv"] = (final - parked) * 1e3
    return figures


def main():
    count.report("hold", evaluate)


if __name__ == "__main__":
    main()
