import math
from dataclasses import dataclass, field

import klayout.db as kdb

from . import layers as ly
from .group import GroupError, built_cell, write_cells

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
MET4_SPACE = 400          # m4.5ab, met4 wider than 3 um

# DRAWING (nm)
UNIT_GAP = 1000           # between two capm of one plate
PLATE_MARGIN = 1000       # met3 past the outermost capm or track
LINK = 4000               # met4 between two units of one capacitor
WIRE = 1000               # met4 from a lone unit to the plate's edge
TRACK_PITCH = WIRE + MET4_SPACE
PIN = 500
PIN_LENGTH = 1000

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
    units: list = field(default_factory=list)       # (capacitor, capm box)
    wires: list = field(default_factory=list)       # met4 other than the units' own
    pins: list = field(default_factory=list)        # (layer, net, box)

    def moved(self, dx, dy):
        shift = kdb.Vector(dx, dy)
        return Plate(self.net, self.box.moved(shift), [(capacitor, box.moved(shift)) for capacitor, box in self.units],
                     [box.moved(shift) for box in self.wires],
                     [(layer, net, box.moved(shift)) for layer, net, box in self.pins])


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
    return max(UNIT_GAP, MET4_SPACE + tracks * TRACK_PITCH)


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

    The first's rows are joined at their right ends and the second's at
    their left ends, so no met4 wire crosses another. Half the single
    units leave on tracks above the middle row to the left edge, and the
    rest on tracks below it to the right edge."""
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
    plate = Plate(net, box, [unit for row in units for unit in row])

    # BRIDGES IN A ROW
    for row in units:
        for (first, a), (second, b) in zip(row, row[1:]):
            if first is second:
                height = min(LINK, a.height())
                y_low = a.bottom + ly.GRID * ((a.height() - height) // 2 // ly.GRID)
                plate.wires.append(kdb.Box(a.right, y_low, b.left, y_low + height))

    # LINKS BETWEEN ROWS
    for capacitor, end in ((upper, -1), (lower, 0)):
        if capacitor is None:
            continue
        ends = [row[end][1] for row in units if row[end][0] is capacitor]
        for above, below in zip(ends, ends[1:]):
            link = min(LINK, above.width(), below.width())
            x = above.right - link if end else above.left
            plate.wires.append(kdb.Box(x, below.top, x + link, above.bottom))

    # TRACKS OUT OF THE MIDDLE ROW
    if middle:
        middle_units = {capacitor.name: box for capacitor, box in units[middle_index]}
        top, low = spans[middle_index]
        for index, capacitor in enumerate(left):
            unit = middle_units[capacitor.name]
            track = top + MET4_SPACE + index * TRACK_PITCH
            centre = unit.left + ly.GRID * (unit.width() // 2 // ly.GRID)
            plate.wires.append(kdb.Box(centre - WIRE // 2, unit.top, centre + WIRE // 2, track + WIRE))
            plate.wires.append(kdb.Box(box.left, track, centre + WIRE // 2, track + WIRE))
            plate.pins.append((ly.MET4, capacitor.node, kdb.Box(box.left, track, box.left + PIN_LENGTH,
                                                                  track + WIRE)))
        for index, capacitor in enumerate(reversed(right)):
            unit = middle_units[capacitor.name]
            track = low - MET4_SPACE - index * TRACK_PITCH
            centre = unit.left + ly.GRID * (unit.width() // 2 // ly.GRID)
            plate.wires.append(kdb.Box(centre - WIRE // 2, track - WIRE, centre + WIRE // 2, unit.bottom))
            plate.wires.append(kdb.Box(centre - WIRE // 2, track - WIRE, box.right, track))
            plate.pins.append((ly.MET4, capacitor.node, kdb.Box(box.right - PIN_LENGTH, track - WIRE, box.right,
                                                                  track)))

    # PINS
    if upper:
        unit = next(box for capacitor, box in plate.units if capacitor is upper)
        plate.pins.append((ly.MET4, upper.node, kdb.Box(unit.left, unit.top - PIN, unit.right, unit.top)))
    if lower:
        unit = [box for capacitor, box in plate.units if capacitor is lower][-1]
        plate.pins.append((ly.MET4, lower.node, kdb.Box(unit.left, unit.bottom, unit.right, unit.bottom + PIN)))
    plate.pins.append((ly.MET3, net, kdb.Box(box.left, box.bottom, box.right, box.bottom + PIN)))
    return plate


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

    layout = ly.new_layout()
    canvas = ly.Canvas(layout, spec.name)
    canvas.box(ly.BOUNDARY, *corners(outline))
    for plate in plates:
        canvas.box(ly.MET3, *corners(plate.box))
        for _, unit in plate.units:
            canvas.box(ly.CAPM, *corners(unit))
            canvas.box(ly.MET4, *corners(unit))
            draw_vias(canvas, unit)
        for wire in plate.wires:
            canvas.box(ly.MET4, *corners(wire))
        for layer, net, pin in plate.pins:
            canvas.pin(layer, net, *corners(pin))
    check_drawn(spec, layout, canvas.cell, clearance)
    return layout, canvas.cell


def corners(box):
    return box.left, box.bottom, box.right, box.top


def draw_vias(canvas, unit):
    pitch = VIA3 + VIA3_SPACE
    spans = []
    for low, high in ((unit.left, unit.right), (unit.bottom, unit.top)):
        inner = high - low - 2 * CAPM_VIA
        count = (inner - VIA3) // pitch + 1
        start = low + CAPM_VIA + ly.GRID * ((inner - (count - 1) * pitch - VIA3) // 2 // ly.GRID)
        spans.append([start + k * pitch for k in range(count)])
    for x in spans[0]:
        for y in spans[1]:
            canvas.box(ly.VIA3, x, y, x + VIA3, y + VIA3)


def check_drawn(spec, layout, cell, clearance):
    """The rules that the plan keeps by construction, read back from the
    shapes so that a change to the plan cannot break them unseen."""
    def region(layer):
        return kdb.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()

    capm, via3, met3 = region(ly.CAPM), region(ly.VIA3), region(ly.MET3)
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
