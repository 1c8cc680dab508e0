import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from jurna import kit
from jurna.characterise import lengthcheck
from jurna.characterise.grid import LENGTHS, VGS_MAX, VGS_STEP, Instance, load_grid
from jurna.characterise.lengthcheck import (FIGURES, LengthCheckError, Point, check_lengths, compare, device_worst,
                                            gate, main, read_run, simulate, summarise)
from jurna.characterise.lookup import CornerTable
from jurna.characterise.raw import RawError
from jurna.characterise.tables import read_table, write_table
from jurna.characterise.widthcheck import WidthCheckError, error_pct, within

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs/r2r_opamp.toml"
TABLES = ROOT / "build/tables"
GRID = load_grid(SPEC)
LIMIT = GRID.width.max_error_pct
BIAS = (0.6, 0.2, 27.0)                          # VDS, VSB and temperature of the check


def point(error, device="nfet_01v8_lvt", l_um=0.705, gm_id=10.0, figure="gm_gds", outside=False):
    return Point(device, l_um, (0.5, 1.0), gm_id, figure, error_pct=error, outside=outside,
                 reason="" if error is not None else "unreached")


@pytest.fixture(scope="module")
def tt():
    return read_table(TABLES / "tt.parquet")


def bias_rows(frame, device, l_um):
    vds, vsb, temp = BIAS
    chosen = ((frame["device"] == device) & np.isclose(frame["l_um"], l_um) & np.isclose(frame["vds"], vds)
              & np.isclose(frame["vsb"], vsb) & (frame["temp"] == temp))
    return frame[chosen].reset_index(drop=True)


# THE LIMIT

def test_the_limit_is_the_width_checks_five_percent():
    assert LIMIT == 5.0


@pytest.mark.parametrize("predicted, passes", [(1.0499, True), (1.05, True), (1.0501, False),
                                               (0.9501, True), (0.95, True), (0.9499, False)])
def test_a_point_passes_up_to_five_percent(predicted, passes):
    assert within(error_pct(predicted, 1.0), LIMIT) == passes


def test_a_length_over_the_limit_misses():
    summary, = summarise([point(4.99), point(-5.01, gm_id=11.0)], LIMIT)
    assert not summary.passed and summary.failing == 1


def test_a_length_just_within_the_limit_holds():
    summary, = summarise([point(4.99), point(-4.99, gm_id=11.0)], LIMIT)
    assert summary.passed


# THE WORST POINT

def test_the_worst_of_two_unequal_errors_is_the_larger_in_both_orders():
    small, large = point(3.0, gm_id=6.0, figure="sid_gm"), point(-7.0, l_um=1.415, figure="gm_gds")
    for order in ([small, large], [large, small]):
        summaries = summarise(order, LIMIT)
        assert device_worst(summaries, "nfet_01v8_lvt") is large
        by_length = {summary.l_um: summary for summary in summaries}
        assert by_length[1.415].worst["gm_gds"] is large


def test_a_gm_id_the_device_does_not_reach_is_left_out_but_a_reached_point_without_error_fails():
    outside = [point(None, gm_id=20.0, outside=True)]
    summary, = summarise([point(1.0)] + outside, LIMIT)
    assert summary.passed and summary.outside == 1
    summary, = summarise([point(1.0), point(None, gm_id=12.0)], LIMIT)
    assert not summary.passed and summary.unreached == 1 and summary.first_reason == "unreached"


def test_a_length_without_any_point_fails():
    summary, = summarise([point(None, gm_id=20.0, outside=True)], LIMIT)
    assert not summary.passed


# THE LENGTHS

def test_one_length_in_each_interval_at_its_geometric_mean_on_the_5_nm_grid():
    assert [length for length, _ in check_lengths(LENGTHS["nfet_01v8_lvt"])] == \
        [0.195, 0.295, 0.42, 0.705, 1.415, 2.83, 5.655]
    assert check_lengths(LENGTHS["nfet_03v3_nvt"]) == [(0.55, (0.5, 0.6)), (0.695, (0.6, 0.8))]


def test_an_interval_without_a_grid_length_inside_is_refused():
    with pytest.raises(LengthCheckError, match="holds no length"):
        check_lengths((0.5, 0.505))


# THE PENDING LIST

def pending(tmp_path, *rows):
    path = tmp_path / "pending"
    path.write_text("# STUDY MISSES\n" + "".join(f"{row}   reason\n" for row in rows))
    return path


def test_a_listed_miss_holds(tmp_path):
    summaries = summarise([point(9.0), point(1.0, device="nfet_01v8")], LIMIT)
    lines, holds = gate(summaries, pending(tmp_path, "study:length_nfet_01v8_lvt"), LIMIT)
    assert holds
    assert lines == ["listed miss: study:length_nfet_01v8_lvt"]


def test_a_miss_that_is_not_listed_fails(tmp_path):
    summaries = summarise([point(9.0)], LIMIT)
    lines, holds = gate(summaries, pending(tmp_path), LIMIT)
    assert not holds
    assert lines[0].startswith("MISS NOT LISTED: study:length_nfet_01v8_lvt")
    assert "gm/gds +9.0% (L = 0.705 um, 10 S/A)" in lines[1]


