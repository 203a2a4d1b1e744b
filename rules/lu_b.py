"""Rule LU.b of the SG13G2 layout rules, measured on a cell's GDS: every part
of an N+ area outside an n-well lies within 20 um of a substrate tie.

The kit's deck flags only an N+ device that no sized tie touches at all. Here
the ties are grown by a 20 um disc, and every part of the N+ area left outside
is a violation, reported with its farthest distance from the nearest tie.

Usage: $PYTHON_EXE rules/lu_b.py GDS CELL [GDS CELL ...]
Prints each violation with its place and distance, and a last line with the
count; exits 1 on a violation or a cell that cannot be read.
"""
import math
import sys

import klayout.db as db

from gds import region, run

LIMIT_UM = 20.0
# Sides of the polygon inscribed in the disc; it falls short of the circle by
# 20 um x (1 - cos(pi / 512)), under 0.4 nm
DISC_SIDES = 512
# Step of the points inside a part left outside, at which its distance is
# taken, widened so that a side holds at most SAMPLES of them
SAMPLE_UM = 0.05
SAMPLES = 200


def areas(layout, cell):
    """The N+ areas outside an n-well and the substrate ties (p+ outside one)"""
    activ = region(layout, cell, "activ")
    outside = activ - region(layout, cell, "nwell")
    psd = region(layout, cell, "psd")
    return (outside - psd).merged(), (outside & psd).merged()


def distance(point, ties):
    """Distance in dbu from a point to the nearest tie, 0 inside one"""
    best = None
    for polygon in ties.each():
        if polygon.inside(point):
            return 0.0
        for edge in polygon.each_edge():
            here = edge_distance(point, edge)
            best = here if best is None else min(best, here)
    return best


def edge_distance(point, edge):
    x, y = point.x, point.y
    x1, y1, x2, y2 = edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y
    dx, dy = x2 - x1, y2 - y1
    length = dx * dx + dy * dy
    t = 0.0 if length == 0 else max(0.0, min(1.0, ((x - x1) * dx + (y - y1) * dy) / length))
    return math.hypot(x - (x1 + t * dx), y - (y1 + t * dy))


def farthest(part, ties, step):
    """The largest distance from the ties of the part's corners and of points
    inside it on a grid"""
    points = list(part.each_point_hull())
    for hole in range(part.holes()):
        points += list(part.each_point_hole(hole))
    box = part.bbox()
    step = max(step, box.width() // SAMPLES, box.height() // SAMPLES)
    y = box.bottom + step // 2
    while y < box.top:
        x = box.left + step // 2
        while x < box.right:
            point = db.Point(x, y)
            if part.inside(point):
                points.append(point)
            x += step
        y += step
    return max(distance(point, ties) for point in points)


def check(layout, cell):
    dbu = layout.dbu
    nplus, ties = areas(layout, cell)
    if nplus.is_empty():
        return []
    if ties.is_empty():
        return [f"LU.b at {where(nplus.bbox(), dbu)}: N+ area and no substrate tie in the cell, "
                f"limit {LIMIT_UM:g} um"]
    radius = LIMIT_UM / dbu
    disc = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / DISC_SIDES)),
                                round(radius * math.sin(2 * math.pi * k / DISC_SIDES)))
                       for k in range(DISC_SIDES)])
    reach = ties.minkowski_sum(disc)
    found = []
    for part in (nplus - reach).merged().each():
        far = farthest(part, ties, max(1, round(SAMPLE_UM / dbu))) * dbu
        if far > LIMIT_UM:
            found.append(f"LU.b at {where(part.bbox(), dbu)}: N+ area {far:.3f} um from its nearest "
                         f"substrate tie, limit {LIMIT_UM:g} um")
    return found


def where(box, dbu):
    center = box.center()
    return f"({center.x * dbu:.3f}, {center.y * dbu:.3f})"


if __name__ == "__main__":
    sys.exit(run(sys.argv[1:], "lu_b", check))
