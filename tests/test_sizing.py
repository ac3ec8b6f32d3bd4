import subprocess

from conftest import ROOT

LDO = ROOT / "cells" / "ldo.spice"


def sizing(*args):
    return subprocess.run(["python3", "scripts/sizing.py", *args], cwd=ROOT, capture_output=True, text=True, timeout=120)


def test_schematic_holds_the_printed_sizes():
    done = sizing("--check", str(LDO))
    assert done.returncode == 0, done.stderr
    assert "every printed size matches" in done.stdout


def test_changed_width_is_found(tmp_path):
    changed = tmp_path / "ldo.spice"
    changed.write_text(LDO.read_text().replace("XMpass VOUT GATE VIN VIN sg13_hv_pmos w=200u",
                                               "XMpass VOUT GATE VIN VIN sg13_hv_pmos w=210u"))
    done = sizing("--check", str(changed))
    assert done.returncode != 0
    assert "XMpass: w=210u in the netlist, 200u printed" in done.stderr


def test_missing_instance_is_found(tmp_path):
    changed = tmp_path / "ldo.spice"
    changed.write_text("\n".join(line for line in LDO.read_text().splitlines() if not line.startswith("XCc ")))
    done = sizing("--check", str(changed))
    assert done.returncode != 0
    assert "XCc is not in the netlist" in done.stderr


def test_missing_netlist_fails(tmp_path):
    done = sizing("--check", str(tmp_path / "none.spice"))
    assert done.returncode != 0 and "is missing" in done.stderr


def test_every_branch_is_printed_with_its_figure():
    lines = sizing().stdout.splitlines()
    sized = {line.split()[1] for line in lines if line.startswith("size ")}
    for name in ("XRb1", "XMp1", "XMnb", "XMt1", "XMm1", "XMf1", "XMa1", "XMl1", "XMc1", "XMpass", "XCc", "XRz",
                 "XRf1", "XCf1", "XCo1"):
        assert name in sized, name
    assert all("#" in line for line in lines if line.startswith("size "))
