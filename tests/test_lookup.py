import itertools
import math

import numpy as np
import pandas as pd
import pytest

from jurna.characterise.lookup import QUANTITIES, CornerTable, LookupRangeError
from jurna.characterise.tables import COLUMNS, TableError, write_table

LENGTHS = {"nfet_01v8_lvt": (0.5, 2.0), "pfet_01v8_lvt": (1.0, 4.0)}
VDS = (0.3, 0.9)
VSB = (0.0, 0.4)
TEMPS = (-40.0, 27.0)
VGS = np.round(np.arange(-0.2, 1.2 + 1e-9, 0.05), 6)
W_UM = 2.0
SCALES = {"gm": 1e-4, "gds": 1e-6, "gmb": 2e-5, "cgg": 1e-15, "cgd": 2e-16, "cdg": 1e-16, "cdd": 3e-16,
          "sid": 1e-23, "sfl_1k": 1e-20, "gm_gds": 50.0, "ft": 1e9, "gamma": 0.8, "fco": 1e5,
          "ef": 1.0, "vth": 0.4, "vdsat": 0.1}
PER_WIDTH = ["gm", "gds", "gmb", "cgg", "cgd", "cdg", "cdd", "sid", "sfl_1k"]


# SYNTHETIC CORNER

def tent(curve):
    """Peak gm/ID, its VGS and the slope of the strong-inversion side, which
    ends at 3 S/A plus VDS on the top VGS."""
    height = 24 + 2 * math.log(curve["l_um"]) + 2 * curve["vds"] - 3 * curve["vsb"] - curve["temp"] / 100
    top = 0.2 if curve["l_um"] == LENGTHS[curve["device"]][0] else 0.35
    return height, top, (height - 3 - curve["vds"]) / (VGS[-1] - top)


def tent_gm_id(vgs, curve):
    height, top, fall = tent(curve)
    return np.where(vgs < top, height - 30 * (top - vgs), height - fall * (vgs - top))


def current_density(vgs, curve):
    return 1e-6 * np.exp(10 * (vgs - 0.5) - curve["vsb"]) * (1 + curve["vds"]) / curve["l_um"]


def linear(name, vgs, curve):
    offset = 0.5 if curve["device"].startswith("pfet") else 0.0
    return SCALES[name] * (2 + vgs + 0.1 * curve["l_um"] + 0.2 * curve["vds"] + 0.3 * curve["vsb"]
                           + 0.001 * curve["temp"] + offset)


def curves():
    for device, lengths in LENGTHS.items():
        for l_um, vsb, vds, temp in itertools.product(lengths, VSB, VDS, TEMPS):
            yield {"device": device, "l_um": l_um, "vsb": vsb, "vds": vds, "temp": temp}


def make_frame(gm_id=tent_gm_id):
    parts = []
    for curve in curves():
        part = pd.DataFrame({"vgs": VGS, **curve, "w_um": W_UM, "fingers": 1})
        part["gm_id"] = gm_id(VGS, curve)
        part["id_w"] = current_density(VGS, curve)
        part["id"] = part["id_w"] * W_UM
        for name in SCALES:
            part[name] = linear(name, VGS, curve) * (W_UM if name in PER_WIDTH else 1.0)
        parts.append(part)
    return pd.concat(parts, ignore_index=True)[COLUMNS]


def expected_at(vgs, curve):
    point = {"vgs": vgs, "gm_id": float(tent_gm_id(vgs, curve)), "id_w": float(current_density(vgs, curve))}
    for name in SCALES:
        point[f"{name}_w" if name in PER_WIDTH else name] = linear(name, vgs, curve)
    return point


def design_vgs(curve, gm_id):
    height, top, fall = tent(curve)
    return top + (height - gm_id) / fall


def predict_vgs(curve, id_w):
    return 0.5 + (math.log(id_w * curve["l_um"] / (1e-6 * (1 + curve["vds"]))) + curve["vsb"]) / 10


def average(points):
    mean = {name: sum(point[name] for point in points) / len(points) for name in points[0]}
    mean["sid_gm"] = mean["sid_w"] / mean["gm_w"]
    return mean


def assert_point(found, expected, rel=1e-9):
    assert set(found) == set(QUANTITIES)
    for name in expected:
        assert found[name] == pytest.approx(expected[name], rel=rel, abs=1e-30), name


@pytest.fixture(scope="module")
def table():
    return CornerTable(make_frame(), {"process": "tt"})


BIAS = dict(device="nfet_01v8_lvt", l_um=0.5, vds=0.3, vsb=0.0, temp=27.0)


# INTERPOLATION

