# Sizing of ocd_modl4_1

ocd_modl4_1 discharges X4 through six NMOS in series (foot, CI, PROP1 to PROP4), so its speed row, the worse of CI to G4 and CLK to G4 against four chained sg13g2_a21o_1, is set almost entirely by the widths along that chain. We sized the cell on its provisional schematic (`ocd_modl4_1_provisional.cdl` beside the script, the cell's CDL before sizing) at the row's point, at tt and ss, before it is drawn. This is a schematic-level study. The only wiring is an allowance of 1 fF to ground on each of X0 to X4 and F, while device junctions come from the model. The row is measured on the extracted cell, so we aimed for 70 % here rather than 100 %.

The chosen sizes give 53 % at tt and 54 % at ss. With 3 fF of wiring on every dynamic node instead of 1 fF they give 62 % and 64 %. The drawn cell takes 2.55 um for the foot and CI, three fingers of 0.85 um on the kit's 5 nm grid.

## Chosen sizes

All widths and lengths are in um. Every device is drawn with the fewest fingers of at most 0.90 um.

| Device | Instances | Type | W | Fingers | W per finger | L |
|---|---|---|---|---|---|---|
| Foot | MNF | sg13_lv_nmos | 2.56 | 3 | 0.853 | 0.13 |
| Carry in | MNC | sg13_lv_nmos | 2.56 | 3 | 0.853 | 0.13 |
| Propagate | MNP1..MNP4 | sg13_lv_nmos | 1.80 | 2 | 0.90 | 0.13 |
| Generate | MNG1..MNG4 | sg13_lv_nmos | 0.64 | 1 | 0.64 | 0.13 |
| Precharge | MPC0..MPC4 | sg13_lv_pmos | 0.30 | 1 | 0.30 | 0.13 |
| Keeper | MPK1..MPK4 | sg13_lv_pmos | 0.30 | 1 | 0.30 | 0.40 |
| Output PMOS of G1..G3 | MPO1..MPO3 | sg13_lv_pmos | 0.90 | 1 | 0.90 | 0.13 |
| Output PMOS of G4 | MPO4 | sg13_lv_pmos | 3.60 | 4 | 0.90 | 0.13 |
| Output NMOS | MNO1..MNO4 | sg13_lv_nmos | 0.30 | 1 | 0.30 | 0.13 |

Against the provisional sizes in `cell.toml`, the foot and CI go from 1.28 to 2.56 um (three fingers instead of two), every PROP goes from 1.28 to 1.80 um in the same two fingers (0.90 instead of 0.64 um each), the G4 output PMOS goes from 1.80 to 3.60 um, and the keepers go from 0.24 to 0.40 um long. The chain takes 14 NMOS fingers against 12 before. The whole cell then has 22 NMOS and 16 PMOS fingers, and whether they fit 14 sites is for the layout generator to show.

## Benches

`carry.sp` holds three copies of the cell with PROP1..PROP4 high and GEN1..GEN4 low. It runs two clock cycles (CLK rises at 0.5 and 8.5 ns and falls at 5.5 ns) and measures the second, so every node starts from a real discharge and precharge. In the first copy CI rises 0.5 ns after CLK and gives CI to G1..G4. The second holds CI high through precharge and gives CLK to G4. The third holds CI low, which is a false evaluation. Every input ramp has a 20-80 % time of 96.6 ps and delays are taken at 50 % of VDD. The decks use the kit's `cornerMOSlv.lib` (mos_tt at 1.20 V and 25 C, mos_ss at 1.08 V and 125 C), the kit's `.spiceinit`, one thread, a 1 ps step and `.option rshunt=1e13`.

G4 carries 23.4 fF. G1..G3 each carry one sg13g2_xor2_1 input, the larger pin A from the kit's Liberty of the same corner (5.75 fF at tt and 5.31 fF at ss, against 5.14 and 4.84 fF for B).

`run.py` stops unless every run shows the following, all of which held with a wide margin (at most 1 mV on every G, and no X more than 1 mV below VDD):

| Check | Limit |
|---|---|
| G4 of the CI copy 50 ps before CI rises (8.95 ns) | below 10 % of VDD |
| G4 of the CLK copy 50 ps before CLK rises (8.45 ns) | below 10 % of VDD |
| G1..G4 of the false evaluation over the whole second evaluate phase (8.5 to 14 ns, longer than the 2 ns required) | below 10 % of VDD |

The static side is read from the kit's Liberty by `run.py`, stage by stage through the A1 arc with B1 low, each stage's output slew feeding the next. The first three outputs carry the next A1 pin plus the xor2 pin A (8.46 fF at tt, 7.85 fF at ss) and the fourth carries 23.4 fF. The worse edge is the falling one at both corners.

| Corner | Static rise (ps) | Static fall (ps) | Reference (ps) |
|---|---|---|---|
| tt | 543.7 | 553.5 | 553.5 |
| ss | 839.3 | 855.9 | 855.9 |

## Results

Run on 2026-12-20 at 19:08 UTC, `make run` in `studies/carry_sizing` (30 ngspice runs, three at a time, about 3 minutes). The ratio is the worse of CI to G4 and CLK to G4 over the static reference, and CLK to G4 is the worse one in every trial. Widths in the trial names are in um. The provisional trial is `cell.toml` as it stands, the study wide chain is the same with a 0.90 um G4 output PMOS (the carry study's sizes), and the trial named chosen has the sizes above. Every other trial changes only the levers in its name.

| Sizes | Chain fingers | Wiring (fF) | tt CI to G4 (ps) | tt CLK to G4 (ps) | tt ratio | ss CI to G4 (ps) | ss CLK to G4 (ps) | ss ratio |
|---|---|---|---|---|---|---|---|---|
| provisional | 12 | 1 | 476.6 | 488.1 | 88% | 777.6 | 797.3 | 93% |
| study wide chain | 12 | 1 | 527.8 | 539.3 | 97% | 858.1 | 877.8 | 103% |
| G4 PMOS 3.6 | 12 | 1 | 460.7 | 472.3 | 85% | 753.8 | 773.6 | 90% |
| chain 1.80 | 12 | 1 | 360.0 | 369.1 | 67% | 572.2 | 588.3 | 69% |
| chain 2.56 | 18 | 1 | 293.4 | 300.9 | 54% | 460.6 | 474.1 | 55% |
| foot and CI 2.56 | 14 | 1 | 368.2 | 377.8 | 68% | 594.0 | 608.8 | 71% |
| taper 2.56 to 1.28, G4 PMOS 3.6 | 16 | 1 | 295.1 | 303.1 | 55% | 468.0 | 481.7 | 56% |
| chain 1.80, G4 PMOS 3.6, keeper L 0.40 | 12 | 1 | 322.2 | 332.2 | 60% | 508.0 | 525.2 | 61% |
| chosen | 14 | 1 | 285.3 | 294.5 | 53% | 448.7 | 463.8 | 54% |
| chosen, keeper L 0.24 | 14 | 1 | 299.6 | 308.1 | 56% | 475.2 | 489.4 | 57% |
| chosen, G4 PMOS 1.80 | 14 | 1 | 303.6 | 312.7 | 56% | 476.6 | 491.5 | 57% |
| chosen, G1..G3 PMOS 0.60 | 14 | 1 | 280.8 | 290.0 | 52% | 441.7 | 456.9 | 53% |
| chosen, precharge 0.60 | 14 | 1 | 291.1 | 301.6 | 54% | 458.8 | 475.9 | 56% |
| chain 2.56, G4 PMOS 3.6, keeper L 0.40 | 18 | 1 | 262.5 | 270.6 | 49% | 409.6 | 424.0 | 50% |
| chosen, wiring 3 fF | 14 | 3 | 333.3 | 344.2 | 62% | 528.6 | 546.2 | 64% |

The delay to each output shows where the time goes. The first bit (foot, CI and PROP1 discharging X1, then the G1 inverter) takes about half of the total with the chosen sizes, and each further bit adds 35 to 65 ps at tt. With the provisional sizes each further bit adds 80 to 120 ps.

| Corner | Sizes | CI to G1 (ps) | CI to G2 (ps) | CI to G3 (ps) | CI to G4 (ps) |
|---|---|---|---|---|---|
| tt | provisional | 166.7 | 248.9 | 358.4 | 476.6 |
| tt | study wide chain | 166.7 | 248.9 | 357.6 | 527.8 |
| tt | G4 PMOS 3.6 | 166.7 | 248.9 | 359.6 | 460.7 |
| tt | chain 1.80 | 150.2 | 211.3 | 286.8 | 360.0 |
| tt | chain 2.56 | 138.5 | 187.0 | 240.0 | 293.4 |
| tt | foot and CI 2.56 | 131.0 | 192.9 | 276.4 | 368.2 |
| tt | taper 2.56 to 1.28, G4 PMOS 3.6 | 131.5 | 178.6 | 238.3 | 295.1 |
| tt | chain 1.80, G4 PMOS 3.6, keeper L 0.40 | 151.7 | 209.7 | 281.8 | 322.2 |
| tt | chosen | 135.7 | 186.9 | 250.5 | 285.3 |
| tt | chosen, keeper L 0.24 | 133.8 | 187.2 | 256.0 | 299.6 |
| tt | chosen, G4 PMOS 1.80 | 135.7 | 186.8 | 246.0 | 303.6 |
| tt | chosen, G1..G3 PMOS 0.60 | 158.5 | 213.2 | 274.1 | 280.8 |
| tt | chosen, precharge 0.60 | 137.5 | 189.7 | 254.9 | 291.1 |
| tt | chain 2.56, G4 PMOS 3.6, keeper L 0.40 | 140.6 | 187.5 | 240.0 | 262.5 |
| tt | chosen, wiring 3 fF | 148.6 | 208.9 | 285.5 | 333.3 |
| ss | provisional | 248.3 | 386.5 | 571.9 | 777.6 |
| ss | study wide chain | 248.3 | 386.5 | 570.7 | 858.1 |
| ss | G4 PMOS 3.6 | 248.3 | 386.6 | 573.5 | 753.8 |
| ss | chain 1.80 | 220.6 | 321.3 | 448.1 | 572.2 |
| ss | chain 2.56 | 201.8 | 280.8 | 370.4 | 460.6 |
| ss | foot and CI 2.56 | 193.1 | 295.3 | 435.6 | 594.0 |
| ss | taper 2.56 to 1.28, G4 PMOS 3.6 | 191.1 | 268.7 | 367.3 | 468.0 |
| ss | chain 1.80, G4 PMOS 3.6, keeper L 0.40 | 222.5 | 317.2 | 436.5 | 508.0 |
| ss | chosen | 198.4 | 281.6 | 386.8 | 448.7 |
| ss | chosen, keeper L 0.24 | 195.8 | 283.1 | 397.6 | 475.2 |
| ss | chosen, G4 PMOS 1.80 | 198.4 | 281.5 | 380.1 | 476.6 |
| ss | chosen, G1..G3 PMOS 0.60 | 233.5 | 322.1 | 423.7 | 441.7 |
| ss | chosen, precharge 0.60 | 201.4 | 286.4 | 394.4 | 458.8 |
| ss | chain 2.56, G4 PMOS 3.6, keeper L 0.40 | 204.8 | 280.7 | 368.1 | 409.6 |
| ss | chosen, wiring 3 fF | 218.7 | 317.5 | 444.2 | 528.6 |

## What each lever bought

Chain width is the lever that matters. Drawing the provisional two-finger devices at the full 0.90 um per finger (1.80 um) takes CI to G4 from 477 to 360 ps at tt and from 778 to 572 ps at ss without another finger, and the uniform 2.56 um chain (18 fingers) reaches 293 and 461 ps. Widening only the foot and CI to 2.56 um takes 20 points off at tt for two more fingers, because every discharge passes through F and X0, which carry no output stage. On top of the 1.80 um chain with the stronger G4 stage and longer keepers, the wider foot and CI take 60 % to 53 % at tt (61 % to 54 % at ss), and widening the four PROP devices to 2.56 um as well takes off four more points for four more fingers. Tapering the chain from 2.56 down to 1.28 um (16 fingers) comes within a point of the chosen chain with the same keepers (55 against 56 % at tt), so it costs two more fingers for almost nothing. The G4 path passes through every PROP device, so the upper ones cannot be left narrow.

A stronger G4 output stage buys less. From 1.80 to 3.60 um it saves 18 ps at tt and 28 ps at ss on the chosen chain, and from 0.90 to 3.60 um it saves 67 and 104 ps on the provisional chain. It slows CI to G3 by 4 to 7 ps, because its gate loads X4 and X4 hangs on X3 through PROP4.

Longer keepers (0.40 instead of 0.24 um) save 14 ps at tt and 26 ps at ss, since the keeper fights X on its way down. Smaller output PMOS on G1..G3 (0.60 um) save only 4 to 7 ps on G4 and make G1..G3 23 to 41 ps later, and those carries feed the sum gates, so we kept 0.90 um. Wider precharge devices (0.60 um) only add load to X and cost 6 to 12 ps, and with 0.30 um G4 was already below 1 mV before each measured edge.

The provisional sizes already pass the 100 % gate at schematic level (88 % at tt, 93 % at ss) but not the 70 % aim. The carry study's wide chain, which differs from them only in a 0.90 um G4 output PMOS, fails at ss (103 %) at this row. Wiring is the largest uncertainty left. Going from 1 to 3 fF on each of the six dynamic nodes costs the chosen sizes 48 ps at tt and 80 ps at ss, so the margin to 70 % holds up to roughly 3 to 4 fF per node on the extracted cell.

## For the drawn cell

The chosen sizes must be confirmed on the extracted netlist by the speed row at both corners. The 3.60 um G4 PMOS raises the switching point of that inverter and the longer keepers hold X less firmly, so the charge-sharing and hold margins of X1..X4 must be held again on the drawn cell. The G4 output NMOS stays at 0.30 um, because only precharge pulls G4 down. G4 reached ground well inside the 3 ns precharge of these decks, but the shortest precharge phase was not measured here.

## Files

| File | Contents |
|---|---|
| `carry.sp` | CI to G1..G4, CLK to G4 and the false evaluation, over two clock cycles |
| `ocd_modl4_1_provisional.cdl` | the cell's schematic at the provisional sizes, which every trial starts from |
| `run.py` | applies each set of sizes to that schematic, runs the deck at tt and ss, times the static chain from the kit's Liberty and prints the tables above |
| `Makefile` | `make run` |

For each run, `run.py` writes `corner.inc` (model section, temperature, supply and the Liberty loads) and the sized netlist into the run's temporary folder beside the deck. In the netlist every M device becomes an X instance, because the kit's MOS models are subcircuits, and the wiring capacitors are added inside the subcircuit. Diffusion areas are left to the model, which computes them from W and the finger count. `run.py` also refuses sizes outside the layout limits (fingers of at most 0.90 um, at most four fingers, one-finger GEN devices, chain widths from 1.28 to 2.56 um, output PMOS up to 3.60 um, keeper lengths from 0.24 to 0.40 um, precharge widths from 0.30 to 0.60 um). It imports the Liberty reader and table interpolation from `ocdom`.

## What was drawn

The drawn cell keeps the foot, CI and keepers of this study but takes one 0.90 um finger
for every PROP and GEN and a 0.90 um G4 output PMOS, because two PROP fingers and a second
output finger did not fit the first floorplan (`doc/carry_layout.md`). Its extracted
netlist gives 76.5 % at tt and 79.2 % at ss with the project's speed bench.
