"""Types out the comparator bench's crowbar test inputs: a trip table and resting-state logs.

Run it with python3 from any folder, and the files are written beside it.
"""

import pathlib

HERE = pathlib.Path(__file__).resolve().parent
CURRENT = "@n.xcmp.xi1p.nsg13_lv_pmos[ids]"

# a 40 uA spike at 5 ns, before the ramp starts at 20 ns, then a 24 uA peak at 23 ns
TRIP = [(0.0, 1e-6), (5e-9, 40e-6), (6e-9, 1e-6), (20e-9, 1e-6), (22e-9, 10e-6), (23e-9, 24e-6),
        (24e-9, 8e-6), (40e-9, 7e-6)]

# supply 1.26 V, taps at 0.46 V and 0.29 V; cmpb 0.029 V at vh_above, 1.16 V at vl_below
REST = {
    "vh_above": (7.09e-6, 0.029, 0.51, 0.46),
    "vh_below": (4.9e-9, 1.2600, 0.24, 0.46),
    "vl_above": (2.99e-6, 0.0088, 0.51, 0.29),
    "vl_below": (1.9e-8, 1.16, 0.24, 0.29),
}


def main():
    lines = [f"{'time':>16s} {'v(cmpb)':>16s} {CURRENT}"]
    lines += [f"{time:16.8e} {1.26 if time < 22e-9 else 0.0:16.8e} {current:16.8e}" for time, current in TRIP]
    (HERE / "crowbar_trip.txt").write_text("\n".join(lines) + "\n")

    rest = []
    for state, values in REST.items():
        rest += [f"{state}_{item} = {value:.6e}" for item, value in zip(("current", "cmpb", "ramp", "ref"), values)]
    (HERE / "crowbar_rest.log").write_text("\n".join(rest) + "\n")
    (HERE / "crowbar_rest_missing.log").write_text("\n".join(line for line in rest
                                                           if not line.startswith("vl_above_ref")) + "\n")
    (HERE / "crowbar_rest_garbled.log").write_text("\n".join(line.replace("vh_above_cmpb = 2.900000e-02",
                                                                          "vh_above_cmpb = 2.9.0e-02")
                                                             for line in rest) + "\n")
    (HERE / "crowbar_rest_outside.log").write_text("\n".join(line.replace("vl_below_cmpb = 1.160000e+00",
                                                                          "vl_below_cmpb = 1.160000e+01")
                                                             for line in rest) + "\n")


if __name__ == "__main__":
    main()
