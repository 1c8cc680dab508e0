import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "tables"

pytestmark = pytest.mark.xdist_group("fault_copy")


def project_copy(folder):
    """The project's tracked files in a folder of their own, with the built
    tables linked in, as signoff's fault runs copy it."""
    listed = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True, check=True)
    for name in listed.stdout.splitlines():
        source = ROOT / name
        if source.is_file():
            target = folder / name
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, target)
    (folder / "build").mkdir()
    (folder / "build" / "tables").symlink_to(TABLES)
    return folder


def apply(patch, folder):
    done = subprocess.run(["patch", "-p1", "-d", str(folder), "--batch", "--forward", "--fuzz=0",
                           "--no-backup-if-mismatch", "--reject-file=-", "--input", str(patch)],
                          capture_output=True, text=True)
    said = done.stdout + done.stderr
    assert done.returncode == 0 and "succeeded at" not in said, said


# The copy of a fault that rebuilds with its patch routes and extracts its own
# block, so its merged extraction carries the tail that the patch cut from 64
# fingers to 16, never the clean build's.
def test_the_tail_patch_gives_mpt_16_fingers_in_the_merged_extraction(tmp_path):
    folder = project_copy(tmp_path / "copy")
    apply(ROOT / "tests" / "faults" / "tail_quarter.patch", folder)
    environment = dict(os.environ, PYTHON=str(Path(os.sys.executable)))
    done = subprocess.run(["make", "sizer", "layout"], cwd=folder, capture_output=True, text=True, env=environment)
    assert done.returncode == 0, done.stdout[-3000:] + done.stderr[-3000:]
    schematic = (folder / "build" / "netlist" / "r2r_opamp.spice").read_text()
    merged = (folder / "build" / "extracted" / "r2r_opamp.merged.spice").read_text()
    for text in (schematic, merged):
        line = re.search(r"(?m)^XMPT\s.*$", text)
        assert line, "no XMPT"
        assert re.search(r"\bm=16\b", line[0]), line[0]
