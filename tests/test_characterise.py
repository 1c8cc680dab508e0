import os
import stat
import sys
import subprocess
from pathlib import Path

import pandas as pd
import pytest

from jurna.characterise import run
from jurna.characterise.grid import GridError, Instance, load_grid
from jurna.characterise.raw import RawError
from jurna.characterise.run import RunError, corner_tables
from jurna.characterise.tables import TableError, read_table, write_table

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs/r2r_opamp.toml"
ONE = [Instance("x0", "nfet_01v8_lvt", 1.0, 0.2, 0.6, 2.0)]
WIDE = [Instance("xw0", "nfet_01v8_lvt", 1.0, 0.2, None, 2.0)]


def spec_with(tmp_path, old, new):
    text = SPEC.read_text()
    assert old in text
    path = tmp_path / "spec.toml"
    path.write_text(text.replace(old, new))
    return path


def characterise(*arguments, cwd=ROOT, env=None):
    return subprocess.run([sys.executable, "-m", "jurna.characterise", *arguments], cwd=cwd,
                          capture_output=True, text=True, env=env)


def good_table(path):
    frame = pd.DataFrame({"device": ["nfet_01v8_lvt"], "vgs": [0.5], "id": [1e-6]})
    write_table(frame, path, {"columns": list(frame.columns), "run": "earlier run"})
    return path.read_bytes()


# SPECIFICATION AND KIT

@pytest.mark.parametrize("models, message", [
    ("libs.tech/combined/sky130.missing.spice", "sky130.missing.spice is missing"),
    ("libs.tech/combined/README", "has no section 'tt'"),
])
def test_bad_model_library(tmp_path, models, message):
    spec = spec_with(tmp_path, 'models = "libs.tech/combined/sky130.lib.spice"', f'models = "{models}"')
    result = characterise("--spec", str(spec), "--tables", str(tmp_path / "tables"), "corner", "tt",
                          "--runs", str(tmp_path / "runs"))
    assert result.returncode != 0
    assert message in result.stderr
    assert not (tmp_path / "tables/tt.parquet").exists()


def test_unknown_device(tmp_path):
    spec = spec_with(tmp_path, '"nfet_03v3_nvt"]', '"nfet_03v3_nvt", "nfet_09v9"]')
    with pytest.raises(GridError, match="unknown device 'nfet_09v9'"):
        load_grid(spec)


def test_unknown_kit(tmp_path):
    result = characterise("--kit", "nokit", "--tables", str(tmp_path / "tables"), "corner", "tt",
                          "--runs", str(tmp_path / "runs"))
    assert result.returncode != 0
    assert "unknown kit 'nokit'" in result.stderr


def test_missing_specification(tmp_path):
    with pytest.raises(GridError, match="is missing"):
        load_grid(tmp_path / "none.toml")


def test_bias_point_off_grid(tmp_path):
    spec = spec_with(tmp_path, "bias_point = {vds = 0.6, vsb = 0.2}", "bias_point = {vds = 0.65, vsb = 0.2}")
    with pytest.raises(GridError, match="vds = 0.65 V is not on the grid"):
        load_grid(spec)


def test_unknown_process():
    grid = load_grid(SPEC)
    with pytest.raises(RunError, match="process 'xx'"):
        corner_tables(grid, "xx", "unused", "unused", ONE)


# NGSPICE FAILURES

