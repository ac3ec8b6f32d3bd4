import math

import numpy
import pytest

from benchrun import BenchError, bench_figures, either_side, garbled_figure_cases, meets
from test_filter_corner import schematic

NAMES = ("rise_mv", "fall_mv", "deviation_mv", "ripple_high_mv", "ripple_low_mv", "ripple_mv")
RAMP = 2e-3 / 100e-9
STANDIN_C = 100e-12


def step(tmp_path, standin, substitutions=(), **parameters):
    return bench_figures(tmp_path, "step", standin, NAMES, substitutions, parameters=parameters)


def droop_mv(dead):
    return RAMP * dead ** 2 / (2 * STANDIN_C) * 1e3


def dead_for(mv):
    return math.sqrt(2 * STANDIN_C * mv * 1e-3 / RAMP)


@pytest.mark.parametrize("dead_rise, dead_fall", [(30e-9, 20e-9), (20e-9, 30e-9)])
def test_deviation_is_the_greater_edge(tmp_path, dead_rise, dead_fall):
    figures = step(tmp_path, "dead_time", dead_rise=dead_rise, dead_fall=dead_fall)
    assert figures["rise_mv"] == pytest.approx(droop_mv(dead_rise), rel=0.002)
    assert figures["fall_mv"] == pytest.approx(droop_mv(dead_fall), rel=0.002)
    assert figures["deviation_mv"] == pytest.approx(droop_mv(30e-9), rel=0.002)
    assert figures["ripple_mv"] < 0.1


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("mv, met", either_side("ldo.limits.toml", "load_step", "max"))
def test_deviation_just_either_side_of_the_limit(tmp_path, edge, mv, met):
    dead = {"dead_rise": 10e-9, "dead_fall": 10e-9}
    dead[f"dead_{edge}"] = dead_for(mv)
    deviation = step(tmp_path, "dead_time", **dead)["deviation_mv"]
    assert deviation == pytest.approx(mv, rel=0.002)
    assert meets(deviation, "ldo.limits.toml", "load_step") == met


@pytest.mark.parametrize("ring_high, ring_low", [(2.6e-3, 1.5e-3), (1.5e-3, 2.6e-3), (2.6e-3, 0), (0, 2.6e-3)])
def test_ringing_in_either_plateau_fails_the_ripple_row(tmp_path, ring_high, ring_low):
    # the stand-in has no capacitor, so ngspice steps at the 50 ns maximum, and the 1 MHz peaks are sampled up to
    # 1.2 percent low (1 - cos(pi / 20))
    figures = step(tmp_path, "ringing", ring_high=ring_high, ring_low=ring_low)
    assert figures["ripple_high_mv"] == pytest.approx(2e3 * ring_high, rel=0.013)
    assert figures["ripple_low_mv"] == pytest.approx(2e3 * ring_low, rel=0.013)
    assert figures["ripple_mv"] == pytest.approx(5.2, rel=0.013)
    assert not meets(figures["ripple_mv"], "ldo.toml", "step_ripple")


@pytest.mark.parametrize("plateau", ["high", "low"])
@pytest.mark.parametrize("mv, met", either_side("ldo.toml", "step_ripple", "max"))
def test_ringing_just_either_side_of_the_ripple_limit(tmp_path, plateau, mv, met):
    # at 200 kHz the 50 ns steps sample each peak within 0.05 percent (1 - cos(pi / 100))
    rings = {"ring_high": 0, "ring_low": 0, f"ring_{plateau}": mv / 2e3}
    figures = step(tmp_path, "ringing", ring_hz=200e3, **rings)
    assert figures["ripple_mv"] == pytest.approx(mv, rel=0.001)
    assert meets(figures["ripple_mv"], "ldo.toml", "step_ripple") == met


@pytest.mark.parametrize("printed, message", garbled_figure_cases("deviation_mv", 90, 91))
def test_missing_or_garbled_figure_fails(tmp_path, printed, message):
    with pytest.raises(BenchError, match=message):
        step(tmp_path, "dead_time", [("print deviation_mv\n", printed)])


def test_droop_on_the_schematic_matches_the_charge_on_c_out(tmp_path):
    # charge balance: until VOUT turns, C_OUT alone supplies the load current that the current from VIN does not yet
    # carry, so the droop is that charge over C_OUT
    figures = step(tmp_path, "ldo", [("print rise_mv\n", "wrdata wave.txt v(vout) i(vin)\nprint rise_mv\n")])
    wave = numpy.loadtxt(tmp_path / "wave.txt")
    time, vout, supply = wave[:, 0] - 2e-6, wave[:, 1], -wave[:, 3]
    supply = supply - numpy.interp(0, time, supply)
    after = time >= 0
    time, vout, supply = time[after], vout[after], supply[after]
    lowest = numpy.argmin(vout[time < 2e-6])
    load = numpy.minimum(RAMP * time, 2e-3)
    shortfall = load[:lowest + 1] - supply[:lowest + 1]
    charge = numpy.sum((shortfall[1:] + shortfall[:-1]) / 2 * numpy.diff(time[:lowest + 1]))
    c_out = sum(1.5e-3 * width * length for width, length in schematic("XCo"))
    hand_mv = charge / c_out * 1e3
    assert 20e-9 < time[lowest] < 1e-6
    assert figures["rise_mv"] == pytest.approx(hand_mv, rel=0.1)
