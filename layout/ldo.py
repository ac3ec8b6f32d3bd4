import numpy as np
import pya

import laygo2.object.physical

from legrid.export import Exporter
from legrid.primitives.cap_array import CapArray
from legrid.primitives.mos_array import MosArray
from legrid.primitives.res_string import ResString
from legrid.tech import LegridError, Tech

N, P = "nmosHV", "pmosHV"
PORTS = ("VIN", "VSS", "VOUT", "FB", "VREF", "EN", "FAST_SET")
POWER = ("VIN", "VSS", "VOUT")
QUIET = "VF"
# the load is drawn through the output capacitor's own terminals, so their labels sit on its stubs
LABELLED_AT = {"VOUT": ("ldo_cout", "A"), "VSS": ("ldo_cout", "BOT"), "VIN": ("ldo_pass", "S")}

# the kit gives current densities at 105 C; 125 C takes half of them (Black, Ea 0.9 eV, n = 2), so 2 mA needs
# 2 um of Metal2 to Metal5 and 10 cuts of Via1 to Via4, and the supply wires are drawn twice that
POWER_WIDTH = 4000
WIRE_WIDTH = 400
WIRE_SPACE = 400
POWER_SPACE = 1000
STUB = 290
PAD = 400
BLOCK_SPACE = 3000
CHANNEL_MARGIN = 2000
LABEL = 2000
RING_REACH = 1100
RING_PAD = 800
RING_WIDTH, RING_GAP, RING_LAP = 1000, 400, 200

LEVELS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
CUTS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}


def _mos(name, device, w, l, ng, rows, units, nets, wiring="tracks"):
    ports = tuple(dict.fromkeys([net for pair in units.values() for net in pair] + ["S", "B"]))
    return MosArray(name, device, w=w, l=l, ng=ng, rows=rows, units=units, ports=ports, wiring=wiring), nets


def _single(name, device, w, l, ng, drain, gate, source, bulk):
    units = {"A": ("D", "D")} if drain == gate else {"A": ("D", "G")}
    nets = {"D": drain, "S": source, "B": bulk} if drain == gate else {"D": drain, "G": gate, "S": source, "B": bulk}
    return _mos(name, device, w, l, ng, ("xAx",), units, nets)


def _string(name, l, segments, first, last):
    return ResString(name, w=500, l=l, segments=segments), {"T0": first, f"T{segments}": last, "B": "VSS"}


def _caps(name, unit, rows, columns, top, bottom, **layout):
    array = CapArray(name, unit=unit, rows=("A",) * rows, columns=columns, ports=("A", "BOT"), dummies=False, **layout)
    return array, {"A": top, "BOT": bottom}


