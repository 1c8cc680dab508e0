from . import layers as ly

RING_W = 410
CONTACT = 170


def draw_ring(canvas, inner, tap_type, net):
    """Closed tap ring just outside the box inner, with li1 and met1 over contacts."""
    x1, y1, x2, y2 = inner
    w = RING_W
    implant = ly.PSDM if tap_type == "p" else ly.NSDM
    segments = [
        (x1 - w, y1 - w, x2 + w, y1, "x"),    # bottom
        (x1 - w, y2, x2 + w, y2 + w, "x"),    # top
        (x1 - w, y1, x1, y2, "y"),            # left
        (x2, y1, x2 + w, y2, "y"),            # right
    ]
    for segment in segments:
        draw_segment(canvas, segment, implant)

    # Port on the bottom segment
    bx1, by1, bx2, by2, _ = segments[0]
    middle = ly.snap((bx1 + bx2) // 2)
    canvas.pin(ly.MET1, net, middle - 500, by1, middle + 500, by2)
    return (x1 - w, y1 - w, x2 + w, y2 + w)


def draw_segment(canvas, segment, implant):
    x1, y1, x2, y2, axis = segment
    canvas.box(ly.TAP, x1, y1, x2, y2)
    canvas.box(implant, x1 - 125, y1 - 125, x2 + 125, y2 + 125)
    canvas.box(ly.LI, x1, y1, x2, y2)
    canvas.box(ly.MET1, x1, y1, x2, y2)
    along = (x1, x2) if axis == "x" else (y1, y2)
    across = (y1 + y2) // 2 if axis == "x" else (x1 + x2) // 2
    for layer, space, margin in ((ly.LICON, 170, 120), (ly.MCON, 190, 120)):
        pitch = CONTACT + space
        count = (along[1] - along[0] - 2 * margin + space) // pitch
        if count < 1:
            continue
        span = count * CONTACT + (count - 1) * space
        start = along[0] + ly.snap((along[1] - along[0] - span) // 2)
        for k in range(count):
            a = start + k * pitch
            c = ly.snap(across - CONTACT // 2)
            if axis == "x":
                canvas.box(layer, a, c, a + CONTACT, c + CONTACT)
            else:
                canvas.box(layer, c, a, c + CONTACT, a + CONTACT)
