"""The wide-metal space rules of the SG13G2 layout rules, measured between
separate shapes of one layer and within one shape, on a cell's GDS.

A shape's part wider than a rule's width must keep the rule's space from any
other shape of its layer that runs beside it for more than the rule's run, and
from any other part of its own shape that faces it across a notch or a hole
over more than the run. The kit's deck, as signoff runs it, measures a layer
against its own sized copy and so flags no pair of separate shapes, nor a
notch between a shape's wide part and the rest of it; this check measures
both.

Usage: $PYTHON_EXE rules/wide_metal.py GDS CELL [GDS CELL ...]
Prints each violation with its rule, place, space, width and run, and a last
line with the count; exits 1 on a violation or a cell that cannot be read.
"""
import sys

import klayout.db as db

from gds import region, run

# Rule, layers, space, width and run in um: a part wider than the width that
# runs beside another shape for more than the run keeps the space from it
RULES = [
    ("M1.e", ["m1"], 0.22, 0.3, 1.0),
    ("M1.f", ["m1"], 0.6, 10.0, 10.0),
    ("Mn.e", ["m2", "m3", "m4", "m5"], 0.24, 0.39, 1.0),
    ("Mn.f", ["m2", "m3", "m4", "m5"], 0.6, 10.0, 10.0),
    ("TM2.bR", ["tm2"], 5.0, 5.0, 50.0),
]
NAMES = {"m1": "Metal1", "m2": "Metal2", "m3": "Metal3", "m4": "Metal4", "m5": "Metal5",
         "tm2": "TopMetal2"}


def wide_part(polygon, width):
    """The parts of a polygon wider than the width, in dbu"""
    half = width // 2 + 1
    return db.Region(polygon).sized(-half).sized(half) & db.Region(polygon)


def width_at(polygon, edge):
    """The polygon's extent across one of its edges, from the edge's middle"""
    middle = db.Point((edge.p1.x + edge.p2.x) // 2, (edge.p1.y + edge.p2.y) // 2)
    reach = polygon.bbox().width() + polygon.bbox().height()
    if edge.dy() == 0:
        probe = db.Box(middle.x - 1, middle.y - reach, middle.x + 1, middle.y + reach)
    else:
        probe = db.Box(middle.x - reach, middle.y - 1, middle.x + reach, middle.y + 1)
    for piece in (db.Region(probe) & db.Region(polygon)).each():
        box = piece.bbox()
        if box.left <= middle.x <= box.right and box.bottom <= middle.y <= box.top:
            return box.height() if edge.dy() == 0 else box.width()
    return 0


def run_length(pair):
    """The length over which the pair's two edges face each other"""
    first, second = pair.first, pair.second
    if first.dy() == 0:
        low = max(min(first.p1.x, first.p2.x), min(second.p1.x, second.p2.x))
        high = min(max(first.p1.x, first.p2.x), max(second.p1.x, second.p2.x))
    else:
        low = max(min(first.p1.y, first.p2.y), min(second.p1.y, second.p2.y))
        high = min(max(first.p1.y, first.p2.y), max(second.p1.y, second.p2.y))
    return high - low


def notches(polygon, wide, space, length):
    """The pairs of edges of one polygon that face each other across a notch
    or a hole closer than the space and over more than the length, with at
    least one edge on the polygon's wide part: (wide edge, other edge) each,
    the wide edge clipped to the wide part"""
    wide_edges = wide.edges()
    found = []
    pairs = db.Region(polygon).notch_check(space, False, db.Metrics.Projection, None, length + 1)
    for pair in pairs.each():
        for edge, other in ((pair.first, pair.second), (pair.second, pair.first)):
            parts = [part for part in (db.Edges(edge) & wide_edges).each()
                     if run_length(db.EdgePair(part, other)) > length]
            if parts:
                found.append(db.EdgePair(max(parts, key=lambda part: part.length()), other))
                break
    return found


def report(rule, name, kind, polygon, pair, space, dbu):
    """One violation's line: the wide edge is the pair's first"""
    across = width_at(polygon, pair.first)
    center = pair.bbox().center()
    return (f"{rule} {NAMES[name]} at ({center.x * dbu:.3f}, {center.y * dbu:.3f}): "
            f"{kind} {pair.distance() * dbu:.3f} um beside a shape {across * dbu:.3f} um "
            f"wide over a run of {run_length(pair) * dbu:.3f} um, limit {space:g} um")


def check(layout, cell):
    dbu = layout.dbu
    found = []
    seen = set()
    for rule, layers, space, width, length in RULES:
        for name in layers:
            shapes = list(region(layout, cell, name).each())
            for index, polygon in enumerate(shapes):
                wide = wide_part(polygon, round(width / dbu))
                if wide.is_empty():
                    continue
                others = db.Region(shapes[:index] + shapes[index + 1:])
                pairs = wide.separation_check(others, round(space / dbu), False, db.Metrics.Projection,
                                              None, round(length / dbu) + 1)
                for pair in pairs.each():
                    # Two wide shapes find each other; the pair is told once
                    key = (rule, name, str(pair.bbox()), pair.distance())
                    if key in seen:
                        continue
                    seen.add(key)
                    found.append(report(rule, name, "space", polygon, pair, space, dbu))
                for pair in notches(polygon, wide, round(space / dbu), round(length / dbu)):
                    found.append(report(rule, name, "notch", polygon, pair, space, dbu))
    return found


if __name__ == "__main__":
    sys.exit(run(sys.argv[1:], "wide_metal", check))
