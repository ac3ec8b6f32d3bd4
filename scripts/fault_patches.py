#!/usr/bin/env python3
"""Write the ldo fault patches under tests/faults from the edits below, against the files as they are now."""
import argparse
import difflib
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"


def make(name, edits, header):
    texts = {}
    for path, old, new in edits:
        text = texts.get(path, (ROOT / path).read_text())
        if text.count(old) != 1:
            sys.exit(f"fault_patches: {name}: {path} holds {text.count(old)} copies of {old!r}, not one")
        texts[path] = text.replace(old, new)
    out = header.rstrip("\n") + "\nWritten by scripts/fault_patches.py.\n"
    for path in sorted(texts):
        before = (ROOT / path).read_text().splitlines(keepends=True)
        after = texts[path].splitlines(keepends=True)
        out += "".join(difflib.unified_diff(before, after, f"a/{path}", f"b/{path}"))
    (OUT / f"{name}.patch").write_text(out)
    print(f"fault_patches: wrote {OUT / name}.patch")


parser = argparse.ArgumentParser(description="write the ldo fault patches")
parser.add_argument("--out", type=Path, default=FAULTS)
OUT = parser.parse_args().out
L, S = "layout/ldo.py", "cells/ldo.spice"
make("comp_cap_quarter", [
 (L, '''_caps("ldo_cr", 29000, 2, 2, "P2", "VOUT")''', '''_caps("ldo_cr", 29000, 1, 1, "P2", "VOUT")'''),
 (L, '''_caps("ldo_cc", 29000, 2, 2, "D2", "VOUT")''', '''_caps("ldo_cc", 29000, 1, 1, "D2", "VOUT")'''),
 (S, '''XCc2 D2 VOUT cap_cmim w=29u l=29u
XCc3 D2 VOUT cap_cmim w=29u l=29u
XCc4 D2 VOUT cap_cmim w=29u l=29u
''', ''),
 (S, '''XCr2 P2 VOUT cap_cmim w=29u l=29u
XCr3 P2 VOUT cap_cmim w=29u l=29u
XCr4 P2 VOUT cap_cmim w=29u l=29u
''', '')],
"""Deliberate test bug: C_C and C_R each keep one of their four units, a quarter of the compensation capacitance,
in the layout generator and in the schematic alike. The phase_margin row must fail.""")
make("mirror_doubled", [
 (L, '''("ldo_pbias", P, 4300, 5000, 1, ("xABCx",)''', '''("ldo_pbias", P, 4300, 5000, 1, ("xABCBCx",)'''),
 (S, '''XMp2 NB PB VIN VIN sg13_hv_pmos w=4.3u l=5u ng=1
''', '''XMp2 NB PB VIN VIN sg13_hv_pmos w=4.3u l=5u ng=1
XMp2b NB PB VIN VIN sg13_hv_pmos w=4.3u l=5u ng=1
'''),
 (S, '''XMp3 VC PB VIN VIN sg13_hv_pmos w=4.3u l=5u ng=1
''', '''XMp3 VC PB VIN VIN sg13_hv_pmos w=4.3u l=5u ng=1
XMp3b VC PB VIN VIN sg13_hv_pmos w=4.3u l=5u ng=1
''')],
"""Deliberate test bug: the master mirror's outputs to NB and VC get a second unit each, in the layout generator
and in the schematic alike, so the NMOS bias line, the cascode gate and every branch that the bias line feeds
carry twice their current. The quiescent row must fail.""")
make("fast_set_open", [
 (L, '''_single("ldo_pfs", P, 1000, 450, 1, "VF", "FSB", "VREF", "VIN")''', '''_single("ldo_pfs", P, 1000, 450, 1, "VF", "VIN", "VREF", "VIN")'''),
 (L, '''_single("ldo_nfs", N, 1000, 450, 1, "VF", "FAST_SET", "VREF", "VSS")''', '''_single("ldo_nfs", N, 1000, 450, 1, "VF", "VSS", "VREF", "VSS")'''),
 (S, "XMfs1 VREF FAST_SET VF VSS", "XMfs1 VREF VSS VF VSS"),
 (S, "XMfs2 VREF FSB VF VIN", "XMfs2 VREF VIN VF VIN")],
"""Deliberate test bug: the gates of the fast-set transmission gate are tied to their off levels, the NMOS gate to
VSS and the PMOS gate to VIN, in the layout generator and in the schematic alike, so the gate never closes and R_F
is never shorted. The settling row must fail.""")
make("tail_halved", [
 (L, '''("xTTMTITMTTx", "xTTMPTTMTTx")''', '''("xxTMxITMTxx", "xxTMPxTMTxx")'''),
] + [(S, f"XMt{i} TAIL NB VSS VSS sg13_hv_nmos w=2.6u l=10u ng=1\n", "") for i in range(7, 13)],
"""Deliberate test bug: the error amplifier keeps six of its twelve tail units; the other six are drawn as dummies.
The load_step row must fail.""")
make("cascode_gate_vin", [
 (L, '''"ldo_ncasc2", N, 55020, 2000, 6, "GATE", "VC", "D2", "VSS"''', '''"ldo_ncasc2", N, 55020, 2000, 6, "GATE", "VIN", "D2", "VSS"'''),
 (L, '''"ldo_ncasc1", N, 55020, 2000, 6, "O1", "VC", "D1", "VSS"''', '''"ldo_ncasc1", N, 55020, 2000, 6, "O1", "VIN", "D1", "VSS"'''),
 (S, "XMc1 O1 VC D1 VSS", "XMc1 O1 VIN D1 VSS"),
 (S, "XMc2 GATE VC D2 VSS", "XMc2 GATE VIN D2 VSS")],
"""Deliberate test bug: the gates of both NMOS cascodes of the error amplifier, XMc1 on the diode side and XMc2 on
the output side, are tied to VIN instead of VC, in the layout generator and in the schematic alike. The
headroom_bottom row must fail.""")
make("rm_open", [
 (L, '''        _caps("ldo_cm", 12000, 1, 1, "CM", "VOUT"),
        _string("ldo_rm", 15500, 2, "CM", "GATE"),
''', ''),
 (S, '''XCm CM VOUT cap_cmim w=12u l=12u
XRm1 CM RM1 VSS rhigh w=0.5u l=15.5u b=0
XRm2 RM1 GATE VSS rhigh w=0.5u l=15.5u b=0
''', '')],
"""Deliberate test bug: C_M and R_M, the damping branch from VOUT to the pass gate, are left out of the layout
generator and of the schematic alike. The zout row must fail.""")
make("cx_open", [
 (L, '''        _caps("ldo_cx", 29000, 2, 2, "CX", "VIN"),
        _string("ldo_rx", 4000, 2, "CX", "D2"),
''', ''),
 (S, '''XCx1 CX VIN cap_cmim w=29u l=29u
XCx2 CX VIN cap_cmim w=29u l=29u
XCx3 CX VIN cap_cmim w=29u l=29u
XCx4 CX VIN cap_cmim w=29u l=29u
XRx1 CX RX1 VSS rhigh w=0.5u l=4u b=0
XRx2 RX1 D2 VSS rhigh w=0.5u l=4u b=0
''', '')],
"""Deliberate test bug: C_X and R_X, which cancel the VIN ripple that C_R carries into the pass gate, are left out
of the layout generator and of the schematic alike. The psrr_held row must fail.""")
make("guard_ring_deleted_ldo", [
 ("legrid/primitives/mos_layout.py", '''    rings.tie_ring(design, library, tie, 0, taps[0], outer, top, array.bulk)
''', '''    ring = laygo2.object.database.Design(name="ring", libname="legrid")
    rings.tie_ring(ring, library, tie, 0, taps[0], outer, top, array.bulk)
    for _, obj in ring.items():
        if array.name != "ldo_pair" or isinstance(obj, laygo2.object.physical.Pin):
            design.append(obj)
''')],
"""Deliberate test bug for signoff's fault run: never apply it to the product.
The generator leaves out the substrate ring around the error amplifier's input pair (ldo_pair) and keeps only its
label. Extraction can't see the missing ring, because every NMOS body is the one substrate.""")
