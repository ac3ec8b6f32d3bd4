import math

import pytest

from benchrun import BenchError, bench_figures, either_side, garbled_figure_cases, limit, meets

NAMES = ("peak_pulsed_v", "peak_held_low_v", "vout_peak_v", "t_settle_us")
VDD = 3.3
RAMPS = (1e-6, 10e-6, 1e-3)
VIN_GOOD_US = 2.7 / VDD * 10


def powerup(tmp_path, standin, substitutions=(), **parameters):
    return bench_figures(tmp_path, "powerup", standin, NAMES, substitutions, parameters=parameters, vdd=VDD)


def test_quiet_output_reads_its_regulated_value(tmp_path):
    figures = powerup(tmp_path, "bump")
    assert figures["vout_peak_v"] == pytest.approx(1.2, abs=1e-6)
    # VOUT is within 1 percent of 1.2 V long before VIN reaches 2.7 V
    assert figures["t_settle_us"] == 0


@pytest.mark.parametrize("ramp", RAMPS)
@pytest.mark.parametrize("pulsed", [True, False])
def test_bump_in_each_transient_is_read(tmp_path, ramp, pulsed):
    if pulsed:
        figures = powerup(tmp_path, "bump", bump_pulsed=0.5, r_pulsed=ramp)
    else:
        figures = powerup(tmp_path, "bump", bump_held=0.5, r_held=ramp)
    assert figures["vout_peak_v"] == pytest.approx(1.7, abs=1e-6)
    assert figures["peak_pulsed_v" if pulsed else "peak_held_low_v"] == pytest.approx(1.7, abs=1e-6)
    assert figures["peak_held_low_v" if pulsed else "peak_pulsed_v"] == pytest.approx(1.2, abs=1e-6)


@pytest.mark.parametrize("pulsed, held", [(0.3, 0.2), (0.2, 0.3)])
def test_greatest_peak_in_either_order(tmp_path, pulsed, held):
    figures = powerup(tmp_path, "bump", bump_pulsed=pulsed, r_pulsed=1e-3, bump_held=held, r_held=1e-6)
    assert figures["vout_peak_v"] == pytest.approx(1.2 + max(pulsed, held), abs=1e-6)


@pytest.mark.parametrize("peak, met", either_side("ldo.toml", "powerup_peak", "max"))
def test_peak_just_either_side_of_the_limit(tmp_path, peak, met):
    figures = powerup(tmp_path, "bump", bump_held=peak - 1.2, r_held=10e-6)
    assert figures["vout_peak_v"] == pytest.approx(peak, abs=1e-6)
    assert meets(figures["vout_peak_v"], "ldo.toml", "powerup_peak") == met


def test_limit_is_vout_peak_s():
    assert limit("ldo.toml", "powerup_peak", "max") == limit("ldo.toml", "vout_peak", "max")


@pytest.mark.parametrize("tau_us", [
    pytest.param(2, marks=pytest.mark.xfail(strict=True, reason="the bench reads the peak of a 2 us decay 2.7 mV low: "
                                            "its samples start from 0 V with uic and miss the step's top")),
    8])
def test_settling_from_vin_good_follows_the_time_constant(tmp_path, tau_us):
    # a 0.1 V step decays into 1 percent of 1.2 V after tau ln(0.1 / 0.012)
    figures = powerup(tmp_path, "decay", tau=tau_us * 1e-6)
    assert figures["t_settle_us"] == pytest.approx(tau_us * math.log(0.1 / 0.012), rel=0.01)
    assert figures["vout_peak_v"] == pytest.approx(1.3, abs=2e-3)


def test_sine_that_outlasts_the_run_reads_its_last_exit_from_the_band(tmp_path):
    # the run ends at a zero of the sine, which leaves the 12 mV band for the last time asin(0.24) before it
    last_exit_us = 110 - math.asin(0.012 / 0.05) / (2 * math.pi * 1e5) * 1e6
    figures = powerup(tmp_path, "decay", step_v=0, wobble=0.05)
    assert figures["t_settle_us"] == pytest.approx(last_exit_us - VIN_GOOD_US, abs=0.05)


def test_output_that_never_leaves_the_band_reads_zero(tmp_path):
    assert powerup(tmp_path, "decay", step_v=0.005)["t_settle_us"] == 0


@pytest.mark.parametrize("name", ["vout_peak_v", "t_settle_us"])
@pytest.mark.parametrize("case", range(4))
def test_missing_or_garbled_figure_fails(tmp_path, name, case):
    printed, message = garbled_figure_cases(name, 1.25, 1.3)[case]
    with pytest.raises(BenchError, match=message):
        powerup(tmp_path, "bump", substitutions=[(f"print {name}\n", printed)])
