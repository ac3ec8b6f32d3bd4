import pytest

from conftest import ROOT, klayout

BUILT = ROOT / "build" / "gds"


@pytest.fixture(scope="module")
def variants(tmp_path_factory):
    if not (BUILT / "guard_ring_small.gds").exists():
        pytest.fail("build/gds/guard_ring_small.gds is missing: run make first")
    folder = tmp_path_factory.mktemp("rings")
    done = klayout(ROOT / "tests/klayout/ring_variants.py", gds=BUILT / "guard_ring_small.gds", out=folder)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder


def check(path, cell="guard_ring_small", well="W", substrate="B"):
    return klayout(ROOT / "tests/klayout/ring_ports.py", gds=path, cell=cell, well=well, substrate=substrate)


@pytest.mark.parametrize("cell", ["guard_ring_small", "guard_ring_large"])
def test_built_ring_cells_pass(cell):
    if not (BUILT / f"{cell}.gds").exists():
        pytest.fail(f"build/gds/{cell}.gds is missing: run make first")
    done = check(BUILT / f"{cell}.gds", cell)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "W on a closed ntap ring in NWell, inside B on a closed ptap ring" in done.stdout


def test_intact_rings_pass(variants):
    done = check(variants / "intact.gds")
    assert done.returncode == 0, done.stdout + done.stderr


@pytest.mark.parametrize("variant, message", [
    ("cut", "under W is not a closed ring"),
    ("short", "ports B and W are shorted on Metal1"),
    ("unlabelled", "port W has no Metal1 label"),
    ("swapped", "the well port W is not on an ntap ring in NWell: its Activ has pSD and its Activ is not all in NWell"),
    ("swapped", "the substrate port B is not on a ptap ring outside NWell: its Activ is not all pSD and its Activ "
                "touches NWell"),
    ("no_psd", "the substrate port B is not on a ptap ring outside NWell: its Activ is not all pSD"),
    ("no_nwell", "the well port W is not on an ntap ring in NWell: its Activ is not all in NWell"),
    ("apart", "the well ring of W is not inside the substrate ring of B"),
    ("empty", "port W has no Metal1 label"),
    ("empty", "port B has no Metal1 label"),
    ("garbled", "can't be read"),
])
def test_broken_rings_fail(variants, variant, message):
    done = check(variants / f"{variant}.gds")
    assert done.returncode != 0
    assert message in done.stdout


def test_roles_given_the_other_way_round_fail():
    done = check(BUILT / "guard_ring_small.gds", well="B", substrate="W")
    assert done.returncode != 0
    assert "the well port B is not on an ntap ring in NWell" in done.stdout


def test_foreign_cell_fails():
    if not (BUILT / "cap_array_small.gds").exists():
        pytest.fail("build/gds/cap_array_small.gds is missing: run make first")
    done = check(BUILT / "cap_array_small.gds", "cap_array_small")
    assert done.returncode != 0
    assert "port W has no Metal1 label" in done.stdout


def test_missing_cell_fails():
    done = check(BUILT / "guard_ring_small.gds", "nocell")
    assert done.returncode != 0
    assert "has no cell nocell" in done.stdout


def test_missing_file_fails(tmp_path):
    done = check(tmp_path / "none.gds")
    assert done.returncode != 0
    assert "can't be read" in done.stdout
