import struct
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb

from jurna.layout import layers as ly

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "render_gds.py"
SIGNATURE = b"\x89PNG\r\n\x1a\n"


def render(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


def chunks(data):
    offset = len(SIGNATURE)
    while offset < len(data):
        length, kind = struct.unpack(">I4s", data[offset:offset + 8])
        yield kind, data[offset + 8:offset + 8 + length]
        offset += 12 + length


def write_gds(path, name="tiny"):
    layout = ly.new_layout()
    canvas = ly.Canvas(layout, name)
    canvas.box(ly.NWELL, 0, 0, 40000, 10000)
    canvas.box(ly.DIFF, 2000, 2000, 38000, 8000)
    for x in range(4000, 36000, 4000):
        canvas.box(ly.POLY, x, 1000, x + 500, 9000)
    canvas.box(ly.MET1, 1000, 4500, 39000, 5500)
    layout.write(str(path))
    return path


# NORMAL RUN

def test_tiny_cell_renders(tmp_path):
    gds = write_gds(tmp_path / "tiny.gds")
    png = tmp_path / "out" / "tiny.png"
    done = render(gds, png, "--width", 416)
    assert done.returncode == 0, done.stderr

    data = png.read_bytes()
    assert data.startswith(SIGNATURE)
    found = dict(chunks(data))
    # 40 x 10 um with a 0.8 um margin on every side
    assert struct.unpack(">II", found[b"IHDR"][:8]) == (416, 116)
    notes = [body for kind, body in chunks(data) if kind == b"tEXt"]
    assert b"Comment\0written by scripts/render_gds.py from tiny.gds (cell tiny)" in notes


def test_same_bytes_twice(tmp_path):
    gds = write_gds(tmp_path / "tiny.gds")
    first, second = tmp_path / "first.png", tmp_path / "second.png"
    assert render(gds, first, "--width", 300).returncode == 0
    assert render(gds, second, "--width", 300).returncode == 0
    assert first.read_bytes() == second.read_bytes()


def test_out_dir_takes_several(tmp_path):
    for name in ("left", "right"):
        write_gds(tmp_path / f"{name}.gds", name)
    done = render("--out-dir", tmp_path / "pictures", tmp_path / "left.gds", tmp_path / "right.gds")
    assert done.returncode == 0, done.stderr
    assert sorted(path.name for path in (tmp_path / "pictures").iterdir()) == ["left.png", "right.png"]


# FAILURES

def test_missing_gds_fails(tmp_path):
    png = tmp_path / "missing.png"
    done = render(tmp_path / "missing.gds", png)
    assert done.returncode != 0
    assert "missing.gds: no such GDS file" in done.stderr
    assert not png.exists()


def test_unreadable_gds_fails(tmp_path):
    gds = tmp_path / "junk.gds"
    gds.write_text("not a stream file\n")
    done = render(gds, tmp_path / "junk.png")
    assert done.returncode != 0
    assert "cannot read GDS" in done.stderr
    assert list(tmp_path.iterdir()) == [gds]


def test_empty_gds_fails(tmp_path):
    gds = tmp_path / "empty.gds"
    kdb.Layout().write(str(gds))
    done = render(gds, tmp_path / "empty.png")
    assert done.returncode != 0
    assert "no top cell" in done.stderr
    assert not (tmp_path / "empty.png").exists()


def test_one_bad_input_writes_nothing(tmp_path):
    write_gds(tmp_path / "good.gds")
    done = render("--out-dir", tmp_path / "pictures", tmp_path / "good.gds", tmp_path / "absent.gds")
    assert done.returncode != 0
    assert not (tmp_path / "pictures").exists()
