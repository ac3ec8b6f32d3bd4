import importlib.util

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("miller_study", ROOT / "studies" / "miller" / "run.py")
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)


def test_figures_reads_print_and_meas_lines():
    text = "droop_v             =  6.65e-01 at=  1.2e-05\ndroop_v = 6.65e-01\nperiod_s = 1.7e-07\n"
    assert study.figures(text, ["droop_v", "period_s"]) == {"droop_v": 0.665, "period_s": 1.7e-07}


def test_figures_refuses_a_missing_figure():
    with pytest.raises(study.StudyError, match="not printed"):
        study.figures("droop_v = 6.65e-01\n", ["droop_v", "period_s"])


def test_figures_refuses_a_garbled_value():
    with pytest.raises(study.StudyError, match="not a number"):
        study.figures("droop_v = 6.6x5e-01\n", ["droop_v"])


def test_figures_refuses_two_different_values():
    with pytest.raises(study.StudyError, match="2 different values"):
        study.figures("droop_v = 0.665\ndroop_v = 0.666\n", ["droop_v"])


def test_edit_drops_the_named_line_only():
    schematic, deck = study.edit("XCb PB VIN cap\nXCc VOUT CZ cap\n", "deck", [study.WITHOUT_CB])
    assert schematic == "XCc VOUT CZ cap\n" and deck == "deck"


def test_edit_refuses_a_line_that_is_not_there():
    with pytest.raises(study.StudyError, match="no line starts with"):
        study.edit("XCc VOUT CZ cap\n", "deck", [study.WITHOUT_CB])
    with pytest.raises(study.StudyError, match="is not in the deck"):
        study.edit("XCb PB VIN cap\n", "Vfast fast 0 1", [study.FAST_SET_WITH_VIN])


def test_every_case_names_a_deck_that_prints_figures():
    for deck_name, *_ in study.CASES.values():
        text = (ROOT / "studies" / "miller" / f"{deck_name}.sp").read_text()
        assert "\nprint " in text


def stand_in(monkeypatch, tmp_path, deck):
    (tmp_path / "divider.sp").write_text(deck)
    (tmp_path / "dut.spice").write_text(".subckt half a b\nR1 a b 1k\n.ends half\n")
    monkeypatch.setattr(study, "HERE", tmp_path)
    monkeypatch.setattr(study, "SCHEMATIC", tmp_path / "dut.spice")
    monkeypatch.setattr(study, "CASES", {"divider": ("divider", "tt", 27, 3.3, "typ", [])})


def test_run_reads_a_divider(monkeypatch, tmp_path):
    stand_in(monkeypatch, tmp_path, "divider\nV1 a 0 {vdd}\nX1 a b half\nR2 b 0 3k\n.control\nop\n"
                                    "let mid_v = v(b)\nprint mid_v\n.endc\n.end\n")
    assert study.run("divider", tmp_path / "out", 60)["mid_v"] == pytest.approx(3.3 * 0.75)


def test_run_fails_when_ngspice_prints_no_figure(monkeypatch, tmp_path):
    stand_in(monkeypatch, tmp_path, "divider\nV1 a 0 {vdd}\nX1 a b half\nR2 b 0 3k\n.control\nop\n"
                                    "print nothing_v\n.endc\n.end\n")
    with pytest.raises(study.StudyError):
        study.run("divider", tmp_path / "out", 60)


def test_run_fails_on_a_deck_without_a_print(monkeypatch, tmp_path):
    stand_in(monkeypatch, tmp_path, "divider\nV1 a 0 {vdd}\nX1 a b half\nR2 b 0 3k\n.control\nop\n.endc\n.end\n")
    with pytest.raises(study.StudyError, match="prints no figure"):
        study.run("divider", tmp_path / "out", 60)


def test_run_fails_without_the_kit_spiceinit(monkeypatch, tmp_path):
    stand_in(monkeypatch, tmp_path, "divider\nV1 a 0 {vdd}\n.control\nop\nlet a_v = v(a)\nprint a_v\n.endc\n.end\n")
    monkeypatch.setattr(study, "KIT", tmp_path / "nokit")
    with pytest.raises(study.StudyError, match="is missing"):
        study.run("divider", tmp_path / "out", 60)
