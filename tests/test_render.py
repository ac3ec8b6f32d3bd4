import pytest

from conftest import ROOT, klayout

RENDER = ROOT / "layout" / "render.py"


@pytest.fixture(scope="module")
def cases(tmp_path_factory, pylib):
    folder = tmp_path_factory.mktemp("render_cases")
    done = klayout(ROOT / "tests" / "klayout" / "render_cases.py", out=folder)
    if done.returncode != 0:
        raise RuntimeError(f"render_cases failed ({done.returncode}):\n{done.stdout}\n{done.stderr}")
    return folder


def render(folder, gds, cell="top"):
    return klayout(RENDER, gds=gds, cell=cell, png=folder / "picture.png", width=200, height=100,
                   table=folder / "table.txt")


def breakdown(folder, gds):
    done = render(folder, gds)
    if done.returncode != 0:
        raise RuntimeError(f"render failed ({done.returncode}):\n{done.stdout}\n{done.stderr}")
    table = (folder / "table.txt").read_text()
    if not done.stdout.startswith(table):
        raise RuntimeError(f"the printed table differs from the written one:\n{done.stdout}")
    header, *lines = table.splitlines()
    if header.split() != ["block", "width", "um", "height", "um", "area", "um2", "MIM", "um2"]:
        raise RuntimeError(f"unexpected header {header!r}")
    rows = {}
    for line in lines:
        name, *values = line.split()
        rows[name] = [float(value) for value in values]
    return rows


def test_blocks_and_mim_areas(tmp_path, cases):
    # block_a is 20 by 10 um with two 5 um MIM squares overlapping by 2 by 2 um; block_b is 8 by 5 um turned by 90
    # degrees, with two 3 by 2 um plates in a child cell; the Metal2 strap stretches the whole cell to 40 by 15 um
    rows = breakdown(tmp_path, cases / "blocks.gds")
    assert rows == {"block_a": [20.0, 10.0, 200, 25 + 25 - 4], "block_b": [5.0, 8.0, 40, 2 * 6],
                    "blocks": [240, 58], "ldo": [40.0, 15.0, 600]}
    assert (tmp_path / "picture.png").stat().st_size > 0


def test_arrayed_block_counts_every_copy(tmp_path, cases):
    rows = breakdown(tmp_path, cases / "arrayed.gds")
    assert rows["block_a"][:3] == [70.0, 10.0, 700]
    assert rows["block_a"][3] == 3 * 46


def test_cell_without_blocks_fails(tmp_path, cases):
    done = render(tmp_path, cases / "no_blocks.gds")
    assert done.returncode != 0
    assert "places no block" in done.stderr
    assert not (tmp_path / "table.txt").exists()


@pytest.mark.parametrize("name, cell, message", [
    ("nokit_missing.gds", "top", "Unable to open file"),
    ("garbled.gds", "top", "Stream has unknown format"),
    ("blocks.gds", "nokit_cell", "has no cell nokit_cell"),
])
def test_missing_or_garbled_input_fails(tmp_path, cases, name, cell, message):
    done = render(tmp_path, cases / name, cell)
    assert done.returncode != 0
    assert message in done.stderr
    assert not (tmp_path / "table.txt").exists()
