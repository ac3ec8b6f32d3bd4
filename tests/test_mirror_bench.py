import pytest

from benchrun import bench_figures, either_side, meets, run_bench


def error(tmp_path, drawn):
    return run_bench(tmp_path, "mirror", "mirror_large", [("ratio=4", f"ratio={drawn}")])["ratio_error_pct"]


def test_drawn_ratio_has_small_error(tmp_path):
    assert abs(error(tmp_path, 4)) < 0.5


@pytest.mark.parametrize("drawn, expected", [(5, -20.0), (3.2, 25.0)])
def test_wrong_drawn_ratio_reads_back(tmp_path, drawn, expected):
    # the mirror copies 1:4, so a bench told 1:5 or 1:3.2 must report the difference with its sign
    assert error(tmp_path, drawn) == pytest.approx(expected, abs=0.5)


@pytest.mark.parametrize("error_pct, met", either_side("primitives.limits.toml", "mirror_ratio", "min")
                         + either_side("primitives.limits.toml", "mirror_ratio", "max"))
def test_error_either_side_of_its_limits(tmp_path, error_pct, met):
    figures = bench_figures(tmp_path, "mirror", "ideal", ["ratio_error_pct"],
                            parameters={"copy": 4 * (1 + error_pct / 100)})
    assert figures["ratio_error_pct"] == pytest.approx(error_pct, rel=1e-3)
    assert meets(figures["ratio_error_pct"], "primitives.limits.toml", "mirror_ratio") == met
