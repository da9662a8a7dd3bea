"""Mean supply current at 20 uA with a 10 MHz input, control currents included."""

import pathlib

from benches.trim import report_pick
from gantry import cell, measure, spice

PERIOD = 100e-9
FIRST = 50e-9
SETTLE_PERIODS = 3
MEASURED_PERIODS = 5


def main():
    header, netlist, workdir = cell.environment()
    pick, _ = cell.production_trim(workdir, header, netlist)
    report_pick(pick)

    start = FIRST + SETTLE_PERIODS * PERIOD
    end = start + MEASURED_PERIODS * PERIOD
    save = ["v(in)", "v(out)", "i(vdd)"]
    text = cell.deck(header, netlist, ich=20e-6, code=pick.code, source=cell.clock(PERIOD, FIRST),
                     stop=end, save=save, table="supply.txt")
    spice.run(text, workdir, "supply")
    columns = spice.read_table(pathlib.Path(workdir) / "supply.txt", ["time"] + save)
    time = columns["time"]
    level = max(columns["v(in)"]) / 2
    pairs = measure.pair_edges(measure.crossings(time, columns["v(in)"], level),
                               measure.crossings(time, columns["v(out)"], level), start, end)
    if not measure.edges_ok(pairs):
        raise SystemExit("the cell did not follow the 10 MHz input, so the current is not that of normal operation")

    # the supply source delivers current, so its branch current is negative
    print(f"idd_ua = {-measure.mean_over(time, columns['i(vdd)'], start, end) * 1e6:.3f}")


if __name__ == "__main__":
    main()
