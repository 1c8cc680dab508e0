import json
import shutil
from pathlib import Path

import klayout.db as kdb
import pytest

from jurna.layout.__main__ import main
from jurna.layout.group import BuiltCell, write_cells

SIZING = Path(__file__).resolve().parent / "cases" / "sizing_layout.json"
CELLS = {"pair_n", "pair_p", "tail", "switch_mirror", "sum_top", "sum_bottom", "class_ab", "output", "bias", "decap",
         "miller", "r1"}


def layout_run(sizing, root):
    return main(["--pairs", str(sizing), "--groups", str(sizing), "--capacitors", str(sizing),
                 "--gds", str(root / "gds"), "--netlist", str(root / "netlist"), "--matches",
                 str(root / "gds" / "matches.json")])


def contents(root):
    """Every file under root, hidden ones too, with its bytes."""
    return {path.relative_to(root): path.read_bytes() for path in sorted(root.rglob("*")) if path.is_file()}


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    root = tmp_path_factory.mktemp("clean")
    assert layout_run(SIZING, root) == 0
    return root


def without_mb1(folder):
    data = json.loads(SIZING.read_text())
    del data["devices"]["MB1"]
    path = folder / "sizing.json"
    path.write_text(json.dumps(data))
    return path


# CLEAN RUN

def test_a_clean_run_writes_every_cell(clean):
    files = contents(clean)
    assert {path.stem for path in files if path.suffix == ".gds"} == CELLS
    assert {path.stem for path in files if path.suffix == ".spice"} == CELLS
    assert json.loads(files[Path("gds/matches.json")])
    assert not [path for path in files if path.name.startswith(".")]
    layout = kdb.Layout()
    layout.read(str(clean / "gds/bias.gds"))
    assert [cell.name for cell in layout.each_cell()] == ["bias"]


# FAILED RUN

def test_a_failing_group_leaves_the_last_run_as_it_was(clean, tmp_path, capsys):
    root = tmp_path / "build"
    shutil.copytree(clean, root)
    before = contents(root)
    assert layout_run(without_mb1(tmp_path), root) == 1
    assert "layout: group bias: the sizing data has no MB1" in capsys.readouterr().err
    assert contents(root) == before


def test_a_failing_group_writes_nothing_into_empty_folders(tmp_path, capsys):
    assert layout_run(without_mb1(tmp_path), tmp_path / "build") == 1
    assert "MB1" in capsys.readouterr().err
    assert not (tmp_path / "build").exists()


def test_a_failed_write_leaves_no_file_behind(tmp_path):
    def cell(name):
        layout = kdb.Layout()
        top = layout.create_cell(name)
        top.shapes(layout.layer(68, 20)).insert(kdb.Box(0, 0, 1000, 1000))
        return BuiltCell(layout, top, name, f".subckt {name}\n.ends\n")

    gds = tmp_path / "gds"
    gds.mkdir()
    (gds / "first.gds").write_bytes(b"last run")
    netlist = tmp_path / "netlist"
    netlist.write_text("a file where the folder should be")
    before = contents(tmp_path)
    with pytest.raises(OSError):
        write_cells([cell("first"), cell("second")], gds, netlist)
    assert contents(tmp_path) == before
