import pytest

from benchrun import run_bench
from conftest import CASES, ROOT
from loopmath import least_margin, lowpass

LDO = (ROOT / "cells" / "ldo.spice").read_text()
CORNERS = [("ss", -40, 2.7, "wcs"), ("tt", 27, 3.3, "typ"), ("ff", -40, 3.6, "bcs"), ("ff", 125, 3.6, "bcs")]

# the loop bench, read at X against the probe instead of at VOUT against FB, which is tied to VOUT
BIAS_LOOP = [
    ("Vprobe fb vout dc 0 ac 1", "Vfb fb vout 0"),
    ("ac dec 100 10 1g", "ac dec 100 1 1g"),
    ("let gain = -v(vout) / v(fb)", "let gain = -v(xdut.x) / v(xdut.probe)"),
]


def probed(text):
    # the loop is opened at the gate of the bias amplifier's input device
    assert "XMb1 NB1 X BT VSS" in text
    return text.replace("XMb1 NB1 X BT VSS", "XMb1 NB1 PROBE BT VSS").replace(
        ".ends ldo", "Vprobe PROBE X dc 0 ac 1\n.ends ldo")


def margin(tmp_path, text, corner="tt", temp=27, vdd=3.3, passives="typ"):
    return run_bench(tmp_path, "loop", "ldo", BIAS_LOOP, netlist_text=text, corner=corner, temp=temp, vdd=vdd,
                     passives=passives)["pm_deg"]


@pytest.mark.parametrize("corner, temp, vdd, passives", CORNERS)
def test_bias_loop_is_stable(tmp_path, corner, temp, vdd, passives):
    assert margin(tmp_path, probed(LDO), corner, temp, vdd, passives) >= 45


def test_bias_loop_without_its_capacitors_fails(tmp_path):
    # C_K runs from PB to ENB, which is held at VSS while the regulator runs, so it loads PB as C_B does
    bare = "\n".join(line for line in LDO.splitlines() if not line.startswith(("XCb ", "XCk ")))
    assert margin(tmp_path, probed(bare), "ss", -40, 2.7, "wcs") < 45


@pytest.mark.parametrize("damping, quality", [("2.0943951", 30), ("125.66371", 0.5)])
def test_bias_loop_bench_on_a_stand_in(tmp_path, damping, quality):
    # a peak of Q 30 at 10 MHz puts a crossing at -69 degrees past the first at 90, and Q 0.5 leaves 79 degrees
    response = lambda f: 1000 / (1 + 1j * f / 1e3) * lowpass(f, 1e7, quality)
    expected = least_margin(response, start=1.0)
    text = (CASES / "bias_peaked.spice").read_text().replace("M2 N2 2.0943951", f"M2 N2 {damping}")
    assert margin(tmp_path, text) == pytest.approx(expected, abs=1.5)
    assert (expected >= 45) == (quality < 1)
