"""Types out the dc bench's level-sweep logs: ngspice print lines with known worst points.

Run it with python3 from any folder, and the logs are written beside it.
"""

import pathlib

HERE = pathlib.Path(__file__).resolve().parent
LABELS = ("100n", "1u", "5u", "20u")
CONDUCTING = {"chg": ("xpr", "xnd"), "dis": ("xnr", "xpd")}

# worst points: pc 6 mV below db at dis 20u vl (4 mV the other way at chg 1u vh), dn 31 mV above
# n0d at chg 100n vh (20 mV below at dis 5u vh), xnr 45 mV out of saturation at dis 5u vl,
# dacb 27 mV above it at chg 20u vh, nc 60 mV out of it at dis 20u vl
NODES = {("dis", "20u", "vl", "pc"): 0.744, ("chg", "1u", "vh", "pc"): 0.754,
         ("chg", "100n", "vh", "dn"): 0.174, ("chg", "100n", "vh", "n0d"): 0.143,
         ("dis", "5u", "vh", "dn"): 0.150, ("dis", "5u", "vh", "n0d"): 0.170}
DEVICES = {("dis", "5u", "vl", "xnr"): (0.065, 0.110), ("chg", "20u", "vh", "dacb"): (0.127, 0.100),
           ("dis", "20u", "vl", "nc"): (0.060, 0.120)}
BASE_NODES = {"pc": 0.750, "db": 0.750, "dn": 0.160, "n0d": 0.160}
BASE_DEVICES = {"steer": (0.300, 0.100), "dac": (0.400, 0.100), "nc": (0.100, 0.050)}

# copies' currents: the 20u point gives -0.02 %/mV for the DAC and +0.14 %/mV for Nc
SENSITIVITY = {"20u": (-0.02, 0.14)}
BASE_SENSITIVITY = (-0.005, 0.05)


def lines():
    out = []
    for label in LABELS:
        for state in ("chg", "dis"):
            for tap in ("vh", "vl"):
                prefix = f"{state}_{label}_{tap}"
                for node, base in BASE_NODES.items():
                    out.append(f"{prefix}_{node} = {NODES.get((state, label, tap, node), base):.6e}")
                for device in (*CONDUCTING[state], "daca", "dacb", "nc"):
                    group = "steer" if device in CONDUCTING[state] else "dac" if device.startswith("dac") else "nc"
                    vds, vdss = DEVICES.get((state, label, tap, device), BASE_DEVICES[group])
                    out.append(f"{prefix}_{device}_vds = {vds:.6e}")
                    out.append(f"{prefix}_{device}_vdss = {vdss:.6e}")
        dac, nc = SENSITIVITY.get(label, BASE_SENSITIVITY)
        for side, sign in (("low", -1), ("high", 1)):
            prefix = f"copy_{label}_{side}"
            out.append(f"{prefix}_pc = {0.75 + sign * 0.01:.6e}")
            out.append(f"{prefix}_dn = {0.16 + sign * 0.01:.6e}")
            # 20 mV between the two sides, so a sensitivity s moves each side by s * 10 %
            out.append(f"{prefix}_dac = {5e-6 * (1 + sign * dac * 10 / 100):.9e}")
            out.append(f"{prefix}_nc = {5e-6 * (1 + sign * nc * 10 / 100):.9e}")
    return out


def main():
    good = lines()
    (HERE / "dc_levels_good.log").write_text("\n".join(good) + "\n")
    (HERE / "dc_levels_missing.log").write_text("\n".join(line for line in good
                                                          if not line.startswith("dis_5u_vl_xnr_vds")) + "\n")
    garbled = [line.replace("= 7.440000e-01", "= 7.44.0e-01") for line in good]
    (HERE / "dc_levels_garbled.log").write_text("\n".join(garbled) + "\n")
    negative = [line.replace("chg_1u_vl_nc_vdss = 5.000000e-02", "chg_1u_vl_nc_vdss = -5.000000e-02") for line in good]
    (HERE / "dc_levels_negative.log").write_text("\n".join(negative) + "\n")


if __name__ == "__main__":
    main()
