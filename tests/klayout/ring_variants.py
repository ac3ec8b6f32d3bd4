import os
import sys

sys.path.insert(0, os.getcwd())

import pya  # noqa: E402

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


def cut(layout, top):
    # a gap across the left side of the inner ring
    index = layout.layer(*metal)
    region = pya.Region(top.shapes(index)) - pya.Region(pya.Box(-100, 5000, 1200, 6000))
    top.shapes(index).clear()
    top.shapes(index).insert(region)


def short(layout, top):
    top.shapes(layout.layer(*metal)).insert(pya.Box(-3200, 5000, 200, 5400))


def unlabelled(layout, top):
    shapes = top.shapes(layout.layer(*text))
    for shape in list(shapes.each()):
        if shape.is_text() and shape.text_string == "W":
            shapes.erase(shape)


for name, change in (("intact", lambda layout, top: None), ("cut", cut), ("short", short), ("unlabelled", unlabelled)):
    variant(name, change)
sys.stdout.flush()
os._exit(0)
