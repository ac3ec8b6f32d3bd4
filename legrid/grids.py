import numpy as np

import laygo2.object.database
import laygo2.object.grid

from legrid.tech import LegridError, Tech, on_grid

PLACEMENT_PITCH = 10
ROUND = 100


def _up(value, step=ROUND):
    return -(-value // step) * step


def layer_rules():
    """Width, spacing and the narrow side of the via pad on each routing layer, in nm."""
    tech = Tech()
    cut, m1_side = tech.rule("V1_a"), tech.rule("V1_c")
    table = {"Metal1": (tech.rule("M1_a"), tech.rule("M1_b"), cut + 2 * m1_side)}
    for metal in ("Metal2", "Metal3", "Metal4", "Metal5"):
        table[metal] = (tech.rule("Mn_a"), tech.rule("Mn_b"), cut + 2 * tech.rule("Vn_c"))
    table["TopMetal1"] = (tech.rule("TM1_a"), tech.rule("TM1_b"), tech.rule("TM1_a"))
    return table


def pitches():
    """Track pitch per layer: the wider of wire and via pad plus the spacing, rounded up to 100 nm."""
    return {metal: _up(max(width, pad) + space) for metal, (width, space, pad) in layer_rules().items()}


def wire_width(metal):
    width, _, pad = layer_rules()[metal]
    return max(width, pad)


PAIRS = {
    "routing_12": ("Metal1", "Metal2", "via12"),
    "routing_23": ("Metal3", "Metal2", "via23"),
    "routing_34": ("Metal3", "Metal4", "via34"),
    "routing_45": ("Metal5", "Metal4", "via45"),
    "routing_5t": ("Metal5", "TopMetal1", "via5t"),
}


def load_grids(templates):
    """The placement grid and the routing grids; each routing grid pairs a vertical and a horizontal metal."""
    library = laygo2.object.database.GridLibrary(name="legrid_grids")
    step = laygo2.object.grid.OneDimGrid(name="placement_step", scope=[0, PLACEMENT_PITCH], elements=[0])
    library.append(laygo2.object.grid.PlacementGrid(name="placement", vgrid=step, hgrid=step))
    pitch = pitches()
    for name, (vertical, horizontal, via) in PAIRS.items():
        vgrid = laygo2.object.grid.OneDimGrid(name=name + "_v", scope=[0, pitch[vertical]], elements=[0])
        hgrid = laygo2.object.grid.OneDimGrid(name=name + "_h", scope=[0, pitch[horizontal]], elements=[0])
        mapping = laygo2.object.grid.CircularMapping
        library.append(laygo2.object.grid.RoutingGrid(
            name=name, vgrid=vgrid, hgrid=hgrid,
            vwidth=mapping(elements=[wire_width(vertical)]), hwidth=mapping(elements=[wire_width(horizontal)]),
            vextension=mapping(elements=[wire_width(vertical)]), hextension=mapping(elements=[wire_width(horizontal)]),
            vlayer=mapping(elements=[[vertical, "drawing"]], dtype=object),
            hlayer=mapping(elements=[[horizontal, "drawing"]], dtype=object),
            pin_vlayer=mapping(elements=[[vertical, "pin"]], dtype=object),
            pin_hlayer=mapping(elements=[[horizontal, "pin"]], dtype=object),
            viamap=laygo2.object.grid.CircularMappingArray(elements=np.array([[templates[via]]]), dtype=object),
            primary_grid="horizontal"))
    return library


def check_placement(xy):
    """A physical placement must sit on the placement grid."""
    for value in np.asarray(xy).ravel():
        if not on_grid(value, PLACEMENT_PITCH):
            raise LegridError(f"placement at {list(np.asarray(xy).ravel())} nm is off the {PLACEMENT_PITCH} nm placement grid")
    return np.asarray(xy, dtype=int)
