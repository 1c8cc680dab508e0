import copy

import klayout.db as kdb
import pytest

from jurna.layout import layers as ly
from jurna.layout.mim import (PLATE_CLEARANCE, PLATE_ENCLOSURE, ROUTER_TRACK, STRIP, WIRE, MimError, array_spec,
                              build_array, check_drawn, check_pins, keepouts, schematic, write_array)
from jurna.sizer import netlist
from jurna.sizer.design import Design
from jurna.sizer.devices import Device

# The capacitors of build/sizing.json with four Miller cells a path
SIZED = [{"name": "CM1", "top": "OUT", "bottom": "tn2", "w_um": 20.0, "l_um": 20.0, "count": 4},
         {"name": "CM2", "top": "OUT", "bottom": "bn2", "w_um": 20.0, "l_um": 20.0, "count": 4},
         {"name": "CG1", "top": "OUT", "bottom": "xp", "w_um": 11.0, "l_um": 11.0, "count": 1},
         {"name": "CG2", "top": "OUT", "bottom": "yn", "w_um": 11.0, "l_um": 11.0, "count": 1}]


@pytest.fixture(scope="module")
def miller(tmp_path_factory):
    root = tmp_path_factory.mktemp("miller")
    return write_array(array_spec(SIZED), root, root)


def read(gds):
    layout = kdb.Layout()
    layout.read(str(gds))
    return layout, layout.top_cell()


def region(layout, top, spec):
    return kdb.Region(top.begin_shapes_rec(layout.layer(*spec))).merged()


def plates_and_units(gds):
    """Each capm with the net that its via3 and met4 reach, and each met3
    polygon with the net of its label, from the shapes alone."""
    layout, top = read(gds)
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    capm = l2n.make_polygon_layer(layout.layer(*ly.CAPM), "capm")
    via3 = l2n.make_polygon_layer(layout.layer(*ly.VIA3), "via3")
    met4 = l2n.make_polygon_layer(layout.layer(*ly.MET4), "met4")
    met3 = l2n.make_polygon_layer(layout.layer(*ly.MET3), "met3")
    met4_text = l2n.make_text_layer(layout.layer(*ly.MET4_LABEL), "met4_text")
    met3_text = l2n.make_text_layer(layout.layer(*ly.MET3_LABEL), "met3_text")
    for layer in (capm, via3, met4, met3):
        l2n.connect(layer)
    l2n.connect(capm, via3)
    l2n.connect(via3, met4)
    l2n.connect(met4, met4_text)
    l2n.connect(met3, met3_text)
    l2n.extract_netlist()
    units = [(l2n.probe_net(capm, polygon.bbox().center()).expanded_name(), polygon.bbox())
             for polygon in region(layout, top, ly.CAPM).each()]
    plates = [(l2n.probe_net(met3, polygon.bbox().p1 + kdb.Vector(10, 10)).expanded_name(), polygon)
              for polygon in region(layout, top, ly.MET3).each()]
    return units, plates


# CAPACITANCE AS DRAWN

def test_each_summing_node_holds_its_sized_area(miller):
    units, _ = plates_and_units(miller[0])
    for entry in SIZED:
        boxes = [box for net, box in units if net == entry["bottom"]]
        assert len(boxes) == entry["count"], entry["name"]
        assert {(box.width(), box.height()) for box in boxes} == {(entry["w_um"] * 1000, entry["l_um"] * 1000)}
        drawn = sum(box.area() for box in boxes) / 1e6
        assert drawn == pytest.approx(entry["count"] * entry["w_um"] * entry["l_um"])
    assert len(units) == sum(entry["count"] for entry in SIZED)


def test_every_unit_shares_one_plate_on_out(miller):
    units, plates = plates_and_units(miller[0])
    assert [net for net, _ in plates] == ["OUT"]
    inner = kdb.Region(plates[0][1]).sized(-PLATE_ENCLOSURE)
    assert all((kdb.Region(box) - inner).is_empty() for _, box in units)


