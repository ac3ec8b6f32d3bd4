import math

import numpy
import pytest

from benchrun import BenchError, bench_figures, either_side, garbled_figure_cases, meets, run_bench
from conftest import ROOT

NAMES = ("peak_ohm", "peak_hz")
# the bench's own frequencies, 200 a decade from 1 kHz to 100 MHz
GRID = 1e3 * 10 ** (numpy.arange(1001) / 200)
SINE_AMPLITUDE = 10e-6


def tank(name, resistance, hz, q):
    return {f"r_{name}": resistance, f"l_{name}": resistance / (2 * math.pi * hz * q),
            f"c_{name}": q / (2 * math.pi * hz * resistance)}


def impedance(parameters, frequency):
    omega = 2 * math.pi * frequency
    total = 0
    for name in ("low", "high"):
        r, l, c = (parameters[f"{part}_{name}"] for part in "rlc")
        total = total + 1 / (1 / r + 1 / (1j * omega * l) + 1j * omega * c)
    return numpy.abs(total)


def expected_peak(parameters):
    magnitude = impedance(parameters, GRID)
    return magnitude.max(), GRID[magnitude.argmax()]


def zout(tmp_path, parameters, substitutions=()):
    return bench_figures(tmp_path, "zout", "tanks", NAMES, substitutions, parameters=parameters)


@pytest.mark.parametrize("r_low, r_high", [(250, 150), (150, 250)])
def test_peak_is_the_greater_resonance(tmp_path, r_low, r_high):
    parameters = {**tank("low", r_low, 1e6, 4), **tank("high", r_high, 23e6, 8)}
    figures = zout(tmp_path, parameters)
    peak_ohm, peak_hz = expected_peak(parameters)
    assert figures["peak_ohm"] == pytest.approx(peak_ohm, rel=1e-4)
    assert figures["peak_hz"] == pytest.approx(peak_hz, rel=1e-4)
    assert figures["peak_hz"] == pytest.approx(1e6 if r_low > r_high else 23e6, rel=0.012)


@pytest.mark.parametrize("ohm, met", either_side("ldo.toml", "zout", "max"))
def test_peak_just_either_side_of_the_limit(tmp_path, ohm, met):
    # scaling every R and L by k and every C by 1/k scales |Zout| by k at every frequency
    base = {**tank("low", 30, 1e6, 4), **tank("high", 200, 23e6, 8)}
    scale = ohm / expected_peak(base)[0]
    parameters = {name: value / scale if name.startswith("c_") else value * scale for name, value in base.items()}
    figures = zout(tmp_path, parameters)
    assert figures["peak_ohm"] == pytest.approx(ohm, rel=1e-4)
    assert meets(figures["peak_ohm"], "ldo.toml", "zout") == met


@pytest.mark.parametrize("printed, message", garbled_figure_cases("peak_ohm", 250, 251))
def test_missing_or_garbled_figure_fails(tmp_path, printed, message):
    with pytest.raises(BenchError, match=message):
        zout(tmp_path, {}, [("print peak_ohm\n", printed)])


def test_peak_on_the_schematic_matches_a_sine_in_a_transient(tmp_path):
    # a second simulation of the same circuit: a 10 uA sine at the peak frequency, read from the peak-to-peak VOUT
    # once the resonance has settled
    (tmp_path / "ac").mkdir()
    figures = bench_figures(tmp_path / "ac", "zout", "ldo", NAMES, [(".param iload=200u", ".param iload=2m")])
    hz = figures["peak_hz"]
    period = 1 / hz
    circuit = (ROOT / "benches" / "zout.sp").read_text().split(".control")[0]
    circuit = circuit.replace(".param iload=200u", ".param iload=2m")
    circuit = circuit.replace("Iprobe 0 vout dc 0 ac 1", f"Iprobe 0 vout dc 0 sin(0 {SINE_AMPLITUDE:g} {hz:.6g})")
    deck = tmp_path / "sine.sp"
    deck.write_text(f"{circuit}.control\noption reltol=1e-5\ntran {period / 200:.4g} 1u 0 {period / 200:.4g}\n"
                    f"meas tran swing_v pp v(vout) from={1e-6 - 10 * period:.6g} to=1u\n"
                    f"let sine_ohm = swing_v / 2 / {SINE_AMPLITUDE:g}\nprint sine_ohm\n.endc\n.end\n")
    (tmp_path / "tran").mkdir()
    sine = run_bench(tmp_path / "tran", deck, "ldo", netlist_path=ROOT / "cells" / "ldo.spice")["sine_ohm"]
    assert 10e6 < hz < 50e6
    assert figures["peak_ohm"] == pytest.approx(sine, rel=0.01)
