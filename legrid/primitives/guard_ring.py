class GuardRing:
    """Rings with nothing inside: a substrate ring around a well ring, each with its tie net as its port."""

    def __init__(self, name, size, well="W", substrate="B"):
        self.name, self.size, self.well, self.substrate = name, int(size), well, substrate
        self.ports = (well, substrate)

    def netlist(self, generator="legrid.primitives"):
        from legrid import netlist
        return netlist.subckt(self.name, self.ports, [], generator)

    def layout(self):
        import laygo2.object.database
        from legrid import templates
        from legrid.primitives.rings import WELL_MARGIN, WELL_SPACE, WIDTH, _rect, tie_ring
        library = templates.load_templates()
        design = laygo2.object.database.Design(name=self.name, libname="legrid")
        tie_ring(design, library, "ntap1", 0, 0, self.size, self.size, self.well)
        _rect(design, "NWell", -WELL_MARGIN, -WELL_MARGIN, self.size + WELL_MARGIN, self.size + WELL_MARGIN)
        space = WELL_SPACE + WIDTH
        tie_ring(design, library, "ptap1", -space, -space, self.size + space, self.size + space, self.substrate)
        return design
