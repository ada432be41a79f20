# Setup side states at the table's corners

The characteriser searches every legal side state of a pin at the setup table's first point
(18.6 ps on the pin and on CLK) and the other fifteen points in the state that binds there.
`run.py` runs every side state of each pin of ocd_modl4_1 at the table's three other corners,
at the value of the committed Liberty, with the characteriser's own check decks, and prints for
each pin and point the states run, those whose outputs passed 10 % of VDD, and the highest
output level of any state with the state that reached it.

The run of 22:10 to 22:21 UTC on 2026-12-21 (`python3 studies/setup_side_states/run.py
--workers 3`, on the Liberty of commit 7c320cc) ran 2106 copies. At 51 of the 54 pin, point and
corner pairs every state stayed below 10 % of VDD. At the other three, all at tt and at the
point with 18.6 ps on the pin and 2.5 ns on CLK, four states reached 0.100 to 0.102 of VDD:

| Corner | Pin | Point (pin, CLK) | States | Above 10 % | Highest level (share of VDD) |
|---|---|---|---|---|---|
| tt | GEN2 | 18.6 ps, 2.5 ns | 54 | 4 | 0.101 |
| tt | GEN3 | 18.6 ps, 2.5 ns | 54 | 4 | 0.100 |
| tt | PROP1 | 18.6 ps, 2.5 ns | 27 | 4 | 0.102 |

That is within the 0.01 of VDD by which the characteriser's own check lets a state read
above the searched ones before it counts as worse, so the check would not have added these
states at the first point either. The twelve inner points of each table were not run.

`results.tsv` holds the printed table of that run.
