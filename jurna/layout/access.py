from dataclasses import dataclass

import klayout.db as kdb

from . import layers as ly

TRACK = 460               # the router's track pitch
CORRIDOR_W = 300
MET2_SPACE = 140
VIA = 150
ENCLOSURE = 55            # met1 and met2 around via1
ENCLOSURE_END = 85        # on one pair of opposite sides
SIDES = ("top", "bottom", "left", "right")


class AccessError(ValueError):
    pass


@dataclass
class Access:
    net: str
    landing: kdb.Box          # the via1 cut on the pin's met1
    corridor: kdb.Box         # met2 from the landing to the outline
    side: str                 # the outline's edge that the corridor reaches


@dataclass(frozen=True)
class Pin:
    net: str
    polygon: kdb.Polygon


def access_points(cell):
    """The access points of every net of a drawn cell, read from its shapes
    only. Returns (found, missing): found maps each net that has at least
    one clear corridor to its Access list, and missing maps every other net
    to what blocks it, one reason for each of its pins.

    A net is named by a met1 pin (a 68/16 shape under a 68/5 text). An
    access point is a via1 landing on the met1 of a pin, at the pin's end
    towards one edge of the cell's bounding box, and a 300 nm met2 corridor
    from there to that edge, its centre line on the 460 nm track grid and
    at least 140 nm from every met2 shape of the cell. Raises AccessError
    when the cell has no pin, or a pin with no name or two.
    """
    outline = cell.bbox()
    if outline.empty():
        raise AccessError(f"{cell.name} is empty")
    met1 = flat(cell, ly.MET1).merged()
    met2 = flat(cell, ly.MET2).merged()
    pins = read_pins(cell)

    found, reasons = {}, {}
    for pin in pins:
        metal = (kdb.Region(pin.polygon) & met1).merged()
        blocked = []
        for side in SIDES:
            access, stops = pin_access(pin, metal, met2, outline, side)
            if access is not None:
                found.setdefault(pin.net, []).append(access)
            blocked += stops
        reasons.setdefault(pin.net, []).append(pin_reason(pin, blocked))
    missing = {net: reasons[net] for net in sorted(reasons) if net not in found}
    return {net: found[net] for net in sorted(found)}, missing


def flat(cell, spec):
    return kdb.Region(cell.begin_shapes_rec(cell.layout().layer(*spec)))


def read_pins(cell):
    layout = cell.layout()
    texts = []
    iterator = cell.begin_shapes_rec(layout.layer(*ly.MET1_LABEL))
    while not iterator.at_end():
        shape = iterator.shape()
        if shape.is_text():
            texts.append((shape.text_string, iterator.trans() * shape.text_pos))
        iterator.next()

    pins = []
    iterator = cell.begin_shapes_rec(layout.layer(*ly.MET1_PIN))
    while not iterator.at_end():
        shape = iterator.shape()
        if shape.is_box() or shape.is_polygon() or shape.is_path():
            polygon = shape.polygon.transformed(iterator.trans())
            names = {name for name, point in texts if polygon.inside(point)}
            where = um_box(polygon.bbox())
            if not names:
                raise AccessError(f"the met1 pin at {where} carries no net label")
            if len(names) > 1:
                raise AccessError(f"the met1 pin at {where} carries {' and '.join(sorted(names))}")
            pins.append(Pin(names.pop(), polygon))
        iterator.next()
    if not pins:
        raise AccessError(f"{cell.name} has no met1 pin")
    return sorted(pins, key=lambda pin: (pin.net, pin.polygon.bbox().left, pin.polygon.bbox().bottom))


