import json

from legrid.primitives.cap_array import CapArray
from legrid.primitives.guard_ring import GuardRing
from legrid.primitives.mos_array import MosArray
from legrid.primitives.res_string import ResString
from legrid.tech import LegridError

SPEC_DEVICES = {"nmosHV": MosArray, "pmosHV": MosArray, "cmim": CapArray}
PAIR_UNITS = {"A": ("DA", "GA"), "B": ("DB", "GB")}
MIRROR_UNITS = {"I": ("IN", "IN"), "O": ("OUT", "IN")}

CELLS = {
    "diff_pair_small": MosArray("diff_pair_small", "nmosHV", w=2840, l=1000, ng=2,
                                rows=("xABBAx", "xBAABx"), units=PAIR_UNITS, ports=("DA", "DB", "GA", "GB", "S", "B")),
    "diff_pair_large": MosArray("diff_pair_large", "nmosHV", w=2840, l=5000, ng=2,
                                rows=("xABBAx", "xBAABx"), units=PAIR_UNITS, ports=("DA", "DB", "GA", "GB", "S", "B")),
    "mirror_small": MosArray("mirror_small", "nmosHV", w=1420, l=2000, ng=1,
                             rows=("xOIOx",), units=MIRROR_UNITS, ports=("IN", "OUT", "S", "B")),
    "mirror_large": MosArray("mirror_large", "nmosHV", w=5840, l=10000, ng=2,
                             rows=("xOOIOOx", "xOOIOOx"), units=MIRROR_UNITS, ports=("IN", "OUT", "S", "B")),
    "cap_array_small": CapArray("cap_array_small", unit=5000, rows=tuple("ABxBA"), columns=2),
    "cap_array_large": CapArray("cap_array_large", unit=10000, rows=tuple("ABxBA"), columns=4),
    "res_string_small": ResString("res_string_small", w=1000, l=10000, segments=4),
    "res_string_large": ResString("res_string_large", w=10000, l=50000, segments=8),
    "guard_ring_small": GuardRing("guard_ring_small", w=1000, l=1000),
    "guard_ring_large": GuardRing("guard_ring_large", w=5840, l=10000, ng=2, rows=("xOOIOOx", "xOOIOOx"),
                                  units=MIRROR_UNITS),
    "power_switch": MosArray("power_switch", "nmosHV", w=10000, l=1000, ng=4, rows=("xAAx",), units={"A": ("D", "G")},
                             ports=("D", "G", "S", "B"), wiring="straps"),
}


def cell(name):
    if name not in CELLS:
        raise LegridError(f"no primitive cell {name}; the cells are {', '.join(CELLS)}")
    return CELLS[name]


def from_spec(spec):
    """A MOS or capacitor array from a JSON object, by its device."""
    if not isinstance(spec, dict):
        raise LegridError(f"a spec must be a JSON object, not {type(spec).__name__}")
    label = spec.get("name") if isinstance(spec.get("name"), str) else "spec"
    if "device" not in spec:
        raise LegridError(f"{label}: the key device is missing; it is {', '.join(SPEC_DEVICES)}")
    device = spec["device"]
    if not isinstance(device, str) or device not in SPEC_DEVICES:
        raise LegridError(f"{label}: device {device!r} is not one that a spec can draw; "
                          f"the devices are {', '.join(SPEC_DEVICES)}")
    return SPEC_DEVICES[device].from_spec(spec)


def load_spec(path):
    """An array from a JSON spec file."""
    try:
        with open(path) as handle:
            spec = json.load(handle)
    except OSError as error:
        raise LegridError(f"the spec {path} can't be read ({error.strerror})")
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise LegridError(f"the spec {path} is not valid JSON ({error})")
    return from_spec(spec)
