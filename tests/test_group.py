import math
import re
import subprocess

import klayout.db as kdb
import pytest

from jurna import kit
from jurna.kit import KitError
from jurna.layout import layers as ly
from jurna.layout.access import TRACK, access_points
from jurna.layout.check import DeviceKey, check_gds
from jurna.layout.group import (DeviceSpec, GroupError, GroupSpec, arrange, block_sections, build_group,
                                device_junctions, fits, plan_group, ports, schematic, write_group)
from jurna.layout.rows import DUMMY, Gap, RowGeometry, Strip, draw_row, plan_row

N = "nfet_01v8_lvt"
P = "pfet_01v8_lvt"


def device(name, drain, gate, source, body="VSS", model=N, l_um=1.0, fingers=4):
    return DeviceSpec(name, model, l_um, fingers, drain, gate, source, body)


def strip_nets(parts):
    return ["|" if isinstance(part, Gap) else part.net for part in parts if not hasattr(part, "device")]


# ROW GENERATOR

# A and B share VSS, so they abut. C shares no net with B or with the
# dummies, so it sits between two breaks, turned with its source outward.
THREE = {"A": ("a", "VSS"), "B": ("b", "VSS"), "C": ("c", "x")}


def test_three_devices_share_diffusion_where_the_nets_allow():
    parts = plan_row([DUMMY, "A", "A", "B", "B", "C", "C", DUMMY], THREE, "VSS")
    assert strip_nets(parts) == ["VSS", "VSS", "a", "VSS", "b", "VSS", "|", "x", "c", "x", "|", "VSS", "VSS"]
    shared = [part.fingers for part in parts if isinstance(part, Strip)]
    assert shared == [1, 2, 2, 2, 2, 1, 1, 2, 1, 1, 1]


def test_three_devices_draw_three_diffusion_pieces(tmp_path):
    layout = ly.new_layout()
    canvas = ly.Canvas(layout, "row")
    parts = plan_row([DUMMY, "A", "A", "B", "B", "C", "C", DUMMY], THREE, "VSS")
    nets = {"A": "ga", "B": "gb", "C": "ga", DUMMY: "VSS"}
    buses, extent = draw_row(canvas, parts, RowGeometry(l=1000, w=2000), N, nets, "ga",
                             ["VSS", "a", "b", "c", "x"], 0, 0, False)
    diff = kdb.Region(canvas.cell.begin_shapes_rec(layout.layer(*ly.DIFF))).merged()
    poly = kdb.Region(canvas.cell.begin_shapes_rec(layout.layer(*ly.POLY)))
    assert diff.count() == 3
    assert (poly & diff).merged().count() == 8
    assert {net for net, _ in buses} == {"VSS", "a", "b", "c", "x", "ga", "gb"}
    assert extent[0] < 0 < 2000 < extent[1]


def test_a_row_names_only_its_devices():
    with pytest.raises(ValueError, match="Q"):
        plan_row([DUMMY, "Q", DUMMY], THREE, "VSS")


SUM_LIKE = GroupSpec("sum_like", [device("MA", "tn1", "x1", "VDD", "VDD", "pfet_01v8", 1.0, 8),
                                  device("MB", "tn2", "x1", "VDD", "VDD", "pfet_01v8", 1.0, 8),
                                  device("MC", "x1", "vbpc", "tn1", "VDD", P, 2.0, 4),
                                  device("ME", "xp", "vbpc", "tn2", "VDD", P, 2.0, 4)],
                     [["MA", "MB"], ["MC", "ME"]])


@pytest.fixture(scope="module")
def sum_like(tmp_path_factory):
    root = tmp_path_factory.mktemp("groups")
    return write_group(SUM_LIKE, root, root)


def test_every_shape_lies_on_the_grid(sum_like):
    layout = kdb.Layout()
    layout.read(str(sum_like[0]))
    off = []
    for index in layout.layer_indexes():
        for shape in layout.top_cell().shapes(index).each():
            if shape.is_text():
                points = [shape.text.trans.disp]
            else:
                polygon = shape.polygon
                points = list(polygon.each_point_hull())
                for hole in range(polygon.holes()):
                    points += list(polygon.each_point_hole(hole))
            off += [str(point) for point in points if point.x % ly.GRID or point.y % ly.GRID]
    assert off == []


