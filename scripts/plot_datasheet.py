#!/usr/bin/env python3
"""Draw the datasheet's curves from a sign-off run's bench logs.

usage: plot_datasheet.py [RUN_FOLDER]   (default build/signoff/gantry_delay/spec)
"""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from benches.sweep import POINTS  # noqa: E402
from gantry import spice  # noqa: E402

CORNERS = ["typical", "slow_cold", "slow_hot", "fast_hot"]
OUT = pathlib.Path("doc")


def sweep_curves(run):
    curves = {}
    for corner in CORNERS:
        log = (run / "sweep" / corner / "command.log").read_text()
        names = [f"delay_{label}_ns" for label, _ in POINTS]
        values = spice.read_measures(log, names)
        curves[corner] = [values[name] for name in names]
    return curves


def mismatch_values(run):
    """Rise-to-fall error of every sample that gave one, and the number of samples."""
    folders = sorted((run / "mismatch").glob("typical_sample_*"))
    values = []
    for folder in folders:
        try:
            values.append(spice.read_measures((folder / "command.log").read_text(), ["rise_fall_pct"])["rise_fall_pct"])
        except ValueError as error:
            print(f"{folder.name}: no rise-to-fall error ({error})", file=sys.stderr)
    if not values:
        raise SystemExit(f"no mismatch samples under {run / 'mismatch'}")
    return values, len(folders)


def main():
    run = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/gantry_delay/spec")
    currents = [current * 1e6 for _, current in POINTS]

    figure, axes = plt.subplots(figsize=(5, 3.6), dpi=100)
    for corner, delays in sweep_curves(run).items():
        axes.loglog(currents, delays, marker="o", markersize=3, label=corner)
    axes.axhline(4.0, color="grey", linestyle=":", linewidth=1)
    axes.axhline(200.0, color="grey", linestyle=":", linewidth=1)
    axes.set_ylim(3, 500)
    axes.set_xlabel("I_ch (uA)")
    axes.set_ylabel("delay (ns)")
    axes.set_title("Delay against I_ch, trimmed code (extracted core)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(OUT / "delay_vs_ich.png")

    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    values, samples = mismatch_values(run)
    axes.hist(values, bins=12, color="tab:blue")
    for limit in (-3.0, 3.0):
        axes.axvline(limit, color="grey", linestyle=":", linewidth=1)
    axes.set_xlabel("rising minus falling delay over the mean (%)")
    axes.set_ylabel("samples")
    axes.set_title(f"Rise-to-fall error at 1 uA, {len(values)} of {samples} samples, extracted")
    figure.tight_layout()
    figure.savefig(OUT / "rise_fall_mismatch.png")


if __name__ == "__main__":
    main()
