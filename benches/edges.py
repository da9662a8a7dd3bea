"""Charge and discharge slopes at 1 uA with the charge moved at dn and pc, and the ramp's stop time at 20 uA, trimmed code."""

import pathlib

from benches.trim import report_pick
from gantry import cell, levels, measure, ramp, spice

PREFIX = "xdut.xcore"
PROBES = (("dn", f"{PREFIX}.dn"), ("pc", f"{PREFIX}.pc"))

# at 1 GHz dn's admittance is capacitive; at typical Im(Y) / omega stays within 3 % from 300 MHz
# to 3 GHz, and below 100 MHz the devices' transconductance adds an apparent capacitance
FREQUENCY = 1e9


def admittance_lines():
    """AC sources on dn and pc and a control block, run ahead of the transient, that draws 1 A out of each in turn."""
    lines = [f"iac{name} {node} 0 dc 0 ac 0" for name, node in PROBES]

    # ngspice runs this block before the deck's own, so the AC sees the transient's starting point
    lines.append(".control")
    for name, node in PROBES:
        lines += [f"alter iac{other} acmag = {1 if other == name else 0}" for other, _ in PROBES]
        lines += [f"ac lin 1 {FREQUENCY:.6g} {FREQUENCY:.6g}",
                  f"let {name}_real = real(v({node}))", f"let {name}_imag = imag(v({node}))",
                  f"print {name}_real {name}_imag"]
    lines.append(".endc")
    return "\n".join(lines)


def ramp_run(workdir, name, header, netlist, ich, code, probes=False):
    """Whole cell over two and a half input periods, the ramp and the selected tap saved.

    With PROBES, dn and pc are saved too and their capacitances are taken at the
    operating point the transient starts from.  Returns the time, the columns,
    the traverses and the capacitances (empty without PROBES).
    """
    nominal = cell.NOMINAL_NS_AT_1U * 1e-9 * 1e-6 / ich
    period = 8 * nominal
    first = period / 4
    stop = first + 2.5 * period
    save = ["v(in)", "v(out)", f"v({PREFIX}.ramp)", f"v({PREFIX}.ref)"]
    if probes:
        save += [f"v({node})" for _, node in PROBES]
    text = cell.deck(header, netlist, ich=ich, code=code, source=cell.clock(period, first), stop=stop,
                     step=nominal / 200, save=save, table=f"{name}.txt", extra=admittance_lines() if probes else "")
    log = spice.run(text, workdir, name)
    columns = spice.read_table(pathlib.Path(workdir) / f"{name}.txt", ["time", *save])
    time = columns["time"]
    inputs = measure.crossings(time, columns["v(in)"], max(columns["v(in)"]) / 2)
    runs = ramp.traverses(time, columns[save[2]], columns[save[3]], inputs, first + 0.9 * period, stop)
    capacitances = {}
    if probes:
        values = spice.read_measures(log, [f"{probe}_{part}" for probe, _ in PROBES for part in ("real", "imag")])
        for probe, _ in PROBES:
            capacitances[probe] = levels.node_capacitance(FREQUENCY, values[f"{probe}_real"], values[f"{probe}_imag"])
    return time, columns, runs, capacitances


def main():
    header, netlist, workdir = cell.environment()
    pick, _ = cell.production_trim(workdir, header, netlist)
    report_pick(pick)

    level = f"v({PREFIX}.ramp)"
    time, columns, runs, capacitances = ramp_run(workdir, "slopes_1u", header, netlist, 1e-6, pick.code, probes=True)
    rising, falling = ramp.slopes(time, columns[level], runs)
    print(f"rising_slope_mv_ns = {rising * 1e-6:.4f}")
    print(f"falling_slope_mv_ns = {falling * 1e-6:.4f}")
    print(f"slope_ratio_pct = {ramp.slope_ratio_pct(rising, falling):.4f}")

    charges = {}
    for probe, node in PROBES:
        print(f"cap_{probe}_ff = {capacitances[probe] * 1e15:.3f}")
        moved = levels.traverse_charges(time, columns[f"v({node})"], runs, capacitances[probe])
        charges[probe] = levels.largest_charge(moved)
        print(f"charge_{probe}_fc = {charges[probe] * 1e15:.4f}")
    print(f"charge_fc = {max(charges.values()) * 1e15:.4f}")

    time, columns, runs, _ = ramp_run(workdir, "stop_20u", header, netlist, 20e-6, pick.code)
    stop_rising, stop_falling = ramp.stop_times(time, columns[level], runs)
    print(f"stop_rising_ns = {stop_rising * 1e9:.4f}")
    print(f"stop_falling_ns = {stop_falling * 1e9:.4f}")
    print(f"stop_ns = {max(stop_rising, stop_falling) * 1e9:.4f}")


if __name__ == "__main__":
    main()
