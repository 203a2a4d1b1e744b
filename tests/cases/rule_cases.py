"""Deliberate test layouts for rules/lu_b.py and rules/wide_metal.py, drawn at
test time into a GDS with one cell named after the case. Sizes are in um.

Usage: $PYTHON_EXE tests/cases/rule_cases.py OUT.gds CELL CASE [ARGUMENTS...]
  lines LAYER WIDTH OTHER SPACE RUN   a shape WIDTH wide and RUN + 2 long, and
                                      beside it, SPACE away, one OTHER wide
                                      that runs RUN along it
  joined LAYER WIDTH OTHER SPACE RUN [open]
                                      the two shapes of lines, joined by a
                                      1 um tab across each end of the space
                                      into one shape with a hole SPACE wide
                                      and RUN long, or by the lower tab only
                                      into a notch, if open
  ties NEAR FAR [far-first]           an N+ area 1 um square, a tie 1 um
                                      square NEAR um left of its far corner
                                      and one FAR um right of its near corner
  alone                               an N+ area and no tie
  between GAP                         ties at either end of an N+ strip that
                                      fills the GAP between them
  well                                N+ inside an n-well, 30 um from a tie
  empty                               the cell and nothing in it
"""
import sys

import klayout.db as db

LAYERS = {"activ": (1, 0), "psd": (14, 0), "nwell": (31, 0), "m1": (8, 0), "m2": (10, 0),
          "m3": (30, 0), "m4": (50, 0), "m5": (67, 0), "tm2": (134, 0)}


def box(cell, layout, layer, x0, y0, x1, y1):
    index = layout.layer(*LAYERS[layer])
    cell.shapes(index).insert(db.DBox(x0, y0, x1, y1))


def tie(cell, layout, x0, y0, x1, y1):
    box(cell, layout, "activ", x0, y0, x1, y1)
    box(cell, layout, "psd", x0, y0, x1, y1)


def draw(layout, cell, case, arguments):
    if case in ("lines", "joined"):
        layer = arguments[0]
        width, other, space, run = (float(value) for value in arguments[1:5])
        right = width + space + other
        box(cell, layout, layer, 0, 0, width, run + 2)
        box(cell, layout, layer, width + space, 1, right, 1 + run)
        if case == "joined":
            box(cell, layout, layer, width, 0, right, 1)
            if arguments[5:] != ["open"]:
                box(cell, layout, layer, width, 1 + run, right, run + 2)
    elif case == "ties":
        near, far = float(arguments[0]), float(arguments[1])
        box(cell, layout, "activ", 0, 0, 1, 1)
        shapes = [(1 - near - 1, 0, 1 - near, 1), (far, 0, far + 1, 1)]
        if arguments[2:] == ["far-first"]:
            shapes.reverse()
        for shape in shapes:
            tie(cell, layout, *shape)
    elif case == "alone":
        box(cell, layout, "activ", 0, 0, 2, 2)
    elif case == "between":
        gap = float(arguments[0])
        tie(cell, layout, -1, 0, 0, 1)
        tie(cell, layout, gap, 0, gap + 1, 1)
        box(cell, layout, "activ", 0, 0, gap, 1)
    elif case == "well":
        box(cell, layout, "nwell", -2, -2, 3, 3)
        box(cell, layout, "activ", 0, 0, 1, 1)
        tie(cell, layout, 30, 0, 31, 1)
    elif case != "empty":
        raise SystemExit(f"rule_cases: no case {case}")


def main(arguments):
    if len(arguments) < 3:
        raise SystemExit("usage: rule_cases.py OUT.gds CELL CASE [ARGUMENTS...]")
    path, name, case = arguments[:3]
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    draw(layout, cell, case, arguments[3:])
    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1:])
