import math
from dataclasses import dataclass

from . import layers as ly
from .group import GroupError, built_cell, size_of, write_cells
from .ring import draw_ring

MODEL = "sky130_fd_pr__res_high_po"
WIDTHS_UM = (0.35, 0.69, 1.41, 2.85, 5.73)   # the kit's models of res_high_po

# DRAWING RULES (nm)
SLOT_W = 190              # licon.1b
SLOT_L = 2000             # licon.1c
SLOT_SPACE = 520          # as Magic spaces its own slots
SLOT_BORDER = 80          # poly past a slot (licon.8a)
HEAD = SLOT_L + SLOT_BORDER
HEAD_OVERLAP = 80         # the contact region reaches this far over the body marker
SEGMENT_SPACE = 480
TAP_CLEAR = 480           # resistor poly to the ring's tap (poly.9)
RPM_MARGIN = 200
NPC_MARGIN = 95
MCON = 170
MCON_SPACE = 190
MCON_MARGIN = 100         # li1 and met1 edge to the first mcon


@dataclass
class ResistorSpec:
    name: str
    plus: str
    minus: str
    body: str
    w_um: float
    l_um: float               # of one segment
    segments: int

    @property
    def cell(self):
        return self.name.lower()

    @property
    def ports(self):
        return [self.plus, self.minus] + ([] if self.body in (self.plus, self.minus) else [self.body])

    def nets(self):
        """The nets from plus to minus: every joint between two segments is
        a net of its own."""
        return [self.plus] + [f"{self.cell}_{index}" for index in range(1, self.segments)] + [self.minus]


# CHECKS

def nm(value_um):
    return round(value_um * 1000)


def on_grid(value_um):
    value = value_um * 1000
    return abs(value - ly.GRID * round(value / ly.GRID)) < 1e-6


