import os
import re
import subprocess
import xml.etree.ElementTree as ElementTree
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from conftest import ROOT, kit_env, klayout
from legrid import primitives

RUN = ROOT / "legrid" / "checks" / "run.py"
CASES = ROOT / "scripts" / "check_cases.py"
CELLS = tuple(primitives.CELLS)
DRC = Path(kit_env()["KLAYOUT_PATH"]) / "tech" / "drc"
WORKERS = 2
KIT_CASES = [("lu_past", "latchup", "LU.b", True), ("lu_inside", "latchup", "LU.b", False),
             ("m1_past", "metal1", "M1.e", True), ("m1_inside", "metal1", "M1.e", False),
             ("m1_width_300", "metal1", "M1.e", False),
             ("m1_wide_past", "metal1", "M1.f", True), ("m1_wide_inside", "metal1", "M1.f", False),
             ("m2_past", "metaln", "M2.e", True), ("m2_inside", "metaln", "M2.e", False),
             ("m2_width_390", "metaln", "M2.e", False),
             ("m2_both_wide_past", "metaln", "M2.e", True), ("m2_both_wide_inside", "metaln", "M2.e", False),
             ("m2_notch_past", "metaln", "M2.e", True), ("m2_notch_inside", "metaln", "M2.e", False),
             ("m2_wide_past", "metaln", "M2.f", True), ("m2_wide_inside", "metaln", "M2.f", False),
             ("m3_past", "metaln", "M3.e", True), ("m3_inside", "metaln", "M3.e", False),
             ("m3_wide_past", "metaln", "M3.f", True), ("m3_wide_inside", "metaln", "M3.f", False),
             ("m4_past", "metaln", "M4.e", True), ("m4_inside", "metaln", "M4.e", False),
             ("m4_wide_past", "metaln", "M4.f", True), ("m4_wide_inside", "metaln", "M4.f", False),
             ("m5_past", "metaln", "M5.e", True), ("m5_inside", "metaln", "M5.e", False),
             ("m5_wide_past", "metaln", "M5.f", True), ("m5_wide_inside", "metaln", "M5.f", False),
             ("tm2_past", "topmetal2", "TM2.bR", True), ("tm2_inside", "topmetal2", "TM2.bR", False)]
RING_CELLS = {"ring_closed": (1, 0), "ring_gap": (1, 0), "ring_metal_cut": (1, 0), "ring_device_outside": (1, 0),
              "ring_no_contact": (1, 0), "ring_contact_uncovered": (1, 0), "ring_contact_flush": (1, 0),
              "ring_outside_order_near_first": (1, 0), "ring_outside_order_far_first": (1, 0),
              "ring_well": (0, 1), "ring_well_gap": (0, 1), "ring_well_device_outside": (0, 1)}
SECTIONS = ("guard ring", "LU.b", "wide-metal spacing")


@pytest.fixture(scope="session")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("check_cases")
    done = klayout(CASES, out=folder)
    assert done.returncode == 0, done.stderr
    names = [path.stem for path in folder.glob("*.gds")]
    counts = {name: RING_CELLS.get(name, (0, 0)) for name in names}
    table = "".join(f"[{name}]\nsubstrate = {substrate}\nwell = {well}\n" for name, (substrate, well) in counts.items())
    (folder / "rings.toml").write_text(table)
    return folder


@pytest.fixture(scope="session")
def reports(cases):
    # every case is checked once, in WORKERS batch runs, because each KLayout start costs about two seconds. The
    # exit status of a case is read from its verdict line; test_exit_status_follows_the_verdict checks that the two
    # agree in a run of one cell.
    names = sorted(path.stem for path in cases.glob("*.gds"))
    parts = [names[index::WORKERS] for index in range(WORKERS)]
    with ThreadPoolExecutor(WORKERS) as pool:
        runs = list(pool.map(lambda part: batch(cases, part, cases / "reports"), parts))
    found = {}
    for part, done in zip(parts, runs):
        for name in part:
            report = (cases / "reports" / f"{name}.txt").read_text()
            status = 0 if report.endswith("checks: PASS\n") else 1
            found[name] = (subprocess.CompletedProcess(done.args, status, done.stdout, done.stderr), report)
    return found


def batch(folder, names, reports):
    listing = folder / "batches" / f"{names[0]}.txt"
    listing.parent.mkdir(exist_ok=True)
    listing.write_text("".join(f"{folder / (name + '.gds')} {name} {reports / (name + '.txt')}\n"
                               for name in names))
    return klayout(RUN, batch=listing, rings=folder / "rings.toml")


