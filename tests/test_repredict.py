import json
from pathlib import Path

import pytest

from jurna.check.repredict import PredictionError, repredict
from jurna.sizer.corners import load_limits
from jurna.sizer.design import design_from_data
from jurna.sizer.devices import SizingError

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "build/tables"
LIMITS = ROOT / "signoff/r2r_opamp.limits.toml"
SIZING = ROOT / "build/sizing.json"
KEYS = {"gbw": "gbw_mhz", "noise_1k": "noise_1k_nv", "noise_100k": "noise_100k_nv"}


# The module's tests share its fixtures on one xdist worker
pytestmark = pytest.mark.xdist_group("repredict")


@pytest.fixture(scope="module")
def sizing():
    assert SIZING.is_file(), "build/sizing.json is missing: make netlist runs before pytest"
    return json.loads(SIZING.read_text())


@pytest.fixture(scope="module")
def corners():
    return [corner.name for corner in load_limits(LIMITS).corners]


@pytest.fixture(scope="module")
def again(sizing, corners):
    return repredict(sizing, TABLES, LIMITS, corners, 0.75)


def test_the_prediction_again_equals_the_sizers_at_every_corner(sizing, corners, again):
    stored = sizing["predictions"]
    assert sorted(stored) == sorted(corners)
    for corner in corners:
        for figure, key in KEYS.items():
            assert again.figures[figure, corner] == pytest.approx(stored[corner][key], rel=1e-12, abs=0), (corner, key)


def test_the_shares_add_up_to_their_total(again):
    for label in ("1k", "100k"):
        power = sum(value ** 2 for (where, _), value in again.shares.items() if where == label)
        assert power == pytest.approx(again.totals[label] ** 2, rel=1e-12)


def test_both_pairs_run_at_the_shares_common_mode(again):
    devices = {device for _, device in again.shares}
    assert {"MP1", "MP2", "MN1", "MN2", "MP3", "MP4", "MN3", "MN4"} <= devices


def test_the_stored_predictions_are_never_read(sizing, corners):
    garbled = dict(sizing, predictions={"tt": {"gbw_mhz": -1.0}})
    prediction = repredict(garbled, TABLES, LIMITS, ["tt"], 0.75)
    assert prediction.figures["gbw", "tt"] == pytest.approx(sizing["predictions"]["tt"]["gbw_mhz"], rel=1e-12)


def test_the_built_tail_is_the_one_predicted(sizing):
    """A quarter of the tail's bias units gives the GBW of a quarter of the
    pairs' current, far below the design's."""
    cut = json.loads(json.dumps(sizing))
    cut["units"]["MPT"] = sizing["units"]["MPT"] / 4
    full = repredict(sizing, TABLES, LIMITS, ["tt"], 0.75).figures["gbw", "tt"]
    quarter = repredict(cut, TABLES, LIMITS, ["tt"], 0.75).figures["gbw", "tt"]
    assert quarter < 0.5 * full


@pytest.mark.parametrize("change, words", [
    (lambda data: data.pop("units"), "holds no units"),
    (lambda data: data["devices"]["MPT"].update(fingers=0), "MPT has 0 fingers"),
    (lambda data: data["devices"]["MPT"].update(l_um="long"), "is garbled"),
    (lambda data: data["devices"]["MPT"].pop("gate"), "is garbled"),
    (lambda data: data["units"].update(MPX=4), "name no device"),
    (lambda data: data["feeders"].update(vbnc="MPX"), "which are no devices"),
])
def test_a_garbled_design_fails(sizing, change, words):
    data = json.loads(json.dumps(sizing))
    change(data)
    with pytest.raises(SizingError, match=words):
        design_from_data(data)
    with pytest.raises(PredictionError, match=words):
        repredict(data, TABLES, LIMITS, ["tt"], 0.75)


def test_a_missing_table_fails(sizing, tmp_path):
    with pytest.raises(PredictionError, match="ss.parquet"):
        repredict(sizing, tmp_path, LIMITS, ["ss_hot"], 0.75)


def test_a_corner_that_the_limits_lack_fails(sizing):
    with pytest.raises(PredictionError, match="nokit is no corner"):
        repredict(sizing, TABLES, LIMITS, ["nokit"], 0.75)
