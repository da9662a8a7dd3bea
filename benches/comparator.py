"""Comparator trip time in each direction at 120 mV/ns and 5 mV/ns, loaded by the switch stage, and its tail headroom."""

import pathlib

from gantry import cell, measure, spice

SLOPES = (("120", 120e6), ("5", 5e6))


def fixture(header, netlist, *, q, qb, ich, ramp, control):
    """Comparator and divider biased as in the cell, cmp loaded by the switch stage."""
    return [
        "gantry-delay comparator bench",
        header.rstrip(),
        f".include {netlist}",
        ".option method=gear reltol=1e-4",
        "vdd vdd 0 {vdd}",
        f"iich ich 0 {ich}",
        "iihy ihy 0 2u",
        "rihy ihy 0 100meg",
        "cihy ihy 0 50f",
        "xbias ich ihy vdd 0 ramp_bias",
        "xdiv ihy vt vh vl vd vdd 0 divider",
        f"vq q 0 {q}",
        f"vqb qb 0 {qb}",
        *ramp,
        "xcmp ramp ref vh vl q qb cmp cmpb ihy vdd 0 comparator",
        "* the switch stage reads cmp and cmpb",
        "vin in 0 {vdd}",
        "xload in cmp cmpb lq lqb vdd 0 0 lvonn lvonp ich vt vh vd vdd 0 steer",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        *control,
        ".endc",
        ".end",
        "",
    ]


def trip(workdir, header, netlist, slope, rising):
    """Delay from the ramp crossing the selected tap to cmp crossing half the supply."""
    name = f"trip_{'rise' if rising else 'fall'}_{slope:.0f}"
    begin, end = (0.25, 0.75) if rising else (0.6, 0.1)
    settle = 20e-9
    ramp_end = settle + abs(end - begin) / slope
    q, qb = ("0", "{vdd}") if rising else ("{vdd}", "0")
    save = ["v(ramp)", "v(ref)", "v(cmp)"]
    ramp = [
        "* the ramp comes through 10 kOhm, about the output resistance of a steering device",
        f"vsrc src 0 pwl(0 {begin} {settle:.6g} {begin} {ramp_end:.6g} {end})",
        "rsrc src ramp 10k",
        "cramp ramp 0 150f",
    ]
    control = [
        f"save {' '.join(save)}",
        f"tran {abs(end - begin) / slope / 2000:.3g} {ramp_end + 20e-9:.6g}",
        f"wrdata {name}.txt {' '.join(save)}",
    ]
    lines = fixture(header, netlist, q=q, qb=qb, ich="1u", ramp=ramp, control=control)
    spice.run("\n".join(lines), workdir, name)
    columns = spice.read_table(pathlib.Path(workdir) / f"{name}.txt", ["time", *save])
    time = columns["time"]
    difference = [level - tap for level, tap in zip(columns["v(ramp)"], columns["v(ref)"])]
    crossing = [edge for edge in measure.crossings(time, difference, 0.0) if edge.time > settle]
    if len(crossing) != 1 or crossing[0].sense != (1 if rising else -1):
        raise spice.SimulationError(f"{name}: the ramp crosses its tap {len(crossing)} times")
    vdd = max(columns["v(cmp)"] + [0.0])
    flips = [edge for edge in measure.crossings(time, columns["v(cmp)"], vdd / 2) if edge.time > settle]
    if len(flips) != 1 or flips[0].sense != crossing[0].sense:
        raise spice.SimulationError(f"{name}: cmp flips {len(flips)} times")
    return flips[0].time - crossing[0].time


def tail_margin(vdd, common_source, saturation):
    """V_SD of the tail less its saturation voltage, in V."""
    if not 0 < common_source < vdd or saturation <= 0:
        raise ValueError(f"tail at {common_source:.4g} V under {vdd:.4g} V with V_DSsat {saturation:.4g} V")
    return vdd - common_source - saturation


def tail_headroom(workdir, header, netlist):
    """Tail margin above saturation with both inputs at vh, 20 uA, from an operating point."""
    control = [
        "op",
        "let supply = v(vdd)",
        "let common_source = v(xcmp.cs)",
        "let saturation = @n.xcmp.xt1.nsg13_lv_pmos[vdss]",
        "print supply common_source saturation",
    ]
    ramp = ["* ramp at the selected tap", "vramp ramp vh 0"]
    lines = fixture(header, netlist, q="0", qb="{vdd}", ich="20u", ramp=ramp, control=control)
    log = spice.run("\n".join(lines), workdir, "tail")
    values = spice.read_measures(log, ["supply", "common_source", "saturation"])
    return tail_margin(values["supply"], values["common_source"], abs(values["saturation"]))


def main():
    header, netlist, workdir = cell.environment()
    worst = {}
    for label, slope in SLOPES:
        for rising in (True, False):
            delay = trip(workdir, header, netlist, slope, rising)
            print(f"trip_{'rise' if rising else 'fall'}_{label}_ns = {delay * 1e9:.4f}")
            worst[label] = max(worst.get(label, delay), delay)
    for label, _ in SLOPES:
        print(f"trip_{label}_ns = {worst[label] * 1e9:.4f}")
    print(f"tail_margin_mv = {tail_headroom(workdir, header, netlist) * 1e3:.2f}")


if __name__ == "__main__":
    main()