def test_a_listed_row_that_is_met_fails(tmp_path):
    summaries = summarise([point(1.0)], LIMIT)
    lines, holds = gate(summaries, pending(tmp_path, "study:length_nfet_01v8_lvt"), LIMIT)
    assert not holds
    assert lines[0].startswith("MET BUT LISTED: study:length_nfet_01v8_lvt")


def test_a_listed_row_that_names_no_device_fails(tmp_path):
    _, holds = gate(summarise([point(1.0)], LIMIT), pending(tmp_path, "study:length_nokit_device"), LIMIT)
    assert not holds


def test_a_missing_pending_list_fails(tmp_path):
    with pytest.raises(WidthCheckError, match="missing"):
        gate(summarise([point(1.0)], LIMIT), tmp_path / "pending", LIMIT)


# THE COMMAND, WITHOUT NGSPICE

@pytest.fixture(scope="module")
def one_curve(tt, tmp_path_factory):
    """A table of one device at one length, so the check has no interval
    and one simulated curve, and that curve's rows."""
    frame, header = tt
    rows = bias_rows(frame, "nfet_03v3_nvt", 0.8)
    folder = tmp_path_factory.mktemp("tables")
    write_table(rows, folder / "tt.parquet", header)
    return folder, rows


def run_main(tmp_path, tables, *rows):
    return main(["--spec", str(SPEC), "--tables", str(tables), "--pending", str(pending(tmp_path, *rows)),
                 "--out", str(tmp_path / "length_check.md"), "--runs", str(tmp_path / "runs")])


def simulated_as(rows):
    def fake(devices, *arguments):
        assert [(device.device, device.l_um) for device in devices] == [("nfet_03v3_nvt", 0.8)]
        return rows.copy()
    return fake


def test_the_table_against_its_own_curve_passes(one_curve, tmp_path, monkeypatch):
    tables, rows = one_curve
    monkeypatch.setattr(lengthcheck, "simulate", simulated_as(rows))
    assert run_main(tmp_path, tables) == 0
    assert "| nfet_03v3_nvt | 0.8 | +0.00% at" in (tmp_path / "length_check.md").read_text()


def test_a_met_row_fails_the_command(one_curve, tmp_path, monkeypatch):
    tables, rows = one_curve
    monkeypatch.setattr(lengthcheck, "simulate", simulated_as(rows))
    assert run_main(tmp_path, tables, "study:length_nfet_03v3_nvt") == 1


def test_an_unlisted_miss_fails_the_command_and_a_listed_one_holds(one_curve, tmp_path, monkeypatch):
    tables, rows = one_curve
    planted = rows.copy()
    planted["gm_gds"] *= 2
    monkeypatch.setattr(lengthcheck, "simulate", simulated_as(planted))
    assert run_main(tmp_path, tables) == 1
    assert run_main(tmp_path, tables, "study:length_nfet_03v3_nvt") == 0
    assert "gm/gds -50.00%" in (tmp_path / "length_check.md").read_text()


def test_a_missing_table_cannot_run(tmp_path, capsys):
    assert run_main(tmp_path, tmp_path) == 2
    assert "tt.parquet is missing" in capsys.readouterr().err


def fake_ngspice(folder, script):
    path = Path(folder) / "bin" / "ngspice"
    path.parent.mkdir()
    path.write_text("#!/bin/sh\n" + script + "\n")
    path.chmod(0o755)
    return str(path.parent)


def test_an_ngspice_error_cannot_run(one_curve, tmp_path, monkeypatch, capsys):
    tables, _ = one_curve
    monkeypatch.setenv("PATH", f"{fake_ngspice(tmp_path, 'echo Error: unknown model')}:{Path('/usr/bin')}")
    assert run_main(tmp_path, tables) == 2
    assert "unknown model" in capsys.readouterr().err


# ONE SMALL DECK

@pytest.fixture(scope="module")
def small_run(tmp_path_factory):
    """nfet_01v8_lvt at L = 0.705 um, with noise only around 12 S/A."""
    folder = tmp_path_factory.mktemp("lengthcheck")
    device = Instance("x0", "nfet_01v8_lvt", 0.705, BIAS[1], None, GRID.w_um)
    noise_vgs = [round(0.55 + 0.01 * step, 6) for step in range(26)]
    rows = simulate([device], folder, "sky130", kit.LIBRARY, BIAS[0], GRID.vgs_min,
                    (GRID.sweep_min(), VGS_MAX, VGS_STEP), noise_vgs)
    return {"rows": rows, "folder": folder, "device": device, "noise_vgs": noise_vgs}


def test_the_deck_runs_one_device_at_the_bias_point(small_run):
    rows = small_run["rows"]
    assert set(rows["l_um"]) == {0.705}
    assert set(rows["vds"]) == {BIAS[0]} and set(rows["vsb"]) == {BIAS[1]} and set(rows["temp"]) == {BIAS[2]}
    assert "num_threads=1" in (small_run["folder"] / ".spiceinit").read_text()


