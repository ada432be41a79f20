# Listed misses

Test cases, stretch rows and known weaknesses that fail today. They stay in and do not
fail CI.

| Case | Where | Reason |
|---|---|---|
| area_ocd_dbuf_1 (stretch, at most 7.2576 um2, 4 sites) | signoff spec | ocd_dbuf_1 takes 5 sites (9.072 um2). Its three contacted poly columns, the keeper jumper and the channel pads for CLK and A do not fit in 4 sites on our template. |
| ocd_dbuf_1 slower than sg13g2_buf_1 | doc/characterisation.md | About 40 % slower at tt and ss. The output PMOS is limited to 0.90 um by the keeper jumper above the P diffusion, and X falls through two series NMOS first. |
| area figure of the spec rows | signoff spec notes | signoff's stretch area rows report the bounding box of all layers (12.6432 um2 for ocd_dbuf_1, NWell overhang and rails included) while its LVS figure is 9.072 um2, the prBoundary. The rows are stretch rows and gate nothing, so no pending row is kept. |
| area_ocd_dand2_1 (stretch, at most 9.072 um2, 5 sites) | signoff spec | ocd_dand2_1 takes 6 sites (10.886 um2), the issue's target. The front (inverter, foot, precharge, keeper) and a contacted three-device stack need 6. |
| ocd_dand2_1 and ocd_dao22_1 slower than their static equivalents | doc/characterisation.md | About 30 % slower. Beating sg13g2_and2_1 needs a second output PMOS finger (134 ps at 1.8 um against 140 ps in a netlist trial), one column more than 6 sites hold. |