def test_every_net_is_labelled_in_the_top_cell(miller):
    layout, top = read(miller[0])
    for spec, pin, names in ((ly.MET4_LABEL, ly.MET4_PIN, {"tn2", "bn2", "xp", "yn"}),
                             (ly.MET3_LABEL, ly.MET3_PIN, {"OUT"})):
        texts = [shape.text.string for shape in top.shapes(layout.layer(*spec)).each() if shape.is_text()]
        assert set(texts) == names
        assert not region(layout, top, pin).is_empty()


@pytest.mark.parametrize("count", [1, 2, 3, 5, 6])
def test_other_cell_counts_draw_and_hold_their_area(tmp_path, count):
    entries = copy.deepcopy(SIZED)
    for entry in entries[:2]:
        entry["count"] = count
    gds, _ = write_array(array_spec(entries), tmp_path, tmp_path)
    units, plates = plates_and_units(gds)
    assert [net for net, _ in plates] == ["OUT"]
    for entry in entries:
        assert sum(net == entry["bottom"] for net, _ in units) == entry["count"]


def test_a_second_plate_net_stands_the_clearance_away(tmp_path):
    entries = copy.deepcopy(SIZED) + [{"name": "CX", "top": "VSS", "bottom": "nx", "w_um": 5.0, "l_um": 5.0,
                                       "count": 2}]
    layout, top = build_array(array_spec(entries), clearance=2000)
    first, second = sorted((polygon.bbox() for polygon in region(layout, top, ly.MET3).each()),
                           key=lambda box: box.left)
    assert second.left - first.right == 2000


# RULES

def test_a_clearance_one_step_inside_the_kit_is_refused():
    with pytest.raises(MimError, match=r"capm\.2b"):
        build_array(array_spec(SIZED), clearance=PLATE_CLEARANCE - ly.GRID)


def test_the_kit_clearance_is_accepted():
    _, cell = build_array(array_spec(SIZED), clearance=1200)
    assert cell.name == "miller"


def test_the_outline_lies_the_clearance_outside_the_plate(miller):
    layout, top = read(miller[0])
    outline = region(layout, top, ly.BOUNDARY).bbox()
    plate = region(layout, top, ly.MET3) - region(layout, top, ly.MET3_PIN)
    assert outline == plate.bbox().enlarged(PLATE_CLEARANCE, PLATE_CLEARANCE)
    assert top.bbox() == outline


def test_only_the_out_pin_leaves_the_plate_on_met3(miller):
    layout, top = read(miller[0])
    plate = region(layout, top, ly.MET3) - region(layout, top, ly.MET3_PIN)
    assert plate.count() == 1 and plate[0].is_box()
    tab = region(layout, top, ly.MET3) - plate
    assert (tab ^ region(layout, top, ly.MET3_PIN)).is_empty()
    assert tab.count() == 1 and tab.bbox().bottom == 0 and tab.bbox().top == plate.bbox().bottom


def test_every_shape_lies_on_the_grid(miller):
    layout, top = read(miller[0])
    off = []
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                points = [shape.text.trans.disp]
            else:
                points = list(shape.polygon.each_point_hull())
            off += [str(point) for point in points if point.x % ly.GRID or point.y % ly.GRID]
    assert off == []


def test_no_via3_lies_near_another_capm(miller):
    layout, top = read(miller[0])
    via3 = region(layout, top, ly.VIA3)
    for polygon in region(layout, top, ly.CAPM).each():
        others = via3.not_interacting(kdb.Region(polygon))
        assert others.separation_check(kdb.Region(polygon), 140).count() == 0


# SIZING DATA

def garbled(change):
    entries = copy.deepcopy(SIZED)
    change(entries[0])
    return entries


def added(*entries):
    return copy.deepcopy(SIZED) + [dict(zip(("name", "top", "bottom", "w_um", "l_um", "count"), entry))
                                   for entry in entries]


