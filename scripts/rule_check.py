#!/usr/bin/env python3
import argparse
import dataclasses
import math
import pathlib
import sys

import klayout.db as db

ACTIV = (1, 0)
NSD = (7, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL = (46, 0)
PWELL_BLOCK = (46, 21)
IND = (27, 0)

METALS = {
    "m1": ("Metal1", (8, 0)),
    "m2": ("Metal2", (10, 0)),
    "m3": ("Metal3", (30, 0)),
    "m4": ("Metal4", (50, 0)),
    "m5": ("Metal5", (67, 0)),
    "tm2": ("TopMetal2", (134, 0)),
}

LU_B_LIMIT_UM = 20.0

# the ties grow by a polygon with its vertices on the circle, so a distance off
# the axes reads up to 0.4 nm long at 20 um; the error is on the safe side
DISK_VERTICES = 512

GDS_HEADER = b"\x00\x06\x00\x02"


@dataclasses.dataclass
class WideRule:
    name: str
    layer: str
    width_um: float
    run_um: float
    space_um: float
    excluded: tuple = ()

    @property
    def reach_um(self):
        return 10 * self.space_um


def wide_rules():
    rules = [
        WideRule("m1_wide_space", "m1", 0.3, 1.0, 0.22),
        WideRule("m1_very_wide_space", "m1", 10.0, 10.0, 0.6),
    ]
    for layer in ("m2", "m3", "m4", "m5"):
        rules.append(WideRule(f"{layer}_wide_space", layer, 0.39, 1.0, 0.24))
        rules.append(WideRule(f"{layer}_very_wide_space", layer, 10.0, 10.0, 0.6))
    rules.append(WideRule("tm2_wide_space", "tm2", 5.0, 50.0, 5.0, excluded=(IND,)))
    return rules


class LayoutError(Exception):
    pass


def load_top(path, cell_name):
    path = pathlib.Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    if path.stat().st_size == 0:
        raise LayoutError(f"{path}: empty file")
    with path.open("rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise LayoutError(f"{path}: not a GDS stream")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable GDS ({error})") from None
    if layout.cells() == 0:
        raise LayoutError(f"{path}: holds no cells")

    if cell_name is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(sorted(cell.name for cell in tops))
            raise LayoutError(f"{path}: {len(tops)} top cells ({names}), name one with --cell")
        top = tops[0]
    else:
        top = layout.cell(cell_name)
        if top is None:
            raise LayoutError(f"{path}: no cell named {cell_name}")
    if top.bbox().empty():
        raise LayoutError(f"{path}: cell {top.name} is empty")
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def disk(radius):
    half_step = math.pi / DISK_VERTICES
    vectors = []
    for k in range(DISK_VERTICES):
        angle = 2 * math.pi * k / DISK_VERTICES
        offset = (round(radius * math.cos(angle)), round(radius * math.sin(angle)))
        cone = [(math.cos(edge), math.sin(edge)) for edge in (angle - half_step, angle + half_step)]
        vectors.append((offset, cone))
    return vectors


def support(points, direction):
    return max(points, key=lambda point: point[0] * direction[0] + point[1] * direction[1])


def grown_piece(points, vectors):
    # minkowski sum of a convex piece with the disk: each disk vertex pairs with
    # the piece vertices that are extreme within its angular cone
    outline = []
    for (dx, dy), (lower, upper) in vectors:
        first = support(points, lower)
        last = support(points, upper)
        outline.append(db.Point(first[0] + dx, first[1] + dy))
        if last != first:
            outline.append(db.Point(last[0] + dx, last[1] + dy))
    return db.Polygon(outline)


def grown(pieces, radius):
    vectors = disk(radius)
    result = db.Region()
    for points in pieces:
        result.insert(grown_piece(points, vectors))
    return result


def covered(target, ties, pieces, radius):
    if radius == 0:
        return (target - ties).is_empty()
    return (target - grown(pieces, radius)).is_empty()


def farthest_distance(target, ties, guess):
    # smallest growth of the ties, in database units, that covers every part of target
    pieces = []
    for shape in ties.decompose_trapezoids().each():
        pieces.append([(point.x, point.y) for point in shape.polygon.each_point_hull()])

    # bracket, then halve
    low, high = 0, max(guess, 1)
    while not covered(target, ties, pieces, high):
        low, high = high, 2 * high
    while high - low > 1:
        middle = (low + high) // 2
        if covered(target, ties, pieces, middle):
            high = middle
        else:
            low = middle
    return high


def check_latch_up(layout, top, report):
    dbu = layout.dbu
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)

    # derived layers as in SG13G2 Layout Rules, section 4.2
    chip = db.Region(top.bbox())
    pwell = (chip - (region(layout, top, NWELL) + region(layout, top, PWELL_BLOCK))) + region(layout, top, PWELL)
    nsd = (chip - (psd + region(layout, top, NSD_BLOCK))) + region(layout, top, NSD)
    nplus = activ & nsd & pwell
    ties = activ & psd & pwell

    if nplus.is_empty():
        report.note("lu_b: no N+ active outside N-well, nothing to measure")
        return
    if ties.is_empty():
        report.note("lu_b: N+ active outside N-well but no substrate tie in the cell")
        report.fail()
        return

    worst = farthest_distance(nplus, ties, round(LU_B_LIMIT_UM / dbu))
    worst_um = worst * dbu
    report.value("lu_b_worst_um", worst_um)
    report.value("lu_b_margin_um", LU_B_LIMIT_UM - worst_um)
    if worst_um > LU_B_LIMIT_UM + dbu / 2:
        report.fail()


