import os
import sys

import pya


def _region(layout, cell, tech, name):
    return pya.Region(cell.begin_shapes_rec(layout.layer(*tech.layer(name)))).merged()


def _labels(layout, cell, tech):
    found = {}
    texts = cell.begin_shapes_rec(layout.layer(*tech.layer("Metal1", "text")))
    while not texts.at_end():
        shape = texts.shape()
        if shape.is_text():
            found.setdefault(shape.text_string, []).append(texts.trans() * shape.text_pos)
        texts.next()
    return found


def _tie(layers, role, port, ring):
    """The contacted Activ under one Metal1 ring, or the faults that keep it from being the role's tie."""
    contacts = layers["Cont"].inside(ring)
    tie = layers["Activ"].interacting(contacts)
    if tie.is_empty():
        return None, [f"the Metal1 ring under {port} has no contacted Activ under it"]
    faults = []
    if not any(polygon.holes() for polygon in tie.each()):
        faults.append(f"the Activ under {port} is not a closed ring")
    if role == "well":
        reasons = [text for text, bad in (("its Activ has pSD", not (tie & layers["pSD"]).is_empty()),
                                          ("its Activ is not all in NWell", not (tie - layers["NWell"]).is_empty()))
                   if bad]
        if reasons:
            faults.append(f"the well port {port} is not on an ntap ring in NWell: {' and '.join(reasons)}")
    else:
        reasons = [text for text, bad in (("its Activ is not all pSD", not (tie - layers["pSD"]).is_empty()),
                                          ("its Activ touches NWell", not (tie & layers["NWell"]).is_empty()))
                   if bad]
        if reasons:
            faults.append(f"the substrate port {port} is not on a ptap ring outside NWell: {' and '.join(reasons)}")
    return tie, faults


def ring_ports(path, cell_name, well="W", substrate="B"):
    """The well port on a closed ntap ring in NWell, inside the substrate port's ptap ring; returns the faults."""
    from legrid.tech import Tech
    tech = Tech()
    layout = pya.Layout()
    if not os.path.isfile(path):
        return [f"{path} can't be read: no such file"]
    try:
        layout.read(path)
    except RuntimeError as error:
        return [f"{path} can't be read: {error}"]
    cell = layout.cell(cell_name)
    if cell is None:
        return [f"{path} has no cell {cell_name}"]
    layers = {name: _region(layout, cell, tech, name) for name in ("Metal1", "Cont", "Activ", "pSD", "NWell")}
    labels = _labels(layout, cell, tech)

    faults, rings, owners = [], [], {}
    for role, port in (("well", well), ("substrate", substrate)):
        places = labels.get(port, [])
        if not places:
            faults.append(f"port {port} has no Metal1 label")
        for point in places:
            hit = [polygon for polygon in layers["Metal1"].each() if polygon.inside(point)]
            if len(hit) != 1:
                faults.append(f"the label {port} at {point} is not on Metal1")
                continue
            rings.append((role, port, hit[0]))
            owners.setdefault(str(hit[0]), set()).add(port)

    ties = {}
    for role, port, polygon in rings:
        shorted = sorted(owners[str(polygon)])
        if len(shorted) > 1:
            fault = f"ports {' and '.join(shorted)} are shorted on Metal1"
            if fault not in faults:
                faults.append(fault)
            continue
        if polygon.holes() == 0:
            faults.append(f"the Metal1 under {port} is not a closed ring")
            continue
        tie, found = _tie(layers, role, port, pya.Region(polygon))
        faults += found
        if tie is not None and not found:
            ties[role] = tie

    # the well ring must lie in the area that the substrate ring closes
    if not faults and len(ties) == 2:
        hull = pya.Region()
        for polygon in ties["substrate"].each():
            hull.insert(pya.Polygon(list(polygon.each_point_hull())))
        if not (ties["well"] - hull).is_empty():
            faults.append(f"the well ring of {well} is not inside the substrate ring of {substrate}")
    return faults


def main(path, cell_name, well="W", substrate="B"):
    try:
        found = ring_ports(path, cell_name, well, substrate)
    except Exception as error:
        found = [f"the check could not run: {error}"]
    for fault in found:
        print(f"ring_ports {cell_name}: {fault}")
    if not found:
        print(f"ring_ports {cell_name}: {well} on a closed ntap ring in NWell, "
              f"inside {substrate} on a closed ptap ring, no short")
    sys.stdout.flush()
    return 1 if found else 0


if "gds" in globals():
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))
    from legrid.batch import finish
    finish(lambda: main(gds, cell, globals().get("well", "W"), globals().get("substrate", "B")))  # noqa: F821
