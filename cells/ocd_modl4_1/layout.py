"""ocd_modl4_1 layout: 4-bit multiple-output domino carry chain on the double-height site.

The lower half holds the whole discharge path in one N strip: the foot and CI blocks, then
one slice per bit with PROPk and GENk around Xk. Each Xk leaves its slice on Metal1 to a
precharge stub under the shared CLK line, and on a Metal2 strap to the upper half, where
the same slice holds the output inverter of Gk and its keeper, drawn as in the
single-height front. F runs along the bottom of the strip, and each Xk steps on to the
next slice on a Metal1 jumper along the top.

    upper:               G1 inv, keeper | G2 inv, keeper | G3 ... | G4 ...
    lower P:  CLK CI  pre X0 | PROP1 pre X1 GEN1 | PROP2 pre X2 GEN2 | ...
    lower N:  VSS F VSS F X0 F X0 |PROP1| X1 |GEN1| F  X1 |PROP2| X2 |GEN2| F ...
"""

import sys
import tomllib
import pathlib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

from ocdom.layout import ROOT  # noqa: E402
from ocdom.layout.double import DoubleDrawing, strap  # noqa: E402

HERE = pathlib.Path(__file__).resolve().parent
CELL = tomllib.loads((HERE / "cell.toml").read_text())
DEVICES = CELL["devices"]

PITCH = 0.51
HALF_GATE = 0.065
HALF_CONT = 0.08
END = 0.13

# N strip and its two contact rows
N_BOTTOM, N_TOP = 0.50, 1.40
LOW, HIGH = 0.65, 1.25

# block of foot and CI, regions R1..R7 (R7 is the first slice's X0)
R1 = 0.695
REGIONS = [round(R1 + k * PITCH, 3) for k in range(7)]
GATES = [round(x + PITCH / 2, 3) for x in REGIONS[:6]]
BAR = (1.58, 1.71)

# slices, one per bit, each 1.92 um so that its pins fall on the routing tracks
SLICE = 1.92
FIRST_SLICE = round(REGIONS[6] - 0.69, 3)

# pads and pins in the lower P area
PAD_ROW, GEN_ROW = 2.10, 1.68

# precharge stubs under the CLK line
STUB_BOTTOM, STUB_TOP = 2.61, 3.42
STUB_DRAIN, STUB_SOURCE = 2.76, 3.27
CLK_LINE = (2.95, 3.08)

# upper slice: single-height front coordinates
Z_X, INV_X, RAIL_X, MID_X = 0.295, 0.69, 0.945, 1.455
P_BOTTOM, HIGH_ROW = 2.06, 1.82
JUMPER = (3.32, 3.45)
KEEPER = (1.305, 1.605)
KEEPER_TOP = 3.42
LANDING_X = 1.38


def width(name, bit=None):
    value = DEVICES[name]["w"]
    return value[bit] if isinstance(value, list) else value


def origin(bit):
    return round(FIRST_SLICE + bit * SLICE, 3)


def landing(half, x, y):
    """A Metal1 pad for a Via1, 0.30 by 0.31."""
    half.box("metal1", x - 0.15, y - 0.155, x + 0.15, y + 0.155)


# lower half

def draw_strip(drawing):
    """The block and the first slice share one island; every other slice has its own."""
    lower = drawing.lower
    lower.box("activ", R1 - 0.15, N_BOTTOM, origin(0) + 1.86, N_TOP)
    for bit in range(1, 4):
        lower.box("activ", origin(bit) + 0.54, N_BOTTOM, origin(bit) + 1.86, N_TOP)
    return origin(3) + 1.71


def vertical_gate(half, x, bottom, top):
    half.box("gatpoly", x - HALF_GATE, bottom, x + HALF_GATE, top)


def pad(half, x, y, left=None, right=None):
    """A poly pad with its contact, widened to left or right to meet a gate."""
    half.box("gatpoly", min(x - 0.15, left if left is not None else x), y - 0.15,
             max(x + 0.15, right if right is not None else x), y + 0.15)
    half.contact(x, y)