def wide_part(metal, width):
    # opening by half the width keeps only what is wider than the width
    half = width // 2
    return metal.sized(-half).sized(half) & metal


def check_wide_space(layout, top, rule, report):
    dbu = layout.dbu
    layer_name, layer = METALS[rule.layer]
    metal = region(layout, top, layer)
    wide = metal
    for excluded in rule.excluded:
        wide = wide - region(layout, top, excluded)
    wide = wide_part(wide, round(rule.width_um / dbu))
    if wide.is_empty():
        report.note(f"{rule.name}: no {layer_name} line wider than {rule.width_um:g} um, nothing to measure")
        return

    # measure from the outline of the wide part, edge by edge, so that a notch
    # within the same polygon counts as well as a space to another polygon
    border = metal.edges() & wide
    run = round(rule.run_um / dbu) + 1
    pairs = border.separation_check(metal.edges(), round(rule.reach_um / dbu), False,
                                    db.Metrics.Projection, None, run, None)
    if pairs.is_empty():
        report.note(f"{rule.name}: no space under {rule.reach_um:g} um beside a {layer_name} line "
                    f"wider than {rule.width_um:g} um over a run above {rule.run_um:g} um")
        return

    space_um = min(pair.distance() for pair in pairs.each()) * dbu
    report.value(f"{rule.name}_min_um", space_um)
    report.value(f"{rule.name}_margin_um", space_um - rule.space_um)
    if space_um < rule.space_um - dbu / 2:
        report.fail()


class Report:
    def __init__(self, out):
        self.out = out
        self.passed = True

    def value(self, name, number):
        print(f"{name} = {number:.3f}", file=self.out)

    def note(self, text):
        print(text, file=self.out)

    def fail(self):
        self.passed = False


def main(argv=None, out=None):
    out = out or sys.stdout
    parser = argparse.ArgumentParser(prog="rule_check.py",
                                     description="measure LU.b and the wide-line spacing rules on a GDS file")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    arguments = parser.parse_args(argv)

    try:
        layout, top = load_top(arguments.gds, arguments.cell)
    except LayoutError as error:
        print(f"rule_check: {error}", file=sys.stderr)
        print("rule_check ERROR", file=out)
        return 2

    report = Report(out)
    check_latch_up(layout, top, report)
    for rule in wide_rules():
        check_wide_space(layout, top, rule, report)

    print("rule_check PASS" if report.passed else "rule_check FAIL", file=out)
    return 0 if report.passed else 1


if __name__ == "__main__":
    sys.exit(main())
