"""ocd_dor4_1 layout: 4-input domino OR in 8 sites.

The front (inverter, foot, precharge, vertical keeper) comes from ocdom.layout.domino.
The four tree devices share F on both sides of each input, and the inputs rise into the
free P area for their contacts, on two rows so that each pin meets a routing track.

    N strip:  Z | inv | VSS | foot | F | A | X | B | F | C | X | D | F
"""

import sys
import tomllib
import pathlib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

from ocdom.layout import ROOT  # noqa: E402
from ocdom.layout.domino import DominoFront, FIRST_INPUT_X, MID_X, PAD_ROWS, PITCH  # noqa: E402

HERE = pathlib.Path(__file__).resolve().parent
CELL = tomllib.loads((HERE / "cell.toml").read_text())
DEVICES = CELL["devices"]

INPUTS = ("A", "B", "C", "D")
INPUT_X = {name: FIRST_INPUT_X + k * PITCH for k, name in enumerate(INPUTS)}
X_CONTACTS = (1.995, 3.015)
F_CONTACTS = (MID_X, 2.505, 3.525)

# input contacts and pins: (contact x, row, pin span, track)
PADS = {"A": (1.825, PAD_ROWS[0], (1.715, 2.09), 1.92),
        "B": (2.25, PAD_ROWS[1], (2.12, 2.48), 2.40),
        "C": (2.76, PAD_ROWS[0], (2.60, 2.96), 2.88),
        "D": (3.27, PAD_ROWS[1], (3.14, 3.50), 3.36)}


def draw(path):
    tree = {DEVICES[f"tree_{name}"]["w"] for name in INPUTS}
    assert tree == {DEVICES["foot"]["w"]}
    front = DominoFront(CELL["name"], CELL["sites"], DEVICES, DEVICES["foot"]["w"])
    front.draw(n_right=3.675, x_end=X_CONTACTS[1] + 0.13)
    cell = front.cell

    # tree gates, contacts and pins
    front.inputs(INPUT_X, PADS)

    # X on the tree
    for x in X_CONTACTS:
        front.x_strap(x, 0.99)

    # F: tree sources and foot drain
    for x in F_CONTACTS:
        cell.contact(x, 0.65)
    cell.box("metal1", F_CONTACTS[0] - 0.13, 0.44, F_CONTACTS[-1] + 0.13, 0.60)
    for x in F_CONTACTS:
        cell.box("metal1", x - 0.13, 0.44, x + 0.13, 0.73)
    cell.label("F", 2.0, 0.52)

    cell.write(path)


if __name__ == "__main__":
    draw(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "gds" / f"{CELL['name']}.gds")
