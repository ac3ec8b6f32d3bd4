from legrid import netlist
from legrid.tech import LegridError, check_size

MODELS = {"nmosHV": "sg13_hv_nmos", "pmosHV": "sg13_hv_pmos"}
DUMMY = "x"
TRACK = 500
TAP_HEIGHT = 1000
TAP_CLEARANCE = 1000
SIDE = 1000
BAR = 300


class MosArray:
    """Rows of equal unit transistors; each letter of a row is a unit, x a dummy tied to the source."""

    def __init__(self, name, device, w, l, ng, rows, units, ports, bulk="B", outer=None):
        self.name, self.device, self.w, self.l, self.ng = name, device, int(w), int(l), int(ng)
        self.rows, self.units, self.ports = tuple(rows), dict(units), tuple(ports)
        self.bulk, self.outer = bulk, outer
        if device not in MODELS:
            raise LegridError(f"{name}: {device} is not a MOS template")
        for row in self.rows:
            for letter in row:
                if letter != DUMMY and letter not in self.units:
                    raise LegridError(f"{name}: row {row} uses unit {letter}, which has no nets")
        for net in (bulk, outer):
            if net is not None and net not in self.ports:
                raise LegridError(f"{name}: the tie net {net} is not a port")

    @property
    def params(self):
        return {"w": self.w, "l": self.l, "ng": self.ng}

    def drains(self, row):
        return list(dict.fromkeys(self.units[c][0] for c in row if c != DUMMY))

    def gates(self, row):
        return list(dict.fromkeys(self.units[c][1] for c in row if c != DUMMY))

    def devices(self):
        from legrid.netlist import value
        found, count = [], 0
        for row in self.rows:
            for letter in row:
                count += 1
                drain, gate = ("S", "S") if letter == DUMMY else self.units[letter]
                found.append((f"XM{count}", (drain, gate, "S", self.bulk), MODELS[self.device],
                              {"w": value(self.w), "l": value(self.l), "ng": str(self.ng)}))
        return found

    def netlist(self, generator="legrid.primitives"):
        check_size(self.device, self.params)
        return netlist.subckt(self.name, self.ports, self.devices(), generator)

    def ratio(self, numerator, denominator):
        letters = "".join(self.rows)
        return letters.count(numerator) / letters.count(denominator)

    def layout(self):
        from legrid.primitives import mos_layout
        return mos_layout.build(self)
