import json
import os
import re
from pathlib import Path

import klayout.db as kdb
import pytest

from jurna.layout import layers as ly
from jurna.layout.check import DeviceKey, check_gds
from jurna.layout.group import (NWELL_SPACE, DeviceSpec, GroupError, GroupSpec, build_group, plan_group,
                                schematic, write_group)
from jurna.layout.groups import BIAS, DECAP, group_specs, match_table
from jurna.layout.rows import Gate

CASES = Path(__file__).resolve().parent / "cases"
P = "pfet_01v8_lvt"


def device(name, drain, gate, source, body, model=P, l_um=2.0, fingers=4):
    return DeviceSpec(name, model, l_um, fingers, drain, gate, source, body)


def region(layout, spec):
    return kdb.Region(layout.top_cell().begin_shapes_rec(layout.layer(*spec))).merged()


def labels(layout, spec, area):
    """Names of the labels on spec that lie in a box or on a polygon."""
    texts = kdb.Texts(layout.top_cell().begin_shapes_rec(layout.layer(*spec)))
    inside = area.contains if isinstance(area, kdb.Box) else area.inside
    return {text.string for text in texts.each() if inside(text.position())}


# WELLS ON OTHER BODY NETS

TAIL_LIKE = GroupSpec("wells", [device("MT", "sp", "vbp", "VDD", "VDD"), device("MX", "nsw", "vsw", "sp", "sp")])


def test_a_well_on_another_body_net_gets_its_own_ring(tmp_path):
    path = tmp_path / "wells.gds"
    layout, _ = build_group(TAIL_LIKE)
    layout.write(str(path))
    wells = list(region(layout, ly.NWELL).each())
    assert len(wells) == 2
    taps = region(layout, ly.TAP) & region(layout, ly.NSDM)
    bodies = []
    for well in sorted(wells, key=lambda well: -well.bbox().top):
        inside = [piece for piece in taps.each() if piece.bbox().inside(well.bbox())]
        assert inside, "a well holds no n+ tap"
        ring = max(inside, key=lambda piece: piece.bbox().area())
        assert ring.holes() == 1
        bodies.append(labels(layout, ly.MET1_LABEL, ring))
    assert bodies == [{"VDD"}, {"sp"}]
    assert check_gds(path, []).failures == []


def test_wells_keep_the_kits_spacing():
    layout, _ = build_group(TAIL_LIKE, well_gap=NWELL_SPACE)
    wells = region(layout, ly.NWELL)
    assert wells.count() == 2
    assert wells.space_check(NWELL_SPACE).count() == 0
    assert wells.space_check(NWELL_SPACE + ly.GRID).count() > 0


def test_wells_one_grid_step_too_close_are_refused():
    with pytest.raises(GroupError, match=f"{NWELL_SPACE - ly.GRID} nm apart .* {NWELL_SPACE} nm"):
        build_group(TAIL_LIKE, well_gap=NWELL_SPACE - ly.GRID)


# NATIVE DEVICE

def technology():
    return Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.tech/magic/sky130A.tech"


def native_layers():
    """The GDS layers that Magic's technology file sky130A.tech reads as an
    nnfet (sky130_fd_pr__nfet_03v3_nvt): one of the layers that its
    templayer mvnnfetarea starts from, every layer that it and the layer
    nnfet take with 'and', and none that they take with 'and-not'."""
    text = technology().read_text()
    numbers = {name: (int(a), int(b)) for name, a, b in re.findall(r"(?m)^\s*calma\s+(\w+)\s+(\d+)\s+(\d+)\s*$",
                                                                     text[text.index("\ncifinput"):])}
    start, wanted, refused = set(), set(), set()
    for head in (r"templayer mvnnfetarea ([\w,]+)", r"layer nnfet mvnnfetarea"):
        match = re.search(rf"(?m)^\s*{head}\s*$", text)
        assert match, head
        if match.groups():
            start |= {name for name in match[1].split(",") if name in numbers}
        for line in text[match.end():].splitlines()[1:]:
            words = line.split()
            if not words or words[0] not in ("and", "and-not", "or", "grow"):
                break
            names = {name for name in words[1].split(",") if name in numbers}
            if words[0] == "and":
                wanted |= names
            elif words[0] == "and-not":
                refused |= names
    return ({numbers[name] for name in start}, {numbers[name] for name in wanted},
            {numbers[name] for name in refused})


def test_the_tech_file_names_the_native_layers():
    start, wanted, refused = native_layers()
    assert start == {ly.DIFF, ly.TAP}
    assert wanted == {ly.POLY, ly.NSDM, ly.LVTN, ly.HVI, ly.LVID}
    assert ly.PSDM in refused