@pytest.mark.parametrize("entries, says", [
    (garbled(lambda entry: entry.pop("count")), "CM1 is garbled in the sizing data: it has no count"),
    (garbled(lambda entry: entry.pop("bottom")), "CM1 is garbled in the sizing data: it has no bottom"),
    (garbled(lambda entry: entry.update(count=0)), "CM1 has count 0"),
    (garbled(lambda entry: entry.update(count=True)), "CM1 has count True"),
    (garbled(lambda entry: entry.update(count=2.5)), "CM1 has count 2.5"),
    (garbled(lambda entry: entry.update(w_um="20")), "CM1: w_um is '20', not a number"),
    (garbled(lambda entry: entry.update(l_um=20.002)), "off the 5 nm grid"),
    (garbled(lambda entry: entry.update(w_um=0.8)), r"capm\.1"),
    (garbled(lambda entry: entry.update(bottom="OUT")), "both plates on OUT"),
    (garbled(lambda entry: entry.update(bottom="bn2")), "bn2 is the top plate of CM1 and of CM2"),
    (garbled(lambda entry: entry.update(name="CM2")), "named twice"),
    (added(("CX", "OUT", "nx", 5.0, 5.0, 2)), "CM1, CM2, CX all have more than one unit on the OUT plate"),
    (added(("CX", "tn2", "nx", 5.0, 5.0, 1)), "tn2 is the top plate of CM1 and a bottom plate"),
    ([], "holds no capacitors"),
    (["CM1"], "not as a table"),
])
def test_a_garbled_capacitor_fails(entries, says):
    with pytest.raises(MimError, match=says):
        array_spec(entries)


# SCHEMATIC

def test_the_schematic_names_the_summing_node_first(miller):
    lines = miller[1].read_text().splitlines()
    assert lines[1] == ".subckt miller OUT tn2 bn2 xp yn"
    assert "XCM1 tn2 OUT sky130_fd_pr__cap_mim_m3_1 W=20 L=20 m=4" in lines
    devices = [line.split() for line in lines if line.startswith("X")]
    assert [(words[1], words[2]) for words in devices] == [(entry["bottom"], "OUT") for entry in SIZED]
    assert schematic(array_spec(SIZED)) == miller[1].read_text()


def test_the_block_netlist_names_the_summing_node_first(monkeypatch):
    monkeypatch.setattr(netlist, "junctions", lambda design: {})
    design = Design()
    for name, model, body in (("MN1", "nfet_01v8_lvt", "VSS"), ("MN2", "nfet_01v8_lvt", "VSS"),
                              ("MP1", "pfet_01v8_lvt", "VDD"), ("MP2", "pfet_01v8_lvt", "VDD")):
        design.add(Device(name, model, "d", "g", "s", body, 2.0, 4, "pair"))
    design.resistor = {"name": "RZ", "plus": "a", "minus": "b", "body": "VSS", "w_um": 1.41, "l_um": 10.0,
                       "segments": 2}
    design.capacitors = copy.deepcopy(SIZED)
    lines = [line.split() for line in netlist.amplifier_lines(design, "test") if "cap_mim" in line]
    assert [(words[0], words[1], words[2]) for words in lines] == [(f"X{entry['name']}", entry["bottom"], "OUT")
                                                                   for entry in SIZED]


def test_no_met4_runs_over_the_capm_of_another_net(miller):
    layout, top = read(miller[0])
    units, _ = plates_and_units(miller[0])
    met4 = region(layout, top, ly.MET4)
    for net, box in units:
        own = met4.interacting(kdb.Region(box))
        others = kdb.Region([other_box for other, other_box in units if other != net])
        assert own.count() == 1 and (own & others).is_empty(), net


# MET4 STRIPS

