from legrid import netlist
from legrid.primitives.constants import DUMMY
from legrid.primitives.keys import cell_name, names, spec_label
from legrid.tech import LegridError, check_size, whole

BOTTOM = "BOT"
REQUIRED = ("name", "device", "unit", "rows", "columns")
OPTIONAL = ("ports", "dummies", "terminal", "line")
UNIT_STEP = 10


class CapArray:
    """cap_cmim units on one bottom plate; each inner row is one group or a dummy row, inside a ring of dummy units.

    A dummy row between the middle groups gives every group row the same neighbours on TopMetal1.
    """

    def __init__(self, name, unit, rows, columns, ports=("A", "B", BOTTOM), dummies=True, terminal=1000, line=None):
        self.name = cell_name(name)
        self.unit = whole(name, "unit", unit)
        self.columns = whole(name, "columns", columns, "columns")
        if self.columns < 1:
            raise LegridError(f"{name}: columns = {self.columns} must be at least 1")
        if not isinstance(dummies, bool):
            raise LegridError(f"{name}: dummies = {dummies!r} is not true or false")
        self.dummies = dummies
        self.terminal = whole(name, "terminal", terminal)
        if self.terminal <= 0:
            raise LegridError(f"{name}: terminal = {self.terminal} nm is not a positive size")
        self.line = self.columns // 2 if line is None else whole(name, "line", line, "columns")
        if not 0 <= self.line < self.columns:
            raise LegridError(f"{name}: the top-plate line in column {self.line} is outside the {self.columns} columns")

        # ports and rows
        self.ports = names(name, "ports", ports)
        if BOTTOM not in self.ports:
            raise LegridError(f"{name}: ports has no {BOTTOM}, the bottom plate of every unit")
        self.groups = [port for port in self.ports if port != BOTTOM]
        if not self.groups:
            raise LegridError(f"{name}: ports names no group besides {BOTTOM}")
        for group in self.groups:
            if len(group) != 1 or group == DUMMY:
                raise LegridError(f"{name}: the group {group} is not one letter other than {DUMMY}; "
                                  f"the rows are drawn a letter a unit")
        if isinstance(rows, str) or not isinstance(rows, (list, tuple)) or not rows:
            raise LegridError(f"{name}: rows must be a list of group names, one a row, not {rows!r}")
        for row in rows:
            if row not in self.groups + [DUMMY]:
                raise LegridError(f"{name}: rows holds {row!r}, which is neither a group port nor {DUMMY}")
        self.rows = tuple(rows)
        for group in self.groups:
            if group not in self.rows:
                raise LegridError(f"{name}: the group {group} is placed in no row")
        if not self.dummies and (len(self.groups) != 1 or DUMMY in self.rows):
            raise LegridError(f"{name}: an array without dummies holds exactly one group and no dummy row")
        if self.columns < len(self.groups):
            raise LegridError(f"{name}: {self.columns} columns can't carry {len(self.groups)} group lines")

    @classmethod
    def from_spec(cls, spec):
        """An array from a JSON object with the constructor's keys and device cmim."""
        label = spec_label(spec, REQUIRED, OPTIONAL)
        if spec["device"] != "cmim":
            raise LegridError(f"{label}: device {spec['device']!r} is not the capacitor template cmim")
        return cls(**{key: value for key, value in spec.items() if key != "device"})

    @property
    def params(self):
        return {"w": self.unit, "l": self.unit}

    def check(self):
        try:
            check_size("cmim", self.params, labels={"w": "unit", "l": "unit"})
        except LegridError as error:
            raise LegridError(f"{self.name}: {error}") from None

        # the lines and vias are centred on the unit, so half of it must be on the kit's grid
        if self.unit % UNIT_STEP:
            raise LegridError(f"{self.name}: unit = {self.unit} nm is not a multiple of {UNIT_STEP} nm")

    def grid(self):
        """Rows of the whole array from the bottom, dummies included, one letter per unit."""
        if not self.dummies:
            return [row * self.columns for row in self.rows]
        edge = DUMMY * (self.columns + 2)
        return [edge] + [DUMMY + row * self.columns + DUMMY if row != DUMMY else edge for row in self.rows] + [edge]

    def devices(self):
        value = netlist.value(self.unit)
        found = []
        for row in self.grid():
            for letter in row:
                plate = BOTTOM if letter == DUMMY else letter
                found.append((f"XC{len(found) + 1}", (plate, BOTTOM), "cap_cmim", {"w": value, "l": value}))
        return found

    def netlist(self, generator="legrid.primitives"):
        self.check()
        return netlist.subckt(self.name, self.ports, self.devices(), generator)

    def units(self):
        return sum(row.count(group) for row in self.grid() for group in self.groups)

    def ratio(self, numerator, denominator):
        return self.rows.count(numerator) / self.rows.count(denominator)

    def layout(self):
        from legrid.primitives import cap_layout
        self.check()
        return cap_layout.build(self)
