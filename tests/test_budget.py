import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "budget.py"


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True,
                          cwd=ROOT, timeout=60)


def figures(done):
    pairs = (line.split(" = ") for line in done.stdout.splitlines() if line.startswith("budget."))
    return {key: float(value) for key, value in pairs}


def test_limit_matches_the_equation():
    share = -80 - 6
    expected = 10 ** (share / 20) * math.sqrt(2) * 100e3 / 80e6 * 1e9
    total = 10 * math.log10(10 ** (-80 / 10) + 10 ** (share / 10))
    done = run()
    assert done.returncode == 0, done.stderr
    found = figures(done)
    assert "budget.noise_limit_nv = 88.6" in done.stdout.splitlines()
    assert found["budget.noise_limit_nv"] == pytest.approx(expected, abs=0.05)
    assert found["budget.ldo_share_dbc"] == share
    assert found["budget.total_dbc"] == pytest.approx(total, abs=0.005)


# the limit is 88.598 nV/rtHz before rounding, so 88.6 itself is past it
@pytest.mark.parametrize("measured, passes", [(88.5, True), (88.7, False), (88.59, True), (88.6, False)])
def test_measured_against_the_limit(measured, passes):
    done = run("--measured", measured)
    assert (done.returncode == 0) == passes, done.stdout + done.stderr
    assert ("meets" if passes else "exceeds") in done.stdout


@pytest.mark.parametrize("measured", ["nan", "-1", "0", "much"])
def test_unusable_measurement(measured):
    done = run("--measured", measured)
    assert done.returncode != 0
    assert "--measured" in done.stderr
    assert "noise_limit" not in done.stdout


def test_missing_file(tmp_path):
    done = run(tmp_path / "budget.toml")
    assert done.returncode != 0
    assert "cannot read" in done.stderr
    assert "noise_limit" not in done.stdout


@pytest.mark.parametrize("name, message", [
    ("budget_garbled.toml", "is not valid TOML"),
    ("budget_missing_key.toml", "has no pushing_hz_per_v"),
    ("budget_negative.toml", "pushing_hz_per_v in tests/cases/budget_negative.toml must be positive"),
    ("budget_text_value.toml", "offset_hz in tests/cases/budget_text_value.toml must be a finite number"),
])
def test_bad_inputs_give_no_limit(name, message):
    done = run(Path("tests") / "cases" / name)
    assert done.returncode != 0
    assert message in done.stderr
    assert "noise_limit" not in done.stdout
