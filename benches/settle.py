"""Gate lines of the ramp mirrors after a step of I_ch, with IN held low, trimmed code."""

import math
import pathlib

from benches.trim import report_pick
from gantry import cell, spice

CURRENTS = (("100n", 100e-9), ("1u", 1e-6), ("20u", 20e-6))
STEP_SHARE = 0.1
STEP_AT = 1e-6
BAND = 0.01
LINES = {"pmos": "v(ich)", "nmos": "v(xdut.xcore.nn)"}


def settling_time(time, value, start, band=BAND):
    """Time from START until VALUE stays within BAND of its step around its final level.

    The final level is the last sample. The last tenth of the record after START must
    lie within a quarter of the band, or the record is too short to tell.
    """
    if len(time) != len(value) or len(time) < 3:
        raise ValueError("need matching time and value lists of three or more samples")
    if any(not math.isfinite(number) for number in list(time) + list(value)):
        raise ValueError("non-finite sample")
    if not time[0] < start < time[-1]:
        raise ValueError("the step lies outside the record")
    before = [level for moment, level in zip(time, value) if moment <= start]
    final = value[-1]
    step = final - before[-1]
    if step == 0:
        raise ValueError("the line did not move")
    tail = time[-1] - (time[-1] - start) / 10
    if any(abs(level - final) > abs(step) * band / 4 for moment, level in zip(time, value) if moment >= tail):
        raise ValueError("the line has not settled by the end of the record")
    last_out = start
    for moment, level in zip(time, value):
        if moment > start and abs(level - final) > abs(step) * band:
            last_out = moment
    return last_out - start


def main():
    header, netlist, workdir = cell.environment()
    pick, _ = cell.production_trim(workdir, header, netlist)
    report_pick(pick)
    for label, current in CURRENTS:
        stop = STEP_AT + 300e-6 * 100e-9 / current
        step = f"iich_step ich 0 pulse(0 {STEP_SHARE * current:.6g} {STEP_AT:.6g} 10n 10n 1 2)"
        save = ["v(in)", *LINES.values()]
        name = f"settle_{label}"
        text = cell.deck(header, netlist, ich=current, code=pick.code, source="0", stop=stop,
                         step=stop / 2000, save=save, table=f"{name}.txt", extra=step)
        spice.run(text, workdir, name)
        columns = spice.read_table(pathlib.Path(workdir) / f"{name}.txt", ["time", *save])
        for line, probe in LINES.items():
            seconds = settling_time(columns["time"], columns[probe], STEP_AT)
            print(f"settle_{line}_{label}_us = {seconds * 1e6:.4f}")


if __name__ == "__main__":
    main()
