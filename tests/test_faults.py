import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CONFIG = tomllib.loads((ROOT / "signoff/r2r_opamp.toml").read_text())
PATCHED = [fault for fault in CONFIG["fault"] if "patch" in fault]


def test_every_patch_under_tests_faults_has_an_entry():
    listed = {fault["patch"] for fault in PATCHED}
    found = {str(path.relative_to(ROOT)) for path in (ROOT / "tests/faults").glob("*.patch")}
    assert found == listed


@pytest.mark.parametrize("fault", PATCHED, ids=[fault["name"] for fault in PATCHED])
def test_patch_says_what_it_is_and_applies(fault):
    path = ROOT / fault["patch"]
    assert path.read_text().startswith("Deliberate test bug")
    done = subprocess.run(["patch", "-p1", "--dry-run", "--force", "-i", str(path)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "offset" not in done.stdout and "fuzz" not in done.stdout, done.stdout