def test_a_native_finger_is_drawn_on_the_tech_files_layers():
    spec = GroupSpec("native", [device("MN", "a", "g", "s", "VSS", "nfet_03v3_nvt", 0.8, 1)])
    layout, cell = build_group(spec)
    gates = region(layout, ly.DIFF) & region(layout, ly.POLY)
    centres = [piece.bbox().center() for piece in gates.each()]
    assert len(centres) == 3                       # the finger and its two dummies
    start, wanted, refused = native_layers()
    used = {(info.layer, info.datatype) for info in layout.layer_infos()}
    for centre in centres:
        over = {spec for spec in used
                if not kdb.Region(cell.begin_shapes_rec(layout.layer(*spec))).interacting(
                    kdb.Region(kdb.Box(centre, centre).enlarged(1, 1))).is_empty()}
        assert start & over
        assert wanted <= over
        assert not (refused & over)


# RATIO PATTERN

RATIO = GroupSpec("ratio", [DeviceSpec("MB1", "nfet_01v8_lvt", 4.0, 3, "vbn", "vbn", "VSS", "VSS"),
                            DeviceSpec("MB2", "nfet_01v8_lvt", 4.0, 12, "vbp", "vbn", "nr", "VSS")],
                  [["MB1", "MB2"]])


# Three rows of five, one row for each unit of the 1:4 ratio. MB1 and MB2
# share no strip, so each row is D | B B | A | B B | D with a break on both
# sides of every run: gate pitch 4.32 um, a break adding 0.32 + 0.27 um. From
# the left end of a row the gates sit at 0.32 (D), 5.23 and 9.55 (B B),
# 14.46 (A), 19.37 and 23.69 (B B) and 28.6 um (D), and the row is 32.92 um
# long, so A and the B mean lie at 16.46 um, the row's middle. The rows sit
# at mirror heights about the middle row, so both centroids lie on the
# middle row's centre line.
def test_the_ratio_pattern_centroids_by_hand(tmp_path):
    blocks = plan_group(RATIO)
    rows = blocks[0].rows
    slots = [[part.device for part in row.parts if isinstance(part, Gate)] for row in rows]
    assert slots == [["D", "MB2", "MB2", "MB1", "MB2", "MB2", "D"]] * 3
    assert rows[0].length == 32920
    assert blocks[0].centres[0] == -blocks[0].centres[2]
    layout, _ = build_group(RATIO, blocks)
    path = tmp_path / "ratio.gds"
    layout.write(str(path))
    keys = {"MB1": DeviceKey("NMOS", "vbn", {"vbn", "VSS"}, 1), "MB2": DeviceKey("NMOS", "vbn", {"vbp", "nr"}, 4)}
    result = check_gds(path, [keys])
    assert result.failures == []
    diff = region(layout, ly.DIFF).bbox()
    middle_row = sorted({piece.bbox().center().y for piece in region(layout, ly.DIFF).each()})[1]
    for name in ("MB1", "MB2"):
        x, y = result.centroids[name]
        assert x == pytest.approx(diff.left + 16460, abs=1e-6)
        assert y == pytest.approx(middle_row, abs=1e-6)


# THE BIAS GROUP TAKES WHAT THE SIZER WRITES

def test_the_bias_group_draws_a_feeder_that_the_sizer_adds(tmp_path):
    data = json.loads((CASES / "sizing_extra_feeder.json").read_text())
    assert "MFX" in data["devices"]
    specs = {spec.name: spec for spec in group_specs(data["devices"])}
    bias = specs[BIAS]
    assert "MFX" in [device.name for device in bias.devices]
    gds, spice = write_group(bias, tmp_path, tmp_path)
    assert re.search(r"(?m)^XMFX vx vbn VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=4 mult=5 m=5 AD=", spice.read_text())
    layout = kdb.Layout()
    layout.read(str(gds))
    assert "vx" in labels(layout, ly.MET1_LABEL, layout.top_cell().bbox())
    result = check_gds(gds, [{name: DeviceKey(**{**entry, "diffusions": set(entry["diffusions"])})
                              for name, entry in match.items()}
                             for match in match_table(data["devices"], data["pairs"])[BIAS]])
    assert result.failures == []
    assert ("MB3", "MB4") in result.offsets and ("MB1", "MB2") in result.offsets


def test_every_device_of_the_sizing_is_drawn_once():
    data = json.loads((CASES / "sizing_extra_feeder.json").read_text())
    drawn = [device.name for spec in group_specs(data["devices"]) for device in spec.devices]
    drawn += [name for names in (("MN1", "MN2"), ("MP1", "MP2")) for name in names]
    assert sorted(drawn) == sorted(data["devices"])


def test_decaps_are_devices_of_the_schematic():
    data = json.loads((CASES / "sizing_extra_feeder.json").read_text())
    decap = next(spec for spec in group_specs(data["devices"]) if spec.name == DECAP)
    text = schematic(decap)
    for device in decap.devices:
        assert re.search(rf"(?m)^X{device.name} VSS {device.gate} VSS VSS ", text)