def draw_lower(drawing):
    lower = drawing.lower
    last_f = draw_strip(drawing)

    # block gates: foot and CI fingers joined by bars
    for x in GATES:
        vertical_gate(lower, x, N_BOTTOM - 0.18, BAR[1])
    lower.box("gatpoly", GATES[0] - HALF_GATE, BAR[0], GATES[2] + HALF_GATE, BAR[1])
    lower.box("gatpoly", GATES[3] - HALF_GATE, BAR[0], GATES[5] + HALF_GATE, BAR[1])

    # CLK riser to the precharge line, with its pad and pin
    clk_x = GATES[1]
    vertical_gate(lower, clk_x, BAR[1], CLK_LINE[1])
    pad(lower, clk_x, PAD_ROW)
    lower.pin("CLK", 1.33, PAD_ROW - 0.18, 1.59, PAD_ROW + 0.18)

    # CI pad left of its bar, over the F region R4
    ci_x = REGIONS[3]
    vertical_gate(lower, GATES[3], BAR[1], PAD_ROW + 0.15)
    pad(lower, ci_x, PAD_ROW, right=GATES[3] + HALF_GATE)
    lower.pin("CI", 1.84, PAD_ROW - 0.13, 2.355, PAD_ROW + 0.13)

    # block contacts: VSS R1 and R3, F R2 R4 R6 below, X0 R5 R7 above
    vss, f, x0 = (REGIONS[0], REGIONS[2]), (REGIONS[1], REGIONS[3], REGIONS[5]), (REGIONS[4], REGIONS[6])
    lower.contact(vss[0], LOW)
    for x in vss:
        lower.contact(x, HIGH)
    for x in f:
        lower.contact(x, LOW)
    for x in x0:
        lower.contact(x, HIGH)
    lower.box("metal1", vss[0] - HALF_CONT, 0, vss[0] + HALF_CONT, HIGH + END)
    lower.box("metal1", vss[0] - END, HIGH - 0.08, vss[1] + END, HIGH + 0.08)

    # F along the bottom of the strip, to the last slice
    lower.box("metal1", f[0] - END, LOW - 0.08, last_f + END, LOW + 0.08)
    drawing.label("F", f[0], LOW)

    # X0 along the top, on to the first slice
    lower.box("metal1", x0[0] - END, HIGH - 0.08, x0[1] + END, HIGH + 0.08)
    drawing.label("X0", x0[1], HIGH)

    # slices
    stubs = [x0[0]]
    for bit in range(4):
        o = origin(bit)
        start, prop, middle, gen, foot = (o + 0.69, o + 0.945, o + 1.20, o + 1.455, o + 1.71)
        name = str(bit + 1)
        for x in (start, middle) if bit else (middle,):
            lower.contact(x, HIGH)
        lower.contact(foot, LOW)

        # PROP pad over the start column, GEN pad over the F column
        vertical_gate(lower, prop, N_BOTTOM - 0.18, PAD_ROW + 0.15)
        pad(lower, start, PAD_ROW, right=prop + HALF_GATE)
        lower.pin(f"PROP{name}", o + 0.61, PAD_ROW - 0.18, o + 0.87, PAD_ROW + 0.18)
        vertical_gate(lower, gen, N_BOTTOM - 0.18, GEN_ROW + 0.15)
        pad(lower, foot, GEN_ROW, left=gen - HALF_GATE)
        lower.pin(f"GEN{name}", o + 1.58, GEN_ROW - 0.13, o + 2.295, GEN_ROW + 0.13)

        # Xk up to its precharge stub, and on to the next slice
        lower.box("metal1", middle - HALF_CONT, HIGH - END, middle + HALF_CONT, STUB_DRAIN + END)
        if bit < 3:
            lower.box("metal1", middle - END, HIGH - 0.08, origin(bit + 1) + 0.69 + END, HIGH + 0.08)
        else:
            lower.box("metal1", middle - END, HIGH - 0.08, middle + END, HIGH + 0.08)
        stubs.append(middle)

    # X0 rises at R5 to its stub
    lower.box("metal1", x0[0] - HALF_CONT, HIGH - END, x0[0] + HALF_CONT, STUB_DRAIN + END)

    # precharge stubs and the CLK line across them
    for x in stubs:
        half_w = width("precharge") / 2
        lower.box("activ", x - half_w, STUB_BOTTOM, x + half_w, STUB_TOP)
        lower.contact(x, STUB_DRAIN)
        lower.contact(x, STUB_SOURCE)
        lower.box("metal1", x - HALF_CONT, STUB_SOURCE - END, x + HALF_CONT, 3.78)
    lower.box("gatpoly", clk_x - HALF_GATE, CLK_LINE[0], stubs[-1] + 0.15 + 0.18, CLK_LINE[1])

    # straps from the stubs' drains to the upper half
    for bit in range(4):
        o = origin(bit)
        x = o + LANDING_X
        lower.box("metal1", o + 1.12, STUB_DRAIN - 0.155, x + 0.15, STUB_DRAIN + 0.155)
        strap(drawing, x, STUB_DRAIN, drawing.upper.y(HIGH_ROW))


