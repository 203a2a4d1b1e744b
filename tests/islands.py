"""Prints each Activ island of a GDS cell: whether it is a ring, and its gates.

Usage: $PYTHON_EXE tests/islands.py GDS CELL
A line a island, bottom to top: 'ring' for a closed loop, else 'row N' with N
the count of gate shapes (GatPoly over Activ) on it.
"""
import sys

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)


def main(path, cell_name):
    layout = db.Layout()
    layout.read(path)
    cell = layout.cell(cell_name)
    if cell is None:
        raise SystemExit(f"islands: no cell {cell_name} in {path}")
    activ = db.Region(cell.begin_shapes_rec(layout.layer(*ACTIV))).merged()
    poly = db.Region(cell.begin_shapes_rec(layout.layer(*GATPOLY))).merged()
    if activ.is_empty():
        raise SystemExit(f"islands: no Activ in {cell_name}")
    islands = sorted(activ.each(), key=lambda p: (p.bbox().bottom, p.bbox().left))
    for island in islands:
        if island.holes() > 0:
            print("ring")
            continue
        gates = (db.Region(island) & poly).merged()
        print(f"row {gates.count()}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: islands.py GDS CELL")
    main(sys.argv[1], sys.argv[2])