@pytest.fixture(scope="session")
def kit_reports(cases):
    with ThreadPoolExecutor(WORKERS) as pool:
        return dict(zip(KIT_CASES, pool.map(lambda case: kit_flags(cases, *case[:3]), KIT_CASES)))


def check(folder, cell, rings=None, gds=None, out=None):
    out = out or folder / "reports" / f"{cell}.txt"
    done = klayout(RUN, gds=gds or folder / f"{cell}.gds", cell=cell, out=out, rings=rings or folder / "rings.toml")
    report = out.read_text() if out.exists() else ""
    return done, report


def section(report, name):
    match = re.search(rf"^{re.escape(name)}: (\S+)[^\n]*\n((?:  .*\n)*)", report, re.M)
    assert match, f"no {name} section in:\n{report}"
    return match[1], match[2]


def figure(lines, label):
    match = re.search(rf"{label} ([0-9.]+) um", lines)
    assert match, f"no '{label}' figure in:\n{lines}"
    return float(match[1])


# LU.b

@pytest.mark.parametrize("cell, distance, verdict", [
    ("lu_past", 20.1, "FAIL"), ("lu_inside", 19.9, "PASS"),
    ("lu_diagonal_past", 20.1, "FAIL"), ("lu_diagonal_edge", 20.0, "PASS")])
def test_latchup_distance(reports, cell, distance, verdict):
    done, report = reports[cell]
    found, lines = section(report, "LU.b")
    assert found == verdict
    assert figure(lines, "substrate tie") == pytest.approx(distance, abs=0.002)
    assert (done.returncode != 0) == (verdict == "FAIL")


@pytest.mark.parametrize("cell", ["lu_order_near_first", "lu_order_far_first"])
def test_latchup_worst_in_either_order(reports, cell):
    done, report = reports[cell]
    found, lines = section(report, "LU.b")
    assert done.returncode == 0 and found == "PASS"
    assert figure(lines, "substrate tie") == pytest.approx(18.0, abs=0.002)
    assert "at (18.999, 3.250) um" in lines


def test_latchup_without_tie(reports):
    done, report = reports["lu_no_tie"]
    assert done.returncode != 0
    assert section(report, "LU.b") == ("FAIL", "  no substrate tie for the N+ active at (0.500, 0.500) um\n")


# wide-metal spacing

@pytest.mark.parametrize("cell, rule, space, verdict", [
    ("m2_past", "M2.e", 0.235, "FAIL"), ("m2_inside", "M2.e", 0.245, "PASS"),
    ("m2_both_wide_past", "M2.e", 0.235, "FAIL"), ("m2_both_wide_inside", "M2.e", 0.245, "PASS"),
    ("m1_past", "M1.e", 0.215, "FAIL"), ("m1_inside", "M1.e", 0.225, "PASS"),
    ("m2_notch_past", "M2.e", 0.235, "FAIL"), ("m2_notch_inside", "M2.e", 0.245, "PASS"),
    ("m1_wide_past", "M1.f", 0.59, "FAIL"), ("m1_wide_inside", "M1.f", 0.61, "PASS"),
    ("m2_wide_past", "M2.f", 0.59, "FAIL"), ("m2_wide_inside", "M2.f", 0.61, "PASS"),
    ("m3_past", "M3.e", 0.235, "FAIL"), ("m3_inside", "M3.e", 0.245, "PASS"),
    ("m3_wide_past", "M3.f", 0.59, "FAIL"), ("m3_wide_inside", "M3.f", 0.61, "PASS"),
    ("m4_past", "M4.e", 0.235, "FAIL"), ("m4_inside", "M4.e", 0.245, "PASS"),
    ("m4_wide_past", "M4.f", 0.59, "FAIL"), ("m4_wide_inside", "M4.f", 0.61, "PASS"),
    ("m5_past", "M5.e", 0.235, "FAIL"), ("m5_inside", "M5.e", 0.245, "PASS"),
    ("m5_wide_past", "M5.f", 0.59, "FAIL"), ("m5_wide_inside", "M5.f", 0.61, "PASS"),
    ("tm2_past", "TM2.bR", 4.9, "FAIL"), ("tm2_inside", "TM2.bR", 5.1, "PASS")])
