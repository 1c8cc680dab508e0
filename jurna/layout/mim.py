import math
from dataclasses import dataclass, field, replace

import klayout.db as kdb

from . import layers as ly
from .group import GroupError, built_cell, write_cells
from .rows import TRACK_PITCH

CELL = "miller"
MODEL = "sky130_fd_pr__cap_mim_m3_1"

# KIT RULES (nm)
CAPM_WIDTH = 1000         # capm.1
CAPM_SPACE = 840          # capm.2a
PLATE_CLEARANCE = 1200    # capm.2b, bottom plate to any other met3
PLATE_ENCLOSURE = 140     # capm.3
CAPM_VIA = 140            # capm.4 enclosure and capm.5 spacing of via3
VIA3 = 200                # via3.1
VIA3_SPACE = 200          # via3.2
MET4_WIDTH = 300          # m4.1
MET4_SPACE = 300          # m4.2, met4 up to 3 um wide
MET4_VIA = 65             # m4.3
MET3_WIDTH = 300          # m3.1

# DRAWING (nm)
UNIT_GAP = 1000           # between two capm of one plate
PLATE_MARGIN = 1000       # met3 past the outermost capm or track
STRIP = 1000              # met4 over a unit; kept under 3 um so that m4.2 holds
STRIP_INSET = CAPM_VIA - MET4_VIA
WIRE = MET4_WIDTH         # met4 between units, and to the pins
ROUTER_TRACK = 2 * TRACK_PITCH
PIN_LENGTH = 1000

# The channels are sized for 1 um tracks (0.4 um space and 1.4 um a track)
# although the tracks are 0.3 um, so that the outline, and the floorplan
# drawn around it, do not move
CHANNEL_SPACE = 400
CHANNEL_TRACK = 1400

KEYS = ("name", "top", "bottom", "w_um", "l_um", "count")


class MimError(GroupError):
    pass


@dataclass
class CapacitorSpec:
    name: str
    plate: str                # met3, the bottom plate
    node: str                 # capm and met4, the top plate
    w: int                    # nm, along x
    l: int                    # nm, along y
    count: int


@dataclass
class ArraySpec:
    name: str
    capacitors: list

    def plates(self):
        found = {}
        for capacitor in self.capacitors:
            found.setdefault(capacitor.plate, []).append(capacitor)
        return found


@dataclass
class Plate:
    net: str
    box: kdb.Box                                    # met3
    rows: list                                      # top to bottom, each [(capacitor, capm box)]
    middle: int = None                              # the row that holds the single units
    upper: CapacitorSpec = None                     # rows joined at their right ends
    lower: CapacitorSpec = None                     # rows joined at their left ends
    left: list = field(default_factory=list)        # single units that leave upwards
    right: list = field(default_factory=list)       # single units that leave downwards

    @property
    def units(self):
        return [unit for row in self.rows for unit in row]

    def moved(self, dx, dy):
        shift = kdb.Vector(dx, dy)
        return replace(self, box=self.box.moved(shift),
                       rows=[[(capacitor, box.moved(shift)) for capacitor, box in row] for row in self.rows])


@dataclass
class Wiring:
    strips: list = field(default_factory=list)      # (capm box, met4 box)
    wires: list = field(default_factory=list)       # met4
    pins: list = field(default_factory=list)        # (layer, net, box)


# SIZING DATA

def capacitor_spec(entry):
    """One capacitor of sizing.json. The sizer names the output side top
    and the summing node bottom. The output goes on the met3 bottom plate,
    which carries the larger capacitance to the substrate, and the summing
    node on capm."""
    if not isinstance(entry, dict):
        raise MimError(f"a capacitor is given as {entry!r}, not as a table of {', '.join(KEYS)}")
    name = entry.get("name", "?")
    missing = [key for key in KEYS if key not in entry]
    if missing:
        raise MimError(f"capacitor {name} is garbled in the sizing data: it has no {', '.join(missing)}")
    for key in ("name", "top", "bottom"):
        if not isinstance(entry[key], str) or len(entry[key].split()) != 1 or entry[key] != entry[key].strip():
            raise MimError(f"capacitor {name}: {key} is {entry[key]!r}, not a name")
    count = entry["count"]
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise MimError(f"capacitor {name} has count {count!r}, not a whole number of one or more")
    if entry["top"] == entry["bottom"]:
        raise MimError(f"capacitor {name} has both plates on {entry['top']}")
    return CapacitorSpec(name, entry["top"], entry["bottom"], side(name, "w_um", entry["w_um"]),
                         side(name, "l_um", entry["l_um"]), count)


