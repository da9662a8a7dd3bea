"""Types out the first-edge bench's test tables: idealised IN, OUT, ramp and tap waveforms.

Run it with python3 from any folder, and the tables are written beside it.
"""

import pathlib

HERE = pathlib.Path(__file__).resolve().parent
VDD = 1.2
EDGE = 1e-9
TAPS = (0.28, 0.46)
RAMP = "v(xdut.xcore.ramp)"
VSS_HEADER = ["time", "v(in)", "v(out)", RAMP, "v(xdut.xcore.vl)", "v(xdut.xcore.vh)"]
VDD_HEADER = ["time", "v(in)", "v(out)", RAMP]

# run from VSS: a first high level, three normal levels of 80 ns, a 20 ns high pulse,
# a normal level, a 20 ns low pulse, a normal level; each time starts a 1 ns transition
VSS_STOP = 712e-9
VSS_LEVELS = [80e-9, 80e-9, 80e-9, 20e-9, 80e-9, 80e-9, 20e-9, 80e-9]

# first 81 ns, normal rise 40 ns, normal falls 44 ns and 46 ns, then 20.4 ns after the
# high pulse (1 % of the rise) and 24.1 ns after the low pulse (2 % of the fall)
VSS_DELAYS = [81e-9, 44e-9, 40e-9, 46e-9, None, None, 20.4e-9, None, None, 24.1e-9]

# run from VDD: a first low level of 307 ns, a normal level and the edge after it
VDD_STOP = 470e-9
VDD_LEVELS = [80e-9]
VDD_DELAYS = [150e-9, 42e-9, 45e-9]


def schedule(first, levels, sense):
    edges = [(20e-9, sense)]
    for width in [first] + levels:
        sense = -sense
        edges.append((edges[-1][0] + width, sense))
    return edges


def square(edges, initial, stop):
    knots = [(0.0, initial)]
    for time, sense in sorted(edges):
        knots.append((time, knots[-1][1]))
        knots.append((time + EDGE, VDD if sense > 0 else 0.0))
    knots.append((stop, knots[-1][1]))
    return knots


def at(knots, moment):
    for (left, low), (right, high) in zip(knots, knots[1:]):
        if left <= moment <= right:
            return low if right == left else low + (high - low) * (moment - left) / (right - left)
    raise ValueError(f"{moment} outside the knots")


def follow(inputs, delays):
    return [(time + delay, sense) for (time, sense), delay in zip(inputs, delays) if delay is not None]


def write(name, header, signals):
    times = sorted({time for knots in signals for time, _ in knots})
    lines = [" ".join(f"{label:<18}" for label in header)]
    for time in times:
        lines.append(" ".join(f"{value: .10e}" for value in [time] + [at(knots, time) for knots in signals]))
    (HERE / name).write_text("\n".join(lines) + "\n")


def vss_run(name, outputs=None, inputs=None, first=110e-9, in_initial=0.0, out_initial=0.0,
            ramp_start=0.0, header=VSS_HEADER):
    inputs = inputs or schedule(first, VSS_LEVELS, 1)
    outputs = follow(inputs, VSS_DELAYS) if outputs is None else outputs
    ramp = [(0.0, ramp_start), (101e-9, 0.52), (131e-9, 0.52), (175e-9, 0.26), (VSS_STOP, 0.26)]
    signals = [square(inputs, in_initial, VSS_STOP), square(outputs, out_initial, VSS_STOP), ramp,
               [(0.0, TAPS[0]), (VSS_STOP, TAPS[0])], [(0.0, TAPS[1]), (VSS_STOP, TAPS[1])]]
    write(name, header, signals[: len(header) - 1])


def vdd_run(name, outputs=None, first=307e-9, out_initial=VDD, ramp_start=VDD):
    inputs = schedule(first, VDD_LEVELS, -1)
    outputs = follow(inputs, VDD_DELAYS) if outputs is None else outputs
    ramp = [(0.0, ramp_start), (170e-9, 0.26), (VDD_STOP, 0.26)]
    write(name, VDD_HEADER, [square(inputs, VDD, VDD_STOP), square(outputs, out_initial, VDD_STOP), ramp])


