import json
import os
import shutil
import subprocess
import tomllib

import pytest

from conftest import ROOT

STUDY = ROOT / "studies" / "crossings"

# answers of the stand-in signoff, one a corner: met, missed, crash, no_rows, no_values, exit_only
SIGNOFF = r'''#!/usr/bin/env python3
import json, os, sys
from pathlib import Path

arguments = sys.argv[1:]
corner = arguments[arguments.index("--corner") + 1]
temp = arguments[arguments.index("--at") + 1]
out = Path(arguments[arguments.index("--out") + 1])
with open(os.environ["STAND_IN_LOG"], "a") as log:
    log.write(json.dumps(arguments) + "\n")
answer = json.loads(os.environ["STAND_IN_ANSWERS"]).get(corner, "met")

if answer == "crash":
    print("Traceback (most recent call last):")
    sys.exit(1)
(out / "spec").mkdir(parents=True, exist_ok=True)
if answer != "no_values":
    (out / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nfigure_row,x,1,V,layout\n")
if answer == "missed":
    print(f"row figure_row, missed: 0.2 V (at least 0.27) at {corner} {temp}; 3 values from 0.2 to 0.5, 1 outside")
elif answer != "no_rows":
    print(f"row figure_row, met: 0.4 V (at least 0.27) at {corner} {temp}; 3 values from 0.4 to 0.5")
print("Not a sign-off. Extracted netlists; runs in " + str(out))
sys.exit(1 if answer in ("missed", "exit_only") else 0)
'''


@pytest.fixture
def project(tmp_path):
    (tmp_path / "studies" / "crossings").mkdir(parents=True)
    for name in ("run.sh", "corners.toml"):
        shutil.copy(STUDY / name, tmp_path / "studies" / "crossings" / name)
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "make").write_text("#!/bin/sh\nexit 0\n")
    (tools / "taskset").write_text('#!/bin/sh\nshift 2\nexec "$@"\n')
    (tools / "signoff").write_text(SIGNOFF)
    for tool in tools.iterdir():
        tool.chmod(0o755)
    return tmp_path


def run(project, block="ldo", **answers):
    env = dict(os.environ)
    env["PATH"] = f"{project / 'bin'}:{env['PATH']}"
    env["STAND_IN_LOG"] = str(project / "calls.txt")
    env["STAND_IN_ANSWERS"] = json.dumps(answers)
    return subprocess.run(["bash", str(project / "studies" / "crossings" / "run.sh"), block, str(project / "out")],
                          env=env, capture_output=True, text=True, timeout=60)


def corners():
    with open(STUDY / "corners.toml", "rb") as file:
        return tomllib.load(file)["corner"]


def calls(project):
    return [json.loads(line) for line in (project / "calls.txt").read_text().splitlines()]


def test_every_crossing_runs_at_its_own_temperature(project):
    done = run(project)
    assert done.returncode == 0, done.stderr
    made = calls(project)
    assert [call[call.index("--corner") + 1] for call in made] == [corner["name"] for corner in corners()]
    for call, corner in zip(made, corners()):
        assert float(call[call.index("--at") + 1].removeprefix("temp=")) == corner["temp"]
        assert call[:3] == ["sim", "studies/crossings/ldo.toml", "headroom"]
    assert [line.split(":")[0] for line in done.stdout.splitlines()] == [corner["name"] for corner in corners()]


def test_primitives_run_all_four_benches(project):
    done = run(project, block="primitives")
    assert done.returncode == 0, done.stderr
    assert calls(project)[0][1:6] == ["studies/crossings/primitives.toml", "pair", "mirror", "caps", "string"]


@pytest.mark.parametrize("position", [0, -1])
def test_a_missed_row_fails_after_every_crossing(project, position):
    missed = corners()[position]["name"]
    done = run(project, **{missed: "missed"})
    assert done.returncode == 1
    assert len(calls(project)) == len(corners())
    assert f"{missed}: row figure_row, missed" in done.stdout


@pytest.mark.parametrize("answer, says", [("crash", "did not finish"), ("no_values", "did not finish"),
                                          ("no_rows", "no row"), ("exit_only", "missed no row")])
def test_a_run_that_breaks_is_an_error(project, answer, says):
    done = run(project, **{corners()[1]["name"]: answer})
    assert done.returncode == 1
    assert says in done.stderr
    assert len(calls(project)) == 2


def test_an_unknown_block_is_refused(project):
    done = run(project, block="nokit")
    assert done.returncode == 2
    assert not (project / "calls.txt").exists()


def test_garbled_corners_fail(project):
    (project / "studies" / "crossings" / "corners.toml").write_text("[[corner]\nname = 'sf_cold'\n")
    done = run(project)
    assert done.returncode != 0
    assert not (project / "calls.txt").exists()


def test_crossings_lie_at_the_ends_of_the_ranges():
    with open(ROOT / "signoff" / "ldo.limits.toml", "rb") as file:
        limits = tomllib.load(file)
    lowest = min(corner["vdd"] for corner in limits["corner"])
    temps = [temp for spec in limits["spec"] for temp in spec.get("at", {}).get("temp", [])]
    cold, hot = min(temps), max(temps)

    found = {(corner["process"], corner["temp"], corner.get("res"), corner.get("cap")) for corner in corners()}
    assert found == {("sf", cold, None, None), ("sf", hot, None, None), ("fs", cold, None, None),
                     ("fs", hot, None, None), ("ss", cold, "bcs", "bcs"), ("ff", hot, "wcs", "wcs")}
    assert all(corner["vdd"] == lowest for corner in corners())
    assert len(corners()) == len(found)
