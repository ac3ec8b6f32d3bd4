import json
import os
import sys

sys.path.insert(0, os.getcwd())

import pya  # noqa: E402

from legrid import load_templates  # noqa: E402
from legrid.templates import pcell_params  # noqa: E402

CASES = [
    ("nmosHV", {"w": 2840, "l": 5000, "ng": 2}),
    ("nmosHV", {"w": 600, "l": 450, "ng": 1}),
    ("pmosHV", {"w": 4000, "l": 1000, "ng": 4}),
    ("rhigh", {"w": 1000, "l": 10000}),
    ("cmim", {"w": 7000, "l": 5000}),
    ("ntap1", {"w": 1000, "l": 3000}),
    ("ptap1", {"w": 3000, "l": 1000}),
]

library = load_templates()
direct = pya.Layout()
direct.technology_name = "sg13g2"
for kind, params in CASES:
    template = library[kind]
    box = direct.create_cell(kind, "SG13_dev", pcell_params(kind, params)).bbox()
    pins = template.pins(params)
    print("JSON " + json.dumps({
        "kind": kind, "params": params,
        "template": [int(v) for v in template.bbox(params).ravel()],
        "direct": [box.left, box.bottom, box.right, box.top],
        "pins": sorted(pins), "nets": sorted({pin.netname for pin in pins.values()}),
    }))
sys.stdout.flush()
os._exit(0)
