"""DC currents onto a held ramp: copy ratios, trim steps, charge against discharge, headroom."""

from benches.trim import report_pick
from benches.jitter import supply
from gantry import cell, dc, levels, spice, trim

CHARGE = {"in": "{vdd}", "q": "0", "qb": "{vdd}", "cmp": "0", "cmpb": "{vdd}"}
DISCHARGE = {"in": "0", "q": "{vdd}", "qb": "0", "cmp": "{vdd}", "cmpb": "0"}
CODES = (0, 2, 7, 15)
LEVEL_CURRENTS = (("100n", 100e-9), ("1u", 1e-6), ("5u", 5e-6), ("20u", 20e-6))
STATES = (("chg", CHARGE), ("dis", DISCHARGE))

# operating-point names of the devices whose saturation is judged
DEVICES = {
    "xpr": "xst.xpr.nsg13_lv_pmos",
    "xpd": "xst.xpd.nsg13_lv_pmos",
    "xnr": "xst.xnr.nsg13_lv_nmos",
    "xnd": "xst.xnd.nsg13_lv_nmos",
    "daca": "xa.xf1.nsg13_lv_pmos",
    "dacb": "xb.xf1.nsg13_lv_pmos",
    "nc": "xmir.xnc_1.xtop.nsg13_lv_nmos",
}
CONDUCTING = {"chg": ("xpr", "xnd"), "dis": ("xnr", "xpd")}
NODES = {"pc": "pc", "db": "db", "dn": "dn", "n0d": "xmir.n0d"}
STEP = 0.01

# copies of DAC A and of DAC B with the mirror, their drains held by sources, for the
# drain sensitivity; they hang on gates only, so the held cell does not see them
COPIES = [
    "xas ich pcs t3 t2 t1 t0 vdd 0 trim_dac",
    "vpcs pcs 0 0.75",
    "xbs ich dbs t3 t2 t1 t0 vdd 0 trim_dac",
    "xmirs dbs dns nns von_n von_p vdd 0 ramp_mirror",
    "vdns dns 0 0.17",
]


