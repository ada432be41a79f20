"""The front of a footed domino cell with a vertical keeper, shared by the cell generators.

The front holds everything left of the n-tree: the output inverter (column 1), the clocked
foot and precharge (column 2), the keeper drawn vertically above the X contact of the P
strip, its poly running on as the jumper to Z, and the CLK and Z pins. The P strip ends at
that X contact, so the n-tree's inputs can rise into the free P area for their contacts.
A generator draws the n-tree to the right of the foot's drain F at x = MID_X.

    N strip:  Z | inv | VSS | foot | F | n-tree ...
    P strip:  Z | inv | VDD | pre  | X, keeper above to VDD
"""

from ocdom.layout import CellDrawing

# column and contact centres
Z_X, INV_X, RAIL_X, CLK_X, MID_X = 0.295, 0.69, 0.945, 1.20, 1.455
FIRST_INPUT_X = 1.74
PITCH = 0.51

# strip edges and rows
N_BOTTOM, P_BOTTOM = 0.50, 2.06
HIGH_ROW = 1.82
PAD_ROWS = (2.49, 2.94)
JUMPER = (3.32, 3.45)
KEEPER_X0 = 1.305
KEEPER_NECK = (1.335, 2.61)
KEEPER_TOP = 3.42
HALF_GATE = 0.065


class DominoFront:
    def __init__(self, name, sites, devices, tree_width):
        self.devices = devices
        self.n_top = N_BOTTOM + tree_width
        self.low_row = self.n_top + 0.22
        if not 1.30 <= self.low_row <= 1.38:
            raise ValueError(f"{name}: tree width {tree_width} leaves no room for the CLK pad")
        self.cell = CellDrawing(name, sites)

    def draw(self, n_right, x_end):
        """n_right: right edge of the N strip; x_end: right end of the X run in the high row."""
        cell, devices = self.cell, self.devices
        inv_n_top = N_BOTTOM + devices["out_n"]["w"]
        inv_p_top = P_BOTTOM + devices["out_p"]["w"]
        p_top = P_BOTTOM + devices["precharge"]["w"]
        keeper = (KEEPER_X0, KEEPER_X0 + devices["keeper"]["w"])
        keeper_gate = (3.08 - devices["keeper"]["l"], 3.08)

        # diffusion
        cell.box("activ", 0.145, N_BOTTOM, 0.905, inv_n_top)
        cell.box("activ", 0.905, N_BOTTOM, n_right, self.n_top)
        cell.box("activ", 0.145, P_BOTTOM, INV_X + 0.295, inv_p_top)
        cell.box("activ", 0.145, P_BOTTOM, 1.605, p_top)
        cell.box("activ", KEEPER_NECK[0], P_BOTTOM, keeper[1], KEEPER_NECK[1])
        cell.box("activ", keeper[0], KEEPER_NECK[1], keeper[1], KEEPER_TOP)

        # gates
        cell.box("gatpoly", INV_X - HALF_GATE, N_BOTTOM - 0.18, INV_X + HALF_GATE, inv_p_top + 0.18)
        cell.box("gatpoly", CLK_X - HALF_GATE, N_BOTTOM - 0.18, CLK_X + HALF_GATE, p_top + 0.18)
        cell.box("gatpoly", keeper[0] - 0.21, keeper_gate[0], keeper[1] + 0.18, keeper_gate[1])

        # gate contacts
        cell.box("gatpoly", INV_X - 0.15, HIGH_ROW - 0.15, INV_X + 0.15, HIGH_ROW + 0.15)
        cell.contact(INV_X, HIGH_ROW)
        cell.box("gatpoly", 0.935, self.low_row - 0.15, 1.235, self.low_row + 0.15)
        cell.contact(1.085, self.low_row)

        # keeper jumper to Z
        cell.box("gatpoly", keeper[0] - 0.21, keeper_gate[1], keeper[0] - 0.08, JUMPER[1])
        cell.box("gatpoly", 0.145, JUMPER[0], keeper[0] - 0.08, JUMPER[1])
        cell.box("gatpoly", 0.145, 3.15, 0.445, JUMPER[1])
        cell.contact(Z_X, 3.30)

        # diffusion contacts
        for x, y in ((Z_X, 0.65), (RAIL_X, 0.65), (Z_X, 2.21), (Z_X, 2.67), (RAIL_X, 2.21),
                     (MID_X, 2.21), (MID_X, 3.27)):
            cell.contact(x, y)

        # supply straps
        cell.box("metal1", RAIL_X - 0.08, 0, RAIL_X + 0.08, 0.78)
        cell.box("metal1", RAIL_X - 0.13, 2.13, RAIL_X + 0.13, 3.78)
        cell.box("metal1", MID_X - 0.13, 3.19, MID_X + 0.13, 3.78)

        # X: inverter gate, precharge and keeper drain
        cell.box("metal1", 0.61, HIGH_ROW - 0.13, x_end, HIGH_ROW + 0.13)
        cell.box("metal1", MID_X - 0.08, HIGH_ROW, MID_X + 0.08, 2.34)
        cell.label("X", 1.20, HIGH_ROW)

        # pins
        cell.pin("CLK", 0.80, self.low_row - 0.26, 1.17, self.low_row + 0.13, label_at=(0.96, 1.26))
        cell.pin("Z", Z_X - 0.13, 0.52, Z_X + 0.13, 3.38, label_at=(Z_X, 1.68))
        cell.pin("Z", Z_X - 0.13, 2.13, 0.56, 2.96, labelled=False)

    def input_gate(self, x, pad_y, pad_x=None):
        """A tree gate from below the N strip up to its contact above the high row."""
        cell = self.cell
        pad_x = x if pad_x is None else pad_x
        cell.box("gatpoly", x - HALF_GATE, N_BOTTOM - 0.18, x + HALF_GATE, pad_y + 0.15)
        cell.box("gatpoly", pad_x - 0.15, pad_y - 0.15, pad_x + 0.15, pad_y + 0.15)
        cell.contact(pad_x, pad_y)

    def inputs(self, gate_x, pads):
        """Tree gates with their contacts and pins; pads maps a pin to (contact x, row, span, track)."""
        for name, (pad_x, row, (left, right), track) in pads.items():
            self.input_gate(gate_x[name], row, pad_x)
            self.cell.pin(name, left, row - 0.13, right, row + 0.13, label_at=(track, row))

    def x_strap(self, x, contact_y):
        """An X contact on the n-tree, strapped up to the high row."""
        self.cell.contact(x, contact_y)
        self.cell.box("metal1", x - 0.13, contact_y - 0.08, x + 0.13, HIGH_ROW)
