#!/usr/bin/env python3
"""Latch-up tie distance (LU.b) and wide-line spacing on IHP SG13G2 GDS, measured on each top cell flattened."""

import argparse
import glob
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# GDS layer and datatype, from the Layer Table of the SG13G2 Layout Rules (chapter 2)
ACTIV = (1, 0)
NSD = (7, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL = (46, 0)
PWELL_BLOCK = (46, 21)

# LU.b, SG13G2 Layout Rules, section 7.2.2 (Additional Rules for Substrate and NWell Ties)
LU_B_MAX_UM = 20.0

# The tie is grown by an inscribed polygon of this many vertices, a multiple of four, so a distance
# along an axis is exact and a diagonal one reads at most 1/cos(pi/256) long, 1.5 nm at 20 um.
DISK_VERTICES = 256
DISTANCE_RESOLUTION_UM = 0.002


@dataclass(frozen=True)
class WideSpace:
    rule: str
    width_um: float
    run_um: float
    space_um: float


# wide lines: "wider than" and "run more than" are strict, space is the minimum
METALS = {
    # SG13G2 Layout Rules, section 5.16 (Metal1): M1.e, M1.f
    "m1": ((8, 0), [WideSpace("M1.e", 0.30, 1.0, 0.22), WideSpace("M1.f", 10.0, 10.0, 0.60)]),
    # section 5.17 (Metal(n=2-5)): Mn.e, Mn.f
    "m2": ((10, 0), [WideSpace("M2.e", 0.39, 1.0, 0.24), WideSpace("M2.f", 10.0, 10.0, 0.60)]),
    "m3": ((30, 0), [WideSpace("M3.e", 0.39, 1.0, 0.24), WideSpace("M3.f", 10.0, 10.0, 0.60)]),
    "m4": ((50, 0), [WideSpace("M4.e", 0.39, 1.0, 0.24), WideSpace("M4.f", 10.0, 10.0, 0.60)]),
    "m5": ((67, 0), [WideSpace("M5.e", 0.39, 1.0, 0.24), WideSpace("M5.f", 10.0, 10.0, 0.60)]),
    # section 5.25 (TopMetal2): TM2.bR, not checked within IND
    "tm2": ((134, 0), [WideSpace("TM2.bR", 5.0, 50.0, 5.0)]),
}

RULE_SETS = ("lu_b", "wide_space")
SHOWN_MARKERS = 10


class RuleError(Exception):
    pass


@dataclass
class CellResult:
    name: str
    lu_b_regions: int = 0
    lu_b_distance_um: float | None = 0.0
    lu_b_markers: list | None = None
    wide: dict | None = None


def layer_region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def to_dbu(layout, um):
    return int(round(um / layout.dbu))


def circle(radius):
    return [(int(round(radius * math.cos(2 * math.pi * k / DISK_VERTICES))),
             int(round(radius * math.sin(2 * math.pi * k / DISK_VERTICES))))
            for k in range(DISK_VERTICES)]


def rounded_box(box, points):
    """A box grown by the disk: each quarter of the circle is placed on its own corner."""
    quarter = DISK_VERTICES // 4
    corners = [(box.right, box.top), (box.left, box.top), (box.left, box.bottom), (box.right, box.bottom)]
    hull = []
    for number, (x, y) in enumerate(corners):
        for k in range(number * quarter, (number + 1) * quarter + 1):
            dx, dy = points[k % DISK_VERTICES]
            hull.append(db.Point(x + dx, y + dy))
    return db.Polygon(hull)


def grown(ties, radius):
    if radius <= 0:
        return ties
    points = circle(radius)
    disk = db.Polygon([db.Point(x, y) for x, y in points])

    # ties are nearly always boxes, and a rounded box is five times faster than a general Minkowski sum
    result = db.Region()
    for polygon in ties.each():
        if polygon.is_box():
            result.insert(rounded_box(polygon.bbox(), points))
        else:
            result.insert(polygon.minkowski_sum(disk, False))
    return result.merged()


# lu.b

def substrate_parts(layout, cell):
    """N+ active in PWell and substrate ties, as the Special Layer Configuration (section 4.2) derives them."""
    activ = layer_region(layout, cell, ACTIV)
    psd = layer_region(layout, cell, PSD)
    nwell = layer_region(layout, cell, NWELL)
    everything = db.Region(cell.bbox())

    pwell = (everything - (nwell + layer_region(layout, cell, PWELL_BLOCK))) + layer_region(layout, cell, PWELL)
    nsd = (everything - (psd + layer_region(layout, cell, NSD_BLOCK))) + layer_region(layout, cell, NSD)
    nplus = (activ & nsd) & pwell
    ties = (activ & psd).merged().inside(pwell)
    return activ, nplus.merged(), ties


def uncovered(nplus, ties, radius):
    return (nplus - grown(ties, radius)).merged()


def largest_distance(layout, nplus, ties, limit, markers):
    """Smallest tie growth that covers every N+ point, by bisection, in DBU."""
    if nplus.is_empty():
        return 0
    if markers.is_empty():
        low, high, remaining = 0, limit, nplus
    else:
        box = nplus.bbox() + ties.bbox()
        low, high, remaining = limit, int(math.ceil(math.hypot(box.width(), box.height()))) + 1, markers

    # what a smaller growth covers stays covered, so only the rest and the ties near it are grown again
    step = max(1, to_dbu(layout, DISTANCE_RESOLUTION_UM))
    while high - low > step:
        middle = (low + high) // 2
        near = ties.interacting(remaining.sized(high))
        left = uncovered(remaining, near, middle)
        if left.is_empty():
            high = middle
        else:
            low, remaining = middle, left
    return high


def measure_lu_b(layout, cell, result):
    activ, nplus, ties = substrate_parts(layout, cell)
    if activ.is_empty():
        raise RuleError(f"cell {cell.name} has no Activ {ACTIV[0]}/{ACTIV[1]}, so LU.b cannot be measured")

    limit = to_dbu(layout, LU_B_MAX_UM)
    if ties.is_empty():
        # N+ with no tie at all is a violation with no finite distance
        result.lu_b_regions = nplus.count()
        result.lu_b_distance_um = None if result.lu_b_regions else 0.0
        result.lu_b_markers = list(nplus.each())
        return
    markers = uncovered(nplus, ties, limit)
    result.lu_b_regions = markers.count()
    result.lu_b_markers = list(markers.each())
    result.lu_b_distance_um = largest_distance(layout, nplus, ties, limit, markers) * layout.dbu


# wide-line spacing

def wide_space_markers(layout, metal, rule):
    """Spaces under rule.space_um between a wide part's outline and any metal edge facing it."""
    half = to_dbu(layout, rule.width_um) // 2
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return db.Region()

    # only the wide part's outline that is also the metal's outline faces a space
    outline = metal.edges()
    wide_edges = wide.edges() & outline

    # projection metrics measure the run where the edges face each other, and min_projection is inclusive
    pairs = wide_edges.separation_check(outline, to_dbu(layout, rule.space_um), False, db.Edges.Projection,
                                        None, to_dbu(layout, rule.run_um) + 1, None)
    return pairs.polygons().merged()


def measure_wide_space(layout, cell, result):
    present = False
    result.wide = {}
    inductor = layer_region(layout, cell, IND)
    for group, (layer, rules) in METALS.items():
        metal = layer_region(layout, cell, layer)
        present = present or not metal.is_empty()
        markers = db.Region()
        for rule in rules:
            markers += wide_space_markers(layout, metal, rule)
        markers = markers.merged()
        if group == "tm2":
            markers = (markers - inductor).merged()
        result.wide[group] = list(markers.each())
    if not present:
        names = ", ".join(f"{layer[0]}/{layer[1]}" for layer, _ in METALS.values())
        raise RuleError(f"cell {cell.name} has none of the metals {names}")


# reading and reporting

def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable ({error})") from error
    tops = list(layout.top_cells())
    if not tops:
        raise RuleError(f"{path}: no top cell")
    return layout, tops


def measure_file(path, rule_sets):
    layout, tops = read_layout(path)
    results = []
    for cell in tops:
        result = CellResult(cell.name)
        if "lu_b" in rule_sets:
            measure_lu_b(layout, cell, result)
        if "wide_space" in rule_sets:
            measure_wide_space(layout, cell, result)
        results.append((layout, result))
    return results


def expanded(arguments):
    """Patterns are expanded here as well, because a caller may pass them unexpanded."""
    paths = []
    for argument in arguments:
        if glob.has_magic(argument):
            matches = sorted(glob.glob(argument))
            if not matches:
                raise RuleError(f"{argument}: matches no file")
            paths += matches
        else:
            paths.append(argument)
    return paths


def describe(layout, polygons):
    shown = []
    for polygon in polygons[:SHOWN_MARKERS]:
        box = polygon.bbox().to_dtype(layout.dbu)
        shown.append(f"({box.left:.3f},{box.bottom:.3f};{box.right:.3f},{box.top:.3f})")
    more = len(polygons) - len(shown)
    return " ".join(shown) + (f" and {more} more" if more > 0 else "")


def report(path, layout, result, rule_sets):
    where = f"{path}:{result.name}"
    if "lu_b" in rule_sets:
        distance = "no substrate tie" if result.lu_b_distance_um is None else f"{result.lu_b_distance_um:.3f} um"
        print(f"{where}: LU.b {result.lu_b_regions} region(s), farthest N+ {distance}", file=sys.stderr)
        if result.lu_b_regions:
            print(f"{where}: LU.b at {describe(layout, result.lu_b_markers)}", file=sys.stderr)
    if "wide_space" in rule_sets:
        for group, markers in result.wide.items():
            if markers:
                print(f"{where}: wide space {group} at {describe(layout, markers)}", file=sys.stderr)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--rules", default=",".join(RULE_SETS),
                        help="comma-separated subset of " + ", ".join(RULE_SETS))
    args = parser.parse_args(argv)
    rule_sets = [name for name in args.rules.split(",") if name]
    unknown = [name for name in rule_sets if name not in RULE_SETS]
    if unknown or not rule_sets:
        print(f"rules: unknown rule set {', '.join(unknown) or '(none)'}", file=sys.stderr)
        return 2

    # measure everything before printing, so a bad file leaves no figure
    measured = []
    try:
        for path in expanded(args.gds):
            for layout, result in measure_file(path, rule_sets):
                measured.append((path, layout, result))
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1

    for path, layout, result in measured:
        report(path, layout, result, rule_sets)

    if "lu_b" in rule_sets:
        print(f"lu_b_violations = {sum(result.lu_b_regions for _, _, result in measured)}")
        distances = [result.lu_b_distance_um for _, _, result in measured]
        if None in distances:
            print("rules: N+ without any substrate tie, so no largest distance is printed", file=sys.stderr)
        else:
            print(f"lu_b_max_distance_um = {max(distances):.3f}")
    if "wide_space" in rule_sets:
        for group in METALS:
            print(f"wide_space_{group}_violations = {sum(len(result.wide[group]) for _, _, result in measured)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
