import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from jurna.characterise.lookup import CornerTable
from jurna.characterise.passives import Passives
from jurna.layout import layers as ly
from jurna.layout.access import TRACK, access_points
from jurna.layout.group import GroupError
from jurna.layout.resistor import ResistorSpec, drawn_size, resistor_spec, schematic, write_resistor
from jurna.sizer.design import (RESISTOR, SIZING_TEMP, UNIT, design_from_data, resistor_ohms, segment_length,
                                split_resistor)
from jurna.sizer.devices import SizingError, core_resistance
from jurna.sizer.netlist import amplifier_lines

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "build/tables"
SIZING = ROOT / "build/sizing.json"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
VDD = 1.5

# THE KIT'S MODEL CARD OF RES_HIGH_PO AT TT
# continuous/models_resistors.spice draws every instance as a head rhead of
# rhead_ps / (weff + 0.1558 um) in series with a body of leff = l + 0.247 um.
# At tt sw_polycd is 0, so weff = w - 0.001 um, and the body's 325 Ohm/sq
# (parameters_res_nom.spice) holds at tnom = 30 C with the generic poly tc1, tc2.
RHEAD_PS = 345.8312
HEAD_WIDEN_UM = 0.1558
LEFF_EXTRA_UM = 0.247
BODY_DW_UM = -0.001
SHEET_30C = 325.0
TC1, TC2 = 0.514e-3, 0.122e-5
TEMP = 27.0


def hand_head(w_um):
    return RHEAD_PS / (w_um + BODY_DW_UM + HEAD_WIDEN_UM)


def hand_body_per_um(w_um):
    delta = TEMP - 30.0
    return SHEET_30C * (1 + TC1 * delta + TC2 * delta ** 2) / (w_um + BODY_DW_UM)


def hand_resistance(w_um, l_um):
    return hand_head(w_um) + hand_body_per_um(w_um) * (l_um + LEFF_EXTRA_UM)


@pytest.fixture(scope="module")
def sizing():
    assert SIZING.is_file(), "build/sizing.json is missing: make netlist runs before pytest"
    return json.loads(SIZING.read_text())


@pytest.fixture(scope="module")
def spec(sizing):
    return resistor_spec(sizing["resistor"])


@pytest.fixture(scope="module")
def passives():
    return Passives.load(TABLES / "passives.parquet")


# THE KIT'S HEAD

def test_the_model_card_holds_the_numbers_of_the_hand_calculation():
    card = (KIT / "continuous/models_resistors.spice").read_text()
    start = card.index(".subckt  sky130_fd_pr__res_high_po ")
    body = card[start:card.index(".ends sky130_fd_pr__res_high_po", start)]
    assert re.search(rf"rhead_ps = {RHEAD_PS}\b", body)
    assert "leff = {l+0.247}" in body
    assert "rhead r0 rb rhead_model w = {weff+0.1558} l = 1" in body
    assert "rbody_dw = {-0.001+sw_polycd*2e6}" in body
    nominal = (KIT / "continuous/parameters_res_nom.spice").read_text()
    assert "sw_sky130_fd_pr__res_high_po_rs = {325.0+corner_factor*0.0}" in nominal
    assert "sw_poly_head_res = {1.0+corner_factor*0.0}" in nominal
    assert hand_head(1.41) == pytest.approx(221.0, abs=0.1)


