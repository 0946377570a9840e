#!/usr/bin/env python3
"""LU.b and the wide-line spacing rules of the SG13G2 layout rules (sections 5.16, 5.17, 5.25, 7.2) on a GDS."""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)

METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

LU_B_UM = 20.0

# name, layer, width above, run above, space (um)
WIDE_RULES = [
    ("m1_e", METAL1, 0.3, 1.0, 0.22),
    ("m1_f", METAL1, 10.0, 10.0, 0.6),
]
for number, layer in zip(range(2, 6), (METAL2, METAL3, METAL4, METAL5)):
    WIDE_RULES += [
        (f"m{number}_e", layer, 0.39, 1.0, 0.24),
        (f"m{number}_f", layer, 10.0, 10.0, 0.6),
    ]
WIDE_RULES.append(("tm2_br", TOPMETAL2, 5.0, 50.0, 5.0))

MAX_LISTED = 10


class RuleError(Exception):
    pass


def open_top(path, top_name=None):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable ({str(error).splitlines()[0]})") from None

    if top_name is not None:
        if not layout.has_cell(top_name):
            raise RuleError(f"{path}: no cell named {top_name}")
        return layout, layout.cell(top_name)
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise RuleError(f"{path}: top cell is ambiguous ({names}), name one")
    return layout, tops[0]


