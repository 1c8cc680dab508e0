from dataclasses import dataclass
from pathlib import Path

from .. import kit
from . import layers as ly
from .ring import draw_ring
from .rows import BUS_H, RowGeometry, VIA_END, draw_row

FINGER_W_UM = 2.0
ROW_GAP = 300             # between the outer shapes of the two rows
SIDE_W = 300
SIDE_PITCH = 440
SIDE_OFFSET = 500         # diffusion edge to the first side wire centre
RING_MARGIN = 300

PORTS = ["INP", "INN", "DP", "DN", "TAIL"]
LEFT_WIRES = ["DP", "INP", "TAIL"]      # inner to outer
RIGHT_WIRES = ["DN", "INN", "TAIL"]


class PairError(ValueError):
    pass


@dataclass
class PairSpec:
    name: str
    device: str
    l_um: float
    fingers: int                    # per side
    body: str
    w_um: float = FINGER_W_UM
    kit: str = "sky130"

    @property
    def polarity(self):
        return self.device[0]

    def row_patterns(self):
        if self.fingers < 4 or self.fingers % 4:
            raise PairError(f"{self.name}: {self.fingers} fingers a side do not fill "
                            "two ABBA rows; give a multiple of 4")
        units = self.fingers // 4
        return [list("D" + "ABBA" * units + "D"), list("D" + "BAAB" * units + "D")]


def check_spec(spec):
    if spec.device not in ("nfet_01v8_lvt", "pfet_01v8_lvt"):
        raise PairError(f"{spec.name}: the pair generator draws nfet_01v8_lvt or "
                        f"pfet_01v8_lvt, not {spec.device}")
    if spec.w_um != FINGER_W_UM:
        raise PairError(f"{spec.name}: fingers are drawn at the tabled width of "
                        f"{FINGER_W_UM} um, not {spec.w_um} um")
    kit.check_length(spec.device, spec.l_um, spec.w_um, spec.kit)
    l_nm = spec.l_um * 1000
    if abs(l_nm - ly.GRID * round(l_nm / ly.GRID)) > 1e-6:
        raise PairError(f"{spec.name}: L = {spec.l_um} um is off the {ly.GRID} nm grid")


def build_pair(spec):
    check_spec(spec)
    geometry = RowGeometry(l=round(spec.l_um * 1000), w=round(spec.w_um * 1000))
    layout = ly.new_layout()
    canvas = ly.Canvas(layout, spec.name)
    implant = ly.NSDM if spec.polarity == "n" else ly.PSDM
    patterns = spec.row_patterns()
    if len(patterns) != 2:
        raise PairError(f"{spec.name}: a pair is drawn on two rows")

    # ROWS
    # Row 1 ends in A fingers and row 2 in B fingers; the second row is mirrored
    # so that the gate bands of the inner sides face each other.
    row_nets = {"A": "INP", "B": "INN", "S": "TAIL", "DA": "DP", "DB": "DN"}
    buses = {}
    first = _end_device(patterns[0])
    buses_1, extent_1 = draw_row(canvas, patterns[0], geometry, row_nets, first,
                                 implant, 0, flip=False)
    offset_2 = 2 * extent_1[0] - ROW_GAP
    second = _end_device(patterns[1])
    buses_2, extent_2 = draw_row(canvas, patterns[1], geometry, row_nets, second,
                                 implant, offset_2, flip=True)
    for source in (buses_1, buses_2):
        for key, xs in source.items():
            buses.setdefault(key, []).extend(xs)

    lengths = [geometry.length(len(p)) for p in patterns]
    left_edge, right_edge = 0, max(lengths)
    low = min(extent_2)
    high = max(extent_1)

    # SIDE WIRES
    side = {}
    for k, net in enumerate(LEFT_WIRES):
        side.setdefault(net, []).append(left_edge - SIDE_OFFSET - k * SIDE_PITCH)
    for k, net in enumerate(RIGHT_WIRES):
        side.setdefault(net, []).append(right_edge + SIDE_OFFSET + k * SIDE_PITCH)
    for net, xs in side.items():
        for x in xs:
            canvas.box(ly.MET1, x - SIDE_W // 2, low, x + SIDE_W // 2, high)

    # MET2 BUSES
    labelled = set()
    for (net, y), xs in sorted(buses.items(), key=lambda item: item[0][1]):
        xs = sorted(set(xs) | set(side.get(net, [])))
        for x in side.get(net, []):
            canvas.box(ly.VIA1, x - 75, y - 75, x + 75, y + 75)
        x1, x2 = xs[0] - VIA_END, xs[-1] + VIA_END
        canvas.box(ly.MET2, x1, y - BUS_H // 2, x2, y + BUS_H // 2)
        if net not in labelled:
            canvas.pin(ly.MET2, net, x1, y - BUS_H // 2, x1 + BUS_H, y + BUS_H // 2)
            labelled.add(net)
    missing = [net for net in PORTS if net not in labelled]
    if missing:
        raise PairError(f"{spec.name}: no bus carries {', '.join(missing)}")

    # GUARD RING
    outer_side = max(SIDE_OFFSET + (len(LEFT_WIRES) - 1) * SIDE_PITCH,
                     SIDE_OFFSET + (len(RIGHT_WIRES) - 1) * SIDE_PITCH) + SIDE_W // 2
    inner = (left_edge - outer_side - RING_MARGIN, low - RING_MARGIN,
             right_edge + outer_side + RING_MARGIN, high + RING_MARGIN)
    tap_type = "p" if spec.polarity == "n" else "n"
    outer = draw_ring(canvas, inner, tap_type, spec.body)
    if spec.polarity == "p":
        canvas.box(ly.NWELL, outer[0] - 180, outer[1] - 180, outer[2] + 180, outer[3] + 180)
    return layout, canvas.cell


def _end_device(pattern):
    real = [slot for slot in pattern if slot != "D"]
    if not real:
        raise PairError("a row needs at least one device finger")
    return real[0]


def schematic(spec):
    device = f"sky130_fd_pr__{spec.device}"
    ports = " ".join(PORTS + [spec.body])
    counts = {"A": 0, "B": 0}
    for row in spec.row_patterns():
        for slot in row:
            if slot in counts:
                counts[slot] += 1
    if counts["A"] != counts["B"]:
        raise PairError(f"{spec.name}: {counts['A']} A fingers against {counts['B']} B fingers")
    lines = [
        f"* {spec.name}: written by jurna.layout.pair from the cell's parameters",
        f".subckt {spec.name} {ports}",
        f"XA DP INP TAIL {spec.body} {device} W={spec.w_um:g} L={spec.l_um:g} mult={counts['A']} m={counts['A']}",
        f"XB DN INN TAIL {spec.body} {device} W={spec.w_um:g} L={spec.l_um:g} mult={counts['B']} m={counts['B']}",
        ".ends",
        "",
    ]
    return "\n".join(lines)


def write_pair(spec, gds_dir, spice_dir):
    layout, cell = build_pair(spec)
    cell.flatten(True)
    gds = Path(gds_dir) / f"{spec.name}.gds"
    spice = Path(spice_dir) / f"{spec.name}.spice"
    gds.parent.mkdir(parents=True, exist_ok=True)
    spice.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds))
    spice.write_text(schematic(spec))
    return gds, spice
