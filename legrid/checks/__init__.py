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

    def __getitem__(self, name):
        if name not in self.found:
            layer, datatype = self.tech.layer(name)
            index = self.layout.find_layer(layer, datatype)
            region = pya.Region() if index is None else pya.Region(self.cell.begin_shapes_rec(index))
            self.found[name] = region.merged()
        return self.found[name]

    def rule(self, key):
        return self.tech.rule(key)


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
