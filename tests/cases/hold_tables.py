"""Types out the hold bench's test tables: idealised IN, OUT and ramp waveforms.

Run it with python3 from any folder, and the tables are written beside it.
"""

import pathlib

HERE = pathlib.Path(__file__).resolve().parent
VDD = 1.2
EDGE = 1e-9
STOP = 401.68e-6
HEADER = ["time", "v(in)", "v(out)", "v(xdut.xcore.ramp)"]

# input edges as in the bench, each starting a 1 ns transition
INPUTS = [(80e-9, 1), (240e-9, -1), (400e-9, 1), (560e-9, -1), (720e-9, 1), (880e-9, -1),
          (1040e-9, 1), (201.04e-6, -1), (401.04e-6, 1), (401.2e-6, -1), (401.36e-6, 1), (401.52e-6, -1)]

# output delays: two settling edges, 41 ns rising, 44 ns falling, 37 ns after the
# high hold and 48 ns after the low hold
DELAYS = [0.4e-9, 52e-9, 41e-9, 44e-9, 41e-9, 44e-9, 41e-9, 37e-9, 48e-9, 44e-9, 41e-9, 44e-9]

# ramp parked at 534 mV and 540 mV over the high hold, 246 mV and 255 mV over the low hold
RAMP = [(0.0, 0.25), (1200.5e-9, 0.534), (201.0405e-6, 0.540), (201.2005e-6, 0.246),
        (401.0405e-6, 0.255), (STOP, 0.26)]


def square(edges):
    knots = [(0.0, 0.0)]
    for time, sense in sorted(edges):
        knots.append((time, knots[-1][1]))
        knots.append((time + EDGE, VDD if sense > 0 else 0.0))
    knots.append((STOP, knots[-1][1]))
    return knots


def at(knots, moment):
    for (left, low), (right, high) in zip(knots, knots[1:]):
        if left <= moment <= right:
            return low if right == left else low + (high - low) * (moment - left) / (right - left)
    raise ValueError(f"{moment} outside the knots")


def write(name, output_edges, inputs=INPUTS, ramp=RAMP, header=HEADER):
    signals = [square(inputs), square(output_edges), ramp][: len(header) - 1]
    times = sorted({time for knots in signals for time, _ in knots})
    lines = [" ".join(f"{label:<18}" for label in header)]
    for time in times:
        lines.append(" ".join(f"{value: .10e}" for value in [time] + [at(knots, time) for knots in signals]))
    (HERE / name).write_text("\n".join(lines) + "\n")


def main():
    normal = [(time + delay, sense) for (time, sense), delay in zip(INPUTS, DELAYS)]
    write("hold_good.txt", normal)

    # no output edge across both holds
    write("hold_missing.txt", normal[:6] + normal[8:])

    # an extra output pulse in the middle of each hold
    write("hold_extra_high.txt", normal + [(100e-6, -1), (100.05e-6, 1)])
    write("hold_extra_low.txt", normal + [(300e-6, 1), (300.05e-6, -1)])

    # the output edge of the hold's start comes late, within the hold
    write("hold_late_high.txt", normal[:6] + [(150e-6, 1)] + normal[7:])
    write("hold_late_low.txt", normal[:7] + [(350e-6, -1)] + normal[8:])

    # output edges of the opposite sense
    write("hold_swapped.txt", [(time, -sense) for time, sense in normal])

    # no ramp column
    write("hold_no_ramp.txt", normal, header=HEADER[:3])

    # a clock of 320 ns throughout, without holds
    clock = [(80e-9 + index * 160e-9, 1 if index % 2 == 0 else -1) for index in range(24)]
    write("hold_no_holds.txt", [(time + 42e-9, sense) for time, sense in clock], inputs=clock)

    # one field of the good table garbled
    lines = (HERE / "hold_good.txt").read_text().splitlines()
    fields = lines[20].split()
    fields[2] = "1.2OOe+00"
    lines[20] = " ".join(fields)
    (HERE / "hold_garbled.txt").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
