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
STEP = 2 * TRACK          # groups move by whole met3 and met4 tracks
CHANNEL = 6 * TRACK       # between two groups
RAIL_W = 1840
RAIL_SPACE = 920
# The groups to the outline: a track, the VDD rail, a track and the VSS rail
MARGIN = RAIL_SPACE + RAIL_W + RAIL_SPACE + RAIL_W
RAILS = ("VDD", "VSS")
LIMIT_RATIO = 1.5         # outline to the groups' area
WIRE_W_UM = 0.3           # the width of a signal wire in the estimate

# ARRANGEMENT
# The bias column stands on the left and the signal path in rows on its
# right, from the top: sum_top beside the output stage, the two pairs with
# their tails, and sum_bottom. A tuple stacks its groups, each centred on
# the stack's middle, so pair_n (whose drains sum_top takes) stands over
# pair_p (whose drains sum_bottom takes) and their inputs lie mirrored. The
# decap band runs under both, and the Miller array sits over the decap rows
# at the band's left end, under the bias column.
LEFT = ["bias"]
ROWS = [["sum_top", ("class_ab", "output")],
        [("pair_n", "pair_p"), "tail", ("switch_mirror", "r1")],
        ["sum_bottom"]]
BAND = "decap"
OVER = {"miller": "decap"}          # a group that may lie over another's rows


class FloorplanError(ValueError):
    pass


@dataclass
class Placed:
    name: str
    x: int                    # lower left of the group's bounding box, nm
    y: int
    width: int
    height: int

    @property
    def box(self):
        return kdb.Box(self.x, self.y, self.x + self.width, self.y + self.height)

    @property
    def centre(self):
        return (self.x + self.width / 2, self.y + self.height / 2)


