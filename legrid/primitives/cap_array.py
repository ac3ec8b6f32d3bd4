from legrid import netlist
from legrid.primitives.constants import DUMMY
from legrid.tech import LegridError, check_size


class CapArray:
    """cap_cmim units on one bottom plate; each inner row is one group or a dummy row, inside a ring of dummy units.

    A dummy row between the middle groups gives every group row the same neighbours on TopMetal1.
    """

    def __init__(self, name, unit, rows, columns, ports=("A", "B", "BOT"), dummies=True, terminal=1000, line=None):
        self.name, self.unit, self.rows, self.columns = name, int(unit), tuple(rows), int(columns)
        self.dummies = bool(dummies)
        self.terminal = int(terminal)
        self.line = self.columns // 2 if line is None else int(line)
        if not 0 <= self.line < self.columns:
            raise LegridError(f"{name}: the top-plate line in column {self.line} is outside the {self.columns} columns")
        self.ports = tuple(ports)
        self.groups = [port for port in self.ports if port != "BOT"]
        if any(row not in self.groups + [DUMMY] for row in self.rows):
            raise LegridError(f"{name}: rows {''.join(self.rows)} name a group that is not a port")
        if not self.dummies and (len(self.groups) != 1 or DUMMY in self.rows):
            raise LegridError(f"{name}: an array without dummies holds exactly one group and no dummy row")
        if self.columns < len(self.groups):
            raise LegridError(f"{name}: {self.columns} columns can't carry {len(self.groups)} group lines")

    @property
    def params(self):
        return {"w": self.unit, "l": self.unit}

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
                plate = "BOT" if letter == DUMMY else letter
                found.append((f"XC{len(found) + 1}", (plate, "BOT"), "cap_cmim", {"w": value, "l": value}))
        return found

    def netlist(self, generator="legrid.primitives"):
        check_size("cmim", self.params)
        return netlist.subckt(self.name, self.ports, self.devices(), generator)

    def units(self):
        return sum(row.count(group) for row in self.grid() for group in self.groups)

    def ratio(self, numerator, denominator):
        return self.rows.count(numerator) / self.rows.count(denominator)

    def layout(self):
        from legrid.primitives import cap_layout
        return cap_layout.build(self)
