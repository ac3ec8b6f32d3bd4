import numpy as np

import laygo2.object.database
import laygo2.object.physical

from legrid import grids, templates
from legrid.primitives.constants import DUMMY
from legrid.tech import Tech

REACH = 2500
TOP_VIA = 420
TOP_VIA_ENCLOSURE = (100, 420)
TOP_VIA2 = 900
LINE = 2000
OVERHANG = 3000
PAD = 1000
BOTTOM_TAP = 500


def _rect(design, layer, x0, y0, x1, y1, purpose="drawing"):
    design.append(laygo2.object.physical.Rect(xy=np.array([[min(x0, x1), min(y0, y1)], [max(x0, x1), max(y0, y1)]]),
                                              layer=[layer, purpose]))


def _square(design, layer, x, y, size):
    _rect(design, layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)


def build(array):
    tech = Tech()
    library = templates.load_templates()
    mim = library["cmim"]
    params = array.params
    templates.pcell_params("cmim", params)
    top_plate = mim.pins(params)["PLUS"].xy.astype(int)
    space = tech.rule("TM1_b")
    # the PCell's top plate can overhang the MIM, so the pitch also keeps the plates a TopMetal1 space apart
    pitch = 10 * -(-max(int(mim.size(params)[0]), int(top_plate[1][0] - top_plate[0][0]) + space) // 10)
    margin = -int(templates.pcell_bbox("cmim", params)[0][0])
    unit = array.unit
    design = laygo2.object.database.Design(name=array.name, libname="legrid")
    if not array.dummies:
        return _plain(design, array, mim, params, pitch, margin, top_plate)
    grid = array.grid()
    width, height = pitch * len(grid[0]), pitch * len(grid)

    # units abut, so their Metal5 bottom plates form one sheet
    for row, letters in enumerate(grid):
        for column, letter in enumerate(letters):
            cap = mim.generate(name=f"c_{row}_{column}", params=params)
            cap.xy = grids.check_placement([column * pitch, row * pitch])
            design.append(cap)

    def plate(column, row):
        x, y = column * pitch, row * pitch
        return x + top_plate[0][0], y + top_plate[0][1], x + top_plate[1][0], y + top_plate[1][1]

    _rect(design, "Metal5", 0, 0, width, height)

    # top plates of a row joined on TopMetal1, dummies tied to the sheet beyond both sides
    last = len(grid[0]) - 1
    reach = REACH + TOP_VIA // 2 + TOP_VIA_ENCLOSURE[1]
    for row, letters in enumerate(grid):
        _, y0, _, y1 = plate(0, row)
        if letters[1] == DUMMY:
            _rect(design, "TopMetal1", -reach, y0, width + reach, y1)
        else:
            _rect(design, "TopMetal1", plate(1, row)[0], y0, plate(last - 1, row)[2], y1)
            _rect(design, "TopMetal1", -reach, y0, plate(0, row)[2], y1)
            _rect(design, "TopMetal1", plate(last, row)[0], y0, width + reach, y1)
        for x in (-REACH, width + REACH):
            _square(design, "TopVia1", x, (y0 + y1) // 2, TOP_VIA)
    for x0, x1 in ((-REACH - TOP_VIA, 0), (width, width + REACH + TOP_VIA)):
        _rect(design, "Metal5", x0 - TOP_VIA_ENCLOSURE[0], 0, x1, height)
    design.append(laygo2.object.physical.Pin(
        xy=np.array([[-REACH - TOP_VIA, 0], [-REACH // 2, height]]), layer=["Metal5", "pin"], netname="BOT"))

    # one TopMetal2 line per group over the middle columns, each group port at its own end
    middle = len(grid[0]) // 2 - len(array.groups) // 2
    for index, group in enumerate(array.groups):
        x = (middle + index) * pitch + margin + unit // 2
        _rect(design, "TopMetal2", x - LINE // 2, -OVERHANG, x + LINE // 2, height + OVERHANG)
        for row, letters in enumerate(grid):
            if letters[1] == group:
                _square(design, "TopVia2", x, row * pitch + margin + unit // 2, TOP_VIA2)
        end = height + OVERHANG if index % 2 == 0 else -OVERHANG
        design.append(laygo2.object.physical.Pin(
            xy=np.array([[x - LINE // 2, end - LINE], [x + LINE // 2, end]]) if index % 2 == 0
            else np.array([[x - LINE // 2, end], [x + LINE // 2, end + LINE]]),
            layer=["TopMetal2", "pin"], netname=group))
    return design


def _cuts(design, layer, x, y, span, size, space):
    """A square array of cuts centred on (x, y) that fits in span."""
    count = max(1, (span + space) // (size + space))
    first = -(count * size + (count - 1) * space) // 2
    for i in range(count):
        for j in range(count):
            left, bottom = x + first + i * (size + space), y + first + j * (size + space)
            _rect(design, layer, left, bottom, left + size, bottom + size)


def _plain(design, array, mim, params, pitch, margin, top_plate):
    """One group on one bottom plate, with both terminals brought out below the array on Metal5."""
    tech = Tech()
    grid = array.grid()
    columns, rows = len(grid[0]), len(grid)
    width, height = pitch * columns, pitch * rows
    for row in range(rows):
        for column in range(columns):
            cap = mim.generate(name=f"c_{row}_{column}", params=params)
            cap.xy = grids.check_placement([column * pitch, row * pitch])
            design.append(cap)
    _rect(design, "Metal5", 0, 0, width, height)

    # top plates of a row joined on TopMetal1, the rows on one TopMetal2 line
    terminal = max(array.terminal, PAD)
    line = max(LINE, terminal)
    x = array.line * pitch + margin + array.unit // 2
    for row in range(rows):
        y0, y1 = row * pitch + top_plate[0][1], row * pitch + top_plate[1][1]
        if columns > 1:
            _rect(design, "TopMetal1", top_plate[0][0], y0, (columns - 1) * pitch + top_plate[1][0], y1)
        _square(design, "TopVia2", x, row * pitch + margin + array.unit // 2, TOP_VIA2)
    land = -OVERHANG - max(line, terminal) // 2
    _rect(design, "TopMetal2", x - line // 2, land - line // 2, x + line // 2, height)

    # TopMetal2 down to a Metal5 pad below the bottom plate, with as many cuts as the pad holds
    pad = max(line, terminal)
    _square(design, "TopMetal1", x, land, pad)
    _cuts(design, "TopVia2", x, land, pad - 2 * tech.rule("TV2_c"), TOP_VIA2, tech.rule("TV2_b"))
    _cuts(design, "TopVia1", x, land, pad - 2 * tech.rule("TV1_d"), TOP_VIA, tech.rule("TV1_b"))
    _square(design, "Metal5", x, land, terminal)
    group = array.groups[0]
    design.append(laygo2.object.physical.Pin(
        xy=np.array([[x - terminal // 2, land - terminal // 2], [x + terminal // 2, land + terminal // 2]]),
        layer=["Metal5", "pin"], netname=group))
    tap = BOTTOM_TAP + terminal // 2
    design.append(laygo2.object.physical.Pin(xy=np.array([[tap - terminal // 2, 0], [tap + terminal // 2, terminal]]),
                                             layer=["Metal5", "pin"], netname="BOT"))
    return design
