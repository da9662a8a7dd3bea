"""Rise-to-fall error after long parks of the ramp: 1 uA at 32 delays a period, 100 nA at 16, trimmed code."""

from benches.trim import report_pick
from gantry import cell

POINTS = (("1u", 1e-6, 32), ("100n", 100e-9, 16))


def main():
    header, netlist, workdir = cell.environment()
    pick, _ = cell.production_trim(workdir, header, netlist)
    report_pick(pick)
    for label, current, periods in POINTS:
        result = cell.delay_run(workdir, f"park_{label}", header, netlist, ich=current, code=pick.code,
                                periods=periods)
        print(f"delay_{label}_ns = {result['delay'] * 1e9:.4f}")
        print(f"rise_fall_{label}_pct = {result['rise_fall_pct']:.4f}")


if __name__ == "__main__":
    main()
