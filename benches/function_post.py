"""Edge count of the function bench: one output edge of the same sense for every input edge."""

import os
import pathlib
import sys

from gantry import measure, spice

SETTLED = 24e-6
CLOCK_START = 1e-6


def judge(name, output, settled):
    table = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")) / name
    columns = spice.read_table(table, ["time", "v(in)", output])
    time = columns["time"]
    level = max(columns["v(in)"]) / 2
    inputs = measure.crossings(time, columns["v(in)"], level)
    outputs = measure.crossings(time, columns[output], level)
    pairs = measure.pair_edges(inputs, outputs, settled, time[-1])
    if len(pairs) < 4:
        sys.exit(f"only {len(pairs)} input edges after {settled:g} s")
    ok = measure.edges_ok(pairs)
    print(f"edges_ok = {ok}")
    print(f"input_edges = {len(pairs)}")
    if ok:
        mean, rise_fall, rise, fall = measure.cell_delay(pairs)
        print(f"delay_ns = {mean * 1e9:.4f}")
    return inputs, outputs, time[-1]


def start_up(inputs, outputs, end):
    """Input edges after the supply ramp until every delay is within 1 % of its steady value."""
    pairs = measure.pair_edges(inputs, outputs, CLOCK_START, end)
    count, first = measure.settling(pairs)
    print(f"settle_edges = {count}")
    print(f"settle_us = {pairs[count].edge.time * 1e6:.3f}")
    print(f"first_over_steady = {first:.4f}")


def main():
    inputs, outputs, end = judge("function.txt", "v(out)", SETTLED)
    try:
        start_up(inputs, outputs, end)
    except ValueError as error:
        sys.exit(f"function: {error}")


if __name__ == "__main__":
    main()