def flat(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def circle(radius, tolerance):
    """Inscribed polygon of a circle, counter-clockwise from its lowest point, and the radius it surely covers."""
    sides = max(16, math.ceil(math.pi * math.sqrt(radius / (2 * tolerance))))
    angles = (2 * math.pi * k / sides - math.pi / 2 for k in range(sides))
    points = [(radius * math.cos(angle), radius * math.sin(angle)) for angle in angles]
    return points, radius * math.cos(math.pi / sides)


def convex_sum(polygon, circle_points):
    """Minkowski sum of a convex polygon and a circle, merging their edges by angle."""
    hull = [(point.x, point.y) for point in polygon.each_point_hull()]
    if sum(x0 * y1 - x1 * y0 for (x0, y0), (x1, y1) in zip(hull, hull[1:] + hull[:1])) < 0:
        hull.reverse()
    lowest = min(range(len(hull)), key=lambda k: (hull[k][1], hull[k][0]))
    hull = hull[lowest:] + hull[:lowest]

    first, second = hull + hull[:2], circle_points + circle_points[:2]
    i = j = 0
    points = []
    while i < len(hull) or j < len(circle_points):
        points.append(db.Point(round(first[i][0] + second[j][0]), round(first[i][1] + second[j][1])))
        cross = ((first[i + 1][0] - first[i][0]) * (second[j + 1][1] - second[j][1])
                 - (first[i + 1][1] - first[i][1]) * (second[j + 1][0] - second[j][0]))
        if cross >= 0 and i < len(hull):
            i += 1
        if cross <= 0 and j < len(circle_points):
            j += 1
    return db.Polygon(points)


def farthest(area, ties):
    """Largest distance in dbu from a point of area to the nearest tie, and a point near it."""
    box = (area + ties).bbox()
    low, high = 0.0, math.hypot(box.width(), box.height()) + 1
    where = area.bbox().center()

    # summed piece by piece, because KLayout's own Minkowski sum is slow with a fine circle
    pieces = ties.decompose_convex_to_region()
    pieces.merged_semantics = False

    # bisect on the radius that covers every point, to 2 dbu
    while high - low > 2:
        middle = (low + high) / 2
        points, covered = circle(middle, max(0.5, (high - low) / 16))
        reach = db.Region()
        for piece in pieces.interacting(area.sized(math.ceil(high))).each():
            reach.insert(convex_sum(piece, points))
        reach.merge()
        left = area - reach
        if left.is_empty():
            high = middle
        else:
            low, where = covered, left.bbox().center()
    return high, where


def latch_up(layout, cell):
    dbu = layout.dbu
    activ = flat(layout, cell, ACTIV)
    psd = flat(layout, cell, PSD)
    digisub = flat(layout, cell, DIGISUB)

    # the kit cuts pwell along the digisub outline
    outside_pwell = flat(layout, cell, NWELL) + flat(layout, cell, PWELL_BLOCK)
    outside_pwell += digisub - digisub.sized(-1)

    nplus = activ - psd - flat(layout, cell, NSD_BLOCK) - outside_pwell
    ties = (activ & psd) - outside_pwell
    nplus.merge()
    ties.merge()

    # a core always holds nmos, so an empty N+ set means a wrong cell or layer
    if nplus.is_empty():
        raise RuleError("LU.b: no N+ active outside NWell, nothing to measure")
    if ties.is_empty():
        raise RuleError(f"LU.b: {nplus.area() * dbu * dbu:.3f} um2 of N+ active and no substrate tie")

    worst, where = farthest(nplus, ties)
    figures = {
        "lu_b_worst_um": worst * dbu,
        "lu_b_nplus_um2": nplus.area() * dbu * dbu,
        "lu_b_ties": ties.count(),
    }
    notes = []
    if worst * dbu > LU_B_UM:
        notes.append(f"LU.b: N+ near ({where.x * dbu:.3f}, {where.y * dbu:.3f}) lies "
                     f"{worst * dbu:.3f} um from the nearest tie")
    return figures, notes


def wide_spacing(layout, cell):
    dbu = layout.dbu
    metals = {layer: flat(layout, cell, layer) for layer in {rule[1] for rule in WIDE_RULES}}
    if all(region.is_empty() for region in metals.values()):
        raise RuleError("wide spacing: no Metal1 to Metal5 or TopMetal2, nothing to measure")
    inductor = flat(layout, cell, IND)

    figures, notes, total = {}, [], 0
    for name, layer, width, run, space in WIDE_RULES:
        metal = metals[layer]
        half = round(width / 2 / dbu)
        space_dbu = round(space / dbu)

        # the kit leaves TopMetal2 under IND out of the wide lines
        base = metal - inductor if layer == TOPMETAL2 else metal
        wide = base.sized(-half).sized(half)

        # unshielded, because a shielded check sees no gap between two wide lines
        pairs = metal.separation_check(wide, space_dbu, False, db.Metrics.Euclidian, None,
                                       round(run / dbu) + 1, None, False)

        # mirrored pairs of two wide lines mark one gap
        markers = pairs.polygons(1)
        markers.merge()
        count = markers.count()
        shortfall = max((space_dbu - pair.distance() for pair in pairs), default=0)

        figures[f"{name}_violations"] = count
        figures[f"{name}_shortfall_um"] = shortfall * dbu
        total += count
        for pair in list(pairs)[:MAX_LISTED]:
            center = pair.bbox().center()
            notes.append(f"{name}: space {pair.distance() * dbu:.3f} um below {space} um "
                         f"near ({center.x * dbu:.3f}, {center.y * dbu:.3f})")

    figures["wide_space_violations"] = total
    return figures, notes


def measure(path, top_name=None):
    layout, cell = open_top(path, top_name)
    figures, notes = latch_up(layout, cell)
    spacing, spacing_notes = wide_spacing(layout, cell)
    figures.update(spacing)
    return figures, notes + spacing_notes


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-line spacing of a GDS")
    parser.add_argument("gds")
    parser.add_argument("top", nargs="?")
    parser.add_argument("--judge", action="store_true",
                        help="exit 1 where LU.b passes 20 um or a wide-line gap falls short")
    args = parser.parse_args(argv)

    try:
        figures, notes = measure(args.gds, args.top)
    except RuleError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.3f}")
    for note in notes:
        print(note, file=sys.stderr)
    if args.judge:
        misses = []
        if figures["lu_b_worst_um"] > LU_B_UM:
            misses.append(f"LU.b reach {figures['lu_b_worst_um']:.3f} um is over {LU_B_UM} um")
        if figures["wide_space_violations"] > 0:
            misses.append(f"{figures['wide_space_violations']} gaps beside wide lines fall short")
        for miss in misses:
            print(f"layout_rules: {miss}")
        print("layout rules " + ("missed" if misses else "met"))
        return 1 if misses else 0
    return 0


if __name__ == "__main__":
    sys.exit(main())
