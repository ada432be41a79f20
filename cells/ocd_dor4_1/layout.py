"""ocd_dor4_1 layout: 4-input domino OR in 8 sites.

The N strip holds the output inverter, the foot and the four tree devices with F on
both sides of each input. The P strip holds only the inverter and the precharge, and
ends at X. The keeper is a vertical P device above that X contact, with its gate drawn
horizontally, so the same poly runs on as the jumper to Z and the inputs A to D can
rise into the free P area for their contacts.

    N strip:  Z | inv | VSS | foot | F | A | X | B | F | C | X | D | F
    P strip:  Z | inv | VDD | pre  | X, keeper above to VDD
"""

import sys
import tomllib
import pathlib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

from ocdom.layout import CellDrawing, ROOT  # noqa: E402

HERE = pathlib.Path(__file__).resolve().parent
CELL = tomllib.loads((HERE / "cell.toml").read_text())
DEVICES = CELL["devices"]

# column and contact centres
Z_X, INV_X, RAIL_X, CLK_X, MID_X = 0.295, 0.69, 0.945, 1.20, 1.455
INPUT_X = {"A": 1.74, "B": 2.25, "C": 2.76, "D": 3.27}
X_CONTACTS = (1.995, 3.015)
F_CONTACTS = (MID_X, 2.505, 3.525)

# strip edges
N_BOTTOM, P_BOTTOM = 0.50, 2.06
N_TOP = N_BOTTOM + DEVICES["tree_A"]["w"]
INV_N_TOP = N_BOTTOM + DEVICES["out_n"]["w"]
INV_P_TOP = P_BOTTOM + DEVICES["out_p"]["w"]
P_TOP = P_BOTTOM + DEVICES["precharge"]["w"]

# vertical keeper above the X contact of the P strip
KEEPER_X = (1.305, 1.305 + DEVICES["keeper"]["w"])
KEEPER_NECK = (1.335, 2.61)
KEEPER_GATE = (3.08 - DEVICES["keeper"]["l"], 3.08)
KEEPER_TOP = 3.42

# rows between and above the strips
LOW_ROW = 1.36
HIGH_ROW = 1.82
PAD_ROWS = {"A": 2.49, "B": 2.94, "C": 2.49, "D": 2.94}
PIN_SPANS = {"A": (1.715, 2.09), "B": (2.12, 2.48), "C": (2.60, 2.96), "D": (3.14, 3.50)}
PAD_CONTACT_X = {"A": 1.825, "B": 2.25, "C": 2.76, "D": 3.27}
TRACKS = {"A": 1.92, "B": 2.40, "C": 2.88, "D": 3.36}
JUMPER = (3.32, 3.45)


def draw(path):
    tree = {DEVICES[f"tree_{name}"]["w"] for name in INPUT_X}
    assert tree == {DEVICES["foot"]["w"]}
    cell = CellDrawing(CELL["name"], CELL["sites"])

    # diffusion
    cell.box("activ", 0.145, N_BOTTOM, 0.905, INV_N_TOP)
    cell.box("activ", 0.905, N_BOTTOM, 3.675, N_TOP)
    cell.box("activ", 0.145, P_BOTTOM, INV_X + 0.295, INV_P_TOP)
    cell.box("activ", 0.145, P_BOTTOM, 1.605, P_TOP)
    cell.box("activ", KEEPER_NECK[0], P_BOTTOM, KEEPER_X[1], KEEPER_NECK[1])
    cell.box("activ", KEEPER_X[0], KEEPER_NECK[1], KEEPER_X[1], KEEPER_TOP)

    # gates
    half = 0.065
    cell.box("gatpoly", INV_X - half, N_BOTTOM - 0.18, INV_X + half, INV_P_TOP + 0.18)
    cell.box("gatpoly", CLK_X - half, N_BOTTOM - 0.18, CLK_X + half, P_TOP + 0.18)
    for name, x in INPUT_X.items():
        cell.box("gatpoly", x - half, N_BOTTOM - 0.18, x + half, PAD_ROWS[name] + 0.15)
    cell.box("gatpoly", KEEPER_X[0] - 0.21, KEEPER_GATE[0], KEEPER_X[1] + 0.18, KEEPER_GATE[1])

    # gate contacts
    cell.box("gatpoly", INV_X - 0.15, HIGH_ROW - 0.15, INV_X + 0.15, HIGH_ROW + 0.15)
    cell.contact(INV_X, HIGH_ROW)
    cell.box("gatpoly", 0.935, LOW_ROW - 0.15, 1.235, LOW_ROW + 0.15)
    cell.contact(1.085, LOW_ROW)
    for name, x in PAD_CONTACT_X.items():
        y = PAD_ROWS[name]
        cell.box("gatpoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        cell.contact(x, y)

    # keeper jumper to Z
    cell.box("gatpoly", KEEPER_X[0] - 0.21, KEEPER_GATE[1], KEEPER_X[0] - 0.08, JUMPER[1])
    cell.box("gatpoly", 0.145, JUMPER[0], KEEPER_X[0] - 0.08, JUMPER[1])
    cell.box("gatpoly", 0.145, 3.15, 0.445, JUMPER[1])
    cell.contact(Z_X, 3.30)

    # diffusion contacts
    for x, y in ((Z_X, 0.65), (RAIL_X, 0.65), (Z_X, 2.21), (Z_X, 2.67), (RAIL_X, 2.21),
                 (MID_X, 2.21), (MID_X, 3.27)):
        cell.contact(x, y)
    for x in F_CONTACTS:
        cell.contact(x, 0.65)
    for x in X_CONTACTS:
        cell.contact(x, 0.99)

    # supply straps
    cell.box("metal1", RAIL_X - 0.08, 0, RAIL_X + 0.08, 0.78)
    cell.box("metal1", RAIL_X - 0.13, 2.13, RAIL_X + 0.13, 3.78)
    cell.box("metal1", MID_X - 0.13, 3.19, MID_X + 0.13, 3.78)

    # X: inverter gate, precharge and keeper drain, n-tree tops
    cell.box("metal1", 0.61, HIGH_ROW - 0.13, X_CONTACTS[1] + 0.13, HIGH_ROW + 0.13)
    cell.box("metal1", MID_X - 0.08, HIGH_ROW, MID_X + 0.08, 2.34)
    for x in X_CONTACTS:
        cell.box("metal1", x - 0.13, 0.91, x + 0.13, HIGH_ROW)
    cell.label("X", 1.20, HIGH_ROW)

    # F: tree sources and foot drain
    cell.box("metal1", F_CONTACTS[0] - 0.13, 0.44, F_CONTACTS[-1] + 0.13, 0.60)
    for x in F_CONTACTS:
        cell.box("metal1", x - 0.13, 0.44, x + 0.13, 0.73)
    cell.label("F", 2.0, 0.52)

    # pins
    cell.pin("CLK", 0.80, 1.10, 1.17, 1.49, label_at=(0.96, 1.26))
    for name, (left, right) in PIN_SPANS.items():
        y = PAD_ROWS[name]
        cell.pin(name, left, y - 0.13, right, y + 0.13, label_at=(TRACKS[name], y))
    cell.pin("Z", Z_X - 0.13, 0.52, Z_X + 0.13, 3.38, label_at=(Z_X, 1.68))
    cell.pin("Z", Z_X - 0.13, 2.13, 0.56, 2.96, labelled=False)

    cell.write(path)


if __name__ == "__main__":
    draw(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "gds" / f"{CELL['name']}.gds")
