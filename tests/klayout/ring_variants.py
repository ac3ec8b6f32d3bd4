import os
import sys

sys.path.insert(0, os.getcwd())

import pya  # noqa: E402

from legrid.batch import finish  # noqa: E402
from legrid.tech import Tech  # noqa: E402

tech = Tech()
metal = tech.layer("Metal1")
text = tech.layer("Metal1", "text")


def variant(name, change):
    layout = pya.Layout()
    layout.read(gds)  # noqa: F821
    top = layout.top_cell()
    top.flatten(True)
    change(layout, top)
    layout.write(os.path.join(out, name + ".gds"))  # noqa: F821


def label(layout, top, port):
    for shape in top.shapes(layout.layer(*text)).each():
        if shape.is_text() and shape.text_string == port:
            return shape.text_pos
    raise SystemExit(f"ring_variants: {gds} has no label {port}")  # noqa: F821


def cut(layout, top):
    # a gap across the side of the well ring, clear of its label
    w = label(layout, top, "W")
    index = layout.layer(*metal)
    region = pya.Region(top.shapes(index)) - pya.Region(pya.Box(w.x - 600, w.y + 500, w.x + 700, w.y + 1000))
    top.shapes(index).clear()
    top.shapes(index).insert(region)


def short(layout, top):
    w, b = label(layout, top, "W"), label(layout, top, "B")
    top.shapes(layout.layer(*metal)).insert(pya.Box(b.x - 700, w.y + 500, w.x - 300, w.y + 900))


def unlabelled(layout, top):
    shapes = top.shapes(layout.layer(*text))
    for shape in list(shapes.each()):
        if shape.is_text() and shape.text_string == "W":
            shapes.erase(shape)


def swapped(layout, top):
    shapes = top.shapes(layout.layer(*text))
    for shape in list(shapes.each()):
        if shape.is_text() and shape.text_string in ("W", "B"):
            shape.text_string = "B" if shape.text_string == "W" else "W"


def strip(name):
    def change(layout, top):
        top.shapes(layout.layer(*tech.layer(name))).clear()
    return change


def apart(layout, top):
    # everything clear of the well moves 100 um to the right, which takes the substrate ring and its label along
    keep = pya.Region(top.shapes(layout.layer(*tech.layer("NWell")))).bbox().enlarged(1000, 1000)
    for index in layout.layer_indexes():
        shapes = top.shapes(index)
        for shape in list(shapes.each()):
            if not shape.bbox().touches(keep):
                shape.transform(pya.Trans(100000, 0))


def empty(layout, top):
    top.clear()


def main():
    for name, change in (("intact", lambda layout, top: None), ("cut", cut), ("short", short),
                         ("unlabelled", unlabelled), ("swapped", swapped), ("no_psd", strip("pSD")),
                         ("no_nwell", strip("NWell")), ("apart", apart), ("empty", empty)):
        variant(name, change)
    with open(os.path.join(out, "garbled.gds"), "w") as handle:  # noqa: F821
        handle.write("not a GDS stream\n")
    return 0


finish(main)
