"""Types out the function bench's test tables: idealised IN and OUT waveforms.

Run it with python3 from any folder, and the tables are written beside it.
"""

import pathlib

from hold_leak_tables import at, square

HERE = pathlib.Path(__file__).resolve().parent
STOP = 26.2e-6
HEADER = ["time", "v(in)", "v(out)"]

# a 1 MHz clock from 1 us, first edge rising
INPUTS = [(1e-6 + index * 0.5e-6, 1 if index % 2 == 0 else -1) for index in range(51)]

# 60 ns and 50 ns while the gate lines settle, then 40 ns rising and 44 ns falling
DELAYS = [60e-9, 50e-9] + [40e-9 if index % 2 == 0 else 44e-9 for index in range(2, 51)]


def write(name, output_edges):
    signals = [square(INPUTS, STOP), square(output_edges, STOP)]
    times = sorted({time for knots in signals for time, _ in knots})
    lines = [" ".join(f"{label:<18}" for label in HEADER)]
    for time in times:
        lines.append(" ".join(f"{value: .10e}" for value in [time] + [at(knots, time) for knots in signals]))
    (HERE / name).write_text("\n".join(lines) + "\n")


def main():
    normal = [(time + delay, sense) for (time, sense), delay in zip(INPUTS, DELAYS)]
    write("function_good.txt", normal)

    # OUT stops following IN after 10 us
    write("function_stalled.txt", [edge for edge in normal if edge[0] < 10e-6])

    # OUT misses one rising edge after 24 us
    write("function_one_lost.txt", [edge for edge in normal if not 24.9e-6 < edge[0] < 25.1e-6])

    # a good table with one field garbled
    text = (HERE / "function_good.txt").read_text().splitlines()
    text[5] = text[5].replace("e", "x", 1)
    (HERE / "function_garbled.txt").write_text("\n".join(text) + "\n")


if __name__ == "__main__":
    main()
