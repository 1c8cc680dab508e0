import re
from pathlib import Path

import klayout.db as kdb
import pytest

from jurna.layout import layers as ly
from jurna.layout.__main__ import main as build_main
from jurna.layout.access import TRACK, AccessError, access_points
from jurna.layout.check import run

ROOT = Path(__file__).resolve().parents[1]
BUILT = ROOT / "build"
CELLS = ["pair_n", "pair_p", "tail", "switch_mirror", "sum_top", "sum_bottom", "class_ab", "output", "bias", "decap",
         "r1"]
PAIRS = Path(__file__).resolve().parent / "cases" / "pairs.toml"


def read(path):
    layout = kdb.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def region(cell, spec):
    return kdb.Region(cell.begin_shapes_rec(cell.layout().layer(*spec))).merged()


def ports(path):
    line = next(line for line in path.read_text().splitlines() if line.startswith(".subckt"))
    return set(line.split()[2:])


def assert_corridor(cell, access):
    """One access point measured apart from the search: the via1 on the
    grid with its enclosures on met1, and 300 nm of met2 from the landing to
    the outline, 140 nm clear of every met2 shape."""
    outline = cell.bbox()
    landing, corridor = access.landing, access.corridor
    assert (landing.width(), landing.height()) == (150, 150)
    vertical = access.side in ("top", "bottom")
    track = landing.center().x if vertical else landing.center().y
    assert track % TRACK == 0
    assert (corridor.width() if vertical else corridor.height()) == 300
    assert corridor.center().x == landing.center().x if vertical else corridor.center().y == landing.center().y
    edge = {"top": corridor.top == outline.top, "bottom": corridor.bottom == outline.bottom,
            "left": corridor.left == outline.left, "right": corridor.right == outline.right}
    assert edge[access.side]
    assert corridor.contains(landing.center())
    met1 = region(cell, ly.MET1)
    assert any((kdb.Region(landing.enlarged(*enclosure)) - met1).is_empty() for enclosure in ((55, 85), (85, 55)))
    met2 = region(cell, ly.MET2)
    assert kdb.Region(corridor).separation_check(met2, 140).is_empty()
    assert (met2 & kdb.Region(corridor)).is_empty()


# THE BUILT GROUPS
# Every group that make layout wrote, with its ports from its schematic

@pytest.mark.parametrize("name", CELLS)
def test_every_port_of_a_built_group_reaches_the_outline(name):
    gds = BUILT / "gds" / f"{name}.gds"
    assert gds.is_file(), f"{gds} is missing: make layout runs before pytest"
    _, cell = read(gds)
    found, missing = access_points(cell)
    assert missing == {}
    assert set(found) == ports(BUILT / "netlist" / f"{name}.spice")
    for points in found.values():
        for access in points:
            assert_corridor(cell, access)


# Every net of a group drawn on top of another leaves on a trunk, and every
# side wire of the top block ends a track above its buses, so each net of
# the groups of more than one block is reached from the top
@pytest.mark.parametrize("name", ["tail", "class_ab", "output", "bias"])
def test_every_net_of_a_stacked_group_is_reached_from_the_top(name):
    _, cell = read(BUILT / "gds" / f"{name}.gds")
    found, _ = access_points(cell)
    assert all(any(access.side == "top" for access in points) for points in found.values())


# A PAIR BUILT FROM THE TEST CASE

@pytest.fixture(scope="module")
def pair_n(tmp_path_factory):
    folder = tmp_path_factory.mktemp("access_pairs")
    assert build_main(["--pairs", str(PAIRS), "--gds", str(folder / "gds"), "--netlist", str(folder / "netlist")]) == 0
    return folder / "gds" / "pair_n.gds"


def with_met2(path, out, boxes):
    layout, cell = read(path)
    for box in boxes:
        cell.shapes(layout.layer(*ly.MET2)).insert(box)
    layout.write(str(out))
    return out


def only_access(path, net):
    _, cell = read(path)
    found, missing = access_points(cell)
    assert net not in missing
    assert len(found[net]) == 1
    return found[net][0]


