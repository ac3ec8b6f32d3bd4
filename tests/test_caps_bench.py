import pytest

from benchrun import bench_figures, either_side, meets, run_bench
from conftest import ROOT

NETLIST = ROOT / "build" / "netlist" / "cap_array_large.spice"


def mim(side_um):
    # cap_cmim at the typical corner: 1.5 fF/um2 of area and 40 aF/m of edge
    side = side_um * 1e-6
    return 1.5e-3 * side * side + 40e-18 * 4 * side


def enlarged(group):
    # one unit of the group drawn 11u square instead of 10u
    lines = NETLIST.read_text().splitlines()
    index = next(number for number, line in enumerate(lines) if line.split()[1:3] == [group, "BOT"])
    lines[index] = lines[index].replace("w=10u l=10u", "w=11u l=11u")
    return "\n".join(lines) + "\n"


def error(tmp_path, text=None):
    return run_bench(tmp_path, "caps", "cap_array_large", netlist_text=text)["ratio_error_pct"]


def test_drawn_array_is_matched(tmp_path):
    assert abs(error(tmp_path)) < 0.05


@pytest.mark.parametrize("group", ["A", "B"])
def test_one_larger_unit_reads_back(tmp_path, group):
    # each group holds eight units
    larger, drawn = 7 * mim(10) + mim(11), 8 * mim(10)
    expected = (larger / drawn - 1) * 100 if group == "A" else (drawn / larger - 1) * 100
    assert error(tmp_path, enlarged(group)) == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("error_pct, met", either_side("primitives.limits.toml", "cap_ratio", "min")
                         + either_side("primitives.limits.toml", "cap_ratio", "max"))
def test_error_either_side_of_its_limits(tmp_path, error_pct, met):
    figures = bench_figures(tmp_path, "caps", "ideal", ["ratio_error_pct"],
                            parameters={"share": 1 + error_pct / 100})
    assert figures["ratio_error_pct"] == pytest.approx(error_pct, rel=1e-3)
    assert meets(figures["ratio_error_pct"], "primitives.limits.toml", "cap_ratio") == met
