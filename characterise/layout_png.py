# Renders a cell's GDS to a small PNG with the kit's layer colours.
#
# Usage: klayout -zz -rd gds=build/gds/miller_opamp.gds -rd png=doc/miller_opamp_layout.png \
#            [-rd width=900] [-rd hide=Metal5,TopMetal2] -r characterise/layout_png.py
#
# The layer colours come from the kit's KLayout layer properties under
# $PDK_ROOT; the picture shows every level of the hierarchy. Any layer named
# in hide (by its name in the properties) is left out, so that the routing
# under a plate can be seen.

import os
import sys

import pya


def fail(message):
    sys.stderr.write("layout_png: " + message + "\n")
    sys.exit(1)


def main():
    names = globals()
    gds = names.get("gds")
    png = names.get("png")
    if not gds or not png:
        fail("give -rd gds=FILE -rd png=FILE")
    if not os.path.isfile(gds):
        fail("there is no file " + gds)
    root = os.environ.get("PDK_ROOT")
    if not root:
        fail("PDK_ROOT is not set")
    lyp = os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if not os.path.isfile(lyp):
        fail("there is no layer properties file " + lyp)
    width = int(names.get("width", "900"))
    hide = [name for name in names.get("hide", "").split(",") if name]

    view = pya.LayoutView()
    view.load_layout(gds, False)
    view.load_layer_props(lyp)
    view.max_hier()
    layout = view.cellview(0).layout()
    top = view.cellview(0).cell
    if top is None:
        fail(gds + " holds no top cell")
    box = top.dbbox()
    if box.empty():
        fail(gds + " draws nothing")
    found = set()
    for entry in view.each_layer():
        base = entry.name.split(".")[0].split(" ")[0] if entry.name else ""
        if base in hide:
            entry.visible = False
            found.add(base)
    missing = [name for name in hide if name not in found]
    if missing:
        fail("no layer named " + ", ".join(missing) + " in " + lyp)
    height = max(1, int(round(width * box.height() / box.width())))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_box(box.enlarged(box.width() * 0.01, box.height() * 0.01))
    view.save_image(png, width, height)
    print("layout_png: %s, %.3f x %.3f um, %d x %d pixels -> %s"
          % (top.name, box.width(), box.height(), width, height, png))


main()
