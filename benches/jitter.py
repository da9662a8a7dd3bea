"""Estimated rms jitter of one delay at 1 uA and the trimmed code, from .noise of the cell."""

import math
import pathlib
import re
import sys

from gantry import cell, jitter, measure, spice, trim

ICH = 1e-6
FREQUENCIES = "dec 20 1k 10g"
PREFIX = "xdut.xcore"


def core_text(netlist_text):
    """The core's subcircuit as the run's netlist carries it, schematic or extracted."""
    found = re.findall(r"^\.subckt\s+core\s.*?^\.ends\b[^\n]*$", netlist_text,
                       flags=re.MULTILINE | re.IGNORECASE | re.DOTALL)
    if len(found) != 1:
        raise ValueError(f"the netlist holds {len(found)} subcircuits named core, expected one")
    return found[0]


def opened_levels(netlist_text):
    """core and gantry_delay with the ramp node brought out as their last pin, and q after it on gantry_delay."""
    texts = {level.stem: level.read_text() for level in cell.LEVELS}
    core = _open(core_text(netlist_text), "core", [])
    delay = _open(texts["gantry_delay"], "gantry_delay", ["core"], ["ramp", "q"])
    return core + "\n" + delay


def steering_probes(netlist_text):
    """Drain-current probes of the charging (ramp to pc) and discharging (ramp to dn) steering devices."""
    core = core_text(netlist_text)
    probes = {}
    for name, model, end in (("charge", "sg13_lv_pmos", "pc"), ("discharge", "sg13_lv_nmos", "dn")):
        found = [line.split()[0] for line in core.splitlines()
                 if len(line.split()) > 5 and line.split()[5] == model
                 and sorted((line.split()[1], line.split()[3])) == sorted(("ramp", end))]
        if len(found) == 1:
            probes[name] = f"@n.{PREFIX}.{found[0].lower()}.n{model}[ids]"
        elif not found and re.search(r"^X\S*\s.*\ssteer\s*$", core, flags=re.MULTILINE | re.IGNORECASE):
            device = "xpr" if name == "charge" else "xnr"
            probes[name] = f"@n.{PREFIX}.xsteer.{device}.n{model}[ids]"
        else:
            raise ValueError(f"core: {len(found)} {model} devices between ramp and {end}, expected one")
    return probes


def comparator_node(netlist_text):
    """The comparator's gain-stage output, flat in an extracted core."""
    return f"{PREFIX}.xcmp_d2" if re.search(r"\sxcmp_d2\s", core_text(netlist_text)) else f"{PREFIX}.xcmp.d2"


def _open(text, name, children, extra=("ramp",)):
    text, heads = re.subn(rf"^\.subckt\s+{name}\s+(.*?)\s*$", rf".subckt {name}_open \1 {' '.join(extra)}",
                          text, flags=re.MULTILINE | re.IGNORECASE)
    text, ends = re.subn(rf"^\.ends(\s+{name})?\s*$", f".ends {name}_open", text,
                         flags=re.MULTILINE | re.IGNORECASE)
    if heads != 1 or ends != 1:
        raise ValueError(f"{name}: expected one .subckt and one .ends, found {heads} and {ends}")
    for child in children:
        text, uses = re.subn(rf"^(X\S+\s.*?)\s+{child}\s*$", rf"\1 ramp {child}_open", text,
                             flags=re.MULTILINE | re.IGNORECASE)
        if uses != 1:
            raise ValueError(f"{name}: expected one instance of {child}, found {uses}")
    return text


