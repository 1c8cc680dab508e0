from pathlib import Path

from jurna.layout import layers as ly

# DRAWING (nm)
L = 150
W = 1000
ROW_PITCH = 3000
SD = 350                  # diffusion past each gate edge
ENDCAP = 130
PAD_W = 270
PAD_H = 350
PAD_OFFSET = 400          # diffusion edge to the gate pad centre
CONTACT = 170
BUS_H = 300
WIRE_W = 300
SIDE = 600                # outermost diffusion to a side wire centre
ISLAND_SPACE = 100
RING_MARGIN = 500
RING_W = 410
IMPLANT = 125

RING_LAYERS = ("tap", "li", "met1")


class CaseError(ValueError):
    pass


def slot_rows(patterns, pitch=1500):
    """Rows of (slot, x) from strings such as 'DABBAD', gates at a fixed pitch."""
    return [[(slot, index * pitch) for index, slot in enumerate(pattern)]
            for pattern in patterns]


def write_pair_gds(path, rows, name="pair_syn", l_nm=L, w_nm=W, row_pitch=ROW_PITCH,
                   shifts=None, ring_gap=None, gap_layers=RING_LAYERS):
    """Draws an NMOS pair on p+ tap and writes it to path.

    rows lists the rows from top to bottom. Each row holds (slot, x) or
    (slot, x, l) per finger, where slot is 'A', 'B' or 'D' (dummy) and x is the
    gate centre in nm. Row k has its diffusion from y = -k * row_pitch to
    y = -k * row_pitch + w_nm. shifts maps (row, finger) to an extra x move in
    nm. ring_gap names a ring side ('left', 'right', 'top' or 'bottom') that is
    left out on the layers in gap_layers. The A gates are labelled net A and
    the B gates net B.
    """
    shifts = shifts or {}
    if w_nm % (2 * ly.GRID):
        raise CaseError(f"W = {w_nm} nm puts the finger centre off the grid")
    if row_pitch < w_nm + 2 * (PAD_OFFSET + PAD_H // 2) + 350:
        raise CaseError(f"row pitch {row_pitch} nm is too small for W = {w_nm} nm")

    # FINGERS
    fingers = []
    for row_index, row in enumerate(rows):
        placed = []
        for index, finger in enumerate(row):
            slot, x = finger[0], finger[1]
            length = finger[2] if len(finger) > 2 else l_nm
            if slot not in ("A", "B", "D"):
                raise CaseError(f"unknown slot {slot!r}")
            if length % (2 * ly.GRID):
                raise CaseError(f"L = {length} nm puts the gate edge off the grid")
            x += shifts.get((row_index, index), 0)
            placed.append((slot, x, length, -row_index * row_pitch))
        placed.sort(key=lambda item: item[1])
        for left, right in zip(placed, placed[1:]):
            gap = (right[1] - right[2] // 2) - (left[1] + left[2] // 2) - 2 * SD
            if gap < ISLAND_SPACE:
                raise CaseError(f"fingers at x = {left[1]} and {right[1]} nm in row "
                                f"{row_index} leave {gap} nm between their diffusions")
        fingers.append(placed)

    layout = ly.new_layout()
    canvas = ly.Canvas(layout, name)
    flat = [finger for row in fingers for finger in row]
    x_left = min(x - length // 2 - SD for _, x, length, _ in flat) - SIDE
    x_right = max(x + length // 2 + SD for _, x, length, _ in flat) + SIDE

    for row in fingers:
        for slot, x, length, y0 in row:
            draw_finger(canvas, slot, x, length, y0, w_nm)

    # GATE BUSES
    # A buses run from the left wire and B buses from the right wire, so the
    # two side wires never cross a bus of the other net.
    for slot, wire_x in (("A", x_left), ("B", x_right)):
        bus_ys = []
        for row in fingers:
            xs = [x for kind, x, _, _ in row if kind == slot]
            if not xs:
                continue
            y0 = row[0][3]
            y = y0 + w_nm + PAD_OFFSET if slot == "A" else y0 - PAD_OFFSET
            x1, x2 = min(xs + [wire_x]), max(xs + [wire_x])
            canvas.box(ly.MET1, x1 - WIRE_W // 2, y - BUS_H // 2, x2 + WIRE_W // 2,
                       y + BUS_H // 2)
            bus_ys.append(y)
        if not bus_ys:
            continue
        canvas.box(ly.MET1, wire_x - WIRE_W // 2, min(bus_ys) - BUS_H // 2,
                   wire_x + WIRE_W // 2, max(bus_ys) + BUS_H // 2)
        canvas.pin(ly.MET1, slot, wire_x - WIRE_W // 2, bus_ys[0] - BUS_H // 2,
                   wire_x + WIRE_W // 2, bus_ys[0] + BUS_H // 2)

    # GUARD RING
    group = canvas.cell.bbox()
    draw_ring(canvas, (group.left - RING_MARGIN, group.bottom - RING_MARGIN,
                       group.right + RING_MARGIN, group.top + RING_MARGIN),
              ring_gap, gap_layers)

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path


def draw_finger(canvas, slot, x, length, y0, w):
    half = length // 2
    left, right = x - half - SD, x + half + SD
    canvas.box(ly.DIFF, left, y0, right, y0 + w)
    canvas.box(ly.NSDM, left - IMPLANT, y0 - IMPLANT, right + IMPLANT, y0 + w + IMPLANT)

    # Gate with its pad above (A, dummy) or below (B) the diffusion
    if slot == "B":
        pad = y0 - PAD_OFFSET
        canvas.box(ly.POLY, x - half, pad - PAD_H // 2, x + half, y0 + w + ENDCAP)
    else:
        pad = y0 + w + PAD_OFFSET
        canvas.box(ly.POLY, x - half, y0 - ENDCAP, x + half, pad + PAD_H // 2)
    pad_half = max(half, PAD_W // 2)
    canvas.box(ly.POLY, x - pad_half, pad - PAD_H // 2, x + pad_half, pad + PAD_H // 2)
    contact(canvas, ly.LICON, x, pad)

    if slot == "D":
        # Dummy ties gate, source and drain together in li
        middle = y0 + w // 2
        source, drain = left + SD // 2, right - SD // 2
        contact(canvas, ly.LICON, source, middle)
        contact(canvas, ly.LICON, drain, middle)
        canvas.box(ly.LI, source - CONTACT // 2, middle - CONTACT // 2,
                   drain + CONTACT // 2, pad + CONTACT // 2)
    else:
        contact(canvas, ly.LI, x, pad)
        contact(canvas, ly.MCON, x, pad)


def contact(canvas, spec, x, y):
    canvas.box(spec, x - CONTACT // 2, y - CONTACT // 2, x + CONTACT // 2, y + CONTACT // 2)


def draw_ring(canvas, inner, gap, gap_layers, implant=ly.PSDM):
    x1, y1, x2, y2 = inner
    sides = {
        "bottom": (x1 - RING_W, y1 - RING_W, x2 + RING_W, y1),
        "top": (x1 - RING_W, y2, x2 + RING_W, y2 + RING_W),
        "left": (x1 - RING_W, y1, x1, y2),
        "right": (x2, y1, x2 + RING_W, y2),
    }
    if gap is not None and gap not in sides:
        raise CaseError(f"unknown ring side {gap!r}")
    layers = {"tap": ly.TAP, "li": ly.LI, "met1": ly.MET1}
    for side, (a, b, c, d) in sides.items():
        for layer, spec in layers.items():
            if side == gap and layer in gap_layers:
                continue
            canvas.box(spec, a, b, c, d)
        if not (side == gap and "tap" in gap_layers):
            canvas.box(implant, a - IMPLANT, b - IMPLANT, c + IMPLANT, d + IMPLANT)
