"""ocd_dbuf_1 layout: domino buffer in 5 sites.

Three poly columns serve both diffusion strips. Column 1 is the output inverter (gate X),
column 2 is CLK (foot below, precharge above), and column 3 is A below and the keeper
above. The keeper gate reaches Z over a poly jumper above the P diffusion, because the X
strap lies between them on Metal1.

    N strip:  Z | inv | VSS | foot | F | A      | X
    P strip:  Z | inv | VDD | pre  | X | keeper | VDD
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
Z_X, INV_X, RAIL_X, CLK_X, MID_X, A_X, XN_X, VDDP_X = 0.295, 0.69, 0.945, 1.20, 1.455, 1.71, 2.105, 2.14
KEEPER = (1.645, 1.645 + DEVICES["keeper"]["l"])

# strip edges
N_BOTTOM, P_BOTTOM = 0.50, 2.06
N_TOP = N_BOTTOM + DEVICES["tree_A"]["w"]
INV_N_TOP = N_BOTTOM + DEVICES["out_n"]["w"]
INV_P_TOP = P_BOTTOM + DEVICES["out_p"]["w"]
P_TOP = P_BOTTOM + DEVICES["precharge"]["w"]

# rows in the channel between the strips
LOW_ROW = 1.24
HIGH_ROW = 1.82
JUMPER = (3.32, 3.45)


def draw(path):
    assert DEVICES["foot"]["w"] == DEVICES["tree_A"]["w"]
    assert DEVICES["keeper"]["w"] == DEVICES["precharge"]["w"]
    cell = CellDrawing(CELL["name"], CELL["sites"])

    # diffusion
    cell.box("activ", 0.145, N_BOTTOM, 2.255, INV_N_TOP)
    cell.box("activ", CLK_X - 0.295, N_BOTTOM, 2.255, N_TOP)
    cell.box("activ", 0.145, P_BOTTOM, INV_X + 0.295, INV_P_TOP)
    cell.box("activ", 0.145, P_BOTTOM, 2.29, P_TOP)

    # gates
    half = 0.065
    cell.box("gatpoly", INV_X - half, N_BOTTOM - 0.18, INV_X + half, INV_P_TOP + 0.18)
    cell.box("gatpoly", CLK_X - half, N_BOTTOM - 0.18, CLK_X + half, P_TOP + 0.18)
    cell.box("gatpoly", A_X - half, N_BOTTOM - 0.18, A_X + half, LOW_ROW + 0.15)
    cell.box("gatpoly", KEEPER[0], P_BOTTOM - 0.18, KEEPER[1], JUMPER[1])

    # gate contacts
    cell.box("gatpoly", INV_X - 0.15, HIGH_ROW - 0.15, INV_X + 0.15, HIGH_ROW + 0.15)
    cell.contact(INV_X, HIGH_ROW)
    cell.box("gatpoly", 0.935, LOW_ROW - 0.15, 1.235, LOW_ROW + 0.15)
    cell.contact(1.085, LOW_ROW)
    cell.box("gatpoly", A_X - 0.15, LOW_ROW - 0.15, A_X + 0.15, LOW_ROW + 0.15)
    cell.contact(A_X, LOW_ROW)

    # keeper jumper to Z
    cell.box("gatpoly", 0.145, JUMPER[0], KEEPER[1], JUMPER[1])
    cell.box("gatpoly", 0.145, 3.15, 0.445, JUMPER[1])
    cell.contact(Z_X, 3.30)

    # diffusion contacts
    for x, y in ((Z_X, 0.65), (RAIL_X, 0.65), (MID_X, 0.76), (XN_X, 0.76),
                 (Z_X, 2.21), (Z_X, 2.67), (RAIL_X, 2.21), (MID_X, 2.21), (VDDP_X, 2.21)):
        cell.contact(x, y)

    # supply straps
    cell.box("metal1", RAIL_X - 0.08, 0, RAIL_X + 0.08, 0.78)
    cell.box("metal1", RAIL_X - 0.13, 2.13, RAIL_X + 0.13, 3.78)
    cell.box("metal1", VDDP_X - 0.13, 2.13, VDDP_X + 0.13, 3.78)

    # X: inverter gate, precharge drain, n-tree top
    cell.box("metal1", 0.61, HIGH_ROW - 0.13, XN_X + 0.08, HIGH_ROW + 0.13)
    cell.box("metal1", MID_X - 0.08, HIGH_ROW, MID_X + 0.08, 2.34)
    cell.box("metal1", XN_X - 0.08, 0.63, XN_X + 0.08, HIGH_ROW)
    cell.label("X", 1.20, HIGH_ROW)

    # F: label pad on the foot drain
    cell.box("metal1", MID_X - 0.13, 0.55, MID_X + 0.13, 0.91)
    cell.label("F", MID_X, 0.73)

    # pins
    cell.pin("CLK", 0.80, LOW_ROW - 0.13, 1.17, LOW_ROW + 0.16, label_at=(0.96, LOW_ROW))
    cell.pin("A", 1.35, LOW_ROW - 0.13, 1.845, LOW_ROW + 0.16, label_at=(1.44, LOW_ROW))
    cell.pin("Z", Z_X - 0.13, 0.52, Z_X + 0.13, 3.38, label_at=(Z_X, 1.68))
    cell.pin("Z", Z_X - 0.13, 2.13, 0.56, 2.96, labelled=False)

    cell.write(path)


if __name__ == "__main__":
    draw(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "gds" / f"{CELL['name']}.gds")
