import cmath
import math

import pytest

from benchrun import BenchError, either_side, meets, run_bench
from conftest import CASES
from loopmath import crossings, highpass, least_margin, lowpass, margins

POLES = (1e3, 2e6, 5e6)
THREE_POLE = (CASES / "ldo_three_pole.spice").read_text()


def gain(frequency, dc=1000.0):
    return dc / math.prod(1 + 1j * frequency / pole for pole in POLES)


def crossing(function, low, high):
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if function(middle) > 0 else (low, middle)
    return math.sqrt(low * high)


def loop(tmp_path, netlist):
    return run_bench(tmp_path, "loop", "ldo", [("iload=10u", "iload=0")], netlist)


def test_margins_of_a_known_loop(tmp_path):
    figures = loop(tmp_path, THREE_POLE)
    unity = crossing(lambda f: abs(gain(f)) - 1, 1e3, 1e8)
    phase_margin = 180 + math.degrees(cmath.phase(gain(unity)))
    lag = crossing(lambda f: 180 - sum(math.degrees(math.atan(f / pole)) for pole in POLES), 1e4, 1e8)
    gain_margin = -20 * math.log10(abs(gain(lag)))
    assert figures["ugf_hz"] == pytest.approx(unity, rel=0.01)
    assert figures["pm_deg"] == pytest.approx(phase_margin, abs=0.5)
    assert figures["gain_margin_db"] == pytest.approx(gain_margin, abs=0.75)
    assert figures["dc_gain_db"] == pytest.approx(60, abs=0.1)
    assert figures["crossings"] == 1


@pytest.mark.parametrize("margin, met", either_side("ldo.limits.toml", "phase_margin", "min"))
def test_margin_either_side_of_its_limit(tmp_path, margin, met):
    # the DC gain that puts the crossing where the three poles lag by 180 degrees less the margin
    unity = crossing(lambda f: 180 - margin - sum(math.degrees(math.atan(f / pole)) for pole in POLES), 1e5, 1e8)
    dc = math.prod(abs(1 + 1j * unity / pole) for pole in POLES)
    assert least_margin(lambda f: gain(f, dc)) == pytest.approx(margin, abs=0.01)
    figures = loop(tmp_path, THREE_POLE.replace("VREF FB 1m", f"VREF FB {dc * 1e-6:.9g}"))
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.1)
    assert meets(figures["pm_deg"], "ldo.limits.toml", "phase_margin") == met


@pytest.mark.parametrize("case, response", [
    ("ldo_peak_low", lambda f: 0.5 * lowpass(f, 1e6, 5)),
    ("ldo_peak_high", lambda f: 0.5 * highpass(f, 1e6, 5)),
])
def test_least_of_two_crossings(tmp_path, case, response):
    # the two margins are 163 and 29 degrees, in opposite orders
    found = margins(response)
    assert len(found) == 2 and abs(found[0][1] - found[1][1]) > 100
    worst_hz, worst = min(found, key=lambda pair: pair[1])
    figures = loop(tmp_path, (CASES / f"{case}.spice").read_text())
    assert figures["crossings"] == 2
    assert figures["pm_deg"] == pytest.approx(worst, abs=0.3)
    assert figures["ugf_hz"] == pytest.approx(worst_hz, rel=0.01)


def test_peak_past_the_crossing_fails(tmp_path):
    # the first falling crossing alone gives 89.9 degrees
    response = lambda f: 1000 / (1 + 1j * f / 1e3) * lowpass(f, 1e7, 30)
    found = margins(response)
    assert len(found) == 3 and found[0][1] > 89
    figures = loop(tmp_path, (CASES / "ldo_peaked.spice").read_text())
    assert figures["crossings"] == 3
    assert figures["pm_deg"] == pytest.approx(least_margin(response), abs=1.5)
    assert figures["pm_deg"] < 45
    assert figures["gain_margin_db"] < 0


def test_lag_past_180_degrees_above_0_db_fails(tmp_path):
    # the only crossing has 80 degrees of margin
    response = lambda f: 1e4 * (1 + 1j * f / 1e4) ** 2 / (1 + 1j * f / 1e3) ** 3
    found = margins(response)
    assert len(found) == 1 and found[0][1] > 80
    figures = loop(tmp_path, (CASES / "ldo_conditional.spice").read_text())
    assert figures["pm_deg"] == pytest.approx(least_margin(response), abs=0.3)
    assert figures["pm_deg"] < 0


@pytest.mark.parametrize("transconductance", ["0.5u", "1e6"])
def test_no_crossing_fails(tmp_path, transconductance):
    # a loop gain of 0.5, or one still 20 dB above 0 dB at 1 GHz
    dc = float(transconductance.replace("u", "e-6")) * 1e6
    assert not crossings(lambda f: gain(f, dc))
    figures = loop(tmp_path, THREE_POLE.replace("VREF FB 1m", f"VREF FB {transconductance}"))
    assert figures["crossings"] == 0
    assert figures["pm_deg"] == -180


@pytest.mark.parametrize("netlist", ["", THREE_POLE.replace(".ends ldo", "")])
def test_missing_or_garbled_netlist_voids_the_run(tmp_path, netlist):
    with pytest.raises(BenchError, match="ngspice printed no figure"):
        loop(tmp_path, netlist)
