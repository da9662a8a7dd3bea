"""DC currents onto a held ramp: copy ratios, trim steps, charge against discharge, headroom."""

from benches.trim import report_pick
from benches.jitter import supply
from gantry import cell, dc, spice, trim

CHARGE = {"in": "{vdd}", "q": "0", "qb": "{vdd}", "cmp": "0", "cmpb": "{vdd}"}
DISCHARGE = {"in": "0", "q": "{vdd}", "qb": "0", "cmp": "{vdd}", "cmpb": "0"}
CODES = (0, 2, 7, 15)


def deck(header, netlist, code, steps):
    """Switch stage, both DACs, the mirror and the divider with the logic held; STEPS are control lines."""
    pins = " ".join(f"t{bit}" for bit in (3, 2, 1, 0))
    lines = [
        "gantry-delay dc",
        header.rstrip(),
        f".include {netlist}",
        "vdd vdd 0 {vdd}",
        "iich ich 0 1u",
        "rich ich 0 100meg",
        "iihy ihy 0 2u",
        "rihy ihy 0 100meg",
        *[f"vt{bit} t{bit} 0 {level}" for bit, level in zip((3, 2, 1, 0), trim.code_pins(code))],
        *[f"v{name} {name} 0 {level}" for name, level in CHARGE.items()],
        "xbias ich ihy vdd 0 ramp_bias",
        f"xa ich pc {pins} vdd 0 trim_dac",
        f"xb ich db {pins} vdd 0 trim_dac",
        "xmir db dn nn von_n von_p vdd 0 ramp_mirror",
        "xst in cmp cmpb q qb pc dn ramp von_n von_p ich vt vh vd vdd 0 steer",
        "xdiv ihy vt vh vl vd vdd 0 divider",
        "vramp ramp 0 0.35",
        ".control",
        *steps,
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def point(name, ich, ramp, levels, vdd, code=None):
    """Control lines for one operating point, printing the ramp current as NAME."""
    lines = [f"alter v{pin} dc = {vdd if level == '{vdd}' else 0}" for pin, level in levels.items()]
    lines += [f"alter iich dc = {ich:.6g}", f"alter vramp dc = {ramp:.6g}"]
    if code is not None:
        lines += [f"alter vt{bit} dc = {vdd if code >> bit & 1 else 0}" for bit in (3, 2, 1, 0)]
    lines += ["op", f"let {name} = abs(i(vramp))", f"print {name}"]
    return lines


def taps(workdir, header, netlist, code, ich):
    log = spice.run(deck(header, netlist, code, [f"alter iich dc = {ich:.6g}", "op",
                                                 "let vh_level = v(vh)", "let vl_level = v(vl)",
                                                 "print vh_level vl_level"]), workdir, f"taps_{ich:.0e}")
    values = spice.read_measures(log, ["vh_level", "vl_level"])
    return values["vh_level"], values["vl_level"]


def main():
    header, netlist, workdir = cell.environment()
    pick, _ = cell.production_trim(workdir, header, netlist)
    report_pick(pick)
    code = pick.code

    vdd = supply(header)
    vh, vl = taps(workdir, header, netlist, code, 1e-6)
    middle = (vh + vl) / 2
    steps, names = [], []

    def add(name, ich, ramp, levels, code=None):
        steps.extend(point(name, ich, ramp, levels, vdd, code))
        names.append(name)

    for label, ich in (("1u", 1e-6), ("200n", 200e-9), ("100n", 100e-9), ("20u", 20e-6)):
        add(f"chg_{label}", ich, middle, CHARGE)
        add(f"dis_{label}", ich, middle, DISCHARGE)
    add("chg_zero", 1e-15, middle, CHARGE)
    add("dis_zero", 1e-15, middle, DISCHARGE)
    add("chg_top", 1e-6, vh, CHARGE)
    add("dis_bottom", 1e-6, vl, DISCHARGE)
    vh_20u, vl_20u = taps(workdir, header, netlist, code, 20e-6)
    add("chg_20u_edge", 20e-6, vh_20u + 0.05, CHARGE)
    add("dis_20u_edge", 20e-6, vl_20u - 0.05, DISCHARGE)
    add("chg_20u_middle", 20e-6, 0.35, CHARGE)
    add("dis_20u_middle", 20e-6, 0.35, DISCHARGE)
    for step_code in CODES:
        add(f"chg_code{step_code}", 100e-9, middle, CHARGE, step_code)
        add(f"dis_code{step_code}", 100e-9, middle, DISCHARGE, step_code)

    log = spice.run(deck(header, netlist, code, steps), workdir, "dc")
    values = spice.read_measures(log, names)

    ratios = []
    for kind in ("chg", "dis"):
        reference = (1e-6, values[f"{kind}_1u"])
        ratios.append(dc.copy_ratio_error_pct([(200e-9, values[f"{kind}_200n"]), (100e-9, values[f"{kind}_100n"])],
                                              reference))
    print(f"copy_ratio_error_pct = {max(ratios):.4f}")
    print(f"zero_input_na = {max(values['chg_zero'], values['dis_zero']) * 1e9:.4f}")
    steps_error = max(dc.step_error_pct({c: values[f"{kind}_code{c}"] for c in CODES}) for kind in ("chg", "dis"))
    print(f"dac_step_error_pct = {steps_error:.4f}")
    print(f"dac_match_pct = {dc.match_pct([values[f'chg_code{c}'] for c in CODES], [values[f'dis_code{c}'] for c in CODES]):.4f}")
    print(f"charge_discharge_pct = {dc.match_pct([values['chg_top']], [values['dis_bottom']]):.4f}")
    loss = max(dc.headroom_loss_pct(values["chg_20u_edge"], values["chg_20u_middle"]),
               dc.headroom_loss_pct(values["dis_20u_edge"], values["dis_20u_middle"]))
    print(f"headroom_loss_20u_pct = {loss:.4f}")


if __name__ == "__main__":
    main()
