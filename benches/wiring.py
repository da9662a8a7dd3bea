"""Wiring capacitance of the stop-path nets, pc and dn in the reduced extraction of the core."""

import argparse
import os
import pathlib
import sys

from gantry import wiring

DEFAULT = pathlib.Path("build/extracted/core.spice")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", type=pathlib.Path,
                        help="reduced extraction (default: $SIGNOFF_NETLIST, else build/extracted/core.spice)")
    args = parser.parse_args(argv)
    path = args.netlist or pathlib.Path(os.environ.get("SIGNOFF_NETLIST") or DEFAULT)
    try:
        values = wiring.wiring(path.read_text())
    except (OSError, wiring.NetlistError) as error:
        print(f"wiring: {path}: {error}", file=sys.stderr)
        return 1

    for net, farad in values.items():
        print(f"{net}_ff = {farad * 1e15:.3f}")
    net, farad = wiring.worst(values)
    print(f"worst_stop_ff = {farad * 1e15:.3f}")
    print(f"worst stop-path net: {net}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
