import pytest

from benchrun import bench_figures, either_side, meets, run_bench
from conftest import ROOT


def offset(tmp_path, planted, netlist_text=None):
    figures = run_bench(tmp_path, "pair", "diff_pair_large", [("dvth_a=0 ", f"dvth_a={planted} ")], netlist_text)
    return figures["offset_mv"]


def test_balanced_pair_has_no_offset(tmp_path):
    assert abs(offset(tmp_path, 0)) < 0.01


@pytest.mark.parametrize("planted", [0.004, -0.004])
def test_side_shift_reads_back(tmp_path, planted):
    assert offset(tmp_path, planted) == pytest.approx(planted * 1000, rel=0.05)


def test_one_unit_shift_reads_a_quarter(tmp_path):
    # four equal units form side A, so a gate shift on one of them moves the offset by a quarter of it
    lines = (ROOT / "build" / "netlist" / "diff_pair_large.spice").read_text().splitlines()
    unit = next(index for index, line in enumerate(lines) if line.split()[1:3] == ["DA", "GA"])
    words = lines[unit].split()
    words[2] = "GA_planted"
    lines[unit] = " ".join(words) + "\nVplanted GA_planted GA -0.004"
    assert offset(tmp_path, 0, "\n".join(lines) + "\n") == pytest.approx(1.0, rel=0.05)


@pytest.mark.parametrize("offset_mv, met", either_side("primitives.limits.toml", "pair_offset", "min")
                         + either_side("primitives.limits.toml", "pair_offset", "max"))
def test_offset_either_side_of_its_limits(tmp_path, offset_mv, met):
    figures = bench_figures(tmp_path, "pair", "ideal", ["offset_mv"], parameters={"offset_v": offset_mv / 1000})
    assert figures["offset_mv"] == pytest.approx(offset_mv, rel=1e-4)
    assert meets(figures["offset_mv"], "primitives.limits.toml", "pair_offset") == met
