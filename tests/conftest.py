import json
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
PYLIB = ROOT / "build" / "pylib"
TMP = ROOT / "build" / "tmp"
sys.path.insert(0, str(ROOT))

KIT_FOLDERS = []


def own_tmpdir(name):
    TMP.mkdir(parents=True, exist_ok=True)
    return tempfile.mkdtemp(prefix=f"{name}.", dir=TMP)


# The kit's SG13_dev library writes its PCell modules into TMPDIR under fixed names, so every
# environment that can start KLayout gets a folder of its own. They are removed after the session.
def kit_env(**changes):
    env = dict(os.environ)
    env.setdefault("PDK_ROOT", "/opt/pdk")
    if "TMPDIR" not in changes:
        env["TMPDIR"] = own_tmpdir("kit")
        KIT_FOLDERS.append(env["TMPDIR"])
    env["KLAYOUT_PYTHONPATH"] = str(PYLIB)
    env["KLAYOUT_PATH"] = f"{env['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout"
    for key, value in changes.items():
        if value is None:
            env.pop(key, None)
        else:
            env[key] = value
    return env


# each run has a TMPDIR of its own, also when two runs are given one environment
def klayout(script, env=None, **variables):
    command = ["klayout", "-zz"]
    for key, value in variables.items():
        command += ["-rd", f"{key}={value}"]
    command += ["-r", str(script)]

    folder = own_tmpdir("klayout")
    try:
        run_env = dict(env) if env else kit_env(TMPDIR=folder)
        run_env["TMPDIR"] = folder
        return subprocess.run(command, env=run_env, capture_output=True, text=True, timeout=300, cwd=ROOT)
    finally:
        shutil.rmtree(folder, ignore_errors=True)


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


@pytest.fixture(scope="session", autouse=True)
def kit_folders():
    yield KIT_FOLDERS
    for folder in KIT_FOLDERS:
        shutil.rmtree(folder, ignore_errors=True)
