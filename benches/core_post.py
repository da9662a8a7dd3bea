"""Edge count of the core bench: one edge of q, of the same sense, for every edge of IN."""

import os
import pathlib
import sys

from gantry import measure, spice

SETTLED = 0.5e-6


def evaluate(table):
    columns = spice.read_table(table, ["time", "v(in)", "v(q)"])
    time = columns["time"]
    level = max(columns["v(in)"]) / 2
    inputs = measure.crossings(time, columns["v(in)"], level)
    outputs = measure.crossings(time, columns["v(q)"], level)
    pairs = measure.pair_edges(inputs, outputs, SETTLED, time[-1])
    if len(pairs) < 4:
        raise ValueError(f"{table}: only {len(pairs)} input edges after {SETTLED:g} s")
    figures = {"edges_ok": measure.edges_ok(pairs), "input_edges": len(pairs)}
    if figures["edges_ok"]:
        figures["delay_ns"] = measure.cell_delay(pairs)[0] * 1e9
    return figures


def main():
    table = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")) / "core.txt"
    try:
        figures = evaluate(table)
    except ValueError as error:
        sys.exit(f"core: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