def on_grid(value, pitch=TRACK):
    return pitch * -(-value // pitch)


def members(item):
    return list(item) if isinstance(item, tuple) else [item]


def wanted():
    names = list(LEFT)
    for row in ROWS:
        for item in row:
            names += members(item)
    return names + [BAND] + list(OVER)


def arrange(boxes, nets=None):
    """Every group's bounding box in the block. boxes maps a group to its
    bounding box (kdb.Box) in its own cell, and each group is moved by a
    whole number of met3 tracks so that its access points stay on the
    router's grid."""
    names = wanted()
    missing = [name for name in names if name not in boxes]
    unknown = [name for name in boxes if name not in names]
    if missing or unknown:
        raise FloorplanError(f"the floorplan places {', '.join(names)}; missing {', '.join(missing) or 'none'}, "
                             f"unknown {', '.join(unknown) or 'none'}")
    placed = {}

    def put(name, x, top):
        """The group with its box's left edge at or right of x and its top
        at or below top."""
        box = boxes[name]
        dx = on_grid(x - box.left, STEP)
        dy = -on_grid(box.top - top, STEP)
        placed[name] = Placed(name, box.left + dx, box.bottom + dy, box.width(), box.height())
        return placed[name]

    def size(item):
        names = members(item)
        width = max(on_grid(boxes[name].width(), STEP) for name in names) + STEP
        height = sum(on_grid(boxes[name].height(), STEP) + STEP for name in names) + CHANNEL * (len(names) - 1)
        return width, height

    # LEFT COLUMN
    top = 0
    for name in LEFT:
        item = put(name, 0, top)
        top = item.y - CHANNEL
    left = max(placed[name].x + placed[name].width for name in LEFT) + CHANNEL

    # ROWS
    widths = [sum(size(item)[0] for item in row) + CHANNEL * (len(row) - 1) for row in ROWS]
    right = left + max(widths)
    top = 0
    for index, row in enumerate(ROWS):
        # The last row keeps to the right, which leaves room for the Miller array over the band's left end
        x = left if index + 1 < len(ROWS) else right - widths[index]
        for item in row:
            y = top
            width = size(item)[0]
            for name in members(item):
                group = put(name, x + (width - boxes[name].width()) // 2, y)
                y = group.y - CHANNEL
            x += width + CHANNEL
        top -= max(size(item)[1] for item in row) + CHANNEL

    # BAND
    bottom = min(item.y for item in placed.values()) - CHANNEL
    band = put(BAND, 0, bottom)
    for name, under in OVER.items():
        box = boxes[name]
        dx = on_grid(band.x - box.left, STEP)
        dy = on_grid(band.y - box.bottom, STEP)
        placed[name] = Placed(name, box.left + dx, box.bottom + dy, box.width(), box.height())
    check_overlaps(placed.values())
    return placed


def check_overlaps(placed, allowed=OVER):
    items = list(placed)
    for index, first in enumerate(items):
        for second in items[index + 1:]:
            if allowed.get(first.name) == second.name or allowed.get(second.name) == first.name:
                continue
            if first.box.overlaps(second.box):
                raise FloorplanError(f"groups {first.name} and {second.name} overlap")


def groups_box(placed):
    box = kdb.Box()
    for item in placed.values():
        box += item.box
    return box


def outline(placed):
    """The block's outline: the groups, a track, the two met4 rails with a
    track between, on the met3 grid."""
    box = groups_box(placed).enlarged(MARGIN, MARGIN)
    return kdb.Box(-on_grid(-box.left, STEP), -on_grid(-box.bottom, STEP), on_grid(box.right, STEP),
                   on_grid(box.top, STEP))


def groups_area(placed):
    """um2 of the groups' own boxes, the Miller array's too although it lies
    over the decap rows."""
    return sum(item.width * item.height for item in placed.values()) / 1e6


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


# REPORT

def report(placed, block, lengths, capacitance, run):
    lines = ["# Placement", "", f"Written by python -m jurna.layout.floorplan in the run {run}.", "",
             "| Group | x (um) | y (um) | Width (um) | Height (um) | Area (um2) |", "|---|---|---|---|---|---|"]
    for item in placed.values():
        lines.append(f"| {item.name} | {item.x / 1000:.2f} | {item.y / 1000:.2f} | {item.width / 1000:.2f} | "
                     f"{item.height / 1000:.2f} | {item.width * item.height / 1e6:.0f} |")
    groups = groups_area(placed)
    area = block.width() * block.height() / 1e6
    over = ", ".join(f"{name} over {under}" for name, under in OVER.items())
    lines += ["", f"Outline {block.width() / 1000:.2f} x {block.height() / 1000:.2f} um, {area:.0f} um2. "
                  f"The groups hold {groups:.0f} um2 ({over}), so the outline is {area / groups:.3f} times "
                  f"the groups' area against at most {LIMIT_RATIO}.",
              "", "## Wiring estimate", "",
              "| Net | Half-perimeter (um) | Capacitance (fF) |", "|---|---|---|"]
    for net, length in sorted(lengths.items(), key=lambda item: -item[1]):
        lines.append(f"| {net} | {length:.1f} | {capacitance[net] * 1e15:.2f} |")
    return "\n".join(lines) + "\n"


def check_ratio(placed, block):
    ratio = block.width() * block.height() / 1e6 / groups_area(placed)
    if ratio > LIMIT_RATIO:
        raise FloorplanError(f"the outline {block.width() / 1000:.2f} x {block.height() / 1000:.2f} um is "
                             f"{ratio:.3f} times the groups' area, more than {LIMIT_RATIO}")
    return ratio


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
    """The bounding box of every group as the generators draw it from the
    sizing data, without writing a file."""
    from .group import build_group
    from .groups import group_specs, pair_specs
    from .mim import array_spec, build_array
    from .pair import build_pair
    from .resistor import build_resistor, resistor_spec

    def size(built):
        # The cell lives only as long as its layout
        layout, cell = built
        return cell.bbox()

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
    """The bounding box of every group's cell as written."""
    sizes = {}
    for name in names:
        path = Path(gds_dir) / f"{name}.gds"
        if not path.is_file():
            raise FloorplanError(f"{path} is missing: run make layout")
        layout = kdb.Layout()
        layout.read(str(path))
        sizes[name] = layout.top_cell().bbox()
    return sizes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jurna.layout.floorplan")
    parser.add_argument("--sizing", default="build/sizing.json")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--report", default="build/reports/placement.md")
    args = parser.parse_args(argv)
    try:
        data = json.loads(Path(args.sizing).read_text())
        nets = group_nets(data)
        placed = arrange(sizes_from_gds(nets, args.gds), nets)
        block = outline(placed)
        check_inside(placed, block)
        check_ratio(placed, block)
        lengths = half_perimeters(placed, nets)
        per_um = met2_per_um()
        capacitance = {net: length * per_um for net, length in lengths.items()}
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
