#!/usr/bin/env python3
"""Latch-up tie distance and wide-line spacing on an IHP SG13G2 GDS."""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# GDS layer, datatype
ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
CONT = (6, 0)
METALS = {
    "metal1": (8, 0), "metal2": (10, 0), "metal3": (30, 0),
    "metal4": (50, 0), "metal5": (67, 0), "topmetal2": (134, 0),
}

TIE_REACH_UM = 20.0

# (metal, wider than, run above, space) in um
WIDE_RULES = [
    ("metal1", 0.30, 1.0, 0.22),
    ("metal1", 10.0, 10.0, 0.60),
] + [
    (m, w, r, s) for m in ("metal2", "metal3", "metal4", "metal5")
    for (w, r, s) in ((0.39, 1.0, 0.24), (10.0, 10.0, 0.60))
] + [
    ("topmetal2", 5.0, 50.0, 5.0),
]


class RuleError(Exception):
    pass


def load(path, cell_name=None):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: not readable as a layout ({error})")
    if cell_name:
        if not layout.has_cell(cell_name):
            raise RuleError(f"{path}: no cell {cell_name}")
        top = layout.cell(cell_name)
    else:
        tops = list(layout.each_top_cell())
        if len(tops) != 1:
            raise RuleError(f"{path}: {len(tops)} top cells, name one with --cell")
        top = layout.cell(tops[0])
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    merged = db.Region(top.begin_shapes_rec(index))
    merged.merge()
    return merged


def disk(radius_dbu, sides=64):
    """A polygon inside a circle of the radius: its Minkowski sum reaches no farther."""
    points = [db.Point(round(radius_dbu * math.cos(2 * math.pi * k / sides)),
                       round(radius_dbu * math.sin(2 * math.pi * k / sides))) for k in range(sides)]
    return db.Polygon(points)


def lu_b(layout, top):
    """N+ areas outside NWell with parts beyond the reach of every substrate tie, and the
    counts of N+ areas and ties that were measured."""
    dbu = layout.dbu
    activ = region(layout, top, ACTIV)
    nwell = region(layout, top, NWELL)
    psd = region(layout, top, PSD)
    n_plus = (activ - psd - region(layout, top, NSD_BLOCK)) - nwell
    ties = (activ & psd) - nwell
    ties = ties.interacting(region(layout, top, CONT))
    reach = ties.minkowski_sum(disk(TIE_REACH_UM / dbu)) if not ties.is_empty() else db.Region()
    reach.merge()
    return n_plus - reach, n_plus.count(), ties.count()


def on_wide(edge, wide_grown):
    centre = edge.bbox().center()
    probe = db.Region(db.Box(centre.x - 1, centre.y - 1, centre.x + 1, centre.y + 1))
    return not probe.inside(wide_grown).is_empty()


def wide_space(layout, top, metal, wider_um, run_um, space_um):
    """Edge pairs closer than space_um over a run above run_um, one of them on a wide part."""
    dbu = layout.dbu
    shapes = region(layout, top, METALS[metal])
    half = round(wider_um / dbu / 2)
    # an opening by the width leaves the parts wider than it
    wide = shapes.sized(-half).sized(half)
    if wide.is_empty():
        return [], 0
    wide_grown = wide.sized(2)
    pairs = shapes.space_check(round(space_um / dbu), False, db.Metrics.Projection, None,
                               round(run_um / dbu) + 1, None)
    found = [p for p in pairs.each() if on_wide(p.first, wide_grown) or on_wide(p.second, wide_grown)]
    return found, wide.count()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("--cell")
    args = parser.parse_args(argv)
    try:
        layout, top = load(args.gds, args.cell)
    except RuleError as error:
        print(f"rule_check: {error}", file=sys.stderr)
        return 1
    dbu = layout.dbu
    print(f"rule_check: {args.gds}, cell {top.name}")
    failed = False

    # Tie distance
    lost, areas, ties = lu_b(layout, top)
    print(f"rule_check: LU.b over {areas} N+ areas outside NWell and {ties} substrate ties")
    print(f"lu_b_violations = {lost.count()}")
    for polygon in lost.each():
        box = polygon.bbox()
        print(f"  LU.b: N+ beyond {TIE_REACH_UM:g} um of a tie at ({box.left * dbu:.2f}, {box.bottom * dbu:.2f})"
              f"-({box.right * dbu:.2f}, {box.top * dbu:.2f}) um")
        failed = True

    # Wide-line spacing
    for metal, wider, run, space in WIDE_RULES:
        found, wide = wide_space(layout, top, metal, wider, run, space)
        print(f"rule_check: {metal}, {wide} parts wider than {wider:g} um")
        name = f"wide_space_{metal}_{str(space).replace('.', 'p')}_violations"
        print(f"{name} = {len(found)}")
        for pair in found:
            box = pair.bbox()
            print(f"  {metal} wider than {wider:g} um, run above {run:g} um: space {pair.distance() * dbu:.3f} um"
                  f" < {space:g} um at ({box.left * dbu:.2f}, {box.bottom * dbu:.2f}) um")
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
