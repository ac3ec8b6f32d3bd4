import shutil
import subprocess

from conftest import ROOT

BARE_PATH = "/usr/sbin:/usr/bin:/sbin:/bin"


# a copy of .ci/run alone, so that a missed stop ends at a missing file instead of a whole test run
def test_ci_stops_without_the_kit(tmp_path):
    (tmp_path / ".ci").mkdir()
    shutil.copy(ROOT / ".ci" / "run", tmp_path / ".ci" / "run")
    (tmp_path / "pdk").mkdir()
    (tmp_path / "home").mkdir()

    env = {"PATH": BARE_PATH, "HOME": str(tmp_path / "home"), "PDK_ROOT": str(tmp_path / "pdk")}
    done = subprocess.run(["bash", str(tmp_path / ".ci" / "run")], env=env, capture_output=True, text=True,
                          timeout=120, stdin=subprocess.DEVNULL)
    assert done.returncode == 1, done.stdout + done.stderr
    assert f"the IHP SG13G2 kit ({tmp_path / 'pdk'}/ihp-sg13g2)" in done.stderr
    assert "no package registry serves them" in done.stderr
    assert not (tmp_path / "build").exists()

