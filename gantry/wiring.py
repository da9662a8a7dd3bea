"""Wiring capacitance of named nets in the reduced extraction of the core."""

import re

# schematic name of each net and its name in the extraction, where Magic prefixes the
# nets inside a block with the block's instance name
EXTRACTED_NAMES = {
    "cs": "xcmp_cs",
    "d1": "xcmp_d1",
    "d2": "xcmp_d2",
    "cmp": "cmp",
    "cmpb": "cmpb",
    "nandc": "xsteer_nandc",
    "nandd": "xsteer_nandd",
    "chg": "xsteer_chg",
    "dis": "xsteer_dis",
    "gate_pr": "xsteer_gate_pr",
    "gate_pd": "xsteer_gate_pd",
    "gate_nr": "xsteer_gate_nr",
    "gate_nd": "xsteer_gate_nd",
    "q": "q",
    "qb": "qb",
    "pc": "pc",
    "dn": "dn",
}
STOP_PATH = ("cs", "d1", "d2", "cmp", "cmpb", "nandc", "nandd", "chg", "dis",
             "gate_pr", "gate_pd", "gate_nr", "gate_nd", "q", "qb")

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([afpnum]?)$", re.IGNORECASE)


class NetlistError(ValueError):
    pass


def _value(text, number):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"line {number}: unreadable capacitance {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def net_totals(text):
    """Capacitance in F from each net to all other nets, summed over the netlist's capacitors.

    Devices (X lines, the MIM capacitors among them) carry their own capacitance in their
    models and are left out, as are the resistors that tie floating nets.
    """
    totals, subcircuits, capacitors = {}, 0, 0
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        kind = fields[0][0].upper()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            subcircuits += 1
        elif keyword == ".ends" or kind in "XR":
            continue
        elif kind == "C":
            if len(fields) != 4:
                raise NetlistError(f"line {number}: expected C name net net value: {line}")
            first, second = fields[1], fields[2]
            if first == second:
                continue
            farad = _value(fields[3], number)
            for net in (first, second):
                totals[net] = totals.get(net, 0.0) + farad
            capacitors += 1
        else:
            raise NetlistError(f"line {number}: unread line: {line}")
    if subcircuits != 1:
        raise NetlistError(f"{subcircuits} .subckt lines, expected one")
    if not capacitors:
        raise NetlistError("no capacitor in the netlist")
    return totals


def wiring(text, nets=tuple(EXTRACTED_NAMES)):
    """Wiring capacitance in F of each schematic net in NETS; a net missing from the extraction is an error."""
    totals = net_totals(text)
    missing = [net for net in nets if EXTRACTED_NAMES.get(net, net) not in totals]
    if missing:
        names = ", ".join(f"{net} ({EXTRACTED_NAMES.get(net, net)})" for net in missing)
        raise NetlistError(f"no capacitance on {names} in the extraction")
    return {net: totals[EXTRACTED_NAMES.get(net, net)] for net in nets}


def worst(values, nets=STOP_PATH):
    """The net of NETS with the most wiring capacitance, and that capacitance."""
    missing = [net for net in nets if net not in values]
    if missing:
        raise NetlistError(f"no value for {', '.join(missing)}")
    net = max(nets, key=lambda name: values[name])
    return net, values[net]
