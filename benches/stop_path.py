"""Stop-path intervals of the whole cell at 20 uA and the trimmed code."""

import pathlib

from benches.trim import report_pick
from gantry import cell, spice, stop_path

PREFIX = "xdut.xcore"
NODES = {
    "in": "v(in)",
    "out": "v(out)",
    "ramp": f"v({PREFIX}.ramp)",
    "ref": f"v({PREFIX}.ref)",
    "cmp": f"v({PREFIX}.cmp)",
    # q is a pin of the core, so ngspice names it at the cell's level
    "q": "v(xdut.q)",
}
ICH = 20e-6
CYCLES = 4


def main():
    header, netlist, workdir = cell.environment()
    pick, _ = cell.production_trim(workdir, header, netlist)
    report_pick(pick)

    nominal = cell.NOMINAL_NS_AT_1U * 1e-9 * 1e-6 / ICH
    period = 8 * nominal
    first = period / 4
    stop = first + (CYCLES + 0.5) * period
    save = list(NODES.values())
    text = cell.deck(header, netlist, ich=ICH, code=pick.code, source=cell.clock(period, first), stop=stop,
                     step=nominal / 400, save=save, table="stop_path.txt")
    spice.run(text, workdir, "stop_path")
    table = spice.read_table(pathlib.Path(workdir) / "stop_path.txt", ["time", *save])
    columns = {"time": table["time"], **{name: table[node] for name, node in NODES.items()}}

    # the first rising and falling edges bring the loop to its cycle
    means = stop_path.intervals(columns, first + 0.9 * period, stop)
    for direction, values in means.items():
        for name in stop_path.INTERVALS:
            print(f"{name}_{direction}_ns = {values[name] * 1e9:.4f}")
        print(f"overshoot_{direction}_mv = {values['overshoot'] * 1e3:.3f}")
    for name, value in stop_path.worst(means).items():
        if name == "overshoot":
            print(f"overshoot_mv = {value * 1e3:.3f}")
        else:
            print(f"{name}_ns = {value * 1e9:.4f}")


if __name__ == "__main__":
    main()