def test_on_grid_point_returns_the_row(table):
    frame = make_frame()
    row = frame[(frame["device"] == "nfet_01v8_lvt") & (frame["l_um"] == 0.5) & (frame["vds"] == 0.3)
                & (frame["vsb"] == 0.0) & (frame["temp"] == 27.0) & np.isclose(frame["vgs"], 0.6)].iloc[0]
    expected = {name: row[name] for name in ["vgs", "gm_id", "id_w", "gm_gds", "ft", "gamma", "fco", "ef",
                                             "vth", "vdsat"]}
    expected.update({f"{name}_w": row[name] / row["w_um"] for name in PER_WIDTH})
    expected["sid_gm"] = row["sid"] / row["gm"]
    assert_point(table.design(**BIAS, gm_id=row["gm_id"]), expected)
    assert_point(table.predict(**BIAS, id_w=row["id_w"]), expected)


# The table keeps each prediction, so a caller that changes the point it got
# must not change the next answer, and a query that raised raises again
def test_a_repeated_prediction_is_a_fresh_copy():
    table = CornerTable(make_frame(), {"process": "tt"})
    first = table.predict(**BIAS, id_w=1e-6)
    expected = dict(first)
    first["gds_w"] = 0.0
    again = table.predict(**BIAS, id_w=1e-6)
    assert again == expected and again is not first
    assert table.predict(**dict(BIAS, vds=0.6), id_w=1e-6) != expected
    for _ in range(2):
        with pytest.raises(LookupRangeError, match="outside"):
            table.predict(**BIAS, id_w=1e3)


MIDWAY = {"l_um": {"l_um": 1.0}, "vds": {"vds": 0.6}, "vsb": {"vsb": 0.2},
          "all": {"l_um": 1.0, "vds": 0.6, "vsb": 0.2}}


def neighbours(query):
    device = query["device"]
    options = {"l_um": LENGTHS[device], "vds": VDS, "vsb": VSB}
    axes = {name: (query[name],) if query[name] in values else values for name, values in options.items()}
    return [{"device": device, "temp": query["temp"], "l_um": l_um, "vds": vds, "vsb": vsb}
            for l_um, vds, vsb in itertools.product(axes["l_um"], axes["vds"], axes["vsb"])]


@pytest.mark.parametrize("axis", MIDWAY)
def test_design_midway(table, axis):
    query = dict(BIAS, **MIDWAY[axis])
    found = table.design(**query, gm_id=12.0)
    expected = average([expected_at(design_vgs(curve, 12.0), curve) for curve in neighbours(query)])
    assert len(neighbours(query)) == 2 ** len(MIDWAY[axis])
    assert_point(found, expected)


@pytest.mark.parametrize("axis", MIDWAY)
def test_predict_midway(table, axis):
    query = dict(BIAS, **MIDWAY[axis])
    found = table.predict(**query, id_w=3e-6)
    expected = average([expected_at(predict_vgs(curve, 3e-6), curve) for curve in neighbours(query)])
    assert_point(found, expected)


def test_length_weight_is_logarithmic(table):
    query = dict(BIAS, device="pfet_01v8_lvt", l_um=2.0)
    found = table.peak(**query)
    heights = [tent(curve)[0] for curve in neighbours(query)]
    assert found["gm_id"] == pytest.approx(sum(heights) / 2, rel=1e-12)
    assert found["vgs"] == pytest.approx((0.2 + 0.35) / 2, rel=1e-12)


# PEAK AND BRANCH

ORDERS = {
    "sorted": lambda frame: frame,
    "reversed": lambda frame: frame.iloc[::-1].reset_index(drop=True),
    "shuffled": lambda frame: frame.sample(frac=1.0, random_state=7).reset_index(drop=True),
}


@pytest.mark.parametrize("order", ORDERS)
def test_peak_of_each_curve(order):
    table = CornerTable(ORDERS[order](make_frame()), {"process": "tt"})
    for curve in curves():
        height, top, _ = tent(curve)
        found = table.peak(**curve)
        assert found["gm_id"] == pytest.approx(height, rel=1e-12)
        assert found["vgs"] == pytest.approx(top, abs=1e-12)


@pytest.mark.parametrize("order", ORDERS)
def test_design_takes_the_strong_inversion_side(order):
    table = CornerTable(ORDERS[order](make_frame()), {"process": "tt"})
    for curve in curves():
        height, top, _ = tent(curve)
        found = table.design(**curve, gm_id=height - 1.5)
        assert found["vgs"] == pytest.approx(design_vgs(curve, height - 1.5), rel=1e-9)
        assert found["vgs"] > top


