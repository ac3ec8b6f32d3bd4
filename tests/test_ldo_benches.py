import math

import pytest

from benchrun import run_bench
from conftest import CASES

STANDIN = (CASES / "ldo_passive.spice").read_text()


def figures(tmp_path, bench, iload="0"):
    fixed = bench in ("quiescent", "filter")
    return run_bench(tmp_path, bench, "ldo", [] if fixed else [("iload=10u", f"iload={iload}")], STANDIN)


def test_quiescent_reads_the_input_current(tmp_path):
    # 1 MOhm from VIN to VSS at 3.3 V, the current into the Gripple source aside
    assert figures(tmp_path, "quiescent")["iq_ua"] == pytest.approx(3.3, rel=0.01)


def test_dc_reads_vout(tmp_path):
    # VOUT = VREF + 0.33 V from the ripple source through Rref, less the 1 uA load across it
    expected = 1.2 + 0.33 - 1e-6 * 159.15494e3
    assert figures(tmp_path, "dc", "1u")["vout_v"] == pytest.approx(expected, abs=1e-4)


def test_filter_reads_the_corner(tmp_path):
    # the 10 uA load and the ripple source shift only the operating point
    assert figures(tmp_path, "filter")["corner_hz"] == pytest.approx(1000, rel=0.01)


def test_psrr_reads_the_ripple_gain(tmp_path):
    # a tenth of the ripple reaches VOUT through the ripple source, filtered by the RC
    pole = 1 / (2 * math.pi * 159.15494e3 * 1e-9)
    ripple = 0.1 / abs(1 + 1j * 100e3 / pole)
    assert figures(tmp_path, "psrr")["psrr_db_100k"] == pytest.approx(-20 * math.log10(ripple), abs=0.1)


def test_noise_reads_the_resistor(tmp_path):
    # thermal noise of Rref, and of the divider (90 kOhm) through the ripple source, both through the RC, at 27 C
    four_kt = 4 * 1.380649e-23 * 300.15
    pole = 1 / (2 * math.pi * 159.15494e3 * 1e-9)
    expected = math.sqrt(four_kt * 159.15494e3 + four_kt * 90e3) / abs(1 + 1j * 100e3 / pole) * 1e9
    assert figures(tmp_path, "noise", "1u")["vout_nv_100k"] == pytest.approx(expected, rel=0.02)