def main():
    vss_inputs = schedule(110e-9, VSS_LEVELS, 1)
    vss_normal = follow(vss_inputs, VSS_DELAYS)
    vdd_normal = follow(schedule(307e-9, VDD_LEVELS, -1), VDD_DELAYS)
    vss_run("first_edge_vss_good.txt")
    vdd_run("first_edge_vdd_good.txt")

    # the high pulse worse: 21.2 ns after it (3 %) and 24.55 ns after the low pulse (1 %)
    delays = list(VSS_DELAYS)
    delays[6], delays[9] = 21.2e-9, 24.55e-9
    vss_run("first_edge_vss_worst_high.txt", follow(vss_inputs, delays))

    # output edges of the opposite sense
    vss_run("first_edge_vss_swapped.txt", [(time, -sense) for time, sense in vss_normal], out_initial=VDD)
    vdd_run("first_edge_vdd_swapped.txt", [(time, -sense) for time, sense in vdd_normal], out_initial=0.0)

    # the high pulse makes an output pulse within it, the low pulse one in the level after it
    high, low = vss_inputs[4][0], vss_inputs[8][0]
    vss_run("first_edge_vss_pulse_high.txt", sorted(vss_normal + [(high + 15e-9, 1), (high + 30e-9, -1)]))
    vss_run("first_edge_vss_pulse_low.txt", sorted(vss_normal + [(low + 25e-9, -1), (low + 40e-9, 1)]))

    # no output edge for the first level, so OUT stays low until the next high level
    vss_run("first_edge_vss_missing_first.txt", vss_normal[2:])

    # an extra output pulse in a normal level, and one before the first input edge
    vdd_run("first_edge_vdd_extra.txt", sorted(vdd_normal + [(vdd_normal[1][0] + 20e-9, -1),
                                                           (vdd_normal[1][0] + 21e-9, 1)]))
    vdd_run("first_edge_vdd_early.txt", [(5e-9, -1), (8e-9, 1)] + vdd_normal)

    # first delays beyond the bounds, within longer first levels: 125 ns against 3 times
    # 40 ns from VSS, 300 ns against 6.5 times 45 ns from VDD
    slow = list(VSS_DELAYS)
    slow[0] = 125e-9
    slow_inputs = schedule(130e-9, VSS_LEVELS, 1)
    vss_run("first_edge_vss_slow.txt", follow(slow_inputs, slow), slow_inputs)
    vdd_inputs = schedule(307e-9, VDD_LEVELS, -1)
    vdd_run("first_edge_vdd_slow.txt", follow(vdd_inputs, [300e-9] + VDD_DELAYS[1:]))

    # ramps that do not start at their rail
    vss_run("first_edge_vss_off_rail.txt", ramp_start=0.1)
    vdd_run("first_edge_vdd_off_rail.txt", ramp_start=0.6)

    # no tap columns, no pulses, and a first level that moves the ramp into its rail
    vss_run("first_edge_vss_no_taps.txt", header=VSS_HEADER[:4])
    even = schedule(110e-9, [80e-9] * 6, 1)
    vss_run("first_edge_vss_no_pulses.txt", follow(even, [81e-9] + [40e-9] * 7), even)
    falling = schedule(110e-9, VSS_LEVELS, -1)
    vss_run("first_edge_vss_wrong_start.txt", follow(falling, VSS_DELAYS), falling, in_initial=VDD, out_initial=VDD)

    # one field of the good table garbled
    lines = (HERE / "first_edge_vss_good.txt").read_text().splitlines()
    fields = lines[12].split()
    fields[2] = "1.2OOe+00"
    lines[12] = " ".join(fields)
    (HERE / "first_edge_vss_garbled.txt").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
