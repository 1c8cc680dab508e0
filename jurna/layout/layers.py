import klayout.db as kdb

GRID = 5  # nm

# SKY130 GDS layer and datatype
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLY_RES = (66, 13)       # poly resistor body, contact edge to contact edge
LICON = (66, 44)
NPC = (95, 20)
LI = (67, 20)
LI_LABEL = (67, 5)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
MET1_PIN = (68, 16)
VIA1 = (68, 44)
MET2 = (69, 20)
MET2_LABEL = (69, 5)
MET2_PIN = (69, 16)
VIA2 = (69, 44)
MET3 = (70, 20)
MET3_LABEL = (70, 5)
MET3_PIN = (70, 16)
VIA3 = (70, 44)
MET4 = (71, 20)
MET4_LABEL = (71, 5)
MET4_PIN = (71, 16)
CAPM = (89, 44)           # MIM top plate over met3
NSDM = (93, 44)
PSDM = (94, 20)
RPM = (86, 20)            # P+ poly resistor implant
LVTN = (125, 44)
HVI = (75, 20)            # thick oxide
LVID = (81, 60)           # native device marker
BOUNDARY = (235, 4)

PIN_LAYERS = {MET1: (MET1_PIN, MET1_LABEL), MET2: (MET2_PIN, MET2_LABEL), MET3: (MET3_PIN, MET3_LABEL),
              MET4: (MET4_PIN, MET4_LABEL)}


class Canvas:
    """One cell being drawn, in integer nanometres."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def layer(self, spec):
        return self.layout.layer(*spec)

    def box(self, spec, x1, y1, x2, y2):
        for value in (x1, y1, x2, y2):
            if value % GRID:
                raise ValueError(f"{value} nm is off the {GRID} nm grid on layer {spec}")
        if x2 <= x1 or y2 <= y1:
            raise ValueError(f"empty box on layer {spec}: {x1} {y1} {x2} {y2}")
        self.cell.shapes(self.layer(spec)).insert(kdb.Box(x1, y1, x2, y2))

    def pin(self, spec, name, x1, y1, x2, y2):
        pin_layer, label_layer = PIN_LAYERS[spec]
        self.box(spec, x1, y1, x2, y2)
        self.box(pin_layer, x1, y1, x2, y2)
        centre = kdb.Trans(snap((x1 + x2) // 2), snap((y1 + y2) // 2))
        self.cell.shapes(self.layer(label_layer)).insert(kdb.Text(name, centre))

    def label(self, spec, name, x, y):
        """A net name on a wire, with no pin."""
        _, label_layer = PIN_LAYERS[spec]
        self.cell.shapes(self.layer(label_layer)).insert(kdb.Text(name, kdb.Trans(snap(x), snap(y))))


def snap(value):
    return GRID * round(value / GRID)


def new_layout():
    layout = kdb.Layout()
    layout.dbu = 0.001
    return layout