def two_bumps(vgs, curve):
    """Bumps of 22 and 18 S/A at VGS 0 and 0.4, the higher one first on the
    short device and last on the long one."""
    first, second = (22.0, 18.0) if curve["l_um"] == LENGTHS[curve["device"]][0] else (18.0, 22.0)
    return np.maximum(first - 40 * np.abs(vgs), second - 40 * np.abs(vgs - 0.4))


@pytest.mark.parametrize("order", ORDERS)
def test_higher_of_two_bumps_is_the_peak(order):
    table = CornerTable(ORDERS[order](make_frame(two_bumps)), {"process": "tt"})
    short, long = dict(BIAS, l_um=0.5), dict(BIAS, l_um=2.0)
    assert table.peak(**short) == pytest.approx({"gm_id": 22.0, "vgs": 0.0})
    assert table.peak(**long) == pytest.approx({"gm_id": 22.0, "vgs": 0.4})
    assert table.design(**short, gm_id=20.0)["vgs"] == pytest.approx(0.05)
    assert table.design(**long, gm_id=20.0)["vgs"] == pytest.approx(0.45)
    with pytest.raises(LookupRangeError, match=r"gm_id = 16 S/A is reached at 3 VGS values .* L = 0\.5 um"):
        table.design(**short, gm_id=16.0)


# RANGE

def lowest_gm_id(curve):
    return float(tent_gm_id(VGS[-1], curve))


OUTSIDE = [
    (dict(l_um=0.45), r"l_um = 0\.45 um is outside the table's 0\.5 to 2 um for nfet_01v8_lvt \(tt\)"),
    (dict(l_um=2.1), r"l_um = 2\.1 um is outside the table's 0\.5 to 2 um"),
    (dict(device="pfet_01v8_lvt", l_um=0.5), r"l_um = 0\.5 um is outside the table's 1 to 4 um for pfet_01v8_lvt"),
    (dict(vds=0.29), r"vds = 0\.29 V is outside the table's 0\.3 to 0\.9 V"),
    (dict(vds=0.91), r"vds = 0\.91 V is outside the table's 0\.3 to 0\.9 V"),
    (dict(vsb=-0.01), r"vsb = -0\.01 V is outside the table's 0 to 0\.4 V"),
    (dict(vsb=0.41), r"vsb = 0\.41 V is outside the table's 0 to 0\.4 V"),
    (dict(temp=30.0), r"temp = 30 C is not a tabled temperature \(-40, 27\)"),
    (dict(temp=125.0), r"temp = 125 C is not a tabled temperature"),
    (dict(vsb=math.nan), r"vsb = nan V is not a number"),
]


@pytest.mark.parametrize("change, message", OUTSIDE)
@pytest.mark.parametrize("lookup", ["design", "predict", "peak"])
def test_past_an_axis_end_raises(table, change, message, lookup):
    arguments = {"design": {"gm_id": 12.0}, "predict": {"id_w": 3e-6}, "peak": {}}[lookup]
    with pytest.raises(LookupRangeError, match=message):
        getattr(table, lookup)(**dict(BIAS, **change), **arguments)


AXIS_ENDS = [dict(l_um=0.5), dict(l_um=2.0), dict(vds=0.3), dict(vds=0.9), dict(vsb=0.0), dict(vsb=0.4),
             dict(temp=-40.0), dict(device="pfet_01v8_lvt", l_um=1.0), dict(device="pfet_01v8_lvt", l_um=4.0)]


@pytest.mark.parametrize("change", AXIS_ENDS)
def test_on_an_axis_end_passes(table, change):
    curve = dict(BIAS, **change)
    assert table.design(**curve, gm_id=12.0)["vgs"] == pytest.approx(design_vgs(curve, 12.0), rel=1e-9)
    assert table.predict(**curve, id_w=3e-6)["vgs"] == pytest.approx(predict_vgs(curve, 3e-6), rel=1e-9)


def test_gm_id_ends(table):
    height, top, _ = tent(BIAS)
    assert table.design(**BIAS, gm_id=height)["vgs"] == pytest.approx(top, abs=1e-12)
    assert table.design(**BIAS, gm_id=lowest_gm_id(BIAS))["vgs"] == pytest.approx(VGS[-1], abs=1e-12)
    with pytest.raises(LookupRangeError, match=r"gm_id = 22\.\d+ S/A is above the peak of 22\.\d+ S/A .* L = 0\.5 um"):
        table.design(**BIAS, gm_id=height + 1e-3)
    with pytest.raises(LookupRangeError, match=r"gm_id = \S+ S/A is below the lowest reached on the strong-inversion"):
        table.design(**BIAS, gm_id=lowest_gm_id(BIAS) - 1e-3)


