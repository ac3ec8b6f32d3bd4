import os
import sys

sys.path.insert(0, os.getcwd())

import pya  # noqa: E402

from legrid.batch import finish  # noqa: E402
from legrid.tech import Tech  # noqa: E402

TECH = Tech()


def box(x0, y0, x1, y1):
    return pya.DBox(x0, y0, x1, y1)


def blocks(layout):
    metal1, metal2, mim = (layout.layer(*TECH.layer(name)) for name in ("Metal1", "Metal2", "MIM"))

    # two overlapping MIM plates, 46 um2 together
    first = layout.create_cell("block_a")
    first.shapes(metal1).insert(box(0, 0, 20, 10))
    first.shapes(mim).insert(box(1, 1, 6, 6))
    first.shapes(mim).insert(box(4, 4, 9, 9))

    # two 6 um2 plates one level down
    unit = layout.create_cell("unit")
    unit.shapes(mim).insert(box(0, 0, 3, 2))
    second = layout.create_cell("block_b")
    second.shapes(metal1).insert(box(0, 0, 8, 5))
    for x in (1, 4.5):
        second.insert(pya.DCellInstArray(unit.cell_index(), pya.DTrans(x, 1)))
    return first, second, metal2


def main():
    # blocks side by side, one turned by 90 degrees, over a Metal2 strap
    layout = pya.Layout()
    layout.dbu = 0.001
    first, second, metal2 = blocks(layout)
    top = layout.create_cell("top")
    top.insert(pya.DCellInstArray(first.cell_index(), pya.DTrans(0, 0)))
    top.insert(pya.DCellInstArray(second.cell_index(), pya.DTrans(pya.DTrans.R90, 30, 0)))
    top.shapes(metal2).insert(box(0, -5, 40, -4))
    layout.write(os.path.join(out, "blocks.gds"))  # noqa: F821

    # one block placed as a row of three
    layout = pya.Layout()
    layout.dbu = 0.001
    first, _, _ = blocks(layout)
    top = layout.create_cell("top")
    top.insert(pya.DCellInstArray(first.cell_index(), pya.DTrans(0, 0), pya.DVector(25, 0), pya.DVector(0, 0), 3, 1))
    layout.write(os.path.join(out, "arrayed.gds"))  # noqa: F821

    # a top cell with shapes and no block
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    top.shapes(layout.layer(*TECH.layer("Metal1"))).insert(box(0, 0, 10, 10))
    layout.write(os.path.join(out, "no_blocks.gds"))  # noqa: F821

    with open(os.path.join(out, "garbled.gds"), "wb") as handle:  # noqa: F821
        handle.write(b"not a stream file\n" * 10)
    return 0


finish(main)
