import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from conftest import ROOT, TMP, json_lines, kit_env, klayout

WRAPPER = ROOT / "scripts" / "with_tmpdir.sh"

# each run leaves a mark and waits, for at most 600 polls, until it sees the other's, so both are alive at once
REPORT = """import json, os, time
folder = os.environ.get("TMPDIR", "")
meeting = os.environ["MEETING"]
open(os.path.join(meeting, str(os.getpid())), "w").close()
for _ in range(600):
    if len(os.listdir(meeting)) >= 2:
        break
    time.sleep(0.1)
print("JSON " + json.dumps({"tmpdir": folder, "exists": os.path.isdir(folder), "met": len(os.listdir(meeting))}))
"""


def test_parallel_klayout_runs_have_own_folders(tmp_path):
    script = tmp_path / "report.py"
    script.write_text(REPORT)
    meeting = tmp_path / "meeting"
    meeting.mkdir()
    shared = kit_env(MEETING=str(meeting))
    with ThreadPoolExecutor(2) as pool:
        first, second = pool.map(lambda env: json_lines(klayout(script, env=env))[0], [shared, shared])

    assert first["met"] == second["met"] == 2, "the runs did not overlap"
    assert first["tmpdir"] != second["tmpdir"]
    assert shared["TMPDIR"] not in (first["tmpdir"], second["tmpdir"])
    for run in (first, second):
        assert run["exists"]
        assert Path(run["tmpdir"]).parent == TMP
        assert not Path(run["tmpdir"]).exists()


def test_kit_env_folders_differ():
    first, second = kit_env(), kit_env()
    assert first["TMPDIR"] != second["TMPDIR"]
    assert Path(first["TMPDIR"]).parent == TMP and Path(second["TMPDIR"]).is_dir()
    assert kit_env(TMPDIR="/nonexistent")["TMPDIR"] == "/nonexistent"


def wrapped(*command, name="case"):
    return subprocess.run([str(WRAPPER), name, *command], capture_output=True, text=True, timeout=60)


def test_wrapper_folders_differ_and_go(tmp_path):
    # as above, each run waits for the other's mark, so that both folders exist at once
    meeting = tmp_path / "meeting"
    meeting.mkdir()
    show = ["sh", "-c", f'test -d "$TMPDIR" && touch {meeting}/$$ && i=0 && '
            f'while [ $(ls {meeting} | wc -l) -lt 2 ] && [ $i -lt 600 ]; do sleep 0.1; i=$((i + 1)); done; '
            f'echo "$TMPDIR $(ls {meeting} | wc -l)"']
    with ThreadPoolExecutor(2) as pool:
        runs = list(pool.map(lambda _: wrapped(*show), range(2)))

    assert all(run.stdout.split()[1:] == ["2"] for run in runs), "the wrapped runs did not overlap"
    folders = [run.stdout.split()[0] for run in runs]
    assert all(run.returncode == 0 for run in runs), [run.stderr for run in runs]
    assert folders[0] != folders[1]
    for folder in folders:
        assert re.fullmatch(re.escape(str(TMP)) + r"/case\.\w{6}", folder), folder
        assert not os.path.exists(folder)


def test_wrapper_passes_the_exit_status():
    done = wrapped("sh", "-c", "echo $TMPDIR; exit 3")
    assert done.returncode == 3
    assert not os.path.exists(done.stdout.strip())


def test_wrapper_fails_on_a_missing_command():
    done = wrapped("no_such_command_for_legrid")
    assert done.returncode != 0


def test_wrapper_refuses_a_missing_command_argument():
    done = wrapped(name="case")
    assert done.returncode == 2
    assert "usage" in done.stderr


def test_makefile_wraps_every_klayout_and_signoff_run():
    done = subprocess.run(["make", "-n", "-B", "layout", "check", "signoff", "cell", "SPEC=spec.json",
                           "RINGS=rings.toml"], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr

    klayout_lines = [line for line in done.stdout.splitlines() if re.search(r"\bklayout -zz\b", line)]
    signoff_lines = [line for line in done.stdout.splitlines() if "signoff run" in line]
    assert len(klayout_lines) >= 6 and len(signoff_lines) == 2
    for line in klayout_lines:
        assert re.search(r"with_tmpdir\.sh klayout klayout -zz", line), line
    for name, line in zip(("primitives", "ldo"), signoff_lines):
        assert re.search(rf"with_tmpdir\.sh signoff-{name} signoff run signoff/{name}\.toml", line), line
