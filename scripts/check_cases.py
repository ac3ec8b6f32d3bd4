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


def guard_ring(gap=None, metal_cut=False, outside=(), well=False, contacts=True, metal_cut_at=None):
    """A 20 um tie ring with one contact on each side around one device, and further devices outside."""
    places = ((420, 9920), (19420, 9920), (9920, 420), (9920, 19420)) if contacts else ()
    metal = pya.Region(ring(0, 0, 20000, 20000, 1000))

    # the device keeps its own contact when the ring has none, so the cell still draws Cont
    if not contacts:
        places = ((6000, 9920),)
        metal += pya.Region(pya.Box(5900, 9820, 6260, 10180))
    if metal_cut:
        metal -= pya.Region(pya.Box(0, 4000, 1000, 5000)) + pya.Region(pya.Box(19000, 4000, 20000, 5000))
    if metal_cut_at is not None:
        # pulls the ring's Metal1 back to metal_cut_at beside the right-hand contact (19.42 um to 19.58 um)
        metal -= pya.Region(pya.Box(19000, 9000, metal_cut_at, 11000))
    devices = [(5000, 8000, 15000, 12000)] + [(x, 8000, x + 10000, 12000) for x in outside]
    shapes = {"Activ": ring(0, 0, 20000, 20000, 1000, gap) + [box(*device) for device in devices],
              "GatPoly": [box(x0 + 4500, y0 - 1000, x0 + 5500, y1 + 1000) for x0, y0, x1, y1 in devices],
              "Cont": [box(x, y, x + 160, y + 160) for x, y in places], "Metal1": list(metal.each())}
    if well:
        right = max(x1 for x0, y0, x1, y1 in devices)
        shapes["NWell"] = [box(-1000, -1000, max(21000, right + 1000), 21000)]
        shapes["pSD"] = [box(x0 - 300, y0 - 300, x1 + 300, y1 + 300) for x0, y0, x1, y1 in devices]
    else:
        shapes["pSD"] = ring(-30, -30, 20030, 20030, 1060)
    return shapes


def ring_cases():
    return {
        "ring_closed": guard_ring(),
        "ring_gap": guard_ring(gap=(9000, 11000)),
        "ring_metal_cut": guard_ring(metal_cut=True),
        "ring_device_outside": guard_ring(outside=[25000]),
        "ring_no_contact": guard_ring(contacts=False),
        "ring_contact_uncovered": guard_ring(metal_cut_at=19430),
        "ring_contact_flush": guard_ring(metal_cut_at=19420),
        "ring_outside_order_near_first": guard_ring(outside=[25000, 40000]),
        "ring_outside_order_far_first": guard_ring(outside=[40000, 25000]),
        "ring_well": guard_ring(well=True),
        "ring_well_gap": guard_ring(well=True, gap=(9000, 11000)),
        "ring_well_device_outside": guard_ring(well=True, outside=[25000]),
    }