def fake_kit(tmp_path, monkeypatch, library_text):
    combined = tmp_path / "pdk/sky130A/libs.tech/combined"
    combined.mkdir(parents=True)
    (combined / "garbled.spice").write_text(library_text)
    (combined / "sky130.lib.spice").write_text(".lib tt\n.include garbled.spice\n.endl tt\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))


def test_ngspice_error_leaves_earlier_table(tmp_path, monkeypatch):
    fake_kit(tmp_path, monkeypatch, ".model nothing_here nmos level=54\n+ this is not a parameter list (\n")
    table = tmp_path / "tables/tt.parquet"
    table.parent.mkdir()
    before = good_table(table)
    grid = load_grid(SPEC)
    with pytest.raises(RunError, match="ngspice reported an error"):
        corner_tables(grid, "tt", tmp_path / "tables", tmp_path / "runs/tt", ONE)
    assert table.read_bytes() == before
    assert sorted(path.name for path in table.parent.iterdir()) == ["tt.parquet"]


def test_ngspice_exit_status(tmp_path, monkeypatch):
    tools = tmp_path / "bin"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text("#!/bin/sh\necho 'ngspice-45 : Circuit level simulation program'\nexit 3\n")
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    grid = load_grid(SPEC)
    with pytest.raises(RunError, match="exited with status 3"):
        corner_tables(grid, "tt", tmp_path / "tables", tmp_path / "runs/tt", ONE)
    assert not (tmp_path / "tables/tt.parquet").exists()


def test_ngspice_missing(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    grid = load_grid(SPEC)
    with pytest.raises(RunError, match="ngspice is not on PATH"):
        corner_tables(grid, "tt", tmp_path / "tables", tmp_path / "runs/tt", ONE)


# TABLE FILES

def test_truncated_table(tmp_path):
    path = tmp_path / "tt.parquet"
    data = good_table(path)
    path.write_bytes(data[: len(data) // 2])
    with pytest.raises(TableError, match="cut or garbled"):
        read_table(path)


def test_garbled_table(tmp_path):
    path = tmp_path / "tt.parquet"
    path.write_bytes(b"PAR1" + os.urandom(4000) + b"PAR1")
    with pytest.raises(TableError, match="cut or garbled"):
        read_table(path)


def test_missing_table(tmp_path):
    with pytest.raises(TableError, match="is missing"):
        read_table(tmp_path / "tt.parquet")


def test_table_without_header(tmp_path):
    path = tmp_path / "tt.parquet"
    pd.DataFrame({"vgs": [0.5]}).to_parquet(path)
    with pytest.raises(TableError, match="no jurna header"):
        read_table(path)


def test_failed_write_keeps_earlier_table(tmp_path):
    path = tmp_path / "tt.parquet"
    before = good_table(path)
    unwritable = pd.DataFrame({"vgs": [object()]})
    with pytest.raises(Exception):
        write_table(unwritable, path, {"columns": ["vgs"]})
    assert path.read_bytes() == before
    assert [entry.name for entry in tmp_path.iterdir()] == ["tt.parquet"]


# THE SECOND CIRCUIT OF A CORNER RUN

def test_second_circuit_repeats_the_table_at_its_point(tmp_path):
    """The wide devices run as a second circuit in the same process. The
    table's own device, placed in that circuit too, gives the table's rows
    at 27 C and VDS = 0.6 V: same models, temperature and bias."""
    grid = load_grid(SPEC)
    same = [Instance("xw0", "nfet_01v8_lvt", 1.0, 0.2, None, 2.0)]
    table_path, width_path = corner_tables(grid, "tt", tmp_path / "tables", tmp_path / "runs/tt", ONE, same)
    assert width_path == tmp_path / "tables/width/tt.parquet"
    table, _ = read_table(table_path)
    wide, header = read_table(width_path)
    assert header["grid"]["vds"] == 0.6 and header["grid"]["temp"] == 27
    assert set(wide["vds"]) == {0.6} and set(wide["temp"]) == {27.0}
    rows = table[(table["vds"] == 0.6) & (table["temp"] == 27.0)].reset_index(drop=True)
    assert len(rows) == len(wide) > 100
    for column in ("id", "gm", "gds", "cgg", "sid", "fco"):
        assert wide[column].to_numpy() == pytest.approx(rows[column].to_numpy(), rel=1e-9, nan_ok=True)


# RAW FILES OF A CORNER RUN

def test_good_corner_leaves_no_raw_file(tmp_path):
    grid = load_grid(SPEC)
    paths = corner_tables(grid, "tt", tmp_path / "tables", tmp_path / "runs/tt", ONE, WIDE)
    assert [path.is_file() for path in paths] == [True, True]
    left = sorted(path.name for path in (tmp_path / "runs/tt").iterdir())
    assert left == [".spiceinit", "deck.sp", "run.log", "seconds", "width.sp"]


@pytest.mark.parametrize("fault, error, message, table_written", [
    ("dc_27_0.raw", RawError, "dc_27_0.raw is cut short", False),
    ("noise_width.raw", RawError, "noise_width.raw is cut short", True),
    ("missing curve", TableError, "curves where", False),
])
def test_failed_corner_keeps_its_raw_files(tmp_path, monkeypatch, fault, error, message, table_written):
    """A failure in the table, or in the width table after the main table is
    written, leaves every raw file of the run in place."""
    written = []
    simulate, check = run.simulate_corner, run.check_frame

    def simulate_and_cut(grid, process, run_folder, instances, wide=()):
        simulate(grid, process, run_folder, instances, wide)
        written.extend(sorted(path.name for path in Path(run_folder).glob("*.raw")))
        if fault.endswith(".raw"):
            path = Path(run_folder) / fault
            path.write_bytes(path.read_bytes()[:-100])

    monkeypatch.setattr(run, "simulate_corner", simulate_and_cut)
    if fault == "missing curve":
        monkeypatch.setattr(run, "check_frame", lambda frame, instances, curves: check(frame, instances, curves + 1))
    grid = load_grid(SPEC)
    with pytest.raises(error, match=message):
        corner_tables(grid, "tt", tmp_path / "tables", tmp_path / "runs/tt", ONE, WIDE)

    # Table passes, the passives and the width check's two files
    assert len(written) == 2 * len(grid.temperatures) * len(grid.vds) + len(grid.temperatures) + 3
    assert sorted(path.name for path in (tmp_path / "runs/tt").glob("*.raw")) == written
    assert (tmp_path / "tables/tt.parquet").exists() == table_written
    assert not (tmp_path / "tables/width/tt.parquet").exists()
