import copy

import klayout.db as kdb
import pytest

from jurna.layout import layers as ly
from jurna.layout.mim import (PLATE_CLEARANCE, PLATE_ENCLOSURE, MimError, array_spec, build_array, schematic,
                              write_array)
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
    assert outline == region(layout, top, ly.MET3).bbox().enlarged(PLATE_CLEARANCE, PLATE_CLEARANCE)
    assert top.bbox() == outline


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
