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
MET1_SPACE = 140
BUS_H = 300
TRACK_PITCH = 460
VIA_END = 160             # met1 or met2 past a via centre, along the wire
DIFF_GAP = 270            # diffusion break
DUMMY = "D"

# Model layers beside diffusion, implant and well, each with its margin
# around the row's diffusion
MODEL_LAYERS = {
    "nfet_01v8": (),
    "nfet_01v8_lvt": ((ly.LVTN, 180),),
    "pfet_01v8": (),
    "pfet_01v8_lvt": ((ly.LVTN, 180),),
    "nfet_03v3_nvt": ((ly.LVTN, 180), (ly.HVI, 180), (ly.LVID, 100)),
}
THICK = {"nfet_03v3_nvt"}     # thick oxide, whose diffusion keeps 0.3 um apart
THICK_GAP = 300


class RowError(ValueError):
    pass


@dataclass
class RowGeometry:
    l: int
    w: int
    gap: int = DIFF_GAP

    @classmethod
    def of(cls, model, l_um, w_um):
        return cls(l=round(l_um * 1000), w=round(w_um * 1000), gap=THICK_GAP if model in THICK else DIFF_GAP)

    @property
    def strip(self):
        # A gate pad's met1 must keep its spacing from the strips beside it
        return max(LICON + 2 * GATE_TO_LICON, PAD + POLY_SPACE - self.l,
                   2 * (PAD_M1_W + MET1_SPACE) - self.l)

    @property
    def band_centre(self):
        return self.w + BAND_OFFSET + BAND // 2

    @property
    def low_band_centre(self):
        return -(BAND_OFFSET + BAND // 2)

    def track_centre(self, index):
        return self.band_centre + TRACK_PITCH * (index + 1)


@dataclass(frozen=True)
class Strip:
    net: str
    fingers: int              # gates beside it, dummies counted
    devices: tuple            # the devices beside it, dummies left out


@dataclass(frozen=True)
class Gate:
    device: str               # DUMMY for a dummy


@dataclass(frozen=True)
class Gap:
    pass


def plan_row(slots, terminals, rail):
    """The parts of a row from left to right: strips, gates and diffusion
    breaks.

    slots names a device or DUMMY for each gate, and terminals maps each
    device to its (drain, source). A dummy sits on rail. Each finger is
    turned so that the row has the fewest breaks, the first way round where
    two choices tie.
    """
    if not slots:
        raise RowError("a row needs at least one gate")
    options = []
    for slot in slots:
        if slot == DUMMY:
            options.append([(rail, rail)])
        elif slot not in terminals:
            raise RowError(f"slot {slot} names no device of the group")
        else:
            drain, source = terminals[slot]
            options.append([(drain, source)] if drain == source else [(drain, source), (source, drain)])

    # Fewest breaks by dynamic programming over the turn of each finger, then
    # the fewest drain strips and then source strips left unshared, because
    # a lone strip doubles its share of its net's junction capacitance
    def lone(index, net):
        if slots[index] == DUMMY:
            return (0, 0)
        drain, source = terminals[slots[index]]
        return (int(drain == net), int(source == net and drain != net))

    def step(index, before, after):
        left_net, right_net = options[index - 1][before][1], options[index][after][0]
        if left_net == right_net:
            return (0, 0, 0)
        return (1,) + add(lone(index - 1, left_net), lone(index, right_net))

    def add(a, b):
        return tuple(x + y for x, y in zip(a, b))

    cost = [[(0,) + lone(0, left) for left, _ in options[0]]]
    back = [[None] * len(options[0])]
    for index in range(1, len(slots)):
        row_cost, row_back = [], []
        for after in range(len(options[index])):
            best = min(range(len(options[index - 1])),
                       key=lambda k: (add(cost[-1][k], step(index, k, after)), k))
            row_cost.append(add(cost[-1][best], step(index, best, after)))
            row_back.append(best)
        cost.append(row_cost)
        back.append(row_back)
    last = len(slots) - 1
    final = [add(value, (0,) + lone(last, options[last][k][1])) for k, value in enumerate(cost[-1])]
    choice = [min(range(len(final)), key=lambda k: (final[k], k))]
    for index in range(last, 0, -1):
        choice.append(back[index][choice[-1]])
    turns = [options[index][k] for index, k in enumerate(reversed(choice))]

    def device(index):
        return () if slots[index] == DUMMY else (slots[index],)

    parts = [Strip(turns[0][0], 1, device(0))]
    for index, slot in enumerate(slots):
        parts.append(Gate(slot))
        right = turns[index][1]
        if index + 1 == len(slots):
            parts.append(Strip(right, 1, device(index)))
        elif turns[index + 1][0] == right:
            parts.append(Strip(right, 2, device(index) + device(index + 1)))
        else:
            parts += [Strip(right, 1, device(index)), Gap(), Strip(turns[index + 1][0], 1, device(index + 1))]
    return parts


def mirror(parts):
    return list(reversed(parts))


def row_length(parts, geometry):
    length = 0
    for part in parts:
        length += part_width(part, geometry)
    return length


def part_width(part, geometry):
    if isinstance(part, Strip):
        return geometry.strip
    if isinstance(part, Gate):
        return geometry.l
    return geometry.gap


def breaks(parts):
    return sum(isinstance(part, Gap) for part in parts)


def junctions(parts, geometry, terminals):
    """Drain and source area (um2) and perimeter (um) of each device in a
    row, summed over its fingers. A strip between two gates is split
    between them, a dummy taking its half, and the perimeter counts the
    gate edges."""
    totals = {}
    area = geometry.strip * geometry.w / 1e6
    perimeter = 2 * (geometry.strip + geometry.w) / 1e3
    for part in parts:
        if not isinstance(part, Strip):
            continue
        for name in part.devices:
            drain, source = terminals[name]
            sides = [side for side, net in (("d", drain), ("s", source)) if net == part.net]
            entry = totals.setdefault(name, {"ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0})
            for side in sides:
                entry["a" + side] += area / part.fingers / len(sides)
                entry["p" + side] += perimeter / part.fingers / len(sides)
    return totals


def draw_row(canvas, parts, geometry, model, nets, top, tracks, x0, offset_y, flip):
    """Draws one finger row with its left end at x0 and returns its buses
    as {(net, y): [x, ...]} and its (low, high) extent in y.

    nets maps each device and DUMMY to its gate net. Gates on net top are
    contacted above the diffusion and the others below. tracks lists the
    strip nets in the order of their met2 tracks above the upper band. With
    flip the row is mirrored about its own x axis before it is moved to
    offset_y.
    """
    g = geometry
    if model not in MODEL_LAYERS:
        raise RowError(f"the row generator draws {', '.join(MODEL_LAYERS)}, not {model}")
    implant = ly.PSDM if model.startswith("pfet") else ly.NSDM
    length = row_length(parts, g)

    def y(value):
        return offset_y - value if flip else offset_y + value

    def box(spec, x1, y1, x2, y2):
        ya, yb = sorted((y(y1), y(y2)))
        canvas.box(spec, x0 + x1, ya, x0 + x2, yb)

    buses = {}

    def add_bus(net, at_y, x_centre):
        buses.setdefault((net, y(at_y)), []).append(x0 + x_centre)

    # IMPLANTS
    box(implant, -125, -125, length + 125, g.w + 125)
    for layer, margin in MODEL_LAYERS[model]:
        box(layer, -margin, -margin, length + margin, g.w + margin)

    # S/D STRIPS AND DIFFUSION
    licons = (g.w - 120 + LICON_SPACE) // (LICON + LICON_SPACE)
    licon_span = licons * LICON + (licons - 1) * LICON_SPACE
    licon_y0 = ly.snap((g.w - licon_span) // 2)
    li_y0, li_y1 = licon_y0 - 80, licon_y0 + licon_span + 80
    mcons = (li_y1 - li_y0 + MCON_SPACE) // (MCON + MCON_SPACE)
    mcon_span = mcons * MCON + (mcons - 1) * MCON_SPACE
    mcon_y0 = li_y0 + ly.snap((li_y1 - li_y0 - mcon_span) // 2)

    x = 0
    segment_start = 0
    strips = []
    for part in parts:
        width = part_width(part, g)
        if isinstance(part, Gap):
            box(ly.DIFF, segment_start, 0, x, g.w)
            segment_start = x + width
        elif isinstance(part, Strip):
            strips.append((x, part.net))
        x += width
    box(ly.DIFF, segment_start, 0, length, g.w)

    for x_left, net in strips:
        if net not in tracks:
            raise RowError(f"strip net {net} has no track")
        xc = x_left + g.strip // 2
        for k in range(licons):
            ly0 = licon_y0 + k * (LICON + LICON_SPACE)
            box(ly.LICON, xc - 85, ly0, xc + 85, ly0 + LICON)
        box(ly.LI, xc - 85, li_y0, xc + 85, li_y1)
        for k in range(mcons):
            my0 = mcon_y0 + k * (MCON + MCON_SPACE)
            box(ly.MCON, xc - 85, my0, xc + 85, my0 + MCON)
        track = g.track_centre(tracks.index(net))
        half = STRIP_M1_W // 2
        box(ly.MET1, xc - half, mcon_y0 - 60, xc + half, track + VIA_END)
        box(ly.VIA1, xc - 75, track - 75, xc + 75, track + 75)
        add_bus(net, track, xc)

    # GATES
    band, low_band = g.band_centre, g.low_band_centre
    x = 0
    previous_strip = None
    lower = False
    for index, part in enumerate(parts):
        width = part_width(part, g)
        if isinstance(part, Strip):
            previous_strip = x + g.strip // 2
        elif isinstance(part, Gate):
            net = nets[part.device]
            xc = x + g.l // 2
            if part.device == DUMMY or net == top:
                y_low, y_high, contact = -ENDCAP, band + BAND // 2, band
            else:
                y_low, y_high, contact = low_band - BAND // 2, g.w + ENDCAP, low_band
                lower = True
            box(ly.POLY, x, y_low, x + g.l, y_high)
            if g.l < PAD:
                box(ly.POLY, xc - PAD // 2, contact - BAND // 2, xc + PAD // 2, contact + BAND // 2)
            box(ly.LICON, xc - 85, contact - 85, xc + 85, contact + 85)
            box(ly.LI, xc - 85, contact - 185, xc + 85, contact + 185)
            box(ly.MCON, xc - 85, contact - 85, xc + 85, contact + 85)
            if part.device == DUMMY:
                # The dummy's gate joins the strips beside it, which are on its own net
                right = x + g.l + g.strip // 2
                box(ly.MET1, previous_strip - STRIP_M1_W // 2, contact - PAD_M1_H // 2,
                    right + STRIP_M1_W // 2, contact + PAD_M1_H // 2)
            else:
                box(ly.MET1, xc - PAD_M1_W // 2, contact - PAD_M1_H // 2,
                    xc + PAD_M1_W // 2, contact + PAD_M1_H // 2)
                box(ly.VIA1, xc - 75, contact - 75, xc + 75, contact + 75)
                add_bus(net, contact, xc)
        x += width

    # Contact bands carry one NPC strip each
    box(ly.NPC, -100, band - 185, length + 100, band + 185)
    if lower:
        box(ly.NPC, -100, low_band - 185, length + 100, low_band + 185)

    extent_low = low_band - PAD_M1_H // 2
    extent_high = g.track_centre(len(tracks) - 1) + VIA_END
    return buses, tuple(sorted((y(extent_low), y(extent_high))))


def row_extent(geometry, tracks):
    """(low, high) of an unflipped row about its diffusion's lower edge."""
    return (geometry.low_band_centre - PAD_M1_H // 2, geometry.track_centre(len(tracks) - 1) + VIA_END)
