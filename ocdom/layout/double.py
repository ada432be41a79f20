"""The double-height frame and half-row drawing for OCDOM cells on site ocdom_dh.

A double-height cell is the single-height row with its mirror about y = 3.78 stacked
on top, so the lower half has VSS at y = 0 and the upper half VSS at y = 7.56, and
both share the VDD rail, the well tap and the NWell band in the middle. A generator
draws each half in the coordinates of the single-height row (VSS rail at 0, VDD rail
at 3.78) through a Half, which mirrors the upper half's shapes into place.

    y = 7.56  VSS rail, substrate tap      (upper half, N devices below it)
              pSD, P devices
    y = 3.78  VDD rail, well tap           (NWell band 1.75 to 5.81)
              pSD, P devices
    y = 0     VSS rail, substrate tap      (lower half, N devices above it)
"""

from ocdom.layout import TEMPLATE, CellDrawing

ROW = TEMPLATE["site"]["height"]
DOUBLE = TEMPLATE["double"]


class DoubleDrawing(CellDrawing):
    def __init__(self, name, sites):
        self.lower = Half(self, flipped=False)
        self.upper = Half(self, flipped=True)
        super().__init__(name, sites)
        self.height = DOUBLE["height"]

    # rails, taps, wells and implants of both halves
    def frame(self):
        width = self.width
        half = TEMPLATE["rail"]["width"] / 2
        for y in DOUBLE["vss_rail_y"]:
            self.pin("VSS", 0, y - half, width, y + half, label_at=(width / 2, y))
        y = DOUBLE["vdd_rail_y"]
        self.pin("VDD", 0, y - half, width, y + half, label_at=(width / 2, y))

        overhang = TEMPLATE["nwell"]["overhang"]
        low, high = DOUBLE["nwell"]
        self.box("nwell", -overhang, low, width + overhang, high)

        psd = TEMPLATE["psd"]
        tap = TEMPLATE["tap"]
        for row in (self.lower, self.upper):
            for low, high in (psd["tap_y"], psd["pmos_y"]):
                row.box("psd", -psd["edge_inset"], low, width + psd["edge_inset"], high)
            low, high = tap["substrate_activ_y"]
            row.box("activ", 0, low, width, high)
            row.taps(low, high)

        # the well tap under VDD is shared by both halves
        low, high = tap["well_activ_y"]
        self.box("activ", 0, low, width, high)
        self.lower.taps(low, high)

        self.box("prboundary", 0, 0, width, DOUBLE["height"])


class Half:
    """Drawing in single-row coordinates; the upper half is mirrored about y = 3.78."""

    def __init__(self, drawing, flipped):
        self.drawing = drawing
        self.flipped = flipped

    def y(self, value):
        return round(2 * ROW - value, 3) if self.flipped else value

    def box(self, layer, x1, y1, x2, y2):
        low, high = sorted((self.y(y1), self.y(y2)))
        self.drawing.box(layer, x1, low, x2, high)

    def contact(self, x, y):
        self.drawing.contact(x, self.y(y))

    def via(self, x, y):
        side = 0.19 / 2
        self.drawing.box("via1", x - side, self.y(y) - side, x + side, self.y(y) + side)

    def label(self, text, x, y):
        self.drawing.label(text, x, self.y(y))

    def pin(self, name, x1, y1, x2, y2, label_at=None, labelled=True):
        low, high = sorted((self.y(y1), self.y(y2)))
        if label_at is not None:
            label_at = (label_at[0], self.y(label_at[1]))
        self.drawing.pin(name, x1, low, x2, high, label_at=label_at, labelled=labelled)

    def taps(self, low, high):
        tap = TEMPLATE["tap"]
        x = tap["contact_x0"]
        while x < self.drawing.width:
            self.contact(x, (low + high) / 2)
            x = round(x + tap["contact_pitch"], 3)


def strap(drawing, x, y1, y2):
    """A vertical Metal2 strap between two Via1 landings, in cell coordinates.

    The strap is 0.20 wide and ends 0.145 past each via, which gives the 0.005 side
    and 0.05 end enclosures of M2.c and M2.c1. The Metal1 landings are the caller's.
    """
    low, high = sorted((y1, y2))
    drawing.box("metal2", x - 0.10, low - 0.145, x + 0.10, high + 0.145)
    for y in (low, high):
        drawing.box("via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
