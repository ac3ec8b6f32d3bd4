import numpy as np

import laygo2.object.database
import laygo2.object.physical

from legrid import grids, templates
from legrid.primitives import rings
from legrid.primitives.constants import BAR, DUMMY, SIDE, TAP_CLEARANCE, TAP_HEIGHT, TRACK, VIA_REACH
from legrid.grids import PLACEMENT_PITCH
from legrid.tech import LegridError

GATE_END = 180
PAD = 300
CONTACT = 160


def _up(value, step, offset=0):
    return offset + -(-(value - offset) // step) * step


def _down(value, step=PLACEMENT_PITCH):
    return value - value % step


def _rect(design, layer, x0, y0, x1, y1, name=None):
    xy = np.array([[min(x0, x1), min(y0, y1)], [max(x0, x1), max(y0, y1)]], dtype=int)
    design.append(laygo2.object.physical.Rect(xy=xy, layer=[layer, "drawing"], name=name))


class _Row:
    """One row of units; y positions are measured from the active edge on the source-track side."""

    def __init__(self, array, letters, flipped, strips, gates, finger):
        self.letters, self.flipped = letters, flipped
        self.strips, self.gates, self.finger = strips, gates, finger
        self.drains, self.gate_nets = array.drains(letters), array.gates(letters)
        self.inside = ["S"] + self.drains
        self.gate_first = TRACK // 2 + TRACK * -(-(finger + GATE_END - TRACK // 2 + PAD // 2) // TRACK)
        self.reach = self.gate_first + TRACK * (len(self.gate_nets) - 1) + PAD // 2

    def track(self, net, gate=False):
        if gate:
            return self.gate_first + TRACK * self.gate_nets.index(net)
        return TRACK // 2 + TRACK * self.inside.index(net)

    def y(self, distance):
        return self.edge - distance if self.flipped else self.edge + distance


def build(array):
    library = templates.load_templates()
    grid = grids.load_grids(library)["routing_23"]
    params = array.params
    templates.pcell_params(array.device, params)
    mos = library[array.device]
    width, height = mos.size(params)
    pins = mos.pins(params)
    strips = sorted((pin.xy for key, pin in pins.items() if key[0] in "SD"), key=lambda xy: xy[0][0])
    gates = sorted((pin.xy for key, pin in pins.items() if key[0] == "G"), key=lambda xy: xy[0][0])
    active_bottom = int(strips[0][0][1])
    finger = int(strips[0][1][1] - strips[0][0][1])
    if finger != array.w // array.ng:
        raise LegridError(f"{array.name}: the kit's PCell draws {finger} nm strips on a {array.w // array.ng} nm finger")

    # An odd ng with a length that ends in 5 nm makes the unit 5 nm off the placement grid. The pitch is
    # rounded down, so neighbouring units overlap by 5 nm in the thick-oxide or well margin that both draw.
    pitch = _down(int(width))
    design = laygo2.object.database.Design(name=array.name, libname="legrid")

    rows = [_Row(array, letters, flipped=(index > 0), strips=strips, gates=gates, finger=finger)
            for index, letters in enumerate(array.rows)]
    nets = [port for port in array.ports if port not in (array.bulk, array.outer)]
    columns = {net: 2000 + TRACK * index for index, net in enumerate(nets)}
    left = max(columns.values()) + SIDE
    right = _up(left + pitch * (max(len(r.letters) for r in rows) - 1) + int(width), PLACEMENT_PITCH)

    # rows from the bottom up, with a substrate tap below, between and above them
    taps, cursor = [0], TAP_HEIGHT + TAP_CLEARANCE
    for row in reversed(rows):
        if row.flipped:
            row.edge = _up(cursor + row.reach, TRACK, TRACK // 2)
            top = row.edge + GATE_END
        else:
            row.edge = _up(cursor + GATE_END, TRACK, TRACK // 2)
            top = row.edge + row.reach
        taps.append(top + TAP_CLEARANCE)
        cursor = top + 2 * TAP_CLEARANCE + TAP_HEIGHT

    # units
    for row in rows:
        for position, letter in enumerate(row.letters):
            x = left + position * pitch
            y = row.edge + active_bottom if row.flipped else row.edge - active_bottom
            xy = grids.check_placement([x, y])
            unit = mos.generate(name=f"{letter}{position}_{row.edge}", transform="MX" if row.flipped else "R0",
                                params=params)
            unit.xy = xy
            design.append(unit)
            _unit_wiring(design, library, row, letter, array, x)

    # source, drain and gate tracks on Metal2, joined on Metal3 columns that carry the ports
    def index(value):
        if value % TRACK:
            raise LegridError(f"{value} nm is off the {TRACK} nm routing grid")
        return value // TRACK

    start, stop = index(columns[nets[0]]), -(-right // TRACK)
    spans = {net: [] for net in nets}
    for row in rows:
        for net, gate in [(n, False) for n in row.inside] + [(n, True) for n in row.gate_nets]:
            y = row.y(row.track(net, gate))
            n = index(y)
            design.append(grid.route(mn=[[start, n], [stop, n]]))
            design.append(grid.via(mn=[index(columns[net]), n]))
            spans[net].append(y)
    everything = [y for ys in spans.values() for y in ys]
    low, high = index(min(everything)), index(max(everything))
    for net in spans:
        m = index(columns[net])
        design.append(grid.route(mn=[[m, low], [m, high]], direction="vertical"))
        design.append(grid.pin(name=net, mn=[[m, low], [m, high]], netname=net))

    # tie ring of the bulk type around the rows, and tie strips between them
    outer = right + SIDE + BAR
    tie = "ptap1" if array.device == "nmosHV" else "ntap1"
    top = taps[-1] + TAP_HEIGHT
    rings.tie_ring(design, library, tie, 0, taps[0], outer, top, array.bulk)
    for y in taps[1:-1]:
        rings.tie_strip(design, library, tie, 0, outer, y, f"tap_{y}")
    if tie == "ntap1":
        well = rings.WELL_MARGIN
        design.append(laygo2.object.physical.Rect(xy=np.array([[-well, taps[0] - well], [outer + well, top + well]]),
                                                  layer=["NWell", "drawing"]))
    if array.outer:
        space = rings.WELL_SPACE + rings.WIDTH
        rings.tie_ring(design, library, "ptap1", -space, taps[0] - space, outer + space, top + space, array.outer)
    return design


def _via12(design, library, x, y):
    via = library["via12"].generate(name=f"v12_{x}_{y}")
    via.xy = np.array([x, y])
    design.append(via)


def _unit_wiring(design, library, row, letter, array, x):
    dummy = letter == DUMMY
    drain, gate_net = ("S", "S") if dummy else array.units[letter]
    centers = [x + int(xy[0][0] + xy[1][0]) // 2 for xy in row.strips]
    for index, center in enumerate(centers):
        net = "S" if index % 2 == 0 else drain
        _via12(design, library, _down(center), row.y(row.track(net)))

    # gate strap with one contact
    x0, x1 = x + int(row.gates[0][0][0]), x + int(row.gates[-1][1][0])
    middle = _down((x0 + x1) // 2)
    contact = row.gate_first
    _rect(design, "GatPoly", x0, row.y(row.finger + GATE_END), x1, row.y(contact + PAD // 2))
    _rect(design, "Cont", middle - CONTACT // 2, row.y(contact - CONTACT // 2),
          middle + CONTACT // 2, row.y(contact + CONTACT // 2))
    _rect(design, "Metal1", middle - PAD // 2, row.y(contact - PAD // 2), middle + PAD // 2, row.y(contact + PAD // 2))
    if dummy:
        # every strip of a dummy goes up to a bar through its gate contact
        for center, xy in zip(centers, row.strips):
            _rect(design, "Metal1", x + int(xy[0][0]), row.y(row.finger), x + int(xy[1][0]), row.y(contact))
        _rect(design, "Metal1", centers[0] - 80, row.y(contact - PAD // 2), centers[-1] + 80, row.y(contact + PAD // 2))
        return
    target = row.track(gate_net, gate=True)
    if target != contact:
        _rect(design, "Metal1", middle - PAD // 2, row.y(contact), middle + PAD // 2, row.y(target + VIA_REACH))
    _via12(design, library, middle, row.y(target))
