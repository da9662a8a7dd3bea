"""One mismatch sample with the kit's mismatch on a single block: trimmed at typical, rise-to-fall error at 1 uA."""

import argparse

from benches.trim import report_pick
from gantry import blocks, cell


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("block")
    args = parser.parse_args(argv)

    header, netlist, workdir = cell.environment()

    # the testbench's driver and load are copies of out_buffer and steer, so they vary with those blocks too
    confined = blocks.confine_mismatch(netlist.read_text(), args.block)
    copy = workdir / f"cells_{args.block}.spice"
    copy.write_text(confined.text)
    print(f"varied_devices = {confined.varied}")
    print(f"fixed_devices = {confined.fixed}")

    pick, reference = cell.production_trim(workdir, header, copy)
    report_pick(pick)
    result = cell.trimmed_delay(workdir, header, copy, pick, reference)
    print(f"delay_ns = {result['delay'] * 1e9:.4f}")
    print(f"rise_fall_pct = {result['rise_fall_pct']:.4f}")


if __name__ == "__main__":
    main()
