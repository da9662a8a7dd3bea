"""Delay over the I_ch range at the trimmed code, each point from its own operating point."""

from benches.trim import report_pick
from gantry import cell, measure

POINTS = [("20u", 20e-6), ("10u", 10e-6), ("5u", 5e-6), ("2u", 2e-6),
          ("1u", 1e-6), ("500n", 500e-9), ("200n", 200e-9), ("100n", 100e-9)]


def main():
    header, netlist, workdir = cell.environment()
    pick, reference = cell.production_trim(workdir, header, netlist)
    report_pick(pick)
    delays = []
    for label, current in POINTS:
        if current == 1e-6:
            result = cell.trimmed_delay(workdir, header, netlist, pick, reference)
        else:
            result = cell.delay_run(workdir, f"point_{label}", header, netlist, ich=current, code=pick.code)
        delays.append(result["delay"])
        print(f"delay_{label}_ns = {result['delay'] * 1e9:.4f}")
    print(f"monotonic = {measure.is_monotonic([current for _, current in POINTS], delays)}")


if __name__ == "__main__":
    main()
