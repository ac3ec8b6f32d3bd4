import numpy as np

import laygo2.object.physical

from legrid import grids, templates

WIDTH = 1000
GAP = 400
IMPLANT = {"ptap1": "pSD", "ntap1": None}
LAP = 100
WELL_MARGIN = 240
WELL_SPACE = 2000
REACH = 500


def _rect(design, layer, x0, y0, x1, y1):
    design.append(laygo2.object.physical.Rect(xy=np.array([[x0, y0], [x1, y1]]), layer=[layer, "drawing"]))


def _tie(design, library, kind, x, y, width, height, name):
    params = {"w": width, "l": height}
    tie = library[kind].generate(name=name, params=params)
    tie.xy = grids.check_placement(np.array([x, y]) + templates.pcell_bbox(kind, params)[0])
    design.append(tie)


def _seam(design, kind, x0, y0, x1, y1):
    # the seam is bridged with drawn active, implant and Metal1; the tie PCells draw their Metal1 inset by an
    # amount that grows with length, so the bridge reaches well into both ties
    _rect(design, "Activ", x0, y0, x1, y1)
    if IMPLANT[kind]:
        _rect(design, IMPLANT[kind], x0 - 30, y0, x1 + 30, y1)
    _rect(design, "Metal1", x0 + 80, y0 - REACH, x1 - 80, y1 + REACH)


def tie_ring(design, library, kind, x0, y0, x1, y1, net, width=WIDTH, gap=GAP):
    """A closed ring of tie PCells whose outer edge is the box; the port is labelled on its left side."""
    side = (y1 - y0) - 2 * (width + gap)
    _tie(design, library, kind, x0, y0, x1 - x0, width, f"{net}_ring_bottom")
    _tie(design, library, kind, x0, y1 - width, x1 - x0, width, f"{net}_ring_top")
    for x in (x0, x1 - width):
        _tie(design, library, kind, x, y0 + width + gap, width, side, f"{net}_ring_{x}")
        _seam(design, kind, x, y0 + width, x + width, y0 + width + gap)
        _seam(design, kind, x, y1 - width - gap, x + width, y1 - width)
    pin = np.array([[x0 + 2 * LAP, y0 + width + gap + 2 * LAP], [x0 + width - 2 * LAP, y1 - width - gap - 2 * LAP]])
    design.append(laygo2.object.physical.Pin(xy=pin, layer=["Metal1", "pin"], netname=net))


def tie_strip(design, library, kind, x0, x1, y, name, width=WIDTH, gap=GAP):
    """A tie strip across the inside of a ring, joined to its sides on Metal1 only."""
    _tie(design, library, kind, x0 + width + gap, y, x1 - x0 - 2 * (width + gap), width, name)
    for left, right in ((x0 + width - LAP, x0 + width + gap + REACH), (x1 - width - gap - REACH, x1 - width + LAP)):
        _rect(design, "Metal1", left, y + 2 * LAP, right, y + width - 2 * LAP)

