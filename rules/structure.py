"""Structure check of the primitives' layouts, which LVS and extraction cannot see.

A MOS cell fails when a device is not enclosed by a closed tap ring, when a row
of devices (one diffusion island) does not begin and end with a dummy, or when
a dummy's gate is not at its body's potential (the substrate for nmos, its
n-well for pmos). A dummy is a device whose source and drain are one net. A
ring cell fails when its tap is not a closed loop. A capacitor array is read as
a grid of units, whose columns are the distinct left edges of its MIM boxes and
whose rows their distinct bottom edges. It fails when a unit on its outer edge
is not a dummy (both plates on one net), or when a place in the outer rows or
columns holds no unit.

Usage: $PYTHON_EXE rules/structure.py GDS CELL [GDS CELL ...]
Prints PASS or FAIL for each cell and exits 1 when any cell fails or cannot
be read.
"""
import sys

import klayout.db as db

from gds import LAYERS, Unreadable, read_cell

LABELS = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25), "m5": (67, 25), "tm1": (126, 25)}
STACK = ["m1", "via1", "m2", "via2", "m3", "via3", "m4", "via4", "m5", "topvia1", "tm1",
         "topvia2", "tm2"]


def flat(region):
    """A flat copy of a region of the netlist extractor's own"""
    return db.Region(list(region.each()))


class Nets:
    """Connectivity of one cell. Gates part the source and drain strips."""

    def __init__(self, layout, cell):
        self.dbu = layout.dbu
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        self.layer = {}
        for name, (number, datatype) in LAYERS.items():
            index = layout.find_layer(number, datatype)
            if index is None:
                index = layout.layer(number, datatype)
            self.layer[name] = self.l2n.make_layer(index, name)
        texts = {}
        for name, (number, datatype) in LABELS.items():
            index = layout.find_layer(number, datatype)
            if index is not None:
                texts[name] = self.l2n.make_text_layer(index, name + "_text")

        # Diffusion: taps, device diffusion, gates and source/drain
        layer = self.layer
        outside_well = layer["activ"] - layer["nwell"]
        inside_well = layer["activ"] & layer["nwell"]
        self.ptap = outside_well & layer["psd"]
        self.ntap = inside_well - layer["psd"]
        self.ndiff = outside_well - layer["psd"]
        self.pdiff = inside_well & layer["psd"]
        self.ngate = self.ndiff & layer["poly"]
        self.pgate = self.pdiff & layer["poly"]
        self.nsd = self.ndiff - layer["poly"]
        self.psd = self.pdiff - layer["poly"]
        for name in ("ptap", "ntap", "ndiff", "pdiff", "ngate", "pgate", "nsd", "psd"):
            self.l2n.register(getattr(self, name), "derived_" + name)

        # Conductors and what joins them
        connect = self.l2n.connect
        conductors = [self.nsd, self.psd, self.ptap, self.ntap] + \
            [layer[name] for name in ["poly", "cont", "nwell", "mim", "vmim"] + STACK]
        for region in conductors:
            connect(region)
        for region in (layer["poly"], self.nsd, self.psd, self.ptap, self.ntap, layer["m1"]):
            connect(layer["cont"], region)
        connect(self.ntap, layer["nwell"])
        for lower, upper in zip(STACK, STACK[1:]):
            connect(layer[lower], layer[upper])
        connect(layer["mim"], layer["vmim"])
        connect(layer["vmim"], layer["tm1"])
        for name, text in texts.items():
            connect(layer[name], text)
        self.l2n.connect_global(self.ptap, "SUBSTRATE")
        self.l2n.extract_netlist()

    def net_at(self, region, point):
        net = self.l2n.probe_net(region, point)
        return net.expanded_name() if net is not None else None

    def where(self, box):
        center = box.center()
        return f"({center.x * self.dbu:.3f}, {center.y * self.dbu:.3f})"


def check_mos(nets):
    problems = []
    taps = (flat(nets.ptap) + flat(nets.ntap)).merged()
    rings = [db.Region(db.Polygon(list(polygon.each_point_hull())))
             for polygon in taps.each() if polygon.holes() > 0]
    gates = [(gate, True) for gate in flat(nets.ngate).merged().each()] + \
            [(gate, False) for gate in flat(nets.pgate).merged().each()]
    for gate, nmos in gates:
        if not any((db.Region(gate) - ring).is_empty() for ring in rings):
            problems.append(f"the device at {nets.where(gate.bbox())} is not enclosed by a closed guard ring")

    # Probe a convex part: a bent tap's own box centre can lie off the tap
    substrate = None
    for polygon in flat(nets.ptap).each():
        part = polygon.decompose_convex()[0]
        substrate = nets.net_at(nets.ptap, part.bbox().center())
        break
    rows = 0
    for island in (flat(nets.ndiff) + flat(nets.pdiff)).merged().each():
        row = [(gate, nmos) for gate, nmos in gates
               if (db.Region(gate) - db.Region(island)).is_empty()]
        if not row:
            continue
        rows += 1
        row.sort(key=lambda entry: entry[0].bbox().center().x)
        for end, (gate, nmos) in (("left", row[0]), ("right", row[-1])):
            problem = check_dummy(nets, gate, nmos, substrate)
            if problem:
                problems.append(f"the row at {nets.where(island.bbox())} lacks its dummy "
                                f"at the {end} end: {problem}")
    return problems, len(gates), rows, len(rings)


