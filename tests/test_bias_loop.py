import pytest

from benchrun import run_bench
from conftest import CASES, ROOT

LDO = (ROOT / "cells" / "ldo.spice").read_text()
CORNERS = [("ss", -40, 2.7, "wcs"), ("tt", 27, 3.3, "typ"), ("ff", -40, 3.6, "bcs"), ("ff", 125, 3.6, "bcs")]


def probed(text):
    # the loop is opened at the gate of the bias amplifier's input device
    assert "XMb1 NB1 X BT VSS" in text
    return text.replace("XMb1 NB1 X BT VSS", "XMb1 NB1 PROBE BT VSS").replace(
        ".ends ldo", "Vprobe PROBE X dc 0 ac 1\n.ends ldo")


def margin(tmp_path, text, corner, temp, vdd, passives):
    return run_bench(tmp_path, CASES / "bias_loop.sp", "ldo", netlist_text=probed(text), corner=corner, temp=temp,
                     vdd=vdd, passives=passives)["pm_deg"]


@pytest.mark.parametrize("corner, temp, vdd, passives", CORNERS)
def test_bias_loop_is_stable(tmp_path, corner, temp, vdd, passives):
    assert margin(tmp_path, LDO, corner, temp, vdd, passives) >= 45


def test_bias_loop_without_its_capacitor_fails(tmp_path):
    bare = "\n".join(line for line in LDO.splitlines() if not line.startswith("XCb "))
    assert margin(tmp_path, bare, "ss", -40, 2.7, "wcs") < 45
