"""Edge count of the function bench: one output edge of the same sense for every input edge."""

import os
import pathlib
import sys

from gantry import measure, spice

SETTLED = 24e-6
CLOCK_START = 1e-6


def evaluate(table):
    columns = spice.read_table(table, ["time", "v(in)", "v(out)"])
    time = columns["time"]
    level = max(columns["v(in)"]) / 2
    inputs = measure.crossings(time, columns["v(in)"], level)
    outputs = measure.crossings(time, columns["v(out)"], level)
    pairs = measure.pair_edges(inputs, outputs, SETTLED, time[-1])
    if len(pairs) < 4:
        raise ValueError(f"{table}: only {len(pairs)} input edges after {SETTLED:g} s")
    figures = {"edges_ok": measure.edges_ok(pairs), "input_edges": len(pairs)}

    # delay and start-up only mean something while OUT follows IN
    if figures["edges_ok"]:
        figures["delay_ns"] = measure.cell_delay(pairs)[0] * 1e9
        start = measure.pair_edges(inputs, outputs, CLOCK_START, time[-1])
        count, first = measure.settling(start)
        figures["settle_edges"] = count
        figures["settle_us"] = start[count].edge.time * 1e6
        figures["first_over_steady"] = first
    else:
        print("function: OUT lost or gained edges, so no delay or start-up is given", file=sys.stderr)
    return figures


def main():
    table = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")) / "function.txt"
    try:
        figures = evaluate(table)
    except ValueError as error:
        sys.exit(f"function: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