def transistors():
    """MOS arrays from the left of the lower row; the fast-set gate and the pair sit under C_F and R_F, and the
    output stage under C_C, C_R and the output capacitor's terminal."""
    same = lambda *nets: {net: net for net in nets}  # noqa: E731
    return [
        _single("ldo_nfs", N, 1000, 450, 1, "VF", "FAST_SET", "VREF", "VSS"),
        _single("ldo_pfs", P, 1000, 450, 1, "VF", "FSB", "VREF", "VIN"),
        _mos("ldo_load", P, 5780, 5000, 1, ("xLRRLLRRLLRx",), {"L": ("P1", "O1"), "R": ("P2", "O1")},
             {**same("P1", "P2", "O1"), "S": "VIN", "B": "VIN"}),
        _single("ldo_pcasc1", P, 10000, 500, 2, "O1", "VCP", "P1", "P1"),
        _single("ldo_ncasc1", N, 55020, 2000, 6, "O1", "VC", "D1", "VSS"),
        _mos("ldo_pair", N, 2840, 5000, 2, ("xABBAx", "xBAABx"), {"A": ("D1", "FB"), "B": ("D2", "VF")},
             {**same("D1", "FB", "D2", "VF"), "S": "TAIL", "B": "VSS"}),
        _single("ldo_ncasc2", N, 55020, 2000, 6, "GATE", "VC", "D2", "VSS"),
        _single("ldo_pcasc2", P, 10000, 500, 2, "GATE", "VCP", "P2", "P2"),
        _mos("ldo_pass", P, 30000, 450, 3, ("xPPPPPx",), {"P": ("D", "G")},
             {"D": "VOUT", "G": "GATE", "S": "VIN", "B": "VIN"}, wiring="straps"),
        _mos("ldo_pswitch", P, 1000, 450, 1, ("xEx", "xFx", "xBx", "xOx", "xAx"),
             {"E": ("ENX", "EN"), "F": ("FSB", "FAST_SET"), "B": ("PB", "ENI"), "O": ("GATE", "ENI"),
              "A": ("ENB", "EN")},
             {**same("ENX", "EN", "FSB", "FAST_SET", "PB", "GATE", "ENI", "ENB"), "S": "VIN", "B": "VIN"}),
        _mos("ldo_plogic", P, 1000, 450, 1, ("xUx", "xIx", "xNx", "xGx", "xTx"),
             {"U": ("ENB", "UG"), "I": ("ENI", "ENB"), "N": ("N1", "EN"), "G": ("UG", "N1"), "T": ("BTE", "ENI")},
             {**same("ENB", "UG", "ENI", "N1", "EN", "BTE"), "S": "VIN", "B": "VIN"}),
        _mos("ldo_ppark", P, 1000, 450, 1, ("xRx", "xVx", "xWx", "xCx", "xDx"),
             {"R": ("NB1", "ENI"), "V": ("VC", "ENI"), "W": ("O1", "ENI"), "C": ("VCP", "ENI"), "D": ("D2", "ENI")},
             {**same("NB1", "ENI", "VC", "O1", "VCP", "D2"), "S": "VIN", "B": "VIN"}),
        _single("ldo_uvlo_switch", P, 1000, 450, 1, "UT", "ENX", "US", "VIN"),
        _mos("ldo_uvlo_mirror", P, 4000, 2000, 1, ("xABx",), {"A": ("UT", "UT"), "B": ("N1", "UT")},
             {**same("UT", "N1"), "S": "VIN", "B": "VIN"}),
        *[_single(f"ldo_uvlo_sense{i + 1}", N, 1000, 10000, 1, drain, "DIV", source, "VSS")
          for i, (drain, source) in enumerate([("N1", "UC1"), ("UC1", "UC2"), ("UC2", "UC3"), ("UC3", "VSS")])],
        _mos("ldo_pbias", P, 4300, 5000, 1, ("xABCx",), {"A": ("X", "PB"), "B": ("NB", "PB"), "C": ("VC", "PB")},
             {**same("X", "PB", "NB", "VC"), "S": "VIN", "B": "VIN"}),
        _mos("ldo_pamp", P, 2600, 5000, 1, ("xABx",), {"A": ("NB1", "NB1"), "B": ("PB", "NB1")},
             {**same("NB1", "PB"), "S": "VIN", "B": "VIN"}),
        _single("ldo_pdiode", P, 2000, 2000, 1, "VCP", "VCP", "VIN", "VIN"),
        _mos("ldo_mirror", N, 2600, 10000, 1, ("xTTMTITMTTx", "xTTMPTTMTTx"),
             {"T": ("TAIL", "NB"), "M": ("VOUT", "NB"), "I": ("NB", "NB"), "P": ("VCP", "NB")},
             {**same("TAIL", "VOUT", "NB", "VCP"), "S": "VSS", "B": "VSS"}),
        _single("ldo_vc", N, 2600, 10000, 1, "VC", "VC", "VC1", "VSS"),
        _single("ldo_vc2", N, 2600, 10000, 1, "VC1", "VC1", "VV", "VSS"),
        _single("ldo_vc_switch", N, 4000, 450, 1, "VV", "ENI", "VSS", "VSS"),
        _single("ldo_fast", N, 39000, 10000, 4, "TF", "NB", "VSS", "VSS"),
        _single("ldo_tail_switch", N, 4000, 450, 1, "TAIL", "FAST_SET", "TF", "VSS"),
        _mos("ldo_bias_pair", N, 1000, 2000, 1, ("xAx", "xBx"), {"A": ("NB1", "X"), "B": ("PB", "VF")},
             {**same("NB1", "X", "PB", "VF"), "S": "BT", "B": "VSS"}),
        _single("ldo_startup", N, 4000, 1000, 1, "SU", "VREF", "X", "VSS"),
        _mos("ldo_nswitch", N, 1000, 450, 1, ("xEx", "xNx", "xOx", "xIx", "xFx"),
             {"E": ("BTE", "ENI"), "N": ("NB", "ENB"), "O": ("VOUT", "ENB"), "I": ("ENX", "EN"), "F": ("FSB", "FAST_SET")},
             {**same("BTE", "ENI", "NB", "ENB", "VOUT", "ENX", "EN", "FSB", "FAST_SET"), "S": "VSS", "B": "VSS"}),
        _mos("ldo_nlogic", N, 1000, 450, 1, ("xAx", "xJx", "xGx", "xHx"),
             {"A": ("NA", "UG"), "J": ("ENI", "ENB"), "G": ("UG", "N1"), "H": ("UH", "N1")},
             {**same("NA", "UG", "ENI", "ENB", "N1", "UH"), "S": "VSS", "B": "VSS"}),
        _single("ldo_nand", N, 1000, 450, 1, "ENB", "EN", "NA", "VSS"),
        _single("ldo_startup_enable", N, 1000, 450, 1, "PB", "ENI", "SU", "VSS"),
    ]


