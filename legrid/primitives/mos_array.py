from legrid import netlist
from legrid.primitives.constants import DUMMY, SOURCE, TRACK, VIA_REACH
from legrid.primitives.keys import cell_name, names, spec_label
from legrid.tech import LegridError, check_size, whole

MODELS = {"nmosHV": "sg13_hv_nmos", "pmosHV": "sg13_hv_pmos"}
REQUIRED = ("name", "device", "w", "l", "ng", "rows", "units", "ports")
OPTIONAL = ("bulk", "outer", "wiring")
WIRINGS = ("tracks", "straps")


def tracks(finger):
    """Metal2 tracks that fit across a finger of this width, each with room for its via pad."""
    return (finger - TRACK // 2 - VIA_REACH) // TRACK + 1


class MosArray:
    """Rows of equal unit transistors; each letter of a row is a unit, x a dummy tied to the source."""

    def __init__(self, name, device, w, l, ng, rows, units, ports, bulk="B", outer=None, wiring="tracks"):
        cell_name(name)
        if device not in MODELS:
            raise LegridError(f"{name}: device {device!r} is not a MOS template; the templates are {', '.join(MODELS)}")
        self.name, self.device = name, device
        self.w, self.l = whole(name, "w", w), whole(name, "l", l)
        self.ng = whole(name, "ng", ng, "fingers")
        self.ports = names(name, "ports", ports)
        if wiring not in WIRINGS:
            raise LegridError(f"{name}: wiring {wiring!r} is not one of {', '.join(WIRINGS)}")
        self.wiring = wiring

        # ties
        for key, net in (("bulk", bulk), ("outer", outer)):
            if net is None and key == "outer":
                continue
            if not isinstance(net, str) or net not in self.ports:
                raise LegridError(f"{name}: {key} = {net!r} is not a port")
            if net == SOURCE:
                raise LegridError(f"{name}: {key} = {net} is the source net, which can't be a tie ring")
        if bulk == outer:
            raise LegridError(f"{name}: bulk and outer are both {bulk}")
        if outer is not None and device != "pmosHV":
            raise LegridError(f"{name}: outer = {outer} asks for a substrate ring around the well, "
                              f"which only a pmosHV array has; an {device} array sits in the substrate ring itself")
        self.bulk, self.outer = bulk, outer
        if SOURCE not in self.ports:
            raise LegridError(f"{name}: ports has no {SOURCE}, the source net of every unit and dummy")

        # units
        if not isinstance(units, dict) or not units:
            raise LegridError(f"{name}: units must map each letter to its drain and gate nets, not {units!r}")
        self.units = {}
        for letter, nets in units.items():
            if not isinstance(letter, str) or len(letter) != 1 or letter == DUMMY or not letter.isalpha():
                raise LegridError(f"{name}: units has the key {letter!r}, which is not a letter other than {DUMMY}")
            if isinstance(nets, str) or not isinstance(nets, (list, tuple)) or len(nets) != 2:
                raise LegridError(f"{name}: units {letter} must be [drain, gate], not {nets!r}")
            for net in nets:
                if net not in self.ports:
                    raise LegridError(f"{name}: units {letter} uses the net {net!r}, which is not a port")
                if net in (bulk, outer):
                    raise LegridError(f"{name}: units {letter} uses the tie net {net}")
            self.units[letter] = tuple(nets)

        # rows
        if isinstance(rows, str) or not isinstance(rows, (list, tuple)) or not rows:
            raise LegridError(f"{name}: rows must be a list of strings, one a row, not {rows!r}")
        for row in rows:
            if not isinstance(row, str) or not row:
                raise LegridError(f"{name}: rows holds {row!r}, which is not a string of unit letters")
            for letter in row:
                if letter != DUMMY and letter not in self.units:
                    raise LegridError(f"{name}: row {row} uses unit {letter}, which has no nets")
        self.rows = tuple(rows)
        placed = set("".join(self.rows))
        for letter in self.units:
            if letter not in placed:
                raise LegridError(f"{name}: units {letter} is placed in no row")
        used = {SOURCE, bulk, outer} | {net for letter in placed - {DUMMY} for net in self.units[letter]}
        for port in self.ports:
            if port not in used:
                raise LegridError(f"{name}: ports has {port}, which no placed unit uses")

    @classmethod
    def from_spec(cls, spec):
        """An array from a JSON object with exactly the constructor's keys."""
        label = spec_label(spec, REQUIRED, OPTIONAL)
        array = cls(**spec)

        # a short row would be left-aligned, which moves the centroids of its units
        first = array.rows[0]
        for row in array.rows[1:]:
            if len(row) != len(first):
                raise LegridError(f"{label}: rows {first} and {row} differ in length ({len(first)} and {len(row)} "
                                  f"units); every row of a spec must be as long as the first")
        return array

    @property
    def params(self):
        return {"w": self.w, "l": self.l, "ng": self.ng}

    def drains(self, row):
        return list(dict.fromkeys(self.units[c][0] for c in row if c != DUMMY))

    def gates(self, row):
        return list(dict.fromkeys(self.units[c][1] for c in row if c != DUMMY))

    def check(self):
        """Sizes and track room, which the netlist and the layout both need."""
        try:
            check_size(self.device, self.params)
        except LegridError as error:
            raise LegridError(f"{self.name}: {error}") from None
        finger = self.w // self.ng
        if self.wiring == "straps":
            return
        room = tracks(finger)
        for row in self.rows:
            needed = 1 + len(self.drains(row))
            if needed > room:
                raise LegridError(f"{self.name}: a finger of {finger} nm (w / ng) holds {room} tracks, "
                                  f"row {row} needs {needed}")

    def devices(self):
        from legrid.netlist import value
        found, count = [], 0
        for row in self.rows:
            for letter in row:
                count += 1
                drain, gate = (SOURCE, SOURCE) if letter == DUMMY else self.units[letter]
                found.append((f"XM{count}", (drain, gate, SOURCE, self.bulk), MODELS[self.device],
                              {"w": value(self.w), "l": value(self.l), "ng": str(self.ng)}))
        return found

    def netlist(self, generator="legrid.primitives"):
        self.check()
        return netlist.subckt(self.name, self.ports, self.devices(), generator)

    def ratio(self, numerator, denominator):
        letters = "".join(self.rows)
        return letters.count(numerator) / letters.count(denominator)

    def layout(self):
        # imported here because the layout modules need laygo2 and pya, which scripts/netlist.py runs without
        from legrid.primitives import mos_layout, strap_layout
        self.check()
        return (strap_layout if self.wiring == "straps" else mos_layout).build(self)
