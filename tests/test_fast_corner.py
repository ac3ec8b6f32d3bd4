import math

import pytest

from benchrun import BenchError, bench_figures, either_side, garbled_figure_cases, meets

NAMES = ("corner_hz", "fast_corner_hz")
R_F = 10e6
C_F = 25e-12
# the bench reads the corner 3 dB down, not 3.0103 dB, so a first-order response reads it 0.24 percent low
THREE_DB = math.sqrt(10 ** 0.3 - 1)


def filtered(tmp_path, edits=(), substitutions=(), names=NAMES):
    return bench_figures(tmp_path, "filter", "switched", names, substitutions, edits)


def corner(resistance):
    return 1 / (2 * math.pi * resistance * C_F)


def test_fast_corner_is_the_switch_beside_r_f_on_c_f(tmp_path):
    # 5 kOhm beside 10 MOhm on 25 pF, and R_F alone with FAST_SET low
    figures = filtered(tmp_path)
    assert figures["fast_corner_hz"] == pytest.approx(THREE_DB * corner(1 / (1 / 5e3 + 1 / R_F)), rel=0.002)
    assert figures["corner_hz"] == pytest.approx(THREE_DB * corner(R_F), rel=0.002)


def test_switch_that_never_closes_leaves_the_filter_corner(tmp_path):
    # the switch's control on VSS, as in the fast_set_open fault
    figures = filtered(tmp_path, edits=[("(v(FAST_SET, VSS) > 0.5)", "(v(VSS, VSS) > 0.5)")])
    assert figures["fast_corner_hz"] == pytest.approx(THREE_DB * corner(R_F), rel=0.002)
    assert not meets(figures["fast_corner_hz"], "ldo.toml", "fast_corner")


@pytest.mark.parametrize("hertz, met", either_side("ldo.toml", "fast_corner", "min"))
def test_fast_corner_either_side_of_its_limit(tmp_path, hertz, met):
    beside = THREE_DB / (2 * math.pi * hertz * C_F)
    on = 1 / (1 / beside - 1 / R_F)
    figures = filtered(tmp_path, edits=[(".param ron=5k", f".param ron={on:.9g}")])
    assert figures["fast_corner_hz"] == pytest.approx(hertz, rel=0.002)
    assert meets(figures["fast_corner_hz"], "ldo.toml", "fast_corner") == met


@pytest.mark.parametrize("printed, message", garbled_figure_cases("fast_corner_hz", 1e6, 2e6))
def test_missing_or_garbled_fast_corner_fails(tmp_path, printed, message):
    # the figure is printed by meas; a print line stands in for it
    substitutions = [("meas ac fast_corner_hz when fast_db = fast_edge fall = 1\n",
                      "meas ac fast_found when fast_db = fast_edge fall = 1\n" + printed)]
    with pytest.raises(BenchError, match=message):
        filtered(tmp_path, substitutions=substitutions, names=("fast_corner_hz",))


def test_response_that_never_falls_3_db_fails(tmp_path):
    # a switch of 1 Ohm puts the corner above the sweep's 100 MHz, so the meas finds nothing and no figure is printed
    with pytest.raises(BenchError, match="fast_corner_hz"):
        filtered(tmp_path, edits=[(".param ron=5k", ".param ron=1")], names=("fast_corner_hz",))
