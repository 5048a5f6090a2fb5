#!/usr/bin/env python3
"""Own measurement of two SG13G2 layout rules on a GDS: latch-up tie distance (LU.b) and wide-metal spacing."""

import math
import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "Activ": (1, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

TIE_REACH_UM = 20.0

# rule, layer, width above which the line is wide, least space, parallel run above which it applies
WIDE_SPACING = [
    ("M1.wide", "Metal1", 0.3, 0.22, 1.0),
    ("M2.wide", "Metal2", 0.39, 0.24, 1.0),
    ("M3.wide", "Metal3", 0.39, 0.24, 1.0),
    ("M4.wide", "Metal4", 0.39, 0.24, 1.0),
    ("M5.wide", "Metal5", 0.39, 0.24, 1.0),
    ("M1.wide10", "Metal1", 10.0, 0.6, 10.0),
    ("M2.wide10", "Metal2", 10.0, 0.6, 10.0),
    ("M3.wide10", "Metal3", 10.0, 0.6, 10.0),
    ("M4.wide10", "Metal4", 10.0, 0.6, 10.0),
    ("M5.wide10", "Metal5", 10.0, 0.6, 10.0),
    ("TM2.wide", "TopMetal2", 5.0, 5.0, 50.0),
]

RULES = ["LU.b"] + [rule[0] for rule in WIDE_SPACING]


class LayoutError(Exception):
    """A layout that cannot be read or measured."""


def region(layout, cell, name):
    layer, datatype = LAYERS[name]
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def disc(radius, points=64):
    """Polygon of a circle, drawn outside the true circle so that no point within reach is missed."""
    scale = 1.0 / math.cos(math.pi / points)
    return db.Polygon([db.Point(round(radius * scale * math.cos(2 * math.pi * k / points)),
                                round(radius * scale * math.sin(2 * math.pi * k / points)))
                       for k in range(points)])


def untied_n_plus(layout, cell):
    """Parts of N+ active outside a well that lie more than 20 um from every substrate tie."""
    active = region(layout, cell, "Activ")
    p_plus = region(layout, cell, "pSD")
    well = region(layout, cell, "NWell")
    n_plus = (active - p_plus) - well
    ties = (active & p_plus) - well
    if n_plus.is_empty():
        return db.Region()
    if ties.is_empty():
        return n_plus
    reach = ties.minkowski_sum(disc(round(TIE_REACH_UM / layout.dbu)))
    return n_plus - reach


def wide_space(layout, cell, layer, width, space, run):
    """Edge pairs where a line wider than width lies closer than space to metal over a run above run."""
    metal = region(layout, cell, layer).merged()
    grow = round(width / 2 / layout.dbu) + 1
    wide = metal.sized(-grow).sized(grow) & metal
    least_run = round(run / layout.dbu) + 1
    found = db.EdgePairs()
    if wide.is_empty():
        return found
    # the plain space check, kept where one side of the pair runs along a wide part of the line
    for pair in metal.space_check(round(space / layout.dbu), False, db.Metrics.Projection,
                                  None, least_run, None).each():
        along = [(db.Edges([edge]) & wide).length() for edge in (pair.first, pair.second)]
        if max(along) >= least_run:
            found.insert(pair)
    return found


def check(layout, cell=None):
    """Violation count of every rule in RULES."""
    cell = cell or layout.top_cell()
    if cell is None:
        raise LayoutError("the layout has no top cell")
    counts = {"LU.b": untied_n_plus(layout, cell).count()}
    for rule, layer, width, space, run in WIDE_SPACING:
        counts[rule] = wide_space(layout, cell, layer, width, space, run).count()
    return counts


def read(path):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable ({error})") from None
    if layout.top_cell() is None:
        raise LayoutError(f"{path}: no single top cell")
    return layout


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: rules.py LAYOUT.gds", file=sys.stderr)
        return 2
    try:
        counts = check(read(argv[0]))
    except LayoutError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    for rule in RULES:
        print(f"{rule} = {counts[rule]}")
    failed = [rule for rule in RULES if counts[rule]]
    print("rules: " + (f"violations of {', '.join(failed)}" if failed else "clean"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
