import os
import sys

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, root)

import pya  # noqa: E402

from legrid.tech import Tech  # noqa: E402

TECH = Tech()


def box(x0, y0, x1, y1):
    return pya.Polygon(pya.Box(x0, y0, x1, y1))


def ring(x0, y0, x1, y1, width, gap=None):
    """A rectangular loop of the given width, opened on its right side where a gap (y0, y1) is given."""
    shape = pya.Region(pya.Box(x0, y0, x1, y1)) - pya.Region(pya.Box(x0 + width, y0 + width, x1 - width, y1 - width))
    if gap:
        shape -= pya.Region(pya.Box(x1 - width, gap[0], x1, gap[1]))
    return list(shape.each())


def tie(x0, y0, x1, y1):
    return {"Activ": [box(x0, y0, x1, y1)], "pSD": [box(x0, y0, x1, y1)]}


def nactive(x0, y0, x1, y1):
    return {"Activ": [box(x0, y0, x1, y1)]}


def combine(*parts):
    shapes = {}
    for part in parts:
        for layer, polygons in part.items():
            shapes.setdefault(layer, []).extend(polygons)
    return shapes


def latchup_cases():
    # a 1 um tie and 10 nm actives, so the nearest and farthest distances differ by only 10 nm
    base = tie(0, 0, 1000, 5000)
    return {
        "lu_past": combine(base, nactive(21090, 2000, 21100, 3000)),
        "lu_inside": combine(base, nactive(20890, 2000, 20900, 3000)),
        "lu_diagonal_past": combine(tie(0, 0, 1000, 1000), nactive(12960, 16980, 13060, 17080)),
        "lu_diagonal_edge": combine(tie(0, 0, 1000, 1000), nactive(12900, 16900, 13000, 17000)),
        "lu_order_near_first": combine(base, nactive(15990, 1000, 16000, 1500), nactive(18990, 3000, 19000, 3500)),
        "lu_order_far_first": combine(base, nactive(18990, 3000, 19000, 3500), nactive(15990, 1000, 16000, 1500)),
        "lu_no_tie": nactive(0, 0, 1000, 1000),
    }


def guard_ring(gap=None, metal_cut=False, outside=False, well=False):
    contacts = [box(x, y, x + 160, y + 160) for x, y in ((420, 9920), (19420, 9920), (9920, 420), (9920, 19420))]
    metal = ring(0, 0, 20000, 20000, 1000)
    if metal_cut:
        metal = list((pya.Region(metal) - pya.Region(pya.Box(0, 4000, 1000, 5000))
                      - pya.Region(pya.Box(19000, 4000, 20000, 5000))).each())
    devices = [(5000, 8000, 15000, 12000)] + ([(25000, 8000, 35000, 12000)] if outside else [])
    shapes = {"Activ": ring(0, 0, 20000, 20000, 1000, gap) + [box(*device) for device in devices],
              "GatPoly": [box(x0 + 4500, y0 - 1000, x0 + 5500, y1 + 1000) for x0, y0, x1, y1 in devices],
              "Cont": contacts, "Metal1": metal}
    implant = ring(-30, -30, 20030, 20030, 1060)
    if well:
        shapes["NWell"] = [box(-1000, -1000, 21000, 21000)]
        shapes["pSD"] = [box(4700, 7700, 15300, 12300)]
    else:
        shapes["pSD"] = implant
    return shapes


def ring_cases():
    return {
        "ring_closed": guard_ring(),
        "ring_gap": guard_ring(gap=(9000, 11000)),
        "ring_metal_cut": guard_ring(metal_cut=True),
        "ring_device_outside": guard_ring(outside=True),
        "ring_well": guard_ring(well=True),
    }


def metal_cases():
    def pair(layer, width, run, space, neighbour=200):
        return {layer: [box(0, 0, width, run), box(width + space, 0, width + space + neighbour, run)]}

    def flanked(first, second):
        # a wide Metal2 line with neighbours 0.30 um to its left and 0.26 um to its right
        left, right = box(-500, 0, -300, 2000), box(660, 0, 860, 2000)
        wide = box(0, 0, 400, 2000)
        return {"Metal2": [left, wide, right] if first == "left" else [right, wide, left]}

    return {
        "m2_past": pair("Metal2", 400, 1100, 235),
        "m2_inside": pair("Metal2", 400, 1100, 245),
        "m2_short_run": pair("Metal2", 400, 1000, 235),
        "m1_past": pair("Metal1", 310, 1100, 215),
        "m1_inside": pair("Metal1", 310, 1100, 225),
        "m3_wide_past": pair("Metal3", 10100, 10100, 590, 300),
        "m3_wide_inside": pair("Metal3", 10100, 10100, 610, 300),
        "tm2_past": pair("TopMetal2", 5100, 51000, 4900, 2000),
        "tm2_inside": pair("TopMetal2", 5100, 51000, 5100, 2000),
        "m2_order_left_first": flanked("left", "right"),
        "m2_order_right_first": flanked("right", "left"),
    }


def write(directory, name, shapes):
    layout = pya.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, polygons in shapes.items():
        index = layout.layer(*TECH.layer(layer))
        for polygon in polygons:
            cell.shapes(index).insert(polygon)
    layout.write(os.path.join(directory, name + ".gds"))


def main():
    directory = globals().get("out") or os.path.join(root, "tests", "cases", "checks")
    os.makedirs(directory, exist_ok=True)
    cases = {**latchup_cases(), **ring_cases(), **metal_cases()}
    for name, shapes in cases.items():
        write(directory, name, shapes)
    print(f"check_cases: wrote {len(cases)} cases to {directory}")
    return 0


from legrid.batch import finish  # noqa: E402

finish(main)
