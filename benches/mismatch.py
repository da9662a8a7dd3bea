"""One mismatch sample: trimmed at typical, rising minus falling delay at 1 uA over their mean."""

from benches.trim import report_pick
from gantry import cell


def main():
    header, netlist, workdir = cell.environment()
    pick, reference = cell.production_trim(workdir, header, netlist)
    report_pick(pick)
    result = cell.trimmed_delay(workdir, header, netlist, pick, reference)
    print(f"delay_ns = {result['delay'] * 1e9:.4f}")
    print(f"rise_fall_pct = {result['rise_fall_pct']:.4f}")


if __name__ == "__main__":
    main()
