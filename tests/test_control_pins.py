import pathlib
import re

import pytest

from benches import comparator, dc, jitter, line
from gantry import cell

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
HEADER = "* typical\n.temp 27\n.param vdd=1.2\n"
BLOCKS = {"gantry_delay", "gantry_delay_open", "core", "ramp_bias", "trim_dac", "ramp_mirror", "steer",
          "comparator", "divider"}
PIN = re.compile(r"^(ich|ihy)\d*$", re.IGNORECASE)


def elements(text):
    """Element lines of a deck outside its control block and subcircuits, continuation lines joined."""
    joined = []
    control = False
    inner = False
    for raw in text.splitlines():
        stripped = raw.strip()
        lower = stripped.lower()
        if lower.startswith(".control"):
            control = True
        elif lower.startswith(".endc"):
            control = False
        elif lower.startswith(".subckt"):
            inner = True
        elif lower.startswith(".ends"):
            inner = False
        elif control or inner or not stripped or stripped.startswith("*"):
            continue
        elif stripped.startswith("+") and joined:
            joined[-1] += " " + stripped[1:]
        else:
            joined.append(stripped)
    return [entry for entry in joined[1:] if not entry.startswith(".")]


def pin_faults(text, sinks):
    """What touches ICH or IHY besides its sink, its capacitance and the cell's own blocks.

    SINKS maps a pin to its stated current; every pin named there must have exactly that sink.
    """
    faults = []
    found = {}
    for entry in elements(text):
        fields = entry.split()
        kind = fields[0][0].lower()
        if kind == "x":
            nodes = [field for field in fields[1:-1] if "=" not in field]
            block = fields[-1] if "=" not in fields[-1] else None
            if any(PIN.match(node) for node in nodes) and block not in BLOCKS:
                faults.append(entry)
            continue
        nodes = fields[1:3]
        pins = [node for node in nodes if PIN.match(node)]
        if not pins:
            continue
        value = " ".join(fields[3:])
        if kind == "i" and nodes[1] == "0" and pins == [nodes[0]]:
            found.setdefault(nodes[0].lower(), []).append(value)
        elif kind == "c" and nodes[1] == "0" and pins == [nodes[0]] and value.lower() == "50f":
            continue
        else:
            faults.append(entry)
    for pin, current in sinks.items():
        values = found.get(pin, [])
        if len(values) != 1 or values[0] != current:
            faults.append(f"{pin}: sinks {values}, expected one of {current}")
    return faults


def cell_netlist(folder):
    path = folder / "cells.spice"
    path.write_text("\n".join((ROOT / "circuit" / f"{name}.sp").read_text() for name in
                              ("ramp_bias", "trim_dac", "ramp_mirror", "steer", "comparator", "divider",
                               "ramp_cap", "out_buffer", "core")))
    return path


# the deck benches

@pytest.mark.parametrize("name, ich", [
    ("function", "pwl(0 0 {tramp} 1u)"),
    ("hold", None),
    ("hold_forced", None),
    ("divide", None),
    ("first_edge", None),
])
def test_static_decks(name, ich):
    text = (ROOT / "benches" / f"{name}.sp").read_text()
    sinks = {} if ich is None else {"ich": ich}
    assert pin_faults(text, sinks) == []
    assert sum(1 for entry in elements(text) if entry.lower().startswith("i") and " ihy " in f" {entry} ") == 1


# the generated decks

def test_cell_deck():
    text = cell.deck(HEADER, "cells.spice", ich=1e-6, code=7, source="0", stop=1e-6, save=["v(out)"], table="t.txt")
    assert pin_faults(text, {"ich": "1e-06", "ihy": "2e-06"}) == []


def test_dc_deck():
    text = dc.deck(HEADER, "cells.spice", 7, ["op"])
    assert pin_faults(text, {"ich": "1u", "ihy": "2u"}) == []


def test_comparator_deck():
    text = "\n".join(comparator.fixture(HEADER, "cells.spice", q="0", qb="{vdd}", ich="1u", ramp=["vramp ramp 0 0.4"],
                                        control=["op"]))
    assert pin_faults(text, {"ich": "1u", "ihy": "2u"}) == []


def test_jitter_deck(tmp_path):
    text = jitter.fixture(HEADER, str(cell_netlist(tmp_path)), code=7, input_source="0", hold_source="0.4",
                          control=["op"])
    assert pin_faults(text, {"ich": "1e-06", "ihy": "2e-06"}) == []


def test_line_deck():
    text, _ = line.deck(HEADER, "cells.spice", 1e-6, 7)
    sinks = {f"{pin}{index}": current for index in range(1, line.CELLS + 1)
             for pin, current in (("ich", "1e-06"), ("ihy", "2u"))}
    assert pin_faults(text, sinks) == []


# the check itself

def test_resistor_on_pin_found():
    faults = pin_faults((CASES / "pins_resistor.sp").read_text(), {"ich": "1u", "ihy": "2u"})
    assert faults == ["rich ich 0 100meg"]


def test_second_sink_found():
    faults = pin_faults((CASES / "pins_two_sinks.sp").read_text(), {"ich": "1u", "ihy": "2u"})
    assert len(faults) == 1 and faults[0].startswith("ihy: sinks")


def test_foreign_instance_found():
    text = (CASES / "pins_two_sinks.sp").read_text().replace("iihy2 ihy 0 10n", "xleak ihy 0 leaker")
    assert pin_faults(text, {"ich": "1u", "ihy": "2u"}) == ["xleak ihy 0 leaker"]


def test_missing_sink_found():
    faults = pin_faults((CASES / "pins_resistor.sp").read_text(), {"ich": "1u", "ihy": "2u", "ich2": "1u"})
    assert faults[-1] == "ich2: sinks [], expected one of 1u"


def test_wrong_current_found():
    faults = pin_faults((CASES / "pins_resistor.sp").read_text().replace("rich ich 0 100meg\n", ""),
                        {"ich": "2u", "ihy": "2u"})
    assert faults == ["ich: sinks ['1u'], expected one of 2u"]
