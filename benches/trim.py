"""Production trim at the corner's process, then the delay at 1 uA with the picked code."""

import sys

from gantry import cell


def report_pick(pick):
    print(f"code = {pick.code}")
    print(f"code_exact = {pick.exact:.3f}")
    print(f"code_clamped = {int(pick.clamped)}")
    if pick.clamped:
        print(f"trim pick {pick.exact:.2f} lies outside 0 to 15 and was clamped to {pick.code}", file=sys.stderr)


def main():
    header, netlist, workdir = cell.environment()
    pick, reference = cell.production_trim(workdir, header, netlist)
    result = cell.trimmed_delay(workdir, header, netlist, pick, reference)
    print(f"reference_delay_ns = {reference['delay'] * 1e9:.4f}")
    report_pick(pick)
    print(f"delay_ns = {result['delay'] * 1e9:.4f}")


if __name__ == "__main__":
    main()
