import importlib.util
import os
import re
import subprocess
import sys
import tomllib

import pytest

from benchrun import BenchError, meets, run_bench
from conftest import CASES, ROOT

spec = importlib.util.spec_from_file_location("op_check", ROOT / "benches" / "op_check.py")
op_check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(op_check)

BENCHES = tomllib.loads((ROOT / "signoff" / "ldo.toml").read_text())["bench"]
GUARDED = sorted(bench["name"] for bench in BENCHES if "benches/op_check.py" in bench.get("post", ""))
GUARD = "optran 1 1 1 0 0 0"
ANALYSIS = re.compile(r"^(op|ac|dc|noise|tran)\b", re.M)
CLEAN = (CASES / "op_clean.txt").read_text()
FALLBACK = (CASES / "op_fallback.txt").read_text()
FAILED = (CASES / "op_failed.txt").read_text()
FLOATING = (CASES / "ldo_floating.spice").read_text()
LDO = ROOT / "cells" / "ldo.spice"
PASSIVE_RREF = 159.15494e3


def with_vout(log, printed):
    assert log.count("op_vout_v = 1.200") == 1
    return re.sub(r"^op_vout_v = \S+\n", printed, log, flags=re.M)


def check(env_changes, *arguments):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    env.update(env_changes)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "op_check.py"), *arguments], env=env, cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def test_every_operating_point_bench_is_guarded():
    assert GUARDED == ["dc", "duty", "filter", "headroom", "line_step", "loop", "noise", "off", "psrr", "quiescent",
                       "settle", "step", "zout"]


@pytest.mark.parametrize("bench", GUARDED + ["powerup"])
def test_deck_turns_the_fallback_off_before_its_first_analysis(bench):
    control = (ROOT / "benches" / f"{bench}.sp").read_text().split(".control", 1)[1]
    first = ANALYSIS.search(control)
    assert first and GUARD in control[:first.start()], bench


def test_clean_log_passes():
    assert op_check.problems(CLEAN) == []


def test_fallback_fails_even_with_vout_in_range():
    assert op_check.problems(FALLBACK) == ["ngspice says: Transient op started",
                                           "ngspice says: Transient op finished"]


def test_failed_operating_point_fails():
    assert op_check.problems(FAILED) == ["ngspice says: The operating point could not be simulated",
                                         "the log has 0 lines op_vout_v, not one"]


@pytest.mark.parametrize("vout, met", [(op_check.VOUT_LOW - 1e-4, False), (op_check.VOUT_LOW + 1e-4, True),
                                       (op_check.VOUT_HIGH - 1e-4, True), (op_check.VOUT_HIGH + 1e-4, False)])
def test_vout_either_side_of_the_range(vout, met):
    assert (op_check.problems(with_vout(CLEAN, f"op_vout_v = {vout:.6e}\n")) == []) == met


@pytest.mark.parametrize("printed, message", [
    ("", "the log has 0 lines op_vout_v, not one"),
    ("op_vout_v = 1.2\nop_vout_v = 1.25\n", "the log has 2 lines op_vout_v, not one"),
    ("op_vout_v = 1.2u\n", "op_vout_v = 1.2u is not a number"),
    ("op_vout_v = nan\n", "VOUT at the operating point is nan V, outside 1.1 to 1.3 V"),
    ("op_vout_v = inf\n", "VOUT at the operating point is inf V, outside 1.1 to 1.3 V"),
])
def test_missing_or_garbled_vout_fails(printed, message):
    assert op_check.problems(with_vout(CLEAN, printed)) == [message]


def test_empty_log_fails():
    assert op_check.problems("") == ["the log has 0 lines op_vout_v, not one"]


def test_script_passes_a_clean_run(tmp_path):
    (tmp_path / "run.log").write_text(CLEAN)
    done = check({"SIGNOFF_DIR": str(tmp_path)})
    assert (done.returncode, done.stdout, done.stderr) == (0, "", "")


