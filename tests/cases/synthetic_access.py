from pathlib import Path

import klayout.db as kdb

from jurna.layout import layers as ly

TRACK = 460
WIRE_W = 300
WIRE_L = 600
CLEAR = 1000              # the cell's outline to the wires


def with_pins(path, nets, out=None):
    """The GDS at path with a met1 wire and pin for each net above its
    outline, each on a track of its own. The synthetic cells carry their
    nets on li labels only, so this gives them the pins that the layout
    check's corridor item reads."""
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    outline = top.bbox()
    first = -(-(outline.left + WIRE_W) // TRACK) * TRACK
    y = outline.top + CLEAR
    for index, net in enumerate(nets):
        box = kdb.Box(first + index * TRACK - WIRE_W // 2, y, first + index * TRACK + WIRE_W // 2, y + WIRE_L)
        for spec in (ly.MET1, ly.MET1_PIN):
            top.shapes(layout.layer(*spec)).insert(box)
        top.shapes(layout.layer(*ly.MET1_LABEL)).insert(kdb.Text(net, kdb.Trans(box.center().x, box.center().y)))
    out = Path(out or path)
    layout.write(str(out))
    return out
