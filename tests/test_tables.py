import re
from pathlib import Path

import pandas as pd
import pytest

from jurna.characterise.grid import LENGTHS, load_grid
from jurna.characterise.lookup import CornerTable, LookupRangeError
from jurna.characterise.passives import Passives

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "build/tables"
GRID = load_grid(ROOT / "specs/r2r_opamp.toml")


# The module's tests share its fixtures on one xdist worker
pytestmark = pytest.mark.xdist_group("built_tables")


@pytest.fixture(scope="module")
def tables():
    return {process: CornerTable.load(TABLES / f"{process}.parquet") for process in GRID.processes}


# HEADERS

def test_headers_name_their_inputs(tables):
    for process, table in tables.items():
        header = table.header
        assert header["process"] == process
        assert Path(header["kit_path"]).is_dir()
        assert re.fullmatch(r"[0-9a-f]{64}", header["model_hash"])
        assert header["ngspice"].startswith("45")
        assert header["grid"]["vds"] == list(GRID.vds)
        assert header["grid"]["vsb"] == list(GRID.vsb)
        assert header["run"].startswith("make tables")


def test_every_curve_is_tabled(tables):
    for table in tables.values():
        assert sorted(table.devices) == sorted(GRID.devices)
        for device in GRID.devices:
            axes = table.axes(device)
            assert axes["l_um"] == LENGTHS[device]
            assert axes["vsb"] == GRID.vsb
            assert axes["vds"] == GRID.vds
            assert axes["temp"] == tuple(float(temp) for temp in GRID.temperatures)


def test_bias_point_is_tabled(tables):
    point = GRID.bias_point
    for table in tables.values():
        found = table.design("nfet_01v8_lvt", 1.0, point["vds"], point["vsb"], 27, 15.0)
        assert found["gm_id"] == pytest.approx(15.0)


# FINDING L4: THE NATIVE DEVICE COVERS THE WIDTH CHECK'S RANGE

@pytest.mark.parametrize("process", GRID.processes)
def test_native_reaches_5_to_20(tables, process):
    table = tables[process]
    for l_um in LENGTHS["nfet_03v3_nvt"]:
        for vsb in (0.0, 0.2):
            for gm_id in (5.0, 20.0):
                table.design("nfet_03v3_nvt", l_um, 0.6, vsb, 27, gm_id)


# At 125 C the native device is still in moderate inversion at VGS = -0.6 V,
# where the grid ends, so its weak-inversion range is not tabled there
@pytest.mark.xfail(strict=True, raises=LookupRangeError,
                   reason="listed miss study:native_hot_range: nfet_03v3_nvt at L = 0.5 um, 125 C peaks "
                          "at 18.1 to 19.3 S/A at the grid's VGS = -0.6 V")
@pytest.mark.parametrize("process", GRID.processes)
def test_native_reaches_20_at_125(tables, process):
    for l_um in LENGTHS["nfet_03v3_nvt"]:
        for vsb in (0.0, 0.2):
            tables[process].design("nfet_03v3_nvt", l_um, 0.6, vsb, 125, 20.0)


# FINDINGS O2 AND L3: THE N PAIR'S SOURCE AT THE TOP OF THE COMMON MODE

@pytest.mark.parametrize("process", GRID.processes)
def test_n_pair_source_at_one_volt(tables, process):
    table = tables[process]
    for temp in GRID.temperatures:
        for vds in (0.3, 0.45):
            found = table.design("nfet_01v8_lvt", 2.0, vds, 1.0, temp, 14.0)
            assert found["vgs"] > 0


def test_vsb_axis_ends(tables):
    table = tables["tt"]
    table.design("nfet_01v8_lvt", 2.0, 0.45, 1.2, 27, 14.0)
    with pytest.raises(LookupRangeError, match="vsb"):
        table.design("nfet_01v8_lvt", 2.0, 0.45, 1.2001, 27, 14.0)


# FINDING L2: PFET_01V8_LVT AT 125 C

def low_end(process, device, l_um, temp):
    frame = pd.read_parquet(TABLES / f"{process}.parquet", columns=["vgs", "gm_id"],
                            filters=[("device", "==", device), ("l_um", "==", l_um), ("vds", "==", 0.6),
                                     ("vsb", "==", 0.2), ("temp", "==", float(temp))])
    return frame.sort_values("vgs")["gm_id"].to_numpy()[:5]


PLATEAU_MISSES = {"fs": "listed miss study:pfet_lvt_hot_plateau: at fs, L = 0.35 um and 125 C, gm/ID still "
                         "rises 1.6% over the lowest 40 mV, to 18.48 S/A at VGS = -0.4 V"}


@pytest.mark.parametrize("process", [
    pytest.param(process, marks=pytest.mark.xfail(strict=True, raises=AssertionError, reason=PLATEAU_MISSES[process]))
    if process in PLATEAU_MISSES else process for process in GRID.processes])
def test_pfet_lvt_plateau_inside_grid_at_125(tables, process):
    """The grid reaches the weak-inversion plateau of gm/ID at 125 C: over the
    lowest 40 mV of VGS it moves by less than 1%, and a design just under the
    peak is found."""
    table = tables[process]
    for l_um in LENGTHS["pfet_01v8_lvt"]:
        values = low_end(process, "pfet_01v8_lvt", l_um, 125)
        assert abs(values[-1] / values[0] - 1) < 0.01
        peak = table.peak("pfet_01v8_lvt", l_um, 0.6, 0.2, 125)["gm_id"]
        assert 15.0 < peak < 25.0
        table.design("pfet_01v8_lvt", l_um, 0.6, 0.2, 125, peak - 0.3)


def test_pfet_lvt_refuses_20_at_125(tables):
    with pytest.raises(LookupRangeError, match="above the peak"):
        tables["ss"].design("pfet_01v8_lvt", 0.35, 0.6, 0.2, 125, 20.0)


def test_pfet_lvt_length_ends(tables):
    table = tables["tt"]
    table.design("pfet_01v8_lvt", 0.35, 0.6, 0.2, 125, 12.0)
    with pytest.raises(LookupRangeError, match="l_um"):
        table.design("pfet_01v8_lvt", 0.349, 0.6, 0.2, 125, 12.0)


# PASSIVES

def test_passive_corners_in_order():
    passives = Passives.load(TABLES / "passives.parquet")
    for temp in GRID.temperatures:
        low, nominal, high = (passives.resistance(corner, temp, 1.41, 20.0) for corner in ("low", "nom", "high"))
        assert low < nominal < high
    low, nominal, high = (passives.capacitance(corner, 10.0, 10.0) for corner in ("low", "nom", "high"))
    assert low < nominal < high


def test_resistance_against_hand_calculation():
    # The kit's nominal res_high_po body is 325 ohm/sq at 30 C with tc1 and tc2 of
    # the generic poly body; the heads add about 2 x 345.8 ohm / (w + 0.1558 um)
    passives = Passives.load(TABLES / "passives.parquet")
    found = passives.resistance("nom", 27, 1.41, 80.0)
    assert found == pytest.approx(325 * 80.0 / 1.41, rel=0.05)


def test_mim_density_against_kit():
    # The kit gives 2 fF/um2 at the nominal corner, 2.23 at high and 1.78 at low
    passives = Passives.load(TABLES / "passives.parquet")
    frame = passives.frame
    density = frame[frame["device"] == "cap_mim_m3_1"].set_index("corner")["ff_per_um2"]
    assert density["nom"] == pytest.approx(2.0, rel=0.01)
    assert density["high"] == pytest.approx(2.23, rel=0.01)
    assert density["low"] == pytest.approx(1.78, rel=0.01)
