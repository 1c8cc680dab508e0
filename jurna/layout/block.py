import argparse
import json
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from . import layers as ly
from .floorplan import (MARGIN, RAIL_SPACE, RAIL_W, STEP, TRACK, arrange, check_inside, check_ratio,
                        group_nets, groups_area, half_perimeters, met2_per_um, outline)
from .group import write_gds

CELL = "r2r_opamp"
PORTS = ["VDD", "VSS", "INP", "INN", "OUT"]
SUPPLIES = ("VDD", "VSS")

# PINS AND RAILS (nm)
PIN_W = 920
PIN_GAP = 920             # a signal pin to the rail pieces on both sides of its gap
STRAP_W = 1840
BRIDGE_VIAS = 3           # via3 a side where met3 joins two rail pieces
VIA3 = 200
VIA3_SPACE = 200
VIA3_MET3 = 90            # via3.5, met3 enclosure on one side pair
STRAP_PITCH = 40 * STEP
# A group's outline to the router node of a corridor, past the wide-metal
# spacing that the router keeps from an outline
TERMINAL_CLEAR = 460
MET2_SPACE = 140          # m2.2
MET4_SPACE = 300          # m4.2

# ROUTING ORDER
# The inputs first, then the summing and cascode nodes, the output gates and
# OUT, the biases, and the rest
CRITICALITY = {"INP": 0, "INN": 0, "tn1": 1, "tn2": 1, "bn1": 1, "bn2": 1, "x1": 1, "xp": 2, "yn": 2, "OUT": 2,
               "vbn": 3, "vbp": 3, "vbpc": 3, "vbnc": 3, "vbabp": 3, "vbabn": 3, "vsw": 3, "nsw": 3}
REST = 4
SUPPLY_CRITICALITY = 5
RIP_UP_ROUNDS = 20

# WIRE WIDTHS
CURRENTS = "specs/r2r_opamp.currents.toml"
# Average DC current a um of width at Tj = 90 C, from DCCURRENTDENSITY in
# the kit's technology LEF (libs.ref/sky130_fd_sc_hd/techlef), mA/um
DENSITY = {"met1": 2.8, "met2": 2.8, "met3": 6.8, "met4": 6.8}


class BlockError(ValueError):
    pass


@dataclass
class Pin:
    net: str
    box: kdb.Box              # met4, on the block's edge


@dataclass
class Block:
    layout: kdb.Layout
    cell: kdb.Cell
    outline: kdb.Box
    placed: dict
    pins: list
    routes: object = None
    steps: dict = field(default_factory=dict)      # step -> seconds
    supply_shapes: dict = field(default_factory=dict)


# GROUP CELLS

def subcircuit_ports(path):
    text = Path(path).read_text()
    found = re.search(r"(?im)^\.subckt\s+(\S+)\s+(.*)$", text)
    if not found:
        raise BlockError(f"{path} holds no .subckt line")
    return found[2].split()


def instance_nets(netlist_dir, names):
    """The block nets on each port of every group that the block netlist
    places as a subcircuit (the pairs)."""
    path = Path(netlist_dir) / f"{CELL}.spice"
    if not path.is_file():
        raise BlockError(f"{path} is missing: run make netlist")
    found = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].upper().startswith("X") and words[-1] in names:
            ports = subcircuit_ports(Path(netlist_dir) / f"{words[-1]}.spice")
            nets = words[1:-1]
            if len(nets) != len(ports):
                raise BlockError(f"{path}: {words[0]} gives {len(nets)} nets for the {len(ports)} ports of "
                                 f"{words[-1]}")
            found[words[-1]] = dict(zip(ports, nets))
    return found


def load_group(layout, path, name, mapping=None):
    """The group's cell copied into the block's layout, its labels named
    by the block's nets."""
    if not path.is_file():
        raise BlockError(f"{path} is missing: run make layout")
    other = kdb.Layout()
    other.read(str(path))
    tops = other.top_cells()
    if len(tops) != 1 or tops[0].name != name:
        raise BlockError(f"{path} has top cells {', '.join(cell.name for cell in tops)}, not one cell {name}")
    cell = layout.create_cell(name)
    cell.copy_tree(tops[0])
    cell.flatten(True)
    if mapping:
        for index in layout.layer_indexes():
            for shape in cell.shapes(index).each(kdb.Shapes.STexts):
                text = shape.text
                if text.string in mapping:
                    shape.text = kdb.Text(mapping[text.string], text.trans)
    return cell


