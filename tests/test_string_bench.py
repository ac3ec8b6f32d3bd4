import pytest

from benchrun import bench_figures, either_side, meets, run_bench
from conftest import ROOT

NETLIST = ROOT / "build" / "netlist" / "res_string_large.spice"


def errors(tmp_path, text=None):
    return run_bench(tmp_path, "string", "res_string_large", netlist_text=text)["ratio_error_pct"]


def longer(segment):
    # the segment between taps segment - 1 and segment drawn 10 percent longer
    lines = NETLIST.read_text().splitlines()
    index = next(number for number, line in enumerate(lines)
                 if line.split()[1:3] == [f"T{segment - 1}", f"T{segment}"])
    lines[index] = lines[index].replace("l=50u", "l=55u")
    return "\n".join(lines) + "\n"


def test_drawn_string_is_matched(tmp_path):
    found = errors(tmp_path)
    assert len(found) == 7
    assert max(abs(value) for value in found) < 0.01


@pytest.mark.parametrize("segment", [1, 8])
def test_one_longer_segment_reads_back(tmp_path, segment):
    # with one segment 1.1 times as long the string is 8.1 units, and tap k sits above k or k - 0.9 of them
    found = errors(tmp_path, longer(segment))
    below = [tap + 0.1 if segment == 1 else tap for tap in range(1, 8)]
    expected = [(units / 8.1 / (tap / 8) - 1) * 100 for tap, units in zip(range(1, 8), below)]
    assert found == pytest.approx(expected, abs=0.1)


@pytest.mark.parametrize("error_pct, met", either_side("primitives.limits.toml", "string_ratio", "min")
                         + either_side("primitives.limits.toml", "string_ratio", "max"))
def test_error_either_side_of_its_limits(tmp_path, error_pct, met):
    # the bottom segment sets tap 1 at the given error, and every tap above it errs less, with the same sign
    share = 1 + error_pct / 100
    first = 7 * share / (8 - share)
    expected = [((tap - 1 + first) / (7 + first) * 8 / tap - 1) * 100 for tap in range(1, 8)]
    found = bench_figures(tmp_path, "string", "ideal", [], parameters={"first": first})["ratio_error_pct"]
    assert found == pytest.approx(expected, rel=1e-3)
    assert max(found, key=abs) == pytest.approx(error_pct, rel=1e-3)
    assert all(meets(value, "primitives.limits.toml", "string_ratio") for value in found) == met
