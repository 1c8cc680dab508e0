import os
from dataclasses import dataclass, field
from heapq import heapify, heappop, heappush
from pathlib import Path

import klayout.db as kdb
import numpy as np

from . import layers as ly

# GRID
PITCH = 460               # nm, one met1 or met2 track
GUARD = 2
WIRE = 300                # signal wire on every layer, nm

# COSTS (per track of 0.46 um)
ALONG_COST = 1
AGAINST_COST = 4
VIA_COST = 8
RIPUP_COST = 100          # each node in another net's metal, times one more than its rip-ups so far
REPAIR_TRIES = 8          # searches of one connection that avoid own metal it cannot bridge
TAPER = 8                 # tracks around a wide net's terminal nodes where its wires keep WIRE

# KIT RULES (nm, nm2)
MET1_WIDTH = 140          # m1.1
MET1_SPACE = 140          # m1.2
MET1_WIDE_SPACE = 280     # m1.3ab
MET1_AREA = 83000         # m1.6
MET2_WIDTH = 140          # m2.1
MET2_SPACE = 140          # m2.2
MET2_WIDE_SPACE = 280     # m2.3ab
MET2_AREA = 67600         # m2.6
MET3_WIDTH = 300          # m3.1
MET3_SPACE = 300          # m3.2
MET3_WIDE_SPACE = 400     # m3.3cd
MET3_AREA = 240000        # m3.6
MET4_WIDTH = 300          # m4.1
MET4_SPACE = 300          # m4.2
MET4_WIDE_SPACE = 400     # m4.5ab
MET4_AREA = 240000        # m4.4a
WIDE = 3000               # huge_m1 to huge_m4, metal wider than this
VIA1_SIZE = 150           # via.1a
VIA1_SPACE = 170          # via.2
VIA1_MET1 = (55, 85)      # via.4a, via.5a
VIA1_MET2 = (55, 85)      # m2.4, m2.5
VIA2_SIZE = 200           # via2.1a
VIA2_SPACE = 200          # via2.2
VIA2_MET2 = (40, 85)      # via2.4, via2.5
VIA2_MET3 = (65, 65)      # m3.4
VIA3_SIZE = 200           # via3.1
VIA3_SPACE = 200          # via3.2
VIA3_MET3 = (60, 90)      # via3.4, via3.5
VIA3_MET4 = (65, 65)      # m4.3


class RouterError(ValueError):
    pass


class RoutingError(RouterError):
    def __init__(self, message, net, blocking=(), unrouted=()):
        super().__init__(message)
        self.net = net
        self.blocking = list(blocking)
        self.unrouted = list(unrouted)


@dataclass(frozen=True)
class Metal:
    name: str
    gds: tuple
    horizontal: bool
    step: int                 # tracks between two wires side by side
    width: int
    space: int
    wide_space: int
    area: int

    @property
    def steps(self):
        return (1, self.step) if self.horizontal else (self.step, 1)


@dataclass(frozen=True)
class Via:
    name: str
    gds: tuple
    size: int
    space: int
    lower: tuple              # enclosure on every side, on two opposite sides
    upper: tuple


METALS = (Metal("met1", ly.MET1, True, 1, MET1_WIDTH, MET1_SPACE, MET1_WIDE_SPACE, MET1_AREA),
          Metal("met2", ly.MET2, False, 1, MET2_WIDTH, MET2_SPACE, MET2_WIDE_SPACE, MET2_AREA),
          Metal("met3", ly.MET3, True, 2, MET3_WIDTH, MET3_SPACE, MET3_WIDE_SPACE, MET3_AREA),
          Metal("met4", ly.MET4, False, 2, MET4_WIDTH, MET4_SPACE, MET4_WIDE_SPACE, MET4_AREA))
VIAS = (Via("via1", ly.VIA1, VIA1_SIZE, VIA1_SPACE, VIA1_MET1, VIA1_MET2),
        Via("via2", ly.VIA2, VIA2_SIZE, VIA2_SPACE, VIA2_MET2, VIA2_MET3),
        Via("via3", ly.VIA3, VIA3_SIZE, VIA3_SPACE, VIA3_MET3, VIA3_MET4))
LAYER_INDEX = {metal.name: index for index, metal in enumerate(METALS)}


# PADS AND CUTS