def passives():
    """Capacitors and resistor strings from the left of the upper row. The bottom plate of each capacitor is on its
    low-impedance side, and C_X is drawn beside C_R, whose ripple current it cancels."""
    return [
        _caps("ldo_cf", 64500, 2, 2, "VF", "VSS"),
        _string("ldo_rf", 149000, 30, "VREF", "VF"),
        _caps("ldo_cr", 29000, 2, 2, "P2", "VOUT"),
        _caps("ldo_cx", 29000, 2, 2, "CX", "VIN"),
        _string("ldo_rx", 4000, 2, "CX", "D2"),
        _caps("ldo_cc", 29000, 2, 2, "D2", "VOUT"),
        _caps("ldo_cm", 12000, 1, 1, "CM", "VOUT"),
        _string("ldo_rm", 15500, 2, "CM", "GATE"),
        _caps("ldo_cout", 64500, 2, 8, "VOUT", "VSS", terminal=POWER_WIDTH, line=0),
        _caps("ldo_cb", 58000, 1, 1, "PB", "VIN"),
        _caps("ldo_ck", 40000, 1, 1, "PB", "ENB"),
        _caps("ldo_cp", 10000, 1, 1, "VCP", "VIN"),
        _caps("ldo_cv", 51500, 1, 1, "VC", "VSS"),
        _string("ldo_rb", 116000, 4, "X", "VSS"),
        _string("ldo_rbt", 96000, 4, "BT", "BTE"),
        _caps("ldo_cu", 10000, 1, 1, "N1", "VIN"),
        _string("ldo_ru", 100000, 9, "US", "DIV"),
        _string("ldo_rd", 100000, 20, "DIV", "UH"),
        _string("ldo_rh", 100000, 4, "UH", "VSS"),
    ]


def _box(xy):
    xy = np.sort(np.asarray(xy, dtype=float), axis=0)
    return pya.Box(int(xy[0][0]), int(xy[0][1]), int(xy[1][0]), int(xy[1][1]))