# upper half: output inverter and keeper of each bit

def draw_upper(drawing):
    upper = drawing.upper
    keeper_l = DEVICES["keeper"]["l"]
    keeper_gate = (3.08 - keeper_l, 3.08)
    for bit in range(4):
        o = origin(bit)
        name = str(bit + 1)
        out_p = width("out_p", bit)
        out_n = width("out_n")
        inv_p_top = P_BOTTOM + out_p

        # diffusion
        upper.box("activ", o + 0.145, N_BOTTOM, o + 1.095, N_BOTTOM + out_n)
        upper.box("activ", o + 0.145, P_BOTTOM, o + INV_X + 0.295, inv_p_top)
        upper.box("activ", o + 0.145, P_BOTTOM, o + 1.095, P_BOTTOM + 0.30)
        upper.box("activ", o + KEEPER[0], P_BOTTOM, o + KEEPER[1], KEEPER_TOP)

        # inverter gate and its contact on X
        upper.box("gatpoly", o + INV_X - HALF_GATE, N_BOTTOM - 0.18, o + INV_X + HALF_GATE, inv_p_top + 0.18)
        upper.box("gatpoly", o + INV_X - 0.15, HIGH_ROW - 0.15, o + INV_X + 0.15, HIGH_ROW + 0.15)
        upper.contact(o + INV_X, HIGH_ROW)

        # keeper gate and its jumper to Gk
        upper.box("gatpoly", o + KEEPER[0] - 0.21, keeper_gate[0], o + KEEPER[1] + 0.18, keeper_gate[1])
        upper.box("gatpoly", o + KEEPER[0] - 0.21, keeper_gate[1], o + KEEPER[0] - 0.08, JUMPER[1])
        upper.box("gatpoly", o + 0.145, JUMPER[0], o + KEEPER[0] - 0.08, JUMPER[1])
        upper.box("gatpoly", o + 0.145, 3.15, o + 0.445, JUMPER[1])
        upper.contact(o + Z_X, 3.30)

        # diffusion contacts
        for x, y in ((Z_X, 0.65), (RAIL_X, 0.65), (Z_X, 2.21), (Z_X, 2.67), (RAIL_X, 2.21),
                     (MID_X, 2.21), (MID_X, 3.27)):
            upper.contact(o + x, y)

        # supplies
        upper.box("metal1", o + RAIL_X - 0.08, 0, o + RAIL_X + 0.08, 0.78)
        upper.box("metal1", o + RAIL_X - 0.13, 2.13, o + RAIL_X + 0.13, 3.78)
        upper.box("metal1", o + MID_X - 0.13, 3.19, o + MID_X + 0.13, 3.78)

        # X: inverter gate, keeper drain and the strap's landing
        upper.box("metal1", o + 0.61, HIGH_ROW - 0.13, o + MID_X + 0.08, HIGH_ROW + 0.13)
        upper.box("metal1", o + MID_X - 0.08, HIGH_ROW, o + MID_X + 0.08, 2.34)
        landing(upper, o + LANDING_X, HIGH_ROW)
        upper.label(f"X{name}", o + INV_X + 0.3, HIGH_ROW)

        # output pin
        upper.pin(f"G{name}", o + Z_X - 0.13, 0.52, o + Z_X + 0.13, 3.38, label_at=(o + Z_X, 1.68))
        upper.pin(f"G{name}", o + Z_X - 0.13, 2.13, o + 0.56, inv_p_top, labelled=False)


def draw(path):
    drawing = DoubleDrawing(CELL["name"], CELL["sites"])
    draw_lower(drawing)
    draw_upper(drawing)
    drawing.write(path)


if __name__ == "__main__":
    draw(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "gds" / f"{CELL['name']}.gds")
