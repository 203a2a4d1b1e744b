"""Prints the smallest space between two separate Metal5 shapes that are both
wider than 10 um and face each other over more than 10 um, in um, or 'none'.

Usage: $PYTHON_EXE tests/plate_space.py GDS CELL
Exits 1 when the file or the cell cannot be read.
"""
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "rules"))
from structure import Unreadable, read_cell  # noqa: E402

METAL5 = (67, 0)
WIDE_UM = 10.0
REACH_UM = 5.0


def smallest_space(path, name):
    try:
        layout, cell = read_cell(path, name)
    except Unreadable as error:
        raise SystemExit(f"plate_space: {error}")
    wide = round(WIDE_UM / layout.dbu)
    metal = db.Region(cell.begin_shapes_rec(layout.layer(*METAL5))).merged()
    plates = db.Region([polygon for polygon in metal.each()
                        if min(polygon.bbox().width(), polygon.bbox().height()) > wide])
    pairs = plates.isolated_check(round(REACH_UM / layout.dbu), False, db.Metrics.Projection,
                                  None, wide + 1)
    spaces = [pair.distance() * layout.dbu for pair in pairs.each()]
    return min(spaces) if spaces else None


def main(arguments):
    if len(arguments) != 2:
        raise SystemExit("usage: plate_space.py GDS CELL")
    space = smallest_space(*arguments)
    print("none" if space is None else f"{space:.3f}")


if __name__ == "__main__":
    main(sys.argv[1:])
