import re

import pytest

from benchrun import run_bench
from conftest import CASES, ROOT

LDO = (ROOT / "cells" / "ldo.spice").read_text()
VREF = 1.2
START_LIMIT_US = 20.0
OFF_LIMIT_NA = 1.0
EXTREMES = [("ss", -40, 2.7, "wcs"), ("ss", 125, 3.6, "wcs"), ("ff", -40, 2.7, "bcs"), ("ff", 125, 3.6, "bcs")]


def without_startup(text):
    bare = re.sub(r"^XMs[ue] .*\n", "", text, flags=re.M)
    assert bare != text
    return bare


def ungated(text):
    assert "XMsu SU VREF X VSS" in text and re.search(r"^XMse PB EN SU ", text, re.M)
    return re.sub(r"^XMse .*\n", "", text, flags=re.M).replace("XMsu SU VREF X VSS", "XMsu PB VREF X VSS")


def sensed(text):
    # a zero-volt source between PB and the start-up path carries its whole current
    if re.search(r"^XMse PB EN SU ", text, re.M):
        text = text.replace("XMse PB EN SU ", "XMse PBS EN SU ")
    elif "XMsu PB VREF X " in text:
        text = text.replace("XMsu PB VREF X ", "XMsu PBS VREF X ")
    else:
        raise AssertionError("no start-up device draws from PB")
    return text.replace(".ends ldo", "Vsense PB PBS 0\n.ends ldo")


def opened(text):
    assert "XMb1 NB1 X BT VSS" in text
    return text.replace("XMb1 NB1 X BT VSS", "XMb1 NB1 PROBE BT VSS").replace(".ends ldo", "Vprobe PROBE VSS 0\n.ends ldo")


def figure(figures, name):
    if name not in figures or not isinstance(figures[name], float):
        raise AssertionError(f"the run printed no single {name}: {figures}")
    return figures[name]


def normal_point(folder, text, corner, temp, vdd, passives):
    figures = run_bench(folder, CASES / "startup_op.sp", "ldo", netlist_text=text, corner=corner, temp=temp, vdd=vdd,
                        passives=passives)
    x, nb, vout = (figure(figures, name) for name in ("x_v", "nb_v", "vout_v"))
    assert abs(x - VREF) < 0.03, f"X at {x} V"
    assert nb > 0.3, f"NB at {nb} V"
    assert abs(vout - VREF) < 0.036, f"VOUT at {vout} V"


def start_time(folder, text, corner, temp, vdd, passives):
    figures = run_bench(folder, CASES / "startup_edge.sp", "ldo", netlist_text=text, corner=corner, temp=temp,
                        vdd=vdd, passives=passives)
    value = figure(figures, "start_us")
    assert value <= START_LIMIT_US, f"X reaches 90 percent of VREF {value:.1f} us after EN"
    return value


def startup_current(folder, text):
    figures = run_bench(folder, CASES / "startup_off.sp", "ldo", netlist_text=sensed(text), corner="ff", temp=125,
                        vdd=3.6, passives="bcs")
    value = figure(figures, "startup_na")
    assert value <= OFF_LIMIT_NA, f"the start-up path draws {value:.3g} nA with EN low"
    return value


@pytest.mark.parametrize("corner, temp, vdd, passives", EXTREMES)
def test_operating_point_leaves_the_zero_current_state(tmp_path, corner, temp, vdd, passives):
    normal_point(tmp_path, LDO, corner, temp, vdd, passives)


@pytest.mark.parametrize("corner, temp, vdd, passives", EXTREMES)
def test_bias_loop_returns_high_from_zero(tmp_path, corner, temp, vdd, passives):
    # with its input forced to 0 V the loop drives X far above VREF, so no operating point sits at X = 0
    figures = run_bench(tmp_path, CASES / "startup_return.sp", "ldo", netlist_text=opened(LDO), corner=corner,
                        temp=temp, vdd=vdd, passives=passives)
    assert figure(figures, "return_v") > VREF


@pytest.mark.parametrize("corner, temp, vdd, passives", EXTREMES)
def test_bias_starts_after_enable(tmp_path, corner, temp, vdd, passives):
    start_time(tmp_path, LDO, corner, temp, vdd, passives)


def test_bias_without_startup_is_late(tmp_path):
    with pytest.raises(AssertionError, match="after EN"):
        start_time(tmp_path, without_startup(LDO), "ss", -40, 2.7, "wcs")


def test_startup_draws_nothing_with_enable_low(tmp_path):
    startup_current(tmp_path, LDO)


def test_ungated_startup_draws_current(tmp_path):
    with pytest.raises(AssertionError, match="with EN low"):
        startup_current(tmp_path, ungated(LDO))


def test_stuck_bias_is_not_a_normal_point(tmp_path):
    # with the bias amplifier's tail switch held off and no start-up, X has nothing to lift it
    stuck = without_startup(LDO)
    assert "XMbe BTE EN VSS VSS" in stuck
    stuck = stuck.replace("XMbe BTE EN VSS VSS", "XMbe BTE VSS VSS VSS")
    with pytest.raises(AssertionError):
        normal_point(tmp_path, stuck, "ss", -40, 2.7, "wcs")


def test_missing_figure_fails():
    with pytest.raises(AssertionError, match="no single start_us"):
        figure({"start_us": [1.0, 2.0]}, "start_us")
    with pytest.raises(AssertionError, match="no single x_v"):
        figure({}, "x_v")


def test_netlist_without_startup_path_fails():
    with pytest.raises(AssertionError, match="no start-up device"):
        sensed(without_startup(LDO))
