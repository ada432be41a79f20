# Listed misses

Test cases, stretch rows and known weaknesses that fail today. They stay in and do not
fail CI.

| Case | Where | Reason |
|---|---|---|
| area_ocd_dbuf_1 (stretch, bounding box at most 10.536 um2, sg13g2_buf_1) | signoff spec | ocd_dbuf_1 takes 5 sites, a bounding box of 12.6432 um2 in the run of 2026-12-20. Its three contacted poly columns, the keeper jumper and the channel pads for CLK and A do not fit in 4 sites on our template. |
| ocd_dbuf_1 slower than sg13g2_buf_1 | doc/characterisation.md | About 40 % slower at tt and ss. The output PMOS is limited to 0.90 um by the keeper jumper above the P diffusion, and X falls through two series NMOS first. |
| area_ocd_dand2_1 (stretch, bounding box at most 12.6432 um2, sg13g2_and2_1) | signoff spec | ocd_dand2_1 takes 6 sites, a bounding box of 14.7504 um2 in the run of 2026-12-20. The front (inverter, foot, precharge, keeper) and a contacted three-device stack need 6. |
| ocd_dand2_1 and ocd_dao22_1 slower than their static equivalents | doc/characterisation.md | About 30 % slower. Beating sg13g2_and2_1 needs a second output PMOS finger (134 ps at 1.8 um against 140 ps in a netlist trial), one column more than 6 sites hold. |
| speed_ocd_dbuf_1, speed_ocd_dand2_1, speed_ocd_dao22_1 (stretch) | signoff spec | The speed bench is not built yet, and signoff notes these rows as not measured. They have no pending row, because signoff fails a pending row under which nothing fails, and a stretch row never fails. speed_ocd_dor4_1 gates and stays in `signoff/pending`. |
| thold_calc and thold_keeperless of ocd_dand2_1 and ocd_dao22_1 (stretch) | signoff spec | Not measured at tt or ss. The leakage out of X changes sign before X has drooped to VM plus the noise allowance, so the constant-current model does not apply and the keeperless copy never gets there in 1 ms (`doc/charge_and_hold.md`). |
| calculator on the skew event of ocd_dbuf_1 and ocd_dor4_1 | doc/charge_and_hold.md | The calculator has no precharge term, and in this event the precharge device is still on, so it predicts three to four times the keeperless droop (398.7 against 131.2 mV for ocd_dor4_1 at ss). No error row exists for these cells, and the prediction stands as an upper bound. |
| CLK to Z of ocd_dao22_1 in the committed Liberty | lib/ocdom_tt.lib | The carry speed bench's timing of the extracted cell after a real precharge gave 237 ps at 96.6 ps and 23.4 fF at tt, where the Liberty says 245 ps. The characteriser's CLK decks may start from a DC operating point rather than a real precharge. signoff's arcs check passes the table (within its 5 %), and the cause is not settled yet. |
| area_ocd_modl4_1 (stretch, bounding box at most 61.1088 um2, four sg13g2_a21o_1) | signoff spec | ocd_modl4_1 takes 24 sites, a bounding box of 96.0 um2. One island per bit, 1.92 um apart so that every pin lies on a routing track, and the foot and CI blocks in one N strip make it that wide (`doc/carry_layout.md`). |
| speed_ocd_modl4_1 against its 70 % aim | signoff spec | 76.5 % at tt and 79.2 % at ss on the extracted cell, under the 100 % gate. The drawn cell has one 0.90 um finger per PROP and a 0.90 um G4 output PMOS, where the sizing study took 1.80 and 3.6 um (53 and 54 % on the schematic). |
| share_error_ocd_modl4_1 (stretch) | signoff spec | Not measured. Every node of the chain has its own precharge, so no legal evaluation joins a low node to X1..X4 and the worst event is the skew event, where the calculator has no precharge term and reports no error. |
