#!/usr/bin/env python3
import argparse
import math
import sys

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
CONT = (6, 0)
NWELL = (31, 0)

LU_B_UM = 20.0
# A 64-gon inscribed in the circle reaches 99.88 % of the radius, so the check is strict by 0.024 um at 20 um.
CIRCLE_POINTS = 64

# name, layer, wide above (um), parallel run above (um), least space (um)
WIDE_METAL = [
    ("M1.e", (8, 0), 0.3, 1.0, 0.22),
    ("M1.f", (8, 0), 10.0, 10.0, 0.6),
    ("M2.e", (10, 0), 0.39, 1.0, 0.24),
    ("M2.f", (10, 0), 10.0, 10.0, 0.6),
    ("M3.e", (30, 0), 0.39, 1.0, 0.24),
    ("M3.f", (30, 0), 10.0, 10.0, 0.6),
    ("M4.e", (50, 0), 0.39, 1.0, 0.24),
    ("M4.f", (50, 0), 10.0, 10.0, 0.6),
    ("M5.e", (67, 0), 0.39, 1.0, 0.24),
    ("M5.f", (67, 0), 10.0, 10.0, 0.6),
    ("TM2.bR", (134, 0), 5.0, 50.0, 5.0),
]


class Unreadable(Exception):
    pass


def load(path, cell_name):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise Unreadable(f"cannot read {path}: {error}") from None
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise Unreadable(f"{path} has no cell {cell_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise Unreadable(f"{path} has {len(tops)} top cells; name one with --cell")
        cell = tops[0]
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    found = db.Region(cell.begin_shapes_rec(index))
    found.merge()
    return found


def grown(shapes, radius, dbu):
    r = radius / dbu
    circle = db.Polygon([db.Point(round(r * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                                  round(r * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
                         for k in range(CIRCLE_POINTS)])
    return shapes.minkowski_sum(circle).merged()


# LU.B

def lu_b(layout, cell):
    """Farthest distance (um) from any N+ Activ outside NWell to a pSD substrate tie."""
    dbu = layout.dbu
    activ = region(layout, cell, ACTIV)
    nwell = region(layout, cell, NWELL)
    nplus = (activ - region(layout, cell, PSD) - region(layout, cell, NSD_BLOCK)) - nwell
    # A pSD square without a contact ties nothing.
    ties = ((activ & region(layout, cell, PSD)) - nwell).interacting(region(layout, cell, CONT))
    if nplus.is_empty():
        return 0.0, 0.0
    if ties.is_empty():
        return math.inf, nplus.area() * dbu * dbu

    far = (nplus - grown(ties, LU_B_UM, dbu)).area() * dbu * dbu
    span = (nplus + ties).bbox()
    low, high = 0.0, (span.width() + span.height()) * dbu
    while high - low > 0.01:
        middle = (low + high) / 2
        if (nplus - grown(ties, middle, dbu)).is_empty():
            high = middle
        else:
            low = middle
    return high, far


# WIDE METAL

def wide_metal(layout, cell, layer, wide_um, run_um, space_um):
    """Violations and the least space (um) beside the wide parts of one layer; None where none is closer than the rule."""
    dbu = layout.dbu
    metal = region(layout, cell, layer)
    half = round(wide_um / 2 / dbu)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return 0, None
    pairs = metal.separation_check(wide, round(space_um / dbu), False, db.Metrics.Euclidian, None,
                                   round(run_um / dbu) + 1, None)
    if pairs.is_empty():
        return 0, None
    return pairs.count(), min(pair.distance() for pair in pairs.each()) * dbu


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing on one GDS cell")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    args = parser.parse_args(argv)

    try:
        layout, cell = load(args.gds, args.cell)
    except Unreadable as error:
        print(f"own_rules: {error}", file=sys.stderr)
        return 2

    failed = []
    worst, far = lu_b(layout, cell)
    print(f"lu_b_worst_um = {worst:.3f}")
    print(f"lu_b_far_um2 = {far:.4f}")
    if far > 0:
        failed.append("LU.b")

    for name, layer, wide_um, run_um, space_um in WIDE_METAL:
        count, least = wide_metal(layout, cell, layer, wide_um, run_um, space_um)
        key = name.lower().replace(".", "_")
        print(f"{key}_violations = {count}")
        if count:
            print(f"{key}_least_um = {least:.3f}")
            failed.append(name)

    print(f"own_rules: {cell.name}: " + (f"violated {', '.join(failed)}" if failed else "LU.b and wide-metal spacing met"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
