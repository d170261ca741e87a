#!/usr/bin/env python3
"""Count violations of two SG13G2 rules in a GDS: substrate-tie reach (LU.b) and the wide-metal spacings."""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

ACTIVE, CONTACT, NWELL, PSD = (1, 0), (6, 0), (31, 0), (14, 0)
TIE_REACH = 20.0

# rule, layer, line wider than, parallel run above, least space (um)
WIDE_SPACING = [
    ("M1.e", (8, 0), 0.3, 1.0, 0.22),
    ("M1.f", (8, 0), 10.0, 10.0, 0.6),
    *((f"M{n}.e", (layer, 0), 0.39, 1.0, 0.24) for n, layer in ((2, 10), (3, 30), (4, 50), (5, 67))),
    *((f"M{n}.f", (layer, 0), 10.0, 10.0, 0.6) for n, layer in ((2, 10), (3, 30), (4, 50), (5, 67))),
    ("TM2.bR", (134, 0), 5.0, 50.0, 5.0),
]


class Unreadable(Exception):
    pass


def read(path, top=None):
    if not Path(path).is_file():
        raise Unreadable(f"no file {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise Unreadable(f"cannot read {path}: {error}") from None
    if top is not None:
        if not layout.has_cell(top):
            raise Unreadable(f"{path} has no cell {top}")
        return layout, layout.cell(top)
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops[:4]) + (", ..." if len(tops) > 4 else "") if tops else "none"
        raise Unreadable(f"{path} must have exactly one top cell, not {len(tops)} ({names}); name one with --top")
    return layout, tops[0]


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    found = db.Region(cell.begin_shapes_rec(index))
    found.merge()
    return found


def disc(radius, points=720):
    """A polygon just outside a circle, so that nothing within the radius is missed."""
    outer = radius / math.cos(math.pi / points)
    return db.Polygon([db.Point(round(outer * math.cos(2 * math.pi * k / points)),
                                round(outer * math.sin(2 * math.pi * k / points))) for k in range(points)])


def tie_reach(layout, cell):
    """N+ areas outside a well that have a part farther than 20 um from every substrate tie."""
    active, well, implant = (region(layout, cell, layer) for layer in (ACTIVE, NWELL, PSD))
    n_plus = active - implant - well
    if n_plus.is_empty():
        return 0
    ties = ((active & implant) - well).interacting(region(layout, cell, CONTACT))
    reach = ties.minkowski_sum(disc(TIE_REACH / layout.dbu)) if not ties.is_empty() else db.Region()
    reach.merge()
    return n_plus.interacting(n_plus - reach).count()


def wide_spacing(layout, cell, layer, width, run, space):
    """Places where an edge of a line wider than width faces other metal closer than space over a run above run."""
    metal = region(layout, cell, layer)
    if metal.is_empty():
        return 0
    half = round(width / 2 / layout.dbu)
    wide = metal.sized(-half).sized(half) & metal
    wide_edges = metal.edges() & wide.edges()
    pairs = wide_edges.separation_check(metal.edges(), round(space / layout.dbu), False, db.Metrics.Projection,
                                        None, round(run / layout.dbu) + 1, None)
    # Two wide lines report their gap from both sides.
    return len({pair.bbox().to_s() for pair in pairs.each()})


def check(path, top=None):
    layout, cell = read(path, top)
    counts = {"LU.b": tie_reach(layout, cell)}
    for name, layer, width, run, space in WIDE_SPACING:
        counts[name] = wide_spacing(layout, cell, layer, width, run, space)
    return counts


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("--top", help="cell to check, when the file has several top cells")
    args = parser.parse_args(argv)
    try:
        counts = check(args.gds, args.top)
    except Unreadable as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    for name, count in counts.items():
        print(f"{name} = {count}")
    failed = sum(counts.values())
    print(f"{failed} violations" if failed else "no violations")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