class Block:
    def __init__(self, array, nets, lower):
        self.array, self.nets, self.lower = array, nets, lower
        self.name = array.name
        self.pins = {}

    def draw(self, exporter, layout):
        design = self.array.layout()
        self.cell = layout.create_cell(self.name)
        for _, obj in design.items():
            if isinstance(obj, laygo2.object.physical.Pin):
                # a block's own labels would name nets twice once the layout is flattened
                self.pins.setdefault(obj.netname, []).append((obj.layer[0], _box(obj.xy)))
            elif isinstance(obj, laygo2.object.physical.VirtualInstance):
                exporter.virtual(self.cell, obj)
            elif isinstance(obj, laygo2.object.physical.Instance):
                exporter.instance(self.cell, obj)
            elif isinstance(obj, laygo2.object.physical.Rect):
                exporter.rect(self.cell, obj)
            else:
                raise LegridError(f"{self.name}: {type(obj).__name__} {obj.name} can't be exported")
        missing = [port for port in self.nets if port not in self.pins]
        if missing:
            raise LegridError(f"{self.name}: the generator drew no pin for {', '.join(missing)}")
        self.size = self.cell.bbox()

    def terminals(self):
        """(port, net, layer, x, y, width) in the block's frame: where a stub leaves for the channel."""
        found = []
        for port, net in self.nets.items():
            for layer, box in self.pins[port]:
                if layer == "Metal3":
                    found.append((port, net, "Metal3", box.center().x, box.top, max(box.width(), STUB)))
                elif layer == "Metal5":
                    found.append((port, net, "Metal5", box.center().x, box.bottom, box.width()))
                elif layer == "Metal1" and port == "B":
                    # a tie ring's label sits on its left side; the stack goes into its top or bottom side
                    left = box.left - 2 * RING_LAP
                    if self.lower:
                        y = box.top + 2 * RING_LAP + RING_GAP + RING_WIDTH // 2
                    else:
                        y = box.bottom - 2 * RING_LAP - RING_GAP - RING_WIDTH // 2
                    found.append((port, net, "Metal1", left + RING_REACH, y, RING_PAD))
                elif layer == "Metal1":
                    found.append((port, net, "Metal1", box.center().x, box.center().y, STUB))
                else:
                    raise LegridError(f"{self.name}: pin {port} on {layer} has no way to the channel")
        return found


