"""Reading a cell from a GDS that Magic wrote, for the project's own checks."""
import os

import klayout.db as db

LAYERS = {
    "activ": (1, 0), "psd": (14, 0), "nwell": (31, 0), "poly": (5, 0), "cont": (6, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0),
    "mim": (36, 0), "vmim": (129, 0), "tm1": (126, 0), "topvia2": (133, 0), "tm2": (134, 0),
}


class Unreadable(Exception):
    pass


def read_cell(path, name):
    if not os.path.isfile(path):
        raise Unreadable(f"there is no file {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Unreadable(f"{path} cannot be read: {str(error).splitlines()[0]}")
    cell = layout.cell(name)
    if cell is None:
        raise Unreadable(f"{path} holds no cell {name}")
    return layout, cell


def region(layout, cell, name):
    """The named layer of a cell and its subcells, flat and merged"""
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def is_empty(layout, cell):
    return all(cell.begin_shapes_rec(index).at_end() for index in layout.layer_indexes())


def run(arguments, title, check):
    """Runs check(layout, cell) on each GDS CELL pair, prints each violation
    and a last line with the count. Returns the exit status: 1 when there is a
    violation or a cell cannot be read, 2 for bad arguments."""
    if len(arguments) < 2 or len(arguments) % 2:
        print(f"usage: {title}.py GDS CELL [GDS CELL ...]")
        return 2
    violations = 0
    unread = 0
    for path, name in zip(arguments[0::2], arguments[1::2]):
        try:
            layout, cell = read_cell(path, name)
            if is_empty(layout, cell):
                raise Unreadable(f"{path}: the cell {name} holds no shapes")
            found = check(layout, cell)
        except Unreadable as error:
            print(f"FAIL {name}: {error}")
            unread += 1
            continue
        for line in found:
            print(f"VIOLATION {name} {line}")
        violations += len(found)
    cells = len(arguments) // 2
    tail = f", {unread} not read" if unread else ""
    print(f"{title}: {violations} violations in {cells} cells{tail}")
    return 1 if violations or unread else 0
