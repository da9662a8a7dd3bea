"""Types out the edges bench's charge test tables: idealised IN, ramp, tap, dn and pc waveforms.

Run it with python3 from any folder, and the tables are written beside it.
"""

import pathlib

HERE = pathlib.Path(__file__).resolve().parent
NS = 1e-9
HEADER = ["time", "v(in)", "v(xdut.xcore.ramp)", "v(xdut.xcore.ref)", "v(xdut.xcore.dn)", "v(xdut.xcore.pc)"]

# IN rises at 100 ns and falls at 300 ns; the ramp rises at 10 mV/ns across vh (0.45 V) at 120 ns
# and falls at 8 mV/ns across vl (0.25 V) at 327.5 ns
IN = [(0, 0.0), (99.5, 0.0), (100.5, 1.2), (299.5, 1.2), (300.5, 0.0), (400, 0.0)]
RAMP = [(0, 0.25), (100, 0.25), (122, 0.47), (300, 0.47), (330, 0.23), (400, 0.23)]
REF = [(0, 0.45), (121, 0.45), (121.1, 0.25), (328.5, 0.25), (328.6, 0.45), (400, 0.45)]

# dn: a 5 mV bump that ends before the discharge starts, then 3 mV down over the discharge,
# restored after its crossing
DN = [(0, 0.150), (200, 0.150), (201, 0.155), (290, 0.155), (295, 0.150), (300.5, 0.150), (327, 0.147),
      (327.5, 0.147), (335, 0.150), (400, 0.150)]

# pc: 8 mV up as the charge starts, restored after its crossing
PC = [(0, 0.760), (100.2, 0.760), (100.7, 0.768), (120, 0.768), (130, 0.760), (400, 0.760)]


def at(knots, moment):
    for (left, low), (right, high) in zip(knots, knots[1:]):
        if left <= moment <= right:
            return low + (high - low) * (moment - left) / (right - left)
    raise ValueError(moment)


def rows():
    signals = [IN, RAMP, REF, DN, PC]
    times = sorted({time for knots in signals for time, _ in knots})
    return [[time * NS] + [at(knots, time) for knots in signals] for time in times]


def write(name, header, table):
    lines = [" ".join(f"{name:>16s}" for name in header)]
    lines += [" ".join(f"{value:16.8e}" if isinstance(value, float) else f"{value:>16s}" for value in row)
              for row in table]
    (HERE / name).write_text("\n".join(lines) + "\n")


def main():
    table = rows()
    write("charge_good.txt", HEADER, table)
    write("charge_missing.txt", HEADER[:4] + HEADER[5:], [row[:4] + row[5:] for row in table])
    garbled = [list(row) for row in table]
    garbled[7][4] = "1.5e-1.0"
    write("charge_garbled.txt", HEADER, garbled)


if __name__ == "__main__":
    main()
