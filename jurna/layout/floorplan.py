import argparse
import json
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from . import layers as ly

TRACK = 460               # the router's track pitch, nm
CHANNEL_SPARE = 4         # tracks beside those of the nets that cross a channel
RAIL_W = 4600
RAIL_SPACE = 1380
PIN = 2300
RAILS = ("VDD", "VSS")
WIRE_W_UM = 0.3           # the width of a signal wire in the estimate

# ARRANGEMENT
# Columns from left to right, each stacked from the top, and a band along
# the bottom. The pairs stand in the middle with their tail and switch, the
# summing halves in the next column (sum_bottom comes level with the tail
# and sum_top mostly beside pair_p), class_ab and the output towards OUT on
# the right, and the bias and r1 on the left.
COLUMNS = [
    ["bias", "r1"],
    ["tail", "pair_p", "pair_n", "switch_mirror"],
    ["sum_bottom", "sum_top"],
    ["class_ab", "output"],
]
BAND = ["decap", "miller"]
PINS = {"VDD": "top", "VSS": "bottom", "INP": "left", "INN": "left", "OUT": "right"}


class FloorplanError(ValueError):
    pass


@dataclass
class Placed:
    name: str
    x: int                    # lower left, nm
    y: int
    width: int
    height: int

    @property
    def box(self):
        return kdb.Box(self.x, self.y, self.x + self.width, self.y + self.height)

    @property
    def centre(self):
        return (self.x + self.width / 2, self.y + self.height / 2)


