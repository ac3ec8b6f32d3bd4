import json
import os
import sys

sys.path.insert(0, os.getcwd())

import pya  # noqa: E402

from legrid.batch import finish  # noqa: E402
from legrid.checks import Shapes, wide_space  # noqa: E402
from legrid.tech import Tech  # noqa: E402

TECH = Tech()


class Rules:
    def rule(self, key):
        return TECH.rule(key)


def cases(space, width, run):
    """(case, width of the wide line, run beside it, space to its neighbour) at and just past each limit."""
    return [("width_at", width, run + 100, space - 10), ("width_over", width + 10, run + 100, space - 10),
            ("run_at", width + 10, run, space - 10), ("run_over", width + 10, run + 10, space - 10),
            ("space_at", width + 10, run + 100, space), ("space_under", width + 10, run + 100, space - 1)]


def main():
    layout = pya.Layout()
    layout.dbu = 0.001
    for name, layer, space, width, run in wide_space.rules(Rules()):
        # the wide line is taller than both its width and the run, so only the neighbour sets the run
        height = max(width, run) + 200
        neighbour = 2000 if layer == "TopMetal2" else 200
        index = layout.layer(*TECH.layer(layer))
        for case, wide, beside, gap in cases(space, width, run):
            cell = layout.create_cell(f"{name}_{case}")
            cell.shapes(index).insert(pya.Box(0, 0, wide, height))
            cell.shapes(index).insert(pya.Box(wide + gap, 0, wide + gap + neighbour, beside))
            result = wide_space.check(Shapes(layout, cell))
            print("JSON " + json.dumps({"rule": name, "layer": layer, "case": case, "passed": result.passed,
                                        "lines": result.lines, "limits": [space, width, run]}))
    return 0


finish(main)
