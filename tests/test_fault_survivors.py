import re
import subprocess

import pytest

from benchrun import run_bench
from conftest import ROOT

FAULTS = ROOT / "tests" / "faults"

# each binding row at the point where the fault run came closest to its limit
POINTS = {
    "tail_halved": [("noise", "vout_nv_100k", "max", 100, "ss", 125, 3.6, "wcs", "10u"),
                    ("loop", "pm_deg", "min", 45, "ff", 125, 2.7, "bcs", "10u"),
                    ("quiescent", "iq_ua", "max", 30, "ff", 125, 3.6, "bcs", None),
                    ("step", "deviation_mv", "max", 100, "ss", 125, 2.7, "wcs", None)],
    "cc_quarter": [("loop", "pm_deg", "min", 45, corner, temp, vdd, passives, "10u")
                   for corner, passives in (("tt", "typ"), ("ss", "wcs"), ("ff", "bcs")) for temp in (-40, 125)
                   for vdd in (2.7,)],
    "supply_and_impedance": [("zout", "peak_ohm", "max", 300, "ss", -40, 2.7, "wcs", "200u"),
                             ("psrr", "psrr_db_100k", "min", 30, "ss", -40, 2.7, "wcs", "10u")],
}


def patched(folder, patch):
    # a fault patch also edits the layout generator, so every file that it names is copied
    names = {"cells/ldo.spice"}
    if patch.is_file():
        names |= {line[6:].split("\t")[0].strip() for line in patch.read_text().splitlines() if line.startswith("+++ b/")}
    for name in names:
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        (folder / name).write_text((ROOT / name).read_text())
    done = subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=folder, capture_output=True,
                          text=True)
    if done.returncode != 0:
        raise RuntimeError(f"{patch.name} does not apply ({done.returncode}): {done.stdout}{done.stderr}")
    return (folder / "cells" / "ldo.spice").read_text()


def failures(folder, patch, points):
    text = patched(folder, patch)
    found = []
    for index, (bench, figure, side, limit, corner, temp, vdd, passives, load) in enumerate(points):
        run = folder / f"run{index}"
        run.mkdir()
        changes = []
        if load:
            default = re.search(r"^\.param iload=(\S+)", (ROOT / "benches" / f"{bench}.sp").read_text(), re.M)
            if not default:
                raise RuntimeError(f"the {bench} bench sets no iload")
            if load != default[1]:
                changes = [(default[0], f".param iload={load}")]
        value = run_bench(run, bench, "ldo", changes, netlist_text=text, corner=corner, temp=temp, vdd=vdd,
                          passives=passives)[figure]
        if (value > limit) if side == "max" else (value < limit):
            found.append(f"{bench}.{figure} = {value}")
    return found


def test_tail_halved_fails_the_load_step(tmp_path):
    found = failures(tmp_path, FAULTS / "tail_halved.patch", POINTS["tail_halved"])
    assert [line.split(" =")[0] for line in found] == ["step.deviation_mv"]


# the patch and the runs raise RuntimeError (BenchError among them), so only the comparison can give the expected
# AssertionError
@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="legrid:miss:cc_quarter_alone, C_R keeps the margin above 45 degrees")
def test_quartered_c_c_alone_fails_the_phase_margin(tmp_path):
    found = failures(tmp_path, ROOT / "studies" / "ldo_boost" / "cc_quarter.patch", POINTS["cc_quarter"])
    assert found


def test_quartered_cap_is_found(tmp_path):
    found = failures(tmp_path, FAULTS / "comp_cap_quarter.patch", POINTS["tail_halved"][:3])
    assert [line.split(" =")[0] for line in found] == ["loop.pm_deg"]


def test_opened_r_m_fails_the_output_impedance_only(tmp_path):
    found = failures(tmp_path, FAULTS / "rm_open.patch", POINTS["supply_and_impedance"])
    assert [line.split(" =")[0] for line in found] == ["zout.peak_ohm"]


def test_missing_c_x_fails_the_supply_rejection_only(tmp_path):
    found = failures(tmp_path, FAULTS / "cx_open.patch", POINTS["supply_and_impedance"])
    assert [line.split(" =")[0] for line in found] == ["psrr.psrr_db_100k"]


def test_missing_patch_fails(tmp_path):
    with pytest.raises(RuntimeError, match="nokit_fault.patch does not apply"):
        failures(tmp_path, FAULTS / "nokit_fault.patch", POINTS["tail_halved"])
