import sys

import pya

from legrid.tech import Tech


def ring_ports(path, cell_name, ports):
    """Each port of an empty ring cell is labelled on one closed Metal1 ring of its own; returns the faults."""
    tech = Tech()
    layout = pya.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        return [f"{path} can't be read: {error}"]
    cell = layout.cell(cell_name)
    if cell is None:
        return [f"{path} has no cell {cell_name}"]
    metal = pya.Region(cell.begin_shapes_rec(layout.layer(*tech.layer("Metal1")))).merged()
    labels = {}
    texts = cell.begin_shapes_rec(layout.layer(*tech.layer("Metal1", "text")))
    while not texts.at_end():
        shape = texts.shape()
        if shape.is_text():
            labels.setdefault(shape.text_string, []).append(texts.trans() * shape.text_pos)
        texts.next()

    faults, owner = [], {}
    for port in ports:
        places = labels.get(port, [])
        if not places:
            faults.append(f"port {port} has no Metal1 label")
            continue
        for point in places:
            hit = [polygon for polygon in metal.each() if polygon.inside(point)]
            if len(hit) != 1:
                faults.append(f"the label {port} at {point} is not on Metal1")
                continue
            polygon = hit[0]
            if polygon.holes() == 0:
                faults.append(f"the Metal1 under {port} is not a closed ring")
            key = str(polygon)
            if owner.setdefault(key, port) != port:
                faults.append(f"ports {owner[key]} and {port} are shorted on Metal1")
    return faults


def main(path, cell_name, ports):
    try:
        found = ring_ports(path, cell_name, ports)
    except Exception as error:
        found = [f"the check could not run: {error}"]
    for fault in found:
        print(f"ring_ports {cell_name}: {fault}")
    if not found:
        print(f"ring_ports {cell_name}: ports {' '.join(ports)} each on a closed Metal1 ring of their own")
    sys.stdout.flush()
    return 1 if found else 0


if "gds" in globals():
    from legrid.batch import finish
    finish(lambda: main(gds, cell, ports.split(",")))  # noqa: F821 (set with klayout -rd)
