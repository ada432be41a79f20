"""The fronts of a footed domino cell with a vertical keeper, shared by the cell generators.

A front holds everything left of the n-tree: the output inverter, the clocked foot and
precharge, the keeper drawn vertically above the X contact of the P strip, and the CLK and
Z pins. The P strip ends at that X contact, so the n-tree's inputs can rise into the free P
area for their contacts. A generator draws the n-tree to the right of the foot's drain F.

DominoFront is the narrow front, with one output finger of at most 0.90 um under the
keeper's poly jumper to Z and a tree of 0.58 to 0.66 um under the CLK pad. ocd_dor4_1 keeps
it, because it sits on its area bound at 8 sites. WideFront is 0.33 um wider and takes a
two-finger output PMOS and a tree up to 0.94 um.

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


class TreeFront:
    """What every front gives the generator of its n-tree."""

    x_top = HIGH_ROW

    def input_gate(self, x, pad_y, pad_x=None):
        """A tree gate from below the N strip up to its contact in the P area."""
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
        """An X contact on the n-tree, strapped up to the row that carries X."""
        self.cell.contact(x, contact_y)
        self.cell.box("metal1", x - 0.13, contact_y - 0.08, x + 0.13, self.x_top)


class DominoFront(TreeFront):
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


# the wide front

class WideFront(TreeFront):
    """A front with a two-finger output PMOS and a tree up to the N region's full height.

    The output PMOS takes two fingers either side of Z, so its total width is twice the
    finger height. The keeper gate reaches Z over a Metal2 jumper, because the VDD strap
    between the inverter and the precharge leaves no Metal1 or poly path that keeps off
    the output PMOS. X runs on Metal1 low across the N strip, under the CLK contact, and Z
    turns round the left of the channel to leave room for the X contact on the inverter gate.

        N strip:  Z | inv | VSS | foot | F | n-tree ...
        P strip:  VDD | out | Z | out | VDD | pre | X, keeper above to VDD
    """

    VDD_X, LEFT_X, Z_X, INV_X, RAIL_X, CLK_X, MID_X = 0.26, 0.515, 0.77, 1.025, 1.28, 1.535, 1.79
    FIRST_INPUT_X = 2.075
    X_ROW = (1.14, 1.30)
    x_top = X_ROW[1]
    CLK_CONTACT = (1.45, 1.66)
    N_TOP_MAX = 1.44
    P_TOP_MAX = 2.96
    # keeper gate pad right of the neck, which a tree pad in the upper row must clear by 0.18 um
    KEEPER_PAD_X = 2.16

    def __init__(self, name, sites, devices, tree_width):
        self.devices = devices
        self.n_top = N_BOTTOM + tree_width
        self.finger = devices["out_p"]["w"] / 2
        if self.n_top > self.N_TOP_MAX + 1e-9:
            raise ValueError(f"{name}: tree width {tree_width} reaches past the N region")
        if P_BOTTOM + self.finger > self.P_TOP_MAX + 1e-9:
            raise ValueError(f"{name}: output PMOS {devices['out_p']['w']} does not fit in two fingers")
        self.cell = CellDrawing(name, sites)

    @property
    def keeper_pad_y(self):
        return 3.08 - self.devices["keeper"]["l"] + 0.15

    def draw(self, n_right, x_end):
        """n_right: right edge of the N strip; x_end: right end of the X row."""
        cell, devices = self.cell, self.devices
        vdd_x, left_x, z_x, inv_x, rail_x, clk_x, mid_x = (
            self.VDD_X, self.LEFT_X, self.Z_X, self.INV_X, self.RAIL_X, self.CLK_X, self.MID_X)
        inv_n_top = N_BOTTOM + devices["out_n"]["w"]
        inv_p_top = P_BOTTOM + self.finger
        p_top = P_BOTTOM + devices["precharge"]["w"]
        keeper = (mid_x - 0.15, mid_x - 0.15 + devices["keeper"]["w"])
        keeper_gate = (3.08 - devices["keeper"]["l"], 3.08)
        foot_source = clk_x - HALF_GATE - 0.23
        x_low, x_high = self.X_ROW

        # diffusion
        cell.box("activ", z_x - 0.15, N_BOTTOM, foot_source, inv_n_top)
        cell.box("activ", foot_source, N_BOTTOM, n_right, self.n_top)
        cell.box("activ", 0.11, P_BOTTOM, inv_x + HALF_GATE + 0.23, inv_p_top)
        cell.box("activ", 0.11, P_BOTTOM, mid_x + 0.15, p_top)
        cell.box("activ", mid_x - 0.12, P_BOTTOM, keeper[1], KEEPER_NECK[1])
        cell.box("activ", keeper[0], KEEPER_NECK[1], keeper[1], KEEPER_TOP)

        # gates: the left finger stops above the channel, joined to the inverter gate by a bar
        cell.box("gatpoly", left_x - HALF_GATE, x_high + 0.01, left_x + HALF_GATE, inv_p_top + 0.18)
        cell.box("gatpoly", inv_x - HALF_GATE, N_BOTTOM - 0.18, inv_x + HALF_GATE, inv_p_top + 0.18)
        cell.box("gatpoly", left_x - HALF_GATE, x_high + 0.01, inv_x + HALF_GATE, x_high + 0.14)
        cell.box("gatpoly", clk_x - HALF_GATE, N_BOTTOM - 0.18, clk_x + HALF_GATE, p_top + 0.18)
        cell.box("gatpoly", keeper[0] - 0.18, keeper_gate[0], self.KEEPER_PAD_X + 0.15, keeper_gate[1])

        # gate contacts: X on the inverter gate, CLK, keeper gate
        x_contact = (inv_x - 0.005, (x_low + x_high) / 2)
        cell.box("gatpoly", x_contact[0] - 0.15, x_contact[1] - 0.15, x_contact[0] + 0.15, x_contact[1] + 0.15)
        cell.contact(*x_contact)
        clk = self.CLK_CONTACT
        cell.box("gatpoly", clk[0] - 0.15, clk[1] - 0.15, clk_x + HALF_GATE, clk[1] + 0.15)
        cell.contact(*clk)
        pad_y = self.keeper_pad_y
        cell.box("gatpoly", self.KEEPER_PAD_X - 0.15, keeper_gate[0], self.KEEPER_PAD_X + 0.15, keeper_gate[0] + 0.30)
        cell.contact(self.KEEPER_PAD_X, pad_y)

        # diffusion contacts
        for x, y in ((z_x, 0.65), (rail_x, 0.65), (vdd_x, 2.21), (vdd_x, 2.67), (z_x, 2.21), (z_x, 2.67),
                     (rail_x, 2.21), (mid_x, 2.21), (mid_x, 3.27)):
            cell.contact(x, y)

        # supply straps
        cell.box("metal1", rail_x - 0.08, 0, rail_x + 0.08, 0.78)
        cell.box("metal1", vdd_x - 0.08, 2.08, vdd_x + 0.08, 3.78)
        cell.box("metal1", rail_x - 0.13, 2.13, rail_x + 0.13, 3.78)
        cell.box("metal1", mid_x - 0.08, 3.14, mid_x + 0.08, 3.78)

        # X: inverter gate, precharge and keeper drain, tree
        cell.box("metal1", x_contact[0] - 0.13, x_low, x_end, x_high)
        cell.box("metal1", mid_x - 0.08, x_low, mid_x + 0.08, 2.34)
        cell.label("X", mid_x, 1.60)

        # keeper gate to Z on Metal2
        cell.box("metal1", z_x - 0.105, pad_y - 0.145, z_x + 0.105, pad_y + 0.145)
        cell.box("metal1", self.KEEPER_PAD_X - 0.11, pad_y - 0.19, self.KEEPER_PAD_X + 0.15, pad_y + 0.18)
        for x in (z_x, self.KEEPER_PAD_X):
            cell.box("via1", x - 0.095, pad_y - 0.095, x + 0.095, pad_y + 0.095)
        cell.box("metal2", z_x - 0.145, pad_y - 0.10, self.KEEPER_PAD_X + 0.145, pad_y + 0.10)

        # pins: Z turns round the left of the channel
        cell.pin("CLK", 1.10, clk[1] - 0.13, clk[0] + 0.08, clk[1] + 0.29, label_at=clk)
        cell.pin("Z", 0.275, 0.57, z_x + 0.13, 0.73, label_at=(0.48, 0.65))
        cell.pin("Z", 0.275, 0.57, 0.435, 1.90, labelled=False)
        cell.pin("Z", 0.275, 1.74, z_x + 0.08, 1.90, labelled=False)
        cell.pin("Z", z_x - 0.08, 1.74, z_x + 0.08, pad_y, labelled=False)
