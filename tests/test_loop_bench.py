import cmath
import math

import pytest

from benchrun import run_bench
from conftest import CASES

POLES = (1e3, 2e6, 5e6)


def gain(frequency, dc=1000.0):
    return dc / math.prod(1 + 1j * frequency / pole for pole in POLES)


def crossing(function, low, high):
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if function(middle) > 0 else (low, middle)
    return math.sqrt(low * high)


def test_margins_of_a_known_loop(tmp_path):
    figures = run_bench(tmp_path, "loop", "ldo", [("iload=10u", "iload=0")], (CASES / "ldo_three_pole.spice").read_text())
    unity = crossing(lambda f: abs(gain(f)) - 1, 1e3, 1e8)
    phase_margin = 180 + math.degrees(cmath.phase(gain(unity)))
    lag = crossing(lambda f: 180 - sum(math.degrees(math.atan(f / pole)) for pole in POLES), 1e4, 1e8)
    gain_margin = -20 * math.log10(abs(gain(lag)))
    assert figures["ugf_hz"] == pytest.approx(unity, rel=0.01)
    assert figures["pm_deg"] == pytest.approx(phase_margin, abs=0.5)
    assert figures["gain_margin_db"] == pytest.approx(gain_margin, abs=0.75)
    assert figures["dc_gain_db"] == pytest.approx(60, abs=0.1)
