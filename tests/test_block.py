import json
import shutil
from pathlib import Path
from types import SimpleNamespace

import klayout.db as kdb
import pytest

from jurna.layout import block as bl
from jurna.layout import layers as ly
from jurna.layout.floorplan import outline

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
GROUPS = ["pair_n", "pair_p", "tail", "switch_mirror", "sum_top", "sum_bottom", "class_ab", "output", "bias", "decap",
          "miller", "r1"]

pytestmark = pytest.mark.xdist_group("block")


def copy_build(tmp_path, leave_out=()):
    gds = tmp_path / "gds"
    gds.mkdir()
    for name in GROUPS:
        if name not in leave_out:
            shutil.copy(BUILD / "gds" / f"{name}.gds", gds / f"{name}.gds")
    return gds


def run_block(tmp_path, sizing=BUILD / "sizing.json", gds=BUILD / "gds"):
    out = tmp_path / "out" / "r2r_opamp.gds"
    report = tmp_path / "out" / "routing.md"
    code = bl.main(["--sizing", str(sizing), "--gds", str(gds), "--netlist", str(BUILD / "netlist"),
                    "--out", str(out), "--report", str(report)])
    return code, out, report


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    tmp_path = tmp_path_factory.mktemp("block")
    code, out, report = run_block(tmp_path)
    assert code == 0
    return out, report


# BAD INPUT

def test_a_missing_group_gds_stops_and_leaves_no_block(tmp_path, capsys):
    gds = copy_build(tmp_path, leave_out=["tail"])
    code, out, report = run_block(tmp_path, gds=gds)
    assert code == 1
    assert "tail.gds is missing" in capsys.readouterr().err
    assert not out.exists() and not report.exists()


@pytest.mark.parametrize("key", ["resistor", "capacitors"])
def test_a_sizing_without_a_group_stops_and_leaves_no_block(tmp_path, capsys, key):
    data = json.loads((BUILD / "sizing.json").read_text())
    del data[key]
    sizing = tmp_path / "sizing.json"
    sizing.write_text(json.dumps(data))
    code, out, _ = run_block(tmp_path, sizing=sizing)
    assert code == 1
    assert key in capsys.readouterr().err
    assert not out.exists()


def test_a_group_without_an_access_point_for_its_net_stops(tmp_path, capsys):
    gds = copy_build(tmp_path)
    layout = kdb.Layout()
    layout.read(str(gds / "bias.gds"))
    top = layout.top_cell()
    # vbn's pins go, with their labels, and its side wires stay
    label = top.shapes(layout.layer(*ly.MET1_LABEL))
    pins = top.shapes(layout.layer(*ly.MET1_PIN))
    removed = [shape for shape in label.each() if shape.is_text() and shape.text_string == "vbn"]
    assert removed
    points = [shape.text_pos for shape in removed]
    for shape in [shape for shape in pins.each() if any(shape.bbox().contains(point) for point in points)]:
        pins.erase(shape)
    for shape in removed:
        label.erase(shape)
    layout.write(str(gds / "bias.gds"))
    code, out, _ = run_block(tmp_path, gds=gds)
    assert code == 1
    assert "group bias has no access point for vbn" in capsys.readouterr().err
    assert not out.exists()


def test_garbled_sizing_stops(tmp_path, capsys):
    sizing = tmp_path / "sizing.json"
    sizing.write_text("{ not json")
    code, out, _ = run_block(tmp_path, sizing=sizing)
    assert code == 1
    assert "garbled" in capsys.readouterr().err
    assert not out.exists()


# PINS

def placed_block():
    data = bl.read_sizing(BUILD / "sizing.json")
    layout, top, cells, transes, placed, nets = bl.place_groups(data, BUILD / "gds", BUILD / "netlist")
    block = outline(placed)
    return top, placed, block


def drawn_pins():
    """The block's pins as placed, the supply shapes drawn around them, and
    the outline."""
    top, placed, block = placed_block()
    pins = bl.place_pins(block, placed)
    return pins, bl.supplies(top, block, placed, pins), block


def moved_inp(pins, box):
    return [pin for pin in pins if pin.net != "INP"] + [bl.Pin("INP", box)]


