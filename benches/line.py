"""Operating point of a line of eight cells, each driving the next one's IN, under three option sets."""

import os
import re

from gantry import cell, spice, trim

CELLS = 8
CURRENTS = (1e-6, 1e-7)
CONVERGENCE_AIDS = ("rshunt", "abstol", "gmin", "chgtol")
NO_CONVERGENCE = re.compile(r"^.*(stepping failed|no convergence|iteration limit).*$", re.IGNORECASE | re.MULTILINE)
VARIANTS = {"signoff": (), "no_shunt": ("rshunt",), "kit": CONVERGENCE_AIDS}


def header_without(header, dropped):
    """The header with the named options taken out of its one .option line that sets rshunt."""
    lines = header.splitlines()
    found = [index for index, line in enumerate(lines)
             if re.match(r"^\.options?\s", line, re.IGNORECASE) and re.search(r"\brshunt\s*=", line, re.IGNORECASE)]
    if len(found) != 1:
        raise ValueError(f"header has {len(found)} .option lines that set rshunt, expected one")
    line = lines[found[0]]
    for name in dropped:
        line, count = re.subn(rf"\s+{name}\s*=\s*\S+", "", line, flags=re.IGNORECASE)
        if count != 1:
            raise ValueError(f"option {name} set {count} times in {lines[found[0]]!r}")
    lines[found[0]] = line
    return "\n".join(lines) + "\n"


def chain(header, netlist, ich, code, cells, source, control):
    """CELLS cells at the same code, each with its own pin currents and driving the next one's IN."""
    pins = " ".join(f"t{bit}" for bit in (3, 2, 1, 0))
    lines = [
        f"gantry-delay line of {cells} cells",
        header.rstrip(),
        f".include {netlist}",
        *[f".include {level}" for level in cell.LEVELS],
        "vdd vdd 0 {vdd}",
        "vaux aux 0 {vdd}",
        *[f"vt{bit} t{bit} 0 {level}" for bit, level in zip((3, 2, 1, 0), trim.code_pins(code))],
        f"vsrc src 0 {source}",
        "xdrv src n0 aux 0 out_buffer",
    ]
    for index in range(1, cells + 1):
        lines += [
            f"iich{index} ich{index} 0 {ich:.6g}",
            f"iihy{index} ihy{index} 0 2u",
            f"xc{index} n{index - 1} n{index} ich{index} ihy{index} {pins} vdd 0 gantry_delay",
        ]
    lines += [
        f"xload n{cells} 0 aux lq lqb aux 0 0 lvonn lvonp lich aux aux 0 aux 0 steer",
        "xlbias lich lihy aux 0 ramp_bias",
        "ilich lich 0 1u",
        "ilihy lihy 0 2u",
        f"cload n{cells} 0 5f",
        ".control",
        *control,
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def deck(header, netlist, ich, code):
    probes = [f"v(n{index})" for index in range(CELLS + 1)]
    probes += [f"v(xc{index}.xcore.ramp)" for index in range(1, CELLS + 1)]
    control = ["op", *[f"print {probe}" for probe in probes]]
    return chain(header, netlist, ich, code, CELLS, "0", control), probes


def judge(values, vdd):
    """Cells whose IN and OUT sit within 10 % of a rail and whose ramp lies between the rails."""
    defined = 0
    for index in range(1, CELLS + 1):
        levels = (values[f"v(n{index - 1})"], values[f"v(n{index})"])
        rails = all(level < 0.1 * vdd or level > 0.9 * vdd for level in levels)
        ramp = values[f"v(xc{index}.xcore.ramp)"]
        if rails and -0.05 <= ramp <= vdd + 0.05:
            defined += 1
    return defined


def main():
    header, netlist, workdir = cell.environment()
    vdd = float(re.search(r"^\.param\s+vdd\s*=\s*(\S+)", header, re.MULTILINE | re.IGNORECASE).group(1))
    # a row's at value reaches the deck as a .param too, so the option set is chosen by its index
    chosen = os.environ.get("SIGNOFF_VARIANT")
    names = list(VARIANTS)
    if chosen is not None:
        try:
            chosen = int(float(chosen)) if float(chosen).is_integer() else -1
        except ValueError:
            chosen = -1
        if not 0 <= chosen < len(names):
            raise SystemExit(f"option set {os.environ['SIGNOFF_VARIANT']!r} is not an index of {' '.join(names)}")
    for index, (variant, dropped) in enumerate(VARIANTS.items()):
        if chosen is not None and chosen != index:
            continue
        for ich in CURRENTS:
            name = f"line_{variant}_{ich * 1e9:.0f}n"
            text, probes = deck(header_without(header, dropped), netlist, ich, trim.REFERENCE_CODE)
            try:
                log = spice.run(text, workdir, name)
                values = spice.read_measures(log, probes)
            except (spice.SimulationError, ValueError) as error:
                log = (workdir / f"{name}.log").read_text(errors="replace")
                if not NO_CONVERGENCE.search(log):
                    raise
                print(f"{name}: {NO_CONVERGENCE.search(log).group(0).strip()}")
                print(f"{name}_converged = 0")
                continue
            print(f"{name}_converged = 1")
            print(f"{name}_cells_defined = {judge(values, vdd)}")
            ramps = " ".join(f"{values[f'v(xc{index}.xcore.ramp)']:.3f}" for index in range(1, CELLS + 1))
            print(f"{name}: ramps {ramps} V")


if __name__ == "__main__":
    main()
