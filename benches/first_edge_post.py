"""First OUT edge with the ramp started at each rail, and the delay after a swallowed input pulse."""

import os
import pathlib
import statistics
import sys

from gantry import measure, spice

RAMP = "v(xdut.xcore.ramp)"
TAP_LOW = "v(xdut.xcore.vl)"
TAP_HIGH = "v(xdut.xcore.vh)"

# longest first delay from each rail in normal delays, as the datasheet states it;
# benches/first_edge.sp sets its first levels from the same two numbers
BOUND_VSS = 3.0
BOUND_VDD = 6.5

RAIL_TOLERANCE = 0.02

# a level shorter than this share of the median level is a pulse
PULSE_SHARE = 0.5


def read_run(table, names, rail, supply):
    """Input and output edges of one run, after checking that its ramp starts at RAIL (0 VSS, 1 VDD)."""
    columns = spice.read_table(table, ["time", "v(in)", "v(out)", RAMP] + list(names))
    time = columns["time"]
    start = columns[RAMP][0]
    if abs(start - rail * supply) > RAIL_TOLERANCE:
        raise ValueError(f"{table}: the ramp starts at {start:.4g} V, not at {'VDD' if rail else 'VSS'}")
    inputs = measure.crossings(time, columns["v(in)"], supply / 2)
    outputs = measure.crossings(time, columns["v(out)"], supply / 2)
    if len(inputs) < 2:
        raise ValueError(f"{table}: {len(inputs)} input edges")
    if inputs[0].sense != (-1 if rail else 1):
        raise ValueError(f"{table}: the first input level does not move the ramp away from its rail")
    return columns, inputs, outputs


def pulses(inputs):
    """Indices of the input edges that start a level shorter than PULSE_SHARE of the median level."""
    widths = [following.time - edge.time for edge, following in zip(inputs, inputs[1:])]
    shortest = PULSE_SHARE * statistics.median(widths)
    return [index for index, width in enumerate(widths) if width < shortest]


def shape_ok(inputs, outputs, end, silent=()):
    """1 when OUT holds before the first input edge, every input edge has exactly one output edge
    of its own sense up to the next input edge, and the edges in SILENT have none, else 0;
    with the pairs of input and output edges."""
    if any(edge.time <= inputs[0].time for edge in outputs):
        return 0, []
    pairs = measure.pair_edges(inputs, outputs, inputs[0].time, end)
    for index, pair in enumerate(pairs):
        if index in silent:
            if pair.outputs:
                return 0, pairs
        elif len(pair.outputs) != 1 or pair.outputs[0].sense != pair.edge.sense:
            return 0, pairs
    return 1, pairs


def delay(pair):
    return pair.outputs[0].time - pair.edge.time


def pulse_error(pairs, start, normal):
    """Next delay of the pulse's sense less (normal delay less the pulse width), over the normal delay, in %."""
    width = pairs[start + 1].edge.time - pairs[start].edge.time
    return 100.0 * abs(delay(pairs[start + 2]) - (normal - width)) / normal


def evaluate(vss_table, vdd_table):
    figures = {}

    # run from VDD: first low level, then normal levels; IN starts at VDD
    supply = spice.read_table(vdd_table, ["time", "v(in)"])["v(in)"][0]
    if supply <= 0:
        raise ValueError(f"{vdd_table}: IN starts at {supply:.4g} V")
    columns, inputs, outputs = read_run(vdd_table, [], 1, supply)
    vdd_ok, vdd_pairs = shape_ok(inputs, outputs, columns["time"][-1])

    # run from VSS: first high level, normal levels, one high and one low pulse
    columns, inputs, outputs = read_run(vss_table, [TAP_LOW, TAP_HIGH], 0, supply)
    low, high = columns[TAP_LOW][0], columns[TAP_HIGH][0]
    if not 0 < low < high:
        raise ValueError(f"{vss_table}: taps at {low:.4g} V and {high:.4g} V")
    figures["tap_low_mv"] = low * 1e3
    figures["tap_high_mv"] = high * 1e3
    figures["tap_bound_vss"] = high / (high - low)
    figures["tap_bound_vdd"] = (supply - low) / (high - low)

    found = pulses(inputs)
    if sorted(inputs[index].sense for index in found) != [-1, 1]:
        raise ValueError(f"{vss_table}: {len(found)} pulses, expected one high and one low pulse")
    if found[0] < 3 or found[-1] + 2 >= len(inputs) or found[1] - found[0] < 3:
        raise ValueError(f"{vss_table}: the pulses are not each after normal levels and before a full level")
    silent = {index + step for index in found for step in (0, 1)}
    vss_ok, pairs = shape_ok(inputs, outputs, columns["time"][-1], silent)

    if not vss_ok:
        figures["edges_ok"] = 0
        return figures

    # normal delays between the first edge and the first pulse
    rise, fall = measure.delays(pairs[1:found[0]])
    if not rise or not fall:
        raise ValueError(f"{vss_table}: no normal level of one sense before the pulses")
    rise, fall = statistics.mean(rise), statistics.mean(fall)
    figures["delay_rise_ns"] = rise * 1e9
    figures["delay_fall_ns"] = fall * 1e9
    figures["first_delay_vss_ns"] = delay(pairs[0]) * 1e9
    figures["first_over_normal_vss"] = delay(pairs[0]) / rise
    figures["pulse_error_pct"] = max(pulse_error(pairs, index, rise if pairs[index].edge.sense > 0 else fall)
                                     for index in found)
    ok = delay(pairs[0]) <= BOUND_VSS * rise

    if vdd_ok:
        figures["first_delay_vdd_ns"] = delay(vdd_pairs[0]) * 1e9
        figures["first_over_normal_vdd"] = delay(vdd_pairs[0]) / fall
        ok = ok and delay(vdd_pairs[0]) <= BOUND_VDD * fall
    figures["edges_ok"] = int(ok and bool(vdd_ok))
    return figures


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = evaluate(folder / "first_edge_vss.txt", folder / "first_edge_vdd.txt")
    except ValueError as error:
        sys.exit(f"first_edge: {error}")
    for key, value in figures.items():
        print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}")


if __name__ == "__main__":
    main()
