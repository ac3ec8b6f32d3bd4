import pytest

from benchrun import run_bench


def error(tmp_path, drawn):
    return run_bench(tmp_path, "mirror", "mirror_large", [("ratio=4", f"ratio={drawn}")])["ratio_error_pct"]


def test_drawn_ratio_has_small_error(tmp_path):
    assert abs(error(tmp_path, 4)) < 0.5


@pytest.mark.parametrize("drawn, expected", [(5, -20.0), (3.2, 25.0)])
def test_wrong_drawn_ratio_reads_back(tmp_path, drawn, expected):
    # the mirror copies 1:4, so a bench told 1:5 or 1:3.2 must report the difference with its sign
    assert error(tmp_path, drawn) == pytest.approx(expected, abs=0.5)
