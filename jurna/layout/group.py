import math
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from .. import kit
from . import layers as ly
from .ring import draw_ring
from .rows import (BUS_H, DUMMY, TRACK_PITCH, MODEL_LAYERS, VIA_END, Gap, Gate, RowGeometry, Strip, draw_row, junctions,
                   mirror, plan_row, row_extent, row_length)

FINGER_W_UM = 2.0
ROW_GAP = 1010            # between the outer shapes of two rows, with a tap strip between
TAP_H = 410
TAP_CLEAR = 300           # inner tap strip to the ring's tap
TAP_CONTACT_PITCH = 1000
SIDE_W = 300
SIDE_PITCH = TRACK_PITCH  # side wires and trunks stand on the router's tracks
SIDE_OFFSET = 500         # longest row's end to the first side wire centre, at least
RING_MARGIN = 300
WELL_GAP = 1500           # between blocks
NWELL_SPACE = 1270        # n-wells on different nets (nwell.2a)
FOLD_RATIO = 4            # a block longer than this times its height is folded
MOST_ROWS = 40


class GroupError(ValueError):
    pass


@dataclass
class DeviceSpec:
    name: str
    model: str
    l_um: float
    fingers: int
    drain: str
    gate: str
    source: str
    body: str

    @property
    def pmos(self):
        return self.model.startswith("pfet")


@dataclass
class GroupSpec:
    name: str
    devices: list
    matches: list = field(default_factory=list)     # lists of device names
    ports: list = None
    kit: str = "sky130"
    packed: bool = False

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise GroupError(f"{self.name}: no device {name}")


@dataclass
class Row:
    parts: list
    geometry: RowGeometry
    model: str
    tracks: list
    top: str
    flip: bool

    @property
    def length(self):
        return row_length(self.parts, self.geometry)

    def extent(self):
        """(low, high) about the diffusion's centre line."""
        low, high = row_extent(self.geometry, self.tracks)
        half = self.geometry.w // 2
        low, high = low - half, high - half
        return (-high, -low) if self.flip else (low, high)


@dataclass
class Block:
    body: str
    pmos: bool
    rows: list
    centres: list             # diffusion centre line of each row, nm

    @property
    def length(self):
        return max(row.length for row in self.rows)

    @property
    def span(self):
        lows = [centre + row.extent()[0] for row, centre in zip(self.rows, self.centres)]
        highs = [centre + row.extent()[1] for row, centre in zip(self.rows, self.centres)]
        return min(lows), max(highs)

    @property
    def height(self):
        low, high = self.span
        return high - low


# CHECKS

def check_group(spec):
    if not spec.devices:
        raise GroupError(f"{spec.name}: a group needs at least one device")
    names = [device.name for device in spec.devices]
    if len(set(names)) != len(names):
        raise GroupError(f"{spec.name}: a device is named twice")
    for device in spec.devices:
        if device.model not in MODEL_LAYERS:
            raise GroupError(f"{spec.name}: {device.name} is a {device.model}, which the row generator "
                             f"does not draw ({', '.join(MODEL_LAYERS)})")
        kit.check_length(device.model, device.l_um, FINGER_W_UM, spec.kit)
        l_nm = device.l_um * 1000
        if abs(l_nm - ly.GRID * round(l_nm / ly.GRID)) > 1e-6:
            raise GroupError(f"{spec.name}: L = {device.l_um} um of {device.name} is off the {ly.GRID} nm grid")
        if isinstance(device.fingers, bool) or not isinstance(device.fingers, int) or device.fingers < 1:
            raise GroupError(f"{spec.name}: {device.name} has {device.fingers!r} fingers")
        if not device.pmos and device.body != nmos_body(spec):
            raise GroupError(f"{spec.name}: NMOS bodies differ ({device.name} on {device.body})")
    matched = set()
    for match in spec.matches:
        members = [spec.device(name) for name in match]
        if matched & set(match):
            raise GroupError(f"{spec.name}: a device lies in two matches")
        matched |= set(match)
        kinds = {(device.model, device.l_um, device.body) for device in members}
        if len(kinds) != 1:
            raise GroupError(f"{spec.name}: the match {'/'.join(match)} mixes models, lengths or bodies")
        odd = [device for device in members if device.fingers % 2]
        if len(odd) > 1:
            raise GroupError(f"{spec.name}: {' and '.join(f'{d.name} ({d.fingers})' for d in odd)} have odd "
                             "finger counts, so they cannot share a centroid")


