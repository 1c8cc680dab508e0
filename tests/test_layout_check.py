import json
import random
import re
from pathlib import Path

import pytest

from cases.synthetic_access import with_pins
from cases.synthetic_groups import Block, write_group_gds
from cases.synthetic_pairs import slot_rows, write_pair_gds
from jurna.layout import layers as ly
from jurna.layout.__main__ import main as build_main
from jurna.layout.check import CheckError, DeviceKey, check_gds, main, read_matches, run

PAIRS = Path(__file__).resolve().parent / "cases" / "pairs.toml"
ABBA = ["DABBAD", "DBAABD"]


def check(tmp_path, rows, name="pair_syn", **options):
    return check_gds(write_pair_gds(tmp_path / f"{name}.gds", rows, name=name, **options))


# SYMMETRIC PAIR

def test_common_centroid_passes(tmp_path):
    result = check(tmp_path, slot_rows(ABBA))
    assert result.cell == "pair_syn"
    assert result.failures == []
    assert result.offsets == {("A", "B"): (0.0, 0.0)}
    assert result.worst_offset == 0.0


def test_run_reports_pass(tmp_path):
    path = with_pins(write_pair_gds(tmp_path / "pair_syn.gds", slot_rows(ABBA)), ["A", "B", "VSS"])
    ok, lines, results = run([str(path)])
    assert ok, lines
    assert lines[1] == ("pass pair_syn: centroids and gate areas, end dummies and guard ring, and a clear met2 "
                        "corridor to the outline for each of 3 nets (6 access points)")
    assert lines[-2] == "worst centroid offset: 0.0 nm in pair_syn"
    assert lines[-1] == "LAYOUT CHECK PASS"
    assert [result.cell for result in results] == ["pair_syn"]
    assert main([str(path)]) == 0


# CENTROID LIMIT

# One of the four A fingers moves, so the A centroid moves by a quarter of the
# shift. A 40 nm move gives 10 nm, the first grid step past the 5 nm limit.
@pytest.mark.parametrize("shift", [40, -40])
def test_offset_past_limit_fails(tmp_path, shift):
    result = check(tmp_path, slot_rows(ABBA), shifts={(0, 4): shift})
    assert result.offsets == {("A", "B"): (shift / 4, 0.0)}
    assert len(result.failures) == 1
    assert "centroid" in result.failures[0]

    ok, lines, _ = run([str(tmp_path / "pair_syn.gds")])
    assert not ok
    assert lines[-1] == "LAYOUT CHECK FAIL"


@pytest.mark.parametrize("shift", [20, -20])
def test_offset_at_limit_passes(tmp_path, shift):
    result = check(tmp_path, slot_rows(ABBA), shifts={(0, 4): shift})
    assert result.offsets == {("A", "B"): (shift / 4, 0.0)}
    assert result.failures == []


# WORST OFFSET

@pytest.mark.parametrize("low, high", [(0, 40), (40, 80)])
@pytest.mark.parametrize("high_first", [False, True])
def test_worst_offset_names_cell(tmp_path, low, high, high_first):
    paths = [write_pair_gds(tmp_path / f"{name}.gds", slot_rows(ABBA), name=name,
                            shifts={(1, 2): shift})
             for name, shift in (("pair_low", low), ("pair_high", high))]
    if high_first:
        paths.reverse()

    _, lines, results = run([str(path) for path in paths])
    assert lines[-2] == f"worst centroid offset: {high / 4:.1f} nm in pair_high"
    offsets = {result.cell: result.worst_offset for result in results}
    assert offsets == {"pair_low": low / 4, "pair_high": high / 4}


# END DUMMIES

@pytest.mark.parametrize("pattern, end", [("ABBAD", "left"), ("DABBA", "right")])
def test_row_without_end_dummy(tmp_path, pattern, end):
    result = check(tmp_path, slot_rows([pattern, "DBAABD"]))
    assert len(result.failures) == 1
    assert "dummy" in result.failures[0]
    assert end in result.failures[0]


def test_both_rows_without_dummies(tmp_path):
    result = check(tmp_path, slot_rows(["ABBA", "BAAB"]))
    assert len(result.failures) == 4
    assert all("dummy" in failure for failure in result.failures)


# GUARD RING

@pytest.mark.parametrize("side", ["left", "right", "top", "bottom"])
def test_ring_with_gap(tmp_path, side):
    result = check(tmp_path, slot_rows(ABBA), ring_gap=side)
    assert len(result.failures) == 1
    assert "closed ring" in result.failures[0]


@pytest.mark.parametrize("layer", ["li", "met1"])
def test_ring_gap_in_metal_only(tmp_path, layer):
    result = check(tmp_path, slot_rows(ABBA), ring_gap="right", gap_layers=(layer,))
    assert len(result.failures) == 1
    assert f"closed {layer}" in result.failures[0]


# SQUARE GATES

# With L = W the gate's outline says nothing of its orientation, so the check
# must take it from where source and drain lie.
def test_square_gates_pass(tmp_path):
    result = check(tmp_path, slot_rows(ABBA, pitch=3000), l_nm=1000, w_nm=1000)
    assert result.failures == []
    assert result.offsets == {("A", "B"): (0.0, 0.0)}


# UNREADABLE INPUT

