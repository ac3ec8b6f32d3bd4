import math

import pytest

from benchrun import either_side, meets, run_bench
from conftest import CASES

STANDIN = (CASES / "ldo_passive.spice").read_text()
RREF = 159.15494e3
COUT = 1e-9
FILTER_R = 1.5915494e6
FILTER_C = 1e-9
DIVIDER = 900e3 * 100e3 / 1000e3
FOUR_KT = 4 * 1.380649e-23 * 300.15
# the filter bench reads the corner 3 dB below the response at 1 Hz, a little short of the RC's own corner
THREE_DB = math.sqrt(10 ** 0.3 - 1)


def figures(tmp_path, bench, iload="0", changes=()):
    text = STANDIN
    for old, new in changes:
        assert old in text, old
        text = text.replace(old, new)
    fixed = bench in ("quiescent", "filter")
    return run_bench(tmp_path, bench, "ldo", [] if fixed else [("iload=10u", f"iload={iload}")], text)


def rolloff(frequency, capacitance=COUT, resistance=RREF):
    return abs(1 + 2j * math.pi * frequency * resistance * capacitance)


def test_quiescent_reads_the_input_current(tmp_path):
    # 1 MOhm from VIN to VSS at 3.3 V, the current into the Gripple source aside
    assert figures(tmp_path, "quiescent")["iq_ua"] == pytest.approx(3.3, rel=0.001)


@pytest.mark.parametrize("current_ua, met", either_side("ldo.limits.toml", "quiescent", "max"))
def test_quiescent_either_side_of_its_limit(tmp_path, current_ua, met):
    top = 3.3 / (current_ua * 1e-6) - 100e3
    value = figures(tmp_path, "quiescent", changes=[("Rtop VIN MID 900k", f"Rtop VIN MID {top:.9g}")])["iq_ua"]
    assert value == pytest.approx(current_ua, rel=1e-4)
    assert meets(value, "ldo.limits.toml", "quiescent") == met


def test_dc_reads_vout(tmp_path):
    # VOUT = VREF + 0.33 V from the ripple source through Rref, less the 1 uA load across it
    expected = 1.2 + 0.33 - 1e-6 * RREF
    assert figures(tmp_path, "dc", "1u")["vout_v"] == pytest.approx(expected, abs=1e-4)


@pytest.mark.parametrize("vout, met", either_side("ldo.limits.toml", "vout", "min") +
                         either_side("ldo.limits.toml", "vout", "max"))
def test_vout_either_side_of_its_limits(tmp_path, vout, met):
    # the load across Rref sets VOUT below 1.53 V
    load = (1.2 + 0.33 - vout) / RREF
    value = figures(tmp_path, "dc", f"{load:.9g}")["vout_v"]
    assert value == pytest.approx(vout, abs=1e-5)
    assert meets(value, "ldo.limits.toml", "vout") == met


def test_filter_reads_the_corner(tmp_path):
    # the 10 uA load and the ripple source shift only the operating point
    corner = 1 / (2 * math.pi * RREF * COUT)
    assert figures(tmp_path, "filter")["corner_hz"] == pytest.approx(corner * THREE_DB, rel=0.001)


def test_filter_reads_vref_on_vout_and_on_vf(tmp_path):
    # VOUT follows VREF through the 1 kHz RC and VF through the 100 Hz RC
    found = figures(tmp_path, "filter")
    assert found["vref_rejection_db_100k"] == pytest.approx(-20 * math.log10(rolloff(100e3)), abs=0.01)
    assert found["filter_db_100k"] == pytest.approx(-20 * math.log10(rolloff(100e3, FILTER_C, FILTER_R)), abs=0.01)


def test_filter_without_vf_prints_no_filter_figure(tmp_path):
    found = figures(tmp_path, "filter", changes=[("Rf VREF VF 1.5915494Meg\n", ""), ("Cf VF VSS 1n\n", "")])
    assert "vref_rejection_db_100k" in found
    assert "filter_db_100k" not in found


@pytest.mark.parametrize("corner_hz, met", either_side("ldo.limits.toml", "filter_corner", "max"))
def test_filter_either_side_of_its_limit(tmp_path, corner_hz, met):
    capacitance = THREE_DB / (2 * math.pi * RREF * corner_hz)
    value = figures(tmp_path, "filter", changes=[("Cout VOUT VSS 1n", f"Cout VOUT VSS {capacitance:.9g}")])
    assert value["corner_hz"] == pytest.approx(corner_hz, rel=0.001)
    assert meets(value["corner_hz"], "ldo.limits.toml", "filter_corner") == met


def test_psrr_reads_the_ripple_gain(tmp_path):
    # a tenth of the ripple reaches VOUT through the ripple source, filtered by the RC
    ripple = 0.1 / rolloff(100e3)
    assert figures(tmp_path, "psrr")["psrr_db_100k"] == pytest.approx(-20 * math.log10(ripple), abs=0.01)


@pytest.mark.parametrize("rejection_db, met", either_side("ldo.limits.toml", "psrr", "min"))
def test_psrr_either_side_of_its_limit(tmp_path, rejection_db, met):
    # a smaller C_OUT moves the pole up until a tenth of the ripple is rejected by the given amount
    across = math.sqrt((0.1 * 10 ** (rejection_db / 20)) ** 2 - 1)
    capacitance = across / (2 * math.pi * 100e3 * RREF)
    value = figures(tmp_path, "psrr", "10u", [("Cout VOUT VSS 1n", f"Cout VOUT VSS {capacitance:.9g}")])
    assert value["psrr_db_100k"] == pytest.approx(rejection_db, abs=0.01)
    assert meets(value["psrr_db_100k"], "ldo.limits.toml", "psrr") == met


def test_noise_reads_the_resistor(tmp_path):
    # thermal noise of Rref, and of the divider (90 kOhm) through the ripple source, both through the RC, at 27 C
    expected = math.sqrt(FOUR_KT * (RREF + DIVIDER)) / rolloff(100e3) * 1e9
    assert figures(tmp_path, "noise", "1u")["vout_nv_100k"] == pytest.approx(expected, rel=0.002)


@pytest.mark.parametrize("row, density, met", [(row, *case) for row in ("noise", "noise_budget")
                                               for case in either_side("ldo.limits.toml", row, "max")])
def test_noise_either_side_of_its_limits(tmp_path, row, density, met):
    # a resistor from a node of its own to VSS adds its noise to VOUT through a second copy of the ripple source,
    # and leaves the operating point alone
    hiss = (density * 1e-9 * rolloff(100e3)) ** 2 / FOUR_KT - RREF - DIVIDER
    added = f"Rhiss HISS VSS {hiss:.9g}\nGhiss VSS VOUT HISS VSS {{1 / 159.15494k}}\n.ends ldo"
    value = figures(tmp_path, "noise", "1u", [(".ends ldo", added)])["vout_nv_100k"]
    assert value == pytest.approx(density, rel=0.002)
    assert meets(value, "ldo.limits.toml", row) == met
