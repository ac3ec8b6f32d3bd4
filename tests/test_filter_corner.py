import math
import re

import pytest

from benchrun import run_bench
from conftest import ROOT

LDO = ROOT / "cells" / "ldo.spice"


def schematic(prefix):
    found = []
    for line in LDO.read_text().splitlines():
        if line.startswith(prefix):
            values = dict(re.findall(r"(\w+)=([\d.]+)u", line))
            found.append((float(values["w"]) * 1e-6, float(values["l"]) * 1e-6))
    assert found, prefix
    return found


def test_corner_at_ff_125_matches_r_f_c_f(tmp_path):
    # kit model card at bcs: rhigh 1020 Ohm/sq with tc1 -2300e-6 and tc2 2.1e-6, and a width 0.08 um narrower than
    # drawn (0.04 um in the subcircuit and 0.04 um in the model); cap_cmim 0.9 times 1.5 fF/um2 with TC1 3.6e-6
    rise = 125 - 27
    sheet = 1020 * (1 - 2300e-6 * rise + 2.1e-6 * rise ** 2)
    resistance = sum(sheet * length / (width - 0.08e-6) for width, length in schematic("XRf"))
    capacitance = sum(0.9 * 1.5e-3 * width * length for width, length in schematic("XCf")) * (1 + 3.6e-6 * rise)
    hand = 1 / (2 * math.pi * resistance * capacitance)
    figures = run_bench(tmp_path, "filter", "ldo", corner="ff", temp=125, vdd=3.6, passives="bcs", netlist_path=LDO)
    assert figures["corner_hz"] == pytest.approx(hand, rel=0.03)
    assert figures["corner_hz"] < 1000


def test_corner_at_tt_is_below_480_hz(tmp_path):
    figures = run_bench(tmp_path, "filter", "ldo", netlist_path=LDO)
    assert 300 < figures["corner_hz"] <= 480


def test_rejection_at_100k_on_vf_matches_r_f_c_f(tmp_path):
    # the lumped RC at the typical corner and 27 C. R_F's own capacitance to the substrate, spread along it, takes
    # about 0.6 dB more at 100 kHz, which the tolerance holds and a factor of 2 (6 dB) would not.
    resistance = sum(1360 * length / (width - 0.08e-6) for width, length in schematic("XRf"))
    capacitance = sum(1.5e-3 * width * length for width, length in schematic("XCf"))
    hand = -10 * math.log10(1 + (2 * math.pi * 100e3 * resistance * capacitance) ** 2)
    figures = run_bench(tmp_path, "filter", "ldo", netlist_path=LDO)
    assert figures["filter_db_100k"] == pytest.approx(hand, abs=1)
