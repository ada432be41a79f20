# Layout of ocd_modl4_1

ocd_modl4_1 is drawn by `cells/ocd_modl4_1/layout.py` on the double-height frame of
`ocdom/layout/double.py`, 24 sites wide. The lower half holds the whole discharge path in
one N strip, and the upper half holds the four output inverters and their keepers.

```
upper:  G1 inverter, keeper | G2 inverter, keeper | G3 inverter, keeper | G4 inverter, keeper
lower P:  CLK  CI  pre X0 | PROP1  pre X1  GEN1 | PROP2  pre X2  GEN2 | ...   (one CLK line)
lower N:  VSS F VSS F X0 F X0 |PROP1| X1 |GEN1| F   X1 |PROP2| X2 |GEN2| F   ...
```

The foot and CI are three 0.90 um fingers each, and the first bit's slice continues the
same diffusion from X0. Each further bit is an island of its own, 1.92 um apart, so that
its PROP, GEN and G pins lie on the routing tracks. F is joined along the bottom contact
row of the strip and each Xk steps on to the next island along the top row. Each Xk then
rises on Metal1 to its precharge stub, a vertical P finger under the one horizontal CLK
line that also carries the foot's gate, and leaves on a Metal2 strap for the upper half.
There it lands on the inverter's gate contact and the keeper's drain, which are drawn as
in the single-height front of `ocdom/layout/domino.py`, without its foot and precharge.
X0 needs only its precharge and stays in the lower half.

## What the template forces

| Fact | Consequence |
|---|---|
| NWell band at y = 1.75 to 5.81, NWell to N+ Activ 0.31 (NW.d) | N Activ lies between y = 0.48 and 1.44 in the lower half (mirrored in the upper), so one NMOS finger is at most 0.96 um |
| Metal1 VDD rail across the middle at y = 3.78 | nothing on Metal1 joins the two halves, so X1 to X4 cross on Metal2 (four straps, written to the LEF as OBS) |
| Contacted gate pitch 0.51 um | an input pad beside a node column that rises on Metal1 leaves under 0.18 um of Metal1 space, so in each island the PROP pad sits over the incoming X column and the GEN pad over F, and only Xk rises |
| Via1 landing needs 0.09 um2 of Metal1 (M1.d) | a landing pad is at least 0.30 x 0.31 |

## Sizes and what they cost

The sizing study (`studies/carry_sizing`) chose PROP at 1.80 um in two fingers and a
3.6 um G4 output stage, for 53 and 54 % of the static chain on the schematic. Two PROP
fingers break the contiguous strip into islands with more Metal1 on every X node, and a
second output finger does not fit beside the keeper jumper at this slice pitch, so the
drawn cell takes one 0.90 um finger for each. On the schematic those sizes, with GEN at 0.64 um, gave
75 and 77 % with the carry speed bench, and the extracted cell gives 76.5 % at tt and 79.2 % at ss
(`signoff sim` of 2026-12-20), under the 100 % gate and above the 70 % aim. Most of the
remaining time is the G4 stage: CLK to G3 takes 287 ps and CLK to G4 423 ps at tt.

A search over 14-site floorplans with the chain split between the halves found one
arrangement with four straps (F, X2, CLK and part of X0). It needs chain fingers of at
most 0.64 um, because two Metal1 levels must run inside the N strip, and was not drawn.