def run_ngspice(folder, deck):
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset numdgt=10\n")
    (folder / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return {name: float(value) for name, value in re.findall(r"^v\((\w+)\)\s*=\s*(\S+)", done.stdout, re.M)}


def test_the_segments_simulate_their_heads_above_one_resistor(spec, tmp_path):
    """The drawn segments against one instance of their whole length, with
    1 uA through each, in one run that loads the models once."""
    (tmp_path / "r1.spice").write_text(schematic(spec))
    whole = spec.segments * spec.l_um
    deck = "\n".join([
        "* r1 against one res_high_po of the same length",
        f".lib {KIT}/sky130.lib.spice tt",
        ".include r1.spice",
        f"xsplit split 0 {spec.cell}",
        f"xwhole whole 0 0 sky130_fd_pr__res_high_po w={spec.w_um:g} l={whole:.4f}",
        "isplit 0 split 1e-6",
        "iwhole 0 whole 1e-6",
        ".control", "op", "print v(split) v(whole)", ".endc", ".end", ""])
    volts = run_ngspice(tmp_path, deck)
    split, single = volts["split"] / 1e-6, volts["whole"] / 1e-6

    # Each segment past the first adds a head and the 0.247 um of body that
    # the model adds to every instance
    extra = hand_head(spec.w_um) + hand_body_per_um(spec.w_um) * LEFF_EXTRA_UM
    assert split - single == pytest.approx((spec.segments - 1) * extra, rel=1e-3)
    assert (split - single) / (spec.segments - 1) == pytest.approx(221.0 + 56.9, abs=0.5)
    assert split == pytest.approx(spec.segments * hand_resistance(spec.w_um, spec.l_um), rel=1e-4)
    assert single == pytest.approx(hand_resistance(spec.w_um, whole), rel=1e-4)


# THE SIZER'S SEGMENTS

def test_the_segments_give_the_target_resistance_at_tt(sizing, spec, passives):
    table = CornerTable.load(TABLES / "tt.parquet")
    design = design_from_data(sizing)
    target = core_resistance(table, design.devices, UNIT, VDD, SIZING_TEMP)
    assert sizing["resistor"]["ohms_tt"] == pytest.approx(target, rel=1e-9)
    drawn = spec.segments * passives.resistance("nom", SIZING_TEMP, spec.w_um, spec.l_um)
    assert drawn == pytest.approx(target, rel=1e-3)
    assert resistor_ohms(passives, "nom", SIZING_TEMP, design.resistor) == pytest.approx(drawn, rel=1e-12)
    assert sizing["predictions"]["tt"]["unit_ua"] == pytest.approx(UNIT * 1e6, rel=1e-3)


def test_the_table_holds_the_kit_head(passives):
    # The table's head at L = 0 is the kit's head and its 0.247 um of body
    head = passives.resistance("nom", TEMP, 1.41, 0.0)
    assert head == pytest.approx(hand_resistance(1.41, 0.0), rel=2e-3)


def test_the_segment_count_draws_the_squarest_group(sizing, spec, passives):
    ohms = sizing["resistor"]["ohms_tt"]
    assert split_resistor(passives, ohms, SIZING_TEMP) == sizing["resistor"]

    def skew(count):
        length = segment_length(passives, ohms / count, SIZING_TEMP)
        width, height = drawn_size(ResistorSpec(**RESISTOR, l_um=length, segments=count))
        return abs(math.log(width / height))

    assert spec.segments > 1
    assert skew(spec.segments) <= min(skew(spec.segments - 1), skew(spec.segments + 1))


def test_the_netlist_writes_the_segments(sizing, spec):
    lines = amplifier_lines(design_from_data(sizing), "test")
    found = [line for line in lines if line.startswith("XR1")]
    assert found == schematic(spec).splitlines()[2:-1]
    assert found[0] == f"XR1_1 nr r1_1 VSS sky130_fd_pr__res_high_po W=1.41 L={spec.l_um:g}"
    assert found[-1] == (f"XR1_{spec.segments} r1_{spec.segments - 1} VSS VSS sky130_fd_pr__res_high_po "
                         f"W=1.41 L={spec.l_um:g}")


# THE DRAWN GROUP

SPECS = [ResistorSpec("R1", "nr", "VSS", "VSS", 1.41, 18.825, 13),
         ResistorSpec("R1", "nr", "VSS", "VSS", 1.41, 20.495, 12),
         ResistorSpec("R2", "a", "VSS", "VSS", 0.69, 3.005, 1),
         ResistorSpec("R3", "a", "b", "VSS", 2.85, 7.5, 4)]


def written(spec, folder):
    gds, _ = write_resistor(spec, folder, folder)
    layout = kdb.Layout()
    layout.read(str(gds))
    return layout, layout.top_cell()


def shapes(layout, cell, spec):
    return list(cell.shapes(layout.layer(*spec)).each())


@pytest.mark.parametrize("spec", SPECS, ids=lambda spec: f"{spec.name}x{spec.segments}")
def test_every_shape_lies_on_the_grid(spec, tmp_path):
    layout, cell = written(spec, tmp_path)
    assert layout.dbu == pytest.approx(0.001)
    count = 0
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each():
            count += 1
            if shape.is_text():
                points = [shape.text_pos]
            else:
                points = list(shape.polygon.each_point_hull())
            for point in points:
                assert point.x % ly.GRID == 0 and point.y % ly.GRID == 0, (layout.get_info(index), point)
    assert count > 20 * spec.segments


@pytest.mark.parametrize("spec", SPECS, ids=lambda spec: f"{spec.name}x{spec.segments}")
def test_the_segments_are_straight_and_joined_end_to_end(spec, tmp_path):
    layout, cell = written(spec, tmp_path)
    bodies = [shape.box for shape in shapes(layout, cell, ly.POLY_RES)]
    assert len(bodies) == spec.segments
    assert {(box.width(), box.height()) for box in bodies} == {(round(spec.w_um * 1000), round(spec.l_um * 1000))}
    assert kdb.Region(cell.begin_shapes_rec(layout.layer(*ly.POLY))).merged().count() == spec.segments

    # One met1 piece for each joint, one for plus, and the ring with minus where minus is the body
    metal = kdb.Region(cell.begin_shapes_rec(layout.layer(*ly.MET1))).merged()
    ends = 2 if spec.minus == spec.body else 3
    assert metal.count() == spec.segments - 1 + ends

    labels = sorted(shape.text_string for shape in shapes(layout, cell, ly.MET1_LABEL))
    assert labels == sorted(spec.nets() + ([] if spec.minus == spec.body else [spec.body]))
    pins = kdb.Region(cell.begin_shapes_rec(layout.layer(*ly.MET1_PIN))).merged()
    assert pins.count() == len(spec.ports)


def test_the_ring_closes_around_the_segments(spec, tmp_path):
    layout, cell = written(spec, tmp_path)
    tap = kdb.Region(cell.begin_shapes_rec(layout.layer(*ly.TAP))).merged()
    poly = kdb.Region(cell.begin_shapes_rec(layout.layer(*ly.POLY)))
    rings = list(tap.each())
    assert len(rings) == 1 and rings[0].holes() == 1
    inside = kdb.Region(rings[0].bbox()) - tap
    assert poly.inside(inside).count() == poly.count() == spec.segments
    assert (tap.sized(480 - 5) & poly).is_empty()


# Each end's pin and the ring's reach the outline on met2, the plus end
# towards the left and the minus end towards the right over the ring
@pytest.mark.parametrize("spec", SPECS, ids=lambda spec: f"{spec.name}x{spec.segments}")
def test_the_end_pins_reach_the_outline_on_a_track(spec, tmp_path):
    layout, cell = written(spec, tmp_path)
    found, missing = access_points(cell)
    assert missing == {}
    assert set(found) == set(spec.ports)
    assert "left" in {access.side for access in found[spec.plus]}
    if spec.minus != spec.body:
        assert "right" in {access.side for access in found[spec.minus]}
    for points in found.values():
        for access in points:
            centre = access.landing.center()
            assert (centre.x if access.side in ("top", "bottom") else centre.y) % TRACK == 0


def test_the_schematic_has_the_cells_ports(spec):
    text = schematic(spec)
    assert ".subckt r1 nr VSS\n" in text
    assert text.count("sky130_fd_pr__res_high_po") == spec.segments


# A GARBLED RESISTOR ENTRY

GARBLED = [
    (lambda entry: entry.pop("segments"), "has no segments"),
    (lambda entry: entry.update(segments=0), "0 segments"),
    (lambda entry: entry.update(segments="13"), "'13' segments"),
    (lambda entry: entry.update(segments=True), "True segments"),
    (lambda entry: entry.update(l_um=18.8251), "off the 5 nm grid"),
    (lambda entry: entry.update(l_um="long"), "is no length"),
    (lambda entry: entry.update(l_um=float("nan")), "is no length"),
    (lambda entry: entry.update(w_um=1.0), "none of the kit's widths"),
    (lambda entry: entry.update(plus=""), "no net or device name"),
    (lambda entry: entry.update(minus="nr"), "both ends are on nr"),
]


@pytest.mark.parametrize("change, words", GARBLED)
def test_a_garbled_resistor_fails_the_sizing(sizing, change, words):
    data = json.loads(json.dumps(sizing))
    change(data["resistor"])
    with pytest.raises(SizingError, match=words):
        design_from_data(data)
    with pytest.raises(GroupError, match=words):
        resistor_spec(data["resistor"])


@pytest.mark.parametrize("change, words", [
    (lambda data: data.pop("resistor"), "holds no resistor"),
    (lambda data: data.update(resistor=[1.41, 18.825]), "resistor"),
    (lambda data: data["resistor"].update(ohms_tt=-1), "ohms_tt = -1"),
])
def test_a_missing_resistor_fails_the_sizing(sizing, change, words):
    data = json.loads(json.dumps(sizing))
    change(data)
    with pytest.raises(SizingError, match=words):
        design_from_data(data)


def test_a_garbled_resistor_stops_the_layout(sizing, tmp_path):
    data = json.loads(json.dumps(sizing))
    data["resistor"]["segments"] = -2
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(data))
    done = subprocess.run([sys.executable, "-m", "jurna.layout", "--pairs", str(path), "--groups", str(path),
                           "--gds", str(tmp_path / "gds"), "--netlist", str(tmp_path / "netlist")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert "layout: resistor R1: -2 segments" in done.stderr
    assert not (tmp_path / "gds/r1.gds").exists()
