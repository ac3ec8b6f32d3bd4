import tomllib
from pathlib import Path

import pya

from legrid.checks import CheckError, Result, place

KINDS = ("substrate", "well")

# a cell that the ring table gives rings must draw them on these layers; the ring cells hold no gates,
# so GatPoly is not asked for
RING_LAYERS = {"substrate": ("Activ", "pSD", "Cont", "Metal1"), "well": ("Activ", "NWell", "Cont", "Metal1")}


def read_table(path, cell_name):
    """Tie rings that the cell must have, by kind, from the committed ring table."""
    path = Path(path) if path else None
    if path is None or not path.is_file():
        raise CheckError(f"the ring table {path} does not exist")
    text = path.read_text()
    if not text.strip():
        raise CheckError(f"the ring table {path} is empty")
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise CheckError(f"the ring table {path} is not valid TOML ({error})") from None
    if cell_name not in table:
        raise CheckError(f"the ring table {path} has no entry for {cell_name}")
    entry = table[cell_name]
    if not isinstance(entry, dict) or sorted(entry) != sorted(KINDS):
        raise CheckError(f"the ring table {path} must give {cell_name} exactly the counts {', '.join(KINDS)}")
    for kind in KINDS:
        count = entry[kind]
        if isinstance(count, bool) or not isinstance(count, int) or count < 0:
            raise CheckError(f"the ring table {path} gives {cell_name}.{kind} = {count!r}, "
                             "which is not a non-negative integer")
    return entry


def rings(ties):
    """Tie polygons that close on themselves, each with the area that it encloses."""
    found = []
    for polygon in ties.each():
        if polygon.holes() == 0:
            continue
        ring = pya.Region(polygon)
        hull = pya.Region(pya.Polygon(list(polygon.each_point_hull())))
        found.append((ring, hull - ring))
    return found


def connected(ring, cont, metal1):
    contacts = cont.interacting(ring)
    if contacts.is_empty():
        return "has no contact"
    metal = metal1.interacting(contacts)
    if metal.count() != 1:
        return f"has its contacts on {metal.count()} separate Metal1 shapes"
    if not contacts.not_inside(metal).is_empty():
        return "has contacts that Metal1 does not cover"
    return None


def check(shapes, table_path):
    required = read_table(table_path, shapes.cell.name)
    if shapes.unfit:
        return Result("guard ring", False, [shapes.unfit])
    wanted = [kind for kind in KINDS if required[kind]]
    missing = []
    for kind in wanted:
        missing += [layer for layer in RING_LAYERS[kind] if layer not in missing and shapes[layer].is_empty()]
    if missing:
        counts = ", ".join(f"{required[kind]} {kind}" for kind in wanted)
        return Result("guard ring", False, [f"the ring table requires rings ({counts}) in {shapes.cell.name}, "
                                            f"but the cell has no {', '.join(missing)} shapes"])

    activ, psd, nwell = shapes["Activ"], shapes["pSD"], shapes["NWell"]
    gates = (shapes["GatPoly"] & activ).merged()
    devices = {"substrate": gates.not_overlapping(nwell), "well": gates.overlapping(nwell)}
    ties = {"substrate": ((activ & psd) - nwell).merged(), "well": ((activ & nwell) - psd).merged()}

    lines, passed = [], True
    for kind in KINDS:
        found = rings(ties[kind])
        enclosed = pya.Region()
        for ring, inside in found:
            fault = connected(ring, shapes["Cont"], shapes["Metal1"])
            if fault:
                passed = False
                lines.append(f"{kind} ring at {place(ring.bbox())} {fault}")
            else:
                enclosed += inside
        if len(found) != required[kind]:
            passed = False
        lines.append(f"{kind} rings: {len(found)} found, {required[kind]} required by the ring table")

        bulk = "NMOS" if kind == "substrate" else "PMOS"
        outside = sorted(devices[kind].not_inside(enclosed.merged()).each(),
                         key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))
        if outside:
            passed = False
            lines.append(f"{bulk} gates outside a closed, connected {kind} ring: {len(outside)} of "
                         f"{devices[kind].count()}, first at {place(outside[0].bbox())}")
        else:
            lines.append(f"{bulk} gates outside a closed, connected {kind} ring: 0 of {devices[kind].count()}")
    return Result("guard ring", passed, lines)