def metal_cases():
    def pair(layer, width, run, space, neighbour=200):
        return {layer: [box(0, 0, width, run), box(width + space, 0, width + space + neighbour, run)]}

    def notch(layer, width, run, space, neighbour=200):
        # one polygon: a wide arm and a narrow arm joined at the top, so the space is a notch
        arms = pya.Region(pair(layer, width, run, space, neighbour)[layer])
        bridge = pya.Region(pya.Box(0, run, width + space + neighbour, run + 300))
        return {layer: list((arms + bridge).merged().each())}

    def flanked(first, second):
        # a wide Metal2 line with neighbours 0.30 um to its left and 0.26 um to its right
        left, right = box(-500, 0, -300, 2000), box(660, 0, 860, 2000)
        wide = box(0, 0, 400, 2000)
        return {"Metal2": [left, wide, right] if first == "left" else [right, wide, left]}

    return {
        "m2_past": pair("Metal2", 400, 1100, 235),
        "m2_both_wide_past": pair("Metal2", 400, 1100, 235, 400),
        "m2_both_wide_inside": pair("Metal2", 400, 1100, 245, 400),
        "m2_inside": pair("Metal2", 400, 1100, 245),
        "m2_short_run": pair("Metal2", 400, 1000, 235),
        "m2_width_390": pair("Metal2", 390, 1100, 235),
        "m2_notch_past": notch("Metal2", 400, 1500, 235),
        "m2_notch_inside": notch("Metal2", 400, 1500, 245),
        "m1_past": pair("Metal1", 310, 1100, 215),
        "m1_inside": pair("Metal1", 310, 1100, 225),
        "m1_width_300": pair("Metal1", 300, 1100, 215),
        "m1_wide_past": pair("Metal1", 10100, 10100, 590, 300),
        "m1_wide_inside": pair("Metal1", 10100, 10100, 610, 300),
        "m2_wide_past": pair("Metal2", 10100, 10100, 590, 300),
        "m2_wide_inside": pair("Metal2", 10100, 10100, 610, 300),
        "m3_past": pair("Metal3", 400, 1100, 235),
        "m3_inside": pair("Metal3", 400, 1100, 245),
        "m3_wide_past": pair("Metal3", 10100, 10100, 590, 300),
        "m3_wide_inside": pair("Metal3", 10100, 10100, 610, 300),
        "m4_past": pair("Metal4", 400, 1100, 235),
        "m4_inside": pair("Metal4", 400, 1100, 245),
        "m4_wide_past": pair("Metal4", 10100, 10100, 590, 300),
        "m4_wide_inside": pair("Metal4", 10100, 10100, 610, 300),
        "m5_past": pair("Metal5", 400, 1100, 235),
        "m5_inside": pair("Metal5", 400, 1100, 245),
        "m5_wide_past": pair("Metal5", 10100, 10100, 590, 300),
        "m5_wide_inside": pair("Metal5", 10100, 10100, 610, 300),
        "tm2_past": pair("TopMetal2", 5100, 51000, 4900, 2000),
        "tm2_inside": pair("TopMetal2", 5100, 51000, 5100, 2000),
        "m2_order_left_first": flanked("left", "right"),
        "m2_order_right_first": flanked("right", "left"),
    }


def named_cases():
    """Cells named after built cells, so that the committed ring table applies, in folders by fault."""
    return {
        ("empty", "cap_array_small"): {},
        ("empty", "guard_ring_small"): {},
        ("labels", "cap_array_small"): {"Metal1.text": [pya.Text("VDD", 0, 0)]},
        ("foreign", "cap_array_small"): {"999/0": [box(0, 0, 10000, 10000)]},
        ("foreign", "guard_ring_small"): {"999/0": [box(0, 0, 10000, 10000)]},
        ("no_ties", "guard_ring_small"): {"Metal5": [box(0, 0, 10000, 10000)]},
        ("no_well", "guard_ring_small"): guard_ring(),
    }


def layer_index(layout, key):
    if "/" in key:
        return layout.layer(*(int(number) for number in key.split("/")))
    return layout.layer(*TECH.layer(*key.split(".")))


def write(path, name, shapes):
    layout = pya.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for key, items in shapes.items():
        index = layer_index(layout, key)
        for item in items:
            cell.shapes(index).insert(item)
    layout.write(path)


def main():
    directory = globals().get("out") or os.path.join(root, "tests", "cases", "checks")
    os.makedirs(directory, exist_ok=True)
    cases = {**latchup_cases(), **ring_cases(), **metal_cases()}
    for name, shapes in cases.items():
        write(os.path.join(directory, name + ".gds"), name, shapes)
    named = named_cases()
    for (folder, name), shapes in named.items():
        os.makedirs(os.path.join(directory, folder), exist_ok=True)
        write(os.path.join(directory, folder, name + ".gds"), name, shapes)
    print(f"check_cases: wrote {len(cases) + len(named)} cases to {directory}")
    return 0


from legrid.batch import finish  # noqa: E402

finish(main)
