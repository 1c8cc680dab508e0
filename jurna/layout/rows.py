from dataclasses import dataclass

from . import layers as ly

# DRAWING RULES (nm)
LICON = 170
LICON_SPACE = 170
MCON = 170
MCON_SPACE = 190
VIA = 150
GATE_TO_LICON = 75
POLY_SPACE = 210
ENDCAP = 130
PAD = 270                 # poly pad around a gate contact
BAND_OFFSET = 340         # diffusion edge to the gate-contact band
BAND = 350                # height of the gate-contact band
PAD_M1_W = 260
PAD_M1_H = 370
STRIP_M1_W = 260
BUS_H = 300
TRACK_PITCH = 460
VIA_END = 160             # met1 or met2 past a via centre, along the wire


@dataclass
class RowGeometry:
    l: int
    w: int

    @property
    def strip(self):
        return max(LICON + 2 * GATE_TO_LICON, PAD + POLY_SPACE - self.l)

    @property
    def pitch(self):
        return self.strip + self.l

    def strip_x(self, index):
        return index * self.pitch

    def strip_centre(self, index):
        return self.strip_x(index) + self.strip // 2

    def gate_x(self, index):
        return self.strip_x(index) + self.strip

    def gate_centre(self, index):
        return self.gate_x(index) + self.l // 2

    def length(self, slots):
        return slots * self.pitch + self.strip

    @property
    def band_centre(self):
        return self.w + BAND_OFFSET + BAND // 2

    @property
    def low_band_centre(self):
        return -(BAND_OFFSET + BAND // 2)

    def track_centre(self, index):
        return self.band_centre + TRACK_PITCH * (index + 1)


class RowError(ValueError):
    pass


def assign_strips(sequence):
    """Nets of the diffusion strips of a row with shared diffusion.

    sequence holds 'A', 'B' or 'D' (dummy) for each gate. A strip is 'S' (common
    source), 'DA' or 'DB'. A dummy sits on one net, which its gate takes too.
    """
    real = [slot for slot in sequence if slot != "D"]
    if not real:
        raise RowError("a row needs at least one device finger")
    for start in ("D" + real[0], "S"):
        strips = [start]
        for slot in sequence:
            here = strips[-1]
            if slot == "D":
                strips.append(here)
            elif here == "S":
                strips.append("D" + slot)
            elif here == "D" + slot:
                strips.append("S")
            else:
                break
        else:
            return strips
    raise RowError(f"row {''.join(sequence)} cannot share its diffusion")


def draw_row(canvas, sequence, geometry, nets, top, implant, offset_y, flip):
    """Draws one finger row and returns its buses as {net: [(y, x_left, x_right)]}.

    nets maps 'A', 'B', 'S', 'DA', 'DB' to net names. Gates of device top are
    contacted above the diffusion, the others below, and the S/D tracks lie above
    the top band. With flip the row is mirrored about its own x axis before it is
    moved to offset_y.
    """
    g = geometry
    strips = assign_strips(sequence)
    slots = len(sequence)
    length = g.length(slots)

    def y(value):
        return offset_y - value if flip else offset_y + value

    def box(spec, x1, y1, x2, y2):
        ya, yb = sorted((y(y1), y(y2)))
        canvas.box(spec, x1, ya, x2, yb)

    buses = {}

    def add_bus(net, at_y, x_centre):
        buses.setdefault((net, y(at_y)), []).append(x_centre)

    # DIFFUSION AND IMPLANTS
    box(ly.DIFF, 0, 0, length, g.w)
    box(implant, -125, -125, length + 125, g.w + 125)
    box(ly.LVTN, -180, -180, length + 180, g.w + 180)

    # S/D STRIPS
    licons = (g.w - 120 + LICON_SPACE) // (LICON + LICON_SPACE)
    licon_span = licons * LICON + (licons - 1) * LICON_SPACE
    licon_y0 = ly.snap((g.w - licon_span) // 2)
    li_y0, li_y1 = licon_y0 - 80, licon_y0 + licon_span + 80
    mcons = (li_y1 - li_y0 + MCON_SPACE) // (MCON + MCON_SPACE)
    mcon_span = mcons * MCON + (mcons - 1) * MCON_SPACE
    mcon_y0 = li_y0 + ly.snap((li_y1 - li_y0 - mcon_span) // 2)
    track_order = ["D" + top, "S", "DB" if top == "A" else "DA"]

    for index, role in enumerate(strips):
        xc = g.strip_centre(index)
        for k in range(licons):
            ly0 = licon_y0 + k * (LICON + LICON_SPACE)
            box(ly.LICON, xc - 85, ly0, xc + 85, ly0 + LICON)
        box(ly.LI, xc - 85, li_y0, xc + 85, li_y1)
        for k in range(mcons):
            my0 = mcon_y0 + k * (MCON + MCON_SPACE)
            box(ly.MCON, xc - 85, my0, xc + 85, my0 + MCON)
        track = g.track_centre(track_order.index(role))
        half = STRIP_M1_W // 2
        box(ly.MET1, xc - half, mcon_y0 - 60, xc + half, track + VIA_END)
        box(ly.VIA1, xc - 75, track - 75, xc + 75, track + 75)
        add_bus(nets[role], track, xc)

    # GATES
    band, low_band = g.band_centre, g.low_band_centre
    for index, slot in enumerate(sequence):
        x0 = g.gate_x(index)
        xc = g.gate_centre(index)
        if slot == "D" or slot == top:
            y_low, y_high, contact = -ENDCAP, band + BAND // 2, band
        else:
            y_low, y_high, contact = low_band - BAND // 2, g.w + ENDCAP, low_band
        box(ly.POLY, x0, y_low, x0 + g.l, y_high)
        if g.l < PAD:
            box(ly.POLY, xc - PAD // 2, contact - BAND // 2, xc + PAD // 2, contact + BAND // 2)
        box(ly.LICON, xc - 85, contact - 85, xc + 85, contact + 85)
        box(ly.LI, xc - 85, contact - 185, xc + 85, contact + 185)
        box(ly.MCON, xc - 85, contact - 85, xc + 85, contact + 85)
        if slot == "D":
            # Dummy gate joins the two strips beside it, which are on its own net
            left, right = g.strip_centre(index), g.strip_centre(index + 1)
            box(ly.MET1, left - STRIP_M1_W // 2, contact - PAD_M1_H // 2,
                right + STRIP_M1_W // 2, contact + PAD_M1_H // 2)
        else:
            box(ly.MET1, xc - PAD_M1_W // 2, contact - PAD_M1_H // 2,
                xc + PAD_M1_W // 2, contact + PAD_M1_H // 2)
            box(ly.VIA1, xc - 75, contact - 75, xc + 75, contact + 75)
            add_bus(nets[slot], contact, xc)

    # Contact bands carry one NPC strip each
    box(ly.NPC, -100, band - 185, length + 100, band + 185)
    if any(slot not in ("D", top) for slot in sequence):
        box(ly.NPC, -100, low_band - 185, length + 100, low_band + 185)

    extent_low = low_band - PAD_M1_H // 2
    extent_high = g.track_centre(2) + VIA_END
    return buses, (y(extent_low), y(extent_high))
