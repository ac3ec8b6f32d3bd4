import numpy as np

import laygo2.object.database
import laygo2.object.physical

from legrid import grids, templates
from legrid.primitives import rings

GAP = 1000
CLEARANCE = 2000


def _rect(design, x0, y0, x1, y1, purpose="drawing"):
    design.append(laygo2.object.physical.Rect(xy=np.array([[min(x0, x1), min(y0, y1)], [max(x0, x1), max(y0, y1)]]),
                                              layer=["Metal1", purpose]))


def _label(design, net, box):
    design.append(laygo2.object.physical.Pin(xy=np.array(box), layer=["Metal1", "pin"], netname=net))


def build(string):
    library = templates.load_templates()
    resistor = library["rhigh"]
    params = string.params
    templates.pcell_params("rhigh", params)
    width, height = (int(v) for v in resistor.size(params))
    pins = resistor.pins(params)
    ends = {name: pin.xy.astype(int) for name, pin in pins.items()}
    pitch = width + GAP
    design = laygo2.object.database.Design(name=string.name, libname="legrid")
    inner = rings.WIDTH + CLEARANCE
    count = string.segments + 2

    # segments left to right, the first and last being dummies
    def pad(index, end):
        box = ends[end] + np.array([inner + index * pitch, inner])
        return box

    for index in range(count):
        segment = resistor.generate(name=f"r{index}", params=params)
        segment.xy = grids.check_placement([inner + index * pitch, inner])
        design.append(segment)

    # joints alternate between the top and the bottom ends
    for index in range(1, count - 2):
        end = "MINUS" if index % 2 == 1 else "PLUS"
        left, right = pad(index, end), pad(index + 1, end)
        _rect(design, left[0][0], left[0][1], right[1][0], left[1][1])
        _label(design, f"T{index}", [[left[1][0], left[0][1]], [right[0][0], left[1][1]]])

    # dummies shorted on Metal1 and tied to the string's ends
    last = f"T{string.segments}"
    far = "PLUS" if string.segments % 2 == 0 else "MINUS"
    for dummy, neighbour, end, net in ((0, 1, "PLUS", "T0"), (count - 1, count - 2, far, last)):
        bottom, top = pad(dummy, "PLUS"), pad(dummy, "MINUS")
        middle = (bottom[0][0] + bottom[1][0]) // 2
        _rect(design, middle - 150, bottom[0][1], middle + 150, top[1][1])
        a, b = pad(dummy, end), pad(neighbour, end)
        _rect(design, min(a[0][0], b[0][0]), a[0][1], max(a[1][0], b[1][0]), a[1][1])
        _label(design, net, b.tolist())

    # substrate ring
    outer_x = 2 * inner + count * pitch - GAP
    outer_y = 2 * inner + height
    rings.tie_ring(design, library, "ptap1", 0, 0, outer_x, outer_y, "B")
    return design