def test_id_w_ends(table):
    low, high = current_density(VGS[0], BIAS), current_density(VGS[-1], BIAS)
    assert table.predict(**BIAS, id_w=low)["vgs"] == pytest.approx(VGS[0], abs=1e-12)
    assert table.predict(**BIAS, id_w=high)["vgs"] == pytest.approx(VGS[-1], abs=1e-12)
    for id_w in (low * 0.999, high * 1.001):
        with pytest.raises(LookupRangeError, match=r"id_w = \S+ A/um is outside the \S+ to \S+ A/um reached on"):
            table.predict(**BIAS, id_w=id_w)


def test_neighbour_that_cannot_reach_the_target_is_named(table):
    short, long = tent(BIAS)[0], tent(dict(BIAS, l_um=2.0))[0]
    assert short < 24.0 < long
    with pytest.raises(LookupRangeError, match=r"above the peak .* nfet_01v8_lvt L = 0\.5 um, VDS = 0\.3 V"):
        table.design(**dict(BIAS, l_um=1.0), gm_id=24.0)


def test_unknown_device_names_the_devices_held(table):
    with pytest.raises(LookupRangeError, match=r"'nfet_05v0_nvt' .* holds nfet_01v8_lvt, pfet_01v8_lvt"):
        table.design(**dict(BIAS, device="nfet_05v0_nvt"), gm_id=12.0)


def test_missing_noise_raises_naming_the_quantity():
    frame = make_frame()
    frame.loc[frame["vgs"] < 0.0, "sid"] = np.nan
    table = CornerTable(frame, {"process": "tt"})
    assert math.isfinite(table.predict(**BIAS, id_w=current_density(0.0, BIAS))["sid_w"])
    with pytest.raises(LookupRangeError, match=r"sid_w is nan at VGS = -0\.0\d+ V on nfet_01v8_lvt L = 0\.5 um"):
        table.predict(**BIAS, id_w=current_density(-0.02, BIAS))


# ROUND TRIP

@pytest.mark.parametrize("curve", list(curves())[::5], ids=str)
@pytest.mark.parametrize("gm_id", [6.0, 10.0, 15.0])
def test_round_trip_on_grid(table, curve, gm_id):
    designed = table.design(**curve, gm_id=gm_id)
    predicted = table.predict(**curve, id_w=designed["id_w"])
    assert predicted["gm_id"] == pytest.approx(gm_id, rel=1e-9)
    assert predicted["vgs"] == pytest.approx(designed["vgs"], rel=1e-9)


def test_round_trip_between_curves(table):
    """Off the grid each neighbour curve is inverted on its own, so the two
    lookups agree only to a few percent, set by the spread of the neighbours."""
    query = dict(BIAS, l_um=1.0, vds=0.6, vsb=0.2)
    designed = table.design(**query, gm_id=12.0)
    assert table.predict(**query, id_w=designed["id_w"])["gm_id"] == pytest.approx(12.0, rel=0.05)


# TABLE FILES

@pytest.fixture
def written(tmp_path):
    path = tmp_path / "tt.parquet"
    write_table(make_frame(), path, {"process": "tt", "columns": COLUMNS})
    return path


def test_written_table_loads(written):
    table = CornerTable.load(written)
    assert table.devices == ["nfet_01v8_lvt", "pfet_01v8_lvt"]
    assert table.axes("pfet_01v8_lvt")["l_um"] == (1.0, 4.0)
    assert table.peak(**BIAS)["gm_id"] == pytest.approx(tent(BIAS)[0], rel=1e-12)


def test_missing_table_raises(tmp_path):
    with pytest.raises(TableError, match="missing"):
        CornerTable.load(tmp_path / "ss.parquet")


def test_truncated_table_raises(written):
    written.write_bytes(written.read_bytes()[: written.stat().st_size // 2])
    with pytest.raises(TableError, match="cut or garbled"):
        CornerTable.load(written)


def test_garbled_table_raises(tmp_path):
    path = tmp_path / "tt.parquet"
    path.write_bytes(b"PAR1" + bytes(range(256)) * 8 + b"PAR1")
    with pytest.raises(TableError, match="cut or garbled"):
        CornerTable.load(path)


def test_repeated_curve_is_refused():
    frame = make_frame()
    with pytest.raises(TableError, match="more than once"):
        CornerTable(pd.concat([frame, frame.iloc[:3]], ignore_index=True))


def test_incomplete_grid_is_refused():
    frame = make_frame()
    gap = (frame["device"] == "pfet_01v8_lvt") & (frame["l_um"] == 4.0) & (frame["vds"] == 0.9) \
        & (frame["vsb"] == 0.4) & (frame["temp"] == 27.0)
    with pytest.raises(TableError, match=r"no curve for pfet_01v8_lvt L = 4 um, VDS = 0\.9 V, VSB = 0\.4 V, 27 C"):
        CornerTable(frame[~gap])
