import subprocess
import sys

import klayout.db as db
import pytest

from conftest import CASES, ROOT, kit_env, klayout
from legrid.tech import Tech

RUN = ROOT / "legrid" / "checks" / "run.py"


def make_cell(tmp_path, spec, rings):
    layout = klayout(ROOT / "layout" / "build.py", spec=spec, out=tmp_path / "gds")
    assert layout.returncode == 0, layout.stderr
    netlist = subprocess.run([sys.executable, "scripts/netlist.py", "--out", str(tmp_path / "netlist"), "--spec",
                              str(spec)], cwd=ROOT, env=kit_env(), capture_output=True, text=True, timeout=120)
    assert netlist.returncode == 0, netlist.stderr
    name = spec.stem
    checks = klayout(RUN, gds=tmp_path / "gds" / f"{name}.gds", cell=name, out=tmp_path / f"{name}.txt", rings=rings)
    return checks, (tmp_path / f"{name}.txt").read_text(), (tmp_path / "netlist" / f"{name}.spice").read_text()


def test_example_end_to_end(tmp_path, pylib):
    checks, report, netlist = make_cell(tmp_path, CASES / "mirror_example.json", CASES / "mirror_example.rings.toml")
    assert checks.returncode == 0, report
    assert report.endswith("checks: PASS\n")
    assert "substrate rings: 1 found, 1 required by the ring table" in report
    assert ".subckt mirror_example IN OUT S B" in netlist


def test_example_needs_its_own_ring_table(tmp_path, pylib):
    checks, report, _ = make_cell(tmp_path, CASES / "mirror_example.json", CASES / "guard_rings.toml")
    assert checks.returncode != 0
    assert "has no entry for mirror_example" in checks.stderr


def test_capacitor_example_end_to_end(tmp_path, pylib):
    checks, report, netlist = make_cell(tmp_path, CASES / "cap_example.json", CASES / "cap_example.rings.toml")
    assert checks.returncode == 0, report
    assert report.endswith("checks: PASS\n")
    lines = [line for line in netlist.splitlines() if line and not line.startswith("*")]
    assert lines[0] == ".subckt cap_example A B BOT"
    plates = [line.split()[1] for line in lines[1:-1]]
    assert plates.count("A") == plates.count("B") == 6 and len(plates) == 35
    assert all(line.endswith("cap_cmim w=6u l=6u") for line in lines[1:-1])

    # one labelled TopMetal2 line per group
    layout = db.Layout()
    layout.read(str(tmp_path / "gds" / "cap_example.gds"))
    top = layout.cell("cap_example")
    labels = {shape.text.string for shape in top.each_shape(layout.layer(*Tech().layer("TopMetal2", "text"))) if shape.is_text()}
    assert labels == {"A", "B"}


@pytest.mark.parametrize("case, substrate, well, length", [
    ("pair_odd_fingers", 1, 0, 455), ("pmos_odd_fingers", 1, 1, 1005)])
def test_odd_fingers_end_to_end(tmp_path, pylib, case, substrate, well, length):
    rings = tmp_path / "rings.toml"
    rings.write_text(f"[{case}]\nsubstrate = {substrate}\nwell = {well}\n")
    checks, report, netlist = make_cell(tmp_path, CASES / f"{case}.json", rings)
    assert checks.returncode == 0, report
    assert f" l={length / 1000:g}u " in netlist

    # every instance sits on the 10 nm grid and every gate is as long as the netlist says
    layout = db.Layout()
    layout.read(str(tmp_path / "gds" / f"{case}.gds"))
    top = layout.cell(case)
    origins = {(inst.trans.disp.x, inst.trans.disp.y) for inst in top.each_inst()}
    assert origins and all(x % 10 == 0 and y % 10 == 0 for x, y in origins)
    gates = db.Region(top.begin_shapes_rec(layout.layer(5, 0))) & db.Region(top.begin_shapes_rec(layout.layer(1, 0)))
    widths = {polygon.bbox().width() for polygon in gates.each()}
    assert widths == {length}
