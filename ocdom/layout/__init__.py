"""Drawing helpers for OCDOM cells on the template in tech/template.toml.

A cell is drawn with klayout.db as plain boxes on the kit's layers. The frame (rails,
taps, NWell, pSD, prBoundary) comes from the template, and each generator adds its
devices, contacts, Metal1 wiring, pins and net labels in um.
"""

import pathlib
import tomllib

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parents[2]
TEMPLATE = tomllib.loads((ROOT / "tech" / "template.toml").read_text())
RULES = TEMPLATE["rules"]


def um(value):
    return int(round(value * 1000))


class CellDrawing:
    def __init__(self, name, sites):
        self.name = name
        self.width = round(sites * TEMPLATE["site"]["width"], 3)
        self.height = TEMPLATE["site"]["height"]
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.layers = {
            key: self.layout.layer(number, datatype)
            for key, (number, datatype) in TEMPLATE["layers"].items()
        }
        self.frame()

    def box(self, layer, x1, y1, x2, y2):
        if x2 <= x1 or y2 <= y1:
            raise ValueError(f"{self.name}: empty {layer} box {x1} {y1} {x2} {y2}")
        self.cell.shapes(self.layers[layer]).insert(db.Box(um(x1), um(y1), um(x2), um(y2)))

    def contact(self, x, y):
        half = RULES["cont"] / 2
        self.box("cont", x - half, y - half, x + half, y + half)

    def label(self, text, x, y):
        self.cell.shapes(self.layers["metal1_label"]).insert(db.Text(text, um(x), um(y)))

    def pin(self, name, x1, y1, x2, y2, label_at=None, labelled=True):
        self.box("metal1", x1, y1, x2, y2)
        self.box("metal1_pin", x1, y1, x2, y2)
        if labelled:
            x, y = label_at or ((x1 + x2) / 2, (y1 + y2) / 2)
            self.label(name, x, y)

    # rails, taps, wells and implants
    def frame(self):
        width, height = self.width, self.height
        rail = TEMPLATE["rail"]
        half = rail["width"] / 2
        for name, y in (("VSS", rail["vss_y"]), ("VDD", rail["vdd_y"])):
            self.pin(name, 0, y - half, width, y + half, label_at=(width / 2, y))

        well = TEMPLATE["nwell"]
        self.box("nwell", -well["overhang"], well["y"][0], width + well["overhang"], well["y"][1])

        psd = TEMPLATE["psd"]
        for low, high in (psd["tap_y"], psd["pmos_y"]):
            self.box("psd", -psd["edge_inset"], low, width + psd["edge_inset"], high)

        tap = TEMPLATE["tap"]
        for low, high in (tap["substrate_activ_y"], tap["well_activ_y"]):
            self.box("activ", 0, low, width, high)
            x = tap["contact_x0"]
            while x < width:
                self.contact(x, (low + high) / 2)
                x = round(x + tap["contact_pitch"], 3)

        self.box("prboundary", 0, 0, width, height)

    def write(self, path):
        path = pathlib.Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        options = db.SaveLayoutOptions()
        options.gds2_write_timestamps = False
        self.layout.write(str(path), options)
