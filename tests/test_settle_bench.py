import math
import tomllib

import pytest

from benchrun import BenchError, bench_figures, either_side, garbled_figure_cases, meets
from conftest import ROOT
from test_filter_corner import schematic

NAMES = ("t_settle_us", "t_held_low_us", "speedup", "vout_peak_v")
EDGE = 0.1e-6
PULSED_US = 100
HELD_LOW_US = 3000
ROWS = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "ldo.toml").read_text())["spec"]}
PEAK_LIMIT_V = ROWS["vout_peak"]["max"]


def settle(tmp_path, standin, substitutions=(), edits=(), names=NAMES, **options):
    return bench_figures(tmp_path, "settle", standin, names, substitutions, edits, **options)


def ramp_settling_us(tau, error_v=1.2, band_v=0.012):
    # first-order response to a ramp over EDGE, from the start of the ramp into the band
    return tau * math.log(error_v / band_v * tau / EDGE * math.expm1(EDGE / tau)) * 1e6


def test_never_settling_prints_the_run_length(tmp_path):
    figures = settle(tmp_path, "never")
    assert figures["t_settle_us"] > 50
    assert figures["t_settle_us"] == pytest.approx(PULSED_US, abs=1e-3)
    assert figures["t_held_low_us"] == pytest.approx(HELD_LOW_US, abs=1e-3)


def test_output_that_never_leaves_the_band_prints_the_run_length(tmp_path):
    assert settle(tmp_path, "stuck")["t_settle_us"] == pytest.approx(PULSED_US, abs=1e-3)


def test_settling_matches_the_time_constants(tmp_path):
    # 200 kOhm alone, and beside 2.020202 kOhm plus the 1 mOhm switch, on 1 nF
    slow = 200e3 * 1e-9
    fast = 1 / (1 / 200e3 + 1 / (2.020202e3 + 1e-3)) * 1e-9
    figures = settle(tmp_path, "rc")
    assert figures["t_settle_us"] == pytest.approx(ramp_settling_us(fast), rel=0.002)
    assert figures["t_held_low_us"] == pytest.approx(ramp_settling_us(slow), rel=0.002)
    assert figures["speedup"] == pytest.approx(ramp_settling_us(slow) / ramp_settling_us(fast), rel=0.004)


def test_kick_just_past_the_band_sets_the_settling_time(tmp_path):
    # FAST_SET falls at 20 us after EN for 100 ns, and the 1 us high-pass then decays back into the band
    expected = 20.1 + math.log(1.01)
    assert settle(tmp_path, "kick_outside")["t_settle_us"] == pytest.approx(expected, abs=0.005)


def test_kick_just_inside_the_band_is_ignored(tmp_path):
    # only the start counts: the 1 us low-pass and the rising kick share the time constant and add up
    kick_v = 0.99 * 0.012 / (10 * -math.expm1(-0.1))
    expected = ramp_settling_us(1e-6, error_v=1.2 + kick_v)
    assert settle(tmp_path, "kick_inside")["t_settle_us"] == pytest.approx(expected, rel=0.002)


@pytest.mark.parametrize("standin, peak_v", [
    # ringing only with FAST_SET held low, damping 0.5
    ("ringing", 1.2 * (1 + math.exp(-math.pi / math.sqrt(3)))),
    # kick of 1.01 percent only where FAST_SET is pulsed
    ("kick_outside", 1.2 * 1.0101),
])
def test_peak_is_the_greater_of_both_runs(tmp_path, standin, peak_v):
    assert settle(tmp_path, standin)["vout_peak_v"] == pytest.approx(peak_v, abs=0.5e-3)


def time_constant(settling_us, band_v=0.012):
    low, high = 1e-9, 1e-3
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if ramp_settling_us(middle, band_v=band_v) < settling_us else (low, middle)
    return math.sqrt(low * high)


def beside(total, other):
    return 1 / (1 / total - 1 / other)


@pytest.mark.parametrize("settling_us, met", either_side("ldo.limits.toml", "settling", "max"))
def test_settling_either_side_of_its_limit(tmp_path, settling_us, met):
    # the switch is held closed by VIN, so both runs see one time constant, set by the fast resistor
    fast = beside(time_constant(settling_us) / 1e-9, 200e3) - 1e-3
    edits = [("Sfast S N FAST_SET VSS", "Sfast S N VIN VSS"), ("Rfast VREF S 2.020202k", f"Rfast VREF S {fast:.9g}")]
    figures = settle(tmp_path, "rc", edits=edits)
    assert figures["t_settle_us"] == pytest.approx(settling_us, rel=0.002)
    assert meets(figures["t_settle_us"], "ldo.limits.toml", "settling") == met