def check_resistor(spec):
    names = {"name": spec.name, "plus": spec.plus, "minus": spec.minus, "body": spec.body}
    for key, value in names.items():
        if not isinstance(value, str) or not value or any(character.isspace() for character in value):
            raise GroupError(f"resistor: the {key} {value!r} is no net or device name")
    if spec.plus == spec.minus:
        raise GroupError(f"resistor {spec.name}: both ends are on {spec.plus}")
    for key in ("w_um", "l_um"):
        value = getattr(spec, key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise GroupError(f"resistor {spec.name}: {key} = {value!r} is no length")
    if not any(math.isclose(spec.w_um, width) for width in WIDTHS_UM):
        raise GroupError(f"resistor {spec.name}: W = {spec.w_um:g} um is none of the kit's widths of res_high_po "
                         f"({', '.join(f'{width:g}' for width in WIDTHS_UM)} um)")
    if not on_grid(spec.l_um):
        raise GroupError(f"resistor {spec.name}: L = {spec.l_um!r} um is off the {ly.GRID} nm grid")
    if isinstance(spec.segments, bool) or not isinstance(spec.segments, int) or spec.segments < 1:
        raise GroupError(f"resistor {spec.name}: {spec.segments!r} segments")


def resistor_spec(entry):
    """The resistor of sizing.json: name, plus, minus, body, w_um, l_um
    (each segment) and segments."""
    if not isinstance(entry, dict):
        raise GroupError(f"the resistor entry is garbled: {entry!r} is no table")
    missing = [key for key in ("name", "plus", "minus", "body", "w_um", "l_um", "segments") if key not in entry]
    if missing:
        raise GroupError(f"the resistor entry is garbled: it has no {', '.join(missing)}")
    spec = ResistorSpec(entry["name"], entry["plus"], entry["minus"], entry["body"], entry["w_um"], entry["l_um"],
                        entry["segments"])
    check_resistor(spec)
    return spec


# DRAWING

def contact_row(low, high, size, space, margin):
    """Starts of the contacts that fit between low and high, centred."""
    count = max(1, (high - low - 2 * margin + space) // (size + space))
    span = count * size + (count - 1) * space
    start = low + ly.snap((high - low - span) // 2)
    return [start + index * (size + space) for index in range(count)]


def draw_head(canvas, x, width, y1, y2, slot_y):
    """One end of a segment: poly resistor contact slots, and li1 and met1
    over the whole contact region."""
    for slot_x in contact_row(x, x + width, SLOT_W, SLOT_SPACE, SLOT_BORDER):
        canvas.box(ly.LICON, slot_x, slot_y, slot_x + SLOT_W, slot_y + SLOT_L)
    canvas.box(ly.LI, x, y1, x + width, y2)
    for mcon_x in contact_row(x, x + width, MCON, MCON_SPACE, MCON_MARGIN):
        for mcon_y in contact_row(y1, y2, MCON, MCON_SPACE, MCON_MARGIN):
            canvas.box(ly.MCON, mcon_x, mcon_y, mcon_x + MCON, mcon_y + MCON)
    canvas.box(ly.MET1, x, y1, x + width, y2)


def build_resistor(spec):
    """The cell of the resistor: its segments stand side by side, the
    body of each running up from y = 0 to L, and met1 joins them end to end
    in a meander from plus on the left to minus on the right."""
    check_resistor(spec)
    layout = ly.new_layout()
    canvas = ly.Canvas(layout, spec.cell)
    width, length = nm(spec.w_um), nm(spec.l_um)
    pitch = width + SEGMENT_SPACE
    right = (spec.segments - 1) * pitch + width
    low, high = -HEAD, length + HEAD
    lower = (low, HEAD_OVERLAP)                        # y span of each end's contact region
    upper = (length - HEAD_OVERLAP, high)

    # SEGMENTS
    for index in range(spec.segments):
        x = index * pitch
        canvas.box(ly.POLY, x, low, x + width, high)
        canvas.box(ly.POLY_RES, x, 0, x + width, length)
        draw_head(canvas, x, width, *lower, -SLOT_L)
        draw_head(canvas, x, width, *upper, length)

    # IMPLANTS AND MARKERS
    inner = (-TAP_CLEAR, low - TAP_CLEAR, right + TAP_CLEAR, high + TAP_CLEAR)
    canvas.box(ly.RPM, -RPM_MARGIN, low - RPM_MARGIN, right + RPM_MARGIN, high + RPM_MARGIN)
    canvas.box(ly.NPC, -NPC_MARGIN, low - NPC_MARGIN, right + NPC_MARGIN, high + NPC_MARGIN)
    canvas.box(ly.PSDM, *inner)

    # JOINTS
    nets = spec.nets()
    for index in range(spec.segments - 1):
        y1, y2 = upper if index % 2 == 0 else lower
        x1, x2 = index * pitch, (index + 1) * pitch + width
        canvas.box(ly.MET1, x1, y1, x2, y2)
        canvas.label(ly.MET1, nets[index + 1], (x1 + x2) // 2, (y1 + y2) // 2)

    # ENDS
    canvas.pin(ly.MET1, spec.plus, 0, lower[0], width, lower[1])
    last = (spec.segments - 1) * pitch
    below = spec.segments % 2 == 0
    end = lower if below else upper
    if spec.minus == spec.body:
        # The minus end runs straight into the ring
        y1, y2 = (inner[1], end[1]) if below else (end[0], inner[3])
        canvas.box(ly.MET1, last, y1, last + width, y2)
    else:
        canvas.pin(ly.MET1, spec.minus, last, end[0], last + width, end[1])

    draw_ring(canvas, inner, "p", spec.body)
    return layout, canvas.cell


def drawn_size(spec):
    """Width and height (um) of the resistor's cell as drawn."""
    _, cell = build_resistor(spec)
    width, height, _ = size_of(cell)
    return width, height


# SCHEMATIC

def length_text(value_um):
    return f"{round(value_um, 3):.10g}"


def segment_lines(spec):
    """One instance of the kit's resistor for each segment, plus to minus."""
    nets = spec.nets()
    return [f"X{spec.name}_{index + 1} {nets[index]} {nets[index + 1]} {spec.body} {MODEL} "
            f"W={length_text(spec.w_um)} L={length_text(spec.l_um)}" for index in range(spec.segments)]


def schematic(spec, generator="jurna.layout.resistor"):
    check_resistor(spec)
    lines = [f"* {spec.cell}: written by {generator} from the cell's parameters",
             f".subckt {spec.cell} {' '.join(spec.ports)}"]
    lines += segment_lines(spec)
    lines += [".ends", ""]
    return "\n".join(lines)


def resistor_cell(spec):
    layout, cell = build_resistor(spec)
    return built_cell(layout, cell, spec.cell, schematic(spec))


def write_resistor(spec, gds_dir, spice_dir):
    return write_cells([resistor_cell(spec)], gds_dir, spice_dir)[0]