def unreadable(tmp_path, form):
    rng = random.Random(7)
    path = tmp_path / "garbled.gds"
    if form == "missing":
        return tmp_path / "absent.gds"
    if form == "noise":
        path.write_bytes(rng.randbytes(4096))
        return path
    data = write_pair_gds(tmp_path / "good.gds", slot_rows(ABBA)).read_bytes()
    if form == "truncated":
        path.write_bytes(data[:len(data) // 2])
    else:
        path.write_bytes(data[:200] + rng.randbytes(len(data) - 200))
    return path


@pytest.mark.parametrize("form, message", [("missing", "no such GDS"),
                                           ("noise", "cannot be read"),
                                           ("truncated", "cannot be read"),
                                           ("body", "cannot be read")])
def test_unreadable_gds(tmp_path, form, message):
    path = str(unreadable(tmp_path, form))
    ok, lines, results = run([path])
    assert not ok
    assert results == []
    assert message in lines[0]
    assert lines[-1] == "LAYOUT CHECK FAIL"
    assert main([path]) != 0


def test_bad_gds_among_good(tmp_path):
    good = write_pair_gds(tmp_path / "pair_syn.gds", slot_rows(ABBA))
    ok, lines, results = run([str(good), str(tmp_path / "absent.gds")])
    assert not ok
    assert [result.cell for result in results] == ["pair_syn"]
    assert lines[-1] == "LAYOUT CHECK FAIL"


def test_no_paths():
    ok, lines, results = run([])
    assert not ok
    assert results == []
    assert lines[-1] == "LAYOUT CHECK FAIL"
    assert main([]) != 0


# HAND CALCULATION

# Two rows of two at W = 1000 nm and L = 150 nm, so every gate weighs the same.
# Row 1 spans y 0 to 1000 and row 2 spans y -3000 to -2000.
#   A: (1500, 500) and (3000 - 10, -2500) -> x = (1500 + 2990) / 2 = 2245, y = -1000
#   B: (3000, 500) and (1500, -2500)      -> x = (3000 + 1500) / 2 = 2250, y = -1000
#   A - B = (-5, 0), which is at the limit and passes.
def test_hand_calculation_two_rows(tmp_path):
    rows = [[("D", 0), ("A", 1500), ("B", 3000), ("D", 4500)],
            [("D", 0), ("B", 1500), ("A", 3000), ("D", 4500)]]
    result = check(tmp_path, rows, l_nm=150, w_nm=1000, row_pitch=3000,
                   shifts={(1, 2): -10})

    a_x = (1500 + 2990) / 2
    b_x = (3000 + 1500) / 2
    y = (500 + -2500) / 2
    assert result.centroids["A"] == pytest.approx((a_x, y), abs=0.01)
    assert result.centroids["B"] == pytest.approx((b_x, y), abs=0.01)
    assert result.offsets[("A", "B")] == pytest.approx((a_x - b_x, 0.0), abs=0.01)
    assert result.offsets[("A", "B")] == pytest.approx((-5.0, 0.0), abs=0.01)
    assert result.failures == []


# One row at W = 1000 nm with unequal gate lengths, so the area weighting
# decides the A centroid. Both sides hold 0.4 um2 of gate.
#   A: L = 300 at x 4000 (300000 nm2), L = 100 at x 6000 + 40 (100000 nm2)
#      x = (300000 * 4000 + 100000 * 6040) / 400000 = 4510
#   B: L = 200 at x 1500 and 7500 (200000 nm2 each)
#      x = (1500 + 7500) / 2 = 4500
#   A - B = (+10, 0), which fails. An unweighted mean of A would give 5020.
def test_hand_calculation_unequal_length(tmp_path):
    rows = [[("D", 0), ("B", 1500, 200), ("A", 4000, 300), ("A", 6000, 100),
             ("B", 7500, 200), ("D", 9000)]]
    result = check(tmp_path, rows, w_nm=1000, shifts={(0, 3): 40})

    a_x = (300 * 1000 * 4000 + 100 * 1000 * 6040) / (400 * 1000)
    b_x = (200 * 1000 * 1500 + 200 * 1000 * 7500) / (400 * 1000)
    assert a_x == 4510
    assert result.centroids["A"] == pytest.approx((a_x, 500), abs=0.01)
    assert result.centroids["B"] == pytest.approx((b_x, 500), abs=0.01)
    assert result.offsets[("A", "B")] == pytest.approx((10.0, 0.0), abs=0.01)
    assert len(result.failures) == 1
    assert "centroid" in result.failures[0]


def test_unequal_length_balanced(tmp_path):
    rows = [[("D", 0), ("B", 1500, 200), ("A", 4000, 300), ("A", 6000, 100),
             ("B", 7500, 200), ("D", 9000)]]
    result = check(tmp_path, rows, w_nm=1000)
    assert result.offsets[("A", "B")] == pytest.approx((0.0, 0.0), abs=0.01)
    assert result.failures == []


# GENERATED CELLS

def test_generated_pairs_pass(tmp_path):
    gds = tmp_path / "gds"
    assert build_main(["--pairs", str(PAIRS), "--gds", str(gds),
                       "--netlist", str(tmp_path / "netlist")]) == 0

    ok, lines, results = run([str(gds / "pair_n.gds"), str(gds / "pair_p.gds")])
    assert ok, lines
    assert [result.cell for result in results] == ["pair_n", "pair_p"]
    for result in results:
        assert result.failures == []
        assert result.worst_offset == pytest.approx(0.0, abs=0.01)
    assert lines[-1] == "LAYOUT CHECK PASS"


# WORST AXIS

@pytest.mark.parametrize("offset", [(3.0, -8.0), (-8.0, 3.0)])
def test_worst_offset_takes_larger_axis(offset):
    from jurna.layout.check import Result
    result = Result("pair_syn", offsets={("A", "B"): offset})
    assert result.worst_offset == 8.0


# MATCHED GROUPS

MIRROR = {"A": ("nsw", "VSS", "a"), "B": ("nsw", "VSS", "b")}
MNM1 = DeviceKey("NMOS", "nsw", {"VSS", "a"})
MNM2 = DeviceKey("NMOS", "nsw", {"VSS", "b"})
MIRROR_MATCH = [{"MNM1": MNM1, "MNM2": MNM2}]


def mirror(tmp_path, rows=ABBA, shifts=None, name="switch_mirror", **options):
    block = Block("NMOS", rows, MIRROR, "VSS", shifts=shifts or {})
    return write_group_gds(tmp_path / f"{name}.gds", [block], name=name, **options)


def test_mirror_passes(tmp_path):
    result = check_gds(mirror(tmp_path), MIRROR_MATCH)
    assert result.cell == "switch_mirror"
    assert result.failures == []
    assert result.offsets == {("MNM1", "MNM2"): (0.0, 0.0)}
    assert result.matches == [["MNM1", "MNM2"]]

    ok, lines, _ = run([str(with_pins(mirror(tmp_path), ["nsw", "a", "b", "VSS"]))],
                       {"switch_mirror": MIRROR_MATCH})
    assert ok, lines
    assert lines[:3] == [
        "switch_mirror match 1: centroid offset MNM2 against MNM1: dx +0.0 nm, dy +0.0 nm",
        "switch_mirror match 1: gate area MNM2 0.6 um2 against MNM1 0.6 um2, ratio 1:1",
        "pass switch_mirror: centroids and gate areas of 1 match, gate nets in their rows, "
        "end dummies and guard rings, and a clear met2 corridor to the outline for each of 4 nets "
        "(8 access points)"]


# The two sides share their gate, so only the drains tell them apart.
def test_shared_gate_told_apart_by_drain(tmp_path):
    legacy = check_gds(mirror(tmp_path))
    assert legacy.failures == ["expected two gate nets in the pair, found 1: nsw"]

    result = check_gds(mirror(tmp_path, rows=["DAABBD", "DAABBD"]), MIRROR_MATCH)
    assert result.offsets == {("MNM1", "MNM2"): (3000.0, 0.0)}
    assert result.failures == [
        "centroid of MNM2 lies +3000.0 nm, +0.0 nm from MNM1, over 5 nm"]


# Row 1 is DABBAD, so finger 4 is an A finger (MNM1) and finger 2 a B finger
# (MNM2). Each side has four fingers, so a move shifts its centroid by a quarter.
@pytest.mark.parametrize("shift", [40, -40])
@pytest.mark.parametrize("finger, sign", [(4, -1), (2, 1)])
def test_mirror_offset_past_limit_fails(tmp_path, shift, finger, sign):
    result = check_gds(mirror(tmp_path, shifts={(0, finger): shift}), MIRROR_MATCH)
    dx = sign * shift / 4
    assert result.offsets == {("MNM1", "MNM2"): (dx, 0.0)}
    assert result.failures == [f"centroid of MNM2 lies {dx:+.1f} nm, +0.0 nm from MNM1, "
                               "over 5 nm"]
    assert result.worst_offset == 10.0


@pytest.mark.parametrize("shift", [20, -20])
@pytest.mark.parametrize("finger, sign", [(4, -1), (2, 1)])
def test_mirror_offset_at_limit_passes(tmp_path, shift, finger, sign):
    result = check_gds(mirror(tmp_path, shifts={(0, finger): shift}), MIRROR_MATCH)
    assert result.offsets == {("MNM1", "MNM2"): (sign * shift / 4, 0.0)}
    assert result.failures == []


# RATIO MATCHES

def ratio_match(first, other):
    return [{"MNM1": DeviceKey("NMOS", "nsw", {"VSS", "a"}, first),
             "MNM2": DeviceKey("NMOS", "nsw", {"VSS", "b"}, other)}]


@pytest.mark.parametrize("rows, units", [(["DBBAABBD"], 2), (["DBBABBD"] * 3, 4)],
                         ids=["1to2", "3to12"])
def test_ratio_symmetric_passes(tmp_path, rows, units):
    result = check_gds(mirror(tmp_path, rows=rows), ratio_match(1, units))
    assert result.failures == []
    assert result.offsets == {("MNM1", "MNM2"): (0.0, 0.0)}


def test_ratio_asymmetric_fails(tmp_path):
    # A at fingers 1 and 2, B at 3 to 6, so the B centroid lies 3 pitches right
    result = check_gds(mirror(tmp_path, rows=["DAABBBBD"]), ratio_match(1, 2))
    assert result.offsets == {("MNM1", "MNM2"): (4500.0, 0.0)}
    assert result.failures == [
        "centroid of MNM2 lies +4500.0 nm, +0.0 nm from MNM1, over 5 nm"]


# MISSING DEVICES

@pytest.mark.parametrize("missing", [
    DeviceKey("NMOS", "nsw", {"VSS", "c"}),
    DeviceKey("PMOS", "nsw", {"VSS", "a"}),
    DeviceKey("NMOS", "nsx", {"VSS", "a"}),
], ids=["drain", "kind", "gate"])
@pytest.mark.parametrize("first", [False, True])
def test_missing_device_named(tmp_path, missing, first):
    match = {"MNM1": MNM1, "MNM3": missing}
    if first:
        match = {"MNM3": missing, "MNM1": MNM1}
    result = check_gds(mirror(tmp_path), [match])
    assert len(result.failures) == 1
    assert result.failures[0].startswith("MNM3 (")
    assert "is not found in the GDS" in result.failures[0]
    assert result.offsets == {}

    ok, lines, _ = run([str(mirror(tmp_path))], {"switch_mirror": [match]})
    assert not ok
    assert any(line.startswith("FAIL switch_mirror: MNM3 (") for line in lines)


def test_missing_device_lists_its_gate(tmp_path):
    result = check_gds(mirror(tmp_path), [{"MNM1": MNM1, "MNM3": DeviceKey(
        "NMOS", "nsw", {"VSS", "c"})}])
    assert result.failures == ["MNM3 (NMOS, gate nsw, diffusions VSS and c) is not found in "
                               "the GDS, gate nsw holds NMOS between VSS and a; VSS and b"]


# MALFORMED MATCHES

@pytest.mark.parametrize("matches, message", [
    ({"MNM1": MNM1, "MNM2": MNM2}, "must be a list"),
    ([{"MNM1": MNM1}], "two or more"),
    ([{"MNM1": MNM1, "MNM2": ("NMOS", "nsw", ["VSS", "b"])}], "not as a DeviceKey"),
    ([{"MNM1": MNM1, "MNM2": DeviceKey("NMOS", "nsw", ["a", "VSS"])}], "the same device"),
])
def test_malformed_matches(tmp_path, matches, message):
    path = mirror(tmp_path)
    with pytest.raises(CheckError, match=message):
        check_gds(path, matches)
    ok, lines, results = run([str(path)], {"switch_mirror": matches})
    assert not ok
    assert results == []
    assert message in lines[0]


@pytest.mark.parametrize("kind, gate, diffusions", [
    ("XMOS", "nsw", ["VSS"]), ("NMOS", "", ["VSS"]), ("NMOS", "nsw", "VSS"),
    ("NMOS", "nsw", ["VSS", "a", "b"]), ("NMOS", "nsw", []), ("NMOS", "nsw", [["VSS"]])])
def test_bad_device_key(kind, gate, diffusions):
    with pytest.raises(CheckError):
        DeviceKey(kind, gate, diffusions)


def test_device_key_ignores_diffusion_order():
    key = DeviceKey("PMOS", "x1", ["tn1", "VDD"])
    assert key == DeviceKey("PMOS", "x1", {"VDD", "tn1"})
    assert key.diffusions == frozenset({"VDD", "tn1"})
    assert DeviceKey("NMOS", "g", ["VSS", "VSS"]).diffusions == frozenset({"VSS"})
    with pytest.raises(AttributeError):
        key.gate = "x2"


# SEVERAL MATCHES IN ONE CELL

# MP3 and MP4 are longer than their cascodes MP5 and MP6, and x1 is both the
# gate of MP3 and MP4 and the drain of MP5.
SUM_TOP_SLOTS = {"A": ("x1", "VDD", "tn1"), "B": ("x1", "VDD", "tn2"),
                 "C": ("vbpc", "tn1", "x1"), "E": ("vbpc", "tn2", "xp")}
SUM_TOP = [{"MP3": DeviceKey("PMOS", "x1", {"VDD", "tn1"}),
            "MP4": DeviceKey("PMOS", "x1", {"VDD", "tn2"})},
           {"MP5": DeviceKey("PMOS", "vbpc", {"tn1", "x1"}),
            "MP6": DeviceKey("PMOS", "vbpc", {"tn2", "xp"})}]


def sum_top(tmp_path, shifts=None):
    block = Block("PMOS", ["DABBAD", "DCEECD", "DBAABD", "DECCED"], SUM_TOP_SLOTS, "VDD",
                  lengths={"A": 500, "B": 500}, shifts=shifts or {})
    return write_group_gds(tmp_path / "sum_top.gds", [block], name="sum_top")


def test_sum_top_passes(tmp_path):
    result = check_gds(sum_top(tmp_path), SUM_TOP)
    assert result.failures == []
    assert result.offsets == {("MP3", "MP4"): (0.0, 0.0), ("MP5", "MP6"): (0.0, 0.0)}


# Finger 4 is MP3 in row 1 and MP5 in row 2, each one of four fingers.
@pytest.mark.parametrize("large_first", [False, True])
def test_worst_offset_over_matches(tmp_path, large_first):
    moves = (40, 80) if large_first else (80, 40)
    result = check_gds(sum_top(tmp_path, {(0, 4): moves[0], (1, 4): moves[1]}), SUM_TOP)
    assert result.offsets == {("MP3", "MP4"): (-moves[0] / 4, 0.0),
                              ("MP5", "MP6"): (-moves[1] / 4, 0.0)}
    assert len(result.failures) == 2
    assert result.worst_offset == 20.0

    _, lines, _ = run([str(tmp_path / "sum_top.gds")], {"sum_top": SUM_TOP})
    assert lines[-2] == "worst centroid offset: 20.0 nm in sum_top"


# Three mirror outputs in one match, finger 2 of row 1 a B finger and finger 3
# a C finger, each one of four
@pytest.mark.parametrize("large_first", [False, True])
def test_worst_offset_within_one_match(tmp_path, large_first):
    slots = dict(MIRROR, C=("nsw", "VSS", "c"))
    match = dict(MIRROR_MATCH[0], MNM3=DeviceKey("NMOS", "nsw", {"VSS", "c"}))
    moves = {(0, 2): 80, (0, 3): 40} if large_first else {(0, 2): 40, (0, 3): 80}
    block = Block("NMOS", ["DABCCBAD", "DCBAABCD"], slots, "VSS", shifts=moves)
    path = write_group_gds(tmp_path / "mirror3.gds", [block], name="mirror3")

    result = check_gds(path, [match])
    assert result.offsets == {("MNM1", "MNM2"): (moves[(0, 2)] / 4, 0.0),
                              ("MNM1", "MNM3"): (moves[(0, 3)] / 4, 0.0)}
    assert len(result.failures) == 2
    assert result.worst_offset == 20.0


# WELLS AND RINGS

TAIL_SLOTS = {"A": ("vbp", "VDD", "tail"), "B": ("st", "sp", "x")}


def tail(tmp_path, first=None, second=None, rows=("DAAD", "DBBD"), outer_ring=False):
    blocks = [Block("PMOS", [rows[0]], TAIL_SLOTS, "VDD", **(first or {})),
              Block("PMOS", [rows[1]], TAIL_SLOTS, "sp", **(second or {}))]
    return write_group_gds(tmp_path / "tail.gds", blocks, name="tail", outer_ring=outer_ring)


def test_two_wells_pass(tmp_path):
    ok, lines, results = run([str(with_pins(tail(tmp_path), ["vbp", "tail", "st", "x", "VDD", "sp"]))],
                             {"tail": []})
    assert ok, lines
    assert results[0].failures == []
    assert lines[0] == ("pass tail: no matches, end dummies and guard rings, and a clear met2 corridor to the "
                        "outline for each of 6 nets (24 access points)")


@pytest.mark.parametrize("which", ["first", "second"])
@pytest.mark.parametrize("side", ["left", "right"])
def test_two_wells_one_ring_open(tmp_path, which, side):
    result = check_gds(tail(tmp_path, **{which: {"ring_gap": side}}), [])
    assert len(result.failures) == 1
    assert result.failures[0].startswith(
        "guard ring (n+ tap) is not one closed ring around the group in the n-well at")


@pytest.mark.parametrize("which", ["first", "second"])
@pytest.mark.parametrize("layer", ["li", "met1"])
def test_two_wells_one_ring_metal_open(tmp_path, which, layer):
    result = check_gds(tail(tmp_path, **{which: {"ring_gap": "top", "gap_layers": (layer,)}}),
                       [])
    assert len(result.failures) == 1
    assert "guard ring (n+ tap) at" in result.failures[0]
    assert f"has no closed {layer} over it" in result.failures[0]


@pytest.mark.parametrize("kind, ring", [("NMOS", "p+ tap"), ("PMOS", "n+ tap")])
def test_fingers_without_ring(tmp_path, kind, ring):
    block = Block(kind, ABBA, MIRROR, "VSS", ring=False)
    path = write_group_gds(tmp_path / "bare.gds", [block], name="bare")
    result = check_gds(path, [])
    assert len(result.failures) == 1
    assert f"guard ring ({ring}) is not one closed ring around the group" in result.failures[0]


# Drawn side by side at one height, the two rows read as one row DAADBBD
# when the rings are not told apart, which would end in dummies on both sides.
@pytest.mark.parametrize("rows, end", [(("DAA", "DBBD"), "right"), (("DAAD", "BBD"), "left")])
@pytest.mark.parametrize("outer_ring", [False, True])
def test_row_in_ring_needs_end_dummy(tmp_path, rows, end, outer_ring):
    result = check_gds(tail(tmp_path, rows=rows, outer_ring=outer_ring), [])
    assert len(result.failures) == 1
    assert f"ends without a dummy on the {end}" in result.failures[0]


def test_outer_ring_keeps_wells_apart(tmp_path):
    result = check_gds(tail(tmp_path, outer_ring=True), [])
    assert result.failures == []


# MIXED KINDS

MIXED_SLOTS = {"A": ("vbn", "VSS", "n1"), "B": ("vbn", "VSS", "n2"),
               "C": ("vbp", "VDD", "p1"), "E": ("vbp", "VDD", "p2")}
MIXED = [{"MN1": DeviceKey("NMOS", "vbn", {"VSS", "n1"}),
          "MN2": DeviceKey("NMOS", "vbn", {"VSS", "n2"})},
         {"MP1": DeviceKey("PMOS", "vbp", {"VDD", "p1"}),
          "MP2": DeviceKey("PMOS", "vbp", {"VDD", "p2"})}]


def mixed(tmp_path, pmos_rows=("DCEECD", "DECCED"), **options):
    blocks = [Block("NMOS", ["DABBAD", "DBAABD"], MIXED_SLOTS, "VSS"),
              Block("PMOS", list(pmos_rows), MIXED_SLOTS, "VDD")]
    return write_group_gds(tmp_path / "mixed.gds", blocks, name="mixed", **options)


@pytest.mark.parametrize("outer_ring", [False, True])
def test_mixed_kinds_with_matches(tmp_path, outer_ring):
    result = check_gds(mixed(tmp_path, outer_ring=outer_ring), MIXED)
    assert result.failures == []
    assert result.offsets == {("MN1", "MN2"): (0.0, 0.0), ("MP1", "MP2"): (0.0, 0.0)}

    legacy = check_gds(tmp_path / "mixed.gds")
    assert legacy.failures == ["one pair holds one device type, found ['NMOS', 'PMOS']"]


def test_mixed_kinds_ratio_off(tmp_path):
    matches = [MIXED[0], {"MP1": DeviceKey("PMOS", "vbp", {"VDD", "p1"}, 1),
                          "MP2": DeviceKey("PMOS", "vbp", {"VDD", "p2"}, 2)}]
    result = check_gds(mixed(tmp_path, pmos_rows=("DCCEEEED",)), matches)
    assert result.offsets[("MP1", "MP2")] == (4500.0, 0.0)
    assert result.failures == ["centroid of MP2 lies +4500.0 nm, +0.0 nm from MP1, over 5 nm"]


# GENERATED CELLS WITH MATCHES

def pair_matches(kind):
    return [{"MA": DeviceKey(kind, "INP", {"DP", "TAIL"}),
             "MB": DeviceKey(kind, "INN", {"DN", "TAIL"})}]


def test_generated_pairs_with_matches(tmp_path):
    gds = tmp_path / "gds"
    assert build_main(["--pairs", str(PAIRS), "--gds", str(gds),
                       "--netlist", str(tmp_path / "netlist")]) == 0
    ok, lines, results = run([str(gds / "pair_n.gds"), str(gds / "pair_p.gds")],
                             {"pair_n": pair_matches("NMOS"), "pair_p": pair_matches("PMOS")})
    assert ok, lines
    for result in results:
        assert result.failures == []
        assert result.offsets[("MA", "MB")] == pytest.approx((0.0, 0.0), abs=0.01)


# MATCHES FILE

def matches_json(matches):
    return {cell: [{name: {"kind": key.kind, "gate": key.gate,
                           "diffusions": sorted(key.diffusions), "units": key.units}
                    for name, key in match.items()} for match in cell_matches]
            for cell, cell_matches in matches.items()}


def test_matches_file(tmp_path):
    pair = with_pins(write_pair_gds(tmp_path / "pair_syn.gds", slot_rows(ABBA)), ["A", "B", "VSS"])
    group = with_pins(mirror(tmp_path), ["nsw", "a", "b", "VSS"])
    path = tmp_path / "matches.json"
    path.write_text(json.dumps(matches_json({"switch_mirror": MIRROR_MATCH})))
    assert read_matches(path) == {"switch_mirror": MIRROR_MATCH}

    report = tmp_path / "report.txt"
    assert main([str(pair), str(group), "--matches", str(path), "--report", str(report)]) == 0
    lines = report.read_text().splitlines()
    assert ("pass pair_syn: centroids and gate areas, end dummies and guard ring, and a clear met2 corridor "
            "to the outline for each of 3 nets (6 access points)") in lines
    assert ("pass switch_mirror: centroids and gate areas of 1 match, gate nets in their rows, "
            "end dummies and guard rings, and a clear met2 corridor to the outline for each of 4 nets "
            "(8 access points)") in lines

    # The same cell under the rule for pairs fails on its one gate net
    assert main([str(pair), str(group)]) == 1


def test_matches_for_cell_not_given(tmp_path):
    pair = write_pair_gds(tmp_path / "pair_syn.gds", slot_rows(ABBA))
    ok, lines, _ = run([str(pair)], {"switch_mirror": MIRROR_MATCH})
    assert not ok
    assert "FAIL switch_mirror: matches are given but no GDS of this cell was checked" in lines


GOOD_DEVICE = {"kind": "NMOS", "gate": "nsw", "diffusions": ["VSS", "a"], "units": 1}
OTHER_DEVICE = {"kind": "NMOS", "gate": "nsw", "diffusions": ["VSS", "b"], "units": 1}


@pytest.mark.parametrize("text, message", [
    (None, "no such matches file"),
    ("", "cannot be read as JSON"),
    ('{"switch_mirror": [{"MNM1": ', "cannot be read as JSON"),
    ("\x9f\x92 garbage", "cannot be read as JSON"),
    ("[]", "expected an object"),
    ('{"switch_mirror": {}}', "not a list"),
    ('{"switch_mirror": ["MNM1"]}', "not an object of devices"),
    (json.dumps({"switch_mirror": [{"MNM1": GOOD_DEVICE}]}), "two or more"),
    (json.dumps({"switch_mirror": [{"MNM1": GOOD_DEVICE, "MNM2": GOOD_DEVICE}]}),
     "the same device"),
    ('{"switch_mirror": [{"MNM1": %s, "MNM1": %s}]}'
     % (json.dumps(GOOD_DEVICE), json.dumps(OTHER_DEVICE)), "given twice"),
    (json.dumps({"switch_mirror": [{"MNM1": GOOD_DEVICE, "MNM2": dict(
        OTHER_DEVICE, kind="nfet")}]}), "neither NMOS nor PMOS"),
    (json.dumps({"switch_mirror": [{"MNM1": GOOD_DEVICE, "MNM2": dict(
        OTHER_DEVICE, diffusions="VSS")}]}), "a list of one or two nets"),
    (json.dumps({"switch_mirror": [{"MNM1": GOOD_DEVICE, "MNM2": dict(
        OTHER_DEVICE, diffusions=["VSS", "a", "b"])}]}), "a list of one or two nets"),
    (json.dumps({"switch_mirror": [{"MNM1": GOOD_DEVICE, "MNM2": {"kind": "NMOS",
                                                                  "gate": "nsw", "units": 1}}]}),
     "expected kind, gate, diffusions and units"),
    (json.dumps({"switch_mirror": [{"MNM1": GOOD_DEVICE, "MNM2": {
        key: value for key, value in OTHER_DEVICE.items() if key != "units"}}]}),
     "expected kind, gate, diffusions and units"),
    (json.dumps({"switch_mirror": [{"MNM1": GOOD_DEVICE, "MNM2": dict(OTHER_DEVICE, units=0)}]}),
     "must be a whole number of at least 1"),
    (json.dumps({"switch_mirror": [{"MNM1": GOOD_DEVICE, "MNM2": dict(OTHER_DEVICE, units="4")}]}),
     "must be a whole number of at least 1"),
    (json.dumps({"switch_mirror": [{"MNM1": GOOD_DEVICE, "MNM2": dict(OTHER_DEVICE, units=1.5)}]}),
     "must be a whole number of at least 1"),
    (json.dumps({"switch_mirror": [{"MNM1": GOOD_DEVICE, "MNM2": dict(OTHER_DEVICE, units=True)}]}),
     "must be a whole number of at least 1"),
], ids=["missing", "empty", "truncated", "binary", "list", "cell-object", "match-string",
        "one-device", "same-device", "name-twice", "kind", "diffusion-string",
        "three-diffusions", "no-diffusions", "no-units", "zero-units", "string-units",
        "fraction-units", "boolean-units"])
def test_bad_matches_file(tmp_path, capsys, text, message):
    path = tmp_path / "matches.json"
    if text is not None:
        path.write_bytes(text.encode("latin-1"))
    with pytest.raises(CheckError, match=message):
        read_matches(path)

    report = tmp_path / "report.txt"
    assert main([str(mirror(tmp_path)), "--matches", str(path), "--report", str(report)]) == 1
    printed = capsys.readouterr().out.splitlines()
    assert printed[0].startswith(f"FAIL {path}: ")
    assert message in printed[0]
    assert printed[-1] == "LAYOUT CHECK FAIL"
    assert report.read_text().splitlines() == printed


# EXTRACTION FAILURES WITH MATCHES

def test_unreadable_gds_with_matches(tmp_path):
    ok, lines, results = run([str(tmp_path / "switch_mirror.gds")],
                             {"switch_mirror": MIRROR_MATCH})
    assert not ok
    assert results == []
    assert "no such GDS" in lines[0]


def test_no_finger_with_matches(tmp_path):
    layout = ly.new_layout()
    canvas = ly.Canvas(layout, "switch_mirror")
    canvas.box(ly.MET1, 0, 0, 1000, 1000)
    layout.write(str(tmp_path / "switch_mirror.gds"))
    ok, lines, _ = run([str(tmp_path / "switch_mirror.gds")], {"switch_mirror": MIRROR_MATCH})
    assert not ok
    assert "FAIL switch_mirror: no transistor found" in lines


# The poly covers the right end of the diffusion, so the gate has one side only
def test_gate_with_one_side_with_matches(tmp_path):
    layout = ly.new_layout()
    canvas = ly.Canvas(layout, "switch_mirror")
    canvas.box(ly.DIFF, 0, 0, 1000, 1000)
    canvas.box(ly.NSDM, -125, -125, 1125, 1125)
    canvas.box(ly.POLY, 700, -130, 1200, 1130)
    layout.write(str(tmp_path / "switch_mirror.gds"))
    with pytest.raises(CheckError, match="does not extract"):
        check_gds(tmp_path / "switch_mirror.gds", MIRROR_MATCH)
    ok, lines, _ = run([str(tmp_path / "switch_mirror.gds")], {"switch_mirror": MIRROR_MATCH})
    assert not ok
    assert "does not extract" in lines[0]


# GATE AREAS
# One finger of A at L = 400 nm is the smallest gate, so B's four fingers may
# grow by less than 100 nm each. 490 nm misses by 360 nm x W and passes, and
# 500 nm misses by exactly one finger and fails. The swapped lengths put the
# smallest finger on B.

@pytest.mark.parametrize("lengths, passes", [
    ({"A": 400, "B": 490}, True), ({"A": 400, "B": 500}, False),
    ({"A": 490, "B": 400}, True), ({"A": 500, "B": 400}, False)],
    ids=["b-under", "b-one-finger", "a-under", "a-one-finger"])
def test_gate_areas_of_a_one_to_one_match(tmp_path, lengths, passes):
    block = Block("NMOS", ABBA, MIRROR, "VSS", lengths=lengths)
    path = write_group_gds(tmp_path / "switch_mirror.gds", [block], name="switch_mirror")
    result = check_gds(path, MIRROR_MATCH)
    assert result.offsets == {("MNM1", "MNM2"): (0.0, 0.0)}
    if passes:
        assert result.failures == []
    else:
        assert len(result.failures) == 1
        assert result.failures[0].startswith("gate area of MNM2 is ")
        assert "a miss of one finger (0.4 um2) or more" in result.failures[0]


# Two A fingers in the middle and three B fingers on each side share one
# centroid, so only the ratio tells 1:3 from the 1:4 that the match asks
@pytest.mark.parametrize("row, units, passes", [
    ("DBBBBAABBBBD", 4, True), ("DBBBAABBBD", 4, False), ("DBBBAABBBD", 3, True)],
    ids=["1to4-as-1to4", "1to4-as-1to3", "1to3-as-1to3"])
def test_gate_areas_of_a_ratio_match(tmp_path, row, units, passes):
    result = check_gds(mirror(tmp_path, rows=[row]), ratio_match(1, units))
    assert result.offsets == {("MNM1", "MNM2"): (0.0, 0.0)}
    if passes:
        assert result.failures == []
    else:
        assert result.failures == [
            "gate area of MNM2 is 0.9 um2, where its ratio 1:4 to MNM1 (0.3 um2) asks 1.2 um2, "
            "a miss of one finger (0.15 um2) or more"]


def test_the_ratio_is_read_from_the_first_device(tmp_path):
    result = check_gds(mirror(tmp_path, rows=["DAAAABBAAAAD"]), ratio_match(4, 1))
    assert result.failures == []
    assert result.areas == {("MNM1", "MNM2"): (1_200_000, 300_000, "4:1")}


# GATES IN MATCHED ROWS
# C is a third net between the mirror's fingers. Its fingers sit on the
# centre, so neither the centroids nor the gate areas move.

THIRD = dict(MIRROR, C=("nsx", "VSS", "c"))


def test_a_third_gate_in_a_matched_row_fails_with_its_place(tmp_path):
    block = Block("NMOS", ["DABCBAD", "DBACABD"], THIRD, "VSS")
    path = write_group_gds(tmp_path / "switch_mirror.gds", [block], name="switch_mirror")
    result = check_gds(path, MIRROR_MATCH)
    assert result.offsets == {("MNM1", "MNM2"): (0.0, 0.0)}
    places = [re.fullmatch(rf"row {number}: the finger at x (-?\d+\.\d{{3}}) um, y (-?\d+\.\d{{3}}) um "
                           "has gate nsx, which no device of MNM1/MNM2 has", failure)
              for number, failure in enumerate(result.failures, start=1)]
    assert len(places) == 2 and all(places), result.failures
    assert places[0][1] == places[1][1]
    assert float(places[0][2]) - float(places[1][2]) == pytest.approx(3.0)


def test_a_third_gate_in_a_row_of_its_own_passes(tmp_path):
    block = Block("NMOS", ABBA + ["DCCD"], THIRD, "VSS")
    path = write_group_gds(tmp_path / "switch_mirror.gds", [block], name="switch_mirror")
    result = check_gds(path, MIRROR_MATCH)
    assert result.failures == []


# THE SIZED PAIR WITH GATE CONTACTS REMOVED
# The contacts on the poly of the INP fingers in the middle row of pair_n
# are removed, which leaves 12 of INP's 32 fingers on gates of their own.

SIZED_PAIR = Path(__file__).resolve().parent / "cases" / "pair_n_sized.toml"


@pytest.fixture(scope="module")
def sized_pair(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sized_pair")
    assert build_main(["--pairs", str(SIZED_PAIR), "--gds", str(folder / "gds"),
                       "--netlist", str(folder / "netlist")]) == 0
    return folder / "gds" / "pair_n.gds"


def without_gate_contacts(path, out, gate):
    import klayout.db as kdb
    from jurna.layout.check import extract, flat, load

    layout, top = load(path)
    fingers, _ = extract(layout, top)
    heights = sorted({finger.centre[1] for finger in fingers})
    middle = heights[len(heights) // 2]
    cut = [finger.box for finger in fingers if finger.gate == gate and finger.centre[1] == middle]
    poly = flat(layout, top, ly.POLY).merged().interacting(kdb.Region(cut))
    contacts = top.shapes(layout.layer(*ly.LICON))
    removed = [shape for shape in contacts.each()
               if not poly.interacting(kdb.Region(shape.polygon)).is_empty()]
    for shape in removed:
        contacts.erase(shape)
    layout.write(str(out))
    return len(cut), len(removed)


def test_the_sized_pair_passes(sized_pair):
    result = check_gds(sized_pair, pair_matches("NMOS"))
    assert result.failures == []
    assert result.areas == {("MA", "MB"): (128_000_000, 128_000_000, "1:1")}


def test_the_sized_pair_without_12_gate_contacts_fails(sized_pair, tmp_path):
    cut = tmp_path / "pair_n.gds"
    assert without_gate_contacts(sized_pair, cut, "INP") == (12, 12)
    result = check_gds(cut, pair_matches("NMOS"))
    assert result.offsets[("MA", "MB")] == (0.0, 0.0)
    assert result.failures[0] == ("gate area of MB is 128 um2, where its ratio 1:1 to MA (80 um2) asks "
                                  "80 um2, a miss of one finger (4 um2) or more")
    foreign = [failure for failure in result.failures if failure.startswith("row 2: the finger at x ")]
    assert len(foreign) == 12
    assert all(", which no device of MA/MB has" in failure for failure in foreign)

    ok, lines, _ = run([str(cut)], {"pair_n": pair_matches("NMOS")})
    assert not ok
    assert lines[-1] == "LAYOUT CHECK FAIL"


# THE BUILT GROUPS
# Every group of build/gds against the matches that make layout wrote

BUILT = Path(__file__).resolve().parents[1] / "build" / "gds"


def test_the_built_groups_pass():
    matches = read_matches(BUILT / "matches.json")
    ok, lines, results = run([str(BUILT / f"{cell}.gds") for cell in matches], matches)
    assert ok, "\n".join(lines)
    assert {result.cell for result in results} == set(matches)
    ratios = {pair[1]: area[2] for result in results for pair, area in result.areas.items()}
    assert ratios["MB2"] == "1:4"
    assert all(ratio == "1:1" for name, ratio in ratios.items() if name != "MB2")


# The ratio of each match in the lowest terms of its finger counts
def test_the_match_table_gives_each_ratio():
    from jurna.layout.groups import match_table

    data = json.loads((Path(__file__).resolve().parent / "cases" / "sizing_extra_feeder.json").read_text())
    table = match_table(data["devices"], data["pairs"])
    units = {name: device["units"] for matches in table.values() for match in matches
             for name, device in match.items()}
    assert (data["devices"]["MB1"]["fingers"], data["devices"]["MB2"]["fingers"]) == (3, 12)
    assert (units["MB1"], units["MB2"]) == (1, 4)
    assert all(count == 1 for name, count in units.items() if name != "MB2")
    assert set(units) >= {"INP", "INN", "MNM1", "MNM2", "MP3", "MP4", "MB3", "MB4"}