def deck(header, netlist, code, steps, extra=()):
    """Switch stage, both DACs, the mirror and the divider with the logic held; STEPS are control lines."""
    pins = " ".join(f"t{bit}" for bit in (3, 2, 1, 0))
    lines = [
        "gantry-delay dc",
        header.rstrip(),
        f".include {netlist}",
        "vdd vdd 0 {vdd}",
        "iich ich 0 1u",
        "iihy ihy 0 2u",
        *[f"vt{bit} t{bit} 0 {level}" for bit, level in zip((3, 2, 1, 0), trim.code_pins(code))],
        *[f"v{name} {name} 0 {level}" for name, level in CHARGE.items()],
        "xbias ich ihy vdd 0 ramp_bias",
        f"xa ich pc {pins} vdd 0 trim_dac",
        f"xb ich db {pins} vdd 0 trim_dac",
        "xmir db dn nn von_n von_p vdd 0 ramp_mirror",
        "xst in cmp cmpb q qb pc dn ramp von_n von_p ich vt vh vd vdd 0 steer",
        "xdiv ihy vt vh vl vd vdd 0 divider",
        "vramp ramp 0 0.35",
        *extra,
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


def level_steps(ich, label, vdd):
    """Control lines for one I_ch: each state with the ramp held at each tap."""
    lines = [f"alter iich dc = {ich:.6g}", "op",
             "let tap_vh = v(vh)", "let tap_vl = v(vl)", "set held_vh = $&tap_vh", "set held_vl = $&tap_vl"]
    for state, pins in STATES:
        lines += [f"alter v{pin} dc = {vdd if level == '{vdd}' else 0}" for pin, level in pins.items()]
        for tap in ("vh", "vl"):
            prefix = f"{state}_{label}_{tap}"
            lines += [f"alter vramp dc = $held_{tap}", "op"]
            names = [f"{prefix}_{node}" for node in NODES]
            lines += [f"let {prefix}_{node} = v({path})" for node, path in NODES.items()]
            for device in (*CONDUCTING[state], "daca", "dacb", "nc"):
                for quantity in ("vds", "vdss"):
                    lines.append(f"let {prefix}_{device}_{quantity} = @n.{DEVICES[device]}[{quantity}]")
                    names.append(f"{prefix}_{device}_{quantity}")
            lines.append(f"print {' '.join(names)}")
    return lines


def level_names(label):
    names = []
    for state, _ in STATES:
        for tap in ("vh", "vl"):
            prefix = f"{state}_{label}_{tap}"
            names += [f"{prefix}_{node}" for node in NODES]
            names += [f"{prefix}_{device}_{quantity}" for device in (*CONDUCTING[state], "daca", "dacb", "nc")
                      for quantity in ("vds", "vdss")]
    return names


def copy_steps(ich, label, pc, dn):
    """Control lines for the copies' currents with their drains STEP either side of PC and DN."""
    lines = [f"alter iich dc = {ich:.6g}"]
    for side, sign in (("low", -1), ("high", 1)):
        prefix = f"copy_{label}_{side}"
        lines += [f"alter vpcs dc = {pc + sign * STEP:.6g}", f"alter vdns dc = {dn + sign * STEP:.6g}", "op",
                  f"let {prefix}_pc = v(pcs)", f"let {prefix}_dn = v(dns)",
                  f"let {prefix}_dac = abs(i(vpcs))", f"let {prefix}_nc = abs(i(vdns))",
                  f"print {prefix}_pc {prefix}_dn {prefix}_dac {prefix}_nc"]
    return lines


def copy_names(label):
    return [f"copy_{label}_{side}_{item}" for side in ("low", "high") for item in ("pc", "dn", "dac", "nc")]


def level_figures(values):
    """Drain mismatches, saturation margins and drain sensitivities from the sweep's values."""
    points, margins = [], {"steer": [], "dac": [], "nc": []}
    sensitivity = {"dac": [], "nc": []}
    for label, _ in LEVEL_CURRENTS:
        for state, _ in STATES:
            for tap in ("vh", "vl"):
                prefix = f"{state}_{label}_{tap}"
                points.append({node: values[f"{prefix}_{node}"] for node in NODES})
                for device in (*CONDUCTING[state], "daca", "dacb", "nc"):
                    group = "steer" if device in CONDUCTING[state] else "dac" if device.startswith("dac") else "nc"
                    margins[group].append(levels.saturation_margin(values[f"{prefix}_{device}_vds"],
                                                                   values[f"{prefix}_{device}_vdss"]))
        low, high = f"copy_{label}_low", f"copy_{label}_high"
        for item, node in (("dac", "pc"), ("nc", "dn")):
            sensitivity[item].append(levels.drain_sensitivity_pct_per_mv(
                values[f"{low}_{node}"], values[f"{low}_{item}"], values[f"{high}_{node}"], values[f"{high}_{item}"]))
    return {
        "pc_db_mv": levels.largest_difference(points, "pc", "db") * 1e3,
        "dn_n0d_mv": levels.largest_difference(points, "dn", "n0d") * 1e3,
        "steer_margin_mv": min(margins["steer"]) * 1e3,
        "dac_margin_mv": min(margins["dac"]) * 1e3,
        "nc_margin_mv": min(margins["nc"]) * 1e3,
        "saturation_margin_mv": min(min(group) for group in margins.values()) * 1e3,
        "dac_drain_pct_per_mv": max(abs(value) for value in sensitivity["dac"]),
        "nc_drain_pct_per_mv": max(abs(value) for value in sensitivity["nc"]),
    }


def level_sweep(workdir, header, netlist, code, vdd):
    """dn and pc against the mirror's own drains from 100 nA to 20 uA, then the copies' drain sensitivity."""
    steps, names = [], []
    for label, ich in LEVEL_CURRENTS:
        steps += level_steps(ich, label, vdd)
        names += level_names(label)
    values = spice.read_measures(spice.run(deck(header, netlist, code, steps), workdir, "levels"), names)

    # the copies sit at the charge state's levels with the ramp at vh
    steps, names = [], []
    for label, ich in LEVEL_CURRENTS:
        steps += copy_steps(ich, label, values[f"chg_{label}_vh_pc"], values[f"chg_{label}_vh_dn"])
        names += copy_names(label)
    values.update(spice.read_measures(spice.run(deck(header, netlist, code, steps, COPIES), workdir, "copies"), names))
    return level_figures(values)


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

    for name, value in level_sweep(workdir, header, netlist, code, vdd).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
