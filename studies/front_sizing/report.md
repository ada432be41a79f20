# Front sizing of ocd_dbuf_1, ocd_dand2_1 and ocd_dao22_1

The three single-height cells share one front, made of the output inverter, the clocked foot, the precharge PMOS and the keeper. As drawn the output PMOS is one 0.90 um finger and the foot and n-tree are 0.64 um wide (0.52 um in ocd_dbuf_1). The redrawn front lets the output PMOS take two fingers (up to 1.80 um in all) and the foot and n-tree up to 0.94 um. We picked those widths by netlist trials at the speed row's point (96.6 ps input slew, 23.4 fF on Z) at tt (1.20 V, 25 C) and ss (1.08 V, 125 C).

## Method

Every trial starts from the Magic extraction of the cell's layout at commit ecf035d, the last commit before the front was redrawn. `run.py` adds a Git worktree of that commit in `build/front_sizing/reference`, draws the three cells there and extracts them with the commands of that commit's Makefile (`python cells/CELL/layout.py build/gds/CELL.gds` with the main checkout's Python, then `signoff extract signoff/ocdom.toml CELL`). The study reads the netlists from the worktree's `build/extracted`, and a failed step stops the run. `run.py` sets the output PMOS (gate x, drain Z) to 0.90, 1.36, 1.80 or 2.24 um and every NMOS except the output NMOS (the foot and the n-tree) to 0.64, 0.80 or 0.94 um. The diffusion areas (ad and as) of a resized device scale with its width. Its perimeters (pd and ps), every other device and the extracted wiring capacitors are kept as drawn. The output PMOS stays one device of the total width, so the drain shared by two fingers is not modelled and its Z diffusion is pessimistic. An output PMOS of 2.24 um does not fit the redrawn front and is run only to show the trend.

Each trial runs through the project's speed bench (`python3 -m ocdom.speed bench CELL --corner C --netlist FILE --work DIR`) at tt and ss, each run in its own folder under `build/front_sizing/trials` with one ngspice thread, at most six at a time. The ratio is the slowest evaluate delay to Z (from CLK or any data input) as a percentage of the worst edge of the static equivalent, which the bench reads from the kit's Liberty. The static equivalents are sg13g2_buf_1, sg13g2_and2_1, and sg13g2_a22oi_1 driving sg13g2_inv_1.

VM is the share bench's `vm_mv`, the X at which Z equals X in a DC sweep with CLK high and every input low. `run.py` calls that sweep (`switching_points` in `ocdom/bench.py`) on the rewritten netlist with tree and foot at 0.94 um. It does not run the whole share bench, because the share bench's command has no work folder option and needs the receiver's netlist (ocd_dor4_1) beside the cell's. The whole share bench was run once outside the study on ocd_dand2_1 at 1.80 and 0.94 um, with a copy of the present ocd_dor4_1 extraction beside it, and printed the same `vm_mv` (673.3 mV at tt and 608.8 mV at ss).

## Results

The tables were made by `make -C studies/front_sizing report`, which runs `python3 run.py` (72 speed runs and 18 DC sweeps, about 70 s on 8 cores). Widths are in um. For ocd_dand2_1 and ocd_dao22_1 the row at 0.90 and 0.64 um is the cell as drawn, and ocd_dand2_1 gives 126.2 % at tt there, as the speed bench gives on the unmodified extraction. The earlier quick trials of ocd_dand2_1 (84.9 and 85.9 % at 1.80 and 0.94 um, 92.0 and 93.2 % at 1.36 and 0.94 um) are reproduced exactly.

| Cell | Static worst edge tt (ps) | Static worst edge ss (ps) |
|---|---|---|
| ocd_dbuf_1 | 149.2 | 217.9 |
| ocd_dand2_1 | 171.4 | 254.5 |
| ocd_dao22_1 | 204.4 | 300.1 |

| Cell | Output PMOS (um) | Tree and foot (um) | Ratio tt (%) | Ratio ss (%) | Domino tt (ps) | Domino ss (ps) |
|---|---|---|---|---|---|---|
| ocd_dbuf_1 | 0.90 | 0.64 | 122.6 | 125.1 | 182.9 | 272.5 |
| ocd_dbuf_1 | 0.90 | 0.80 | 115.3 | 117.2 | 172.1 | 255.3 |
| ocd_dbuf_1 | 0.90 | 0.94 | 111.0 | 112.7 | 165.7 | 245.7 |
| ocd_dbuf_1 | 1.36 | 0.64 | 103.5 | 104.8 | 154.5 | 228.5 |
| ocd_dbuf_1 | 1.36 | 0.80 | 96.1 | 96.7 | 143.4 | 210.7 |
| ocd_dbuf_1 | 1.36 | 0.94 | 91.7 | 92.1 | 136.9 | 200.8 |
| ocd_dbuf_1 | 1.80 | 0.64 | 95.6 | 96.5 | 142.7 | 210.4 |
| ocd_dbuf_1 | 1.80 | 0.80 | 87.9 | 87.9 | 131.1 | 191.6 |
| ocd_dbuf_1 | 1.80 | 0.94 | 83.3 | 83.1 | 124.3 | 181.2 |
| ocd_dbuf_1 | 2.24 | 0.64 | 91.7 | 92.4 | 136.8 | 201.4 |
| ocd_dbuf_1 | 2.24 | 0.80 | 83.6 | 83.4 | 124.7 | 181.7 |
| ocd_dbuf_1 | 2.24 | 0.94 | 78.8 | 78.3 | 117.6 | 170.6 |
| ocd_dand2_1 | 0.90 | 0.64 | 126.2 | 131.0 | 216.3 | 333.5 |
| ocd_dand2_1 | 0.90 | 0.80 | 114.9 | 117.6 | 196.9 | 299.4 |
| ocd_dand2_1 | 0.90 | 0.94 | 108.7 | 110.7 | 186.4 | 281.7 |
| ocd_dand2_1 | 1.36 | 0.64 | 109.6 | 113.7 | 187.8 | 289.5 |
| ocd_dand2_1 | 1.36 | 0.80 | 98.2 | 100.2 | 168.3 | 255.1 |
| ocd_dand2_1 | 1.36 | 0.94 | 92.0 | 93.2 | 157.7 | 237.2 |
| ocd_dand2_1 | 1.80 | 0.64 | 103.1 | 107.2 | 176.7 | 272.8 |
| ocd_dand2_1 | 1.80 | 0.80 | 91.3 | 93.2 | 156.6 | 237.2 |
| ocd_dand2_1 | 1.80 | 0.94 | 84.9 | 85.9 | 145.6 | 218.6 |
| ocd_dand2_1 | 2.24 | 0.64 | 100.2 | 104.4 | 171.7 | 265.6 |
| ocd_dand2_1 | 2.24 | 0.80 | 88.0 | 89.8 | 150.8 | 228.7 |
| ocd_dand2_1 | 2.24 | 0.94 | 81.3 | 82.2 | 139.4 | 209.2 |
| ocd_dao22_1 | 0.90 | 0.64 | 116.8 | 123.7 | 238.7 | 371.3 |
| ocd_dao22_1 | 0.90 | 0.80 | 106.3 | 111.0 | 217.3 | 333.1 |
| ocd_dao22_1 | 0.90 | 0.94 | 100.6 | 104.3 | 205.7 | 313.2 |
| ocd_dao22_1 | 1.36 | 0.64 | 102.2 | 108.3 | 209.0 | 325.1 |
| ocd_dao22_1 | 1.36 | 0.80 | 91.9 | 95.8 | 187.8 | 287.4 |
| ocd_dao22_1 | 1.36 | 0.94 | 86.3 | 89.1 | 176.3 | 267.6 |
| ocd_dao22_1 | 1.80 | 0.64 | 96.3 | 102.1 | 196.8 | 306.6 |
| ocd_dao22_1 | 1.80 | 0.80 | 85.8 | 89.4 | 175.3 | 268.2 |
| ocd_dao22_1 | 1.80 | 0.94 | 80.0 | 82.6 | 163.5 | 247.9 |
| ocd_dao22_1 | 2.24 | 0.64 | 93.4 | 99.2 | 190.8 | 297.8 |
| ocd_dao22_1 | 2.24 | 0.80 | 82.6 | 86.1 | 168.8 | 258.4 |
| ocd_dao22_1 | 2.24 | 0.94 | 76.7 | 79.1 | 156.7 | 237.5 |

| Cell | Output PMOS (um) | Tree and foot (um) | VM tt (mV) | VM ss (mV) |
|---|---|---|---|---|
| ocd_dbuf_1 | 0.90 | 0.94 | 639.7 | 579.6 |
| ocd_dbuf_1 | 1.36 | 0.94 | 660.1 | 597.3 |
| ocd_dbuf_1 | 1.80 | 0.94 | 673.3 | 608.8 |
| ocd_dand2_1 | 0.90 | 0.94 | 639.7 | 579.6 |
| ocd_dand2_1 | 1.36 | 0.94 | 660.1 | 597.3 |
| ocd_dand2_1 | 1.80 | 0.94 | 673.3 | 608.8 |
| ocd_dao22_1 | 0.90 | 0.94 | 639.7 | 579.6 |
| ocd_dao22_1 | 1.36 | 0.94 | 660.1 | 597.3 |
| ocd_dao22_1 | 1.80 | 0.94 | 673.3 | 608.8 |

## Conclusion

Within the redrawn front, ocd_dand2_1 stays below 100 % at both corners with 1.36 and 0.94 um or with 1.80 um and a tree of 0.80 or 0.94 um, and ocd_dao22_1 with an output PMOS of 1.36 or 1.80 um and a tree of 0.80 or 0.94 um. No width reaches the 70 % aim, not even 2.24 and 0.94 um (81.3 and 82.2 % for ocd_dand2_1, 76.7 and 79.1 % for ocd_dao22_1), and the best drawable pair, 1.80 and 0.94 um, gives 84.9 % at tt and 85.9 % at ss for ocd_dand2_1 and 80.0 and 82.6 % for ocd_dao22_1. VM rises with the output PMOS, from 639.7 to 673.3 mV at tt and from 579.6 to 608.8 mV at ss between 0.90 and 1.80 um, so the charge-sharing and hold margins of X shrink by about 30 mV and must be checked again on the redrawn cells.
