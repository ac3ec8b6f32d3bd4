#!/usr/bin/env python3
"""Write the patches of this study against cells/ldo.spice as it is now."""
import difflib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
PATH = "cells/ldo.spice"
PASS_UNIT = "XMpass{} VOUT GATE VIN VIN sg13_hv_pmos w=30u l=0.45u ng=3\n"
LOAD_UNIT = "XMm{} VOUT NB VSS VSS sg13_hv_nmos w=2.6u l=10u ng=1\n"
PASS_HEAD = "* pass device, held off while EN is low, when VOUT is also pulled to VSS\n"


def replace(text, old, new):
    if text.count(old) != 1:
        raise SystemExit(f"make_patches: {PATH} holds {text.count(old)} copies of {old!r}, not one")
    return text.replace(old, new)


def min_load_six(text):
    text = replace(text, "* minimum load, four master units\n", "* minimum load, six master units\n")
    return replace(text, LOAD_UNIT.format(4), "".join(LOAD_UNIT.format(unit) for unit in (4, 5, 6)))


def pass_units(count):
    def change(text):
        for unit in range(count + 1, 6):
            text = replace(text, PASS_UNIT.format(unit), "")
        return text
    return change


def shift(text, units=5, bypass=True):
    text = replace(text, PASS_UNIT.format(5), "".join(PASS_UNIT.format(unit) for unit in range(5, units + 1)))
    for unit in range(1, units + 1):
        text = replace(text, PASS_UNIT.format(unit), PASS_UNIT.format(unit).replace(" GATE ", " PG "))

    comment = ("* level shift: one master unit through R_S, a quarter of R_B, holds GATE VREF / 4 below the pass "
               "gate PG at every\n* corner")
    caps = ""
    if bypass:
        comment += ". C_S carries the gate's fast edges past R_S, without which the load step is lost"
        caps = "XCs1 PG GATE cap_cmim w=29u l=29u\nXCs2 PG GATE cap_cmim w=29u l=29u\n"
    block = (comment + "\n"
             "XMsh PG PB VIN VIN sg13_hv_pmos w=4.3u l=5u ng=1\n"
             "XRs1 PG GATE VSS rhigh w=0.5u l=116u b=0\n"
             "XMsk GATE NB VSS VSS sg13_hv_nmos w=2.6u l=10u ng=1\n" + caps + "\n")
    return replace(text, PASS_HEAD, block + PASS_HEAD)


def level_shift(text, bypass=True):
    text = replace(text, "XMv1 VC VC VC1 VSS sg13_hv_nmos w=2.6u l=10u ng=1\n",
                   "XMv1 VC VC VC1 VSS sg13_hv_nmos w=26u l=2u ng=2\n")
    return shift(text, units=6, bypass=bypass)


STUDIES = {
    "min_load_six": (min_load_six, """\
Study patch, not a fault: the minimum load at six master units instead of four, as many as the quiescent
budget leaves room for at ff, 125 C, 3.6 V."""),
    "pass_four": (pass_units(4), "Study patch, not a fault: the pass device at four units (120u) instead of five."),
    "pass_one": (pass_units(1), "Study patch, not a fault: the pass device at one unit (30u) instead of five."),
    "shift_alone": (shift, """\
Study patch, not a fault: a level shift between the amplifier's output GATE and the pass gate PG, one master
unit through one R_B segment (R_S) with C_S across it, and nothing else changed."""),
    "level_shift": (level_shift, """\
Study patch, not a fault: the level shift of shift_alone, with the room that it takes from headroom_bottom given
back by a lower cascode gate VC (XMv1 at 26u/2u) and a sixth pass unit."""),
    "level_shift_no_cs": (lambda text: level_shift(text, bypass=False),
                          "Study patch, not a fault: level_shift without C_S, R_S alone between GATE and PG."),
}

source = (ROOT / PATH).read_text()
for name, (change, head) in STUDIES.items():
    changed = change(source)
    diff = "".join(difflib.unified_diff(source.splitlines(True), changed.splitlines(True), f"a/{PATH}", f"b/{PATH}"))
    (ROOT / "studies" / "ldo_headroom_top" / f"{name}.patch").write_text(
        head + "\nWritten by studies/ldo_headroom_top/make_patches.py.\n" + diff)
    print(f"make_patches: wrote studies/ldo_headroom_top/{name}.patch")
