import pytest

from conftest import ROOT, json_lines, klayout
from legrid.primitives.cap_array import CapArray
from legrid.primitives.mos_array import MosArray
from legrid.tech import LegridError


@pytest.fixture(scope="module")
def cases(pylib):
    return {case["case"]: case for case in json_lines(klayout(ROOT / "tests/klayout/ldo_blocks.py"))}


def test_every_block_is_placed_and_every_port_labelled_on_metal4(cases):
    whole = cases["whole"]
    # 33 transistor arrays and 19 passive arrays
    assert whole["blocks"] == 52
    assert sorted(whole["labels"]) == sorted(["VIN", "VSS", "VOUT", "FB", "VREF", "EN", "FAST_SET"])
    assert {tuple(layer) for layer in whole["labels"].values()} == {(50, 25)}


def test_straps_take_one_row_only(cases):
    assert "one row of units" in cases["strapped_rows"]["refused"]


def test_a_net_of_one_block_is_refused(cases):
    assert cases["lonely_net"]["refused"] == "net NOWHERE reaches the channel from one block only"


def test_a_port_without_a_pin_is_refused(cases):
    assert cases["missing_pin"]["refused"] == "ldo_startup_enable: the generator drew no pin for X"


def test_plain_cap_array_lists_every_unit():
    array = CapArray("plain", unit=29000, rows=("A", "A"), columns=3, ports=("A", "BOT"), dummies=False)
    devices = array.devices()
    assert len(devices) == 6
    assert {nodes for _, nodes, _, _ in devices} == {("A", "BOT")}


@pytest.mark.parametrize("rows, ports", [(("A", "x"), ("A", "BOT")), (("A", "B"), ("A", "B", "BOT"))])
def test_plain_cap_array_takes_one_group_and_no_dummy_row(rows, ports):
    with pytest.raises(LegridError, match="exactly one group and no dummy row"):
        CapArray("plain", unit=29000, rows=rows, columns=2, ports=ports, dummies=False)


def test_unknown_wiring_is_refused():
    with pytest.raises(LegridError, match="wiring 'wide' is not one of tracks, straps"):
        MosArray("wide", "pmosHV", w=30000, l=450, ng=3, rows=("xPx",), units={"P": ("D", "G")},
                 ports=("D", "G", "S", "B"), wiring="wide")


def test_fault_patches_follow_the_generator_and_apply(tmp_path):
    import subprocess
    import sys
    done = subprocess.run([sys.executable, str(ROOT / "scripts/fault_patches.py"), "--out", str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    written = sorted(tmp_path.glob("*.patch"))
    assert len(written) == 8
    for patch in written:
        assert patch.read_text() == (ROOT / "tests/faults" / patch.name).read_text(), patch.name
        check = subprocess.run(["git", "apply", "--check", str(patch)], cwd=ROOT, capture_output=True, text=True)
        assert check.returncode == 0, f"{patch.name}: {check.stderr}"