def fixture(header, netlist, *, code, input_source, hold_source, control, nodesets=None, q_hold=None):
    """Whole cell with its ramp node held by a source, IN driven through a copy of out_buffer."""
    pins = " ".join(f"t{bit}" for bit in (3, 2, 1, 0))
    levels = trim.code_pins(code)
    nodesets = {**cell.RAIL_LEVELS, **(nodesets or {})}
    names = sorted(nodesets)
    lines = [
        "gantry-delay jitter bench",
        header.rstrip(),
        f".include {netlist}",
        opened_levels(pathlib.Path(netlist).read_text()),
        "* Sparse 1.3 rather than KLU, which breaks .noise",
        ".option method=gear reltol=1e-4 sparse",
        "",
        "vdd vdd 0 {vdd}",
        "vaux aux 0 {vdd}",
        "",
        "* control currents drawn out of the pins, an ideal sink and 50 fF to VSS each",
        f"iich ich 0 {ICH:.6g}",
        "cich ich 0 50f",
        "iihy ihy 0 2e-06",
        "cihy ihy 0 50f",
        "",
        *[f"vt{bit} t{bit} 0 {level}" for bit, level in zip((3, 2, 1, 0), levels)],
        "",
        f"vsrc src 0 {input_source}",
        "xdrv src in aux 0 out_buffer",
        f"xdut in out ich ihy {pins} vdd 0 ramp qpin gantry_delay_open",
        *([] if q_hold is None else [
            "* q tied to its state through 100 Ohm, which carries no current there; the C-element holds q in",
            "* both states while IN and cmp disagree, and an operating point otherwise may land in the other,",
            "* where q's own inverter holds out against 10 kOhm",
            f"rqhold qpin {q_hold} 100"]),
        "",
        "* ramp held by a source, its current read by a noiseless 1 Ohm CCVS",
        f"vhold ramp 0 {hold_source}",
        "hsense sense 0 vhold 1",
        "",
        "* next cell's IN pin, its switch stage biased by a ramp_bias of its own at 1 uA, and 5 fF",
        "xload out 0 aux lq lqb aux 0 0 lvonn lvonp lich aux aux 0 aux 0 steer",
        "xlbias lich lihy aux 0 ramp_bias",
        "ilich lich 0 1u",
        "ilihy lihy 0 2u",
        "cload out 0 5f",
        "",
        *[".nodeset " + " ".join(f"v({name})={nodesets[name]:.9g}" for name in names[index:index + 8])
          for index in range(0, len(names), 8)],
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        *control,
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def transient(workdir, header, netlist, code):
    """Slope and duration of the rising and falling ramps, and the levels where the ramp parks."""
    nominal = cell.NOMINAL_NS_AT_1U * 1e-9 * 1e-6 / ICH
    period = 8 * nominal
    first = period / 4
    stop = first + 2.5 * period
    ramp = f"v({PREFIX}.ramp)"
    save = ["v(in)", "v(out)", ramp]
    text = cell.deck(header, netlist, ich=ICH, code=code, source=cell.clock(period, first), stop=stop,
                     step=nominal / 100, save=save, table="ramp.txt")
    spice.run(text, workdir, "ramp")
    columns = spice.read_table(pathlib.Path(workdir) / "ramp.txt", ["time", *save])
    time = columns["time"]
    level = max(columns["v(in)"]) / 2
    inputs = measure.crossings(time, columns["v(in)"], level)
    outputs = measure.crossings(time, columns["v(out)"], level)
    start = first + 0.9 * period
    if not measure.edges_ok(measure.pair_edges(inputs, outputs, start, stop)):
        raise spice.SimulationError("the cell missed an edge in the ramp transient")
    runs = jitter.ramp_runs(time, columns[ramp], inputs, start, stop)
    result = {}
    for sense, name in ((1, "rising"), (-1, "falling")):
        chosen = [run for run in runs if run["sense"] == sense]
        if not chosen:
            raise ValueError(f"no {name} ramp in the transient")
        result[name] = {key: sum(run[key] for run in chosen) / len(chosen) for key in ("slope", "ramp_time")}
    result["bottom"] = min(run["begin"] for run in runs if run["sense"] > 0)
    result["top"] = max(run["begin"] for run in runs if run["sense"] < 0)
    return result


def settle(workdir, header, netlist, name, *, code, start_level, level, input_before, input_after):
    """Node voltages of a held state, reached by a transient from a state that is forced.

    The C-element holds q while IN and the comparator disagree, so an operating point
    alone may land in either state, and gmin stepping overpowers the weak keeper.  The
    transient starts with the ramp beyond both taps, where q has one solution, then moves
    IN and the ramp to their levels.  Its last point seeds every node of the .noise run.
    """
    vdd = supply(header)
    before, after = (vdd if high else 0 for high in (input_before, input_after))
    table = f"{name}_settle.txt"
    control = [
        "tran 1n 400n 399n 1n",
        f"wrdata {table} all",
    ]
    text = fixture(header, netlist, code=code,
                   input_source=f"pwl(0 {before:g} 20n {before:g} 21n {after:g})",
                   hold_source=f"pwl(0 {start_level:.9g} 100n {start_level:.9g} 200n {level:.9g})",
                   control=control)
    spice.run(text, workdir, name + "_settle")
    return jitter.final_levels(pathlib.Path(workdir) / table)


def ramp_noise(workdir, header, netlist, code, levels, charging):
    """Ramp current at mid-swing and its noise density, with one steering path conducting."""
    name = "ramp_charge" if charging else "ramp_discharge"
    probes = steering_probes(pathlib.Path(netlist).read_text())
    on, off = (probes["charge"], probes["discharge"]) if charging else (probes["discharge"], probes["charge"])
    hold = (levels["bottom"] + levels["top"]) / 2
    start = levels["bottom"] - 0.02 if charging else levels["top"] + 0.02
    nodes = settle(workdir, header, netlist, name, code=code, start_level=start, level=hold,
                   input_before=not charging, input_after=charging)
    control = [
        "op",
        "let q_level = v(qpin)",
        "let ramp_current = i(vhold)",
        f"let on_device = {on}",
        f"let off_device = {off}",
        "print q_level ramp_current on_device off_device",
        f"noise v(sense) vhold {FREQUENCIES}",
        "setplot noise1",
        f"wrdata {name}.txt onoise_spectrum",
    ]
    level_in = "{vdd}" if charging else "0"
    text = fixture(header, netlist, code=code, input_source=level_in, hold_source=f"dc {hold:.9g} ac 1",
                   control=control, nodesets=nodes, q_hold="0" if charging else "vdd")
    log = spice.run(text, workdir, name)
    values = spice.read_measures(log, ["q_level", "ramp_current", "on_device", "off_device"])
    vdd = supply(header)
    current = values["ramp_current"]
    if (values["q_level"] > vdd / 2) == charging:
        raise spice.SimulationError(f"{name}: q is {values['q_level']:.3g} V, the wrong state")
    if (current > 0) != charging:
        raise spice.SimulationError(f"{name}: ramp current {current:.3g} A flows the wrong way")
    if not 0.8 < abs(values["on_device"]) / abs(current) < 1.25 or abs(values["off_device"]) > 0.01 * abs(current):
        raise spice.SimulationError(f"{name}: the steering devices carry {values['on_device']:.3g} A "
                                    f"and {values['off_device']:.3g} A for {current:.3g} A")
    frequency, density = jitter.spectrum(pathlib.Path(workdir) / f"{name}.txt", "onoise_spectrum")
    return abs(current), frequency, density


def balance(workdir, header, netlist, code, tap, start, stop, q_high):
    """Ramp level at which the comparator output crosses half the supply, from DC sweeps.

    A sweep in 0.5 mV steps from beyond both taps finds the trip, and a second one in
    2 uV steps over 1 mV either side of it finds the balance, which the gain of the stage
    (about 1 V/mV at slow_cold) needs. IN is set so that the C-element keeps q through the trip.
    """
    sense = 1 if stop > start else -1
    coarse = _sweep(workdir, header, netlist, code, f"sweep_{tap}", start, stop, sense * 5e-4, q_high)
    return _sweep(workdir, header, netlist, code, f"sweep_{tap}_fine", coarse - sense * 1e-3,
                  coarse + sense * 1e-3, sense * 2e-6, q_high)


def _sweep(workdir, header, netlist, code, name, start, stop, step, q_high):
    table = f"{name}.txt"
    control = [
        f"save v({PREFIX}.cmp) v(qpin)",
        f"dc vhold {start:.9g} {stop:.9g} {step:.6g}",
        f"wrdata {table} v({PREFIX}.cmp) v(qpin)",
    ]
    level_in = "{vdd}" if q_high else "0"
    text = fixture(header, netlist, code=code, input_source=level_in, hold_source=f"dc {start:.9g}", control=control,
                   q_hold="vdd" if q_high else "0")
    spice.run(text, workdir, name)
    columns = spice.read_table(pathlib.Path(workdir) / table, [f"v({PREFIX}.cmp)", "v(qpin)"])
    sweep = next(iter(columns.values()))
    vdd = supply(header)
    compare = columns[f"v({PREFIX}.cmp)"]
    if any((level > vdd / 2) != q_high for level in columns["v(qpin)"]):
        raise spice.SimulationError(f"{name}: q left its state during the sweep")
    if step < 0:
        sweep, compare = sweep[::-1], compare[::-1]
    found = measure.crossings(sweep, compare, vdd / 2)
    if len(found) != 1:
        raise spice.SimulationError(f"{name}: the comparator crosses {len(found)} times between "
                                    f"{start:.4g} V and {stop:.4g} V")
    return found[0].time


def trip_noise(workdir, header, netlist, code, tap, start, trip, q_high):
    """Noise of the taps and the comparator at one trip, referred to the ramp in V rms.

    IN is held at the level that keeps q, the opposite of a real trip, which leaves the
    comparator, the tap select and the divider as they are at the trip.
    """
    name = "trip_" + tap
    table = f"{name}.txt"
    nodes = settle(workdir, header, netlist, name, code=code, start_level=start, level=trip,
                   input_before=q_high, input_after=q_high)
    control = [
        "op",
        f"let cmp_level = v({PREFIX}.cmp)",
        "let q_level = v(qpin)",
        "print cmp_level q_level",
        f"noise v({comparator_node(pathlib.Path(netlist).read_text())}) vhold {FREQUENCIES}",
        "setplot noise1",
        f"wrdata {table} onoise_spectrum inoise_spectrum",
    ]
    level_in = "{vdd}" if q_high else "0"
    text = fixture(header, netlist, code=code, input_source=level_in, hold_source=f"dc {trip:.9g} ac 1",
                   control=control, nodesets=nodes, q_hold="vdd" if q_high else "0")
    log = spice.run(text, workdir, name)
    values = spice.read_measures(log, ["cmp_level", "q_level"])
    vdd = supply(header)
    if (values["q_level"] > vdd / 2) != q_high:
        raise spice.SimulationError(f"{name}: q is {values['q_level']:.3g} V, the wrong state")
    # a point off balance lowers the stage's gain, so the noise referred to the ramp can only come out higher
    if not 0.1 * vdd < values["cmp_level"] < 0.9 * vdd:
        raise spice.SimulationError(f"{name}: comparator not balanced, cmp at {values['cmp_level']:.3g} V")
    frequency, output = jitter.spectrum(pathlib.Path(workdir) / table, "onoise_spectrum")
    _, referred = jitter.spectrum(pathlib.Path(workdir) / table, "inoise_spectrum")
    gain = jitter.low_gain(frequency, output, referred)
    return jitter.input_sigma(frequency, output, gain), gain


def resistor_check(workdir, header, netlist, temp):
    """Thermal noise of one divider rppd unit against 4kTR, as a ratio."""
    control = [
        "op",
        "let unit_volts = v(a)",
        "print unit_volts",
        "noise v(a) ibias lin 2 1meg 2meg",
        "setplot noise1",
        "wrdata rppd.txt onoise_spectrum",
    ]
    lines = [
        "gantry-delay rppd noise check",
        header.rstrip(),
        f".include {netlist}",
        "* Sparse 1.3 rather than KLU, which breaks .noise",
        ".option sparse",
        "ibias 0 a dc 10u ac 1",
        "xunit a 0 0 rppd w=1u l=12u b=0",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        *control,
        ".endc",
        ".end",
        "",
    ]
    log = spice.run("\n".join(lines), workdir, "rppd")
    resistance = spice.read_measures(log, ["unit_volts"])["unit_volts"] / 10e-6
    _, density = jitter.spectrum(pathlib.Path(workdir) / "rppd.txt", "onoise_spectrum")
    return density[0] / jitter.thermal_density(resistance, temp)


def supply(header):
    found = re.findall(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", header, flags=re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"header has {len(found)} .param vdd lines, expected one")
    return float(found[0])


def temperature(header):
    found = re.findall(r"^\.temp\s+(\S+)\s*$", header, flags=re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"header has {len(found)} .temp lines, expected one")
    return float(found[0])


def main():
    header, netlist, workdir = cell.environment()

    pick, _ = cell.production_trim(workdir, header, netlist)
    code = pick.code

    ratio = resistor_check(workdir, header, netlist, temperature(header))
    if not 0.8 < ratio < 1.25:
        raise spice.SimulationError(f"rppd noise is {ratio:.3g} times 4kTR, so tap noise cannot be trusted")

    ramps = transient(workdir, header, netlist, code)

    # ramp current noise over each ramp
    parts = {}
    for name, charging in (("rising", True), ("falling", False)):
        current, frequency, density = ramp_noise(workdir, header, netlist, code, ramps, charging)
        slope, ramp_time = ramps[name]["slope"], ramps[name]["ramp_time"]
        capacitance = current / slope
        sigma_volts = math.sqrt(jitter.window_variance(frequency, density, ramp_time, capacitance))
        parts[name] = {"ramp": sigma_volts / slope, "slope": slope, "ramp_time": ramp_time,
                       "capacitance": capacitance}

    # taps and comparator at each trip
    trips, levels, gains = {}, {}, {}
    below, above = ramps["bottom"] - 0.02, ramps["top"] + 0.02
    for tap, q_high, start, stop in (("high", False, below, above + 0.1), ("low", True, above, below - 0.1)):
        levels[tap] = balance(workdir, header, netlist, code, tap, start, stop, q_high)
        trips[tap], gains[tap] = trip_noise(workdir, header, netlist, code, tap, start, levels[tap], q_high)

    totals = {name: jitter.delay_sigma(part["ramp"], trips["high"], trips["low"], part["slope"])
              for name, part in parts.items()}
    worst, edge = jitter.worse(totals["rising"], totals["falling"])
    trips_seconds = math.hypot(trips["high"], trips["low"]) / parts[edge]["slope"]

    print(f"estimate from .noise, 1 uA, code {code}; the {edge} delay is the worse")
    print(f"rms_ps = {worst * 1e12:.2f}")
    print(f"rise_ps = {totals['rising'] * 1e12:.2f}")
    print(f"fall_ps = {totals['falling'] * 1e12:.2f}")
    print(f"ramp_ps = {parts[edge]['ramp'] * 1e12:.2f}")
    print(f"trips_ps = {trips_seconds * 1e12:.2f}")
    for tap in ("high", "low"):
        print(f"trip_{tap}_uv = {trips[tap] * 1e6:.1f}")
        print(f"balance_{tap}_mv = {levels[tap] * 1e3:.2f}")
        print(f"trip_{tap}_gain = {gains[tap]:.4g}")
    for name, part in parts.items():
        print(f"slope_{name}_mv_ns = {part['slope'] * 1e-6:.4f}")
        print(f"ramp_time_{name}_ns = {part['ramp_time'] * 1e9:.3f}")
        print(f"c_ramp_{name}_ff = {part['capacitance'] * 1e15:.2f}")
    print(f"rppd_noise_ratio = {ratio:.3f}")
    print(f"code = {code}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        sys.exit(f"jitter: {error}")
