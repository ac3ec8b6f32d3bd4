import json
import math
import numbers
import os
import re
from pathlib import Path

KITS = {"ihp-sg13g2": "libs.tech/klayout"}
UNIT = 0.001
GRID = 5
FINGER_STEP = 10
MOS = {"nmosHV": "sg13_hv_nmos", "pmosHV": "sg13_hv_pmos"}


class LegridError(Exception):
    pass


SCALE = {"": 1, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number(text):
    """A value written as the kit writes it ('0.45u', '1m', '8p', 1300.0)."""
    match = re.fullmatch(r"\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*([munpf]?)\s*", str(text))
    if not match:
        raise LegridError(f"the kit gives a value as {text!r}, which Legrid can't read")
    return float(match[1]) * SCALE[match[2]]


def nanometres(text):
    """A length written as the kit writes it ('0.45u', '1m', '300n') in nm."""
    return int(round(number(text) * 1e9))


def kit_name():
    name = os.environ.get("LEGRID_KIT", "ihp-sg13g2")
    if name not in KITS:
        raise LegridError(f"unknown kit '{name}': Legrid knows only {', '.join(sorted(KITS))}")
    return name


def kit_root():
    name = kit_name()
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LegridError("PDK_ROOT is not set: it must name the folder that holds " + name)
    path = Path(root) / name
    if not path.is_dir():
        raise LegridError(f"{path} does not exist: PDK_ROOT must name the folder that holds {name}")
    return path


def klayout_path():
    return kit_root() / KITS[kit_name()]


def _read_map(path):
    # sg13g2.map rows: name, uses, gds layer, gds datatype; NAME rows give the text layer
    table = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if line.startswith("#") or len(words) != 4 or not words[2].isdigit() or not words[3].isdigit():
            continue
        name, uses, layer, datatype = words[0], words[1].lower().split(","), int(words[2]), int(words[3])
        if name == "NAME":
            table.setdefault(words[1].split("/")[0], {})["text"] = (layer, datatype)
            continue
        entry = table.setdefault(name, {})
        if "net" in uses or "via" in uses:
            entry.setdefault("drawing", (layer, datatype))
        elif "pin" in uses:
            entry.setdefault("pin", (layer, datatype))
    return table


def _read_lyp(path):
    pairs = re.findall(r"<name>([\w]+)\.([\w]+)</name>\s*<source>(\d+)/(\d+)", path.read_text())
    return {(name, use): (int(layer), int(datatype)) for name, use, layer, datatype in pairs}


class Tech:
    """Layer numbers and the rule values that set Legrid's pitches, read from the kit."""

    def __init__(self):
        base = klayout_path()
        self.map_file = base / "tech" / "sg13g2.map"
        self.lyp_file = base / "tech" / "sg13g2.lyp"
        self.rules_file = base / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"
        for path in (self.map_file, self.lyp_file, self.rules_file):
            if not path.is_file():
                raise LegridError(f"the kit file {path} is missing")
        self.stream = _read_map(self.map_file)
        self.named = _read_lyp(self.lyp_file)
        self.rules = json.loads(self.rules_file.read_text())["techParams"]

    def layer(self, name, purpose="drawing"):
        """(layer, datatype): routing layers from sg13g2.map, the rest from sg13g2.lyp."""
        if purpose in self.stream.get(name, {}):
            return self.stream[name][purpose]
        if (name, purpose) not in self.named:
            raise LegridError(f"the kit defines no layer {name}.{purpose}")
        return self.named[(name, purpose)]

    def device_limits(self, kind):
        """The kit's minimum and maximum sizes of a device in nm; Legrid holds the finger width to maxW."""
        found = {}
        for key in ("minW", "minL", "maxW", "maxL", "minLW", "maxLW"):
            text = self.rules.get(f"{kind}_{key}")
            if text is not None:
                found[key] = nanometres(text)
        if not found:
            raise LegridError(f"the kit's rule table gives no sizes for {kind}")
        return found

    def rule(self, key):
        """A rule value in nm."""
        if key not in self.rules:
            raise LegridError(f"the kit's rule table has no {key}")
        return int(round(float(self.rules[key]) / UNIT))


def whole(kind, key, value, unit="nanometres"):
    """A whole number; text, booleans and fractions are refused by the parameter's name."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise LegridError(f"{kind}: {key} = {value!r} is not a number of {unit}")
    if value != int(value):
        raise LegridError(f"{kind}: {key} = {value!r} is not a whole number of {unit}{_microns(key, value, unit)}")
    return int(value)


def _microns(key, value, unit="nanometres"):
    """A hint for a size that reads as um: the same value in nm, where that is whole and no longer than 1 mm,
    the largest size in the kit's rule table."""
    scaled = round(value * 1000, 6)
    if unit != "nanometres" or not 0 < scaled <= 1_000_000 or scaled != int(scaled):
        return ""
    return f"; sizes are given in nm, so {value:g} um is {key} = {int(scaled)}"


def capacitance(tech, kind, width, length):
    """The PCell's own formula: area and perimeter terms on sizes widened by the kit's lwd, in F."""
    delta = number(tech.rules[f"{kind}_lwd"]) * 1e6
    area, edge = number(tech.rules[f"{kind}_caspec"]) * 1e-12, number(tech.rules[f"{kind}_cpspec"]) * 1e-6
    effective_width, effective_length = width * UNIT + delta, length * UNIT + delta
    return effective_width * effective_length * area + 2 * (effective_width + effective_length) * edge


def check_size(kind, params, labels=None):
    """Check a device's sizes in nm against the kit's grid and limits; returns (width, length, fingers).

    labels names w and l in the messages as the caller's own keys."""
    labels = {"w": "w", "l": "l", **(labels or {})}
    tech = Tech()
    limits = tech.device_limits(kind)
    grid = tech.rule("grid")
    for key in ("w", "l"):
        if key not in params:
            raise LegridError(f"{kind}: the size {key} is missing")
    width, length = whole(kind, "w", params["w"]), whole(kind, "l", params["l"])
    fingers = whole(kind, "ng", params.get("ng", 1), "fingers")
    smallest = {"w": limits.get("minW", limits.get("minLW")), "l": limits.get("minL", limits.get("minLW"))}
    largest = {"w": limits.get("maxW", limits.get("maxLW")), "l": limits.get("maxL", limits.get("maxLW"))}
    if kind in MOS:
        largest["w"] *= max(fingers, 1)
    for key, size in (("w", width), ("l", length)):
        label = labels[key]
        if size <= 0:
            raise LegridError(f"{kind}: {label} = {size} nm is not a positive size")

        # a size far below the minimum that would fit in um was most likely written in um
        if size * 10 < smallest[key] and smallest[key] <= size * 1000 <= largest[key]:
            raise LegridError(f"{kind}: {label} = {size} nm is below the kit's minimum of {smallest[key]} nm"
                              f"{_microns(label, size)}")
        if size % grid:
            raise LegridError(f"{kind}: {label} = {size} nm is off the kit's {grid} nm grid")
    if kind in MOS:
        most = int(tech.rules.get(f"{kind}_maxNG", fingers))
        if not 1 <= fingers <= most:
            raise LegridError(f"{kind}: ng = {fingers} must be from 1 to the kit's maximum of {most}")
        if width % fingers:
            raise LegridError(f"{kind}: w = {width} nm does not split into ng = {fingers} fingers of whole nm")
        finger = width // fingers
        if finger < limits["minW"]:
            raise LegridError(f"{kind}: finger width {finger:g} nm is below the kit's minimum of {limits['minW']} nm")
        if finger > limits["maxW"]:
            raise LegridError(f"{kind}: finger width {finger:g} nm is above the kit's maximum of {limits['maxW']} nm")
        if finger % FINGER_STEP:
            raise LegridError(f"{kind}: finger width {finger:g} nm is not a multiple of {FINGER_STEP} nm")
        if length < limits["minL"]:
            raise LegridError(f"{kind}: length {length} nm is below the kit's minimum of {limits['minL']} nm")
        if length > limits["maxL"]:
            raise LegridError(f"{kind}: length {length} nm is above the kit's maximum of {limits['maxL']} nm")
        return width, length, fingers
    if fingers != 1:
        raise LegridError(f"{kind}: ng = {fingers}, but only a MOS device has fingers")
    least_width = limits.get("minW", limits.get("minLW"))
    least_length = limits.get("minL", limits.get("minLW"))
    if width < least_width or length < least_length:
        raise LegridError(f"{kind}: {width} by {length} nm is below the kit's minimum of {least_width} by {least_length} nm")
    most_width = limits.get("maxW", limits.get("maxLW"))
    most_length = limits.get("maxL", limits.get("maxLW"))
    if width > most_width or length > most_length:
        raise LegridError(f"{kind}: {width} by {length} nm is above the kit's maximum of {most_width} by {most_length} nm")
    if f"{kind}_maxC" in tech.rules:
        value = capacitance(tech, kind, width, length)
        least, most = number(tech.rules[f"{kind}_minC"]), number(tech.rules[f"{kind}_maxC"])
        if value > most:
            raise LegridError(f"{kind}: {width} by {length} nm gives {value * 1e15:.1f} fF, "
                              f"above the kit's maximum of {most * 1e15:g} fF")
        if value < least:
            raise LegridError(f"{kind}: {width} by {length} nm gives {value * 1e15:.3f} fF, "
                              f"below the kit's minimum of {least * 1e15:g} fF")
    return width, length, fingers


def snap(value, grid=GRID):
    return int(grid * round(value / grid))


def on_grid(value, grid=GRID):
    return int(value) == value and int(value) % grid == 0