# SUPPLY RAILS AND PINS

def rail_boxes(block, inset, gaps):
    """A met4 ring RAIL_W wide, inset from the outline, with a gap around
    each x of gaps on its top side. Returns the ring's pieces and the
    gaps as boxes."""
    outer = block.enlarged(-inset, -inset)
    inner = outer.enlarged(-RAIL_W, -RAIL_W)
    pieces = [kdb.Box(outer.left, outer.bottom, outer.right, inner.bottom),
              kdb.Box(outer.left, inner.bottom, inner.left, inner.top),
              kdb.Box(inner.right, inner.bottom, outer.right, inner.top)]
    top = kdb.Box(outer.left, inner.top, outer.right, outer.top)
    cuts = []
    x = top.left
    for centre, width in sorted(gaps):
        half = width // 2 + PIN_GAP
        pieces.append(kdb.Box(x, top.bottom, centre - half, top.top))
        cuts.append(kdb.Box(centre - half, top.bottom, centre + half, top.top))
        x = centre + half
    pieces.append(kdb.Box(x, top.bottom, top.right, top.top))
    return pieces, cuts


def via3_row(canvas, box, count=BRIDGE_VIAS):
    """via3 contacts in a row along x, centred in box."""
    pitch = VIA3 + VIA3_SPACE
    span = count * VIA3 + (count - 1) * VIA3_SPACE
    x = ly.snap(box.center().x - span // 2)
    y = ly.snap(box.center().y - VIA3 // 2)
    for k in range(count):
        canvas.box(ly.VIA3, x + k * pitch, y, x + k * pitch + VIA3, y + VIA3)


def bridge(canvas, cut):
    """met3 under a gap of a rail, joined to the rail pieces on both sides
    by via3."""
    reach = BRIDGE_VIAS * (VIA3 + VIA3_SPACE) + VIA3_MET3
    box = kdb.Box(cut.left - reach, cut.bottom, cut.right + reach, cut.top)
    canvas.box(ly.MET3, box.left, box.bottom, box.right, box.top)
    for x1, x2 in ((box.left, cut.left), (cut.right, box.right)):
        via3_row(canvas, kdb.Box(x1, cut.bottom, x2, cut.top))
    return box


def supplies(canvas, block, placed, pins):
    """The VSS ring on the outline and the VDD ring inside it, the straps
    across, the met3 bridges under every gap and the pins. Returns the
    shapes of each supply per layer."""
    shapes = {net: {"met3": [], "met4": []} for net in SUPPLIES}
    signal = [(pin.box.center().x, pin.box.width()) for pin in pins if pin.net not in SUPPLIES]
    vdd_tab = next(pin for pin in pins if pin.net == "VDD")
    vss_pieces, vss_cuts = rail_boxes(block, 0, signal + [(vdd_tab.box.center().x, vdd_tab.box.width())])
    vdd_pieces, vdd_cuts = rail_boxes(block, RAIL_W + RAIL_SPACE, signal)
    for net, pieces, cuts in (("VSS", vss_pieces, vss_cuts), ("VDD", vdd_pieces, vdd_cuts)):
        for box in pieces:
            canvas.box(ly.MET4, box.left, box.bottom, box.right, box.top)
            shapes[net]["met4"].append(box)
        for cut in cuts:
            shapes[net]["met3"].append(bridge(canvas, cut))

    # STRAPS
    inner = block.enlarged(-(2 * RAIL_W + RAIL_SPACE), -(2 * RAIL_W + RAIL_SPACE))
    for net, x in strap_places(block, placed):
        half = STRAP_W // 2
        if net == "VDD":
            box = kdb.Box(x - half, inner.bottom, x + half, inner.top)
            canvas.box(ly.MET4, box.left, box.bottom, box.right, box.top)
            shapes[net]["met4"].append(box)
            continue
        # A VSS strap passes under the VDD ring on met3
        low = inner.bottom - RAIL_W - RAIL_SPACE
        high = inner.top + RAIL_W + RAIL_SPACE
        body = kdb.Box(x - half, inner.bottom + RAIL_SPACE, x + half, inner.top - RAIL_SPACE)
        canvas.box(ly.MET4, body.left, body.bottom, body.right, body.top)
        shapes[net]["met4"].append(body)
        for y1, y2 in ((low - RAIL_W // 2, body.bottom + RAIL_W // 2), (body.top - RAIL_W // 2, high + RAIL_W // 2)):
            hop = kdb.Box(x - half, y1, x + half, y2)
            canvas.box(ly.MET3, hop.left, hop.bottom, hop.right, hop.top)
            shapes[net]["met3"].append(hop)
            for y in (y1 + RAIL_W // 4, y2 - RAIL_W // 4):
                via3_row(canvas, kdb.Box(hop.left, y - VIA3, hop.right, y + VIA3))

    check_pins(pins, shapes, block)
    for pin in pins:
        canvas.pin(ly.MET4, pin.net, pin.box.left, pin.box.bottom, pin.box.right, pin.box.top)
        if pin.net in SUPPLIES:
            shapes[pin.net]["met4"].append(pin.box)
    return shapes


def check_pins(pins, shapes, block):
    """Every pin on the outline's edge, and a signal pin never on a rail,
    because a pin on a rail would short its net to that supply."""
    for pin in pins:
        box = pin.box
        if not box.inside(block) or not (box.left == block.left or box.right == block.right
                                         or box.bottom == block.bottom or box.top == block.top):
            raise BlockError(f"the pin {pin.net} at {box} is not on the block's edge {block}")
        for net, layers in shapes.items():
            if net == pin.net:
                continue
            for rail in layers["met4"]:
                if box.enlarged(MET4_SPACE, MET4_SPACE).overlaps(rail):
                    raise BlockError(f"the pin {pin.net} at {box} lies on the {net} rail at {rail} or within "
                                     f"{MET4_SPACE} nm of it")


def strap_places(block, placed):
    """x of each strap: a VSS strap on the pairs' middle, and VDD and VSS
    straps alternating outwards every STRAP_PITCH, clear of the Miller
    array and the signal pins."""
    middle = on_step(placed["pair_n"].centre[0])
    miller = placed["miller"].box
    found = []
    for k in range(-8, 9):
        x = middle + k * STRAP_PITCH
        if not block.left + 2 * MARGIN < x < block.right - 2 * MARGIN:
            continue
        if miller.left - STRAP_W < x < miller.right + STRAP_W:
            continue
        found.append(("VSS" if k % 2 == 0 else "VDD", x))
    return found


def on_step(value):
    return STEP * round(value / STEP)


def place_pins(block, placed):
    """INP and INN mirrored about the pairs' middle on the top edge, OUT
    over the output stage, VDD between, and VSS on the bottom rail."""
    middle = on_step(placed["pair_n"].centre[0])
    offset = on_step(placed["pair_p"].width / 2 + 4 * STEP)
    half = PIN_W // 2
    depth = 2 * RAIL_W + RAIL_SPACE + STEP

    def top(net, x):
        return Pin(net, kdb.Box(x - half, block.top - depth, x + half, block.top))

    pins = [top("INN", middle - offset), top("INP", middle + offset),
            top("OUT", on_step(placed["output"].centre[0])),
            top("VDD", on_step((middle + offset + placed["output"].centre[0]) / 2))]
    vss_x = on_step(block.center().x)
    pins.append(Pin("VSS", kdb.Box(vss_x - half, block.bottom, vss_x + half, block.bottom + RAIL_W)))
    return pins


# TERMINALS

@dataclass
class Terminal:
    group: str
    net: str
    layer: str                # the router's layer of the node
    node: tuple               # (ix, iy) on the router's grid
    stub: kdb.Box             # metal from the group's access to the node, block nm
    landing: kdb.Box = None   # via1 cut on the side wire, block nm


LAYER_OF = {ly.MET1: "met1", ly.MET2: "met2", ly.MET3: "met3", ly.MET4: "met4"}
SHAPE_LAYER = {name: spec for spec, name in LAYER_OF.items()}


class Grid:
    """The router's track grid over the outline."""

    def __init__(self, block):
        self.x0, self.y0 = block.left, block.bottom
        self.nx = block.width() // TRACK + 1
        self.ny = block.height() // TRACK + 1

    def index(self, x, y):
        if (x - self.x0) % TRACK or (y - self.y0) % TRACK:
            raise BlockError(f"({x / 1000:.3f}, {y / 1000:.3f}) um is off the router's grid")
        return (x - self.x0) // TRACK, (y - self.y0) // TRACK

    def point(self, node):
        return self.x0 + node[0] * TRACK, self.y0 + node[1] * TRACK


def outward_node(grid, box, side, track, step=1):
    """The first node outside box at least TERMINAL_CLEAR from it, on the
    given track (x for top and bottom, y for left and right); with step 2
    only even tracks of the grid (met3 and met4)."""
    pitch = TRACK * step
    if side == "top":
        y = grid.y0 + pitch * -(-(box.top + TERMINAL_CLEAR - grid.y0) // pitch)
        return track, y
    if side == "bottom":
        y = grid.y0 + pitch * ((box.bottom - TERMINAL_CLEAR - grid.y0) // pitch)
        return track, y
    if side == "right":
        x = grid.x0 + pitch * -(-(box.right + TERMINAL_CLEAR - grid.x0) // pitch)
        return x, track
    x = grid.x0 + pitch * ((box.left - TERMINAL_CLEAR - grid.x0) // pitch)
    return x, track


def stub_box(corridor, point, side, width):
    half = width // 2
    x, y = point
    if side in ("top", "bottom"):
        return kdb.Box(x - half, min(corridor.bottom, y), x + half, max(corridor.top, y))
    return kdb.Box(min(corridor.left, x), y - half, max(corridor.right, x), y + half)


def group_terminals(grid, name, cell, trans, nets):
    """One terminal for each block net of a transistor or resistor group:
    the first access point, top and bottom sides first, whose corridor keeps
    clear of the corridors already chosen."""
    from .access import access_points
    found, missing = access_points(cell)
    box = cell.bbox().transformed(trans)
    chosen = []
    order = {"top": 0, "bottom": 1, "left": 2, "right": 3}
    for net in sorted(nets):
        if net not in found:
            reason = "; ".join(missing.get(net, ["no pin carries it"]))
            raise BlockError(f"group {name} has no access point for {net}: {reason}")
        options = sorted(found[net], key=lambda access: (order[access.side], access.corridor.left,
                                                         access.corridor.bottom))
        for access in options:
            corridor = access.corridor.transformed(trans)
            landing = access.landing.transformed(trans)
            centre = corridor.center()
            track = centre.x if access.side in ("top", "bottom") else centre.y
            point = outward_node(grid, box, access.side, track)
            stub = stub_box(corridor, point, access.side, corridor.width() if access.side in ("top", "bottom")
                            else corridor.height())
            if any(stub.enlarged(MET2_SPACE, MET2_SPACE).overlaps(other.stub) for other in chosen):
                continue
            chosen.append(Terminal(name, net, "met2", grid.index(*point), stub, landing))
            break
        else:
            raise BlockError(f"group {name}: every access point of {net} crosses another net's corridor")
    return chosen


def label_pins(cell, specs):
    """(net, layer, box) of every pin of the given pin layers, read from
    the cell's shapes."""
    layout = cell.layout()
    found = []
    for metal in specs:
        pin_layer, label_layer = ly.PIN_LAYERS[metal]
        texts = [(shape.text_string, shape.text_pos) for shape in cell.shapes(layout.layer(*label_layer)).each()
                 if shape.is_text()]
        for shape in cell.shapes(layout.layer(*pin_layer)).each():
            box = shape.bbox()
            names = {text for text, point in texts if box.contains(point)}
            if len(names) != 1:
                raise BlockError(f"{cell.name}: the pin at {box} carries {len(names)} labels")
            found.append((names.pop(), metal, box))
    return found


def array_terminals(grid, name, cell, trans, nets):
    """The Miller array's pins are on met3 and met4 at its outline, on
    even tracks."""
    box = cell.bbox().transformed(trans)
    chosen = []
    for net, metal, pin in sorted(label_pins(cell, (ly.MET3, ly.MET4)), key=lambda item: (item[0], item[2].left,
                                                                                         item[2].bottom)):
        if net not in nets or any(terminal.net == net for terminal in chosen):
            continue
        pin = pin.transformed(trans)
        if pin.top == box.top:
            side, track = "top", pin.center().x
        elif pin.bottom == box.bottom:
            side, track = "bottom", pin.center().x
        elif pin.right == box.right:
            side, track = "right", pin.center().y
        elif pin.left == box.left:
            side, track = "left", pin.center().y
        else:
            raise BlockError(f"{name}: the pin of {net} does not reach the outline")
        point = outward_node(grid, box, side, track, 2)
        width = pin.width() if side in ("top", "bottom") else pin.height()
        chosen.append(Terminal(name, net, LAYER_OF[metal], grid.index(*point), stub_box(pin, point, side, width)))
    missing = sorted(set(nets) - {terminal.net for terminal in chosen})
    if missing:
        raise BlockError(f"group {name} has no pin for {', '.join(missing)}")
    return chosen


# BLOCK

def read_sizing(path):
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"{path} is missing: run make netlist")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise BlockError(f"{path} is garbled ({error})") from None


def place_groups(data, gds_dir, netlist_dir):
    """The block's layout with every group as a subcell, moved to its
    place."""
    try:
        nets = group_nets(data)
    except (KeyError, TypeError) as error:
        raise BlockError(f"the sizing data lacks a group's entry ({type(error).__name__} {error})") from None
    layout = ly.new_layout()
    top = ly.Canvas(layout, CELL)
    mappings = instance_nets(netlist_dir, set(nets))
    cells = {name: load_group(layout, Path(gds_dir) / f"{name}.gds", name, mappings.get(name)) for name in nets}
    placed = arrange({name: cell.bbox() for name, cell in cells.items()}, nets)
    transes = {}
    for name, item in placed.items():
        box = cells[name].bbox()
        trans = kdb.Trans(item.x - box.left, item.y - box.bottom)
        top.cell.insert(kdb.CellInstArray(cells[name].cell_index(), trans))
        transes[name] = trans
    return layout, top, cells, transes, placed, nets


def build_block(sizing, gds_dir, netlist_dir, rounds=RIP_UP_ROUNDS):
    from . import router as rt
    steps = {}
    start = time.perf_counter()
    data = read_sizing(sizing)
    layout, top, cells, transes, placed, nets = place_groups(data, gds_dir, netlist_dir)
    block = outline(placed)
    check_inside(placed, block)
    check_ratio(placed, block)
    grid = Grid(block)
    steps["placement"] = time.perf_counter() - start

    # TERMINALS
    start = time.perf_counter()
    terminals = []
    for name, cell in cells.items():
        carried = {net for net in nets[name] if sum(net in others for others in nets.values()) > 1
                   or net in PORTS}
        if name == "miller":
            terminals += array_terminals(grid, name, cell, transes[name], carried)
        else:
            terminals += group_terminals(grid, name, cell, transes[name], carried)
    pins = place_pins(block, placed)
    steps["access"] = time.perf_counter() - start

    # SUPPLIES
    supply_shapes = supplies(top, block, placed, pins)

    # ROUTING
    start = time.perf_counter()
    widths = current_widths()
    routes = route(rt, grid, block, placed, cells, transes, terminals, pins, supply_shapes, rounds, widths)
    steps["routing"] = time.perf_counter() - start
    for terminal in terminals:
        metal = SHAPE_LAYER[terminal.layer]
        top.box(metal, terminal.stub.left, terminal.stub.bottom, terminal.stub.right, terminal.stub.top)
        if terminal.landing is not None:
            top.box(ly.VIA1, terminal.landing.left, terminal.landing.bottom, terminal.landing.right,
                    terminal.landing.top)
    routes.draw(top)
    return Block(layout, top.cell, block, placed, pins, routes, steps, supply_shapes)


# ROUTING

def current_widths(path=CURRENTS):
    """Wire width of OUT and the supplies on each metal (nm), from the step
    bench's peak currents and the kit's current density, and never under
    the router's signal wire."""
    import tomllib
    from .router import METALS, WIRE
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"{path} is missing: run make currents")
    try:
        peaks = tomllib.loads(path.read_text())["peak_ma"]
    except (tomllib.TOMLDecodeError, KeyError) as error:
        raise BlockError(f"{path} is garbled ({type(error).__name__} {error})") from None
    widths = {}
    for net in ("OUT",) + SUPPLIES:
        value = peaks.get(net)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise BlockError(f"{path}: peak_ma.{net} = {value!r} is no current")
        widths[net] = {metal.name: max(WIRE, 10 * -(-int(1e3 * value / DENSITY[metal.name]) // 10))
                       for metal in METALS}
        widths[net]["peak_ma"] = float(value)
    return widths


def criticality(net):
    if net in SUPPLIES:
        return SUPPLY_CRITICALITY
    return CRITICALITY.get(net, REST)


def route(rt, grid, block, placed, cells, transes, terminals, pins, supply_shapes, rounds, widths):
    router = rt.Router((grid.x0, grid.y0), (grid.nx, grid.ny), rounds=rounds)

    # OBSTACLES
    # No wire enters a group on met1 or met2 but at its access points, and
    # the Miller array's own metal keeps its spacing
    from .mim import keepouts
    for name, item in placed.items():
        if name == "miller":
            continue
        for layer in ("met1", "met2"):
            router.block(layer, item.box)
    miller = cells["miller"]
    trans = transes["miller"]
    for layer, boxes in keepouts(miller).items():
        for box in boxes:
            router.keepout(layer, box.transformed(trans))
    owners = {(terminal.layer, terminal.net): terminal.stub for terminal in terminals if terminal.group == "miller"}
    for spec, layer in ((ly.MET3, "met3"), (ly.MET4, "met4")):
        region = kdb.Region(miller.begin_shapes_rec(miller.layout().layer(*spec))).merged()
        for polygon in region.each():
            box = polygon.bbox().transformed(trans)
            net = next((net for (kind, net), stub in owners.items() if kind == layer and stub.overlaps(box)), None)
            for part in kdb.Region(polygon.transformed(trans)).decompose_trapezoids_to_region().each():
                router.block(layer, part.bbox(), net)
    for net, layers in supply_shapes.items():
        for layer, boxes in layers.items():
            for box in boxes:
                router.block(layer, box, net)

    # NETS
    by_net = {}
    for terminal in terminals:
        x, y = terminal.node
        by_net.setdefault(terminal.net, []).append([(terminal.layer, x, y), (terminal.layer, terminal.stub)])
    for pin in pins:
        if pin.net in SUPPLIES:
            continue
        x, y = grid.index(pin.box.center().x, pin.box.bottom)
        by_net.setdefault(pin.net, []).append([("met4", x, y), ("met4", pin.box)])
    for net in SUPPLIES:
        if net in by_net:
            by_net[net].append([(layer, box) for layer, boxes in supply_shapes[net].items() for box in boxes])
    for net, items in sorted(by_net.items()):
        if len(items) < 2:
            continue
        width = {key: value for key, value in widths[net].items() if key != "peak_ma"} if net in widths else None
        router.add_net(net, items, criticality(net), width)
    try:
        router.route()
    except rt.RoutingError as error:
        raise BlockError(f"net {error.net} is not routed: {error} (nets in its way: "
                         f"{', '.join(error.blocking) or 'none'})") from None
    return router


# INPUTS' LENGTHS
INPUT_SPREAD = 0.05       # INP against INN, of the longer


def check_inputs(results):
    """INP and INN take the same layers and their lengths agree within
    INPUT_SPREAD."""
    lengths = {net: results[net].length_um for net in ("INP", "INN")}
    layers = {net: sorted(layer for layer, value in found.items() if value > 0) for net, found in lengths.items()}
    if layers["INP"] != layers["INN"]:
        raise BlockError(f"INP runs on {', '.join(layers['INP'])} and INN on {', '.join(layers['INN'])}")
    totals = {net: sum(found.values()) for net, found in lengths.items()}
    spread = abs(totals["INP"] - totals["INN"]) / max(totals.values())
    if spread > INPUT_SPREAD:
        raise BlockError(f"INP is {totals['INP']:.2f} um and INN {totals['INN']:.2f} um long, "
                         f"{100 * spread:.1f}% apart against at most {100 * INPUT_SPREAD:g}%")
    return totals, spread


# WRITING

def block_data(block, data, widths):
    from .router import METALS
    results = block.routes.route()
    nets = {}
    for name in block.routes.order_of_results():
        result = results[name]
        nets[name] = {"criticality": result.criticality, "length_um": result.length_um, "vias": result.via_count,
                      "capacitance_ff": round(result.capacitance * 1e15, 3), "ripups": result.ripups,
                      "width_nm": {metal.name: block.routes.nets[name].profile.widths[index]
                                   for index, metal in enumerate(METALS)}}
    totals, spread = check_inputs(results)
    group_nets_of = group_nets(data)
    estimate = {net: length * met2_per_um() * 1e15 for net, length in half_perimeters(block.placed, group_nets_of).items()}
    return {"run": data.get("run", {}).get("run", "?"),
            "outline_um": [block.outline.width() / 1000, block.outline.height() / 1000],
            "groups_um2": groups_area(block.placed), "nets": nets, "rounds_used": block.routes.rounds_used,
            "rounds": block.routes.rounds, "inputs": {"lengths_um": totals, "spread": spread},
            "steps_s": {key: round(value, 2) for key, value in block.steps.items()},
            "floorplan_ff": {net: round(value, 3) for net, value in estimate.items()},
            "currents": {net: value for net, value in widths.items()}}


def write_block(block, data, widths, out, report):
    """The block's GDS, the routing data beside the report and the report,
    each written to a temporary name first."""
    start = time.perf_counter()
    found = block_data(block, data, widths)
    out, report = Path(out), Path(report)
    json_path = report.with_suffix(".json")
    for path in (out, report, json_path):
        path.parent.mkdir(parents=True, exist_ok=True)
    staged = [(out.with_name(f".{out.name}.tmp"), out), (json_path.with_name(f".{json_path.name}.tmp"), json_path),
              (report.with_name(f".{report.name}.tmp"), report)]
    try:
        write_gds(block.layout, staged[0][0])
        found["steps_s"]["writing"] = round(time.perf_counter() - start, 2)
        staged[1][0].write_text(json.dumps(found, indent=1) + "\n")
        staged[2][0].write_text(routing_report(found))
        for temporary, path in staged:
            temporary.replace(path)
    finally:
        for temporary, _ in staged:
            temporary.unlink(missing_ok=True)


def routing_report(found, extracted=None):
    """The routing report, and with extracted (net -> fF of Magic's
    extraction) the three capacitances side by side."""
    width, height = found["outline_um"]
    area = width * height
    lines = ["# Routing", "", f"Written by python -m jurna.layout.block from the sizing of the run {found['run']}.",
             "", f"The outline is {width:.2f} x {height:.2f} um ({area:.0f} um2), {area / found['groups_um2']:.3f} "
             f"times the groups' {found['groups_um2']:.0f} um2. Rip-up rounds used: {found['rounds_used']} of "
             f"{found['rounds']}.", "", "## Nets", "",
             "| Net | met1 (um) | met2 (um) | met3 (um) | met4 (um) | Vias | Estimate (fF) | Floorplan (fF) "
             "| Extracted (fF) | Rip-ups |", "|---|---|---|---|---|---|---|---|---|---|"]
    for name, net in found["nets"].items():
        lengths = " | ".join(f"{net['length_um'][layer]:.2f}" for layer in ("met1", "met2", "met3", "met4"))
        plan = found["floorplan_ff"].get(name)
        magic = (extracted or {}).get(name)
        lines.append(f"| {name} | {lengths} | {net['vias']} | {net['capacitance_ff']:.2f} | "
                     f"{'' if plan is None else f'{plan:.2f}'} | {'' if magic is None else f'{magic:.2f}'} | "
                     f"{net['ripups']} |")
    inp, inn = found["inputs"]["lengths_um"]["INP"], found["inputs"]["lengths_um"]["INN"]
    lines += ["", "The estimate is the routed wires' own capacitance to the substrate from the area and fringe "
              "capacitance of Magic's technology file. The floorplan's figure is the half-perimeter estimate that "
              "the sizer's loop model takes. The extracted figure, where given, sums every capacitor of Magic's RC "
              "extraction of the block on the net's nodes, the groups' own wiring and the coupling to other nets "
              "included.", "",
              "## Inputs", "", "| Net | Length (um) |", "|---|---|", f"| INP | {inp:.2f} |", f"| INN | {inn:.2f} |",
              "", f"The two lengths are {100 * found['inputs']['spread']:.2f}% apart (at most "
              f"{100 * INPUT_SPREAD:g}%).", "", "## Wire widths", "",
              "| Net | Peak current (mA) | met1 (nm) | met2 (nm) | met3 (nm) | met4 (nm) |", "|---|---|---|---|---|---|"]
    for name, values in found["currents"].items():
        lines.append(f"| {name} | {values['peak_ma']:.4g} | " + " | ".join(str(values[layer]) for layer in
                                                                          ("met1", "met2", "met3", "met4")) + " |")
    lines += ["", "Peak currents come from the step bench (`specs/r2r_opamp.currents.toml`). A width is the peak "
              "current over the average DC current density at Tj = 90 C of the kit's technology LEF "
              f"(met1 and met2 {DENSITY['met1']} mA/um, met3 and met4 {DENSITY['met3']} mA/um), and never under the "
              "router's wire.", "", "## Steps", "", "| Step | Time (s) |", "|---|---|"]
    lines += [f"| {step} | {value:.2f} |" for step, value in found["steps_s"].items()]
    return "\n".join(lines) + "\n"


def extracted_capacitance(path):
    """fF on each net of Magic's RC netlist, by the name before __label."""
    from .merge import net_of, spice_value
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"{path} is missing: run make extraction")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or not words[0].upper().startswith("C"):
            continue
        if len(words) < 4:
            raise BlockError(f"{path}:{number}: cannot read {line.strip()!r}")
        value = spice_value(words[3], f"{path}:{number}") * 1e15
        for node in {net_of(words[1]), net_of(words[2])}:
            found[node] = found.get(node, 0.0) + value
    return found


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jurna.layout.block")
    parser.add_argument("--sizing", default="build/sizing.json")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--netlist", default="build/netlist")
    parser.add_argument("--out", default=f"build/gds/{CELL}.gds")
    parser.add_argument("--report", default="build/reports/routing.md")
    parser.add_argument("--extracted", help="Magic's RC netlist of the routed block: rewrite the report from its "
                                            "routing data with the extracted capacitance of each net")
    args = parser.parse_args(argv)
    try:
        if args.extracted:
            found = json.loads(Path(args.report).with_suffix(".json").read_text())
            Path(args.report).write_text(routing_report(found, extracted_capacitance(args.extracted)))
            return 0
        data = read_sizing(args.sizing)
        block = build_block(args.sizing, args.gds, args.netlist)
        write_block(block, data, current_widths(), args.out, args.report)
    except (ValueError, OSError, KeyError) as error:
        print(f"block: {type(error).__name__} {error}", file=sys.stderr)
        return 1
    print(f"block: {args.out}, {args.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
