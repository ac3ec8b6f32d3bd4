import json
import os
import sys

sys.path.insert(0, os.getcwd())

import pya  # noqa: E402

from legrid import load_templates, templates  # noqa: E402
from legrid.tech import LegridError  # noqa: E402

CASES = [
    ("nmosHV", {"w": 2840, "l": 5000, "ng": 2}),
    ("nmosHV", {"w": 600, "l": 450, "ng": 1}),
    ("nmosHV", {"w": 1420, "l": 455, "ng": 1}),
    ("pmosHV", {"w": 4800, "l": 1200, "ng": 4}),
    ("rhigh", {"w": 1000, "l": 10000}),
    ("rhigh", {"w": 500, "l": 960}),
    ("rhigh", {"w": 500, "l": 149020}),
    ("cmim", {"w": 7000, "l": 5000}),
    ("ntap1", {"w": 1000, "l": 3000}),
    ("ptap1", {"w": 3000, "l": 1000}),
]


def report(variant):
    library = load_templates()
    direct = pya.Layout()
    direct.technology_name = "sg13g2"
    for kind, params in CASES:
        template = library[kind]
        try:
            box = direct.create_cell(kind, "SG13_dev", templates.pcell_params(kind, params)).bbox()
            pins = template.pins(params)
        except LegridError as error:
            print("JSON " + json.dumps({"variant": variant, "kind": kind, "params": params, "refused": str(error)}))
            continue
        print("JSON " + json.dumps({
            "variant": variant, "kind": kind, "params": params,
            "template": [int(v) for v in template.bbox(params).ravel()],
            "direct": [box.left, box.bottom, box.right, box.top],
            "pins": {name: [int(v) for v in pin.xy.ravel()] for name, pin in sorted(pins.items())},
            "nets": sorted({pin.netname for pin in pins.values()}),
        }))


report("template")

# a deliberately wrong copy of the templates, with w and l swapped before the PCell is drawn
original = templates.pcell_params


def swapped(kind, params):
    if kind in ("nmosHV", "pmosHV", "rhigh", "cmim"):
        params = {**params, "w": params["l"], "l": params["w"]}
    return original(kind, params)


templates.pcell_params = swapped
templates._drawn.clear()
report("swapped")
sys.stdout.flush()
os._exit(0)
