import json
import os
import re
from pathlib import Path

KITS = {"ihp-sg13g2": "libs.tech/klayout"}
UNIT = 0.001
GRID = 5


class LegridError(Exception):
    pass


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

    def rule(self, key):
        """A rule value in nm."""
        if key not in self.rules:
            raise LegridError(f"the kit's rule table has no {key}")
        return int(round(float(self.rules[key]) / UNIT))


def snap(value, grid=GRID):
    return int(grid * round(value / grid))


def on_grid(value, grid=GRID):
    return int(value) == value and int(value) % grid == 0