def test_the_pair_reaches_every_net_once_from_the_top(pair_n):
    _, cell = read(pair_n)
    found, missing = access_points(cell)
    assert missing == {}
    assert sorted(found) == ["DN", "DP", "INN", "INP", "TAIL", "VSS"]
    for net in ("DN", "DP", "INN", "INP", "TAIL"):
        assert [access.side for access in found[net]] == ["top"]


def test_met2_over_a_corridor_fails_the_layout_check(pair_n, tmp_path):
    corridor = only_access(pair_n, "INP").corridor
    plug = kdb.Box(corridor.left, corridor.top - 1000, corridor.right, corridor.top - 700)
    path = with_met2(pair_n, tmp_path / "pair_n.gds", [plug])
    _, cell = read(path)
    found, missing = access_points(cell)
    assert list(missing) == ["INP"]
    assert "INP" not in found
    assert f"towards the top on x {corridor.center().x / 1000:.3f} um" in missing["INP"][0]

    ok, lines, _ = run([str(path)])
    assert not ok
    failures = [line for line in lines if line.startswith("FAIL")]
    assert len(failures) == 1
    where = (f"x {plug.left / 1000:.3f} to {plug.right / 1000:.3f} um, "
             f"y {plug.bottom / 1000:.3f} to {plug.top / 1000:.3f} um")
    assert re.fullmatch(r"FAIL pair_n: net INP has no clear met2 corridor from a side-wire end to the outline: "
                        rf"the pin at .*: towards the top on x \S+ um, met2 at {where} lies 0 nm from the corridor",
                        failures[0]), failures[0]
    assert lines[-1] == "LAYOUT CHECK FAIL"


# A met2 box 140 nm from INP's corridor, on its outer side or behind its
# landing, leaves the pair clear, and 135 nm does not
@pytest.mark.parametrize("gap, clear", [(140, True), (135, False)])
@pytest.mark.parametrize("where", ["beside", "behind"])
def test_met2_one_spacing_from_a_corridor(pair_n, tmp_path, gap, clear, where):
    corridor = only_access(pair_n, "INP").corridor
    if where == "beside":
        box = kdb.Box(corridor.right + gap, corridor.bottom, corridor.right + gap + 200, corridor.top)
    else:
        box = kdb.Box(corridor.left, corridor.bottom - gap - 200, corridor.right, corridor.bottom - gap)
    path = with_met2(pair_n, tmp_path / "pair_n.gds", [box])
    ok, lines, _ = run([str(path)])
    assert ok == clear, lines
    if not clear:
        assert any(line.startswith("FAIL pair_n: net INP has no clear met2 corridor") and
                   line.endswith(f"lies {gap} nm from the corridor") for line in lines), lines


@pytest.mark.parametrize("near_first", [False, True])
def test_the_reason_names_the_met2_nearest_the_landing(pair_n, tmp_path, near_first):
    corridor = only_access(pair_n, "INP").corridor
    near = kdb.Box(corridor.left, corridor.bottom + 100, corridor.right, corridor.bottom + 250)
    far = kdb.Box(corridor.left, corridor.bottom + 600, corridor.right, corridor.bottom + 800)
    path = with_met2(pair_n, tmp_path / "pair_n.gds", [near, far] if near_first else [far, near])
    _, cell = read(path)
    _, missing = access_points(cell)
    assert f"y {near.bottom / 1000:.3f} to {near.top / 1000:.3f} um lies 0 nm" in missing["INP"][0]


# SMALL CELLS
# A vertical met1 wire with its pin at the top end, in a cell whose outline
# a li1 frame sets

