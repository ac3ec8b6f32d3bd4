import pytest

from conftest import ROOT, klayout

BUILT = ROOT / "build" / "gds" / "guard_ring_small.gds"


@pytest.fixture(scope="module")
def variants(tmp_path_factory):
    if not BUILT.exists():
        pytest.fail("build/gds/guard_ring_small.gds is missing: run make first")
    folder = tmp_path_factory.mktemp("rings")
    done = klayout(ROOT / "tests/klayout/ring_variants.py", gds=BUILT, out=folder)
    assert done.returncode == 0, done.stderr
    return folder


def check(path, ports="W,B"):
    return klayout(ROOT / "tests/klayout/ring_ports.py", gds=path, cell="guard_ring_small", ports=ports)


def test_intact_rings_pass(variants):
    done = check(variants / "intact.gds")
    assert done.returncode == 0, done.stdout
    assert "each on a closed Metal1 ring of their own" in done.stdout


@pytest.mark.parametrize("variant, message", [
    ("cut", "under W is not a closed ring"),
    ("short", "shorted on Metal1"),
    ("unlabelled", "port W has no Metal1 label"),
])
def test_broken_rings_fail(variants, variant, message):
    done = check(variants / f"{variant}.gds")
    assert done.returncode != 0
    assert message in done.stdout


def test_missing_file_fails(tmp_path):
    done = check(tmp_path / "none.gds")
    assert done.returncode != 0
    assert "can't be read" in done.stdout
