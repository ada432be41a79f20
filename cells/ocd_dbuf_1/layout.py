"""ocd_dbuf_1 layout: domino buffer in 6 sites.

The front (two-finger inverter, foot, precharge, vertical keeper) comes from
ocdom.layout.domino, and the tree is the one device A between F and X.

    N strip:  Z | inv | VSS | foot | F | A | X
"""

import sys
import tomllib
import pathlib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

from ocdom.layout import ROOT  # noqa: E402
from ocdom.layout.domino import PAD_ROWS, PITCH, WideFront  # noqa: E402

HERE = pathlib.Path(__file__).resolve().parent
CELL = tomllib.loads((HERE / "cell.toml").read_text())
DEVICES = CELL["devices"]

A_X = WideFront.FIRST_INPUT_X
X_CONTACT = A_X + PITCH / 2

# input contact and pin: (contact x, row, pin span, track)
PADS = {"A": (2.16, PAD_ROWS[0], (2.05, 2.48), 2.40)}


def draw(path):
    width = DEVICES["foot"]["w"]
    assert DEVICES["tree_A"]["w"] == width
    front = WideFront(CELL["name"], CELL["sites"], DEVICES, width)
    front.draw(n_right=X_CONTACT + 0.15, x_end=X_CONTACT + 0.13)
    cell = front.cell

    front.inputs({"A": A_X}, PADS)
    front.x_strap(X_CONTACT, 0.99)

    # F: label pad on the foot drain
    cell.contact(WideFront.MID_X, 0.73)
    cell.box("metal1", WideFront.MID_X - 0.13, 0.58, WideFront.MID_X + 0.13, 0.94)
    cell.label("F", WideFront.MID_X, 0.73)

    cell.write(path)


if __name__ == "__main__":
    draw(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "gds" / f"{CELL['name']}.gds")