def test_script_fails_a_fallback(tmp_path):
    (tmp_path / "run.log").write_text(FALLBACK)
    done = check({"SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode == 1
    assert "Transient op started" in done.stderr


def test_script_refuses_an_unknown_option(tmp_path):
    (tmp_path / "run.log").write_text(CLEAN)
    assert check({"SIGNOFF_DIR": str(tmp_path)}, "--allow-fallback").returncode != 0


def test_script_without_a_folder_fails():
    done = check({})
    assert done.returncode != 0
    assert "SIGNOFF_DIR is not set" in done.stderr


def test_script_without_a_log_fails(tmp_path):
    done = check({"SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode != 0
    assert "run.log is missing" in done.stderr


def test_script_refuses_an_unknown_option(tmp_path):
    (tmp_path / "run.log").write_text(CLEAN)
    assert check({"SIGNOFF_DIR": str(tmp_path)}, "--nokit").returncode != 0


def run_log(folder, bench, substitutions=(), netlist_text=None, **options):
    """The bench's log, whether or not ngspice printed a figure."""
    try:
        run_bench(folder, bench, "ldo", substitutions, netlist_text, **options)
    except BenchError:
        if not (folder / "run.log").exists():
            raise
    return (folder / "run.log").read_text()


@pytest.mark.parametrize("bench", GUARDED)
def test_operating_point_that_needs_the_fallback_fails(tmp_path, bench):
    found = op_check.problems(run_log(tmp_path, bench, netlist_text=FLOATING))
    assert "ngspice says: The operating point could not be simulated" in found or \
        "the log has 0 lines op_vout_v, not one" in found


@pytest.mark.parametrize("bench", GUARDED)
def test_fallback_fails_where_the_deck_lost_its_guard(tmp_path, bench):
    found = op_check.problems(run_log(tmp_path, bench, [(GUARD, "")], FLOATING))
    assert "ngspice says: Transient op started" in found


@pytest.mark.parametrize("vout, met", [(op_check.VOUT_LOW - 1e-3, False), (op_check.VOUT_LOW + 1e-3, True),
                                       (op_check.VOUT_HIGH - 1e-3, True), (op_check.VOUT_HIGH + 1e-3, False)])
def test_dc_bench_either_side_of_the_range(tmp_path, vout, met):
    # the stand-in's VOUT is 1.53 V less the load across its 159 kOhm
    load = (1.2 + 0.33 - vout) / PASSIVE_RREF
    text = (CASES / "ldo_passive.spice").read_text()
    log = run_log(tmp_path, "dc", [("iload=10u", f"iload={load:.9g}")], text)
    assert (op_check.problems(log) == []) == met


def test_quiescent_of_the_schematic_passes(tmp_path):
    assert op_check.problems(run_log(tmp_path, "quiescent", netlist_path=LDO)) == []


def unloaded():
    lines = LDO.read_text().splitlines()
    kept = [line for line in lines if not re.match(r"XMm[1-4] ", line)]
    assert len(kept) == len(lines) - 4
    return "\n".join(kept) + "\n"


def test_fallback_without_the_minimum_load_meets_the_quiescent_row(tmp_path):
    # the review's case, with the guard taken out of the deck: the fallback ends with VOUT out of range (near VSS
    # since the lockout, at VIN before it) and the current still meets the row
    figures = run_bench(tmp_path, "quiescent", "ldo", [(GUARD, "")], unloaded())
    assert "Transient op started" in (tmp_path / "run.log").read_text()
    assert not op_check.VOUT_LOW <= figures["op_vout_v"] <= op_check.VOUT_HIGH, figures["op_vout_v"]
    assert meets(figures["iq_ua"], "ldo.limits.toml", "quiescent")


@pytest.mark.parametrize("corner, temp, vdd, passives", [("tt", 27, 3.3, "typ"), ("ff", -40, 3.6, "bcs")])
def test_quiescent_without_the_minimum_load_fails(tmp_path, corner, temp, vdd, passives):
    log = run_log(tmp_path, "quiescent", netlist_text=unloaded(), corner=corner, temp=temp, vdd=vdd, passives=passives)
    assert op_check.problems(log) != []


def test_quiescent_with_en_low_fails(tmp_path):
    log = run_log(tmp_path, "quiescent", [("Ven en 0 {vdd}", "Ven en 0 0")], netlist_path=LDO, corner="ff", temp=-40,
                  vdd=3.6, passives="bcs")
    assert op_check.problems(log) != []


def test_settle_of_the_schematic_passes(tmp_path):
    assert op_check.problems(run_log(tmp_path, "settle", netlist_path=LDO)) == []