def wire_cell(path, x=0, width=300, pins=(("a",),), met2=()):
    layout = ly.new_layout()
    canvas = ly.Canvas(layout, "wire")
    canvas.box(ly.LI, -5000, -5000, 5000, 5000)
    canvas.box(ly.MET1, x - width // 2, -2000, x + width // 2, 2000)
    for names in pins:
        canvas.box(ly.MET1_PIN, x - width // 2, 1400, x + width // 2, 2000)
        for name in names:
            canvas.cell.shapes(canvas.layer(ly.MET1_LABEL)).insert(kdb.Text(name, kdb.Trans(x, 1700)))
    for box in met2:
        canvas.box(ly.MET2, *box)
    layout.write(str(path))
    return read(path)


def test_the_landing_sits_at_the_wire_end(tmp_path):
    _, cell = wire_cell(tmp_path / "wire.gds")
    found, missing = access_points(cell)
    assert missing == {}
    top = next(access for access in found["a"] if access.side == "top")
    assert top.landing == kdb.Box(-75, 1765, 75, 1915)
    assert top.corridor == kdb.Box(-150, 1680, 150, 5000)


@pytest.mark.parametrize("x, width, fits", [(0, 260, True), (0, 250, False), (230, 300, False), (460, 300, True),
                                            (-460, 300, True)])
def test_a_landing_needs_its_enclosure_on_the_grid(tmp_path, x, width, fits):
    _, cell = wire_cell(tmp_path / "wire.gds", x=x, width=width)
    found, missing = access_points(cell)
    vertical = [access for access in found.get("a", []) if access.side in ("top", "bottom")]
    assert bool(vertical) == fits
    if not found:
        where = f"x {(x - width // 2) / 1000:.3f} to {(x + width // 2) / 1000:.3f} um, y 1.400 to 2.000 um"
        assert missing["a"] == [f"the pin at {where}: no via1 landing fits its met1 with its centre on the 460 nm grid"]


# The wire's pin reaches the top edge over met2 boxes on every other side,
# each 140 nm or 135 nm from the corridor
@pytest.mark.parametrize("gap, clear", [(140, True), (135, False)])
@pytest.mark.parametrize("side", ["left", "right", "behind"])
def test_a_corridor_keeps_the_met2_spacing_on_each_side(tmp_path, gap, clear, side):
    boxes = [(-5000, -4000, 5000, -2500)]             # shuts the bottom
    boxes += [(-5000, 1000, -1000, 4000), (1000, 1000, 5000, 4000)]   # shut the left and right
    blocker = {"left": (-150 - gap - 300, 2000, -150 - gap, 4500),
               "right": (150 + gap, 2000, 150 + gap + 300, 4500),
               "behind": (-150, 1680 - gap - 300, 150, 1680 - gap)}[side]
    _, cell = wire_cell(tmp_path / "wire.gds", met2=boxes + [blocker])
    found, missing = access_points(cell)
    assert ("a" in found) == clear
    if clear:
        assert [access.side for access in found["a"]] == ["top"]
    else:
        assert missing["a"][0].endswith(f"lies {gap} nm from the corridor")


# MISSING AND GARBLED INPUT

def test_a_cell_without_pins_fails(tmp_path):
    _, cell = wire_cell(tmp_path / "wire.gds", pins=())
    with pytest.raises(AccessError, match="wire has no met1 pin"):
        access_points(cell)
    ok, lines, _ = run([str(tmp_path / "wire.gds")])
    assert not ok
    assert "FAIL wire: no access points: wire has no met1 pin" in lines


@pytest.mark.parametrize("names, words", [((), "carries no net label"), (("a", "b"), "carries a and b")])
def test_a_pin_without_one_name_fails(tmp_path, names, words):
    _, cell = wire_cell(tmp_path / "wire.gds", pins=(names,))
    with pytest.raises(AccessError, match=words):
        access_points(cell)
    ok, lines, _ = run([str(tmp_path / "wire.gds")])
    assert not ok
    assert any(line.startswith("FAIL wire: no access points: the met1 pin at") and words in line for line in lines)


def test_an_empty_cell_fails(tmp_path):
    layout = ly.new_layout()
    layout.create_cell("empty")
    with pytest.raises(AccessError, match="empty is empty"):
        access_points(layout.top_cell())


def test_a_missing_gds_fails(tmp_path):
    ok, lines, results = run([str(tmp_path / "pair_n.gds")])
    assert not ok
    assert results == []
    assert "no such GDS" in lines[0]
