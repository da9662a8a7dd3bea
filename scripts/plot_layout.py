"""Plot of the drawn core for the datasheet, from build/layout/core.gds."""

import pathlib
import sys

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

ROOT = pathlib.Path(__file__).resolve().parent.parent

# drawn from the bottom up: layer and datatype, colour, opacity
LAYERS = [
    ("NWell", (31, 0), "#c9b458", 0.35),
    ("Activ", (1, 0), "#2e8b57", 0.6),
    ("GatPoly", (5, 0), "#c0392b", 0.6),
    ("Metal1", (8, 0), "#3465a4", 0.35),
    ("Metal2", (10, 0), "#8e44ad", 0.3),
    ("Metal3", (30, 0), "#d35400", 0.3),
    ("Metal4", (50, 0), "#16a085", 0.3),
    ("Metal5", (67, 0), "#7f8c8d", 0.3),
    ("MIM", (36, 0), "#e84393", 0.4),
]


def polygons(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    region = db.Region(top.begin_shapes_rec(index)).merged()
    scale = layout.dbu
    return [[(point.x * scale, point.y * scale) for point in polygon.each_point_hull()]
            for polygon in region.each()]


def main(argv):
    gds = pathlib.Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "layout" / "core.gds"
    out = pathlib.Path(argv[2]) if len(argv) > 2 else ROOT / "doc" / "core_layout.png"
    if not gds.is_file():
        sys.exit(f"plot_layout: no layout at {gds}; run make gds first")
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell("core")
    if top is None:
        sys.exit(f"plot_layout: {gds} has no cell named core")

    box = top.dbbox()
    figure, axes = plt.subplots(figsize=(8, 8 * box.height() / box.width()), dpi=110)
    handles = []
    for name, layer, colour, alpha in LAYERS:
        shapes = polygons(layout, top, layer)
        if shapes:
            axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha))
            handles.append(plt.Rectangle((0, 0), 1, 1, color=colour, alpha=alpha, label=name))
    axes.set_xlim(box.left, box.right)
    axes.set_ylim(box.bottom, box.top)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_ylabel("um")
    axes.set_title(f"core, {box.width():.0f} um by {box.height():.0f} um")
    axes.legend(handles=handles, loc="lower right", fontsize=7, ncol=2, framealpha=0.9)
    figure.tight_layout()
    figure.savefig(out)
    print(f"plot_layout: wrote {out}")


if __name__ == "__main__":
    main(sys.argv)