def wider_than(met4, width):
    """Whether some part of met4 is wider than width in both directions."""
    return not met4.sized(-(width // 2 + 1)).is_empty()


def test_the_width_probe_finds_one_grid_step_past_the_strip():
    cross = kdb.Region([kdb.Box(0, 0, 20000, STRIP), kdb.Box(9850, -5000, 10150, 5000)]).merged()
    assert not wider_than(cross, STRIP)
    assert wider_than(kdb.Region(kdb.Box(0, 0, 20000, STRIP + ly.GRID)), STRIP)


@pytest.mark.parametrize("count", [1, 4, 6])
def test_the_met4_over_each_unit_is_one_strip_with_its_via3(tmp_path, count):
    entries = copy.deepcopy(SIZED)
    for entry in entries[:2]:
        entry["count"] = count
    gds, _ = write_array(array_spec(entries), tmp_path, tmp_path)
    layout, top = read(gds)
    met4, via3 = region(layout, top, ly.MET4), region(layout, top, ly.VIA3)
    inset = WIRE // 2 + 1
    for polygon in region(layout, top, ly.CAPM).each():
        unit = polygon.bbox()
        over = met4 & kdb.Region(unit)
        assert not wider_than(over, STRIP), unit

        # Less the 300 nm wires, one strip is left, across the unit to
        # 75 nm from its ends (the via3's 140 nm in capm less 65 nm in met4)
        core = over.sized(-inset)
        assert core.count() == 1 and core[0].is_box(), unit
        sides = sorted((core.bbox().width() + 2 * inset, core.bbox().height() + 2 * inset))
        assert sides[0] == STRIP and sides[1] in (unit.width() - 150, unit.height() - 150), unit

        vias = via3 & kdb.Region(unit)
        assert (vias - vias.inside(over)).is_empty()
        length = sides[1] + 150
        assert vias.count() >= 2 * ((length - 2 * 140 - 200) // 400 + 1), unit


# PINS

def pins_of(gds):
    """(labels, metal, box) of every pin shape, and the cell's outline."""
    layout, top = read(gds)
    found = []
    for metal, (pin_layer, label_layer) in ly.PIN_LAYERS.items():
        index = layout.find_layer(*pin_layer)
        if index is None:
            continue
        texts = [(shape.text_string, shape.text_pos) for shape in top.shapes(layout.layer(*label_layer)).each()
                 if shape.is_text()]
        for shape in top.shapes(index).each():
            box = shape.bbox()
            found.append(([name for name, point in texts if box.contains(point)], metal, box))
    return found, top.bbox()


def edge_and_span(box, outline):
    for edge, touches, span in (("top", box.top == outline.top, (box.left, box.right)),
                                ("bottom", box.bottom == outline.bottom, (box.left, box.right)),
                                ("left", box.left == outline.left, (box.bottom, box.top)),
                                ("right", box.right == outline.right, (box.bottom, box.top))):
        if touches:
            return edge, span
    return None, None


def assert_pins_on_tracks(gds, ports):
    found, outline = pins_of(gds)
    placed = {}
    for names, metal, box in found:
        assert len(names) == 1, box
        edge, span = edge_and_span(box, outline)
        assert edge is not None, (names, box)
        low, high = span
        assert high - low >= 300, names
        assert (low + high) % (2 * ROUTER_TRACK) == 0, names
        assert names[0] not in placed
        placed[names[0]] = (metal, edge, (low + high) // 2)
    assert sorted(placed) == sorted(ports)
    tracks = [(edge, track) for _, edge, track in placed.values()]
    assert len(set(tracks)) == len(tracks)
    return placed


def test_each_pin_of_the_sized_array_stands_on_a_router_track_at_the_outline(miller):
    placed = assert_pins_on_tracks(miller[0], ["OUT", "tn2", "bn2", "xp", "yn"])
    assert {net: place[:2] for net, place in placed.items()} == {
        "OUT": (ly.MET3, "bottom"), "tn2": (ly.MET4, "top"), "bn2": (ly.MET4, "bottom"), "xp": (ly.MET4, "left"),
        "yn": (ly.MET4, "right")}


@pytest.mark.parametrize("count", [1, 2, 3, 5, 6])
def test_each_pin_stands_on_a_router_track_at_other_cell_counts(tmp_path, count):
    entries = copy.deepcopy(SIZED)
    for entry in entries[:2]:
        entry["count"] = count
    gds, _ = write_array(array_spec(entries), tmp_path, tmp_path)
    assert_pins_on_tracks(gds, ["OUT", "tn2", "bn2", "xp", "yn"])


def test_the_single_units_beside_a_second_plate_leave_on_the_top_and_bottom_edges(tmp_path):
    entries = copy.deepcopy(SIZED) + [{"name": "CX", "top": "VSS", "bottom": "nx", "w_um": 5.0, "l_um": 5.0,
                                       "count": 1},
                                      {"name": "CY", "top": "VSS", "bottom": "ny", "w_um": 3.0, "l_um": 4.0,
                                       "count": 1}]
    gds, _ = write_array(array_spec(entries), tmp_path, tmp_path)
    placed = assert_pins_on_tracks(gds, ["OUT", "VSS", "tn2", "bn2", "xp", "yn", "nx", "ny"])
    assert placed["yn"][1] == "bottom" and placed["nx"][1] == "top"
    assert placed["xp"][1] == "left" and placed["ny"][1] == "right"


def pin_cell(*pins):
    layout = ly.new_layout()
    canvas = ly.Canvas(layout, "pins")
    canvas.box(ly.BOUNDARY, 0, 0, 20 * ROUTER_TRACK, 20 * ROUTER_TRACK)
    for metal, net, box in pins:
        canvas.pin(metal, net, *box)
    return layout, canvas.cell


TRACK_X = 5 * ROUTER_TRACK
EDGE = 20 * ROUTER_TRACK


@pytest.mark.parametrize("pins", [
    [(ly.MET4, "a", (TRACK_X - 150, EDGE - 1000, TRACK_X + 150, EDGE))],
    [(ly.MET4, "a", (0, TRACK_X - 150, 1000, TRACK_X + 150)), (ly.MET3, "b", (TRACK_X - 150, 0, TRACK_X + 150, 1000))],
])
def test_pins_on_a_track_at_the_outline_are_accepted(pins):
    layout, cell = pin_cell(*pins)
    check_pins("pins", layout, cell)


@pytest.mark.parametrize("pins, says", [
    ([(ly.MET4, "a", (TRACK_X - 145, EDGE - 1000, TRACK_X + 150, EDGE))], "295 nm wide along the top edge"),
    ([(ly.MET4, "a", (TRACK_X - 145, EDGE - 1000, TRACK_X + 155, EDGE))], "centred at 4605 nm, off the 920 nm"),
    ([(ly.MET4, "a", (TRACK_X - 150, EDGE - 1005, TRACK_X + 150, EDGE - 5))], "does not reach the outline"),
    ([(ly.MET4, "a", (TRACK_X - 150, 0, TRACK_X + 150, 1000)), (ly.MET3, "b", (TRACK_X - 150, 0, TRACK_X + 150, 1000))],
     "stand on one track of the bottom edge"),
    ([(ly.MET4, "a", (TRACK_X - 150, EDGE - 1000, TRACK_X + 150, EDGE)),
      (ly.MET4, "a", (TRACK_X - 150, EDGE - 1000, TRACK_X + 850, EDGE - 700))], "is not a rectangle"),
])
def test_a_pin_off_its_track_or_short_of_the_outline_is_refused(pins, says):
    layout, cell = pin_cell(*pins)
    with pytest.raises(MimError, match=says):
        check_pins("pins", layout, cell)


# RULES READ BACK

def met4_cell(*boxes):
    layout = ly.new_layout()
    canvas = ly.Canvas(layout, "miller")
    canvas.box(ly.BOUNDARY, 0, 0, 10000, 10000)
    for box in boxes:
        canvas.box(ly.MET4, *box)
    return layout, canvas.cell


@pytest.mark.parametrize("boxes, says", [
    ([(1000, 1000, 1295, 5000)], r"m4\.1"),
    ([(1000, 1000, 2000, 5000), (2295, 1000, 3295, 5000)], r"m4\.2"),
])
def test_met4_one_step_inside_the_kit_is_refused(boxes, says):
    layout, cell = met4_cell(*boxes)
    with pytest.raises(MimError, match=says):
        check_drawn(array_spec(SIZED), layout, cell, PLATE_CLEARANCE)


def test_met4_at_the_kit_width_and_space_is_accepted():
    layout, cell = met4_cell((1000, 1000, 1300, 5000), (1600, 1000, 1900, 5000))
    check_drawn(array_spec(SIZED), layout, cell, PLATE_CLEARANCE)


# KEEPOUTS

SMALL = [{"name": "CA", "top": "OUT", "bottom": "na", "w_um": 5.0, "l_um": 4.0, "count": 2},
         {"name": "CB", "top": "OUT", "bottom": "nb", "w_um": 3.0, "l_um": 3.0, "count": 1}]


def plate_boxes(layout, top):
    plates = (region(layout, top, ly.MET3) - region(layout, top, ly.MET3_PIN)).interacting(
        region(layout, top, ly.CAPM))
    return sorted((polygon.bbox() for polygon in plates.each()), key=lambda box: (box.left, box.bottom))


def test_the_keepouts_of_a_small_array_are_its_plate_grown_and_its_units():
    layout, cell = build_array(array_spec(SMALL))
    found = keepouts(cell)
    assert found["met3"] == [cell.bbox()]
    assert found["met3"] == [box.enlarged(1200, 1200) for box in plate_boxes(layout, cell)]
    assert sorted((box.width(), box.height()) for box in found["met4"]) == [(3000, 3000), (5000, 4000),
                                                                             (5000, 4000)]
    assert set(found["met4"]) == {polygon.bbox() for polygon in region(layout, cell, ly.CAPM).each()}
    own = region(layout, cell, ly.MET4) - kdb.Region(found["met4"])
    assert not own.is_empty()


def test_each_of_two_plates_has_its_own_met3_keepout():
    entries = SMALL + [{"name": "CX", "top": "VSS", "bottom": "nx", "w_um": 4.0, "l_um": 4.0, "count": 1}]
    layout, cell = build_array(array_spec(entries), clearance=2000)
    found = keepouts(cell)
    plates = plate_boxes(layout, cell)
    assert len(plates) == 2
    assert found["met3"] == [box.enlarged(1200, 1200) for box in plates]
    assert len(found["met4"]) == 4


def keepout_cell(met3, capm):
    """A layout and its one cell, which must be held together."""
    layout = ly.new_layout()
    canvas = ly.Canvas(layout, "garbled")
    for box in met3:
        canvas.box(ly.MET3, *box)
    for box in capm:
        canvas.box(ly.CAPM, *box)
    return layout, canvas.cell


def test_keepouts_accept_a_plate_at_the_kit_enclosure():
    _, cell = keepout_cell([(0, 0, 5280, 5280)], [(140, 140, 5140, 5140)])
    assert keepouts(cell) == {"met3": [kdb.Box(-1200, -1200, 6480, 6480)], "met4": [kdb.Box(140, 140, 5140, 5140)]}


@pytest.mark.parametrize("met3, capm, says", [
    ([(0, 0, 5000, 5000)], [], "holds no capm"),
    ([(5, 5, 5275, 5275)], [(140, 140, 5140, 5140)], "lies on no bottom plate"),
    ([(0, 0, 5280, 5280), (5280, 0, 8000, 2000)], [(140, 140, 5140, 5140)], "is not a rectangle"),
])
def test_keepouts_of_a_garbled_array_fail(met3, capm, says):
    _, cell = keepout_cell(met3, capm)
    with pytest.raises(MimError, match=says):
        keepouts(cell)


@pytest.mark.parametrize("cell, says", [(None, "not from None"), ("miller.gds", "not from 'miller.gds'")])
def test_keepouts_of_a_missing_cell_fail(cell, says):
    with pytest.raises(MimError, match=says):
        keepouts(cell)
