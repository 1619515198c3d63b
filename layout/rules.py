# ---------------------------------------------------------------------------
#  rules.py   latch-up tie distance and wide-line spacing
# ---------------------------------------------------------------------------
"""Measures two of the kit's rules on drawn GDS files with KLayout's Python
module and prints "CELL.rule = count" lines, then each violation.

    python3 layout/rules.py FILE.gds [FILE.gds ...]

The kit's own deck passes an N+ area that touches the 20 um reach of a tie
anywhere, so LU.b is measured here on every part of the area.
"""

import argparse
import math
import os
import sys

import klayout.db as db

# ---------------------------------------------------------------------------
#  Layers and rules
# ---------------------------------------------------------------------------

ACTIV   = (1, 0)
GATPOLY = (5, 0)
CONT    = (6, 0)
PSD     = (14, 0)
NWELL   = (31, 0)

TIE_REACH_UM = 20.0
CIRCLE_SIDES = 64

# layer, line wider than (um), run above (um), space (um)
WIDE_RULES = [
    ("Metal1",    (8, 0),   0.30,  1.0, 0.22),
    ("Metal1",    (8, 0),  10.0,  10.0, 0.60),
    ("Metal2",    (10, 0),  0.39,  1.0, 0.24),
    ("Metal2",    (10, 0), 10.0,  10.0, 0.60),
    ("Metal3",    (30, 0),  0.39,  1.0, 0.24),
    ("Metal3",    (30, 0), 10.0,  10.0, 0.60),
    ("Metal4",    (50, 0),  0.39,  1.0, 0.24),
    ("Metal4",    (50, 0), 10.0,  10.0, 0.60),
    ("Metal5",    (67, 0),  0.39,  1.0, 0.24),
    ("Metal5",    (67, 0), 10.0,  10.0, 0.60),
    ("TopMetal2", (134, 0), 5.0,  50.0, 5.00),
]


class RuleError(Exception):
    pass


# ---------------------------------------------------------------------------
#  Input
# ---------------------------------------------------------------------------

def read_top(path):
    """The layout and its one top cell."""
    if not os.path.isfile(path):
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: {len(tops)} top cells, expected one")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


# ---------------------------------------------------------------------------
#  LU.b
# ---------------------------------------------------------------------------

def circle(radius_dbu):
    """A polygon inside the circle of this radius, so that its reach is never
    more than the rule's."""
    points = [db.Point(round(radius_dbu * math.cos(2 * math.pi * k / CIRCLE_SIDES) * 0.9999),
                       round(radius_dbu * math.sin(2 * math.pi * k / CIRCLE_SIDES) * 0.9999))
              for k in range(CIRCLE_SIDES)]
    return db.Polygon(points)


def tie_distance(layout, top):
    """Parts of N+ active outside a well that lie over 20 um from every
    contacted P+ substrate tie."""
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    gate = region(layout, top, GATPOLY)
    cont = region(layout, top, CONT)

    nplus = activ - psd - nwell
    ties = ((activ & psd) - nwell - gate).interacting(cont)
    if nplus.is_empty():
        return []
    if ties.is_empty():
        return list(nplus.each())

    reach = circle(TIE_REACH_UM / layout.dbu)
    covered = db.Region()
    for tie in ties.each():
        covered.insert(tie.minkowski_sum(reach, False))
    return list((nplus - covered.merged()).each())


# ---------------------------------------------------------------------------
#  Wide-line spacing
# ---------------------------------------------------------------------------

def wide_spacing(layout, top, layer, width_um, run_um, space_um):
    """Spaces under the rule beside the parts of a layer wider than width
    (a parallel run above run), as edge pairs."""
    metal = region(layout, top, layer)
    if metal.is_empty():
        return []
    half = round(width_um / layout.dbu / 2)
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return []

    space = round(space_um / layout.dbu)
    run = round(run_um / layout.dbu) + 1
    pairs = metal.space_check(space, False, db.Region.Projection, None, run, None)
    wide_edges = wide.edges()
    found = []
    for pair in pairs.each():
        for edge in (pair.first, pair.second):
            if not (db.Edges([edge]) & wide_edges).is_empty():
                found.append(pair)
                break
    return found


# ---------------------------------------------------------------------------
#  Report
# ---------------------------------------------------------------------------

def check(path):
    """Lines of the report and the number of violations."""
    layout, top = read_top(path)
    name = top.name
    scale = layout.dbu
    lines, total = [], 0

    parts = tie_distance(layout, top)
    lines.append(f"{name}.lu_b = {len(parts)}")
    for polygon in parts:
        box = polygon.bbox()
        lines.append(f"  LU.b: N+ over {TIE_REACH_UM:g} um from a tie at "
                     f"({box.left * scale:.3f}, {box.bottom * scale:.3f}) to "
                     f"({box.right * scale:.3f}, {box.top * scale:.3f}) um")
    total += len(parts)

    for label, layer, width, run, space in WIDE_RULES:
        pairs = wide_spacing(layout, top, layer, width, run, space)
        key = f"{label.lower()}_wide_{str(space).replace('.', 'p')}"
        lines.append(f"{name}.{key} = {len(pairs)}")
        for pair in pairs:
            box = pair.bbox()
            lines.append(f"  {label}: space {pair.distance() * scale:.3f} um under {space:g} um beside a line "
                         f"over {width:g} um at ({box.left * scale:.3f}, {box.bottom * scale:.3f}) um")
        total += len(pairs)
    return lines, total


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)

    failed = False
    for path in args.gds:
        try:
            lines, total = check(path)
        except RuleError as error:
            print(f"rules: {error}", file=sys.stderr)
            failed = True
            continue
        print("\n".join(lines))
        failed = failed or total > 0
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
