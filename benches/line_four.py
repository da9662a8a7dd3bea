"""A line of four cells at 20 uA and code 7 under the sign-off options: its operating point, then two input periods."""

import pathlib

from benches import line
from gantry import cell, measure, spice, trim

CELLS = 4
ICH = 20e-6
PERIODS = 2


def main():
    header, netlist, workdir = cell.environment()
    nominal = cell.NOMINAL_NS_AT_1U * 1e-9 * 1e-6 / ICH
    period = 8 * nominal
    first = period / 4
    edges = [first + index * period / 2 for index in range(2 * PERIODS)]
    # each cell's delay is shorter than a level, so the last edge has passed the line by then
    stop = edges[-1] + CELLS * period / 2
    points = ["0 0"]
    for index, time in enumerate(edges):
        before, after = ("0", "{vdd}") if index % 2 == 0 else ("{vdd}", "0")
        points += [f"{time:.6g} {before}", f"{time + 1e-9:.6g} {after}"]
    source = f"pwl({' '.join(points)})"
    nodes = [f"v(n{index})" for index in range(CELLS + 1)]
    control = ["set wr_singlescale", "set wr_vecnames", f"save {' '.join(nodes)}",
               f"tran {nominal / 200:.4g} {stop:.6g}", f"wrdata line_four.txt {' '.join(nodes)}"]
    text = line.chain(header, netlist, ICH, trim.REFERENCE_CODE, CELLS, source, control)
    try:
        spice.run(text, workdir, "line_four")
    except spice.SimulationError as error:
        log = (pathlib.Path(workdir) / "line_four.log").read_text(errors="replace")
        found = line.NO_CONVERGENCE.search(log)
        if not found:
            raise
        print(f"line_four: {found.group(0).strip()}")
        print("converged = 0")
        print("edges_ok = 0")
        return
    print("converged = 1")

    columns = spice.read_table(pathlib.Path(workdir) / "line_four.txt", ["time", *nodes])
    time = columns["time"]
    level = max(columns[nodes[0]]) / 2
    ok = 1
    for index in range(1, CELLS + 1):
        inputs = measure.crossings(time, columns[nodes[index - 1]], level)
        outputs = measure.crossings(time, columns[nodes[index]], level)
        pairs = measure.pair_edges(inputs, outputs, 0.0, stop)
        if len(pairs) != 2 * PERIODS:
            ok = 0
        else:
            ok = ok and measure.edges_ok(pairs)
    print(f"edges_ok = {int(ok)}")


if __name__ == "__main__":
    main()