def test_wide_space(reports, cell, rule, space, verdict):
    done, report = reports[cell]
    found, lines = section(report, "wide-metal spacing")
    assert found == verdict
    assert figure(lines, f"{re.escape(rule)}: smallest space") == pytest.approx(space, abs=0.0005)
    assert (done.returncode != 0) == (verdict == "FAIL")


# the same pair of lines with the wider one at the rule's width and 10 nm over it, at a space under the rule
@pytest.mark.parametrize("cell, rule, message, verdict", [
    ("m1_width_300", "M1.e", "no Metal1 over 0.300 um wide", "PASS"),
    ("m1_past", "M1.e", "smallest space 0.215 um", "FAIL"),
    ("m2_width_390", "M2.e", "no Metal2 over 0.390 um wide", "PASS"),
    ("m2_past", "M2.e", "smallest space 0.235 um", "FAIL")])
def test_wide_space_width_threshold(reports, cell, rule, message, verdict):
    done, report = reports[cell]
    found, lines = section(report, "wide-metal spacing")
    assert found == verdict and f"{rule}: {message}" in lines
    assert (done.returncode != 0) == (verdict == "FAIL")


def test_wide_space_needs_a_long_run(reports):
    done, report = reports["m2_short_run"]
    found, lines = section(report, "wide-metal spacing")
    assert done.returncode == 0 and found == "PASS"
    assert "M2.e: no space under 0.960 um beside wide Metal2" in lines


@pytest.mark.parametrize("cell", ["m2_order_left_first", "m2_order_right_first"])
def test_wide_space_least_in_either_order(reports, cell):
    done, report = reports[cell]
    found, lines = section(report, "wide-metal spacing")
    assert done.returncode == 0 and found == "PASS"
    assert figure(lines, r"M2\.e: smallest space") == pytest.approx(0.26, abs=0.0005)
    assert re.search(r"M2\.e: .* at \(0\.530, 1\.000\) um", lines)


# guard ring

@pytest.mark.parametrize("cell, verdict, message", [
    ("ring_closed", "PASS", "NMOS gates outside a closed, connected substrate ring: 0 of 1"),
    ("ring_gap", "FAIL", "substrate rings: 0 found, 1 required by the ring table"),
    ("ring_metal_cut", "FAIL", "has its contacts on 2 separate Metal1 shapes"),
    ("ring_device_outside", "FAIL", "substrate ring: 1 of 2, first at (30.000, 10.000) um"),
    ("ring_no_contact", "FAIL", "substrate ring at (10.000, 10.000) um has no contact"),
    ("ring_contact_uncovered", "FAIL", "substrate ring at (10.000, 10.000) um has contacts that Metal1 does not cover"),
    ("ring_contact_flush", "PASS", "NMOS gates outside a closed, connected substrate ring: 0 of 1"),
    ("ring_well", "PASS", "PMOS gates outside a closed, connected well ring: 0 of 1"),
    ("ring_well_gap", "FAIL", "well rings: 0 found, 1 required by the ring table"),
    ("ring_well_device_outside", "FAIL", "well ring: 1 of 2, first at (30.000, 10.000) um")])
def test_guard_ring(reports, cell, verdict, message):
    done, report = reports[cell]
    found, lines = section(report, "guard ring")
    assert found == verdict and message in lines
    assert (done.returncode != 0) == (verdict == "FAIL")


def test_guard_ring_gap_leaves_the_device_outside(reports):
    for cell, bulk, kind in (("ring_gap", "NMOS", "substrate"), ("ring_well_gap", "PMOS", "well")):
        lines = section(reports[cell][1], "guard ring")[1]
        assert f"{bulk} gates outside a closed, connected {kind} ring: 1 of 1, first at (10.000, 10.000) um" in lines


@pytest.mark.parametrize("cell", ["ring_outside_order_near_first", "ring_outside_order_far_first"])
def test_guard_ring_first_outside_in_either_order(reports, cell):
    done, report = reports[cell]
    found, lines = section(report, "guard ring")
    assert done.returncode != 0 and found == "FAIL"
    assert "substrate ring: 2 of 3, first at (30.000, 10.000) um" in lines


@pytest.mark.parametrize("text, message", [
    (None, "does not exist"),
    ("", "is empty"),
    ("[ring_closed\nsubstrate = = 1\n", "is not valid TOML"),
    ("[mirror_small]\nsubstrate = 1\nwell = 0\n", "has no entry for ring_closed"),
    ("[ring_closed]\nsubstrate = -1\nwell = 0\n", "not a non-negative integer"),
    ("[ring_closed]\nsubstrate = \"one\"\nwell = 0\n", "not a non-negative integer"),
    ("[ring_closed]\nsubstrate = 1\n", "exactly the counts substrate, well")])
