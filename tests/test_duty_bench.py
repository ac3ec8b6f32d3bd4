import pytest

from benchrun import BenchError, bench_figures, either_side, garbled_figure_cases, meets

NAMES = ("vout_min_v", "vout_max_v")


def duty(tmp_path, standin, substitutions=(), **parameters):
    return bench_figures(tmp_path, "duty", standin, NAMES, substitutions, parameters=parameters)


def test_quiet_output_reads_vref(tmp_path):
    figures = duty(tmp_path, "shapes")
    assert figures["vout_min_v"] == pytest.approx(1.2, abs=1e-6)
    assert figures["vout_max_v"] == pytest.approx(1.2, abs=1e-6)


def test_dip_during_the_burst_is_not_read(tmp_path):
    # the dip starts with each rising edge and ends before each falling edge
    figures = duty(tmp_path, "shapes", dip=0.1)
    assert figures["vout_min_v"] == pytest.approx(1.2, abs=1e-6)


def test_peak_inside_the_falling_edge_is_read(tmp_path):
    assert duty(tmp_path, "shapes", up2=0.03)["vout_max_v"] == pytest.approx(1.23, abs=1e-6)


@pytest.mark.parametrize("first, last", [(0.03, 0.02), (0.02, 0.03)])
def test_greatest_peak_of_the_three_periods(tmp_path, first, last):
    assert duty(tmp_path, "shapes", up1=first, up3=last)["vout_max_v"] == pytest.approx(1.23, abs=1e-6)


@pytest.mark.parametrize("first, last", [(0.03, 0.02), (0.02, 0.03)])
def test_lowest_sag_of_the_three_periods(tmp_path, first, last):
    assert duty(tmp_path, "shapes", down1=first, down3=last)["vout_min_v"] == pytest.approx(1.17, abs=1e-6)


@pytest.mark.parametrize("low, met", either_side("ldo.limits.toml", "duty_low", "min"))
def test_sag_just_either_side_of_the_limit(tmp_path, low, met):
    value = duty(tmp_path, "shapes", down2=1.2 - low)["vout_min_v"]
    assert value == pytest.approx(low, abs=1e-6)
    assert meets(value, "ldo.limits.toml", "duty_low") == met


@pytest.mark.parametrize("high, met", either_side("ldo.limits.toml", "duty_high", "max"))
def test_peak_just_either_side_of_the_limit(tmp_path, high, met):
    value = duty(tmp_path, "shapes", up2=high - 1.2)["vout_max_v"]
    assert value == pytest.approx(high, abs=1e-6)
    assert meets(value, "ldo.limits.toml", "duty_high") == met


@pytest.mark.parametrize("printed, message", garbled_figure_cases("vout_min_v", 1.19, 1.18))
def test_missing_or_garbled_figure_fails(tmp_path, printed, message):
    with pytest.raises(BenchError, match=message):
        duty(tmp_path, "shapes", [("print vout_min_v\n", printed)])


def test_maximum_step_leaves_the_schematic_figures_alone(tmp_path):
    (tmp_path / "coarse").mkdir()
    (tmp_path / "fine").mkdir()
    coarse = duty(tmp_path / "coarse", "ldo")
    fine = duty(tmp_path / "fine", "ldo", [("max_step=20u", "max_step=1u")])
    assert coarse["vout_min_v"] == pytest.approx(fine["vout_min_v"], abs=0.5e-3)
    assert coarse["vout_max_v"] == pytest.approx(fine["vout_max_v"], abs=0.5e-3)
