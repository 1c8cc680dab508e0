import re
from collections import defaultdict
from pathlib import Path

import klayout.db as kdb
import pytest

from jurna import kit
from jurna.kit import KitError
from jurna.layout import layers as ly
from jurna.layout.__main__ import load_pairs
from jurna.layout.group import plan_group
from jurna.layout.pair import PairError, PairSpec, build_pair, group_spec, schematic, write_pair

PAIRS = Path(__file__).resolve().parent / "cases" / "pairs.toml"
CELLS = ["pair_n", "pair_p"]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    root = tmp_path_factory.mktemp("pairs")
    cells = {}
    for spec in load_pairs(PAIRS):
        gds, spice = write_pair(spec, root / "gds", root / "netlist")
        layout = kdb.Layout()
        layout.read(str(gds))
        cells[spec.name] = (spec, layout, layout.top_cell(), spice.read_text())
    return cells


def gates(layout, cell):
    poly = kdb.Region(cell.begin_shapes_rec(layout.layer(*ly.POLY)))
    diff = kdb.Region(cell.begin_shapes_rec(layout.layer(*ly.DIFF)))
    return (poly & diff).merged()


def gate_rows(layout, cell):
    rows = defaultdict(list)
    for gate in gates(layout, cell).each():
        box = gate.bbox()
        rows[box.center().y].append(box.left)
    return [sorted(xs) for _, xs in sorted(rows.items(), reverse=True)]


def spec(**values):
    fields = dict(name="pair_t", device="nfet_01v8_lvt", l_um=0.5, fingers=8, body="VSS")
    fields.update(values)
    return PairSpec(**fields)


# FINGERS AND ROWS

def test_cells_in_pairs_file(built):
    assert sorted(built) == CELLS


@pytest.mark.parametrize("name", CELLS)
def test_finger_count(built, name):
    spec, layout, cell, spice = built[name]
    rows = sum(len(block.rows) for block in plan_group(group_spec(spec)))
    assert gates(layout, cell).count() == 2 * spec.fingers + 2 * rows

    counts = dict(re.findall(r"^X([AB]) .* m=(\d+) AD=\S+ AS=\S+ PD=\S+ PS=\S+\s*$", spice, re.M))
    assert counts == {"A": str(spec.fingers), "B": str(spec.fingers)}


@pytest.mark.parametrize("name", CELLS)
def test_rows_end_in_dummies(built, name):
    spec = built[name][0]
    for block in plan_group(group_spec(spec)):
        for row in block.rows:
            slots = [part.device for part in row.parts if hasattr(part, "device")]
            assert slots[0] == slots[-1] == "D"
            assert slots.count("A") == slots.count("B")


@pytest.mark.parametrize("name", CELLS)
def test_row_gates_at_equal_pitch(built, name):
    spec, layout, cell, _ = built[name]
    rows = gate_rows(layout, cell)
    assert len(rows) == sum(len(block.rows) for block in plan_group(group_spec(spec)))
    pitch = 320 + round(spec.l_um * 1000)
    for xs in rows:
        steps = {right - left for left, right in zip(xs, xs[1:])}
        # A diffusion break adds a strip and a gap to one step
        assert steps <= {pitch, pitch + 320 + 270}


# GRID

@pytest.mark.parametrize("name", CELLS)
def test_shapes_on_grid(built, name):
    _, layout, cell, _ = built[name]
    assert layout.dbu == pytest.approx(0.001)

    off_grid = []
    for index in layout.layer_indexes():
        layer = layout.get_info(index).to_s()
        for shape in cell.shapes(index).each():
            if shape.is_text():
                points = [shape.text.trans.disp]
            elif shape.is_box():
                points = [shape.box.p1, shape.box.p2]
            elif shape.is_polygon() or shape.is_path():
                points = list(shape.polygon.each_point_hull())
                for hole in range(shape.polygon.holes()):
                    points += list(shape.polygon.each_point_hole(hole))
            else:
                off_grid.append((layer, str(shape)))
                continue
            off_grid += [(layer, str(point)) for point in points
                         if point.x % ly.GRID or point.y % ly.GRID]
    assert off_grid == []


# BAD REQUESTS

def test_length_without_model():
    with pytest.raises((PairError, KitError)) as error:
        build_pair(spec(device="pfet_01v8_lvt", l_um=0.25, body="BODY"))
    assert "pfet_01v8_lvt" in str(error.value)
    assert "0.35" in str(error.value)


# A length such as 0.5004 um must be refused, because the gate would be drawn
# at 500 nm while the netlist still carries L=0.5004.
@pytest.mark.parametrize("l_um", [0.502, 0.5004])
def test_length_off_grid(l_um):
    with pytest.raises(PairError, match="grid"):
        build_pair(spec(l_um=l_um))


def test_unknown_kit_in_spec():
    with pytest.raises((PairError, KitError), match="nokit"):
        build_pair(spec(kit="nokit"))


def test_unknown_kit_root():
    with pytest.raises(KitError, match="nokit"):
        kit.kit_root("nokit")


@pytest.mark.parametrize("fingers", [7, 1, 0])
def test_odd_fingers_refused(fingers):
    with pytest.raises(PairError, match="even count"):
        build_pair(spec(fingers=fingers))
    with pytest.raises(PairError, match="even count"):
        schematic(spec(fingers=fingers))


def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        kit.kit_root("sky130")
    with pytest.raises((PairError, KitError), match="PDK_ROOT"):
        build_pair(spec())
