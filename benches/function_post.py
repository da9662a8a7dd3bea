"""Edge count of the function bench: one output edge of the same sense for every input edge."""

import os
import pathlib
import sys

from gantry import measure, spice

SETTLED = 24e-6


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


def main():
    judge("function.txt", "v(out)", SETTLED)


if __name__ == "__main__":
    main()
