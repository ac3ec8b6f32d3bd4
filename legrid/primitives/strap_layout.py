import numpy as np

import laygo2.object.database
import laygo2.object.physical

from legrid import grids, templates
from legrid.primitives import rings
from legrid.primitives.constants import DUMMY, SIDE, TAP_CLEARANCE, TAP_HEIGHT
from legrid.primitives.mos_layout import CONTACT, GATE_END, PAD, _down, _rect, _up
from legrid.grids import PLACEMENT_PITCH
from legrid.tech import LegridError, Tech

COLUMN = 4000
COLUMN_SPACE = 500
GATE_COLUMN = 290
STRAP_INSET = 200
GATE_RISE = 700
PIN = 4000


def _cut(design, layer, x, y, size):
    _rect(design, layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)


def _cuts(design, layer, x0, y0, x1, y1, size, space, enclosure):
    """An array of cuts centred in the box, each at least the enclosure inside it."""
    columns = max(1, (x1 - x0 - 2 * enclosure + space) // (size + space))
    rows = max(1, (y1 - y0 - 2 * enclosure + space) // (size + space))
    left = (x0 + x1 - columns * size - (columns - 1) * space) // 2
    bottom = (y0 + y1 - rows * size - (rows - 1) * space) // 2
    for i in range(columns):
        for j in range(rows):
            x, y = left + i * (size + space), bottom + j * (size + space)
            _rect(design, layer, x, y, x + size, y + size)


def _pin(design, x0, x1, foot, top, net):
    # a column can be shorter than PIN, and a pin past its metal fails the kit's Pin.f_M3
    bottom = max(foot, top - PIN)
    design.append(laygo2.object.physical.Pin(xy=np.array([[x0, bottom], [x1, top]]), layer=["Metal3", "pin"],
                                             netname=net))


def build(array):
    """One row of units with source and drain on wide Metal2 straps and wide Metal3 columns, for large currents."""
    tech = Tech()
    if len(array.rows) != 1 or len(array.drains(array.rows[0])) != 1 or len(array.gates(array.rows[0])) != 1:
        raise LegridError(f"{array.name}: strapped wiring takes one row of units with one drain and one gate net")
    library = templates.load_templates()
    params = array.params
    templates.pcell_params(array.device, params)
    mos = library[array.device]
    width, _ = mos.size(params)
    pins = mos.pins(params)
    strips = sorted((pin.xy for key, pin in pins.items() if key[0] in "SD"), key=lambda xy: xy[0][0])
    gates = sorted((pin.xy for key, pin in pins.items() if key[0] == "G"), key=lambda xy: xy[0][0])
    active_bottom = int(strips[0][0][1])
    finger = int(strips[0][1][1] - strips[0][0][1])
    cut, space = tech.rule("V1_a"), tech.rule("V1_b1")
    if finger < 4 * (cut + space):
        raise LegridError(f"{array.name}: a finger of {finger} nm is too short for two straps")
    letters = array.rows[0]
    drain, gate = array.drains(letters)[0], array.gates(letters)[0]
    pitch = _down(int(width))
    design = laygo2.object.database.Design(name=array.name, libname="legrid")

    # columns: source, drain, gate
    source_x = 2000
    drain_x = source_x + COLUMN + COLUMN_SPACE
    gate_x = drain_x + COLUMN + COLUMN_SPACE + GATE_COLUMN // 2
    left = _up(gate_x + GATE_COLUMN // 2 + SIDE, PLACEMENT_PITCH)
    right = left + pitch * (len(letters) - 1) + int(width)
    edge = _up(TAP_HEIGHT + TAP_CLEARANCE + GATE_END, PLACEMENT_PITCH)
    middle = edge + finger // 2
    straps = {"S": (edge + STRAP_INSET, middle - STRAP_INSET), drain: (middle + STRAP_INSET, edge + finger - STRAP_INSET)}
    contact = edge + finger + GATE_RISE
    top = contact + PAD // 2
    ring_top = top + TAP_CLEARANCE + TAP_HEIGHT

    # units with their strips on the straps of their nets
    for position, letter in enumerate(letters):
        x = left + position * pitch
        unit = mos.generate(name=f"{letter}{position}", transform="R0", params=params)
        unit.xy = grids.check_placement([x, edge - active_bottom])
        design.append(unit)
        centers = [x + int(xy[0][0] + xy[1][0]) // 2 for xy in strips]
        for index, center in enumerate(centers):
            net = "S" if index % 2 == 0 or letter == DUMMY else drain
            low, high = straps[net][0] + 50, straps[net][1] - 50
            rows = (high - low + space) // (cut + space)
            first = (low + high - rows * cut - (rows - 1) * space) // 2
            for row in range(rows):
                y = first + row * (cut + space)
                _rect(design, "Via1", center - cut // 2, y, center + cut // 2, y + cut)
                _rect(design, "Metal1", center - cut // 2 - 10, y - 50, center + cut // 2 + 10, y + cut + 50)

        # gate strap with one contact, a dummy's gate tied to its strips on Metal1
        x0, x1 = x + int(gates[0][0][0]), x + int(gates[-1][1][0])
        pad_x = _down((x0 + x1) // 2)
        _rect(design, "GatPoly", x0, edge + finger + GATE_END, x1, contact + PAD // 2)
        _cut(design, "Cont", pad_x, contact, CONTACT)
        _cut(design, "Metal1", pad_x, contact, PAD)
        if letter == DUMMY:
            for center, xy in zip(centers, strips):
                _rect(design, "Metal1", x + int(xy[0][0]), edge + finger, x + int(xy[1][0]), contact)
            _rect(design, "Metal1", centers[0] - 80, contact - PAD // 2, centers[-1] + 80, contact + PAD // 2)
        else:
            _cut(design, "Via1", pad_x, contact, cut)
            _rect(design, "Metal1", pad_x - PAD // 2, contact - cut // 2 - 50, pad_x + PAD // 2, contact + cut // 2 + 50)

    # straps and the gate line on Metal2, columns on Metal3 up to the top edge
    wire = grids.wire_width("Metal2")
    _rect(design, "Metal2", source_x, straps["S"][0], right, straps["S"][1])
    _rect(design, "Metal2", drain_x, straps[drain][0], right, straps[drain][1])
    _rect(design, "Metal2", gate_x - GATE_COLUMN // 2, contact - wire // 2, right, contact + wire // 2)
    via_space = tech.rule("Vn_b1")
    for x, net in ((source_x, "S"), (drain_x, drain)):
        low, high = straps[net]
        _rect(design, "Metal3", x, low, x + COLUMN, ring_top)
        _cuts(design, "Via2", x, low, x + COLUMN, high, cut, via_space, 50)
        _pin(design, x, x + COLUMN, low, ring_top, net)
    foot = contact - wire // 2
    _rect(design, "Metal3", gate_x - GATE_COLUMN // 2, foot, gate_x + GATE_COLUMN // 2, ring_top)
    _cut(design, "Via2", gate_x, contact, cut)
    _pin(design, gate_x - GATE_COLUMN // 2, gate_x + GATE_COLUMN // 2, foot, ring_top, gate)

    # tie ring of the bulk type, in its well for a PMOS array
    outer = _up(right + SIDE, PLACEMENT_PITCH) + rings.WIDTH
    tie = "ptap1" if array.device == "nmosHV" else "ntap1"
    rings.tie_ring(design, library, tie, 0, 0, outer, ring_top, array.bulk)
    if tie == "ntap1":
        well = rings.WELL_MARGIN
        design.append(laygo2.object.physical.Rect(xy=np.array([[-well, -well], [outer + well, ring_top + well]]),
                                                  layer=["NWell", "drawing"]))
    return design