def up_to_ten(value):
    return -(-value // 10) * 10


def pad_half(metal, via, enclosure, width):
    """Half extents (x, y) of a landing pad, long along the layer's wires."""
    cross = up_to_ten(max(width, via.size + 2 * enclosure[0]))
    along = up_to_ten(max(width, via.size + 2 * enclosure[1], -(-metal.area // cross)))
    return (along // 2, cross // 2) if metal.horizontal else (cross // 2, along // 2)


def enclosure_xy(metal, enclosure):
    return (enclosure[1], enclosure[0]) if metal.horizontal else (enclosure[0], enclosure[1])


@dataclass(frozen=True)
class Profile:
    """The shapes that one set of wire widths draws at a node."""
    widths: tuple
    half: tuple
    pads: tuple               # a via's (lower, upper) pad half extents
    cuts: tuple               # a via's cut centres about the node

    @classmethod
    def of(cls, widths):
        pads, cuts = [], []
        for index, via in enumerate(VIAS):
            lower, upper = METALS[index], METALS[index + 1]
            low = pad_half(lower, via, via.lower, widths[index])
            high = pad_half(upper, via, via.upper, widths[index + 1])
            low_x, low_y = enclosure_xy(lower, via.lower)
            high_x, high_y = enclosure_xy(upper, via.upper)
            room_x = min(low[0] - low_x, high[0] - high_x)
            room_y = min(low[1] - low_y, high[1] - high_y)
            pitch = via.size + via.space
            count_x = (2 * room_x - via.size) // pitch + 1
            count_y = (2 * room_y - via.size) // pitch + 1
            offsets = [((2 * i - count_x + 1) * pitch // 2, (2 * j - count_y + 1) * pitch // 2)
                       for i in range(count_x) for j in range(count_y)]
            pads.append((low, high))
            cuts.append(tuple(offsets))
        return cls(tuple(widths), tuple(width // 2 for width in widths), tuple(pads), tuple(cuts))


# SHAPES

def as_box(box):
    if isinstance(box, kdb.Box):
        return (box.left, box.bottom, box.right, box.top)
    try:
        x1, y1, x2, y2 = (int(value) for value in box)
    except (TypeError, ValueError):
        raise RouterError(f"{box!r} is no box (x1, y1, x2, y2) in nm") from None
    if x2 <= x1 or y2 <= y1:
        raise RouterError(f"empty box {box!r}")
    return (x1, y1, x2, y2)


def layer_index(name):
    if name not in LAYER_INDEX:
        raise RouterError(f"{name!r} is no routing layer (met1 to met4)")
    return LAYER_INDEX[name]


def huge_parts(boxes):
    """Boxes covering the parts of merged metal wider than WIDE."""
    if not boxes:
        return []
    region = kdb.Region()
    for box in boxes:
        region.insert(kdb.Box(*box))
    region.merge()
    half = WIDE // 2
    wide = region.sized(-half).sized(half) & region
    return [(part.left, part.bottom, part.right, part.top)
            for polygon in wide.decompose_trapezoids_to_region().each() for part in [polygon.bbox()]]


def apart(first, second):
    """Gaps between two sets of boxes along x and y, negative for an overlap."""
    first = np.asarray(first, dtype=np.int64).reshape(-1, 4)
    second = np.asarray(second, dtype=np.int64).reshape(-1, 4)
    gap_x = np.maximum(first[:, None, 0], second[None, :, 0]) - np.minimum(first[:, None, 2], second[None, :, 2])
    gap_y = np.maximum(first[:, None, 1], second[None, :, 1]) - np.minimum(first[:, None, 3], second[None, :, 3])
    return gap_x, gap_y


def describe(found):
    words = set()
    for item in found:
        if item is None:
            words.add("obstacles of no net")
        elif isinstance(item, str):
            words.add(f"net {item}")
        elif item[0] == "fixed":
            words.add(f"fixed metal of {item[1]}")
        else:
            words.add("keepouts")
    return ", ".join(sorted(words))


# CAPACITANCE

def metal_capacitance(tech=None):
    """Area (aF/um2) and perimeter (aF/um) capacitance of met1 to met4 to
    the substrate, from the default variant of the first extraction style
    of Magic's technology file."""
    path = Path(tech) if tech else Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.tech/magic/sky130A.tech"
    if not path.is_file():
        raise RouterError(f"{path} is missing, so the wires have no capacitance")
    found = {}
    section = style = None
    active = True
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if section is None:
            if len(words) == 1:
                section = words[0] if words[0] == "extract" else None
            continue
        if words[0] == "end":
            break
        if words[0] == "style":
            if style is not None:
                break
            style, active = words[1], True
        elif words[0] == "variants":
            names = "".join(words[1:]).split(",")
            active = names == ["*"] or "()" in names
        elif active and words[0] in ("defaultareacap", "defaultperimeter"):
            for index in range(len(METALS)):
                if words[1:3] != [f"allm{index + 1}", f"metal{index + 1}"]:
                    continue
                if len(words) != 4:
                    raise RouterError(f"{path}:{number}: cannot read {line.strip()!r}")
                try:
                    value = float(words[3])
                except ValueError:
                    raise RouterError(f"{path}:{number}: cannot read {line.strip()!r}") from None
                found.setdefault((index, words[0]), value)
    missing = [f"{kind} of metal{index + 1}" for index in range(len(METALS))
               for kind in ("defaultareacap", "defaultperimeter") if (index, kind) not in found]
    if missing:
        raise RouterError(f"{path} gives no {', '.join(missing)} in its default extraction style")
    return {METALS[index].name: (found[(index, "defaultareacap")], found[(index, "defaultperimeter")])
            for index in range(len(METALS))}


# RESULTS

@dataclass
class NetRoute:
    name: str
    criticality: int
    shapes: dict              # layer name: wire, pad and bridge boxes, nm
    vias: list                # ((lower, upper), cut box)
    length_um: dict           # layer name: wire centre lines
    via_count: int            # layer changes
    ripups: int               # times this net was ripped up
    capacitance: float        # F, to the substrate


@dataclass
class Terminal:
    nodes: list               # alternatives (layer, ix, iy)
    shapes: list              # (layer, box) of the net's own metal


@dataclass
class Net:
    name: str
    criticality: int
    terminals: list
    profile: Profile
    narrow: Profile = None    # near the terminal nodes of a wide net
    zone: object = None       # (ix, iy) where the narrow profile holds
    routed: bool = False
    ripups: int = 0
    boxes: list = field(default_factory=lambda: [[] for _ in METALS])
    huge: list = field(default_factory=lambda: [[] for _ in METALS])
    runs: list = field(default_factory=list)        # (layer, length nm)
    vias: list = field(default_factory=list)        # (via index, ix, iy)

    def clear(self):
        self.routed = False
        self.boxes = [[] for _ in METALS]
        self.huge = [[] for _ in METALS]
        self.runs = []
        self.vias = []


# ROUTER

class Router:
    """A* maze router over met1 to met4 on a 0.46 um grid. Node (layer, ix,
    iy) lies at origin + 460 nm * (ix, iy). met3 uses only even iy and met4
    only even ix, so their wires sit 0.92 um apart."""

    def __init__(self, origin, size, rounds=10, tech=None):
        self.x0, self.y0 = (int(value) for value in origin)
        self.nx, self.ny = (int(value) for value in size)
        if self.x0 % PITCH or self.y0 % PITCH:
            raise RouterError(f"origin {origin} is not on the {PITCH} nm grid")
        if self.nx < 3 or self.ny < 3:
            raise RouterError(f"grid {size} is smaller than 3 x 3 tracks")
        if int(rounds) != rounds or rounds < 0:
            raise RouterError(f"rip-up rounds must be a count, not {rounds!r}")
        self.rounds = int(rounds)
        self.tech = tech
        # Two guard columns and rows past the grid are never free, so a step
        # back from the first column or row lands on a blocked edge.
        self.columns, self.rows = self.nx + GUARD, self.ny + GUARD
        self.plane = self.columns * self.rows
        self.obstacles = [[] for _ in METALS]       # (box, owner or None, huge)
        self.keepouts = [[] for _ in METALS]        # (box, allowed nodes)
        self.reserved = [[] for _ in METALS]        # (box, net) of a terminal node's own square
        self.nets = {}
        self.rounds_used = 0
        self.order = []                             # every net routed, again after a rip-up
        self.expansions = 0
        self.results = None
        self._base = {}

    # INPUT

    def block(self, layer, box, net=None):
        self._open()
        index = layer_index(layer)
        self.obstacles[index].append((as_box(box), net, False))

    def keepout(self, layer, box, allow=()):
        """Blocks every node, edge and pad that would overlap box, except at
        the nodes in allow."""
        self._open()
        index = layer_index(layer)
        allowed = [self._node(node) for node in allow]
        if any(node[0] != index for node in allowed):
            raise RouterError(f"a node left open in a {layer} keepout is on another layer")
        self.keepouts[index].append((as_box(box), allowed))

    def add_net(self, name, terminals, criticality, width=None, taper=TAPER):
        """A net joins its terminals, each a list of alternative nodes
        (layer, ix, iy) or of its own shapes (layer, box). A wide net keeps
        WIRE within taper tracks of its terminal nodes, to land between
        the neighbours of an access point."""
        self._open()
        if not isinstance(name, str) or not name:
            raise RouterError(f"net name {name!r} is not a string")
        if name in self.nets:
            raise RouterError(f"net {name} is added twice")
        if int(criticality) != criticality:
            raise RouterError(f"net {name}: criticality {criticality!r} is not a whole number")
        widths = self._widths(name, width)
        parsed = [self._terminal(name, terminal) for terminal in terminals]
        if not parsed:
            raise RouterError(f"net {name} has no terminal")
        if int(taper) != taper or taper < 0:
            raise RouterError(f"net {name}: taper {taper!r} is not a count of tracks")
        profile = Profile.of(widths)
        narrow = Profile.of([min(value, WIRE) for value in widths])
        zone = None
        if narrow.widths != profile.widths and taper > 0 and any(terminal.nodes for terminal in parsed):
            zone = np.zeros((self.columns, self.rows), dtype=bool)
            for terminal in parsed:
                for _, ix, iy in terminal.nodes:
                    zone[max(ix - taper, 0):ix + taper + 1, max(iy - taper, 0):iy + taper + 1] = True
            zone[self.nx:, :] = False
            zone[:, self.ny:] = False
        else:
            narrow = profile
        for terminal in parsed:
            for index, box in terminal.shapes:
                if (box, name, False) not in self.obstacles[index]:
                    self.obstacles[index].append((box, name, False))
            # Other nets keep clear of a terminal's nodes, so that no net has
            # to be ripped up only to free another's terminal.
            for index, ix, iy in terminal.nodes:
                x, y = self._centre(ix, iy)
                half = narrow.half[index]
                self.reserved[index].append(((x - half, y - half, x + half, y + half), name))
        self.nets[name] = Net(name, int(criticality), parsed, profile, narrow, zone)

    def _open(self):
        if self.results is not None or self._base:
            raise RouterError("the router has started, so it takes no more shapes or nets")

    def _widths(self, name, width):
        if width is None:
            width = {}
        elif not isinstance(width, dict):
            width = {metal.name: width for metal in METALS}
        unknown = sorted(set(width) - set(LAYER_INDEX))
        if unknown:
            raise RouterError(f"net {name}: width on unknown layer {', '.join(unknown)}")
        widths = []
        for metal in METALS:
            value = width.get(metal.name, WIRE)
            if int(value) != value or value < metal.width or value % 10:
                raise RouterError(f"net {name}: {metal.name} width {value!r} nm must be a multiple of 10 nm "
                                  f"and at least {metal.width} nm")
            widths.append(int(value))
        return widths

    def _node(self, node):
        try:
            layer, ix, iy = node
        except (TypeError, ValueError):
            raise RouterError(f"{node!r} is no node (layer, ix, iy)") from None
        index = layer_index(layer)
        if int(ix) != ix or int(iy) != iy or not (0 <= ix < self.nx and 0 <= iy < self.ny):
            raise RouterError(f"node {node!r} is off the {self.nx} x {self.ny} grid")
        metal = METALS[index]
        if metal.step > 1 and (iy if metal.horizontal else ix) % metal.step:
            axis = "iy" if metal.horizontal else "ix"
            raise RouterError(f"node {node!r}: {metal.name} uses only even {axis}")
        return (index, int(ix), int(iy))

    def _terminal(self, name, terminal):
        if isinstance(terminal, (str, bytes)) or not hasattr(terminal, "__iter__"):
            raise RouterError(f"net {name}: terminal {terminal!r} is no list of nodes or shapes")
        nodes, shapes = [], []
        for item in terminal:
            if isinstance(item, (tuple, list)) and len(item) == 3:
                nodes.append(self._node(item))
            elif isinstance(item, (tuple, list)) and len(item) == 2:
                shapes.append((layer_index(item[0]), as_box(item[1])))
            else:
                raise RouterError(f"net {name}: {item!r} is neither a node (layer, ix, iy) nor a shape (layer, box)")
        if not nodes and not shapes:
            raise RouterError(f"net {name} has an empty terminal")
        return Terminal(nodes, shapes)

    # GRID

    def index(self, layer, ix, iy):
        return (layer * self.columns + ix) * self.rows + iy

    def unindex(self, index):
        layer, rest = divmod(index, self.plane)
        ix, iy = divmod(rest, self.rows)
        return layer, ix, iy

    def span(self, low, high, origin, count):
        """The slice of tracks strictly between low and high."""
        first = (low - origin) // PITCH + 1
        last = -((origin - high) // PITCH) - 1
        return slice(max(first, 0), max(min(last, count - 1) + 1, 0))

    def closed_span(self, low, high, origin, count):
        first = -((origin - low) // PITCH)
        last = (high - origin) // PITCH
        return slice(max(first, 0), max(min(last, count - 1) + 1, 0))

    # MASKS

    def _empty(self):
        shape = (len(METALS), self.columns, self.rows)
        return [np.zeros(shape, dtype=bool) for _ in range(5)]       # node, east, north, lower pad, upper pad

    def _mark(self, masks, layer, box, space, profile):
        """Marks what would come closer than space to box (an overlap when
        space is 0)."""
        node, east, north, lower, upper = masks
        x1, y1, x2, y2 = box
        half = profile.half[layer]
        step_x, step_y = METALS[layer].steps
        xs = self.span(x1 - space - half, x2 + space + half, self.x0, self.nx)
        ys = self.span(y1 - space - half, y2 + space + half, self.y0, self.ny)
        node[layer, xs, ys] = True
        east[layer, self.span(x1 - space - step_x * PITCH, x2 + space, self.x0, self.nx), ys] = True
        north[layer, xs, self.span(y1 - space - step_y * PITCH, y2 + space, self.y0, self.ny)] = True
        if layer < len(VIAS):
            pad_x, pad_y = profile.pads[layer][0]
            lower[layer, self.span(x1 - space - pad_x, x2 + space + pad_x, self.x0, self.nx),
                  self.span(y1 - space - pad_y, y2 + space + pad_y, self.y0, self.ny)] = True
        if layer > 0:
            pad_x, pad_y = profile.pads[layer - 1][1]
            upper[layer - 1, self.span(x1 - space - pad_x, x2 + space + pad_x, self.x0, self.nx),
                  self.span(y1 - space - pad_y, y2 + space + pad_y, self.y0, self.ny)] = True

    def _space(self, layer, profile, huge):
        metal = METALS[layer]
        return metal.wide_space if huge or profile.widths[layer] > WIDE else metal.space

    def _base_masks(self, profile):
        """Blocks from the grid's edges, the keepouts and the shapes of no net."""
        if profile.widths in self._base:
            return self._base[profile.widths]
        if not self._base:
            for layer in range(len(METALS)):
                for owner in sorted({owner for _, owner, _ in self.obstacles[layer]}, key=str):
                    boxes = [box for box, other, _ in self.obstacles[layer] if other == owner]
                    self.obstacles[layer] += [(box, owner, True) for box in huge_parts(boxes)]
        masks = self._empty()
        node, east, north, lower, upper = masks
        for layer, metal in enumerate(METALS):
            step_x, step_y = metal.steps
            if metal.horizontal and metal.step > 1:
                node[layer, :, 1::metal.step] = True
            elif metal.step > 1:
                node[layer, 1::metal.step, :] = True
            east[layer, self.nx - step_x:, :] = True
            north[layer, :, self.ny - step_y:] = True
            east[layer, :, self.ny:] = True
            north[layer, self.nx:, :] = True
        node[:, self.nx:, :] = True
        node[:, :, self.ny:] = True
        lower[len(VIAS):] = True
        upper[len(VIAS):] = True
        for mask in (lower, upper):
            mask[:, self.nx:, :] = True
            mask[:, :, self.ny:] = True
        for layer in range(len(METALS)):
            for box, owner, huge in self.obstacles[layer]:
                if owner is None:
                    self._mark(masks, layer, box, self._space(layer, profile, huge), profile)
            for box, allowed in self.keepouts[layer]:
                if not allowed:
                    self._mark(masks, layer, box, 0, profile)
                    continue
                scratch = self._empty()
                self._mark(scratch, layer, box, 0, profile)
                for _, ix, iy in allowed:
                    step_x, step_y = METALS[layer].steps
                    scratch[0][layer, ix, iy] = False
                    scratch[1][layer, ix, iy] = False
                    scratch[1][layer, max(ix - step_x, 0), iy] = False
                    scratch[2][layer, ix, iy] = False
                    scratch[2][layer, ix, max(iy - step_y, 0)] = False
                    if layer < len(VIAS):
                        scratch[3][layer, ix, iy] = False
                    if layer > 0:
                        scratch[4][layer - 1, ix, iy] = False
                for mine, theirs in zip(masks, scratch):
                    mine |= theirs
        self._base[profile.widths] = masks
        return masks

    def _masks(self, net):
        """Blocked nodes, edges and pads for net: the fixed ones, and those
        with the metal of the other routed nets as well."""
        if net.zone is None:
            return self._masks_of(net, net.profile)
        wide, narrow = self._masks_of(net, net.profile), self._masks_of(net, net.narrow)
        zone = net.zone
        both = []
        for wide_masks, narrow_masks in zip(wide, narrow):
            node, east, north, lower, upper = wide_masks
            inside = [zone[None], np.zeros_like(east), np.zeros_like(north), zone[None], zone[None]]
            for layer, metal in enumerate(METALS):
                step_x, step_y = metal.steps
                inside[1][layer, :-step_x] = zone[:-step_x] & zone[step_x:]
                inside[2][layer, :, :-step_y] = zone[:, :-step_y] & zone[:, step_y:]
            both.append([np.where(where, thin, thick) for where, thin, thick in zip(inside, narrow_masks, wide_masks)])
        return both

    def _masks_of(self, net, profile):
        fixed = [mask.copy() for mask in self._base_masks(profile)]
        for layer in range(len(METALS)):
            for box, owner, huge in self.obstacles[layer]:
                if owner is not None and owner != net.name:
                    self._mark(fixed, layer, box, self._space(layer, profile, huge), profile)
            for box, owner in self.reserved[layer]:
                if owner != net.name:
                    self._mark(fixed, layer, box, self._space(layer, profile, False), profile)
        every = [mask.copy() for mask in fixed]
        for other in self._routed(net):
            for layer in range(len(METALS)):
                space = self._space(layer, profile, False)
                for box in other.boxes[layer]:
                    self._mark(every, layer, box, space, profile)
                wide = self._space(layer, profile, True)
                for box in other.huge[layer]:
                    self._mark(every, layer, box, wide, profile)
        return fixed, every

    def _routed(self, net):
        return [other for name, other in sorted(self.nets.items()) if other.routed and name != net.name]

    @staticmethod
    def _usable(masks):
        node, east, north, lower, upper = masks
        return (bytearray((~node).tobytes()), (~east).tobytes(), (~north).tobytes(), (~(lower | upper)).tobytes())

    def is_free(self, name, node, up=False):
        """Whether net name may put its wire on node as things stand, and with
        up a via from node to the layer above."""
        if name not in self.nets:
            raise RouterError(f"no net {name}")
        layer, ix, iy = self._node(node)
        _, every = self._masks(self.nets[name])
        node_blocked, _, _, lower, upper = every
        if not up:
            return not node_blocked[layer, ix, iy]
        if layer >= len(VIAS):
            raise RouterError(f"no via above {METALS[layer].name}")
        return not (node_blocked[layer, ix, iy] or node_blocked[layer + 1, ix, iy] or lower[layer, ix, iy]
                    or upper[layer, ix, iy])

    # SEARCH

    def _moves(self, usable):
        node, east, north, up = usable
        table = []
        for layer, metal in enumerate(METALS):
            step_x, step_y = metal.steps
            cost_x = ALONG_COST if metal.horizontal else AGAINST_COST * step_x
            cost_y = AGAINST_COST * step_y if metal.horizontal else ALONG_COST
            moves = [(self.rows * step_x, cost_x, 0, step_x, 0, east, 0),
                     (-self.rows * step_x, cost_x, 0, -step_x, 0, east, -self.rows * step_x),
                     (step_y, cost_y, 0, 0, step_y, north, 0),
                     (-step_y, cost_y, 0, 0, -step_y, north, -step_y)]
            if layer < len(VIAS):
                moves.append((self.plane, VIA_COST, 1, 0, 0, up, 0))
            if layer > 0:
                moves.append((-self.plane, VIA_COST, -1, 0, 0, up, -self.plane))
            table.append(moves)
        return table

    def _search(self, sources, targets, usable, fixed=None, penalty=None):
        """Cheapest path from any source to any target, or None. With fixed,
        the other nets' metal may be crossed at the penalty of each node,
        edge and via."""
        node_ok = usable[0]
        sources = [index for index in sources if node_ok[index] or (fixed and fixed[0][index])]
        targets = {index for index in targets if node_ok[index] or (fixed and fixed[0][index])}
        if not sources or not targets:
            return None

        # Estimate: the Manhattan distance to the targets' bounding box, and
        # the vias or steps against the preferred direction that are still
        # needed to reach a target's layer.
        coordinates = [self.unindex(index) for index in targets]
        low_x, high_x = min(c[1] for c in coordinates), max(c[1] for c in coordinates)
        low_y, high_y = min(c[2] for c in coordinates), max(c[2] for c in coordinates)
        target_layers = {c[0] for c in coordinates}
        far = 1 << 40
        floor = [min([VIA_COST * abs(layer - other) for other in target_layers if other != layer] or [far])
                 for layer in range(len(METALS))]
        same = [layer in target_layers for layer in range(len(METALS))]
        horizontal = [metal.horizontal for metal in METALS]
        turn, detour = AGAINST_COST - ALONG_COST, 2 * VIA_COST

        def estimate(layer, ix, iy):
            dx = low_x - ix if ix < low_x else (ix - high_x if ix > high_x else 0)
            dy = low_y - iy if iy < low_y else (iy - high_y if iy > high_y else 0)
            extra = floor[layer]
            if same[layer]:
                across = turn * (dy if horizontal[layer] else dx)
                extra = min(extra, across if across < detour else detour)
            return dx + dy + extra

        # A heap entry packs (total, estimate, index) into one integer.
        index_bits = max(len(node_ok) - 1, 1).bit_length()
        index_mask = (1 << index_bits) - 1
        estimate_bits = 30
        estimate_mask = (1 << estimate_bits) - 1

        table = self._moves(usable)
        hard = self._moves(fixed) if fixed else None
        fixed_nodes = fixed[0] if fixed else None
        charges = self._moves(penalty) if fixed else None
        node_charge = penalty[0] if fixed else None
        plane, rows = self.plane, self.rows
        unknown = far
        best = [unknown] * len(node_ok)
        parent = {}
        heap = []
        for index in sources:
            best[index] = 0
            parent[index] = -1
            value = estimate(*self.unindex(index))
            heap.append((((value << estimate_bits) | value) << index_bits) | index)
        heapify(heap)
        expansions = 0
        while heap:
            key = heappop(heap)
            index = key & index_mask
            key >>= index_bits
            cost = (key >> estimate_bits) - (key & estimate_mask)
            if cost > best[index]:
                continue
            if index in targets:
                self.expansions += expansions
                path = [index]
                while parent[path[-1]] >= 0:
                    path.append(parent[path[-1]])
                return path[::-1]
            expansions += 1
            layer, rest = divmod(index, plane)
            ix, iy = divmod(rest, rows)
            for number, (offset, step, dlayer, dx, dy, edges, shift) in enumerate(table[layer]):
                neighbour = index + offset
                if hard is None:
                    if not edges[index + shift] or not node_ok[neighbour]:
                        continue
                    new = cost + step
                else:
                    if not hard[layer][number][5][index + shift] or not fixed_nodes[neighbour]:
                        continue
                    extra = 0
                    if not edges[index + shift]:
                        extra = max(charges[layer][number][5][index + shift], RIPUP_COST)
                    if not node_ok[neighbour]:
                        extra = max(extra, node_charge[neighbour], RIPUP_COST)
                    new = cost + step + extra
                if new >= best[neighbour]:
                    continue
                best[neighbour] = new
                parent[neighbour] = index
                value = estimate(layer + dlayer, ix + dx, iy + dy)
                heappush(heap, ((((new + value) << estimate_bits) | value) << index_bits) | neighbour)
        self.expansions += expansions
        return None

    # GEOMETRY

    def _centre(self, ix, iy):
        return self.x0 + ix * PITCH, self.y0 + iy * PITCH

    def _profile_at(self, net, ix, iy):
        return net.narrow if net.zone is not None and net.zone[ix, iy] else net.profile

    def _pieces(self, net, path):
        """Wires, pads and vias of a path: (layer, box, path nodes) pieces,
        (layer, length nm) runs and (via, ix, iy) vias."""
        nodes = [self.unindex(index) for index in path]
        halves = [self._profile_at(net, ix, iy).half[layer] for layer, ix, iy in nodes]

        # Straight runs of one width; an edge is narrow only between two
        # narrow nodes
        straight, current, heading = [], [0], None
        for position in range(1, len(nodes)):
            before, here = nodes[position - 1], nodes[position]
            if before[0] != here[0]:
                if len(current) > 1:
                    straight.append(current)
                current, heading = [position], None
                continue
            direction = ((here[1] > before[1]) - (here[1] < before[1]), (here[2] > before[2]) - (here[2] < before[2]),
                         max(halves[position - 1], halves[position]))
            if heading is not None and direction != heading:
                straight.append(current)
                current = [position - 1]
            current.append(position)
            heading = direction
        if len(current) > 1:
            straight.append(current)

        pieces, runs, vias = [], [], []
        for positions in straight:
            first, last = positions[0], positions[-1]
            layer = nodes[first][0]
            half = max(halves[first], halves[positions[1]])
            (x1, y1), (x2, y2) = self._centre(*nodes[first][1:]), self._centre(*nodes[last][1:])
            if (x1, y1) > (x2, y2):
                (x1, y1), (x2, y2), first, last = (x2, y2), (x1, y1), last, first
            start = half if halves[first] == half else 0
            end = half if halves[last] == half else 0
            if y1 == y2:
                box = (x1 - start, y1 - half, x2 + end, y1 + half)
            else:
                box = (x1 - half, y1 - start, x1 + half, y2 + end)
            pieces.append((layer, box, [path[position] for position in positions]))
            runs.append((layer, abs(x2 - x1) + abs(y2 - y1)))
        for position in range(1, len(nodes)):
            before, here = nodes[position - 1], nodes[position]
            if before[0] == here[0]:
                continue
            via = min(before[0], here[0])
            _, ix, iy = here
            vias.append((via, ix, iy))
            x, y = self._centre(ix, iy)
            pads = self._profile_at(net, ix, iy).pads[via]
            for layer, (half_x, half_y) in ((via, pads[0]), (via + 1, pads[1])):
                index = path[position - 1] if before[0] == layer else path[position]
                pieces.append((layer, (x - half_x, y - half_y, x + half_x, y + half_y), [index]))

        # A narrow node where a wide edge ends keeps its own square
        for position, (layer, ix, iy) in enumerate(nodes):
            x, y = self._centre(ix, iy)
            half = halves[position]
            square = (x - half, y - half, x + half, y + half)
            if not any(piece_layer == layer and box[0] <= square[0] and box[1] <= square[1] and square[2] <= box[2]
                       and square[3] <= box[3] for piece_layer, box, _ in pieces):
                if len(nodes) > 1:
                    pieces.append((layer, square, [path[position]]))
        return pieces, runs, vias

    def _foreign(self, net, layer, box):
        """What comes too close to box on layer: routed nets by name, None for
        a shape of no net, ('fixed', net) for another net's own shapes and
        terminals, and ('keepout',)."""
        found = set()
        profile = net.profile
        for shape, owner, huge in self.obstacles[layer]:
            if owner == net.name:
                continue
            gap_x, gap_y = apart([box], [shape])
            if max(gap_x[0, 0], gap_y[0, 0]) < self._space(layer, profile, huge):
                found.add(owner if owner is None else ("fixed", owner))
        for shape, owner in self.reserved[layer]:
            gap_x, gap_y = apart([box], [shape])
            if owner != net.name and max(gap_x[0, 0], gap_y[0, 0]) < self._space(layer, profile, False):
                found.add(("fixed", owner))
        for shape, _ in self.keepouts[layer]:
            gap_x, gap_y = apart([box], [shape])
            if max(gap_x[0, 0], gap_y[0, 0]) < 0:
                found.add(("keepout",))
        for other in self._routed(net):
            for shapes, huge in ((other.boxes[layer], False), (other.huge[layer], True)):
                if not shapes:
                    continue
                gap_x, gap_y = apart([box], shapes)
                if (np.maximum(gap_x, gap_y) < self._space(layer, profile, huge)).any():
                    found.add(other.name)
        return found

    def _repair(self, net, pieces):
        """Bridges between this net's own shapes that come closer than the
        spacing, and the path nodes to avoid where no bridge fits."""
        bridges, avoid = [], set()
        profile = net.profile
        for layer, metal in enumerate(METALS):
            new = [(box, nodes) for piece_layer, box, nodes in pieces if piece_layer == layer]
            if not new:
                continue
            own = [box for box, owner, huge in self.obstacles[layer] if owner == net.name and not huge]
            everything = [box for box, _ in new] + own + net.boxes[layer]
            gap_x, gap_y = apart([box for box, _ in new], everything)
            space = self._space(layer, profile, False)
            joined = (gap_x <= 0) & (gap_y <= 0) & (np.maximum(-gap_x, -gap_y) >= metal.width)
            clear = np.maximum(gap_x, 0) ** 2 + np.maximum(gap_y, 0) ** 2 >= space * space
            trouble = ~(joined | clear)
            trouble[:, :len(new)] &= np.triu(np.ones((len(new), len(new)), dtype=bool), 1)
            for row, column in zip(*np.nonzero(trouble)):
                (box, nodes), other = new[row], everything[column]
                gx, gy = int(gap_x[row, column]), int(gap_y[row, column])
                if gx <= 0 and gy <= 0:
                    if not (gx < 0 and gy < 0 and self._inside(box, other)):
                        avoid |= self._near(net, layer, nodes, other, space)
                    continue
                bridge = None
                if gx < 0 and -gx >= metal.width:
                    bridge = (max(box[0], other[0]), min(box[3], other[3]), min(box[2], other[2]),
                              max(box[1], other[1]))
                elif gy < 0 and -gy >= metal.width:
                    bridge = (min(box[2], other[2]), max(box[1], other[1]), max(box[0], other[0]),
                              min(box[3], other[3]))
                if bridge is not None and not self._foreign(net, layer, bridge):
                    bridges.append((layer, bridge))
                else:
                    avoid |= self._near(net, layer, nodes, other, space)
        return bridges, avoid

    @staticmethod
    def _inside(box, other):
        return (other[0] <= box[0] and other[1] <= box[1] and box[2] <= other[2] and box[3] <= other[3]) or \
            (box[0] <= other[0] and box[1] <= other[1] and other[2] <= box[2] and other[3] <= box[3])

    def _near(self, net, layer, nodes, other, space):
        """The nodes of a piece whose own square comes near other."""
        half = net.profile.half[layer]
        found = set()
        for index in nodes:
            _, ix, iy = self.unindex(index)
            x, y = self._centre(ix, iy)
            gap_x, gap_y = apart([(x - half, y - half, x + half, y + half)], [other])
            if max(gap_x[0, 0], gap_y[0, 0]) < space + PITCH:
                found.add(index)
        return found or set(nodes)

    # ROUTING

    def route(self):
        if self.results is not None:
            return self.results
        queue = [(net.criticality, name) for name, net in self.nets.items()]
        heapify(queue)
        while queue:
            _, name = heappop(queue)
            net = self.nets[name]
            if net.routed:
                continue
            self._route_net(net, queue)
        self.results = self._results()
        return self.results

    def _terminal_nodes(self, net, terminal):
        """Grid indices that reach a terminal: its nodes, and every node
        whose own square overlaps one of its shapes by at least the layer's
        width along an edge."""
        found = [self.index(*node) for node in terminal.nodes]
        for layer, (x1, y1, x2, y2) in terminal.shapes:
            metal = METALS[layer]
            half = net.narrow.half[layer]
            reach = metal.width
            parts = [(self.closed_span(x1 + reach - half, x2 - reach + half, self.x0, self.nx),
                      self.closed_span(y1 - half, y2 + half, self.y0, self.ny)),
                     (self.closed_span(x1 - half, x2 + half, self.x0, self.nx),
                      self.closed_span(y1 + reach - half, y2 - reach + half, self.y0, self.ny))]
            seen = set()
            for xs, ys in parts:
                for ix in range(xs.start, xs.stop):
                    if metal.step > 1 and not metal.horizontal and ix % metal.step:
                        continue
                    for iy in range(ys.start, ys.stop):
                        if metal.step > 1 and metal.horizontal and iy % metal.step:
                            continue
                        seen.add(self.index(layer, ix, iy))
            found += sorted(seen)
        return found

    def _route_net(self, net, queue):
        net.clear()
        fixed, every = self._masks(net)
        usable = self._usable(every)
        reach = [self._terminal_nodes(net, terminal) for terminal in net.terminals]
        provisional = set(self.index(*node) for node in net.terminals[0].nodes)
        tree = set(reach[0])
        waiting = list(range(1, len(net.terminals)))
        while waiting:
            terminal = self._nearest(tree, reach, waiting)
            avoid, path = set(), None
            for _ in range(REPAIR_TRIES + 1):
                nodes = bytearray(usable[0])
                for index in avoid:
                    nodes[index] = 0
                path = self._search(sorted(tree), reach[terminal], (nodes,) + usable[1:])
                if path is None:
                    break
                pieces, runs, vias = self._pieces(net, path)
                bridges, bad = self._repair(net, pieces)
                if not bad:
                    break
                avoid |= bad
                path = None
            if path is None:
                self._rip_up(net, tree, reach[terminal], terminal, avoid, fixed, every, queue)
                fixed, every = self._masks(net)
                usable = self._usable(every)
                continue
            if provisional:
                tree -= provisional - {path[0]}
                provisional = set()
            tree |= set(path)
            for layer, box, _ in pieces:
                net.boxes[layer].append(box)
            for layer, box in bridges:
                net.boxes[layer].append(box)
            net.runs += runs
            net.vias += vias
            waiting.remove(terminal)
        self._fill_area(net)
        net.huge = [huge_parts(boxes) for boxes in net.boxes]
        net.routed = True
        self.order.append(net.name)

    def _fill_area(self, net):
        """Lengthens a wire that ends on two bare nodes of its layer and alone
        stays under the minimum area."""
        for layer, metal in enumerate(METALS):
            if not net.boxes[layer]:
                continue
            routed = kdb.Region([kdb.Box(*box) for box in net.boxes[layer]])
            region = routed + kdb.Region([kdb.Box(*box) for box, owner, huge in self.obstacles[layer]
                                          if owner == net.name and not huge])
            for polygon in region.merged().interacting(routed).each():
                area = polygon.area()
                if area >= metal.area:
                    continue
                bbox = polygon.bbox()
                if metal.horizontal:
                    grow = up_to_ten(-(-(metal.area - area) // bbox.height())) // 2
                    ends = [(bbox.left - grow, bbox.bottom, bbox.left, bbox.top),
                            (bbox.right, bbox.bottom, bbox.right + grow, bbox.top)]
                else:
                    grow = up_to_ten(-(-(metal.area - area) // bbox.width())) // 2
                    ends = [(bbox.left, bbox.bottom - grow, bbox.right, bbox.bottom),
                            (bbox.left, bbox.top, bbox.right, bbox.top + grow)]
                blocked = set()
                for end in ends:
                    blocked |= self._foreign(net, layer, end)
                if blocked:
                    raise RoutingError(f"net {net.name}: its {metal.name} at {bbox} is under the minimum area "
                                       f"and cannot grow past {describe(blocked)}", net.name,
                                       sorted(name for name in blocked if isinstance(name, str)))
                net.boxes[layer] += ends

    def _nearest(self, tree, reach, waiting):
        points = np.array([self.unindex(index)[1:] for index in tree], dtype=np.int64).reshape(-1, 2)
        best = None
        for terminal in waiting:
            others = np.array([self.unindex(index)[1:] for index in reach[terminal]], dtype=np.int64).reshape(-1, 2)
            distance = int(np.abs(others[:, None, :] - points[None, :, :]).sum(axis=2).min()) \
                if len(points) and len(others) else 0
            if best is None or distance < best[0]:
                best = (distance, terminal)
        return best[1]

    def _penalties(self, net):
        """What crossing each routed net's metal costs: RIPUP_COST a node,
        edge or via, more for a net ripped up before, so that two nets do
        not rip each other up in turn while a third way is open."""
        profile = net.profile
        charges = [np.zeros((len(METALS), self.columns, self.rows), dtype=np.int32) for _ in range(4)]
        for other in self._routed(net):
            marked = self._empty()
            for layer in range(len(METALS)):
                for shapes, huge in ((other.boxes[layer], False), (other.huge[layer], True)):
                    for box in shapes:
                        self._mark(marked, layer, box, self._space(layer, profile, huge), profile)
            marked = marked[:3] + [marked[3] | marked[4]]
            charge = RIPUP_COST * (1 + other.ripups)
            for total, where in zip(charges, marked):
                total[where] = np.maximum(total[where], charge)
        return tuple(total.ravel().data for total in charges)

    def _rip_up(self, net, tree, targets, terminal, avoid, fixed, every, queue):
        usable, hard = self._usable(every), self._usable(fixed)
        covered = [number for number, nodes in ((0, tree), (terminal, targets))
                   if not any(hard[0][index] for index in nodes)]
        for index in avoid:
            usable[0][index] = 0
            hard[0][index] = 0
        soft = self._search(sorted(tree), targets, usable, hard, self._penalties(net))
        unrouted = sorted({net.name} | {name for _, name in queue if not self.nets[name].routed})
        if covered:
            nodes = sorted(tree) if covered[0] == 0 else targets
            where = ", ".join(f"{METALS[layer].name} ({ix}, {iy})" for layer, ix, iy in map(self.unindex, nodes[:4]))
            raise RoutingError(f"net {net.name} has no path to terminal {terminal + 1}: obstacles or keepouts "
                               f"cover terminal {covered[0] + 1} at {where}", net.name, (), unrouted)
        if soft is None:
            cause = "its own metal comes within spacing where no bridge fits, and obstacles and keepouts cut it off" \
                if avoid else "obstacles and keepouts cut it off"
            raise RoutingError(f"net {net.name} has no path to terminal {terminal + 1} even through other nets: "
                               f"{cause}", net.name, (), unrouted)
        pieces, _, _ = self._pieces(net, soft)
        blocking = set()
        for layer, box, _ in pieces:
            blocking |= {owner for owner in self._foreign(net, layer, box) if isinstance(owner, str)}
        blocking = sorted(blocking)
        if not blocking:
            raise RoutingError(f"net {net.name} finds no path to terminal {terminal + 1}: its own metal comes within "
                               "spacing of every path and no bridge fits", net.name, (), unrouted)
        if self.rounds_used >= self.rounds:
            raise RoutingError(f"net {net.name} has no path to terminal {terminal + 1}: in its way "
                               f"{', '.join(blocking)}; all {self.rounds} rip-up rounds are used; "
                               f"unrouted {', '.join(unrouted)}", net.name, blocking, unrouted)
        self.rounds_used += 1
        for name in blocking:
            other = self.nets[name]
            other.clear()
            other.ripups += 1
            heappush(queue, (other.criticality, name))

    # RESULTS

    def _cuts(self, net):
        kept = [[] for _ in VIAS]
        for via, ix, iy in net.vias:
            x, y = self._centre(ix, iy)
            size, space = VIAS[via].size, VIAS[via].space
            half = size // 2
            for dx, dy in self._profile_at(net, ix, iy).cuts[via]:
                box = (x + dx - half, y + dy - half, x + dx + half, y + dy + half)
                # Arrays of a wide net at neighbouring nodes overlap, so a cut
                # too close to one already placed is left out. Its pads merge
                # with the other's, which keeps the connection.
                if kept[via]:
                    gap_x, gap_y = apart([box], kept[via])
                    if (np.maximum(gap_x, gap_y) < space).any():
                        continue
                kept[via].append(box)
        return kept

    def _results(self):
        per_layer = metal_capacitance(self.tech)
        results = {}
        for name in sorted(self.nets):
            net = self.nets[name]
            capacitance = 0.0
            for layer, metal in enumerate(METALS):
                region = kdb.Region()
                for box in net.boxes[layer]:
                    region.insert(kdb.Box(*box))
                region.merge()
                area_per_um2, fringe_per_um = per_layer[metal.name]
                capacitance += (region.area() * 1e-6 * area_per_um2 + region.perimeter() * 1e-3 * fringe_per_um) * 1e-18
            length = {metal.name: 0.0 for metal in METALS}
            for layer, nanometres in net.runs:
                length[METALS[layer].name] += nanometres / 1000
            vias = [((METALS[via].name, METALS[via + 1].name), box)
                    for via, boxes in enumerate(self._cuts(net)) for box in boxes]
            results[name] = NetRoute(name, net.criticality,
                                     {metal.name: sorted(net.boxes[layer]) for layer, metal in enumerate(METALS)},
                                     vias, {key: round(value, 3) for key, value in length.items()}, len(net.vias),
                                     net.ripups, capacitance)
        return results

    def draw(self, canvas):
        for name in sorted(self.route()):
            result = self.results[name]
            for metal in METALS:
                for box in result.shapes[metal.name]:
                    canvas.box(metal.gds, *box)
            for (lower, _), box in result.vias:
                canvas.box(VIAS[LAYER_INDEX[lower]].gds, *box)

    def report(self):
        self.route()
        rows = ["| Net | met1 um | met2 um | met3 um | met4 um | Vias | C fF | Rip-ups |",
                "|---|---|---|---|---|---|---|---|"]
        for name in self.order_of_results():
            result = self.results[name]
            lengths = " | ".join(f"{result.length_um[metal.name]:.2f}" for metal in METALS)
            rows.append(f"| {name} | {lengths} | {result.via_count} | {result.capacitance * 1e15:.2f} | "
                        f"{result.ripups} |")
        return "\n".join(rows) + "\n"

    def order_of_results(self):
        """Net names by criticality, then name."""
        self.route()
        return sorted(self.results, key=lambda name: (self.nets[name].criticality, name))
