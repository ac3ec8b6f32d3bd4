import subprocess
import sys

from conftest import ROOT

LDO = ROOT / "cells" / "ldo.spice"


def sizing(*args):
    return subprocess.run([sys.executable, "scripts/sizing.py", *args], cwd=ROOT, capture_output=True, text=True, timeout=120)


def instance(name):
    return next(line for line in LDO.read_text().splitlines() if line.split()[:1] == [name])


def changed_netlist(folder, old, new):
    text = LDO.read_text()
    assert old in text
    path = folder / "ldo.spice"
    path.write_text(text.replace(old, new))
    return path


def test_schematic_holds_the_printed_sizes():
    done = sizing("--check", str(LDO))
    assert done.returncode == 0, done.stderr
    assert "every printed size matches" in done.stdout


def test_changed_width_is_found(tmp_path):
    line = instance("XMpass3")
    done = sizing("--check", str(changed_netlist(tmp_path, line, line.replace(" w=30u ", " w=40u "))))
    assert done.returncode != 0
    assert "XMpass3: w=40u in the netlist, 30u printed" in done.stderr


def test_missing_instance_is_found(tmp_path):
    changed = tmp_path / "ldo.spice"
    changed.write_text("\n".join(line for line in LDO.read_text().splitlines() if not line.startswith("XCc1 ")))
    done = sizing("--check", str(changed))
    assert done.returncode != 0
    assert "XCc1 is not in the netlist" in done.stderr


def test_missing_netlist_fails(tmp_path):
    done = sizing("--check", str(tmp_path / "none.spice"))
    assert done.returncode != 0 and "is missing" in done.stderr


def test_every_branch_is_printed_with_its_figure():
    lines = sizing().stdout.splitlines()
    sized = {line.split()[1] for line in lines if line.startswith("size ")}
    instances = {line.split()[0] for line in LDO.read_text().splitlines() if line.startswith("X")}
    assert sized == instances
    assert all(line.split("#", 1)[1].strip() for line in lines if line.startswith("size "))


def test_fixed_switch_is_checked(tmp_path):
    line = instance("XMoff")
    assert " w=1u " in line
    done = sizing("--check", str(changed_netlist(tmp_path, line, line.replace(" w=1u ", " w=9u "))))
    assert done.returncode != 0
    assert "XMoff: w=9u in the netlist, 1u printed" in done.stderr


def test_extra_instance_is_found(tmp_path):
    extra = "XMextra GATE VSS VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1"
    done = sizing("--check", str(changed_netlist(tmp_path, ".ends ldo", f"{extra}\n.ends ldo")))
    assert done.returncode != 0
    assert "XMextra is in the netlist but sizing.py does not print it" in done.stderr


def test_extra_parameter_is_found(tmp_path):
    line = instance("XMl2")
    done = sizing("--check", str(changed_netlist(tmp_path, line, f"{line} m=2")))
    assert done.returncode != 0
    assert "XMl2: m=2 in the netlist, None printed" in done.stderr


def test_repeated_instance_fails(tmp_path):
    line = instance("XMvo")
    done = sizing("--check", str(changed_netlist(tmp_path, ".ends ldo", f"{line}\n.ends ldo")))
    assert done.returncode != 0
    assert "XMvo appears twice" in done.stderr
