"""Delays after an operating point at 1 uA and the trimmed code, until they settle within 1 %."""

import pathlib

from benches.trim import report_pick
from gantry import cell, measure, spice

PERIODS = 8
CYCLES = 6


def main():
    header, netlist, workdir = cell.environment()
    pick, _ = cell.production_trim(workdir, header, netlist)
    report_pick(pick)

    nominal = cell.NOMINAL_NS_AT_1U * 1e-9
    period = PERIODS * nominal
    first = period / 4
    stop = first + (CYCLES + 0.5) * period
    text = cell.deck(header, netlist, ich=1e-6, code=pick.code, source=cell.clock(period, first), stop=stop,
                     step=nominal / 100, save=["v(in)", "v(out)"], table="settling.txt")
    spice.run(text, workdir, "settling")
    columns = spice.read_table(pathlib.Path(workdir) / "settling.txt", ["time", "v(in)", "v(out)"])
    level = max(columns["v(in)"]) / 2
    inputs = measure.crossings(columns["time"], columns["v(in)"], level)
    outputs = measure.crossings(columns["time"], columns["v(out)"], level)
    pairs = measure.pair_edges(inputs, outputs, 0.0, stop)
    count, ratio = measure.settling(pairs)
    print(f"settle_edges = {count}")
    print(f"first_over_steady = {ratio:.4f}")


if __name__ == "__main__":
    main()
