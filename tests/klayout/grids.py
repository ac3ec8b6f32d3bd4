import json
import os
import sys

sys.path.insert(0, os.getcwd())

from legrid import grids, load_grids, load_templates  # noqa: E402
from legrid.tech import LegridError, Tech, snap  # noqa: E402

tech = Tech()
library = load_grids(load_templates())
report = {"pitches": grids.pitches(), "rules": {k: list(v) for k, v in grids.layer_rules().items()},
          "snap": [snap(value) for value in (1232, 1233, -1232, 1237)], "placement": {}}
for name in grids.PAIRS:
    grid = library[name]
    report[name] = {"xy": [int(v) for v in grid[3, 2]], "vertical": grid.vlayer[0][0], "horizontal": grid.hlayer[0][0]}
for xy in ([1000, 2000], [1005, 2000], [1000, 2003], [0, 0]):
    try:
        grids.check_placement(xy)
        report["placement"][str(xy)] = "placed"
    except LegridError as error:
        report["placement"][str(xy)] = str(error)
print("JSON " + json.dumps(report))
sys.stdout.flush()
os._exit(0)
