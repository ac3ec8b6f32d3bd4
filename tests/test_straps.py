import os
import subprocess
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db
import pytest

from conftest import CASES, ROOT, kit_env, klayout
from legrid.tech import Tech

DRC = Path(kit_env()["KLAYOUT_PATH"]) / "tech" / "drc"
SPECS = ("straps_nmos", "straps_pmos")


def pins_past_metal(gds, cell, metal="Metal3"):
    """Area in dbu^2 of each pin of the metal that no drawn shape of it covers; fails on a cell without such pins."""
    tech = Tech()
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    if top is None:
        raise AssertionError(f"{gds} has no cell {cell}")
    drawn, pin = (layout.find_layer(*tech.layer(metal, purpose)) for purpose in ("drawing", "pin"))
    if pin is None or drawn is None:
        raise AssertionError(f"{cell} has no {metal} pins")
    pins = db.Region(top.begin_shapes_rec(pin))
    if pins.is_empty():
        raise AssertionError(f"{cell} has no {metal} pins")
    metal_region = db.Region(top.begin_shapes_rec(drawn))
    return [(piece.bbox(), piece.area()) for piece in (pins - metal_region).each()]


def kit_pin_rules(folder, gds, cell):
    run_dir = folder / "kit" / cell
    python = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
    env = kit_env(TMPDIR=str(folder / "tmp"))
    (folder / "tmp").mkdir(parents=True, exist_ok=True)
    command = [python, str(DRC / "run_drc.py"), f"--path={gds}", f"--topcell={cell}", f"--run_dir={run_dir}",
               "--table=pin", "--run_mode=flat", "--no_feol", "--density_thr=1"]
    done = subprocess.run(command, env=env, capture_output=True, text=True, timeout=120)
    databases = list(run_dir.glob("*.lyrdb"))
    assert len(databases) == 1, f"the kit's DRC wrote no report ({done.returncode}):\n{done.stdout}\n{done.stderr}"
    return [item.findtext("category").strip("'") for item in ElementTree.parse(databases[0]).iter("item")]


@pytest.fixture(scope="module")
def built(tmp_path_factory, pylib):
    folder = tmp_path_factory.mktemp("straps")
    for name in SPECS:
        done = klayout(ROOT / "layout" / "build.py", spec=CASES / f"{name}.json", out=folder / "gds",
                       env=kit_env(TMPDIR=str(folder)))
        assert done.returncode == 0, done.stderr
    return folder


def synthetic(folder, name, pin_bottom, with_pin=True):
    # a 4 um Metal3 column from y = 0 to 3 um, with its pin from pin_bottom to the top
    tech = Tech()
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    top.shapes(layout.layer(*tech.layer("Metal3"))).insert(db.Box(0, 0, 4000, 3000))
    if with_pin:
        top.shapes(layout.layer(*tech.layer("Metal3", "pin"))).insert(db.Box(0, pin_bottom, 4000, 3000))
    path = folder / f"{name}.gds"
    layout.write(str(path))
    return path


@pytest.mark.parametrize("name", SPECS)
def test_strap_pins_lie_on_their_columns(built, name):
    assert pins_past_metal(built / "gds" / f"{name}.gds", name) == []


@pytest.mark.parametrize("name", SPECS)
def test_kit_deck_finds_no_pin_fault_on_straps(built, name):
    assert "Pin.f_M3" not in kit_pin_rules(built, built / "gds" / f"{name}.gds", name)


def test_pin_just_past_its_column(tmp_path):
    inside = synthetic(tmp_path, "inside", 0)
    past = synthetic(tmp_path, "past", -5)
    assert pins_past_metal(inside, "inside") == []
    assert pins_past_metal(past, "past") == [(db.Box(0, -5, 4000, 0), 20000)]
    assert "Pin.f_M3" not in kit_pin_rules(tmp_path, inside, "inside")
    assert "Pin.f_M3" in kit_pin_rules(tmp_path, past, "past")


def test_cell_without_pins_fails(tmp_path):
    bare = synthetic(tmp_path, "bare", 0, with_pin=False)
    with pytest.raises(AssertionError, match="bare has no Metal3 pins"):
        pins_past_metal(bare, "bare")
    with pytest.raises(AssertionError, match="has no cell other"):
        pins_past_metal(bare, "other")


def test_primitive_switch_uses_straps():
    from legrid import primitives
    assert primitives.cell("power_switch").wiring == "straps"


def test_garbled_gds_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream")
    with pytest.raises(RuntimeError, match="Unexpected end-of-file"):
        pins_past_metal(garbled, "garbled")
