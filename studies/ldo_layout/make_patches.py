#!/usr/bin/env python3
"""Write the patches of this study against layout/ldo.py as it is now."""
import difflib
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
PATH = "layout/ldo.py"
FIRST_LOWER = ["ldo_pass", "ldo_pcasc2", "ldo_load", "ldo_pcasc1", "ldo_pswitch", "ldo_pbias", "ldo_pamp",
               "ldo_pdiode", "ldo_pfs", "ldo_ncasc2", "ldo_ncasc1", "ldo_pair", "ldo_mirror", "ldo_vc", "ldo_fast",
               "ldo_tail_switch", "ldo_bias_pair", "ldo_startup", "ldo_nswitch", "ldo_startup_enable", "ldo_nfs"]
FIRST_UPPER = ["ldo_cout", "ldo_cr", "ldo_cc", "ldo_cm", "ldo_rm", "ldo_cx", "ldo_rx", "ldo_cb", "ldo_cp", "ldo_cv",
               "ldo_cf", "ldo_rf", "ldo_rb", "ldo_rbt"]


def reorder(text, function, order):
    start = text.index(f"def {function}():")
    first = text.index("    return [\n", start) + len("    return [\n")
    last = text.index("    ]\n", first)
    entries = re.split(r"\n(?=        _)", text[first:last].rstrip("\n"))
    named = {re.search(r'"(ldo_\w+)"', entry).group(1): entry for entry in entries}
    if sorted(named) != sorted(order):
        raise SystemExit(f"make_patches: {function} holds {sorted(named)}, not the blocks of the first order")
    return text[:first] + "\n".join(named[name] for name in order) + "\n" + text[last:]


def replace(text, old, new):
    if text.count(old) != 1:
        raise SystemExit(f"make_patches: {PATH} holds {text.count(old)} copies of {old!r}, not one")
    return text.replace(old, new)


def narrow(text):
    text = replace(text, '"VOUT", "VSS", terminal=POWER_WIDTH, line=0)', '"VOUT", "VSS")')
    text = re.sub(r"LABELLED_AT = \{.*\}", "LABELLED_AT = {}", text)
    return replace(text, "order = [QUIET] * (QUIET in nets) + signals + [net for net in POWER if net in nets]",
                   "order = [net for net in POWER if net in nets] + [QUIET] * (QUIET in nets) + signals")


def first(text):
    return reorder(reorder(text, "transistors", FIRST_LOWER), "passives", FIRST_UPPER)


def side_load(text):
    return replace(text, '''_mos("ldo_load", P, 5780, 5000, 1, ("xLRRLLRRLLRx",)''',
                   '''_mos("ldo_load", P, 28900, 5000, 5, ("xLRx",)''')


STUDIES = {
    "narrow_cout": (narrow, """Study: C_OUT's top plate reached as first drawn, through a 2 um TopMetal2 line over the middle column, one
TopVia2, one TopVia1 and a 1 um Metal5 stub, with the power buses at the far side of the channel and every port
labelled at the left end of its bus."""),
    "first_order": (first, """Study: the blocks in the order of the first extracted layout, with the output capacitor at the left of the upper
row and the pass device at the left of the lower row, so that GATE, D2 and P2 run about 700 um along the channel.
C_OUT's terminal and the labels are as committed."""),
    "side_load": (side_load, """Study: the PMOS load drawn as one five-finger device each for XMl1 and XMl2, side by side, as first drawn,
instead of ten interdigitated units."""),
    "first_layout": (lambda text: narrow(first(text)), """Study: the first extracted layout, with the blocks in their first order and C_OUT's terminal, the power buses and
the labels as in narrow_cout. The capacitor plates, the load mirror and the ring stacks are as committed."""),
}

source = (ROOT / PATH).read_text()
for name, (change, head) in STUDIES.items():
    changed = change(source)
    diff = "".join(difflib.unified_diff(source.splitlines(True), changed.splitlines(True), f"a/{PATH}", f"b/{PATH}"))
    (ROOT / "studies" / "ldo_layout" / f"{name}.patch").write_text(head + "\nWritten by studies/ldo_layout/make_patches.py.\n" + diff)
    print(f"make_patches: wrote studies/ldo_layout/{name}.patch")
