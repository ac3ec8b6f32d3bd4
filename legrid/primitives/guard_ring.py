from legrid.primitives.mos_array import MosArray

SINGLE = {"A": ("D", "G")}


class GuardRing(MosArray):
    """PMOS units in their well ring (W), with a substrate ring (B) around the well."""

    def __init__(self, name, w, l, ng=1, rows=("A",), units=SINGLE):
        nets = list(dict.fromkeys(net for pair in units.values() for net in pair))
        super().__init__(name, "pmosHV", w=w, l=l, ng=ng, rows=rows, units=units,
                         ports=(*nets, "S", "W", "B"), bulk="W", outer="B")
