"""Charge and discharge slopes at 1 uA and the ramp's stop time at 20 uA, trimmed code."""

import pathlib

from benches.trim import report_pick
from gantry import cell, measure, ramp, spice

PREFIX = "xdut.xcore"


def ramp_run(workdir, name, header, netlist, ich, code):
    """Whole cell over two and a half input periods, the ramp and the selected tap saved."""
    nominal = cell.NOMINAL_NS_AT_1U * 1e-9 * 1e-6 / ich
    period = 8 * nominal
    first = period / 4
    stop = first + 2.5 * period
    save = ["v(in)", "v(out)", f"v({PREFIX}.ramp)", f"v({PREFIX}.ref)"]
    text = cell.deck(header, netlist, ich=ich, code=code, source=cell.clock(period, first), stop=stop,
                     step=nominal / 200, save=save, table=f"{name}.txt")
    spice.run(text, workdir, name)
    columns = spice.read_table(pathlib.Path(workdir) / f"{name}.txt", ["time", *save])
    time = columns["time"]
    inputs = measure.crossings(time, columns["v(in)"], max(columns["v(in)"]) / 2)
    runs = ramp.traverses(time, columns[save[2]], columns[save[3]], inputs, first + 0.9 * period, stop)
    return time, columns[save[2]], runs


def main():
    header, netlist, workdir = cell.environment()
    pick, _ = cell.production_trim(workdir, header, netlist)
    report_pick(pick)

    time, level, runs = ramp_run(workdir, "slopes_1u", header, netlist, 1e-6, pick.code)
    rising, falling = ramp.slopes(time, level, runs)
    print(f"rising_slope_mv_ns = {rising * 1e-6:.4f}")
    print(f"falling_slope_mv_ns = {falling * 1e-6:.4f}")
    print(f"slope_ratio_pct = {ramp.slope_ratio_pct(rising, falling):.4f}")

    time, level, runs = ramp_run(workdir, "stop_20u", header, netlist, 20e-6, pick.code)
    stop_rising, stop_falling = ramp.stop_times(time, level, runs)
    print(f"stop_rising_ns = {stop_rising * 1e9:.4f}")
    print(f"stop_falling_ns = {stop_falling * 1e9:.4f}")
    print(f"stop_ns = {max(stop_rising, stop_falling) * 1e9:.4f}")


if __name__ == "__main__":
    main()
