"""ocd_dao22_1 layout: domino AND-OR 2-2 in 9 sites.

The front (two-finger inverter, foot, precharge, vertical keeper) comes from
ocdom.layout.domino.
The two stacks meet at X in the middle, so A1 and B1, the pins for the latest signals,
sit next to X. F is on both outer ends and joined below, and the stack nodes NA and NB
are contacted for their labels.

    N strip:  Z | inv | VSS | foot | F | A2 | NA | A1 | X | B1 | NB | B2 | F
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

FIRST_INPUT_X, MID_X = WideFront.FIRST_INPUT_X, WideFront.MID_X
GATES = ("A2", "A1", "B1", "B2")
GATE_X = {name: FIRST_INPUT_X + k * PITCH for k, name in enumerate(GATES)}
X_CONTACT = FIRST_INPUT_X + 1.5 * PITCH
STACK_NODES = {"NA": FIRST_INPUT_X + 0.5 * PITCH, "NB": FIRST_INPUT_X + 2.5 * PITCH}
F_CONTACTS = (MID_X, FIRST_INPUT_X + 3.5 * PITCH)

# input contacts and pins: (contact x, row, pin span, track)
PADS = {"A2": (2.16, PAD_ROWS[0], (2.05, 2.48), 2.40),
        "A1": (2.665, PAD_ROWS[1], (2.545, 2.96), 2.88),
        "B1": (3.095, PAD_ROWS[0], (2.80, 3.20), 2.88),
        "B2": (3.605, PAD_ROWS[1], (3.28, 3.70), 3.36)}


def draw(path):
    width = DEVICES["foot"]["w"]
    assert {DEVICES[f"tree_{name}"]["w"] for name in GATES} == {width}
    front = WideFront(CELL["name"], CELL["sites"], DEVICES, width)
    front.draw(n_right=F_CONTACTS[1] + 0.15, x_end=X_CONTACT + 0.13)
    cell = front.cell

    # stack gates, contacts and pins
    front.inputs(GATE_X, PADS)

    # X between the stacks, on a narrow strap to leave room for the NA pad
    cell.contact(X_CONTACT, 0.99)
    cell.box("metal1", X_CONTACT - 0.08, 0.86, X_CONTACT + 0.08, WideFront.X_ROW[1])

    # F on both ends, joined below the stacks
    for x in F_CONTACTS:
        cell.contact(x, 0.65)
        cell.box("metal1", x - 0.08, 0.44, x + 0.08, 0.78)
    cell.box("metal1", F_CONTACTS[0] - 0.08, 0.44, F_CONTACTS[1] + 0.08, 0.60)
    cell.label("F", 2.0, 0.52)

    # stack nodes: NA sits under the X row, so its pad is wide and flat
    cell.contact(STACK_NODES["NA"], 0.87)
    cell.box("metal1", STACK_NODES["NA"] - 0.25, 0.78, STACK_NODES["NA"] + 0.25, 0.96)
    cell.label("NA", STACK_NODES["NA"], 0.87)
    cell.contact(STACK_NODES["NB"], 0.96)
    cell.box("metal1", STACK_NODES["NB"] - 0.13, 0.78, STACK_NODES["NB"] + 0.13, 1.14)
    cell.label("NB", STACK_NODES["NB"], 0.96)

    cell.write(path)


if __name__ == "__main__":
    draw(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "gds" / f"{CELL['name']}.gds")