class Router:
    def __init__(self, layout, cell):
        self.layout, self.cell, self.tech = layout, cell, Tech()

    def layer(self, name, purpose="drawing"):
        return self.layout.layer(*self.tech.layer(name, purpose))

    def rect(self, name, x0, y0, x1, y1):
        self.cell.shapes(self.layer(name)).insert(pya.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def cuts(self, lower, box):
        """Cuts from lower to the metal above, as many as the box holds inside an enclosure of 50 nm."""
        cut, space, enclosure = self.tech.rule("V1_a"), self.tech.rule("Vn_b1"), 50
        columns = max(1, (box.width() - 2 * enclosure + space) // (cut + space))
        rows = max(1, (box.height() - 2 * enclosure + space) // (cut + space))
        left = box.center().x - (columns * cut + (columns - 1) * space) // 2
        bottom = box.center().y - (rows * cut + (rows - 1) * space) // 2
        for i in range(columns):
            for j in range(rows):
                x, y = left + i * (cut + space), bottom + j * (cut + space)
                self.rect(CUTS[lower], x, y, x + cut, y + cut)
        return columns * rows

    def stack(self, x, y, lower, upper, size=PAD):
        levels = LEVELS[LEVELS.index(lower):LEVELS.index(upper) + 1]
        box = pya.Box(x - size // 2, y - size // 2, x + size // 2, y + size // 2)
        for metal in levels:
            self.rect(metal, box.left, box.bottom, box.right, box.top)
        for metal in levels[:-1]:
            self.cuts(metal, box)


def _tracks(nets):
    """Bus centres from the bottom of the channel; the wide power buses go last, next to the capacitors."""
    # VF, behind 8.6 MOhm, gets the channel's edge and one quiet neighbour
    signals = sorted(net for net in nets if net not in POWER and net != QUIET)
    order = [QUIET] * (QUIET in nets) + signals + [net for net in POWER if net in nets]
    y, centres, widths = 0, {}, {}
    previous = None
    for net in order:
        width = POWER_WIDTH if net in POWER else WIRE_WIDTH
        space = POWER_SPACE if net in POWER or previous in POWER else WIRE_SPACE
        y += (space if previous else 0) + width // 2
        centres[net], widths[net] = y, width
        y += width // 2
        previous = net
    return centres, widths, y


def _row(blocks, y, align_top):
    x = 0
    for block in blocks:
        box = block.size
        dy = y - box.top if align_top else y - box.bottom
        block.trans = pya.Trans(x - box.left, dy)
        x += box.width() + BLOCK_SPACE
    return x - BLOCK_SPACE


def build(layout, lower=None, upper=None):
    """The regulator's top cell from its blocks, joined by one channel of Metal4 buses."""
    exporter = Exporter(layout)
    top = layout.create_cell("ldo")
    blocks = [Block(array, nets, True) for array, nets in (lower or transistors())] + \
        [Block(array, nets, False) for array, nets in (upper or passives())]
    for block in blocks:
        block.draw(exporter, layout)

    # rows: transistors below the channel with their tops aligned, passives above with their bottoms aligned
    terminals = []
    for block in blocks:
        for port, net, layer, x, y, width in block.terminals():
            terminals.append((block, port, net, layer, x, y, width))
    nets = sorted({net for _, _, net, *_ in terminals} | set(PORTS))
    centres, widths, height = _tracks(nets)
    _row([b for b in blocks if b.lower], 0, align_top=True)
    bottom = CHANNEL_MARGIN
    ceiling = bottom + height
    _row([b for b in blocks if not b.lower], ceiling + CHANNEL_MARGIN, align_top=False)
    for block in blocks:
        top.insert(pya.CellInstArray(block.cell.cell_index(), block.trans))

    # stubs into the channel, buses along it
    router = Router(layout, top)
    spans = {net: [] for net in nets}
    labels = {}
    for block, port, net, layer, x, y, width in terminals:
        point = block.trans * pya.Point(x, y)
        centre = bottom + centres[net]
        half = widths[net] // 2
        if layer == "Metal1":
            stub_layer = "Metal3" if block.lower else "Metal5"
            router.stack(point.x, point.y, "Metal1", stub_layer, max(PAD, width))
            layer = stub_layer
        if block.lower and layer != "Metal3" or not block.lower and layer != "Metal5":
            raise LegridError(f"{block.name}: a {layer} stub can't reach the channel from its row")
        router.rect(layer, point.x - width // 2, point.y, point.x + width // 2, centre + half if block.lower else centre - half)
        lower = "Metal3" if layer == "Metal3" else "Metal4"
        router.cuts(lower, pya.Box(point.x - width // 2, centre - half, point.x + width // 2, centre + half))
        spans[net].append(point.x - width // 2)
        spans[net].append(point.x + width // 2)
        if LABELLED_AT.get(net) == (block.name, port):
            labels[net] = point.x - LABEL // 2
    left = min(b.trans.disp.x + b.size.left for b in blocks) - LABEL
    for net in nets:
        xs = spans[net]
        if net in PORTS and net not in labels:
            labels[net] = left
            xs = xs + [left]
        if len(spans[net]) < 4 and net not in PORTS:
            raise LegridError(f"net {net} reaches the channel from one block only")
        if not spans[net]:
            raise LegridError(f"port {net} is used by no block")
        centre, half = bottom + centres[net], widths[net] // 2
        router.rect("Metal4", min(xs), centre - half, max(xs), centre + half)
        if net in PORTS:
            x = labels[net]
            top.shapes(router.layer("Metal4", "pin")).insert(pya.Box(x, centre - half, x + LABEL, centre + half))
            top.shapes(router.layer("Metal4", "text")).insert(pya.Text(net, pya.Trans(x + LABEL // 2, centre)))
    return top



def layout():
    from legrid.tech import UNIT
    made = pya.Layout()
    made.technology_name = "sg13g2"
    made.dbu = UNIT
    build(made)
    return made