def nmos_body(spec):
    bodies = sorted({device.body for device in spec.devices if not device.pmos})
    return bodies[0] if bodies else None


# PATTERNS

def interleave(counts, start=0):
    """Fingers of several devices in runs of two, each device spread
    evenly along the row."""
    order = list(counts)
    order = order[start % len(order):] + order[:start % len(order)] if order else order
    placed = {name: 0 for name in order}
    sequence = []
    while any(placed[name] < counts[name] for name in order):
        name = min((name for name in order if placed[name] < counts[name]),
                   key=lambda name: ((placed[name] + 0.5) / counts[name], order.index(name)))
        run = min(2, counts[name] - placed[name])
        sequence += [name] * run
        placed[name] += run
    return sequence


def section_patterns(counts, rows):
    """Slot lists of the rows of one section from top to bottom, or None
    when the counts cannot be drawn symmetric in that many rows.

    Row k and row rows-1-k are each other's image by a half turn about the
    section's centre, and an odd middle row is a palindrome, so every
    device's gate centroid lies at the centre.
    """
    pairs = rows // 2
    if rows % 2:
        centre = {}
        per_pair = {}
        for name, count in counts.items():
            # Even counts in the turned rows keep their runs of two whole
            each = 2 * round(count / rows / 2) if count >= 2 * rows else round(count / rows)
            while count - 2 * pairs * each < 0:
                each -= 1
            per_pair[name] = each
            centre[name] = count - 2 * pairs * each
        odd = [name for name, count in centre.items() if count % 2]
        if len(odd) > 1:
            return None
        half = interleave({name: count // 2 for name, count in centre.items() if count // 2})
        if not half and not odd:
            return None
        tops = [interleave({n: c for n, c in per_pair.items() if c}, k) for k in range(pairs)]
        if any(not top for top in tops):
            return None
        return ("halves", tops, (half, odd[0] if odd else None))
    if any(count % 2 for count in counts.values()):
        return None
    tops = []
    runs = all(count // 2 >= 2 * pairs for count in counts.values())
    for k in range(pairs):
        share = {name: run_share(count // 2, pairs, k) if runs else
                 count // 2 // pairs + (1 if k < (count // 2) % pairs else 0) for name, count in counts.items()}
        tops.append(interleave({n: c for n, c in share.items() if c}, k))
    if any(not top for top in tops):
        return None
    return ("halves", tops, None)


def run_share(count, rows, index):
    """Fingers of row index when count fingers are dealt to rows in runs of
    two, the odd one to the first row."""
    runs = count // 2
    return 2 * (runs // rows + (1 if index < runs % rows else 0)) + (count % 2 if index == 0 else 0)


# PLANNING

def plan_group(spec):
    """The blocks of a group, each folded until it is no longer than
    FOLD_RATIO times its height."""
    check_group(spec)
    blocks = []
    for body, pmos, sections in block_sections(spec):
        blocks.append(fold(spec, body, pmos, sections))
    return blocks


class Packed(list):
    """Unmatched devices of one model and L drawn one after another in
    rows, with no symmetry asked of them."""


def block_sections(spec):
    """One block for the NMOS and one for each PMOS body net. A match is
    one section, the first taking the block's middle. In a packed group the
    other devices of one model and L share rows, at most two gate nets to a
    row, below the matches. Otherwise each is a section of its own."""
    found = []
    order = []
    for device in spec.devices:
        key = (device.body if device.pmos else nmos_body(spec), device.pmos)
        if key not in order:
            order.append(key)
    for body, pmos in order:
        members = [d for d in spec.devices if d.pmos == pmos and (d.body == body or not pmos)]
        sections = []
        packed = {}
        taken = set()
        for device in members:
            if device.name in taken:
                continue
            match = next((m for m in spec.matches if device.name in m), None)
            if match is None and spec.packed:
                packed.setdefault((device.model, device.l_um), []).append(device)
                continue
            match = match or [device.name]
            sections.append([spec.device(name) for name in match])
            taken |= set(match)
        for devices in packed.values():
            chunk = Packed()
            for device in devices:
                if len({d.gate for d in chunk} | {device.gate}) > 2:
                    sections.append(chunk)
                    chunk = Packed()
                chunk.append(device)
            sections.append(chunk)
        found.append((body, pmos, sections))
    return found


def fold(spec, body, pmos, sections):
    """The block in the fewest rows that fits, or in the most rows that its
    fingers allow when none fits."""
    most = min(MOST_ROWS, max(sum(device.fingers for device in section) for section in sections))
    last = None
    for count in range(1, most + 1):
        block = arrange(spec, body, pmos, sections, count)
        if block is None:
            continue
        if fits(block.length, block.height):
            return block
        last = block
    if last is None:
        names = ", ".join(device.name for section in sections for device in section)
        raise GroupError(f"{spec.name}: {names} cannot be drawn symmetric in up to {most} rows")
    return last


def fits(length, height):
    return length <= FOLD_RATIO * height


def arrange(spec, body, pmos, sections, count):
    """The block with count rows in its middle section and the next even
    count in each outer one, and at most count rows for each packed
    section below them, or None when a section cannot be drawn symmetric
    so."""
    stacks = []
    for index, section in enumerate(section for section in sections if not isinstance(section, Packed)):
        rows = count if index == 0 else count + count % 2
        counts = [device.fingers for device in section]
        if len(set(counts)) > 1 and math.gcd(*counts) > 1:
            # A ratio takes one row for each unit of the ratio (3:12 as three rows of 1:4)
            rows = math.gcd(*counts)
        patterns = section_patterns({device.name: device.fingers for device in section}, rows)
        if patterns is None:
            return None
        stacks.append(section_rows(spec, section, body, patterns))
    # Middle section in the middle, outer sections split above and below
    ordered = list(stacks[0]) if stacks else []
    for stack in stacks[1:]:
        half = len(stack) // 2
        ordered = stack[:half] + ordered + stack[half:]
    centres = place(ordered)
    # Packed rows are folded to the width of the matched rows where there are any
    widest = max((row.length for row in ordered), default=None)
    for section in sections:
        if isinstance(section, Packed):
            rows = count
            if widest is not None:
                single = packed_rows(section, body, 1)[0].length
                rows = max(rows, math.ceil(single / widest))
            for row in packed_rows(section, body, rows):
                low = min((centre + item.extent()[0] for item, centre in zip(ordered, centres)),
                          default=ROW_GAP // 2)
                centres.append(low - ROW_GAP - row.extent()[1])
                ordered.append(row)
    return Block(body, pmos, ordered, centres)


def packed_rows(section, body, count):
    """The devices' fingers one device after another, dealt into at most
    count rows of nearly equal length."""
    slots = [device.name for device in section for _ in range(device.fingers)]
    rows = min(count, len(slots))
    first = section[0]
    geometry = RowGeometry.of(first.model, first.l_um, FINGER_W_UM)
    terminals = {device.name: (device.drain, device.source) for device in section}
    top = first.gate
    found = []
    start = 0
    for index in range(rows):
        end = start + len(slots) // rows + (1 if index < len(slots) % rows else 0)
        parts = plan_row([DUMMY] + slots[start:end] + [DUMMY], terminals, body)
        found.append(Row(parts, geometry, first.model, track_nets(parts), top, False))
        start = end
    return found


def section_rows(spec, section, body, patterns):
    _, tops, middle = patterns
    first = section[0]
    geometry = RowGeometry.of(first.model, first.l_um, FINGER_W_UM)
    terminals = {device.name: (device.drain, device.source) for device in section}
    gates = []
    for device in section:
        if device.gate not in gates:
            gates.append(device.gate)
    if len(gates) > 2:
        raise GroupError(f"{spec.name}: a row takes two gate nets, and {', '.join(gates)} share one")
    top = gates[0]

    def row(parts, flip):
        return Row(parts, geometry, first.model, track_nets(parts), top, flip)

    upper = [row(plan_row([DUMMY] + slots + [DUMMY], terminals, body), False) for slots in tops]
    lower = [Row(mirror(item.parts), geometry, first.model, item.tracks, top, True) for item in reversed(upper)]
    if middle is None:
        return upper + lower
    half, centre = middle
    if len(section) == 1:
        # A lone device needs no mirror image, only the fewest breaks
        slots = [DUMMY] + half + ([centre] if centre else []) + list(reversed(half)) + [DUMMY]
        return upper + [row(plan_row(slots, terminals, body), False)] + lower
    return upper + [row(middle_parts(half, centre, terminals, body), False)] + lower


def middle_parts(half, centre, terminals, rail):
    """A palindrome row whose breaks lie symmetric, so that every gate keeps
    its mirror position: the row as planned when its breaks fall so, or else
    the left half as planned, its mirror image on the right, and a lone
    middle finger with a break on both sides or on neither."""
    whole = plan_row([DUMMY] + half + ([centre] if centre else []) + list(reversed(half)) + [DUMMY], terminals, rail)
    kinds = [type(part) for part in whole]
    if kinds == kinds[::-1]:
        return whole
    left = plan_row([DUMMY] + half, terminals, rail)
    end = left[-1]
    body = left[:-1]
    if centre is None:
        return body + [Strip(end.net, 2, end.devices * 2)] + mirror(body)
    drain, source = terminals[centre]
    if drain == source == end.net:
        middle = [Strip(end.net, 2, end.devices + (centre,)), Gate(centre), Strip(end.net, 2, (centre,) + end.devices)]
    else:
        near, far = (drain, source) if drain == end.net else (source, drain)
        middle = [Strip(end.net, 1, end.devices), Gap(), Strip(near, 1, (centre,)), Gate(centre),
                  Strip(far, 1, (centre,)), Gap(), Strip(end.net, 1, end.devices)]
    return body + middle + mirror(body)


def track_nets(parts):
    return sorted({part.net for part in parts if isinstance(part, Strip)})


def place(rows):
    """Diffusion centre lines of rows listed from top to bottom, symmetric
    about zero."""
    count = len(rows)
    centres = [0] * count
    if count % 2:
        middle = count // 2
        bottom, top = rows[middle].extent()
        pairs = [(middle - k, middle + k) for k in range(1, middle + 1)]
    else:
        # The first pair then keeps ROW_GAP between its two rows
        bottom, top = ROW_GAP // 2, -ROW_GAP // 2
        pairs = [(count // 2 - 1 - k, count // 2 + k) for k in range(count // 2)]
    for upper, lower in pairs:
        low_upper, high_upper = rows[upper].extent()
        low_lower, high_lower = rows[lower].extent()
        centre = max(top + ROW_GAP - low_upper, high_lower - bottom + ROW_GAP)
        centres[upper], centres[lower] = centre, -centre
        top, bottom = centre + high_upper, -centre + low_lower
    return centres


# DRAWING

def build_group(spec, blocks=None, well_gap=WELL_GAP):
    """The group's cell, its blocks stacked from top to bottom, well_gap
    apart. Every net of a lower block leaves its block on met2 above its
    rows and runs on a met1 trunk right of the blocks up to the top block's
    side-wire ends, where it can be reached on met2 from above."""
    if well_gap < NWELL_SPACE:
        raise GroupError(f"{spec.name}: blocks {well_gap} nm apart would put n-wells on different nets closer "
                         f"than the kit's {NWELL_SPACE} nm")
    blocks = plan_group(spec) if blocks is None else blocks
    layout = ly.new_layout()
    top = ly.Canvas(layout, spec.name)
    block_nets = [block_net_names(spec, block) for block in blocks]
    trunked = sorted(set().union(*block_nets[1:]))
    y = 0
    labelled = set()
    placed = []
    landing = None
    for index, block in enumerate(blocks):
        canvas = ly.Canvas(layout, f"{spec.name}_block{index}")
        own = [net for net in trunked if net in block_nets[index]]
        bounds, nets, stubs, end = draw_block(canvas, spec, block, own)
        labelled |= nets
        # Whole tracks keep the side wires on the router's grid
        dx, dy = -SIDE_PITCH * round((bounds[0] + bounds[2]) / 2 / SIDE_PITCH), y - bounds[3]
        top.cell.insert(kdb.CellInstArray(canvas.cell.cell_index(), kdb.Trans(dx, dy)))
        placed.append((bounds[2] + dx, {net: (x + dx, y_stub + dy) for net, (x, y_stub) in stubs.items()}))
        if landing is None:
            landing = end + dy
        y -= bounds[3] - bounds[1] + well_gap

    # TRUNKS
    first = on_track(max(edge for edge, _ in placed) + SIDE_OFFSET)
    for index, net in enumerate(trunked):
        x_trunk = first + index * SIDE_PITCH
        ends = [stubs[net] for _, stubs in placed if net in stubs]
        for x, y_stub in ends:
            top.box(ly.MET2, x - VIA_END, y_stub - BUS_H // 2, x_trunk + VIA_END, y_stub + BUS_H // 2)
            top.box(ly.VIA1, x_trunk - 75, y_stub - 75, x_trunk + 75, y_stub + 75)
        low = min(y_stub for _, y_stub in ends)
        top.box(ly.MET1, x_trunk - SIDE_W // 2, low - VIA_END, x_trunk + SIDE_W // 2, landing + VIA_END)
        top.pin(ly.MET1, net, x_trunk - SIDE_W // 2, landing + VIA_END - 2 * SIDE_W, x_trunk + SIDE_W // 2,
                landing + VIA_END)
    top.cell.flatten(True)
    missing = sorted(set(ports(spec)) - labelled)
    if missing:
        raise GroupError(f"{spec.name}: no wire carries {', '.join(missing)}")
    return layout, top.cell


def on_track(value):
    """The first track at or above value."""
    return -(-value // SIDE_PITCH) * SIDE_PITCH


def block_net_names(spec, block):
    names = {block.body}
    for row in block.rows:
        for part in row.parts:
            if isinstance(part, Strip):
                names.add(part.net)
            elif isinstance(part, Gate) and part.device != DUMMY:
                names.add(spec.device(part.device).gate)
    return names


def draw_block(canvas, spec, block, trunked=()):
    members = {device.name: device for device in spec.devices}
    gate_nets = {name: device.gate for name, device in members.items()}
    gate_nets[DUMMY] = block.body
    buses = {}
    extents = []
    for row, centre in zip(block.rows, block.centres):
        half = row.geometry.w // 2
        offset = centre + half if row.flip else centre - half
        found, extent = draw_row(canvas, row.parts, row.geometry, row.model, gate_nets, row.top, row.tracks,
                                 -row.length // 2, offset, row.flip)
        extents.append(extent)
        for key, xs in found.items():
            buses.setdefault(key, []).extend(xs)

    low, high = block.span
    edge = block.length // 2
    nets = sorted({net for net, _ in buses} - {block.body})
    first = on_track(edge + SIDE_OFFSET)
    sides = {}
    for index, net in enumerate(nets):
        x = first + index // 2 * SIDE_PITCH
        sides[net] = [-x] if index % 2 == 0 else [x]
    outer = first + (len(nets) + 1) // 2 * SIDE_PITCH
    sides[block.body] = [-outer, outer]
    channel = {net: high + (index + 1) * TRACK_PITCH for index, net in enumerate(trunked)}

    # Every side wire ends one track past the block's outermost met2, so
    # that a via1 there can be reached on met2 from above
    landing = max([y for _, y in buses] + list(channel.values())) + TRACK_PITCH
    end = landing + VIA_END
    ring_inner = (-outer - SIDE_W // 2 - RING_MARGIN, low - RING_MARGIN, outer + SIDE_W // 2 + RING_MARGIN,
                  end + RING_MARGIN)

    # SIDE WIRES
    stubs = {}
    for net, xs in sides.items():
        for x in xs:
            if net == block.body:
                canvas.box(ly.MET1, x - SIDE_W // 2, ring_inner[1], x + SIDE_W // 2, ring_inner[3])
                canvas.pin(ly.MET1, net, x - SIDE_W // 2, ring_inner[3] - 2 * SIDE_W, x + SIDE_W // 2,
                           ring_inner[3])
            else:
                canvas.box(ly.MET1, x - SIDE_W // 2, low, x + SIDE_W // 2, end)
                canvas.pin(ly.MET1, net, x - SIDE_W // 2, end - 2 * SIDE_W, x + SIDE_W // 2, end)
        x = xs[-1]
        if net in channel:
            canvas.box(ly.VIA1, x - 75, channel[net] - 75, x + 75, channel[net] + 75)
            stubs[net] = (x, channel[net])

    # MET2 BUSES
    for (net, y), xs in sorted(buses.items(), key=lambda item: (item[0][1], item[0][0])):
        ends = sorted(set(xs) | set(sides[net]))
        for x in sides[net]:
            canvas.box(ly.VIA1, x - 75, y - 75, x + 75, y + 75)
        canvas.box(ly.MET2, ends[0] - VIA_END, y - BUS_H // 2, ends[-1] + VIA_END, y + BUS_H // 2)

    # BODY TAPS BETWEEN ROWS
    # A tap strip in every gap between rows keeps each diffusion within the
    # latch-up distance of a tap. Its tap stays clear of the ring and its li
    # joins the ring's, so the ring stays one closed ring.
    implant = ly.NSDM if block.pmos else ly.PSDM
    extents.sort()
    for below, above in zip(extents, extents[1:]):
        middle = ly.snap((below[1] + above[0]) // 2)
        x1, x2 = ring_inner[0] + TAP_CLEAR, ring_inner[2] - TAP_CLEAR
        y1, y2 = middle - TAP_H // 2, middle + TAP_H // 2
        canvas.box(ly.TAP, x1, y1, x2, y2)
        canvas.box(implant, ring_inner[0], y1 - 125, ring_inner[2], y2 + 125)
        canvas.box(ly.LI, ring_inner[0], y1 + 120 - 80, ring_inner[2], y2 - 120 + 80)
        count = (x2 - x1 - 240 + TAP_CONTACT_PITCH - 170) // TAP_CONTACT_PITCH
        start = x1 + ly.snap((x2 - x1 - (count - 1) * TAP_CONTACT_PITCH - 170) // 2)
        for k in range(count):
            canvas.box(ly.LICON, start + k * TAP_CONTACT_PITCH, middle - 85,
                       start + k * TAP_CONTACT_PITCH + 170, middle + 85)

    # RING AND WELL
    outer_box = draw_ring(canvas, ring_inner, "n" if block.pmos else "p", block.body)
    bounds = outer_box
    if block.pmos:
        bounds = (outer_box[0] - 180, outer_box[1] - 180, outer_box[2] + 180, outer_box[3] + 180)
        canvas.box(ly.NWELL, *bounds)
    return bounds, set(sides), stubs, landing


def ports(spec):
    if spec.ports is not None:
        return list(spec.ports)
    found = []
    for device in spec.devices:
        for net in (device.drain, device.gate, device.source, device.body):
            if net not in found:
                found.append(net)
    return found


# SCHEMATIC AND JUNCTIONS

def device_junctions(spec):
    """AD, AS (um2) and PD, PS (um) of one finger of each device, from the
    rows as drawn."""
    blocks = plan_group(spec)
    totals = {}
    for block in blocks:
        for row in block.rows:
            terminals = {device.name: (device.drain, device.source) for device in spec.devices}
            for name, entry in junctions(row.parts, row.geometry, terminals).items():
                into = totals.setdefault(name, {key: 0.0 for key in entry})
                for key, value in entry.items():
                    into[key] += value
    found = {}
    for device in spec.devices:
        if device.name not in totals:
            raise GroupError(f"{spec.name}: {device.name} has no finger in the rows")
        found[device.name] = {key: value / device.fingers for key, value in totals[device.name].items()}
    return found


def junction_text(values):
    return " ".join(f"{key.upper()}={values[key]:.6g}" for key in ("ad", "as", "pd", "ps"))


def device_line(device, values):
    return (f"X{device.name} {device.drain} {device.gate} {device.source} {device.body} "
            f"sky130_fd_pr__{device.model} W={FINGER_W_UM:g} L={device.l_um:g} mult={device.fingers} "
            f"m={device.fingers} {junction_text(values)}")


def schematic(spec, generator="jurna.layout.group"):
    values = device_junctions(spec)
    lines = [f"* {spec.name}: written by {generator} from the cell's parameters",
             f".subckt {spec.name} {' '.join(ports(spec))}"]
    lines += [device_line(device, values[device.name]) for device in spec.devices]
    lines += [".ends", ""]
    return "\n".join(lines)


# WRITING

@dataclass
class BuiltCell:
    layout: kdb.Layout
    cell: kdb.Cell
    name: str
    text: str                # schematic


def built_cell(layout, cell, name, text):
    """A drawn cell with only its top cell left, ready to write."""
    prune(layout, cell)
    return BuiltCell(layout, cell, name, text)


def group_cell(spec, generator="jurna.layout.group"):
    layout, cell = build_group(spec)
    return built_cell(layout, cell, spec.name, schematic(spec, generator))


def write_group(spec, gds_dir, spice_dir, generator="jurna.layout.group"):
    return write_cells([group_cell(spec, generator)], gds_dir, spice_dir)[0]


def write_gds(layout, path):
    # The format is named because the temporary file's suffix is .tmp
    options = kdb.SaveLayoutOptions()
    options.format = "GDS2"
    layout.write(str(path), options)


def write_cells(cells, gds_dir, spice_dir, texts=()):
    """Every built cell's GDS and schematic, and each (path, text) of texts.
    Returns the GDS and schematic path of each cell.

    Each file goes to a temporary name in its own folder first, and all are
    renamed only once every one is written, so a failed write leaves the
    files of the last run as they were."""
    written = [(Path(gds_dir) / f"{built.name}.gds", Path(spice_dir) / f"{built.name}.spice") for built in cells]
    files = []
    for built, (gds, spice) in zip(cells, written):
        files.append((gds, lambda path, layout=built.layout: write_gds(layout, path)))
        files.append((spice, lambda path, text=built.text: path.write_text(text)))
    files += [(Path(target), lambda path, text=text: path.write_text(text)) for target, text in texts]

    staged = []
    try:
        for index, (path, write) in enumerate(files):
            path.parent.mkdir(parents=True, exist_ok=True)
            temporary = path.with_name(f".{path.name}.{index}.tmp")
            staged.append((temporary, path))
            write(temporary)
        while staged:
            temporary, path = staged[0]
            temporary.replace(path)
            staged.pop(0)
    finally:
        for temporary, _ in staged:
            temporary.unlink(missing_ok=True)
    return written


def prune(layout, top):
    """Removes the block cells that flattening left behind."""
    for cell in list(layout.each_cell()):
        if cell.cell_index() != top.cell_index():
            layout.delete_cell(cell.cell_index())


def size_of(cell):
    """Width, height (um) and area (um2) of a drawn cell."""
    box = cell.bbox()
    return box.width() / 1000, box.height() / 1000, box.width() * box.height() / 1e6