def test_ring_table_faults(cases, tmp_path, text, message):
    table = tmp_path / "rings.toml"
    if text is not None:
        table.write_text(text)
    done, report = check(cases, "ring_closed", rings=table, out=tmp_path / "report.txt")
    assert done.returncode != 0
    assert "checks: guard ring can't run" in done.stderr and message in done.stderr
    assert section(report, "guard ring")[0] == "CAN'T"


def test_ring_count_differs_from_table(cases, tmp_path):
    table = tmp_path / "rings.toml"
    table.write_text("[ring_closed]\nsubstrate = 2\nwell = 0\n")
    done, report = check(cases, "ring_closed", rings=table, out=tmp_path / "report.txt")
    assert done.returncode != 0
    assert "substrate rings: 1 found, 2 required by the ring table" in section(report, "guard ring")[1]


# cells that no check can judge, under the names of built cells so that the committed ring table applies

@pytest.mark.parametrize("folder, cell, message", [
    ("empty", "cap_array_small", "the cell cap_array_small holds no shapes"),
    ("empty", "guard_ring_small", "the cell guard_ring_small holds no shapes"),
    ("labels", "cap_array_small", "the cell cap_array_small holds no shapes"),
    ("foreign", "cap_array_small", "the cell cap_array_small holds no shapes on a layer of the kit (only on 999/0)"),
    ("foreign", "guard_ring_small", "the cell guard_ring_small holds no shapes on a layer of the kit (only on 999/0)")])
def test_cell_that_no_check_can_judge(cases, tmp_path, folder, cell, message):
    done, report = check(cases, cell, rings=ROOT / "tests" / "cases" / "guard_rings.toml",
                         gds=cases / folder / f"{cell}.gds", out=tmp_path / "report.txt")
    assert done.returncode != 0
    assert report.endswith(f"checks: FAIL {', '.join(SECTIONS)}\n")
    for name in SECTIONS:
        assert section(report, name) == ("FAIL", f"  {message}\n")


@pytest.mark.parametrize("folder, missing", [
    ("no_ties", "Activ, pSD, Cont, Metal1, NWell"),
    ("no_well", "NWell")])
def test_cell_without_ring_layers(cases, tmp_path, folder, missing):
    done, report = check(cases, "guard_ring_small", rings=ROOT / "tests" / "cases" / "guard_rings.toml",
                         gds=cases / folder / "guard_ring_small.gds", out=tmp_path / "report.txt")
    assert done.returncode != 0
    assert section(report, "guard ring") == (
        "FAIL", f"  the ring table requires rings (1 substrate, 1 well) in guard_ring_small, "
        f"but the cell has no {missing} shapes\n")


# inputs

def test_missing_gds(cases, tmp_path):
    done, report = check(cases, "lu_past", gds=tmp_path / "none.gds", out=tmp_path / "report.txt")
    assert done.returncode != 0 and "does not exist" in done.stderr and report == ""