def pin_access(pin, metal, met2, outline, side):
    """The first clear access point of one pin towards one side, or None,
    and each blocked corridor with the met2 in its way."""
    blocked = []
    for centre in landings(metal, side):
        via = kdb.Box(centre.x - VIA // 2, centre.y - VIA // 2, centre.x + VIA // 2, centre.y + VIA // 2)
        corridor = corridor_box(centre, outline, side)
        near = met2 & kdb.Region(corridor.enlarged(MET2_SPACE, MET2_SPACE))
        if near.is_empty():
            return Access(pin.net, via, corridor, side), blocked
        blocked.append((side, centre, corridor, near))
    return None, blocked


def pin_reason(pin, blocked):
    """What keeps one pin from the outline: the met2 nearest the landing of
    its shortest blocked corridor, or the want of a landing on the grid."""
    where = f"the pin at {um_box(pin.polygon.bbox())}"
    if not blocked:
        return f"{where}: no via1 landing fits its met1 with its centre on the {TRACK} nm grid"
    side, centre, corridor, near = min(blocked, key=lambda item: (item[2].area(), SIDES.index(item[0])))
    nearest = min(near.each(), key=lambda piece: (distance(piece.bbox(), centre), piece.bbox().left,
                                                  piece.bbox().bottom))
    axis, track = ("x", centre.x) if side in ("top", "bottom") else ("y", centre.y)
    return (f"{where}: towards the {side} on {axis} {track / 1000:.3f} um, met2 at {um_box(nearest.bbox())} "
            f"lies {gap_between(corridor, nearest.bbox())} nm from the corridor")


def landings(metal, side):
    """Via1 centres on the grid at the pin's end towards side whose met1
    enclosure fits the pin's metal, one for each track, nearest the edge."""
    vertical = side in ("top", "bottom")
    outward = 1 if side in ("top", "right") else -1
    found = {}
    for piece in metal.each():
        box = piece.bbox()
        low, high = (box.left, box.right) if vertical else (box.bottom, box.top)
        ends = sorted({point.y if vertical else point.x for point in piece.each_point_hull()})
        for across, along in ((VIA + 2 * ENCLOSURE, VIA + 2 * ENCLOSURE_END),
                              (VIA + 2 * ENCLOSURE_END, VIA + 2 * ENCLOSURE)):
            first = -(-(low + across // 2) // TRACK)
            for track in range(first * TRACK, high - across // 2 + 1, TRACK):
                for end in sorted(ends, reverse=outward > 0):
                    middle = end - outward * (along // 2)
                    centre = kdb.Point(track, middle) if vertical else kdb.Point(middle, track)
                    half_x, half_y = (across // 2, along // 2) if vertical else (along // 2, across // 2)
                    enclosure = kdb.Box(centre.x - half_x, centre.y - half_y, centre.x + half_x, centre.y + half_y)
                    if (kdb.Region(enclosure) - kdb.Region(piece)).is_empty():
                        position = middle * outward
                        if track not in found or position > found[track][0]:
                            found[track] = (position, centre)
                        break
    return [centre for _, (_, centre) in sorted(found.items())]


def corridor_box(centre, outline, side):
    half = CORRIDOR_W // 2
    back = VIA // 2 + ENCLOSURE_END
    if side == "top":
        return kdb.Box(centre.x - half, centre.y - back, centre.x + half, outline.top)
    if side == "bottom":
        return kdb.Box(centre.x - half, outline.bottom, centre.x + half, centre.y + back)
    if side == "right":
        return kdb.Box(centre.x - back, centre.y - half, outline.right, centre.y + half)
    return kdb.Box(outline.left, centre.y - half, centre.x + back, centre.y + half)


def gap_between(a, b):
    dx = max(b.left - a.right, a.left - b.right, 0)
    dy = max(b.bottom - a.top, a.bottom - b.top, 0)
    return max(dx, dy)


def distance(box, point):
    dx = max(box.left - point.x, point.x - box.right, 0)
    dy = max(box.bottom - point.y, point.y - box.top, 0)
    return dx * dx + dy * dy


def um_box(box):
    return (f"x {box.left / 1000:.3f} to {box.right / 1000:.3f} um, "
            f"y {box.bottom / 1000:.3f} to {box.top / 1000:.3f} um")