def side(name, key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MimError(f"capacitor {name}: {key} is {value!r}, not a number")
    nm = value * 1000
    if abs(nm - ly.GRID * round(nm / ly.GRID)) > 1e-6:
        raise MimError(f"capacitor {name}: {key} = {value} um is off the {ly.GRID} nm grid")
    nm = ly.GRID * round(nm / ly.GRID)
    if nm < CAPM_WIDTH:
        raise MimError(f"capacitor {name}: {key} = {value} um is under the kit's {CAPM_WIDTH / 1000:g} um "
                       "(capm.1)")
    return nm


def array_spec(entries, name=CELL):
    if not isinstance(entries, list) or not entries:
        raise MimError(f"{name}: the sizing data holds no capacitors")
    spec = ArraySpec(name, [capacitor_spec(entry) for entry in entries])
    check_array(spec)
    return spec


def check_array(spec):
    names = [capacitor.name for capacitor in spec.capacitors]
    if len(set(names)) != len(names):
        raise MimError(f"{spec.name}: a capacitor is named twice")
    plates = {capacitor.plate for capacitor in spec.capacitors}
    nodes = {}
    for capacitor in spec.capacitors:
        if capacitor.node in nodes:
            raise MimError(f"{spec.name}: {capacitor.node} is the top plate of {nodes[capacitor.node]} and of "
                           f"{capacitor.name}, and the array does not join the top plates of two capacitors")
        if capacitor.node in plates:
            raise MimError(f"{spec.name}: {capacitor.node} is the top plate of {capacitor.name} and a bottom "
                           "plate, and the array does not join met4 to met3")
        nodes[capacitor.node] = capacitor.name
    for net, members in spec.plates().items():
        arrays = [capacitor.name for capacitor in members if capacitor.count > 1]
        if len(arrays) > 2:
            raise MimError(f"{spec.name}: {', '.join(arrays)} all have more than one unit on the {net} plate, "
                           "which takes two such capacitors at most")


# PLANNING

def channel(tracks):
    return max(UNIT_GAP, CHANNEL_SPACE + tracks * CHANNEL_TRACK)


def plan_plate(net, members):
    """The plate in the column count that brings it nearest to a square."""
    arrays = [capacitor for capacitor in members if capacitor.count > 1]
    singles = [capacitor for capacitor in members if capacitor.count == 1]
    best = None
    for columns in range(1, max((capacitor.count for capacitor in arrays), default=1) + 1):
        plate = place_plate(net, arrays, singles, columns)
        width, height = plate.box.width(), plate.box.height()
        score = (max(width, height) / min(width, height), width * height)
        if best is None or score < best[0]:
            best = (score, plate)
    return best[1]


def place_plate(net, arrays, singles, columns):
    """The first capacitor of several units fills rows from the top and
    the second rows from the bottom. Their remainders end a middle row,
    the first's on the right and the second's on the left, with the single
    units between them, so the plate is its own image by a half turn.
    Half the single units leave through the channel above the middle row
    and the rest through the channel below it."""
    upper = arrays[0] if arrays else None
    lower = arrays[1] if len(arrays) > 1 else None
    rows = [[upper] * columns for _ in range(upper.count // columns)] if upper else []
    middle = ([lower] * (lower.count % columns) if lower else []) + singles + \
        ([upper] * (upper.count % columns) if upper else [])
    middle_index = len(rows) if middle else None
    if middle:
        rows.append(middle)
    rows += [[lower] * columns for _ in range(lower.count // columns)] if lower else []
    left = singles[:(len(singles) + 1) // 2]
    right = singles[len(left):]
    width = max(sum(capacitor.w for capacitor in row) + (len(row) - 1) * UNIT_GAP for row in rows)

    # ROWS, TOP TO BOTTOM FROM Y = 0
    spans = []
    y = -channel(len(left)) if middle_index == 0 and left else 0
    for index, row in enumerate(rows):
        if index:
            y -= channel(len(left)) if index == middle_index else \
                channel(len(right)) if index - 1 == middle_index else UNIT_GAP
        height = max(capacitor.l for capacitor in row)
        spans.append((y, y - height))
        y -= height
    bottom = y - channel(len(right)) if middle_index == len(rows) - 1 and right else y

    units = []
    for row, (top, low) in zip(rows, spans):
        align = "right" if row[0] is upper else "left" if row[0] is lower else "centre"
        placed = []
        for capacitor, x in zip(row, row_positions([capacitor.w for capacitor in row], width, align)):
            y_low = low + ly.GRID * ((top - low - capacitor.l) // 2 // ly.GRID)
            placed.append((capacitor, kdb.Box(x, y_low, x + capacitor.w, y_low + capacitor.l)))
        units.append(placed)

    box = kdb.Box(-PLATE_MARGIN, bottom - PLATE_MARGIN, width + PLATE_MARGIN, PLATE_MARGIN)
    return Plate(net, box, units, middle_index, upper, lower, left, right)


def row_positions(widths, width, align):
    """Left edges of the units of a row spread over width. A lone unit is
    pushed to the side on which its capacitor's rows are joined."""
    if len(widths) == 1:
        return [{"right": width - widths[0], "left": 0}.get(align, ly.GRID * ((width - widths[0]) // 2 // ly.GRID))]
    step = ly.GRID * ((width - sum(widths)) // (len(widths) - 1) // ly.GRID)
    found = []
    x = 0
    for index, unit in enumerate(widths):
        found.append(width - unit if index == len(widths) - 1 else x)
        x += unit + step
    return found


# WIRING

def halfway(low, high):
    return low + ly.GRID * ((high - low) // 2 // ly.GRID)


def strip(unit, upright):
    """The met4 over a unit: a strip along y through the middle of a single
    unit, along x through the middle of a unit of a row capacitor. It keeps
    STRIP_INSET inside the capm, just enough to enclose the outermost via3."""
    inner = unit.enlarged(-STRIP_INSET, -STRIP_INSET)
    if upright:
        width = min(STRIP, inner.width())
        x = inner.left + ly.GRID * ((inner.width() - width) // 2 // ly.GRID)
        return kdb.Box(x, inner.bottom, x + width, inner.top)
    width = min(STRIP, inner.height())
    y = inner.bottom + ly.GRID * ((inner.height() - width) // 2 // ly.GRID)
    return kdb.Box(inner.left, y, inner.right, y + width)


def router_tracks(low, high):
    first = -(-low // ROUTER_TRACK)
    return [ROUTER_TRACK * k for k in range(first, high // ROUTER_TRACK + 1)]


def free_track(taken, edge, low, high, prefer, what):
    """The router track on an edge of the outline nearest to prefer within
    low and high (nm) that no other pin of that edge stands on."""
    found = sorted((track for track in router_tracks(low, high) if (edge, track) not in taken),
                   key=lambda track: (abs(track - prefer), track))
    if not found:
        raise MimError(f"no router track between {low} and {high} nm on the {edge} edge is free for {what}")
    taken.add((edge, found[0]))
    return found[0]


def ring_tracks(taken, edge, candidates, count, side):
    """The first count free tracks of candidates, innermost first."""
    found = [track for track in candidates if (edge, track) not in taken][:count]
    if len(found) < count:
        raise MimError(f"the clearance on the {side} of the plate holds {len(found)} router tracks for {count} "
                       f"single units that leave on the {edge} edge")
    taken.update((edge, track) for track in found)
    return found


def wire_singles(plate, outline, clearance, taken, wiring):
    """Half the single units leave through the channel above the middle
    row and the rest through the channel below it. A track ends at the
    side of the outline where the plate is the outermost one, and turns
    beside the plate to the top or bottom edge where another plate stands
    in the way. The lowest track of the upper channel turns outermost, as
    does the highest of the lower one, so no track crosses another."""
    if plate.middle is None:
        return
    half = WIRE // 2
    row = plate.rows[plate.middle]
    units = {capacitor.name: box for capacitor, box in row}
    top = max(box.top for _, box in row)
    low = min(box.bottom for _, box in row)
    clear = MET4_SPACE + half - STRIP_INSET
    slot = CHANNEL_SPACE + (CHANNEL_TRACK - CHANNEL_SPACE) // 2
    inner = PLATE_MARGIN - MET4_SPACE - half
    sides = (("left", "top", plate.left, (top + clear, top + channel(len(plate.left)) - clear), top + slot,
              CHANNEL_TRACK, plate.box.left - clearance == outline.left),
             ("right", "bottom", plate.right[::-1], (low - channel(len(plate.right)) + clear, low - clear),
              low - slot, -CHANNEL_TRACK, plate.box.right + clearance == outline.right))
    for side, edge, singles, window, first, pitch, outermost in sides:
        if not singles:
            continue

        # Each track on a router track of the channel, in order away from the middle row
        heights = []
        for index, capacitor in enumerate(singles):
            wanted = first + index * pitch
            found = [y for y in router_tracks(*window) if not heights or (y - heights[-1]) * pitch > 0]
            found = [y for y in found if not outermost or (side, y) not in taken]
            if not found:
                raise MimError(f"the channel {'above' if side == 'left' else 'below'} the middle row holds no "
                               f"free router track for {capacitor.node}")
            heights.append(min(found, key=lambda y: (abs(y - wanted), y)))
        if outermost:
            taken.update((side, y) for y in heights)
            ends = [outline.left if side == "left" else outline.right] * len(singles)
        elif side == "left":
            ends = sorted(ring_tracks(taken, edge, reversed(router_tracks(plate.box.left - clearance + half,
                                                                          plate.box.left + inner)),
                                      len(singles), side))
        else:
            ends = sorted(ring_tracks(taken, edge, router_tracks(plate.box.right - inner,
                                                                 plate.box.right + clearance - half),
                                      len(singles), side), reverse=True)
        reach = 0 if outermost else half
        for capacitor, y, x in zip(singles, heights, ends):
            unit = units[capacitor.name]
            centre = halfway(unit.left, unit.right)
            end = strip(unit, True)
            if side == "left":
                wiring.wires += [kdb.Box(centre - half, end.top, centre + half, y + half),
                                 kdb.Box(x - reach, y - half, centre + half, y + half)]
            else:
                wiring.wires += [kdb.Box(centre - half, y - half, centre + half, end.bottom),
                                 kdb.Box(centre - half, y - half, x + reach, y + half)]
            if outermost and side == "left":
                pin = kdb.Box(x, y - half, x + PIN_LENGTH, y + half)
            elif outermost:
                pin = kdb.Box(x - PIN_LENGTH, y - half, x, y + half)
            elif side == "left":
                wiring.wires.append(kdb.Box(x - half, y - half, x + half, outline.top))
                pin = kdb.Box(x - half, outline.top - PIN_LENGTH, x + half, outline.top)
            else:
                wiring.wires.append(kdb.Box(x - half, outline.bottom, x + half, y + half))
                pin = kdb.Box(x - half, outline.bottom, x + half, outline.bottom + PIN_LENGTH)
            wiring.pins.append((ly.MET4, capacitor.node, pin))


def wire_plate(plate, outline, clearance, taken):
    """The met4 of a plate placed in its cell, and its pins at the outline.
    taken holds the (edge, track) of the pins placed so far and takes this
    plate's."""
    wiring = Wiring()
    half = WIRE // 2
    singles = {capacitor.name for capacitor in plate.left + plate.right}
    for capacitor, unit in plate.units:
        wiring.strips.append((unit, strip(unit, capacitor.name in singles)))

    # BRIDGES IN A ROW
    for row in plate.rows:
        for (first, a), (second, b) in zip(row, row[1:]):
            if first is second:
                y = halfway(a.bottom, a.top)
                wiring.wires.append(kdb.Box(strip(a, False).right, y - half, strip(b, False).left, y + half))

    # LINKS BETWEEN ROWS
    for capacitor, end in ((plate.upper, -1), (plate.lower, 0)):
        if capacitor is None:
            continue
        ends = [row[end][1] for row in plate.rows if row[end][0] is capacitor]
        for above, below in zip(ends, ends[1:]):
            x = halfway(above.left, above.right)
            wiring.wires.append(kdb.Box(x - half, halfway(below.bottom, below.top), x + half,
                                        halfway(above.bottom, above.top)))

    wire_singles(plate, outline, clearance, taken, wiring)

    # THE PLATE'S OWN NET: A MET3 TAB AT THE BOTTOM LEFT CORNER
    x = free_track(taken, "bottom", plate.box.left + MET3_WIDTH // 2, plate.box.right - MET3_WIDTH // 2,
                   plate.box.left, plate.net)
    wiring.pins.append((ly.MET3, plate.net, kdb.Box(plate.box.left, outline.bottom, 2 * x - plate.box.left,
                                                    plate.box.bottom)))

    # ARRAYS: STRAIGHT OUT OF THE OUTERMOST ROW
    for capacitor, edge, rows in ((plate.upper, "top", plate.rows), (plate.lower, "bottom", plate.rows[::-1])):
        if capacitor is None:
            continue
        row = next(row for row in rows if row[0][0] is capacitor or row[-1][0] is capacitor)
        boxes = [box for owner, box in row if owner is capacitor]
        near = boxes[0] if edge == "top" else boxes[-1]
        x = free_track(taken, edge, boxes[0].left + half, boxes[-1].right - half, halfway(near.left, near.right),
                       capacitor.node)
        y = halfway(near.bottom, near.top)
        if edge == "top":
            wiring.wires.append(kdb.Box(x - half, y, x + half, outline.top))
            pin = kdb.Box(x - half, outline.top - PIN_LENGTH, x + half, outline.top)
        else:
            wiring.wires.append(kdb.Box(x - half, outline.bottom, x + half, y))
            pin = kdb.Box(x - half, outline.bottom, x + half, outline.bottom + PIN_LENGTH)
        wiring.pins.append((ly.MET4, capacitor.node, pin))
    return wiring


# DRAWING

def build_array(spec, clearance=PLATE_CLEARANCE):
    """The array's cell. Plates of different nets stand clearance (nm)
    apart, and the cell's boundary lies clearance outside every plate, so
    a block that keeps other met3 out of the boundary keeps capm.2b."""
    if clearance % ly.GRID:
        raise MimError(f"{spec.name}: a clearance of {clearance} nm is off the {ly.GRID} nm grid")
    if clearance < PLATE_CLEARANCE:
        raise MimError(f"{spec.name}: a clearance of {clearance} nm around a bottom plate is inside the kit's "
                       f"{PLATE_CLEARANCE} nm between a MIM bottom plate and other met3 (capm.2b)")
    check_array(spec)
    plates = []
    x = 0
    for net, members in spec.plates().items():
        plate = plan_plate(net, members)
        middle = plate.box.bottom + ly.GRID * (plate.box.height() // 2 // ly.GRID)
        plate = plate.moved(x - plate.box.left, -middle)
        plates.append(plate)
        x = plate.box.right + clearance
    outline = kdb.Box()
    for plate in plates:
        outline += plate.box.enlarged(clearance, clearance)
    plates = [plate.moved(-outline.left, -outline.bottom) for plate in plates]
    outline = outline.moved(-outline.left, -outline.bottom)
    taken = set()
    wirings = [wire_plate(plate, outline, clearance, taken) for plate in plates]

    layout = ly.new_layout()
    canvas = ly.Canvas(layout, spec.name)
    canvas.box(ly.BOUNDARY, *corners(outline))
    for plate, wiring in zip(plates, wirings):
        canvas.box(ly.MET3, *corners(plate.box))
        for unit, met4 in wiring.strips:
            canvas.box(ly.CAPM, *corners(unit))
            canvas.box(ly.MET4, *corners(met4))
            draw_vias(canvas, met4.enlarged(-MET4_VIA, -MET4_VIA) & unit.enlarged(-CAPM_VIA, -CAPM_VIA))
        for wire in wiring.wires:
            canvas.box(ly.MET4, *corners(wire))
        for layer, net, pin in wiring.pins:
            canvas.pin(layer, net, *corners(pin))
    check_drawn(spec, layout, canvas.cell, clearance)
    return layout, canvas.cell


def corners(box):
    return box.left, box.bottom, box.right, box.top


def draw_vias(canvas, area):
    """The densest via3 array that fits in area, centred in it."""
    pitch = VIA3 + VIA3_SPACE
    spans = []
    for low, high in ((area.left, area.right), (area.bottom, area.top)):
        count = (high - low - VIA3) // pitch + 1
        start = low + ly.GRID * ((high - low - (count - 1) * pitch - VIA3) // 2 // ly.GRID)
        spans.append([start + k * pitch for k in range(count)])
    for x in spans[0]:
        for y in spans[1]:
            canvas.box(ly.VIA3, x, y, x + VIA3, y + VIA3)


def check_drawn(spec, layout, cell, clearance):
    """The rules that the plan keeps by construction, read back from the
    shapes so that a change to the plan cannot break them unseen."""
    def region(layer):
        return kdb.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()

    capm, via3, met3, met4 = region(ly.CAPM), region(ly.VIA3), region(ly.MET3), region(ly.MET4)
    near = via3 - via3.inside(capm.sized(-CAPM_VIA))
    if not near.is_empty():
        raise MimError(f"{spec.name}: via3 at {near.bbox()} lies within {CAPM_VIA} nm of a capm edge "
                       "(capm.4, capm.5)")
    if not (capm - met3.sized(-PLATE_ENCLOSURE)).is_empty():
        raise MimError(f"{spec.name}: met3 encloses a capm by less than {PLATE_ENCLOSURE} nm (capm.3)")
    if capm.space_check(CAPM_SPACE).count():
        raise MimError(f"{spec.name}: two capm lie closer than {CAPM_SPACE} nm (capm.2a)")
    for plate in met3.interacting(capm).each():
        others = met3 - kdb.Region(plate)
        if not (others & kdb.Region(plate).sized(clearance)).is_empty():
            raise MimError(f"{spec.name}: met3 lies within {clearance} nm of the bottom plate at {plate.bbox()} "
                           "(capm.2b)")
    if met4.width_check(MET4_WIDTH).count():
        raise MimError(f"{spec.name}: met4 is narrower than {MET4_WIDTH} nm (m4.1)")
    if met4.space_check(MET4_SPACE).count():
        raise MimError(f"{spec.name}: two met4 shapes lie closer than {MET4_SPACE} nm (m4.2)")
    bare = via3 - via3.inside(met4.sized(-MET4_VIA))
    if not bare.is_empty():
        raise MimError(f"{spec.name}: met4 encloses the via3 at {bare.bbox()} by less than {MET4_VIA} nm (m4.3)")
    check_pins(spec.name, layout, cell)


def check_pins(name, layout, cell):
    """Every pin is a rectangle that reaches the outline, at least a wire
    wide, centred on a router track (a multiple of ROUTER_TRACK in the
    cell's own coordinates), and alone on its track of that edge."""
    outline = cell.bbox()
    used = {}
    for metal, (pin_layer, _) in ly.PIN_LAYERS.items():
        index = layout.find_layer(*pin_layer)
        if index is None:
            continue
        for polygon in kdb.Region(cell.begin_shapes_rec(index)).merged().each():
            box = polygon.bbox()
            if not polygon.is_box():
                raise MimError(f"{name}: the pin at {box} is not a rectangle")
            edges = [edge for edge, touches in (("top", box.top == outline.top),
                                                ("bottom", box.bottom == outline.bottom),
                                                ("left", box.left == outline.left),
                                                ("right", box.right == outline.right)) if touches]
            if not edges:
                raise MimError(f"{name}: the pin at {box} does not reach the outline {outline}")
            edge = edges[0]
            low, high = (box.left, box.right) if edge in ("top", "bottom") else (box.bottom, box.top)
            if high - low < MET4_WIDTH:
                raise MimError(f"{name}: the pin at {box} is {high - low} nm wide along the {edge} edge, under "
                               f"a router wire's {MET4_WIDTH} nm")
            if (low + high) % (2 * ROUTER_TRACK):
                raise MimError(f"{name}: the pin at {box} is centred at {(low + high) / 2:g} nm, off the "
                               f"{ROUTER_TRACK} nm router tracks")
            track = (edge, (low + high) // 2)
            if track in used:
                raise MimError(f"{name}: the pins at {used[track]} and {box} stand on one track of the {edge} edge")
            used[track] = box


# KEEPOUTS

def keepouts(cell):
    """Where the router must keep other nets out of a drawn array, in the
    cell's own coordinates: on met3, each bottom plate grown by the kit's
    1.2 um (capm.2b), and on met4, each unit's capm. The array's own met4
    is its metal, not a keepout. The met3 tab that carries a plate's pin
    is not part of the plate."""
    if not isinstance(cell, kdb.Cell):
        raise MimError(f"keepouts are read from a drawn array's cell, not from {cell!r}")
    layout = cell.layout()

    def region(spec):
        index = layout.find_layer(*spec)
        return kdb.Region() if index is None else kdb.Region(cell.begin_shapes_rec(index)).merged()

    capm = region(ly.CAPM)
    if capm.is_empty():
        raise MimError(f"{cell.name} holds no capm, so it is no MIM array")
    plates = (region(ly.MET3) - region(ly.MET3_PIN)).interacting(capm)
    units = []
    for polygon in capm.each():
        if not polygon.is_box():
            raise MimError(f"{cell.name}: the capm at {polygon.bbox()} is not a rectangle")
        units.append(polygon.bbox())
    loose = capm - capm.inside(plates.sized(-PLATE_ENCLOSURE))
    if not loose.is_empty():
        raise MimError(f"{cell.name}: the capm at {loose.bbox()} lies on no bottom plate")
    found = []
    for polygon in plates.each():
        if not polygon.is_box():
            raise MimError(f"{cell.name}: the bottom plate at {polygon.bbox()} is not a rectangle")
        found.append(polygon.bbox().enlarged(PLATE_CLEARANCE, PLATE_CLEARANCE))
    return {"met3": sorted(found, key=corners), "met4": sorted(units, key=corners)}


# SCHEMATIC

def ports(spec):
    found = []
    for capacitor in spec.capacitors:
        if capacitor.plate not in found:
            found.append(capacitor.plate)
    return found + [capacitor.node for capacitor in spec.capacitors]


def capacitor_line(capacitor):
    # LVS reads the top plate (capm) as the first terminal
    return (f"X{capacitor.name} {capacitor.node} {capacitor.plate} {MODEL} W={capacitor.w / 1000:g} "
            f"L={capacitor.l / 1000:g} m={capacitor.count}")


def schematic(spec):
    lines = [f"* {spec.name}: written by jurna.layout.mim from the cell's parameters",
             f".subckt {spec.name} {' '.join(ports(spec))}"]
    lines += [capacitor_line(capacitor) for capacitor in spec.capacitors]
    lines += [".ends", ""]
    return "\n".join(lines)


def array_cell(spec, clearance=PLATE_CLEARANCE):
    layout, cell = build_array(spec, clearance)
    return built_cell(layout, cell, spec.name, schematic(spec))


def write_array(spec, gds_dir, spice_dir, clearance=PLATE_CLEARANCE):
    return write_cells([array_cell(spec, clearance)], gds_dir, spice_dir)[0]