def on_grid(value):
    return TRACK * -(-value // TRACK)


def channel(nets, left, right):
    """Width of the channel between two sets of groups: a track for every
    net that joins them, and a few more."""
    crossing = set().union(*(nets[name] for name in left)) & set().union(*(nets[name] for name in right))
    return on_grid((len(crossing - set(RAILS)) + CHANNEL_SPARE) * TRACK)


def arrange(sizes, nets):
    """Every group's lower left corner on the track grid, and the outline
    of the groups. sizes maps a group to its (width, height) in nm, and nets
    to the block nets that it carries."""
    wanted = [name for column in COLUMNS for name in column] + BAND
    missing = [name for name in wanted if name not in sizes]
    unknown = [name for name in sizes if name not in wanted]
    if missing or unknown:
        raise FloorplanError(f"the floorplan places {', '.join(wanted)}; missing {', '.join(missing) or 'none'}, "
                             f"unknown {', '.join(unknown) or 'none'}")
    placed = {}
    x = 0
    tops = []
    for index, column in enumerate(COLUMNS):
        width = on_grid(max(sizes[name][0] for name in column))
        y = 0
        for position, name in enumerate(column):
            group_width, group_height = sizes[name]
            if position:
                y -= channel(nets, [column[position - 1]], [name])
            y -= on_grid(group_height)
            placed[name] = Placed(name, x + TRACK * ((width - group_width) // 2 // TRACK), y, group_width,
                                  group_height)
        tops.append(y)
        if index + 1 < len(COLUMNS):
            x += width + channel(nets, column, COLUMNS[index + 1])
    band_top = min(tops) - channel(nets, [name for column in COLUMNS for name in column], BAND)
    # The band ends under the output column, so that the Miller array lies near OUT
    right = max(item.x + item.width for item in placed.values())
    width = sum(on_grid(sizes[name][0]) for name in BAND)
    width += sum(channel(nets, [BAND[index - 1]], [BAND[index]]) for index in range(1, len(BAND)))
    x = max(0, on_grid(right - width))
    for position, name in enumerate(BAND):
        group_width, group_height = sizes[name]
        if position:
            x += channel(nets, [BAND[position - 1]], [name])
        placed[name] = Placed(name, x, band_top - on_grid(group_height), group_width, group_height)
        x += on_grid(group_width)
    check_overlaps(placed.values())
    return placed


def check_overlaps(placed):
    items = list(placed)
    for index, first in enumerate(items):
        for second in items[index + 1:]:
            if first.box.overlaps(second.box):
                raise FloorplanError(f"groups {first.name} and {second.name} overlap")


def outline(placed):
    """The block's outline: the groups, a channel, and the two met4 rails."""
    box = kdb.Box()
    for item in placed.values():
        box += item.box
    margin = CHANNEL_SPARE * TRACK + 2 * (RAIL_W + RAIL_SPACE)
    return box.enlarged(margin, margin)


def check_inside(placed, block):
    for item in placed.values():
        if not item.box.inside(block):
            raise FloorplanError(f"group {item.name} leaves the outline {block}")


# WIRING ESTIMATE

def half_perimeters(placed, nets):
    """Each net's half-perimeter between the centres of the groups that it
    joins, in um. Rails and nets of one group are left out."""
    found = {}
    for net in sorted(set().union(*nets.values()) - set(RAILS)):
        centres = [placed[name].centre for name in nets if net in nets[name]]
        if len(centres) < 2:
            continue
        xs, ys = [x for x, _ in centres], [y for _, y in centres]
        found[net] = ((max(xs) - min(xs)) + (max(ys) - min(ys))) / 1000
    return found


def met2_per_um(kit_root=None):
    """Capacitance of a met2 wire WIRE_W_UM wide to the substrate, F/um,
    from the default extraction style of Magic's technology file."""
    root = Path(kit_root or Path(os.environ.get("PDK_ROOT", "")) / "sky130A")
    path = root / "libs.tech/magic/sky130A.tech"
    if not path.is_file():
        raise FloorplanError(f"{path} is missing, so met2 has no capacitance")
    text = path.read_text()
    area = re.search(r"(?m)^\s*defaultareacap\s+allm2\s+metal2\s+([0-9.]+)\s*$", text)
    fringe = re.search(r"(?m)^\s*defaultperimeter\s+allm2\s+metal2\s+([0-9.]+)\s*$", text)
    if not area or not fringe:
        raise FloorplanError(f"{path} gives no default area or perimeter capacitance of metal2")
    # aF/um2 and aF/um
    return (float(area[1]) * WIRE_W_UM + 2 * float(fringe[1])) * 1e-18


def wiring(placed, nets, per_um):
    return {net: length * per_um for net, length in half_perimeters(placed, nets).items()}


# DRAWING

def draw(placed, gds_dir, block_name="r2r_opamp_placed"):
    layout = ly.new_layout()
    top = ly.Canvas(layout, block_name)
    for item in placed.values():
        path = Path(gds_dir) / f"{item.name}.gds"
        if not path.is_file():
            raise FloorplanError(f"{path} is missing: run make layout")
        other = kdb.Layout()
        other.read(str(path))
        source = other.top_cell()
        cell = layout.create_cell(item.name)
        cell.copy_tree(source)
        box = cell.bbox()
        top.cell.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(item.x - box.left, item.y - box.bottom)))
    block = outline(placed)
    check_inside(placed, block)

    # RAILS AND PINS
    for index, net in enumerate(("VSS", "VDD")):
        inset = index * (RAIL_W + RAIL_SPACE)
        outer = block.enlarged(-inset, -inset)
        inner = outer.enlarged(-RAIL_W, -RAIL_W)
        for x1, y1, x2, y2 in ((outer.left, outer.bottom, outer.right, inner.bottom),
                               (outer.left, inner.top, outer.right, outer.top),
                               (outer.left, inner.bottom, inner.left, inner.top),
                               (inner.right, inner.bottom, outer.right, inner.top)):
            top.box(ly.MET4, x1, y1, x2, y2)
    for net, side in PINS.items():
        x, y = pin_place(placed, block, net, side)
        top.pin(ly.MET4, net, x, y, x + PIN, y + PIN)
    return layout, top.cell, block


