import json
import os
import sys

sys.path.insert(0, os.getcwd())

import laygo2.object.database  # noqa: E402

from legrid import export, load_templates  # noqa: E402
from legrid.tech import LegridError  # noqa: E402

library = load_templates()
report = {}
for kind, name, xy in [("instance", "nmosHV", [10, 20]), ("instance", "nmosHV", [1.3, 0]),
                       ("instance", "nmosHV", [1, 0]), ("instance", "nmosHV", [0, 5]), ("instance", "nmosHV", [10.3, 0]),
                       ("via", "via12", [10, 20]), ("via", "via12", [5, 0]), ("via", "via12", [0, 2.5])]:
    design = laygo2.object.database.Design(name="probe", libname="legrid")
    params = {"w": 1000, "l": 1000, "ng": 1} if kind == "instance" else None
    placed = library[name].generate(name="probe", params=params)
    placed.xy = xy
    design.append(placed)
    try:
        export.to_layout(design, "probe")
        report[f"{kind} {xy}"] = "placed"
    except LegridError as error:
        report[f"{kind} {xy}"] = str(error)
print("JSON " + json.dumps(report))
sys.stdout.flush()
os._exit(0)
