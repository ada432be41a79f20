# Carry-path speed of ocd_modl4_1

ocd_modl4_1 is a Manchester carry chain in which CI reaches G4 through six NMOS in series (foot, CI, PROP1 to PROP4). We compared that path with four sg13g2_a21o_1 chained as a static carry, at equal input slew and load, at tt and ss. This is a schematic-level trial without extraction. The domino side is the hand-written netlist `ocd_modl4_1_trial.cdl`, in which the model computes diffusion areas from W, while the static side is the kit's SPICE netlist with its own diffusion areas. Neither side has wiring.

## Trial sizes

The trial uses the sizes of the drawn OCDOM cells (cells/*/cell.toml). All lengths are 0.13 um except the keepers.

| Device | W (um) | L (um) |
|---|---|---|
| Foot, CI, PROP1..PROP4, GEN1..GEN4 (NMOS) | 0.64 | 0.13 |
| Precharge of X0..X4 (PMOS) | 0.30 | 0.13 |
| Keepers of X1..X4 (PMOS, gate on Gk) | 0.30 | 0.24 |
| Output inverters of G1..G4, P / N | 0.90 / 0.30 | 0.13 |

`run.py` also runs three resized versions of the same netlist. Devices of 1.12 um and wider are modelled as two fingers (ng=2).

| Sizes | Foot | CI | PROP1 | PROP2 | PROP3 | PROP4 |
|---|---|---|---|---|---|---|
| trial | 0.64 | 0.64 | 0.64 | 0.64 | 0.64 | 0.64 |
| foot 1.28 | 1.28 | 0.64 | 0.64 | 0.64 | 0.64 | 0.64 |
| wide chain | 1.28 | 1.28 | 1.28 | 1.28 | 1.28 | 1.28 |
| tapered | 1.28 | 1.28 | 1.12 | 0.96 | 0.80 | 0.64 |

## Benches

Both decks use the kit's `cornerMOSlv.lib` (mos_tt at 1.20 V and 25 C, mos_ss at 1.08 V and 125 C), the kit's `.spiceinit`, one thread, a 1 ps step and `.option rshunt=1e13`. Every input ramp has a 20-80 % time of 96.6 ps, and delays are taken at 50 % of VDD.

In `domino_<corner>.sp`, PROP1..PROP4 are tied high and GEN1..GEN4 low, and each Gk carries 0.0234 pF. The deck runs two clock cycles and measures the second, so every internal node starts from a real discharge and precharge. CI rises 0.5 ns after CLK starts to rise. A second copy holds CI high through precharge and gives CLK to G4. The deck also checks that G4 is low before the measured edge, and `run.py` fails if it is above 10 % of VDD.

In `static_<corner>.sp`, three chains of four sg13g2_a21o_1 take the carry on A1 (A2 high, B1 low), on A2 (A1 high, B1 low) and on B1 (A1 high, A2 low). Each of the first three outputs drives the next stage's input and a capacitor of 0.0234 pF less that input's capacitance from the kit's Liberty at the same corner (2.46 to 2.81 fF). The fourth output carries 0.0234 pF. The carry-in rises and then falls, and both edges are measured to the fourth output.

## Results

Run on 2026-12-20 at 20:40 UTC, `python3 run.py` in `studies/carry_speed` (27 s, three ngspice processes at a time), after `signoff extract signoff/ocdom.toml ocd_modl4_1`. The rows "drawn, schematic" and "drawn, extracted" are the drawn cell of `cells/ocd_modl4_1` (foot and CI 2.70 um in three fingers, PROP1..PROP4 and GEN1..GEN4 0.90 um, output PMOS 0.90 um), on its hand-written schematic and on the netlist that `signoff extract` wrote. The trial rows are unchanged from the first run of this study. The static columns are for the entry with the largest delay, which is A2 at both corners. "Domino faster" compares CI to G4 with the static worst.

| Corner | Domino sizes | Domino CI to G4 (ps) | Domino CLK to G4 (ps) | Static entry | Static rise (ps) | Static fall (ps) | Static worst (ps) | Domino faster |
|---|---|---|---|---|---|---|---|---|
| tt | trial | 1265.3 | 1280.4 | A2 | 762.2 | 760.0 | 762.2 | no |
| tt | foot 1.28 | 1051.3 | 1054.4 | A2 | 762.2 | 760.0 | 762.2 | no |
| tt | wide chain | 551.8 | 561.3 | A2 | 762.2 | 760.0 | 762.2 | yes |
| tt | tapered | 624.8 | 634.6 | A2 | 762.2 | 760.0 | 762.2 | yes |
| tt | drawn, schematic | 437.6 | 449.8 | A2 | 762.2 | 760.0 | 762.2 | yes |
| tt | drawn, extracted | 436.5 | 447.4 | A2 | 762.2 | 760.0 | 762.2 | yes |
| ss | trial | 2213.2 | 2238.5 | A2 | 1216.5 | 1213.8 | 1216.5 | no |
| ss | foot 1.28 | 1814.6 | 1825.7 | A2 | 1216.5 | 1213.8 | 1216.5 | no |
| ss | wide chain | 909.8 | 926.7 | A2 | 1216.5 | 1213.8 | 1216.5 | yes |
| ss | tapered | 1038.4 | 1055.5 | A2 | 1216.5 | 1213.8 | 1216.5 | yes |
| ss | drawn, schematic | 702.3 | 719.8 | A2 | 1216.5 | 1213.8 | 1216.5 | yes |
| ss | drawn, extracted | 704.8 | 720.2 | A2 | 1216.5 | 1213.8 | 1216.5 | yes |

| Corner | Static entry | Rise (ps) | Fall (ps) |
|---|---|---|---|
| tt | A1 | 748.4 | 711.4 |
| tt | A2 | 762.2 | 760.0 |
| tt | B1 | 621.7 | 724.8 |
| ss | A1 | 1182.5 | 1139.9 |
| ss | A2 | 1216.5 | 1213.8 |
| ss | B1 | 977.6 | 1149.2 |

| Corner | Domino sizes | CI to G1 (ps) | CI to G2 (ps) | CI to G3 (ps) | CI to G4 (ps) |
|---|---|---|---|---|---|
| tt | trial | 357.6 | 604.3 | 983.7 | 1265.3 |
| tt | foot 1.28 | 314.9 | 515.3 | 829.3 | 1051.3 |
| tt | wide chain | 277.5 | 388.3 | 498.2 | 551.8 |
| tt | tapered | 265.7 | 369.9 | 518.1 | 624.8 |
| tt | drawn, schematic | 218.4 | 307.2 | 391.8 | 437.6 |
| tt | drawn, extracted | 219.8 | 309.3 | 392.1 | 436.5 |
| ss | trial | 571.6 | 1007.8 | 1682.5 | 2213.2 |
| ss | foot 1.28 | 496.3 | 847.3 | 1402.2 | 1814.6 |
| ss | wide chain | 432.0 | 621.0 | 817.9 | 909.8 |
| ss | tapered | 414.6 | 592.2 | 851.1 | 1038.4 |
| ss | drawn, schematic | 338.1 | 485.5 | 627.8 | 702.3 |
| ss | drawn, extracted | 341.8 | 491.4 | 631.9 | 704.8 |

The A1 rise at tt is close to four times the kit's Liberty value for sg13g2_a21o_1 A1 to X rising at this slew and load (187.5 ps, so 750 ps), which we read from `sg13g2_stdcell_typ_1p20V_25C.lib`.

## What it means for the drawn cell

With the 0.64 um sizes of the other cells, CI to G4 is 1.66 times the static chain at tt and 1.82 times at ss, and widening the foot alone does not close the gap. The drawn cell widens the foot and CI to three fingers and takes one 0.90 um finger for every PROP. On its extracted netlist CI to G4 is 43 % faster than this study's static chain at tt and 42 % at ss, and the wiring (12.6 fF in all) moves it by under 3 ps against the schematic. This study loads every output with 23.4 fF; the speed row, with 5.7 fF on G1..G3 and a static chain entered at A1, is measured by the project's own bench (`python3 -m ocdom.speed bench ocd_modl4_1`). Sizing for that row is in `studies/carry_sizing`.

## Files

| File | Contents |
|---|---|
| `ocd_modl4_1_trial.cdl` | trial schematic, kit CDL form |
| `domino_tt.sp`, `domino_ss.sp` | CI to G1..G4 and CLK to G4 |
| `static_tt.sp`, `static_ss.sp` | four chained sg13g2_a21o_1, entered on A1, A2 and B1 |
| `run.py` | runs the decks and prints the tables above |

The kit's MOS models are subcircuits, so `run.py` writes the CDL into each domino run folder as `ocd_modl4_1_trial.spice`, with every M device turned into an X instance and the widths of the resized versions applied. A step of 2 ps stopped the static deck at its final time point with "Timestep too small", so every deck uses 1 ps.
