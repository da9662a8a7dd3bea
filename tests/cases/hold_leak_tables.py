"""Types out the test tables for the held ramp's leakage and the forced hold bench.

The ramp runs between a bottom and a top level at known slopes, drifts at a known
rate for a while after each hold starts, and then stays still.  Run it with
python3 from any folder, and the tables are written beside it.
"""

import pathlib

HERE = pathlib.Path(__file__).resolve().parent
VDD = 1.2
EDGE = 1e-9
HEADER = ["time", "v(in)", "v(out)", "v(xdut.xcore.ramp)"]
BOTTOM, TOP = 0.25, 0.50

# a traverse starts this long after its input edge, and OUT follows the trip after as long again
LAG = 1e-9


def hold_edges(level, hold, after_low, settling=()):
    """Input edges of a hold bench and its stop time.

    SETTLING levels, six normal levels, the holds, two levels AFTER_LOW long,
    and one more level.
    """
    levels = list(settling) + [level] * 6
    edges = [(0.5 * level, 1)]
    for length in levels:
        edges.append((edges[-1][0] + length, -edges[-1][1]))
    finish = edges[-1][0] + 2 * hold
    edges += [(finish - hold, -1), (finish, 1), (finish + after_low, -1),
              (finish + 2 * after_low, 1), (finish + 2 * after_low + level, -1)]
    return edges, finish + 2 * after_low + 2 * level


def ramp_and_outputs(inputs, rising, falling, drifts, lasting, stuck=()):
    """Ramp knots and output edges for INPUTS at traverse slopes RISING and FALLING (V/s).

    DRIFTS gives the ramp's rate (V/s) after the traverse that starts each hold,
    kept for LASTING seconds.  A traverse ends at the level it heads for, and an
    input edge that finds the ramp already past that level, or whose index is in
    STUCK, gives its output at once.
    """
    knots = [(0.0, BOTTOM)]
    outputs = []
    holds = iter(drifts)
    for index, (time, sense) in enumerate(inputs):
        value = knots[-1][1]
        target, slope = (TOP, rising) if sense > 0 else (BOTTOM, falling)
        begin = time + LAG
        if sense * (target - value) > 0 and index not in stuck:
            end = begin + (target - value) / slope
            knots += [(begin, value), (end, target)]
        else:
            end = time
            knots.append((time, value))
        outputs.append((end + LAG, sense))
        if index + 1 < len(inputs) and inputs[index + 1][0] - time > 100e-6:
            knots.append((end + lasting, knots[-1][1] + next(holds) * lasting))
    return knots, outputs


def square(edges, stop):
    knots = [(0.0, 0.0)]
    for time, sense in sorted(edges):
        knots.append((time, knots[-1][1]))
        knots.append((time + EDGE, VDD if sense > 0 else 0.0))
    knots.append((stop, knots[-1][1]))
    return knots


def at(knots, moment):
    if moment >= knots[-1][0]:
        return knots[-1][1]
    for (left, low), (right, high) in zip(knots, knots[1:]):
        if left <= moment <= right:
            return low if right == left else low + (high - low) * (moment - left) / (right - left)
    raise ValueError(f"{moment} outside the knots")


def write(name, inputs, outputs, ramp, stop):
    signals = [square(inputs, stop), square(outputs, stop), ramp + [(stop, ramp[-1][1])]]
    times = sorted({time for knots in signals for time, _ in knots if time <= stop})
    lines = [" ".join(f"{label:<18}" for label in HEADER)]
    for time in times:
        lines.append(" ".join(f"{value: .10e}" for value in [time] + [at(knots, time) for knots in signals]))
    (HERE / name).write_text("\n".join(lines) + "\n")


def leak_table(name, rising, falling, drifts):
    inputs, stop = hold_edges(160e-9, 200e-6, 160e-9)
    ramp, outputs = ramp_and_outputs(inputs, rising, falling, drifts, 3e-6)
    write(name, inputs, outputs, ramp, stop)


def main():
    # 5 mV/ns up, 7.5 mV/ns down; -25 mV/us held high, +12.5 mV/us held low
    leak_table("hold_leak_good.txt", 5e6, -7.5e6, [-25e3, 12.5e3])

    # the low hold the worse one
    leak_table("hold_leak_low_worse.txt", 5e6, -7.5e6, [-12.5e3, 25e3])

    # twice the drift, drift of the other sign, twice the traverse slopes
    leak_table("hold_leak_double.txt", 5e6, -7.5e6, [-50e3, 25e3])
    leak_table("hold_leak_swapped.txt", 5e6, -7.5e6, [25e3, -12.5e3])
    leak_table("hold_leak_fast.txt", 10e6, -15e6, [-25e3, 12.5e3])

    # a normal cycle in which the ramp does not move
    inputs, stop = hold_edges(160e-9, 200e-6, 160e-9)
    ramp, outputs = ramp_and_outputs(inputs, 5e6, -7.5e6, [-25e3, 12.5e3], 3e-6, stuck=(3,))
    write("hold_leak_flat.txt", inputs, outputs, ramp, stop)

    # one field garbled
    lines = (HERE / "hold_leak_good.txt").read_text().splitlines()
    fields = lines[12].split()
    fields[3] = "0.5.0e+00"
    lines[12] = " ".join(fields)
    (HERE / "hold_leak_garbled.txt").write_text("\n".join(lines) + "\n")

    # forced bench at 100 nA: 1.2 us levels, three of them in each of the first two
    # levels and of the two after the low hold; the high hold takes the ramp below the bottom level and the
    # low hold on to VSS, so OUT follows at once after the high hold and 1.67 us after
    # the low hold
    level = 1.2e-6
    inputs, stop = hold_edges(level, 200e-6, 3 * level, settling=(3 * level, 3 * level))
    low_end = len(inputs) - 4
    ramp, outputs = ramp_and_outputs(inputs, 0.3e6, -0.3e6, [-40e3, -10e3], 10e-6)

    # the edge after the long settling levels 0.2 us late, as after a drift; it is no normal delay
    outputs[2] = (outputs[2][0] + 0.2e-6, outputs[2][1])
    write("hold_forced_good.txt", inputs, outputs, ramp, stop)

    # a forced current carries the ramp above the top level in the low hold, so OUT
    # follows at once after it and the next traverse starts from 1.1 V
    ramp, outputs = ramp_and_outputs(inputs, 0.3e6, -0.3e6, [-40e3, 100e3], 10e-6)
    write("hold_forced_high.txt", inputs, outputs, ramp, stop)
    ramp, outputs = ramp_and_outputs(inputs, 0.3e6, -0.3e6, [-40e3, -10e3], 10e-6)
    outputs[2] = (outputs[2][0] + 0.2e-6, outputs[2][1])

    # the first output edge after the low hold beyond its long level
    late = [(inputs[low_end][0] + 4e-6, sense) if index == low_end else (time, sense)
            for index, (time, sense) in enumerate(outputs)]
    write("hold_forced_late_low.txt", inputs, late, ramp, stop)

    # the output edge of the high hold's end made 50 us into the low hold
    late = [(inputs[low_end - 1][0] + 50e-6, sense) if index == low_end - 1 else (time, sense)
            for index, (time, sense) in enumerate(outputs)]
    write("hold_forced_late_high.txt", inputs, late, ramp, stop)


if __name__ == "__main__":
    main()