def test_the_placed_pins_keep_off_the_rails():
    pins, shapes, block = drawn_pins()
    bl.check_pins(pins, shapes, block)


def test_a_signal_pin_placed_on_a_rail_is_refused():
    pins, shapes, block = drawn_pins()
    # Beside the VSS pin, on the bottom rail
    vss = next(pin for pin in pins if pin.net == "VSS")
    moved = moved_inp(pins, vss.box.moved(kdb.Vector(-4 * bl.PIN_W, 0)))
    with pytest.raises(bl.BlockError, match="the pin INP .* lies on the VSS rail"):
        bl.check_pins(moved, shapes, block)


# A rail piece ends PIN_GAP (920 nm) from a signal pin. Moving the pin 620 nm
# towards it leaves exactly the met4 spacing of 300 nm, and 625 nm one grid
# step less.
@pytest.mark.parametrize("shift, refused", [(620, False), (625, True)])
def test_a_pin_just_inside_the_rail_spacing_is_refused(shift, refused):
    pins, shapes, block = drawn_pins()
    inp = next(pin for pin in pins if pin.net == "INP")
    moved = moved_inp(pins, inp.box.moved(kdb.Vector(shift, 0)))
    if refused:
        with pytest.raises(bl.BlockError, match="within 300 nm"):
            bl.check_pins(moved, shapes, block)
    else:
        bl.check_pins(moved, shapes, block)


def test_a_pin_off_the_edge_is_refused():
    pins, shapes, block = drawn_pins()
    inp = next(pin for pin in pins if pin.net == "INP")
    moved = moved_inp(pins, inp.box.moved(kdb.Vector(0, -bl.STEP)))
    with pytest.raises(bl.BlockError, match="not on the block's edge"):
        bl.check_pins(moved, shapes, block)


# INPUTS

def result(**lengths):
    found = {"met1": 0.0, "met2": 0.0, "met3": 0.0, "met4": 0.0}
    found.update(lengths)
    return SimpleNamespace(length_um=found)


# 100 um against 95 um is 5.0% apart, 100 against 94.9 just past
@pytest.mark.parametrize("first, second", [("INP", "INN"), ("INN", "INP")])
def test_input_lengths_just_past_five_percent_fail_in_either_order(first, second):
    bl.check_inputs({first: result(met3=60, met4=40), second: result(met3=60, met4=35)})
    with pytest.raises(bl.BlockError, match="5.1% apart"):
        bl.check_inputs({first: result(met3=60, met4=40), second: result(met3=60, met4=34.9)})


def test_inputs_on_different_layers_fail():
    with pytest.raises(bl.BlockError, match="INP runs on met3, met4 and INN on met2, met4"):
        bl.check_inputs({"INP": result(met3=60, met4=40), "INN": result(met2=60, met4=40)})


# WIRE WIDTHS

# 2.8 mA takes 1000 nm of met1 or met2 at 2.8 mA/um and 2.8 / 6.8 = 0.412 um
# of met3 or met4, rounded up to 420 nm. 0.49 mA takes 175 nm of met1, so the
# wire stays at the router's 300 nm.
def test_wire_widths_by_hand(tmp_path):
    path = tmp_path / "currents.toml"
    path.write_text("[peak_ma]\nOUT = 2.8\nVDD = 0.49\nVSS = 0.49\n")
    widths = bl.current_widths(path)
    assert [widths["OUT"][layer] for layer in ("met1", "met2", "met3", "met4")] == [1000, 1000, 420, 420]
    assert [widths["VDD"][layer] for layer in ("met1", "met2", "met3", "met4")] == [300, 300, 300, 300]


@pytest.mark.parametrize("text", ["[peak_ma]\nOUT = 1\nVDD = 1\n", "[peak_ma]\nOUT = -1\nVDD = 1\nVSS = 1\n",
                                  "[peak\n", "OUT = 1\n"])
def test_a_garbled_currents_file_fails(tmp_path, text):
    path = tmp_path / "currents.toml"
    path.write_text(text)
    with pytest.raises(bl.BlockError):
        bl.current_widths(path)
    with pytest.raises(bl.BlockError, match="missing"):
        bl.current_widths(tmp_path / "none.toml")


# THE BUILT BLOCK

