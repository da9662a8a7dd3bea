"""Types out the divide bench's test tables from an idealised cell.

The cell's ramp moves at SLOPE while IN and q disagree, trips at vh going up and
vl going down, and stops DELAY after the trip, when q and OUT toggle.  Run from
any folder with python3, and the tables are written beside it.
"""

import pathlib

HERE = pathlib.Path(__file__).resolve().parent
VDD = 1.2
HIGH, LOW = 0.45, 0.25
DELAY = 2e-9
EDGE = 1e-9
HEADER = ["time", "v(in)", "v(out)", "v(xdut.xcore.ramp)", "v(xdut.xcore.cmp)"]


def schedule(clock_edges):
    """IN crossings: a 1 us high and a 1 us low, then a 10 MHz clock."""
    crossings = [(100.5e-9, 1), (1100.5e-9, -1)]
    for index in range(clock_edges):
        crossings.append((2100.5e-9 + index * 50e-9, 1 if index % 2 == 0 else -1))
    return crossings


def cell(crossings, slope, stop):
    """Ramp knots, comparator and output crossings of the idealised cell."""
    ramp, trips, outputs = [(0.0, 0.30)], [], []
    state = 0
    bounds = crossings + [(stop, 0)]
    for (start, sense), (end, _) in zip(bounds, bounds[1:]):
        value = ramp[-1][1]
        ramp.append((start, value))
        moving = (sense > 0 and state == 0) or (sense < 0 and state == 1)
        if not moving:
            continue
        target = HIGH if sense > 0 else LOW
        trip = start + (target - value) * sense / slope
        if trip + DELAY <= end:
            trips.append((trip, sense))
            outputs.append((trip + DELAY + EDGE / 2, sense))
            ramp.append((trip + DELAY, target + sense * slope * DELAY))
            state = 1 - state
        else:
            ramp.append((end, value + sense * slope * (end - start)))
    ramp.append((stop, ramp[-1][1]))
    return ramp, trips, outputs


def square(crossings, stop, width=EDGE):
    knots = [(0.0, 0.0)]
    for time, sense in sorted(crossings):
        knots.append((time - width / 2, knots[-1][1]))
        knots.append((time + width / 2, VDD if sense > 0 else 0.0))
    knots.append((stop, knots[-1][1]))
    return knots


def at(knots, moment):
    for (left, low), (right, high) in zip(knots, knots[1:]):
        if left <= moment <= right:
            return low if right == left else low + (high - low) * (moment - left) / (right - left)
    raise ValueError(f"{moment} outside the knots")


def write(name, slope, clock_edges=120, change=None):
    crossings = schedule(clock_edges)
    stop = crossings[-1][0] + 50e-9
    ramp, trips, outputs = cell(crossings, slope, stop)
    if change:
        outputs = change(outputs)
    signals = [square(crossings, stop), square(outputs, stop), ramp, square(trips, stop, EDGE / 2)]
    times = sorted({time for knots in signals for time, _ in knots})
    lines = [" ".join(f"{label:<18}" for label in HEADER)]
    for time in times:
        lines.append(" ".join(f"{value: .10e}" for value in [time] + [at(knots, time) for knots in signals]))
    (HERE / name).write_text("\n".join(lines) + "\n")
    return outputs


def main():
    # 2.4 mV/ns: 120 mV a level against a swing of 204.8 mV, so N = 2 and IN / 3
    outputs = write("divide_two.txt", 2.4e6)

    # 1.6 mV/ns: 80 mV a level against 203.2 mV, so N = 3 and IN / 5
    write("divide_three.txt", 1.6e6)

    # OUT inverted
    write("divide_swapped.txt", 2.4e6, change=lambda edges: [(time, -sense) for time, sense in edges])

    # a 5 ns OUT pulse in the middle of the clock
    middle = outputs[len(outputs) // 2]
    extra = [(middle[0] + 120e-9, -middle[1]), (middle[0] + 125e-9, middle[1])]
    write("divide_extra.txt", 2.4e6, change=lambda edges: sorted(edges + extra))

    # one OUT pulse left out
    half = len(outputs) // 2 + (len(outputs) // 2) % 2
    write("divide_missing.txt", 2.4e6, change=lambda edges: edges[:half] + edges[half + 2:])

    # OUT stops after the first clock OUT edges
    write("divide_stall.txt", 2.4e6, change=lambda edges: edges[:5])

    # too short a clock to judge
    write("divide_short.txt", 2.4e6, clock_edges=20)

    # one field garbled
    lines = (HERE / "divide_two.txt").read_text().splitlines()
    fields = lines[40].split()
    fields[3] = "4.5e-01x"
    lines[40] = " ".join(fields)
    (HERE / "divide_garbled.txt").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