def test_unknown_model_fails():
    spec = GroupSpec("bad", [device("MA", "a", "g", "VSS", model="pfet_01v8_hvt", body="VDD")])
    with pytest.raises(GroupError, match="pfet_01v8_hvt"):
        build_group(spec)


def test_length_without_model_fails():
    spec = GroupSpec("bad", [device("MA", "a", "g", "VDD", "VDD", P, 0.25)])
    with pytest.raises(KitError, match="0.25"):
        build_group(spec)


def test_unknown_kit_fails():
    spec = GroupSpec("bad", [device("MA", "a", "g", "VSS")], kit="nokit")
    with pytest.raises(KitError, match="nokit"):
        build_group(spec)


def test_pdk_root_unset_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        kit.kit_root("sky130")


# FOLDING

def test_exactly_four_times_as_long_as_high_stays():
    assert fits(4 * 10000, 10000)
    assert not fits(4 * 10000 + ly.GRID, 10000)


@pytest.mark.parametrize("fingers", [2, 8, 20, 40, 64, 80])
def test_the_fewest_rows_that_fit_are_chosen(fingers):
    spec = GroupSpec("one", [device("MA", "a", "g", "VSS", l_um=2.0, fingers=fingers)])
    sections = block_sections(spec)[0][2]
    block = plan_group(spec)[0]
    rows = len(block.rows)
    assert fits(block.length, block.height) or rows == fingers
    for fewer in range(1, rows):
        smaller = arrange(spec, "VSS", False, sections, fewer)
        assert smaller is None or not fits(smaller.length, smaller.height)


def test_a_long_pair_folds():
    spec = GroupSpec("pair_like", [device("XA", "DP", "INP", "TAIL", "BODY", P, 2.0, 80),
                                   device("XB", "DN", "INN", "TAIL", "BODY", P, 2.0, 80)], [["XA", "XB"]])
    block = plan_group(spec)[0]
    assert len(block.rows) > 1
    assert fits(block.length, block.height)


# CENTROIDS

