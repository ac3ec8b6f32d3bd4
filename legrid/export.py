import numpy as np
import pya

import laygo2.object.physical

from legrid import templates
from legrid.grids import PLACEMENT_PITCH
from legrid.tech import LegridError, Tech, UNIT, on_grid

TRANSFORMS = {"R0": (0, False), "R90": (1, False), "R180": (2, False), "R270": (3, False),
              "MX": (0, True), "MY": (2, True), "MXY": (1, True)}


def _placed(obj, what):
    xy = [value for value in np.asarray(obj.xy).ravel()]
    if not all(on_grid(value, PLACEMENT_PITCH) for value in xy):
        raise LegridError(f"{what} {obj.name} at {[float(value) for value in xy]} nm is off the "
                          f"{PLACEMENT_PITCH} nm placement grid")


def _on_kit_grid(xy, what, grid):
    values = np.asarray(xy).ravel()
    if not all(on_grid(value, grid) for value in values):
        raise LegridError(f"{what} at {[float(value) for value in values]} nm is off the kit's {grid} nm grid")


def _trans(transform, xy):
    if transform not in TRANSFORMS:
        raise LegridError(f"transform {transform} is not supported")
    rotation, mirror = TRANSFORMS[transform]
    return pya.Trans(rotation, mirror, int(xy[0]), int(xy[1]))


def _box(xy):
    xy = np.sort(np.asarray(xy), axis=0)
    return pya.Box(int(xy[0][0]), int(xy[0][1]), int(xy[1][0]), int(xy[1][1]))


class Exporter:
    """Writes a laygo2 design into a klayout.db layout, PCells as PCell instances."""

    def __init__(self, layout):
        self.layout = layout
        self.tech = Tech()
        self.grid = self.tech.rule("grid")

    def index(self, name, purpose="drawing"):
        return self.layout.layer(*self.tech.layer(name, purpose))

    def rect(self, cell, obj, transform=None):
        xy = np.sort(np.asarray(obj.xy), axis=0)
        xy = xy + np.array([[-obj.hextension, -obj.vextension], [obj.hextension, obj.vextension]])
        _on_kit_grid(xy, f"{obj.layer[0]} shape {obj.name}", self.grid)
        box = _box(xy)
        if transform is not None:
            box = box.transformed(transform)
        cell.shapes(self.index(*obj.layer)).insert(box)

    def pin(self, cell, obj):
        name, _ = obj.layer
        _on_kit_grid(obj.xy, f"pin {obj.netname}", self.grid)
        box = _box(obj.xy)
        cell.shapes(self.index(name, "pin")).insert(box)
        text = pya.Text(obj.netname, pya.Trans(box.center().x, box.center().y))
        cell.shapes(self.index(name, "text")).insert(text)

    def instance(self, cell, obj):
        if obj.cellname not in templates.KINDS:
            raise LegridError(f"instance {obj.name} of {obj.libname}/{obj.cellname} has no PCell behind it")
        _placed(obj, "instance")
        variant = templates.pcell_params(obj.cellname, obj.params)
        pcell = self.layout.create_cell(obj.cellname, templates.LIBRARY, variant)
        if pcell is None:
            raise LegridError(f"the kit's {obj.cellname} PCell could not be drawn")
        origin = templates.pcell_bbox(obj.cellname, obj.params)[0]
        placed = _trans(obj.transform, obj.xy)
        cell.insert(pya.CellInstArray(pcell.cell_index(), placed * pya.Trans(-int(origin[0]), -int(origin[1]))))

    def virtual(self, cell, obj):
        _placed(obj, "via")
        placed = _trans(obj.transform, obj.xy)
        for element in obj.native_elements.values():
            self.rect(cell, element, placed)

    def write(self, design, cell):
        for _, obj in design.items():
            if isinstance(obj, laygo2.object.physical.VirtualInstance):
                self.virtual(cell, obj)
            elif isinstance(obj, laygo2.object.physical.Instance):
                self.instance(cell, obj)
            elif isinstance(obj, laygo2.object.physical.Pin):
                self.pin(cell, obj)
            elif isinstance(obj, laygo2.object.physical.Rect):
                self.rect(cell, obj)
            else:
                raise LegridError(f"{type(obj).__name__} {obj.name} can't be exported")
        return cell


def to_layout(design, name):
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = UNIT
    cell = layout.create_cell(name)
    Exporter(layout).write(design, cell)
    return layout, cell
