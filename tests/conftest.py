import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
PYLIB = ROOT / "build" / "pylib"
sys.path.insert(0, str(ROOT))


def kit_env(**changes):
    env = dict(os.environ)
    env.setdefault("PDK_ROOT", "/opt/pdk")
    env["KLAYOUT_PYTHONPATH"] = str(PYLIB)
    env["KLAYOUT_PATH"] = f"{env['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout"
    for key, value in changes.items():
        if value is None:
            env.pop(key, None)
        else:
            env[key] = value
    return env


def klayout(script, env=None, **variables):
    command = ["klayout", "-zz"]
    for key, value in variables.items():
        command += ["-rd", f"{key}={value}"]
    command += ["-r", str(script)]
    return subprocess.run(command, env=env or kit_env(), capture_output=True, text=True, timeout=300, cwd=ROOT)


def json_lines(done):
    found = [json.loads(line[5:]) for line in done.stdout.splitlines() if line.startswith("JSON ")]
    if done.returncode != 0 or not found:
        raise AssertionError(f"klayout failed ({done.returncode}):\n{done.stdout}\n{done.stderr}")
    return found


@pytest.fixture(scope="session")
def pylib():
    if not (PYLIB / "laygo2").is_dir():
        pytest.fail("build/pylib has no laygo2: run make setup first")
    return PYLIB
