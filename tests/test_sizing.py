import re
import subprocess
import sys

import pytest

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


# hand figures of the lockout and the kick against studies/ldo_lockout_sizing/run.sh on the schematic of commit
# 6fc18c1 at tt, 27 C; the comparator's VGS is simulated at 0.14 uA
SIMULATED = {"rising": 2.096, "falling": 1.901, "divider": 0.256e-6, "vsg": 0.708, "rising_vgs": 0.947,
             "ztc_vgs": 1.124, "ztc_current": 0.314e-6}
SIMULATED_KICK = 0.902


def test_lockout_figures_follow_the_schematic():
    from scripts import sizing as script
    figures = script.lockout()
    for key, simulated in SIMULATED.items():
        assert figures[key] == pytest.approx(simulated, rel=0.1), key
    assert figures["rising"] > figures["falling"]
    assert figures["rising_current"] > figures["falling_current"]


def test_kick_is_the_share_of_c_k():
    reason = next(line for line in sizing().stdout.splitlines() if line.startswith("size XCk "))
    share, kick = re.search(r"by ([0-9.]+) of VIN \(([0-9.]+) V at 3.3 V", reason).groups()
    assert float(share) == pytest.approx(2.4 / (2.4 + 58 ** 2 * 1.5e-3), abs=0.005)
    assert SIMULATED_KICK < float(kick) < 1.25 * SIMULATED_KICK


def curve_pair(cold_first=True):
    cold = [(0.2, 1e-6), (0.4, 1e-4), (0.6, 1e-2), (0.8, 1e-1)]
    hot = [(0.2, 1e-5), (0.4, 1e-4 * 2), (0.6, 1e-2 / 2), (0.8, 1e-1 / 4)]
    return (cold, hot) if cold_first else (hot, cold)


def test_crossover_is_found_in_either_order():
    from scripts import sizing as script
    found = script.crossover(*curve_pair())
    assert found == pytest.approx(0.5)
    assert script.crossover(*curve_pair(cold_first=False)) == pytest.approx(found)


@pytest.mark.parametrize("hot, message", [
    ([(0.2, 2e-6), (0.4, 2e-4)], "do not cross"),
    ([(0.2, 2e-6), (0.5, 2e-4)], "same VGS points"),
])
def test_curves_that_do_not_cross_fail(hot, message):
    from scripts import sizing as script
    with pytest.raises(ValueError, match=message):
        script.crossover([(0.2, 1e-6), (0.4, 1e-4)], hot)


@pytest.mark.parametrize("past", [-0.01, 0.01])
def test_solution_just_inside_the_table_and_just_past_it(past):
    from scripts import sizing as script
    top = script.curve("nmos", 10, "tt", 27)[-1][0]
    excess = lambda vgs, density: vgs - (top + past)  # noqa: E731
    if past < 0:
        assert script.solve("nmos", 10, excess) == pytest.approx(top + past)
    else:
        with pytest.raises(ValueError, match="no solution within the table"):
            script.solve("nmos", 10, excess)


@pytest.mark.parametrize("damage", ["garbled", "missing"])
def test_lockout_from_a_damaged_table_fails(tmp_path, monkeypatch, damage):
    from scripts import sizing as script
    for path in script.gmid.FOLDER.glob("*.csv"):
        (tmp_path / path.name).write_text(path.read_text())
    damaged = tmp_path / "nmos_tt_125.csv"
    if damage == "garbled":
        damaged.write_text(damaged.read_text().replace("\n10,1.1,", "\n10,x,", 1))
    else:
        damaged.unlink()
    monkeypatch.setattr(script.gmid.load, "__defaults__", (tmp_path,))
    message = "is not 7 finite numbers" if damage == "garbled" else "is missing"
    with pytest.raises((ValueError, FileNotFoundError), match=message):
        script.lockout()