def test_the_block_holds_every_group_as_a_subcell(built):
    out, _ = built
    layout = kdb.Layout()
    layout.read(str(out))
    top = layout.top_cell()
    assert top.name == "r2r_opamp"
    assert sorted(layout.cell(index).name for index in top.each_child_cell()) == sorted(GROUPS)


def test_the_block_has_its_five_pins_in_the_top_cell(built):
    out, _ = built
    layout = kdb.Layout()
    layout.read(str(out))
    top = layout.top_cell()
    texts = sorted(shape.text_string for shape in top.shapes(layout.layer(*ly.MET4_LABEL)).each() if shape.is_text())
    assert texts == sorted(bl.PORTS)


def net_region(path, net, layer):
    """The shapes of net on layer in the block's GDS, traced from the net's
    labels through met1 to met4 and their vias with klayout.db."""
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    top.flatten(True)
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    metals = {}
    for name, spec, label in (("met1", ly.MET1, ly.MET1_LABEL), ("met2", ly.MET2, ly.MET2_LABEL),
                              ("met3", ly.MET3, ly.MET3_LABEL), ("met4", ly.MET4, ly.MET4_LABEL)):
        metals[name] = l2n.make_layer(layout.layer(*spec), name)
        text = l2n.make_text_layer(layout.layer(*label), f"{name}_label")
        l2n.connect(metals[name])
        l2n.connect(metals[name], text)
    vias = [l2n.make_layer(layout.layer(*spec), f"via{index}")
            for index, spec in enumerate((ly.VIA1, ly.VIA2), 1)]
    for via, (lower, upper) in zip(vias, (("met1", "met2"), ("met2", "met3"))):
        l2n.connect(via)
        l2n.connect(metals[lower], via)
        l2n.connect(via, metals[upper])
    # A via3 on a MIM top plate joins the plate to met4, not the met3 bottom
    # plate under it
    via3 = l2n.make_layer(layout.layer(*ly.VIA3), "via3")
    capm = l2n.make_layer(layout.layer(*ly.CAPM), "capm")
    on_met3 = via3 - capm
    on_capm = via3 & capm
    l2n.register(on_met3, "via3_met3")
    l2n.register(on_capm, "via3_capm")
    for cut, lower in ((on_met3, metals["met3"]), (on_capm, capm)):
        l2n.connect(cut)
        l2n.connect(lower, cut)
        l2n.connect(cut, metals["met4"])
    l2n.connect(capm)
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name("r2r_opamp")
    found = circuit.net_by_name(net)
    assert found is not None, f"no net {net} in the extraction"
    return l2n.shapes_of_net(found, metals[layer], True)


# The router reports bn2's met3 as the length of its wires' centre lines. Its
# met3 in the GDS is 300 nm wide, so its area over the width gives the same
# length, plus half a width at each wire's end and the via pads, well under
# 5% of a wire some 200 um long. A factor of two, or another net's metal,
# would show.
def test_the_reported_length_of_bn2_agrees_with_its_shapes_in_the_gds(built):
    out, report = built
    data = json.loads(report.with_suffix(".json").read_text())
    reported = data["nets"]["bn2"]["length_um"]["met3"]
    assert reported > 50
    region = net_region(out, "bn2", "met3").merged()
    measured = region.area() / 300 / 1000
    assert measured == pytest.approx(reported, rel=0.05)


def test_the_report_gives_the_input_lengths_side_by_side(built):
    _, report = built
    text = report.read_text()
    data = json.loads(report.with_suffix(".json").read_text())
    for net in ("INP", "INN"):
        assert f"| {net} | {data['inputs']['lengths_um'][net]:.2f} |" in text
    assert data["inputs"]["spread"] <= bl.INPUT_SPREAD


# LAYOUT CHECK ON THE BLOCK

def test_the_built_block_passes_the_layout_check_where_its_groups_stand(built):
    from jurna.layout.check import read_matches, run
    out, _ = built
    passed, lines, results = run([str(out)], {"r2r_opamp": read_matches(BUILD / "gds" / "matches.json")["r2r_opamp"]})
    assert passed, "\n".join(lines)
    assert results[0].worst_offset <= 5
    assert len(results[0].matches) == 9
    assert results[0].access is None
