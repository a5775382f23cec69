#!/usr/bin/env python3
# ==============================================================================
# rules.py  ·  LU.b and wide-line spacing on a GDS
# ==============================================================================

# Layers and rules after the SG13G2 Layout Rules: chapter 2 (layer table),
# section 4.2 (derived layers), sections 5.16, 5.17 and 5.25 (M1.e, M1.f,
# Mn.e, Mn.f, TM2.bR) and section 7.2.2 (LU.b).
#
# PWell is everything outside NWell and PWell:block. N+ Activ is Activ outside
# pSD and nSD:block, and a substrate tie is Activ in pSD inside PWell that a
# Cont lands on. The LU.b distance is Euclidean from every part of an N+ area,
# not just from its nearest edge.
#
# A line is wide where a square of the width limit fits inside it, so a line
# exactly at the limit is not wide. Wide parts are checked against each other
# and against the rest of the metal, over a parallel run beyond the limit.

import argparse
import math
import sys

import klayout.db as db

ACTIV, CONT, NSD_BLOCK, PSD = (1, 0), (6, 0), (7, 21), (14, 0)
NWELL, PWELL_BLOCK, IND = (31, 0), (46, 21), (27, 0)
METALS = [("M1", "Metal1", (8, 0)), ("M2", "Metal2", (10, 0)),
          ("M3", "Metal3", (30, 0)), ("M4", "Metal4", (50, 0)),
          ("M5", "Metal5", (67, 0))]
TOPMETAL2 = (134, 0)

LU_B = 20.0                                    # um, section 7.2.2
# (rule, layer name, layer, min space, wider than, parallel run above), um
SPACING = []
for short, name, layer in METALS:
    e = (0.22, 0.30) if short == "M1" else (0.24, 0.39)   # M1.e / Mn.e
    SPACING.append((short + ".e", name, layer, e[0], e[1], 1.0))
    SPACING.append((short + ".f", name, layer, 0.60, 10.0, 10.0))  # M1.f / Mn.f
SPACING.append(("TM2.bR", "TopMetal2", TOPMETAL2, 5.0, 5.0, 50.0))


class Fail(Exception):
    pass


def load(path, cell_name):
    try:
        with open(path, "rb") as f:
            head = f.read(4)
    except OSError as err:
        raise Fail(f"cannot read {path}: {err.strerror}")
    if head != b"\x00\x06\x00\x02":             # a GDSII HEADER record
        raise Fail(f"{path} is not a GDS file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as err:
        raise Fail(f"cannot read {path}: {err}")
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise Fail(f"no cell '{cell_name}' in {path}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(c.name for c in tops[:5]) + (", ..." if len(tops) > 5 else "") or "none"
            raise Fail(f"{path} has {len(tops)} top cells ({names}); name one with --cell")
        cell = tops[0]
    if cell.bbox().empty():
        raise Fail(f"cell '{cell.name}' is empty: nothing to check")
    return layout, cell


def region(layout, cell, layer):
    """Every shape of layer under cell, flattened and merged."""
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def circle(radius):
    n = 256
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * i / n)),
                                round(radius * math.sin(2 * math.pi * i / n)))
                       for i in range(n)])


def covered(piece, ties, radius):
    return (db.Region(piece) - ties.minkowski_sum(circle(radius))).is_empty()


def farthest(piece, ties, low, dbu):
    """Distance from the farthest point of piece to the nearest tie, in dbu."""
    if ties.is_empty():
        return None
    box = piece.bbox()
    corners = [box.p1, box.p2, db.Point(box.left, box.top), db.Point(box.right, box.bottom)]
    some = next(next(ties.each()).each_point_hull())   # a point on a tie
    high = max(c.distance(some) for c in corners) + 1  # bounds every point of piece
    near = ties.interacting(db.Region(box.enlarged(int(high), int(high))))
    while high - low > max(1, round(0.001 / dbu)):
        mid = (low + high) // 2
        low, high = (low, mid) if covered(piece, near, mid) else (mid, high)
    return high


def lu_b(layout, cell):
    get = lambda layer: region(layout, cell, layer)
    pwell_out = get(NWELL) + get(PWELL_BLOCK)
    activ = get(ACTIV)
    nplus = (activ - get(PSD) - get(NSD_BLOCK)) - pwell_out
    ptap = (activ & get(PSD)) - pwell_out
    ties = ptap.interacting(get(CONT) & ptap)
    limit = round(LU_B / layout.dbu)
    far = nplus if ties.is_empty() else nplus - ties.minkowski_sum(circle(limit))
    found = []
    for piece in far.merged().each():
        d = farthest(piece, ties, limit, layout.dbu)
        found.append((piece.bbox().center(), None if d is None else d * layout.dbu))
    desc = (f"max {LU_B:.3f} um from N+Activ in PWell to a contacted substrate tie "
            f"({nplus.count()} N+ areas, {ties.count()} ties)")
    return desc, found


def wide_space(layout, cell, layer, space, width, run, exclude=None):
    metal = region(layout, cell, layer)
    if exclude is not None:
        metal -= region(layout, cell, exclude)
    half = width / 2 / layout.dbu
    if abs(half - round(half)) > 1e-6:
        raise Fail(f"half of {width} um is off the {layout.dbu} um grid")
    half = round(half)
    wide = metal.sized(-half).sized(half) & metal
    d, proj = round(space / layout.dbu), round(run / layout.dbu) + 1
    args = (False, db.Metrics.Projection, None, proj, None)
    # Two checks, because a wide part facing its own copy in a two-layer check
    # shields itself: wide against wide, then wide against the rest.
    pairs = wide.space_check(d, *args) + wide.separation_check(metal - wide, d, *args)
    found = []
    for spot in pairs.polygons().merged().each():
        near = [p.distance() for p in pairs.each()
                if spot.bbox().contains(p.bbox().center())]
        found.append((spot.bbox().center(), min(near) * layout.dbu))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Measure LU.b and the wide-line spacing rules on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    args = parser.parse_args(argv)
    try:
        layout, cell = load(args.gds, args.cell)
    except Fail as err:
        print(f"rules: {err}", file=sys.stderr)
        return 2
    print(f"rules: {args.gds}, cell {cell.name}, flattened")

    checks = [("LU.b", lambda: lu_b(layout, cell))]
    for rule, name, layer, space, width, run in SPACING:
        desc = (f"min {space:.3f} um beside {name} ({layer[0]}/{layer[1]}) wider than "
                f"{width:.3f} um, parallel run above {run:.3f} um")
        exclude = IND if rule == "TM2.bR" else None
        checks.append((rule, lambda a=(layer, space, width, run, exclude), desc=desc:
                       (desc, wide_space(layout, cell, *a))))

    status = 0
    for rule, check in checks:
        try:
            desc, found = check()
        except Exception as err:           # a rule that cannot run fails
            print(f"{rule}: ERROR, did not run: {err}")
            status = max(status, 3)
            continue
        print(f"{rule}: {desc}: {len(found)} violation(s)")
        for where, dist in found:
            text = "no substrate tie at all" if dist is None else f"{dist:.3f} um"
            print(f"  {rule} at x={where.x * layout.dbu:.3f} y={where.y * layout.dbu:.3f} um: {text}")
        if found:
            status = max(status, 1)
    print("rules: " + ("PASS" if status == 0 else "FAIL"))
    return status


if __name__ == "__main__":
    sys.exit(main())
