import numpy
import pytest

from benchrun import BenchError, bench_figures, either_side, garbled_figure_cases, meets, run_bench
from conftest import ROOT

NAMES = ("vout_min_v", "vout_max_v", "excursion_mv")
STEP_V = 0.3


def line_step(tmp_path, substitutions=(), **parameters):
    return bench_figures(tmp_path, "line_step", "follower", NAMES, substitutions, parameters=parameters)


# the stand-in's VOUT is 1.2 V + offset + gain * (VIN - 3.3 V), so it sits offset above 1.2 V at 3.3 V and
# gain * 0.3 V - offset below it at 3.0 V
@pytest.mark.parametrize("offset, gain, excursion_mv", [(0.02, 0.1, 20), (0.01, 0.15, 35)])
def test_excursion_is_the_greater_side_from_1_2_v(tmp_path, offset, gain, excursion_mv):
    figures = line_step(tmp_path, offset=offset, gain=gain)
    assert figures["vout_max_v"] == pytest.approx(1.2 + offset, abs=1e-7)
    assert figures["vout_min_v"] == pytest.approx(1.2 + offset - gain * STEP_V, abs=1e-7)
    assert figures["excursion_mv"] == pytest.approx(excursion_mv, abs=1e-4)


@pytest.mark.parametrize("side", ["below", "above"])
@pytest.mark.parametrize("mv, met", either_side("ldo.toml", "line_step", "max"))
def test_excursion_just_either_side_of_the_limit(tmp_path, side, mv, met):
    if side == "below":
        figures = line_step(tmp_path, offset=0, gain=mv * 1e-3 / STEP_V)
    else:
        figures = line_step(tmp_path, offset=mv * 1e-3, gain=0)
    assert figures["excursion_mv"] == pytest.approx(mv, abs=1e-4)
    assert meets(figures["excursion_mv"], "ldo.toml", "line_step") == met


@pytest.mark.parametrize("printed, message", garbled_figure_cases("excursion_mv", 20, 21))
def test_missing_or_garbled_figure_fails(tmp_path, printed, message):
    with pytest.raises(BenchError, match=message):
        line_step(tmp_path, [("print excursion_mv\n", printed)])


def test_excursion_on_the_schematic_matches_the_supply_transfer(tmp_path):
    # a second simulation: the .ac transfer from VIN to VOUT at 3.3 V, applied to the bench's VIN waveform by FFT
    # over a 200 us period with 5 kHz bins. The 5 kHz value stands in for DC, where the step's mean is small.
    for name in ("tran", "ac"):
        (tmp_path / name).mkdir()
    figures = bench_figures(tmp_path / "tran", "line_step", "ldo", NAMES)
    period, top = 200e-6, 20e6
    bins = round(top * period)
    circuit = (ROOT / "benches" / "line_step.sp").read_text().split(".control")[0]
    assert "v_high=3.3 v_low=3.0 edge=1u t_fall=1u plateau=10u" in circuit
    circuit = circuit.replace("Vin vin 0 pwl(", "Vin vin 0 dc {v_high} ac 1 pwl(")
    deck = tmp_path / "transfer.sp"
    deck.write_text(f"{circuit}.control\noption reltol=1e-5\nop\nlet vout_op_v = v(vout)\nprint vout_op_v\n"
                    f"ac lin {bins} {1 / period:g} {top:g}\nwrdata transfer.txt v(vout)\n.endc\n.end\n")
    vout_op = run_bench(tmp_path / "ac", deck, "ldo", netlist_path=ROOT / "cells" / "ldo.spice")["vout_op_v"]
    table = numpy.loadtxt(tmp_path / "ac" / "transfer.txt")
    transfer = table[:, 1] + 1j * table[:, 2]
    assert table[0, 0] == pytest.approx(1 / period) and len(table) == bins

    time = numpy.arange(2 * bins) * period / (2 * bins)
    vin = numpy.interp(time, [0, 1e-6, 2e-6, 12e-6, 13e-6, period], [0, 0, -STEP_V, -STEP_V, 0, 0])
    response = numpy.fft.irfft(numpy.fft.rfft(vin) * numpy.concatenate([[transfer[0].real], transfer]), len(time))
    predicted_mv = 1e3 * numpy.abs(vout_op + response - 1.2).max()
    assert 5 < predicted_mv < 30
    assert figures["excursion_mv"] == pytest.approx(predicted_mv, rel=0.1)
