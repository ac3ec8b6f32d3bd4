import numpy as np
import pya

import laygo2.object.database
import laygo2.object.physical
import laygo2.object.template

from legrid.tech import MOS, LegridError, Tech, UNIT, check_size

LIBRARY = "SG13_dev"
PASSIVES = {"rhigh": "rhigh", "cmim": "cap_cmim"}
TAPS = ("ntap1", "ptap1")
KINDS = (*MOS, *PASSIVES, *TAPS)

_session = None
_drawn = {}


def session():
    """The layout in which every PCell variant is drawn once."""
    global _session
    if _session is None:
        Tech()
        if pya.Library.library_by_name(LIBRARY) is None:
            raise LegridError(f"KLayout has no {LIBRARY} library: set KLAYOUT_PATH to the kit's libs.tech/klayout")
        _session = pya.Layout()
        _session.technology_name = "sg13g2"
        _session.dbu = UNIT
    return _session


def microns(value_nm):
    # exact to the nm: the PCells read '100.42u' as written, and four digits would cut a long tie by 20 nm
    return f"{value_nm * UNIT:.3f}".rstrip("0").rstrip(".") + "u"


def pcell_params(kind, params):
    """The PCell's string parameters for sizes in nm, after the kit's limits are checked."""
    if kind not in KINDS:
        raise LegridError(f"no template for {kind}")
    width, length, fingers = check_size(kind, params)
    if kind in MOS:
        return {"w": microns(width), "l": microns(length), "ng": str(fingers)}
    extra = {"b": "0"} if kind == "rhigh" else {}
    return {"w": microns(width), "l": microns(length), **extra}


def drawn(kind, params):
    """The PCell variant for these parameters, drawn in the session layout."""
    key = (kind, tuple(sorted((k, int(v)) for k, v in params.items())))
    if key not in _drawn:
        cell = session().create_cell(kind, LIBRARY, pcell_params(kind, params))
        if cell is None:
            raise LegridError(f"the kit's {kind} PCell could not be drawn")
        _drawn[key] = cell
    return _drawn[key]


def boxes(cell, layer):
    index = session().find_layer(*layer)
    if index is None:
        return []
    return sorted(([box.left, box.bottom, box.right, box.top] for box in
                   (shape.bbox() for shape in cell.shapes(index).each())), key=lambda b: (b[0], b[1]))


def pcell_bbox(kind, params):
    box = drawn(kind, params).bbox()
    return np.array([[box.left, box.bottom], [box.right, box.top]])


def _pin(xy, layer, name, origin):
    xy = np.array(xy).reshape(2, 2) - origin
    return laygo2.object.physical.Pin(xy=xy, layer=layer, netname=name)


def pcell_pins(kind, params):
    """Pins in the template's frame, whose origin is the lower left of the PCell's bounding box."""
    tech, cell = Tech(), drawn(kind, params)
    origin = pcell_bbox(kind, params)[0]
    metal1 = ["Metal1", "drawing"]
    pins = {}
    if kind in MOS:
        strips = [b for b in boxes(cell, tech.layer("Metal1")) if b[1] <= 0]
        gates = boxes(cell, tech.layer("GatPoly"))
        for index, strip in enumerate(strips):
            name = ("S", "D")[index % 2]
            pins[f"{name}{index // 2}"] = _pin(strip, metal1, name, origin)
        for index, gate in enumerate(gates):
            pins[f"G{index}"] = _pin(gate, ["GatPoly", "drawing"], "G", origin)
    elif kind in TAPS:
        pins["B"] = _pin(boxes(cell, tech.layer("Metal1", "pin"))[0], metal1, "B", origin)
    elif kind == "rhigh":
        ends = sorted(boxes(cell, tech.layer("Metal1")), key=lambda b: b[1])
        pins["PLUS"] = _pin(ends[0], metal1, "PLUS", origin)
        pins["MINUS"] = _pin(ends[-1], metal1, "MINUS", origin)
    elif kind == "cmim":
        pins["PLUS"] = _pin(boxes(cell, tech.layer("TopMetal1"))[0], ["TopMetal1", "drawing"], "PLUS", origin)
        pins["MINUS"] = _pin(boxes(cell, tech.layer("Metal5"))[0], ["Metal5", "drawing"], "MINUS", origin)
    return pins


def _template(kind):
    def bbox(params):
        box = pcell_bbox(kind, params)
        return box - box[0]

    def pins(params):
        return pcell_pins(kind, params)

    return laygo2.object.template.ParameterizedInstanceTemplate(
        libname=LIBRARY, cellname=kind, bbox_func=bbox, pins_func=pins)


def _via(name, bottom, cut, top, size, bottom_enclosure, top_enclosure):
    """A single-cut via; the enclosures are (x, y) in nm on each side of the cut."""
    half = size // 2

    def rects():
        shapes = {}
        for tag, layer, (ex, ey) in (("bottom", bottom, bottom_enclosure), ("top", top, top_enclosure)):
            xy = np.array([[-half - ex, -half - ey], [half + ex, half + ey]])
            shapes[tag] = laygo2.object.physical.Rect(xy=xy, layer=[layer, "drawing"], name=tag)
        shapes["cut"] = laygo2.object.physical.Rect(xy=np.array([[-half, -half], [half, half]]),
                                                    layer=[cut, "drawing"], name="cut")
        return shapes

    def generate(name=None, shape=None, pitch=np.array([0, 0]), transform="R0", params=None):
        return laygo2.object.physical.VirtualInstance(
            name=name, xy=np.array([0, 0]), libname="legrid", cellname=name_, native_elements=rects(),
            shape=shape, pitch=pitch, transform=transform, unit_size=np.array([0, 0]), pins=None)

    name_ = name
    return laygo2.object.template.UserDefinedTemplate(
        name=name, bbox_func=lambda params: np.array([[0, 0], [0, 0]]), pins_func=lambda params: None,
        generate_func=generate)


def via_shapes():
    """Cut size and enclosures (x, y) of each via, from the kit's rules; the long enclosure is along y."""
    tech = Tech()
    cut = tech.rule("V1_a")
    short_m1, long_m1 = tech.rule("V1_c"), tech.rule("V1_c1")
    short_mn, long_mn = tech.rule("Vn_c"), tech.rule("Vn_c1")
    return {
        "via12": ("Metal1", "Via1", "Metal2", cut, (short_m1, long_m1), (long_mn, short_mn)),
        "via23": ("Metal2", "Via2", "Metal3", cut, (long_mn, short_mn), (short_mn, long_mn)),
        "via34": ("Metal3", "Via3", "Metal4", cut, (short_mn, long_mn), (long_mn, short_mn)),
        "via45": ("Metal4", "Via4", "Metal5", cut, (long_mn, short_mn), (short_mn, long_mn)),
        "via5t": ("Metal5", "TopVia1", "TopMetal1", tech.rule("TV1_a"), (tech.rule("TV1_c"),) * 2,
                  (tech.rule("TV1_d"),) * 2),
    }


def load_templates():
    """Templates for the SG13_dev devices and the routing vias."""
    library = laygo2.object.database.TemplateLibrary(name="legrid_templates")
    for kind in KINDS:
        library.append(_template(kind))
    for name, args in via_shapes().items():
        library.append(_via(name, *args))
    return library