@pytest.mark.parametrize("speedup, met", either_side("ldo.limits.toml", "speedup", "min"))
def test_speedup_either_side_of_its_limit(tmp_path, speedup, met):
    # the pulsed run settles in 15 us, before FAST_SET falls, and the held-low run takes the given multiple of that.
    # At 5 us steps, a fifth of its time constant, the held-low run decays about 0.3 percent early.
    slow = time_constant(15 * speedup) / 1e-9
    fast = beside(time_constant(15) / 1e-9, slow) - 1e-3
    edits = [("Rslow VREF N 200k", f"Rslow VREF N {slow:.9g}"), ("Rfast VREF S 2.020202k", f"Rfast VREF S {fast:.9g}")]
    figures = settle(tmp_path, "rc", edits=edits)
    assert figures["t_settle_us"] == pytest.approx(15, rel=0.002)
    assert figures["speedup"] == pytest.approx(speedup, rel=0.006)
    assert meets(figures["speedup"], "ldo.limits.toml", "speedup") == met


# only the pulsed run is kicked, at the end of the falling edge of FAST_SET
@pytest.mark.parametrize("offset", [-0.002, 0.002])
def test_peak_either_side_of_its_limit(tmp_path, offset):
    peak_v = PEAK_LIMIT_V + offset
    figures = settle(tmp_path, "peak", edits=[(".param kick_v=0.1", f".param kick_v={peak_v - 1.2}")])
    assert figures["vout_peak_v"] == pytest.approx(peak_v, abs=1e-4)
    assert (figures["vout_peak_v"] <= PEAK_LIMIT_V) == (offset < 0)


@pytest.mark.parametrize("printed, message", garbled_figure_cases("t_settle_us", 23, 24))
def test_missing_or_garbled_figure_fails(tmp_path, printed, message):
    with pytest.raises(BenchError, match=message):
        settle(tmp_path, "rc", [("print t_settle_us\n", printed)])


def test_held_low_follows_r_f_c_f_on_the_schematic(tmp_path):
    # kit model card at the typical corner and 27 C: rhigh 1360 Ohm/sq with a width 0.08 um narrower than drawn,
    # cap_cmim 1.5 fF/um2. The loop's own start adds a few microseconds to the filter's 1.7 ms, inside 3 percent.
    resistance = sum(1360 * length / (width - 0.08e-6) for width, length in schematic("XRf"))
    capacitance = sum(1.5e-3 * width * length for width, length in schematic("XCf"))
    figures = settle(tmp_path, "ldo")
    assert figures["t_held_low_us"] == pytest.approx(ramp_settling_us(resistance * capacitance), rel=0.03)


def test_ninety_percent_time_matches_the_fast_time_constant(tmp_path):
    # the 2 us time constant of the rc stand-in, from the start of the 100 ns ramp to 10 percent short of 1.2 V
    fast = 1 / (1 / 200e3 + 1 / (2.020202e3 + 1e-3)) * 1e-9
    figures = settle(tmp_path, "rc", names=("t90_us", "fast_margin_us"))
    assert figures["t90_us"] == pytest.approx(ramp_settling_us(fast, band_v=0.12), rel=0.002)
    assert figures["fast_margin_us"] == pytest.approx(20 - figures["t90_us"], abs=1e-6)


def test_output_that_never_reaches_ninety_percent_prints_the_run_length(tmp_path):
    # a meas that finds no crossing would void every figure of the run; the bench gives the run's length instead
    figures = settle(tmp_path, "never", names=("t90_us", "fast_margin_us", "t_settle_us"))
    assert figures["t90_us"] == pytest.approx(PULSED_US, abs=1e-3)
    assert figures["fast_margin_us"] == pytest.approx(20 - PULSED_US, abs=1e-3)


@pytest.mark.parametrize("t90_us", [19.9, 20.1])
def test_margin_changes_sign_where_ninety_percent_passes_the_fall_of_fast_set(tmp_path, t90_us):
    # the switch is held closed by VIN, so VOUT follows one time constant chosen to reach 90 percent at t90_us
    fast = beside(time_constant(t90_us, band_v=0.12) / 1e-9, 200e3) - 1e-3
    edits = [("Sfast S N FAST_SET VSS", "Sfast S N VIN VSS"), ("Rfast VREF S 2.020202k", f"Rfast VREF S {fast:.9g}")]
    figures = settle(tmp_path, "rc", edits=edits, names=("t90_us", "fast_margin_us"))
    assert figures["t90_us"] == pytest.approx(t90_us, rel=0.002)
    assert (figures["fast_margin_us"] > 0) == (t90_us < 20)


@pytest.mark.parametrize("printed, message", garbled_figure_cases("t90_us", 13, 14))
def test_missing_or_garbled_ninety_percent_time_fails(tmp_path, printed, message):
    with pytest.raises(BenchError, match=message):
        settle(tmp_path, "rc", [("print t90_us\n", printed)], names=("t90_us",))
