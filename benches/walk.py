"""Delays under 30 us of continuous input at 1 uA, at the trim's condition and the picked code."""

import pathlib
import sys

from benches.trim import report_pick
from gantry import cell, measure, spice

ICH = 1e-6
OPENING = 7.0
OPENING_LEVELS = 3
LENGTH = 30e-6
TAIL = 40
EDGE = 1e-9
STEP = 1e-9
RAILS = ["v(xdut.xcore.von_n)", "v(xdut.xcore.von_p)"]


def edge_times(level, nominal, length=LENGTH, start=10e-9):
    """IN edge times: three opening levels of OPENING delays, then levels of LEVEL delays up to LENGTH."""
    times = [start]
    for _ in range(OPENING_LEVELS):
        times.append(times[-1] + OPENING * nominal)
    while times[-1] + level * nominal < length:
        times.append(times[-1] + level * nominal)
    return times


def source(times, vdd="{vdd}", edge=EDGE):
    """PWL that starts low and toggles at each of TIMES, rising first."""
    points = ["0 0"]
    for index, time in enumerate(times):
        before, after = ("0", vdd) if index % 2 == 0 else (vdd, "0")
        points += [f"{time:.9g} {before}", f"{time + edge:.9g} {after}"]
    return f"pwl({' '.join(points)})"


def tail_delays(pairs, levels=TAIL):
    """Mean rising and falling delay over the last LEVELS input edges; a malformed pair is an error."""
    if len(pairs) < levels:
        raise ValueError(f"{len(pairs)} input edges, fewer than {levels}")
    rising, falling = measure.delays(pairs[-levels:])
    if not rising or not falling:
        raise ValueError("the tail lacks an edge of one sense")
    return sum(rising) / len(rising), sum(falling) / len(falling)


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: python3 -m benches.walk LEVEL_IN_DELAYS")
    level = float(sys.argv[1])
    label = f"{level:g}".replace(".", "p")
    header, netlist, workdir = cell.environment()
    pick, _ = cell.production_trim(workdir, header, netlist)
    report_pick(pick)

    trim_header = cell.header_at(header, cell.TRIM_TEMP, cell.TRIM_VDD)
    nominal = cell.NOMINAL_NS_AT_1U * 1e-9
    times = edge_times(level, nominal)
    stop = times[-1] + level * nominal
    name = f"walk_{label}"
    save = ["v(in)", "v(out)", *RAILS]
    text = cell.deck(trim_header, netlist, ich=ICH, code=pick.code, source=source(times), stop=stop,
                     step=STEP, save=save, table=f"{name}.txt")
    spice.run(text, workdir, name)
    columns = spice.read_table(pathlib.Path(workdir) / f"{name}.txt", ["time", *save])
    time = columns["time"]
    vdd_level = max(columns["v(in)"])
    inputs = measure.crossings(time, columns["v(in)"], vdd_level / 2)
    outputs = measure.crossings(time, columns["v(out)"], vdd_level / 2)
    pairs = measure.pair_edges(inputs, outputs, 0.0, stop)
    missed = sum(1 for pair in pairs if len(pair.outputs) != 1 or pair.outputs[0].sense != pair.edge.sense)
    print(f"edges = {len(pairs)}")
    print(f"missed = {missed}")
    print(f"edges_ok = {measure.edges_ok(pairs)}")

    settled = times[OPENING_LEVELS]
    for rail, key in zip(RAILS, ("von_n", "von_p")):
        start = measure.mean_over(time, columns[rail], settled - 5e-9, settled)
        end = measure.mean_over(time, columns[rail], stop - 10 * nominal, stop)
        print(f"{key}_start_v = {start:.4f}")
        print(f"{key}_end_v = {end:.4f}")
    if not missed:
        rise, fall = tail_delays(pairs)
        print(f"tail_rise_ns = {rise * 1e9:.4f}")
        print(f"tail_fall_ns = {fall * 1e9:.4f}")


if __name__ == "__main__":
    main()
