"""Testbench around the whole cell, shared by the command benches."""

import os
import pathlib
import re

from gantry import measure, spice, trim

# the on-level loops leave the rails without a DC path of their own, and the operating point
# failed at typical and 200 nA without a starting guess for them
RAIL_LEVELS = {"xdut.xcore.von_n": 0.55, "xdut.xcore.von_p": 0.4}
RAIL_GUESS = ".nodeset " + " ".join(f"v({name})={level:.9g}" for name, level in RAIL_LEVELS.items())

ROOT = pathlib.Path(__file__).resolve().parent.parent
LEVELS = [ROOT / "circuit" / "gantry_delay.sp"]
NOMINAL_NS_AT_1U = 40.0
TRIM_TEMP = 27.0
TRIM_VDD = 1.2


def environment():
    """The run's header, netlist and folder from signoff's variables."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"not run by signoff: {' '.join(missing)} unset")
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    return header, pathlib.Path(os.environ["SIGNOFF_NETLIST"]), pathlib.Path(os.environ["SIGNOFF_DIR"])


def condition(header):
    """Temperature and supply that the header sets."""
    temps = re.findall(r"^\.temp\s+(\S+)\s*$", header, flags=re.MULTILINE | re.IGNORECASE)
    vdds = re.findall(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", header, flags=re.MULTILINE | re.IGNORECASE)
    if len(temps) != 1 or len(vdds) != 1:
        raise ValueError(f"header has {len(temps)} .temp and {len(vdds)} .param vdd lines, expected one each")
    return float(temps[0]), float(vdds[0])


def header_at(header, temp, vdd):
    """The corner's header with its temperature and supply replaced."""
    text, temps = re.subn(r"^\.temp\s+\S+\s*$", f".temp {temp}", header, flags=re.MULTILINE | re.IGNORECASE)
    text, vdds = re.subn(r"^\.param\s+vdd\s*=\s*\S+\s*$", f".param vdd={vdd}", text, flags=re.MULTILINE | re.IGNORECASE)
    if temps != 1 or vdds != 1:
        raise ValueError(f"header has {temps} .temp and {vdds} .param vdd lines, expected one each")
    return text


def deck(header, netlist, *, ich, code, source, stop, save, table, step=1e-9, ihy=2e-6, extra=""):
    """Whole cell, driven through a copy of out_buffer and loaded by the next cell's IN pin and 5 fF."""
    pins = " ".join(f"t{bit}" for bit in (3, 2, 1, 0))
    levels = trim.code_pins(code)
    lines = [
        "gantry-delay bench",
        header.rstrip(),
        f".include {netlist}",
        *[f".include {level}" for level in LEVELS],
        ".option method=gear reltol=1e-4 trtol=1",
        "",
        "vdd vdd 0 {vdd}",
        "vaux aux 0 {vdd}",
        "",
        "* control currents drawn out of the pins, an ideal sink and 50 fF to VSS each",
        f"iich ich 0 {ich:.6g}",
        "cich ich 0 50f",
        f"iihy ihy 0 {ihy:.6g}",
        "cihy ihy 0 50f",
        "",
        *[f"vt{bit} t{bit} 0 {level}" for bit, level in zip((3, 2, 1, 0), levels)],
        "",
        f"vsrc src 0 {source}",
        "xdrv src in aux 0 out_buffer",
        f"xdut in out ich ihy {pins} vdd 0 gantry_delay",
        "",
        "* next cell's IN pin, its switch stage biased by a ramp_bias of its own at 1 uA, and 5 fF",
        "xload out 0 aux lq lqb aux 0 0 lvonn lvonp lich aux aux 0 aux 0 steer",
        "xlbias lich lihy aux 0 ramp_bias",
        "ilich lich 0 1u",
        "ilihy lihy 0 2u",
        "cload out 0 5f",
        "",
        "* the parked ramp has no DC level of its own, so the operating point holds it at VSS, as after power-up",
        ".ic v(xdut.xcore.ramp)=0",
        RAIL_GUESS,
        extra,
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {' '.join(save)}",
        f"tran {step:.4g} {stop:.6g}",
        f"wrdata {table} {' '.join(save)}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def clock(period, first, vdd="{vdd}", edge=1e-9):
    """Square wave that rises first at FIRST."""
    return f"pulse(0 {vdd} {first:.6g} {edge:.3g} {edge:.3g} {period / 2 - edge:.6g} {period:.6g})"


def delay_run(workdir, name, header, netlist, *, ich, code, cycles=2, periods=8):
    """Mean delay and rise-to-fall error of the cell, from an operating point.

    The input period is PERIODS times the nominal delay.  The first rising and falling
    edges bring the loop to its cycle and are not measured.
    """
    nominal = NOMINAL_NS_AT_1U * 1e-9 * 1e-6 / ich
    period = periods * nominal
    first = period / 4
    stop = first + (cycles + 0.5) * period
    table = f"{name}.txt"
    text = deck(header, netlist, ich=ich, code=code, source=clock(period, first), stop=stop,
                step=nominal / 100, save=["v(in)", "v(out)"], table=table)
    spice.run(text, workdir, name)
    columns = spice.read_table(pathlib.Path(workdir) / table, ["time", "v(in)", "v(out)"])
    time = columns["time"]
    vdd_level = max(columns["v(in)"])
    inputs = measure.crossings(time, columns["v(in)"], vdd_level / 2)
    outputs = measure.crossings(time, columns["v(out)"], vdd_level / 2)
    pairs = measure.pair_edges(inputs, outputs, first + period * 0.9, stop)
    mean, rise_fall, rise, fall = measure.cell_delay(pairs)
    return {"delay": mean, "rise_fall_pct": rise_fall, "rise": rise, "fall": fall}


def production_trim(workdir, header, netlist):
    """Trim at the corner's process, 1.2 V and 27 C: one delay at 1 uA and the reference code."""
    trim_header = header_at(header, TRIM_TEMP, TRIM_VDD)
    result = delay_run(workdir, "trim_reference", trim_header, netlist, ich=1e-6, code=trim.REFERENCE_CODE)
    log = (pathlib.Path(workdir) / "trim_reference.log").read_text()
    if "Doing analysis at TEMP = 27" not in log:
        raise spice.SimulationError("trim run did not simulate at 27 C")
    return trim.pick_code(result["delay"] * 1e9), result


def trimmed_delay(workdir, header, netlist, pick, reference):
    """Delay at 1 uA with the picked code at the corner.

    Where the corner is the trim's own condition and the pick is the reference code, the deck
    would be the trim run's again, so the trim run's result is returned.
    """
    if pick.code == trim.REFERENCE_CODE and condition(header) == (TRIM_TEMP, TRIM_VDD):
        return reference
    return delay_run(workdir, "trimmed", header, netlist, ich=1e-6, code=pick.code)
