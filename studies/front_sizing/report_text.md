# Front sizing of ocd_dbuf_1, ocd_dand2_1 and ocd_dao22_1

The three single-height cells share one front, made of the output inverter, the clocked foot, the precharge PMOS and the keeper. As drawn the output PMOS is one 0.90 um finger and the foot and n-tree are 0.64 um wide (0.52 um in ocd_dbuf_1). The redrawn front lets the output PMOS take two fingers (up to 1.80 um in all) and the foot and n-tree up to 0.94 um. We picked those widths by netlist trials at the speed row's point (96.6 ps input slew, 23.4 fF on Z) at tt (1.20 V, 25 C) and ss (1.08 V, 125 C).

## Method

Every trial starts from the Magic extraction of the cell's layout at commit ecf035d, the last commit before the front was redrawn. `run.py` adds a Git worktree of that commit in `build/front_sizing/reference`, draws the three cells there and extracts them with the commands of that commit's Makefile (`python cells/CELL/layout.py build/gds/CELL.gds` with the main checkout's Python, then `signoff extract signoff/ocdom.toml CELL`). The study reads the netlists from the worktree's `build/extracted`, and a failed step stops the run. `run.py` sets the output PMOS (gate x, drain Z) to 0.90, 1.36, 1.80 or 2.24 um and every NMOS except the output NMOS (the foot and the n-tree) to 0.64, 0.80 or 0.94 um. The diffusion areas (ad and as) of a resized device scale with its width. Its perimeters (pd and ps), every other device and the extracted wiring capacitors are kept as drawn. The output PMOS stays one device of the total width, so the drain shared by two fingers is not modelled and its Z diffusion is pessimistic. An output PMOS of 2.24 um does not fit the redrawn front and is run only to show the trend.

Each trial runs through the project's speed bench (`python3 -m ocdom.speed bench CELL --corner C --netlist FILE --work DIR`) at tt and ss, each run in its own folder under `build/front_sizing/trials` with one ngspice thread, at most six at a time. The ratio is the slowest evaluate delay to Z (from CLK or any data input) as a percentage of the worst edge of the static equivalent, which the bench reads from the kit's Liberty. The static equivalents are sg13g2_buf_1, sg13g2_and2_1, and sg13g2_a22oi_1 driving sg13g2_inv_1.

VM is the share bench's `vm_mv`, the X at which Z equals X in a DC sweep with CLK high and every input low. `run.py` calls that sweep (`switching_points` in `ocdom/bench.py`) on the rewritten netlist with tree and foot at 0.94 um. It does not run the whole share bench, because the share bench's command has no work folder option and needs the receiver's netlist (ocd_dor4_1) beside the cell's. The whole share bench was run once outside the study on ocd_dand2_1 at 1.80 and 0.94 um, with a copy of the present ocd_dor4_1 extraction beside it, and printed the same `vm_mv` (673.3 mV at tt and 608.8 mV at ss).

## Results

The tables were made by `make -C studies/front_sizing report`, which runs `python3 run.py` (72 speed runs and 18 DC sweeps, about 70 s on 8 cores). Widths are in um. For ocd_dand2_1 and ocd_dao22_1 the row at 0.90 and 0.64 um is the cell as drawn, and ocd_dand2_1 gives 126.2 % at tt there, as the speed bench gives on the unmodified extraction. The earlier quick trials of ocd_dand2_1 (84.9 and 85.9 % at 1.80 and 0.94 um, 92.0 and 93.2 % at 1.36 and 0.94 um) are reproduced exactly.

@tables@

## Conclusion

Within the redrawn front, ocd_dand2_1 stays below 100 % at both corners with 1.36 and 0.94 um or with 1.80 um and a tree of 0.80 or 0.94 um, and ocd_dao22_1 with an output PMOS of 1.36 or 1.80 um and a tree of 0.80 or 0.94 um. No width reaches the 70 % aim, not even 2.24 and 0.94 um (81.3 and 82.2 % for ocd_dand2_1, 76.7 and 79.1 % for ocd_dao22_1), and the best drawable pair, 1.80 and 0.94 um, gives 84.9 % at tt and 85.9 % at ss for ocd_dand2_1 and 80.0 and 82.6 % for ocd_dao22_1. VM rises with the output PMOS, from 639.7 to 673.3 mV at tt and from 579.6 to 608.8 mV at ss between 0.90 and 1.80 um, so the charge-sharing and hold margins of X shrink by about 30 mV and must be checked again on the redrawn cells.
