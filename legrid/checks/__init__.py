import os

import pya

from legrid.tech import LegridError, Tech


class CheckError(LegridError):
    pass


class Result:
    def __init__(self, name, passed, lines):
        self.name = name
        self.passed = passed
        self.lines = lines

    def text(self):
        verdict = "PASS" if self.passed else "FAIL"
        return "\n".join([f"{self.name}: {verdict}"] + [f"  {line}" for line in self.lines])


class Shapes:
    """The flattened layers of one cell, by the kit's layer names."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.tech = Tech()
        self.found = {}
        self.unfit = self._unfit()

    def __getitem__(self, name):
        if name not in self.found:
            layer, datatype = self.tech.layer(name)
            index = self.layout.find_layer(layer, datatype)
            region = pya.Region() if index is None else self.region(index)
            self.found[name] = region.merged()
        return self.found[name]

    def rule(self, key):
        return self.tech.rule(key)

    def region(self, index):
        # texts are left out: a Region read with a label in it reports is_empty() False while it holds no polygon
        shapes = self.cell.begin_shapes_rec(index)
        shapes.shape_flags = pya.Shapes.SPolygons | pya.Shapes.SBoxes | pya.Shapes.SPaths
        return pya.Region(shapes)

    def _unfit(self):
        """Why no check can judge the cell (it holds no shapes, or none on a layer of the kit), or None."""
        drawn = []
        for index in self.layout.layer_indexes():
            if not self.region(index).is_empty():
                info = self.layout.get_info(index)
                drawn.append((info.layer, info.datatype))
        if not drawn:
            return f"the cell {self.cell.name} holds no shapes"
        known = set(self.tech.named.values()) | {pair for entry in self.tech.stream.values() for pair in entry.values()}
        if not known.intersection(drawn):
            found = ", ".join(f"{layer}/{datatype}" for layer, datatype in sorted(drawn))
            return f"the cell {self.cell.name} holds no shapes on a layer of the kit (only on {found})"
        return None


def load(gds, cell_name):
    if not gds or not os.path.isfile(gds):
        raise CheckError(f"the GDS file {gds} does not exist")
    layout = pya.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        raise CheckError(f"{gds} can't be read: {error}") from None
    if layout.dbu != 0.001:
        raise CheckError(f"{gds} has a database unit of {layout.dbu} um, the checks work in nm")
    cell = layout.cell(cell_name) if layout.has_cell(cell_name) else None
    if cell is None:
        raise CheckError(f"{gds} has no cell {cell_name}")
    return Shapes(layout, cell)


def microns(value):
    return f"{value / 1000:.3f}"


def place(box):
    centre = box.center()
    return f"({microns(centre.x)}, {microns(centre.y)}) um"
