import re

import pytest

from benchrun import BenchError, run_bench
from conftest import CASES, ROOT

LDO = (ROOT / "cells" / "ldo.spice").read_text()
VREF = 1.2
VF_CHARGED_V = 1.15
START_LIMIT_US = 20.0
OFF_LIMIT_NA = 1.0
COLD_START_MISS = ("legrid:miss:startup_op_lockout: with the lockout's output UG live, ngspice's gmin and source "
                   "stepping find no operating point from the bias loop's zero-current state")
EXTREMES = [("ss", -40, 2.7, "wcs"), ("ss", 125, 3.6, "wcs"), ("ff", -40, 2.7, "bcs"), ("ff", 125, 3.6, "bcs")]


def without_startup(text):
    # the start-up device, its enable switch and the kick from ENB into PB
    bare = re.sub(r"^(XMs[ue]|XCk) .*\n", "", text, flags=re.M)
    assert bare.count("\n") == text.count("\n") - 3
    return bare


def ungated(text):
    assert "XMsu SU VREF X VSS" in text and re.search(r"^XMse PB ENI SU ", text, re.M)
    return re.sub(r"^XMse .*\n", "", text, flags=re.M).replace("XMsu SU VREF X VSS", "XMsu PB VREF X VSS")


def sensed(text):
    # a zero-volt source between PB and the start-up path carries its whole current
    if re.search(r"^XMse PB ENI SU ", text, re.M):
        text = text.replace("XMse PB ENI SU ", "XMse PBS ENI SU ")
    elif "XMsu PB VREF X " in text:
        text = text.replace("XMsu PB VREF X ", "XMsu PBS VREF X ")
    else:
        raise AssertionError("no start-up device draws from PB")
    return text.replace(".ends ldo", "Vsense PB PBS 0\n.ends ldo")


def opened(text):
    assert "XMb1 NB1 X BT VSS" in text
    return text.replace("XMb1 NB1 X BT VSS", "XMb1 NB1 PROBE BT VSS").replace(".ends ldo", "Vprobe PROBE VSS 0\n.ends ldo")


def held_good(text):
    # UG tied to VIN, where the lockout settles at 2.7 V and above. With UG live, ngspice's gmin and source stepping
    # find no operating point from the bias loop's zero-current state.
    assert re.search(r"^XMug1 UG N1 VIN VIN ", text, re.M) and re.search(r"^XMug2 UG N1 VSS VSS ", text, re.M)
    text = re.sub(r"^XMug[12] .*\n", "", text, flags=re.M)
    return text.replace(".ends ldo", "Vgood UG VIN 0\n.ends ldo")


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


def pre_charged(figures):
    # ngspice skips an .ic on a node that is not there with a warning only
    value = figure(figures, "vf_v")
    if value < VF_CHARGED_V:
        raise BenchError(f"VF is at {value} V when EN rises, not pre-charged")


def start_time(folder, text, corner, temp, vdd, passives):
    figures = run_bench(folder, CASES / "startup_edge.sp", "ldo", netlist_text=text, corner=corner, temp=temp,
                        vdd=vdd, passives=passives)
    pre_charged(figures)
    value = figure(figures, "start_us")
    assert value <= START_LIMIT_US, f"X reaches 90 percent of VREF {value:.1f} us after EN"
    return value


def startup_current(folder, text):
    figures = run_bench(folder, CASES / "startup_off.sp", "ldo", netlist_text=sensed(text), corner="ff", temp=125,
                        vdd=3.6, passives="bcs")
    value = figure(figures, "startup_na")
    assert value <= OFF_LIMIT_NA, f"the start-up path draws {value:.3g} nA with EN low"
    return value


def returned(folder, text, corner, temp, vdd, passives):
    # with its input forced to 0 V the loop drives X far above VREF, so no operating point sits at X = 0
    figures = run_bench(folder, CASES / "startup_return.sp", "ldo", netlist_text=opened(text), corner=corner,
                        temp=temp, vdd=vdd, passives=passives)
    assert figure(figures, "return_v") > VREF


def cold_start_misses(cases):
    return [pytest.param(*case, marks=pytest.mark.xfail(strict=True, raises=BenchError, reason=COLD_START_MISS))
            if case in cases else case for case in EXTREMES]


@pytest.mark.parametrize("corner, temp, vdd, passives", cold_start_misses(EXTREMES))
def test_operating_point_leaves_the_zero_current_state(tmp_path, corner, temp, vdd, passives):
    normal_point(tmp_path, LDO, corner, temp, vdd, passives)


@pytest.mark.parametrize("corner, temp, vdd, passives", EXTREMES)
def test_operating_point_leaves_the_zero_current_state_with_vin_good(tmp_path, corner, temp, vdd, passives):
    normal_point(tmp_path, held_good(LDO), corner, temp, vdd, passives)


@pytest.mark.parametrize("corner, temp, vdd, passives", cold_start_misses(EXTREMES[:3]))
def test_bias_loop_returns_high_from_zero(tmp_path, corner, temp, vdd, passives):
    returned(tmp_path, LDO, corner, temp, vdd, passives)


@pytest.mark.parametrize("corner, temp, vdd, passives", EXTREMES)
def test_bias_loop_returns_high_from_zero_with_vin_good(tmp_path, corner, temp, vdd, passives):
    returned(tmp_path, held_good(LDO), corner, temp, vdd, passives)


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


def stuck(text):
    # with the bias amplifier's tail switch held off and no start-up, X has nothing to lift it
    text = without_startup(text)
    assert "XMbe BTE ENI VSS VSS" in text
    return text.replace("XMbe BTE ENI VSS VSS", "XMbe BTE VSS VSS VSS")


@pytest.mark.xfail(strict=True, raises=BenchError,
                   reason="legrid:miss:startup_op_lockout: at -40 C ngspice finds no operating point of the stuck "
                          "netlist, with UG live or held")
def test_stuck_bias_is_not_a_normal_point(tmp_path):
    with pytest.raises(AssertionError):
        normal_point(tmp_path, stuck(LDO), "ss", -40, 2.7, "wcs")


@pytest.mark.parametrize("corner, temp, vdd, passives", [case for case in EXTREMES if case[1] == 125])
def test_stuck_bias_is_not_a_normal_point_with_vin_good(tmp_path, corner, temp, vdd, passives):
    with pytest.raises(AssertionError):
        normal_point(tmp_path, stuck(held_good(LDO)), corner, temp, vdd, passives)


def test_missing_figure_fails():
    with pytest.raises(AssertionError, match="no single start_us"):
        figure({"start_us": [1.0, 2.0]}, "start_us")
    with pytest.raises(AssertionError, match="no single x_v"):
        figure({}, "x_v")


def test_netlist_without_startup_path_fails():
    with pytest.raises(AssertionError, match="no start-up device"):
        sensed(without_startup(LDO))


def test_netlist_without_the_lockout_output_fails():
    with pytest.raises(AssertionError):
        held_good(LDO.replace("XMug1 UG N1 ", "XMug1 UG2 N1 "))


def test_pre_charged_reference_filter_passes():
    pre_charged({"vf_v": VF_CHARGED_V + 0.01, "start_us": 5.0})


@pytest.mark.parametrize("figures", [{"vf_v": VF_CHARGED_V - 0.01, "start_us": 5.0}, {"start_us": 5.0},
                                     {"vf_v": [1.2, 1.2], "start_us": 5.0}])
def test_discharged_or_missing_reference_filter_fails(figures):
    with pytest.raises((BenchError, AssertionError)):
        pre_charged(figures)
