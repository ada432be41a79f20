# flexcell on the OCDOM template

We built c4m-flexcell's IHP SG13G2 canvas with our template numbers and checked what comes out. The inverter that flexcell generates on a 3.78 um row fails the kit's DRC on exactly the rules the architecture lists, and the kit's LVS extraction finds VDD, VSS, the input and the output on one net. The domino buffer did not stop the generator on this run, which differs from the architecture's account. The same two cells on flexcell's own 5.31 um canvas serve as a control.

## Run

The run is the one of 2026-12-20 on this machine, `make run` in `studies/flexcell_template` (16:57 UTC), which runs `run.py` in the venv at /tmp/flexcell-venv (Python 3.11.7). GDS, DRC and extraction results go to `build/flexcell_template/<canvas>/`, and every figure below is in `build/flexcell_template/results.json`.

| Package | Version |
|---|---|
| c4m-flexcell | 0.4.7 |
| c4m-pdk-ihpsg13g2 | 0.1.3 |
| PDKMaster | 0.12.1 |
| pdkmaster-io-klayout | 0.1.8 |
| klayout (venv, for GDS export) | 0.30.12 |

The full pin list is in `requirements.txt`. DRC and extraction ran under $PYTHON_EXE with PDK=ihp-sg13g2:

```
run_drc.py --path=<cell>.gds --topcell=<cell> --run_dir=<dir> --mp=8 --no_density
run_lvs.py --layout=<cell>.gds --topcell=<cell> --run_dir=<dir> --net_only --top_lvl_pins
```

DRC is the main deck with the maximal rules (no `--disable_extra_rules`). Density was left out because a lone cell has no fill. An earlier trial of the same inverter with density on gave the same rules plus the density rules (M1.j to M5.j, TM1.c, TM2.c, AFil.g, GFil.g) and nothing else.

## Canvases

`StdCellCanvas` takes the numbers below. Our template gives the height, the site and the rail width, and the NWell edge comes from `tech/template.toml`. The minimum widths are the ones c4m-pdk-ihpsg13g2 uses on its own canvas.

| Parameter | template | flexcell (control) |
|---|---|---|
| cell_height | 3.78 | 5.31 |
| cell_horplacement_grid | 0.48 | 0.80 |
| m1_vssrail_width, m1_vddrail_width | 0.44 | 1.12 |
| well_edge_height | 1.75 | 2.66 |
| nmos_min_w, pmos_min_w | 0.78 | 0.78 |

The canvas has no parameter for the rail position. `StdCellT.set_width` (c4m/flexcell/cell.py) draws the VSS rail at y = 0 to 0.44 and the VDD rail at y = 3.34 to 3.78, so each rail lies wholly inside the cell box instead of being centred on the boundary, and the tap rows sit inside the box under them.

## Results

| Cell | Canvas | Generated | Size (um) | DRC violations | VDD and VSS shorted |
|---|---|---|---|---|---|
| inv_x1 | template | yes | 1.44 x 3.78 | 24 | yes |
| domino_buf | template | yes | 3.36 x 3.78 | 51 | yes |
| inv_x1 | flexcell | yes | 1.60 x 5.31 | 0 | no |
| domino_buf | flexcell | yes | 3.20 x 5.31 | 3 (Gat.b) | no |

DRC on the template inverter, by rule:

| Rule | Count |
|---|---|
| CntB.a | 4 |
| CntB.d | 4 |
| Cnt.f | 2 |
| CntB.a1 | 2 |
| CntB.b2 | 2 |
| CntB.h1 | 2 |
| CntB.j | 2 |
| Gat.c | 2 |
| M1.c1 | 2 |
| LU.a | 1 |
| pSD.i | 1 |

These are the rules the architecture names (Gat.c, pSD.i, Cnt.f, CntB.*, M1.c1, LU.a), with no others.

## The short

The extracted inverter has one net named `i|nq|vdd|vss` and a single PMOS whose drain, gate and source are all on it. The layout shows how. The inverter's gate poly runs from y = 0.03 to 3.75, across both tap rows (Activ at y = 0.105 to 0.405 and 3.375 to 3.675). The tap contacts next to it, at x = 0.30 to 0.46, overlap the poly (x = 0.445 to 0.575) by 15 nm under each rail, so both rails are tied to the gate and to each other through the poly (this is the Cnt.f pair). The pSD piece at the top covers the whole upper Activ, tap included, so no n+ diffusion lies in the NWell. The extracted PMOS bulk is a separate net, which means the NWell is not tied to VDD.

What was checked is the kit's LVS extraction and a read of the Activ, GatPoly, Cont, pSD, NWell and Metal1 shapes. We did not check whether there is also a path through the substrate, as the architecture says. With all four nets already joined through the contacts on poly, the extraction cannot tell such a path apart, and Magic was not run.

## Domino buffer

The domino buffer is an `ActiveColumnsCell` subclass in `run.py` with the precharge PMOS and foot NMOS on CLK, the NMOS on A, an output inverter and a keeper PMOS from VDD to X with its gate on Z. On the template canvas it was generated without error at 7 sites. "Not enough height for fitting one row" did not appear. That message exists in PDKMaster (`pdkmaster/design/layout/_circuitlayouter.py`), so other cell descriptions or widths may still reach it.

The description itself is not right, which limits what this result says. On the control canvas it extracts six devices with separate vss, vdd, a, clk and z, but the output NMOS sits between X and Z instead of VSS and Z, because the NMOS diffusion runs unbroken from the A device to the output. The control also has three Gat.b violations. On the template the same description extracts with a, vdd, vss and z on one net, by the same tap contacts on gate poly as the inverter. Its DRC counts are in `results.json` (Gat.c 6, CntB.a 6, CntB.b2 5, Cnt.f 4, Cnt.j 4 and 11 more rules). A correct domino buffer in flexcell, and whether it would stop on our template, was not reached within the time for this study.
