"""ocd_dand2_1 layout: 2-input domino AND in 7 sites.

The front (two-finger inverter, foot, precharge, vertical keeper) comes from
ocdom.layout.domino. The stack runs from F through B and A to X, so A, the pin for the
latest signal, is next to X. The node N1 between them is contacted for its label.

    N strip:  Z | inv | VSS | foot | F | B | N1 | A | X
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

FIRST = WideFront.FIRST_INPUT_X
GATE_X = {"B": FIRST, "A": FIRST + PITCH}
N1_X = FIRST + PITCH / 2
X_CONTACT = FIRST + 1.5 * PITCH

# input contacts and pins: (contact x, row, pin span, track)
PADS = {"B": (2.16, PAD_ROWS[0], (2.05, 2.48), 2.40),
        "A": (2.665, PAD_ROWS[1], (2.545, 2.96), 2.88)}


def draw(path):
    width = DEVICES["foot"]["w"]
    assert DEVICES["tree_A"]["w"] == DEVICES["tree_B"]["w"] == width
    front = WideFront(CELL["name"], CELL["sites"], DEVICES, width)
    front.draw(n_right=X_CONTACT + 0.15, x_end=X_CONTACT + 0.13)
    cell = front.cell

    # stack gates, contacts and pins
    front.inputs(GATE_X, PADS)

    # X at the top of the stack
    front.x_strap(X_CONTACT, 0.99)

    # F and N1: label pads
    for name, x in (("F", WideFront.MID_X), ("N1", N1_X)):
        cell.contact(x, 0.73)
        cell.box("metal1", x - 0.13, 0.58, x + 0.13, 0.94)
        cell.label(name, x, 0.73)

    cell.write(path)


if __name__ == "__main__":
    draw(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "gds" / f"{CELL['name']}.gds")
