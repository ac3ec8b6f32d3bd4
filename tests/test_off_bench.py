import pytest

from benchrun import BenchError, bench_figures, either_side, garbled_figure_cases, meets


def off(tmp_path, substitutions=(), **parameters):
    return bench_figures(tmp_path, "off", "switched", ("off_na",), substitutions, parameters=parameters)


def test_reads_the_current_after_en_falls(tmp_path):
    assert off(tmp_path, i_on=20e-6, i_off=50e-9)["off_na"] == pytest.approx(50, rel=1e-6)


@pytest.mark.parametrize("current_na, met", either_side("ldo.toml", "off_current", "max"))
def test_current_just_either_side_of_the_limit(tmp_path, current_na, met):
    figures = off(tmp_path, i_off=current_na * 1e-9)
    assert figures["off_na"] == pytest.approx(current_na, rel=1e-6)
    assert meets(figures["off_na"], "ldo.toml", "off_current") == met


@pytest.mark.parametrize("printed, message", garbled_figure_cases("off_na", 50, 60))
def test_missing_or_garbled_figure_fails(tmp_path, printed, message):
    with pytest.raises(BenchError, match=message):
        off(tmp_path, substitutions=[("print off_na\n", printed)])