def pin_place(placed, block, net, side):
    if side == "top":
        return ly.snap(block.center().x - PIN // 2), block.top - PIN
    if side == "bottom":
        return ly.snap(block.center().x + 2 * PIN), block.bottom
    if side == "right":
        return block.right - PIN, ly.snap(placed["output"].centre[1])
    offset = -2 * PIN if net == "INP" else 2 * PIN
    return block.left, ly.snap(placed["pair_p"].y + offset)


def report(placed, block, lengths, capacitance, run):
    lines = ["# Placement", "", f"Written by python -m jurna.layout.floorplan in the run {run}.", "",
             "| Group | x (um) | y (um) | Width (um) | Height (um) | Area (um2) |", "|---|---|---|---|---|---|"]
    for item in placed.values():
        lines.append(f"| {item.name} | {item.x / 1000:.2f} | {item.y / 1000:.2f} | {item.width / 1000:.2f} | "
                     f"{item.height / 1000:.2f} | {item.width * item.height / 1e6:.0f} |")
    groups = sum(item.width * item.height for item in placed.values()) / 1e6
    lines += ["", f"Outline {block.width() / 1000:.2f} x {block.height() / 1000:.2f} um, "
                  f"{block.width() * block.height() / 1e6:.0f} um2, of which the groups hold {groups:.0f} um2.",
              "", "## Wiring estimate", "",
              "| Net | Half-perimeter (um) | Capacitance (fF) |", "|---|---|---|"]
    for net, length in sorted(lengths.items(), key=lambda item: -item[1]):
        lines.append(f"| {net} | {length:.1f} | {capacitance[net] * 1e15:.2f} |")
    return "\n".join(lines) + "\n"


# COMMAND

def group_nets(data):
    """The block nets of every group, from sizing.json."""
    from .groups import PAIRS, group_specs
    devices = data["devices"]
    nets = {spec.name: {net for device in spec.devices for net in (device.drain, device.gate, device.source,
                                                                       device.body)}
            for spec in group_specs(devices)}
    for cell, names in PAIRS.items():
        nets[cell] = {devices[name][key] for name in names for key in ("drain", "gate", "source", "body")}
    nets["miller"] = {capacitor[key] for capacitor in data["capacitors"] for key in ("top", "bottom")}
    resistor = data["resistor"]
    nets["r1"] = {resistor["plus"], resistor["minus"], resistor["body"]}
    return nets


def group_sizes(data):
    """Width and height of every group as the generators draw it from the
    sizing data, without writing a file."""
    from .group import build_group
    from .groups import group_specs, pair_specs
    from .mim import array_spec, build_array
    from .pair import build_pair
    from .resistor import build_resistor, resistor_spec

    def size(built):
        # The cell lives only as long as its layout
        layout, cell = built
        box = cell.bbox()
        return (box.width(), box.height())

    sizes = {spec.name: size(build_group(spec)) for spec in group_specs(data["devices"])}
    sizes.update({spec.name: size(build_pair(spec)) for spec in pair_specs(data["pairs"])})
    sizes["miller"] = size(build_array(array_spec(data["capacitors"])))
    sizes["r1"] = size(build_resistor(resistor_spec(data["resistor"])))
    return sizes


def estimate(data):
    """The floorplan of the groups as drawn from the sizing data, and each
    net's wiring capacitance in F."""
    nets = group_nets(data)
    placed = arrange(group_sizes(data), nets)
    return placed, wiring(placed, nets, met2_per_um())


def sizes_from_gds(names, gds_dir):
    sizes = {}
    for name in names:
        path = Path(gds_dir) / f"{name}.gds"
        if not path.is_file():
            raise FloorplanError(f"{path} is missing: run make layout")
        layout = kdb.Layout()
        layout.read(str(path))
        box = layout.top_cell().bbox()
        sizes[name] = (box.width(), box.height())
    return sizes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jurna.layout.floorplan")
    parser.add_argument("--sizing", default="build/sizing.json")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--out", default="build/gds/r2r_opamp_placed.gds")
    parser.add_argument("--report", default="build/reports/placement.md")
    args = parser.parse_args(argv)
    try:
        data = json.loads(Path(args.sizing).read_text())
        nets = group_nets(data)
        placed = arrange(sizes_from_gds(nets, args.gds), nets)
        layout, cell, block = draw(placed, args.gds)
        lengths = half_perimeters(placed, nets)
        per_um = met2_per_um()
        capacitance = {net: length * per_um for net, length in lengths.items()}
        Path(args.out).parent.mkdir(parents=True, exist_ok=True)
        layout.write(str(args.out))
        text = report(placed, block, lengths, capacitance, data.get("run", {}).get("run", "?"))
        Path(args.report).parent.mkdir(parents=True, exist_ok=True)
        Path(args.report).write_text(text)
    except (FloorplanError, KeyError, TypeError, OSError, json.JSONDecodeError) as error:
        print(f"floorplan: {type(error).__name__} {error}", file=sys.stderr)
        return 1
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