def by_hand(frame, l_um, id_w):
    """gm/ID of a table curve at a current density, linear in VGS between
    the two rows around it."""
    curve = bias_rows(frame, "nfet_01v8_lvt", l_um).sort_values("vgs")
    curve = curve[curve["id_w"] >= 1e-12]
    density, ratio = curve["id_w"].to_numpy(), curve["gm_id"].to_numpy()
    row = int(np.flatnonzero(density <= id_w)[-1])
    fraction = math.log(id_w / density[row]) / math.log(density[row + 1] / density[row])
    return ratio[row] + fraction * (ratio[row + 1] - ratio[row])


def test_one_point_against_a_hand_calculation(small_run, tt):
    frame, header = tt
    rows = small_run["rows"]
    points = compare(CornerTable(frame, header), rows, CornerTable(rows, {"process": "simulated"}),
                     "nfet_01v8_lvt", 0.705, (0.5, 1.0), BIAS[0], BIAS[1], (12.0, 12.0))
    found = {item.figure: item for item in points}
    assert set(found) == set(FIGURES)
    found = found["gm_id"]

    # The device's gm/ID from the two sweep rows around the point, by finite difference
    curve = rows.sort_values("vgs")
    below = curve[curve["vgs"] <= found.vgs].iloc[-1]
    above = curve[curve["vgs"] > found.vgs].iloc[0]
    difference = math.log(above["id"] / below["id"]) / (above["vgs"] - below["vgs"])
    assert found.simulated == pytest.approx(12.0, rel=1e-9)
    assert difference == pytest.approx(found.simulated, rel=0.03)

    # The table's prediction at the same ID/W, linear in log L between 0.5 and 1 um
    weight = math.log(0.705 / 0.5) / math.log(1.0 / 0.5)
    predicted = (1 - weight) * by_hand(frame, 0.5, found.id_w) + weight * by_hand(frame, 1.0, found.id_w)
    assert found.table == pytest.approx(predicted, rel=1e-9)
    assert found.error_pct == pytest.approx(100 * (predicted - 12.0) / 12.0, rel=1e-6)


def test_noise_outside_its_analyses_fails_the_point(small_run, tt):
    frame, header = tt
    rows = small_run["rows"]
    points = compare(CornerTable(frame, header), rows, CornerTable(rows, {"process": "simulated"}),
                     "nfet_01v8_lvt", 0.705, (0.5, 1.0), BIAS[0], BIAS[1], (5.0, 5.0))
    assert points and all(item.error_pct is None and item.reason.startswith("simulated: ") for item in points)


def copy_run(small_run, folder):
    shutil.copytree(small_run["folder"], folder, dirs_exist_ok=True)
    return folder


def read_copy(small_run, folder):
    return read_run([small_run["device"]], folder, BIAS[0], GRID.vgs_min, small_run["noise_vgs"])


def test_a_garbled_raw_file_cannot_be_read(small_run, tmp_path):
    copy_run(small_run, tmp_path)
    path = tmp_path / "noise_27_0.raw"
    path.write_bytes(path.read_bytes()[:3000])
    with pytest.raises(RawError, match="noise_27_0.raw"):
        read_copy(small_run, tmp_path)


def unparsed(data):
    """The raw file with its first variable line cut to two words."""
    head, marker, rest = data.partition(b"Variables:\n")
    line, newline, rest = rest.partition(b"\n")
    return head + marker + b"\t0\tv-sweep" + newline + rest


def test_an_unparsed_line_cannot_be_read(small_run, tmp_path):
    copy_run(small_run, tmp_path)
    path = tmp_path / "dc_27_0.raw"
    path.write_bytes(unparsed(path.read_bytes()))
    with pytest.raises(RawError, match="cannot be read"):
        read_copy(small_run, tmp_path)


@pytest.mark.parametrize("damage", ["garbled", "unparsed"])
def test_damaged_output_cannot_run(damage, small_run, one_curve, tmp_path, monkeypatch, capsys):
    tables, _ = one_curve
    results = tmp_path / "results"
    results.mkdir()
    dc = (small_run["folder"] / "dc_27_0.raw").read_bytes()
    noise = (small_run["folder"] / "noise_27_0.raw").read_bytes()
    if damage == "garbled":
        dc = dc[:len(dc) // 2]
    else:
        dc = unparsed(dc)
    (results / "dc_27_0.raw").write_bytes(dc)
    (results / "noise_27_0.raw").write_bytes(noise)
    script = f"cp '{results}/dc_27_0.raw' '{results}/noise_27_0.raw' ."
    monkeypatch.setenv("PATH", f"{fake_ngspice(tmp_path, script)}:{Path('/usr/bin')}:{Path('/bin')}")
    assert run_main(tmp_path, tables) == 2
    assert "dc_27_0.raw" in capsys.readouterr().err
