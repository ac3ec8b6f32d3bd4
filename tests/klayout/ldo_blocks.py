import json
import os
import sys

sys.path.insert(0, os.getcwd())

import pya  # noqa: E402

from layout import ldo as ldo_layout  # noqa: E402
from legrid.primitives.mos_array import MosArray  # noqa: E402
from legrid.tech import LegridError  # noqa: E402


def attempt(case, make):
    try:
        found = make()
    except LegridError as error:
        print("JSON " + json.dumps({"case": case, "refused": str(error)}))
        return
    print("JSON " + json.dumps({"case": case, **found}))


def fresh():
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    return layout


def whole():
    layout = fresh()
    top = ldo_layout.build(layout)
    labels = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each():
            if shape.is_text():
                labels[shape.text.string] = [info.layer, info.datatype]
    box = top.bbox()
    return {"blocks": top.child_instances(), "labels": labels, "size": [box.width(), box.height()]}


def strapped_rows():
    array = MosArray("two_rows", "pmosHV", w=30000, l=450, ng=3, rows=("xPx", "xPx"), units={"P": ("D", "G")},
                     ports=("D", "G", "S", "B"), wiring="straps")
    array.layout()
    return {}


def lonely_net():
    lower = ldo_layout.transistors()
    array, nets = lower[-1]
    lower[-1] = (array, {**nets, "D": "NOWHERE"})
    ldo_layout.build(fresh(), lower=lower)
    return {}


def missing_pin():
    lower = ldo_layout.transistors()
    array, nets = lower[-1]
    lower[-1] = (array, {**nets, "X": "VREF"})
    ldo_layout.build(fresh(), lower=lower)
    return {}


attempt("whole", whole)
attempt("strapped_rows", strapped_rows)
attempt("lonely_net", lonely_net)
attempt("missing_pin", missing_pin)
