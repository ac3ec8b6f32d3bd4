from legrid import netlist
from legrid.tech import check_size


class ResString:
    """Equal rhigh segments in series, side by side, with a tap at every joint and a shorted dummy at each end."""

    def __init__(self, name, w, l, segments):
        self.name, self.w, self.l, self.segments = name, int(w), int(l), int(segments)
        self.ports = tuple(f"T{index}" for index in range(self.segments + 1)) + ("B",)

    @property
    def params(self):
        return {"w": self.w, "l": self.l}

    def devices(self):
        values = {"w": netlist.value(self.w), "l": netlist.value(self.l)}
        last = f"T{self.segments}"
        found = [("XR1", ("T0", "T0", "B"), "rhigh", values)]
        for index in range(self.segments):
            found.append((f"XR{index + 2}", (f"T{index}", f"T{index + 1}", "B"), "rhigh", values))
        found.append((f"XR{self.segments + 2}", (last, last, "B"), "rhigh", values))
        return found

    def netlist(self, generator="legrid.primitives"):
        check_size("rhigh", self.params)
        return netlist.subckt(self.name, self.ports, self.devices(), generator)

    def layout(self):
        from legrid.primitives import res_layout
        return res_layout.build(self)