def check_dummy(nets, gate, nmos, substrate):
    """None when the gate is a dummy at its body's potential, else the reason"""
    box = gate.bbox()
    center = box.center()
    step = max(1, int(round(0.01 / nets.dbu)))
    sd = nets.nsd if nmos else nets.psd
    left = nets.net_at(sd, db.Point(box.left - step, center.y))
    right = nets.net_at(sd, db.Point(box.right + step, center.y))
    gate_net = nets.net_at(nets.layer["poly"], center)
    if nmos:
        body, body_name = substrate, "the substrate"
    else:
        body, body_name = nets.net_at(nets.layer["nwell"], center), "its n-well"
    if body is None:
        return f"no tap ties the body of the device at {nets.where(box)}"
    if left is None or right is None or gate_net is None:
        return f"the device at {nets.where(box)} has an unconnected terminal"
    if left != right:
        return f"the end device at {nets.where(box)} joins two nets, {left} and {right}"
    if gate_net != body:
        return f"the dummy at {nets.where(box)} has its gate on {gate_net}, not on {body_name} ({body})"
    return None


def check_rings(nets):
    taps = (flat(nets.ptap) + flat(nets.ntap)).merged()
    polygons = list(taps.each())
    if not polygons:
        return ["the cell holds no tap ring"]
    return [f"the tap at {nets.where(polygon.bbox())} is not a closed ring"
            for polygon in polygons if polygon.holes() == 0]


def check_caparray(nets):
    problems = []
    boxes = [unit.bbox() for unit in flat(nets.layer["mim"]).merged().each()]
    outline = db.Box()
    for box in boxes:
        outline += box
    active = 0
    for box in boxes:
        top = nets.net_at(nets.layer["mim"], box.center())
        bottom = nets.net_at(nets.layer["m5"], box.center())
        if top is None or bottom is None:
            problems.append(f"the unit at {nets.where(box)} has an unconnected plate")
            continue
        if top == bottom:
            continue
        active += 1
        if (box.left == outline.left or box.right == outline.right
                or box.bottom == outline.bottom or box.top == outline.top):
            problems.append(f"the active unit at {nets.where(box)} lies on the array's edge, "
                            f"outside its dummies")

    # Places of the ring that hold no unit
    widths = {box.left: box.width() for box in boxes}
    heights = {box.bottom: box.height() for box in boxes}
    columns = sorted(widths)
    rows = sorted(heights)
    ring = [(left, bottom) for bottom in rows for left in columns
            if bottom in (rows[0], rows[-1]) or left in (columns[0], columns[-1])]
    held = {(box.left, box.bottom) for box in boxes}
    for left, bottom in ring:
        if (left, bottom) not in held:
            place = db.Box(left, bottom, left + widths[left], bottom + heights[bottom])
            problems.append(f"the array's ring lacks a dummy at {nets.where(place)}")

    if active == 0:
        problems.append("the array holds no active unit")
    return problems, len(boxes), active


def check(path, name):
    layout, cell = read_cell(path, name)
    nets = Nets(layout, cell)
    has_gates = not (flat(nets.ngate) + flat(nets.pgate)).is_empty()
    has_mim = not flat(nets.layer["mim"]).is_empty()
    if has_gates:
        problems, devices, rows, rings = check_mos(nets)
        return problems, f"{devices} devices in {rows} rows, {rings} closed rings"
    if has_mim:
        problems, units, active = check_caparray(nets)
        return problems, f"{units} units, {active} active"
    problems = check_rings(nets)
    return problems, "a ring and no device"


def main(arguments):
    if len(arguments) < 2 or len(arguments) % 2:
        print("usage: structure.py GDS CELL [GDS CELL ...]")
        return 2
    failed = 0
    for path, name in zip(arguments[0::2], arguments[1::2]):
        try:
            problems, summary = check(path, name)
        except Unreadable as error:
            problems, summary = [str(error)], ""
        if problems:
            failed += 1
            for problem in problems:
                print(f"FAIL {name}: {problem}")
        else:
            print(f"PASS {name}: {summary}")
    print(f"structure: {len(arguments) // 2 - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
