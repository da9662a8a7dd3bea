"""Comparator trip time in each direction at 120 mV/ns and 5 mV/ns, loaded by the switch stage, the trip error at 5 mV/ns, its tail headroom and its first inverter's current."""

import math
import pathlib

from benches.jitter import supply
from gantry import cell, measure, spice

SLOPES = (("120", 120e6), ("5", 5e6))
INVERTER = "@n.xcmp.xi1p.nsg13_lv_pmos[ids]"
BEYOND = 0.05
REST_STATES = (("vh", "above"), ("vh", "below"), ("vl", "above"), ("vl", "below"))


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
    """Delay from the ramp crossing the selected tap to cmp crossing half the supply.

    Returns the delay, the first inverter's peak supply current after the ramp starts,
    and cmpb's level at the end of the run.
    """
    name = f"trip_{'rise' if rising else 'fall'}_{slope:.0f}"
    begin, end = (0.25, 0.75) if rising else (0.6, 0.1)
    settle = 20e-9
    ramp_end = settle + abs(end - begin) / slope
    q, qb = ("0", "{vdd}") if rising else ("{vdd}", "0")
    save = ["v(ramp)", "v(ref)", "v(cmp)", "v(cmpb)", INVERTER]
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
    peak = peak_current(time, columns[INVERTER], settle)
    return flips[0].time - crossing[0].time, peak, columns["v(cmpb)"][-1]


def trip_error(delay, slope):
    """Ramp travel past its tap when cmp flips, in V; negative when cmp flips before the crossing."""
    if not math.isfinite(delay) or not slope > 0:
        raise ValueError(f"delay {delay!r} s at {slope!r} V/s")
    return delay * slope


def earlier_error(errors):
    """The earlier of the trips in ERRORS, which maps direction to signed error."""
    if not errors:
        raise ValueError("no trip errors")
    for name, value in errors.items():
        if not math.isfinite(value):
            raise ValueError(f"{name}: non-finite error")
    return min(errors.values())


def peak_current(time, current, start):
    """Largest current after START."""
    if len(time) != len(current) or not time:
        raise ValueError("time and current must be equal and not empty")
    after = [value for moment, value in zip(time, current) if moment >= start]
    if not after:
        raise ValueError(f"no sample after {start:.4g} s")
    if any(not math.isfinite(value) for value in after):
        raise ValueError("non-finite current")
    return max(after)


def rail_gap_pct(level, vdd, high):
    """Distance of LEVEL from the rail it should sit at (VDD when HIGH, else VSS), in % of VDD."""
    if not math.isfinite(level) or not vdd > 0:
        raise ValueError(f"level {level!r} V under {vdd!r} V")
    if not -0.1 * vdd <= level <= 1.1 * vdd:
        raise ValueError(f"level {level:.4g} V lies outside the supply {vdd:.4g} V")
    return 100.0 * ((vdd - level) if high else level) / vdd


def worst_rest(currents):
    """Name and value of the largest resting current; CURRENTS maps state name to current."""
    if not currents:
        raise ValueError("no resting currents")
    for name, value in currents.items():
        if not math.isfinite(value):
            raise ValueError(f"{name}: non-finite current")
    name = max(currents, key=currents.get)
    return name, currents[name]


def rest_control(vdd):
    """Control lines that hold the ramp 50 mV beyond each tap with either tap selected, and print each state."""
    lines = ["op", f"let above = v(vh) + {BEYOND}", f"let below = v(vl) - {BEYOND}",
             "set above = $&above", "set below = $&below"]
    for select, side in REST_STATES:
        state = f"{select}_{side}"
        q, qb = (0, vdd) if select == "vh" else (vdd, 0)
        lines += [f"alter vq dc = {q}", f"alter vqb dc = {qb}", f"alter vramp dc = ${side}", "op",
                  f"let {state}_current = {INVERTER}", f"let {state}_cmpb = v(cmpb)",
                  f"let {state}_ramp = v(ramp)", f"let {state}_ref = v(ref)",
                  f"print {state}_current {state}_cmpb {state}_ramp {state}_ref"]
    return lines


def rest_names():
    return [f"{select}_{side}_{item}" for select, side in REST_STATES for item in ("current", "cmpb", "ramp", "ref")]


def rest_figures(values, vdd):
    """Each state's current and cmpb's distance from the rail it should sit at, in % of VDD."""
    states = {}
    for select, side in REST_STATES:
        state = f"{select}_{side}"
        # cmpb is low while the ramp is above ref
        high = values[f"{state}_ramp"] < values[f"{state}_ref"]
        states[state] = (values[f"{state}_current"], rail_gap_pct(values[f"{state}_cmpb"], vdd, high))
    return states


def rest_states(workdir, header, netlist, vdd):
    """First inverter's supply current and cmpb's rail gap with the ramp held beyond each tap, from operating points."""
    ramp = ["* ramp held beyond a tap", "vramp ramp 0 0.35"]
    lines = fixture(header, netlist, q="0", qb="{vdd}", ich="1u", ramp=ramp, control=rest_control(vdd))
    log = spice.run("\n".join(lines), workdir, "rest")
    return rest_figures(spice.read_measures(log, rest_names()), vdd)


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
    vdd = supply(header)
    worst, errors, peaks, gaps = {}, {}, [], []
    for label, slope in SLOPES:
        for rising in (True, False):
            direction = "rise" if rising else "fall"
            delay, peak, last = trip(workdir, header, netlist, slope, rising)
            print(f"trip_{direction}_{label}_ns = {delay * 1e9:.4f}")
            worst[label] = max(worst.get(label, delay), delay)
            gaps.append(rail_gap_pct(last, vdd, high=not rising))
            if label == "120":
                peaks.append(peak)
            else:
                errors[direction] = trip_error(delay, slope)
                print(f"trip_error_{direction}_{label}_mv = {errors[direction] * 1e3:.3f}")
    for label, _ in SLOPES:
        print(f"trip_{label}_ns = {worst[label] * 1e9:.4f}")
    # the earlier direction, negative when cmp flips before the crossing; a late trip is part of t_int
    print(f"trip_error_5_mv = {earlier_error(errors) * 1e3:.3f}")
    print(f"tail_margin_mv = {tail_headroom(workdir, header, netlist) * 1e3:.2f}")

    states = rest_states(workdir, header, netlist, vdd)
    for state, (current, gap) in states.items():
        print(f"inverter_{state}_ua = {current * 1e6:.4f}")
        gaps.append(gap)
    _, rest = worst_rest({state: current for state, (current, _) in states.items()})
    print(f"inverter_rest_ua = {rest * 1e6:.4f}")
    print(f"inverter_peak_ua = {max(peaks) * 1e6:.4f}")
    print(f"inverter_rail_gap_pct = {max(gaps):.4f}")


if __name__ == "__main__":
    main()