def test_garbled_gds(cases, tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a stream file\n")
    done, report = check(cases, "lu_past", gds=garbled, out=tmp_path / "report.txt")
    assert done.returncode != 0 and "can't be read" in done.stderr and report == ""


def test_missing_cell(cases, tmp_path):
    done, report = check(cases, "lu_past", gds=cases / "lu_inside.gds", out=tmp_path / "report.txt")
    assert done.returncode != 0 and "has no cell lu_past" in done.stderr and report == ""


@pytest.mark.parametrize("cell, status", [("lu_inside", 0), ("lu_past", 1)])
def test_exit_status_follows_the_verdict(cases, tmp_path, cell, status):
    done, report = check(cases, cell, out=tmp_path / "report.txt")
    assert done.returncode == status
    assert report.endswith("checks: PASS\n" if status == 0 else "checks: FAIL LU.b\n")


@pytest.mark.parametrize("names", [["lu_inside", "lu_past"], ["lu_past", "lu_inside"]])
def test_batch_status_is_the_worst(cases, tmp_path, names):
    done = batch(cases, names, tmp_path)
    assert done.returncode == 1
    assert (tmp_path / "lu_inside.txt").read_text().endswith("checks: PASS\n")
    assert (tmp_path / "lu_past.txt").read_text().endswith("checks: FAIL LU.b\n")


def test_batch_reads_on_past_a_missing_gds(cases, tmp_path):
    listing = tmp_path / "batch.txt"
    listing.write_text(f"{tmp_path / 'none.gds'} lu_past {tmp_path / 'none.txt'}\n"
                       f"{cases / 'lu_inside.gds'} lu_inside {tmp_path / 'lu_inside.txt'}\n")
    done = klayout(RUN, batch=listing, rings=cases / "rings.toml")
    assert done.returncode == 2 and "does not exist" in done.stderr
    assert not (tmp_path / "none.txt").exists()
    assert (tmp_path / "lu_inside.txt").read_text().endswith("checks: PASS\n")


@pytest.mark.parametrize("text, message", [
    ("", "names no cell"),
    ("lu_past.gds lu_past\n", "expected GDS CELL REPORT"),
    (None, "No such file"),
])
def test_bad_batch_file_fails(cases, tmp_path, text, message):
    listing = tmp_path / "batch.txt"
    if text is not None:
        listing.write_text(text)
    done = klayout(RUN, batch=listing, rings=cases / "rings.toml")
    assert done.returncode != 0 and message in done.stderr


def test_missing_option(cases):
    done = klayout(RUN, gds=cases / "lu_past.gds", cell="lu_past")
    assert done.returncode != 0 and "-rd out=... is required" in done.stderr


def test_unknown_kit(cases):
    done = klayout(RUN, env=kit_env(LEGRID_KIT="nokit"), gds=cases / "lu_past.gds", cell="lu_past",
                   out=cases / "reports" / "nokit.txt", rings=cases / "rings.toml")
    assert done.returncode != 0 and "unknown kit 'nokit'" in done.stderr


def test_built_cells():
    def run(cell):
        gds = ROOT / "build" / "gds" / f"{cell}.gds"
        assert gds.is_file(), f"{gds} is missing: run make first"
        return klayout(RUN, gds=gds, cell=cell, out=ROOT / "build" / "checks" / f"{cell}.txt")

    with ThreadPoolExecutor(WORKERS) as pool:
        for done in pool.map(run, CELLS):
            assert done.returncode == 0, done.stdout + done.stderr


# the kit's own deck on the same cases

def kit_flags(folder, cell, table, rule):
    run_dir = folder / "kit" / cell
    python = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
    command = [python, str(DRC / "run_drc.py"), f"--path={folder / (cell + '.gds')}",
               f"--topcell={cell}", f"--run_dir={run_dir}", f"--table={table}", "--run_mode=flat",
               "--density_thr=1", "--no_beol" if table == "latchup" else "--no_feol"]
    done = subprocess.run(command, env=kit_env(), capture_output=True, text=True, timeout=120)
    databases = list(run_dir.glob("*.lyrdb"))
    assert len(databases) == 1, f"the kit's DRC wrote no report ({done.returncode}):\n{done.stdout}\n{done.stderr}"
    categories = [item.findtext("category").strip("'") for item in ElementTree.parse(databases[0]).iter("item")]
    return rule in categories


KIT_MISSES = {"m2_both_wide_past": "legrid:miss:wide_space_kit_deck: the kit's deck finds no Mn.e pair between two "
                                   "wide lines"}


@pytest.mark.parametrize("case", [
    pytest.param(case, marks=pytest.mark.xfail(strict=True, reason=KIT_MISSES[case[0]])) if case[0] in KIT_MISSES
    else case for case in KIT_CASES], ids=[case[0] for case in KIT_CASES])
def test_against_kit_deck(reports, kit_reports, case):
    cell, table, rule, flagged = case
    name = "LU.b" if rule == "LU.b" else "wide-metal spacing"
    assert (section(reports[cell][1], name)[0] == "FAIL") == flagged
    assert kit_reports[case] == flagged


# a missing deck raises FileNotFoundError, so only the search itself can give the expected AssertionError
@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="legrid:miss:guard_ring_kit_deck: the kit's DRC deck has no guard-ring rule")
def test_guard_ring_against_kit_deck():
    paths = sorted(DRC.rglob("*.drc"))
    if not any("latchup" in path.name for path in paths):
        raise FileNotFoundError(f"no DRC deck with the latch-up rules under {DRC}")
    decks = "\n".join(path.read_text() for path in paths)
    assert re.search(r"guard.?ring", decks, re.I), "the kit's DRC deck has no guard-ring rule to compare with"