def keys(spec, match):
    common = math.gcd(*(spec.device(name).fingers for name in match))
    return {name: DeviceKey("PMOS" if spec.device(name).pmos else "NMOS", spec.device(name).gate,
                            {spec.device(name).drain, spec.device(name).source}, spec.device(name).fingers // common)
            for name in match}


def drawn(tmp_path, spec, counts=None):
    """The group drawn with the given row count for each block, or folded."""
    if counts is None:
        blocks = plan_group(spec)
    else:
        blocks = [arrange(spec, body, pmos, sections, count)
                  for (body, pmos, sections), count in zip(block_sections(spec), counts)]
        assert None not in blocks
    layout, cell = build_group(spec, blocks)
    path = tmp_path / f"{spec.name}.gds"
    layout.write(str(path))
    return path, blocks


MIRROR = GroupSpec("mirror", [device("MA", "a", "g", "VSS", fingers=2), device("MB", "g", "g", "VSS", fingers=2)],
                   [["MA", "MB"]])


# One row, D A B B A D at L = 1 um, strips of 320 nm. A and B share VSS
# and A's outer strips are its drain, so the row is three pieces: each dummy
# of 1640 nm, a break of 270 nm, and A B B A of 5600 nm from 1910 nm, 9420 nm
# in all. A's gates centre at 2730 and 6690 nm from the left end and B's at
# 4050 and 5370 nm, both at 4710 nm, half the row. In y both lie on the
# diffusion's centre line.
def test_centroid_of_one_row_by_hand(tmp_path):
    path, blocks = drawn(tmp_path, MIRROR, [1])
    assert [part.device for part in blocks[0].rows[0].parts if hasattr(part, "device")] == \
        [DUMMY, "MA", "MB", "MB", "MA", DUMMY]
    layout = kdb.Layout()
    layout.read(str(path))
    diff = kdb.Region(layout.top_cell().begin_shapes_rec(layout.layer(*ly.DIFF))).merged()
    assert sorted(piece.bbox().width() for piece in diff.each()) == [1640, 1640, 5600]
    box = diff.bbox()
    assert box.width() == 9420
    result = check_gds(path, [keys(MIRROR, ["MA", "MB"])])
    assert result.failures == []
    for name in ("MA", "MB"):
        x, y = result.centroids[name]
        assert x == pytest.approx(box.left + 4710, abs=1e-6)
        assert y == pytest.approx(box.bottom + 1000, abs=1e-6)


RATIO = GroupSpec("ratio", [device("MS", "a", "g", "VSS", l_um=4.0, fingers=3),
                            device("ML", "b", "g", "VSS", l_um=4.0, fingers=12)], [["MS", "ML"]])
WIDE = GroupSpec("wide", [device("MA", "a", "g", "VSS", fingers=12), device("MB", "b", "g", "VSS", fingers=12)],
                 [["MA", "MB"]])
CASCODES = GroupSpec("cascodes", [device("MC", "x1", "vb", "tn1", l_um=2.0, fingers=8),
                                  device("ME", "xp", "vb", "tn2", l_um=2.0, fingers=8)], [["MC", "ME"]])


# Every kind of pattern that the generator chooses: a palindrome row, pairs
# of rows turned by half a turn, a palindrome middle row between such pairs,
# a lone middle finger for an odd count, devices that share no net, and an
# outer section split above and below the middle one.
@pytest.mark.parametrize("spec, counts", [
    (MIRROR, [1]), (WIDE, [2]), (WIDE, [3]), (WIDE, [4]), (RATIO, [3]), (RATIO, [1]), (CASCODES, [2]),
    (CASCODES, [3]), (SUM_LIKE, [1]), (SUM_LIKE, [2]), (SUM_LIKE, [3])])
def test_every_pattern_shares_its_centroids(tmp_path, spec, counts):
    path, _ = drawn(tmp_path, spec, counts)
    result = check_gds(path, [keys(spec, match) for match in spec.matches])
    assert result.failures == []
    assert all(dx == 0 and dy == 0 for dx, dy in result.offsets.values())


def test_odd_counts_of_a_match_are_refused():
    spec = GroupSpec("odd", [device("MA", "a", "g", "VSS", fingers=157), device("MB", "b", "g", "VSS", fingers=157)],
                     [["MA", "MB"]])
    with pytest.raises(GroupError, match="MA .157. and MB .157. have odd finger counts"):
        plan_group(spec)


def test_two_wells_are_joined_by_their_shared_net(tmp_path):
    spec = GroupSpec("tail_like", [device("MT", "sp", "vbp", "VDD", "VDD", P, 2.0, 8),
                                   device("MS", "nsw", "vsw", "sp", "sp", P, 2.0, 8)])
    path, blocks = drawn(tmp_path, spec)
    assert [block.body for block in blocks] == ["VDD", "sp"]
    result = check_gds(path, [])
    assert result.failures == []


# ACCESS POINTS
# Three blocks: g is shared by the upper two, and VDD, b, c and h are nets
# of the lower blocks only, so they leave on trunks

STACKED = GroupSpec("stacked", [device("MN", "a", "g", "VSS"), device("MP", "b", "g", "VDD", "VDD", P, 1.0, 4),
                                device("MX", "c", "h", "b", "b", P, 1.0, 4)])
TWO_WELLS = GroupSpec("tail_like", [device("MT", "sp", "vbp", "VDD", "VDD", P, 2.0, 8),
                                    device("MS", "nsw", "vsw", "sp", "sp", P, 2.0, 8)])


@pytest.mark.parametrize("spec", [SUM_LIKE, TWO_WELLS, STACKED], ids=lambda spec: spec.name)
def test_every_net_reaches_the_top_edge_on_a_track(spec):
    layout, cell = build_group(spec)
    found, missing = access_points(cell)
    assert missing == {}
    assert set(found) == set(ports(spec))
    for points in found.values():
        tops = [access for access in points if access.side == "top"]
        assert tops
        assert all(access.landing.center().x % TRACK == 0 for access in tops)


def test_the_stacked_blocks_keep_their_checks(tmp_path):
    path, blocks = drawn(tmp_path, STACKED)
    assert [block.body for block in blocks] == ["VSS", "VDD", "b"]
    assert check_gds(path, []).failures == []


# JUNCTION AREAS

# Three fingers of one device between dummies on VSS: the strips run
# VSS VSS | a VSS a VSS VSS. The drain a has one strip alone beside the break
# and one shared by two of its fingers, 2 x 0.64 um2 in all, and the source
# has a whole strip between fingers and half a strip beside the right dummy,
# 0.96 um2. Each strip's perimeter is 2 x (0.32 + 2) = 4.64 um, shared alike.
def test_junction_areas_by_hand():
    spec = GroupSpec("three", [device("MA", "a", "g", "VSS", fingers=3)])
    parts = plan_group(spec)[0].rows[0].parts
    assert strip_nets(parts) == ["VSS", "VSS", "|", "a", "VSS", "a", "VSS", "VSS"]
    values = device_junctions(spec)["MA"]
    assert values["ad"] == pytest.approx(1.28 / 3)
    assert values["as"] == pytest.approx(0.96 / 3)
    assert values["pd"] == pytest.approx(2 * 4.64 / 3)
    assert values["ps"] == pytest.approx(1.5 * 4.64 / 3)


def test_schematic_carries_the_junction_areas():
    text = schematic(GroupSpec("three", [device("MA", "a", "g", "VSS", fingers=3)]))
    line = next(line for line in text.splitlines() if line.startswith("XMA "))
    assert re.search(r"m=3 AD=0.426667 AS=0.32 PD=3.09333 PS=2.32$", line)
    assert ".subckt three a g VSS" in text


# The kit's BSIM4 reports the drain junction as capbd. Its [cbd] is an
# intrinsic term that the areas do not change, so capbd is read here. The
# model of nfet_01v8_lvt at tt has cjs = 1.21e-3 F/m2 with mjs = 0.42197 and
# pbs = 0.7477 V, and cjsws = 3.23e-11 F/m on the perimeter less the gate
# edge (permod = 1) with mjsws = 0.001. At 0.75 V of reverse bias the areas
# of the three-finger case then add 0.4267 um2 x 1.21 fF/um2 x 0.7460 and
# (3.0933 - 2) um x 0.0323 fF/um, 0.420 fF in all.
DECK = """* junction capacitance of one finger
.lib {library} tt
X1 d g 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=1 mult=1 m=1 {areas}
X2 d g 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=1 mult=1 m=1
Vd d 0 0.75
Vg g 0 0.6
.control
op
print @m.x1.msky130_fd_pr__nfet_01v8_lvt[capbd] @m.x2.msky130_fd_pr__nfet_01v8_lvt[capbd]
.endc
.end
"""


def test_ngspice_sees_the_junction_capacitance(tmp_path):
    values = device_junctions(GroupSpec("three", [device("MA", "a", "g", "VSS", fingers=3)]))["MA"]
    areas = " ".join(f"{key.upper()}={values[key]:.6g}" for key in ("ad", "as", "pd", "ps"))
    deck = tmp_path / "junction.sp"
    deck.write_text(DECK.format(library=kit.library_path(), areas=areas))
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=120)
    found = dict(re.findall(r"@m\.(x\d)\.\S+\[capbd\] = (\S+)", run.stdout))
    assert sorted(found) == ["x1", "x2"], run.stdout + run.stderr
    added = float(found["x1"]) - float(found["x2"])
    hand = 0.4267e-12 * 1.21e-3 * (1 + 0.75 / 0.7477) ** -0.42197 + (3.0933 - 2) * 1e-6 * 3.23e-11
    assert hand == pytest.approx(0.420e-15, rel=0.01)
    assert added == pytest.approx(hand, rel=0.03)
