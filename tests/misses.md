# Listed misses

Test cases, stretch rows and known weaknesses that fail today. They stay in and do not
fail CI.

| Case | Where | Reason |
|---|---|---|
| area_ocd_dbuf_1 (stretch, bounding box at most 10.536 um2, sg13g2_buf_1) | signoff spec | ocd_dbuf_1 takes 6 sites, a bounding box of 14.7504 um2 in the run of 2026-12-20 (23:00 UTC). On the wide front (two output fingers, the 0.94 um foot, the keeper's gate pad) the tree starts 2.075 um from the left edge, against 1.74 um on the narrow front. On the narrow front it took 5 sites (12.6432 um2) and was 31 to 35 % slower than sg13g2_buf_1. |
| area_ocd_dand2_1 (stretch, bounding box at most 12.6432 um2, sg13g2_and2_1) | signoff spec | ocd_dand2_1 takes 7 sites, a bounding box of 16.8576 um2 in the run of 2026-12-20 (23:00 UTC). The wide front and a contacted three-device stack need 7. On the narrow front it took 6 sites (14.7504 um2) and was 26 to 31 % slower than sg13g2_and2_1. |
| Speed aim of 70 % for ocd_dbuf_1, ocd_dand2_1 and ocd_dao22_1 | signoff spec, studies/front_sizing | The speed rows pass their 100 % bound, but at 83.2 and 82.6 % (ocd_dbuf_1), 85.3 and 86.1 % (ocd_dand2_1) and 80.3 and 82.8 % (ocd_dao22_1) at tt and ss they miss the 70 % aim. CLK to Z is the slowest path in each, through a two-finger 1.80 um output PMOS, the most that the P strip holds in two fingers, and a foot and tree at 0.94 um, the whole N region. The trials put even 2.24 um, which does not fit, at 79 to 82 %. |
| thold_keeperless and thold_int of ocd_dand2_1 (stretch) | signoff spec | Not measured at tt or ss. With A = B = 0, the state the leak bench takes, the leakage out of X changes sign before X has drooped to VM plus the noise allowance, so the keeperless copy never gets there in 1 ms and the integral of dV / Ileak has no end (`doc/charge_and_hold.md`). thold_calc is printed (Cdyn dV over the leakage at VDD) with `applies` = 0. With B high X leaks faster, and that state is not benched. |
| calculator on the skew event of ocd_dbuf_1 and ocd_dor4_1 | doc/charge_and_hold.md | The calculator has no precharge term, and in this event the precharge device is still on, so it predicts three to four times the keeperless droop (398.7 against 131.2 mV for ocd_dor4_1 at ss). No error row exists for these cells, and the prediction stands as an upper bound. |
| area_ocd_modl4_1 (stretch, bounding box at most 61.1088 um2, four sg13g2_a21o_1) | signoff spec | ocd_modl4_1 takes 24 sites, a bounding box of 96.0 um2. One island per bit, 1.92 um apart so that every pin lies on a routing track, and the foot and CI blocks in one N strip make it that wide (`doc/carry_layout.md`). |
| speed_ocd_modl4_1 against its 70 % aim | signoff spec | 76.5 % at tt and 79.2 % at ss on the extracted cell, under the 100 % gate. The drawn cell has one 0.90 um finger per PROP and a 0.90 um G4 output PMOS, where the sizing study took 1.80 and 3.6 um (53 and 54 % on the schematic). |
| share_error_ocd_modl4_1 (stretch) | signoff spec | Not measured. Every node of the chain has its own precharge, so no legal evaluation joins a low node to X1..X4 and the worst event is the skew event, where the calculator has no precharge term and reports no error. |
| Metal2 under the wide front | lef/ocd_dbuf_1.lef, lef/ocd_dand2_1.lef, lef/ocd_dao22_1.lef | The keeper gate of the three cells reaches Z over a Metal2 jumper, 1.68 by 0.20 um near the top of the cell, given in each LEF as an obstruction. A vertical Metal2 route cannot cross these cells there. The routed block, with eight ocd_dand2_1, one ocd_dbuf_1 and one ocd_dao22_1 at 43 % utilisation, routed with no violation (`doc/block.md`), so what the obstruction costs in a denser block is still not measured. On Metal1 the VDD strap between the inverter and the precharge leaves no path that keeps off the output PMOS (`doc/design_review.rst`, R17). |
| keeper_too_strong (`tests/faults/keeper_too_strong.patch`) | signoff, every gate | The keeper of ocd_dand2_1 at L = 0.13 um instead of 0.24 um, in the schematic and cell.toml alike, so LVS matches. The release 1 review planted it with the views rebuilt, and no gate caught it. The speed bench on a patched extraction gave 92.6 % of sg13g2_and2_1 at tt and 93.6 % at ss, under the 100 % bound, against 85.3 and 86.1 %. The hold bench's keeper ratio on the same extraction is 40.3 % at tt and 41.4 % at ss, against 23.8 and 25.1 % for the real cell and at most 27.5 % for every drawn cell, but no bound is set on it yet (`doc/charge_and_hold.md`). |
| Two-core CI time | `.ci/run` | A clean clone's `.ci/run` of commit 1961271 with an empty HOME, pinned to two cores (`taskset -c 0,1`) while two other clean-clone runs loaded cores 2 to 7 one after the other, took 43 min 25 s and 81.2 core-minutes on 2026-12-21, 61.3 of them characterising. It failed at its end, on signoff's rebuilt check and then the pages check, because that commit's Liberty views listed the cells in another order than `make` writes them (values identical, fixed in commit c56ce7f), so it does not count as a pass. Before the cut, `.ci/run` of commit 866b2c5 took 61 min 56 s (117 core-minutes). The ten-cell projection (138 to 150 core-minutes at the noisy day's rates) is still past the 60 minutes on two cores. No two-core run with nothing else on the machine was made. |
| Characteriser at 0.4 of its cost | `doc/characterisation.md`, `make lib` | The new characteriser took 0.64 of the old one's core-minutes (67.2 against 104.7, each pinned to the same two cores with nothing else running, on 2026-12-21), not 0.4, and only one pair of runs was made. The heavy table decks (108 to 300 fF) keep 8 ns windows, because a 300 fF output at ss is still rising 4 ns after the edge and its internal energy is a few per cent of its C VDD² (R39), and they are now the largest share of the cost (38 % of the runs' core-seconds in the run of 09:00 UTC on 2026-12-21). The low pulse, now searched after every legal true state with as many inputs high as the legal rule allows and with 2 ps steps at the pulse, took `make lib` from 40.2 to 52.9 core-minutes on eight workers (runs started at 19:28 and 20:26 UTC on 2026-12-21, summed from `runs.tsv`), 13.9 of them in the low-pulse runs, most in ocd_modl4_1. The setup tables (16 points a pin, the first in every side state) and the 3 ps step at the light table decks' edges then took it to 72.7 core-minutes (11 min 9 s on eight workers, run started at 21:47 UTC), of which 37.1 are setup runs and 3.5 the finer step, which was 69.2 core-minutes without it (run started at 21:31 UTC). |
| Ten-cell CI within 110 core-minutes at the noisy day's rates | `doc/characterisation.md` | At the ratio of 0.64 the ten-cell two-core CI projects to 138 to 150 core-minutes at the noisy day's rates, past the 110 allowed. 110 needs a ratio of at most 0.38 to 0.46 (`doc/characterisation.md`). |
| Precharge energy to 1 % | `studies/settling_floor` | The precharge energy grows by about 1 % each time the window doubles (ocd_dao22_1 at 1 fF and ss: 10.36, 10.43, 10.60 and 10.81 fJ after 2, 3, 8 and 32 ns), because the tree nodes creep up in weak inversion for microseconds. No window settles it to 1 % of a 32 ns reference, and the light decks' 3 ns tail reads 3.5 % below that reference. |
| min_pulse_width_low at 300 fF (R40) | `lib/`, `studies/settling_floor` | The low pulse width of ocd_modl4_1 at ss read 214 ps when its false evaluation was watched for 8 ns and 152 ps after 32 ns, with one true state before it (the settling study's run), because G1 to G3 decay slowly after a short precharge and the criterion (every output ends below 10 % of VDD) counts that. The true evaluation before it (4 ns) is 4.6 % short of settled. The windows were kept, and the criterion needs a change. |
| Charge sharing after a short precharge on 0.3 pF | `doc/characterisation.md`, `ocdom/characterise.py` | The low pulse is searched with charge-sharing false evaluations on 1 fF only. On 0.3 pF the output is still high when the event comes, so the keeper is off and X sits near VM: after A1 to B2 high, ocd_dao22_1 at ss with A1 and B1 rising with CLK had Z at 0.52 to 0.60 of VDD 8 ns later for every low phase from 250 to 500 ps (the characteriser's low-pulse deck run on its own at 20:03 UTC on 2026-12-21), so no width decides it within the watch. |
| Liberty reader leniency | `ocdom/liberty.py` | Found while the comparison tool was written. A stray quote or other unreadable text, a binary file, a scalar `values : 12;`, non-finite numbers and rows of unequal length now fail (`tests/test_characterise.py`). Not fixed: a missing semicolon after a simple attribute is read without a word, a repeated attribute keeps the last simple or the first complex value, and a template with missing or non-numeric indices raises Python's own error in `index_values`, because the kit's Liberty has not been checked against a stricter reader. |
| min_pulse_width_high at 96.6 ps | `tests/test_pulse_sequence.py` (xfail) | The high pulse width is a scalar taken with 18.6 ps CLK edges. With 96.6 ps edges a CLK high of the Liberty's 63.7 ps between its 50 % crossings lifts Z of ocd_dand2_1 at tt to 0.01 of VDD, and it takes 100 to 110 ps (`tests/second/pulse_high_slow.sp`). An input that is high at the CLK rise may fall as CLK falls, so this width is also what that input's evaluation gets. A table over the CLK transition, as the kit's `mpw_CONSTRAINT_4x4`, would hold it. |
| Setup side states past the table's first point | `ocdom/characterise.py`, `studies/setup_side_states` | Every legal side state is searched at the first point (18.6 ps on the pin and CLK). The other fifteen points are searched in the state that binds there, because searching ocd_modl4_1 in its 27 or 54 states at every point cost 111 core-minutes (run started at 21:05 UTC on 2026-12-21). At the table's three other corners every state of ocd_modl4_1 stayed below 10 % of VDD at the Liberty's values but four states of GEN2, GEN3 and PROP1 at tt, which reached 0.100 to 0.102 of VDD (`studies/setup_side_states`). The twelve inner points were not run. |
| An input that falls while CLK is high, in the Verilog models | `verilog/`, `ocdom/verilog.py` | The Liberty's hold is the monotonic rule, `hold_falling` of 0. OpenSTA checks it against the CLK fall before the input's launch. It reports an input launched by the falling edge that falls too early, but never one launched by the rising edge that falls while CLK is high. The models carry it as `$hold(negedge CLK, negedge A, 0)`, whose window is empty, so a simulation reports nothing when an input falls while CLK is high, and the model keeps Z at 1 where the cell can lose the evaluation. |
