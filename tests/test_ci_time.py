import pytest

from conftest import CASES
from scripts.ci_time import main, makespan


def spec_folder(tmp_path, decks):
    for name, text in decks.items():
        folder = tmp_path / "spec" / "divider" / name
        folder.mkdir(parents=True)
        (folder / "run.sp").write_text(text)
    return tmp_path / "spec"


def test_times_every_run_and_sums_them(tmp_path, capsys):
    deck = (CASES / "ci_time_divider.sp").read_text()
    spec = spec_folder(tmp_path, {"tt_vdd_2.7": deck, "tt_vdd_3.6": deck})
    assert main([str(spec), "--scratch", str(tmp_path / "scratch"), "--detail", "divider"]) == 0
    printed = capsys.readouterr().out
    assert "* - tt_vdd_2.7\n" in printed and "* - tt_vdd_3.6\n" in printed
    assert "* - divider\n     - 2\n" in printed and "* - sum\n     - 2\n" in printed


def test_missing_folder_fails(tmp_path):
    assert main([str(tmp_path / "nothing"), "--scratch", str(tmp_path / "scratch")]) == 1


def test_failing_run_fails(tmp_path):
    garbled = (CASES / "ci_time_divider.sp").read_text().replace("R2 mid 0 1k", "R2 mid 0 one")
    spec = spec_folder(tmp_path, {"tt": garbled})
    assert main([str(spec), "--scratch", str(tmp_path / "scratch")]) == 1


def test_run_without_figure_fails(tmp_path):
    silent = (CASES / "ci_time_divider.sp").read_text().replace("print mid_v\n", "")
    spec = spec_folder(tmp_path, {"tt": silent})
    assert main([str(spec), "--scratch", str(tmp_path / "scratch")]) == 1


def test_unknown_detail_bench_fails(tmp_path):
    spec = spec_folder(tmp_path, {"tt": (CASES / "ci_time_divider.sp").read_text()})
    assert main([str(spec), "--scratch", str(tmp_path / "scratch"), "--detail", "settle"]) == 1


@pytest.mark.parametrize("times", [[3, 1, 1, 1], [1, 1, 1, 3]])
def test_makespan_puts_the_longest_run_first(times):
    assert makespan(times, 2) == 3


def test_makespan_of_one_core_is_the_sum():
    assert makespan([2.5, 1, 4], 1) == pytest.approx(7.5)
