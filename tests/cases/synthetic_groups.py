from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from cases.synthetic_pairs import (CONTACT, ENDCAP, IMPLANT, ISLAND_SPACE, L, PAD_H,
                                   PAD_OFFSET, PAD_W, RING_LAYERS, RING_MARGIN, ROW_PITCH,
                                   SD, W, CaseError, contact, draw_ring)
from jurna.layout import layers as ly

# DRAWING (nm)
PITCH = 1500
BLOCK_SPACE = 2000        # between the outlines of neighbouring blocks
WELL_MARGIN = 180         # n-well past the n+ tap ring


@dataclass
class Block:
    """Fingers of one kind inside one tap ring, and for PMOS one n-well.

    rows lists the rows from top to bottom as strings such as 'DABBAD', one
    letter a finger at a fixed pitch. slots maps every letter but 'D' (dummy)
    to the (gate, source, drain) nets of its fingers, which are given as li
    labels on each contact, so fingers of one net need no wiring between them.
    Dummies tie gate, source and drain to body. lengths maps a letter to its
    gate length and shifts maps (row, finger) to an extra x move, both in nm.
    ring_gap names a ring side left out on the layers in gap_layers.
    """
    kind: str
    rows: list
    slots: dict
    body: str
    lengths: dict = field(default_factory=dict)
    shifts: dict = field(default_factory=dict)
    ring: bool = True
    ring_gap: str = None
    gap_layers: tuple = RING_LAYERS


def write_group_gds(path, blocks, name="group_syn", w_nm=W, row_pitch=ROW_PITCH,
                    pitch=PITCH, outer_ring=False):
    """Draws the blocks left to right at one height and writes them to path.

    With outer_ring a closed p+ tap ring is drawn around all blocks.
    """
    layout = ly.new_layout()
    top = ly.Canvas(layout, name)
    x = 0
    for index, block in enumerate(blocks):
        cell = draw_block(layout, f"{name}_{index}", block, w_nm, row_pitch, pitch)
        box = cell.bbox()
        top.cell.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(x - box.left, 0)))
        x += box.width() + BLOCK_SPACE
    top.cell.flatten(True)

    if outer_ring:
        group = top.cell.bbox()
        draw_ring(top, (group.left - RING_MARGIN, group.bottom - RING_MARGIN,
                        group.right + RING_MARGIN, group.top + RING_MARGIN), None, ())

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path


def draw_block(layout, name, block, w_nm, row_pitch, pitch):
    if block.kind not in ("NMOS", "PMOS"):
        raise CaseError(f"unknown kind {block.kind!r}")
    canvas = ly.Canvas(layout, name)

    # FINGERS
    for row_index, pattern in enumerate(block.rows):
        placed = []
        for index, slot in enumerate(pattern):
            if slot != "D" and slot not in block.slots:
                raise CaseError(f"slot {slot!r} has no nets")
            length = block.lengths.get(slot, L)
            if length % (2 * ly.GRID):
                raise CaseError(f"L = {length} nm puts the gate edge off the grid")
            x = index * pitch + block.shifts.get((row_index, index), 0)
            placed.append((slot, x, length))
        for left, right in zip(placed, placed[1:]):
            gap = (right[1] - right[2] // 2) - (left[1] + left[2] // 2) - 2 * SD
            if gap < ISLAND_SPACE:
                raise CaseError(f"fingers at x = {left[1]} and {right[1]} nm in row "
                                f"{row_index} leave {gap} nm between their diffusions")
        for slot, x, length in placed:
            nets = (block.body,) * 3 if slot == "D" else block.slots[slot]
            draw_finger(canvas, block.kind, x, length, -row_index * row_pitch, w_nm,
                        nets, dummy=slot == "D")

    # RING AND WELL
    outline = canvas.cell.bbox()
    if block.ring:
        implant = ly.PSDM if block.kind == "NMOS" else ly.NSDM
        draw_ring(canvas, (outline.left - RING_MARGIN, outline.bottom - RING_MARGIN,
                           outline.right + RING_MARGIN, outline.top + RING_MARGIN),
                  block.ring_gap, block.gap_layers, implant)
    if block.kind == "PMOS":
        outline = canvas.cell.bbox()
        canvas.box(ly.NWELL, outline.left - WELL_MARGIN, outline.bottom - WELL_MARGIN,
                   outline.right + WELL_MARGIN, outline.top + WELL_MARGIN)
    return canvas.cell


def draw_finger(canvas, kind, x, length, y0, w, nets, dummy):
    half = length // 2
    left, right = x - half - SD, x + half + SD
    implant = ly.NSDM if kind == "NMOS" else ly.PSDM
    canvas.box(ly.DIFF, left, y0, right, y0 + w)
    canvas.box(implant, left - IMPLANT, y0 - IMPLANT, right + IMPLANT, y0 + w + IMPLANT)

    # Gate with its pad above the diffusion
    pad = y0 + w + PAD_OFFSET
    canvas.box(ly.POLY, x - half, y0 - ENDCAP, x + half, pad + PAD_H // 2)
    pad_half = max(half, PAD_W // 2)
    canvas.box(ly.POLY, x - pad_half, pad - PAD_H // 2, x + pad_half, pad + PAD_H // 2)

    # Contacts in gate, source, drain order
    middle = y0 + w // 2
    points = [(x, pad), (left + SD // 2, middle), (right - SD // 2, middle)]
    for point in points:
        contact(canvas, ly.LICON, *point)
    if dummy:
        source, drain = points[1][0], points[2][0]
        canvas.box(ly.LI, source - CONTACT // 2, middle - CONTACT // 2,
                   drain + CONTACT // 2, pad + CONTACT // 2)
        label(canvas, nets[0], x, pad)
    else:
        for point, net in zip(points, nets):
            contact(canvas, ly.LI, *point)
            label(canvas, net, *point)


def label(canvas, net, x, y):
    canvas.cell.shapes(canvas.layer(ly.LI_LABEL)).insert(kdb.Text(net, kdb.Trans(x, y)))
