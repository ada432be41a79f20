# Precharge length and the CLK to Z delay

The evaluation after a precharge is slower the longer the precharge lasted. During the
precharge the foot F and the nodes between series devices are joined to X by the inputs
that are already high, and they charge towards VDD minus a threshold through NMOS in weak
inversion, which takes tens of microseconds. A node that starts higher holds more charge,
which the foot must remove before X can fall. The characteriser's CLK decks start from the
DC operating point with CLK low, which is the limit of an endless precharge, so the Liberty
gives the slowest evaluation, the one after a clock held low for any time. The speed rows
time the evaluation after 10 ns of precharge.

## Decks

`run.py` builds each deck with the characteriser's own writer (`ocdom.characterise.deck_text`)
on `build/extracted/<cell>.spice`, with one copy per legal state that makes the speed row's
output true (for ocd_modl4_1 the chain state that its Liberty arc names, CI and every PROP
high). Every output carries 23.4 fF and CLK has a 96.6 ps slew, the speed row's point,
which is also a point of the Liberty's grid. CLK evaluates once for 4 ns, stays low for the
precharge, and rises again, and the delay of that rise to the slowest copy's output is
taken. The DC-start column is the characteriser's deck as it stands. Each deck runs in its
own folder under `build/studies/precharge_length`, on one ngspice thread, four at a time.

## Results

Run on 2026-12-21 with `python3 run.py` in `studies/precharge_length` on the extracted
netlists of commit ddaa795 and the Liberty of the same commit, in 13 min 13 s (26 core-minutes,
mostly the 1 us precharges). Delays in ps.

| Cell | Output | Corner | 1 ns | 10 ns | 100 ns | 1000 ns | DC start | Liberty |
|---|---|---|---|---|---|---|---|---|
| ocd_dbuf_1 | Z | tt | 123.9 | 124.2 | 124.5 | 124.8 | 124.9 | 124.9 |
| ocd_dbuf_1 | Z | ss | 179.2 | 180.2 | 180.7 | 181.0 | 181.0 | 181.0 |
| ocd_dand2_1 | Z | tt | 145.3 | 146.3 | 147.2 | 148.1 | 148.6 | 148.6 |
| ocd_dand2_1 | Z | ss | 216.9 | 219.3 | 221.1 | 222.3 | 222.4 | 222.4 |
| ocd_dao22_1 | Z | tt | 162.2 | 164.2 | 166.1 | 167.9 | 169.9 | 169.9 |
| ocd_dao22_1 | Z | ss | 243.3 | 248.6 | 252.4 | 255.7 | 257.9 | 257.9 |
| ocd_dor4_1 | Z | tt | 204.0 | 204.9 | 205.8 | 206.6 | 207.3 | 207.3 |
| ocd_dor4_1 | Z | ss | 307.4 | 310.0 | 311.7 | 313.2 | 313.5 | 313.5 |
| ocd_modl4_1 | G4 | tt | 447.1 | 448.0 | 448.9 | 449.6 | 450.1 | 450.1 |
| ocd_modl4_1 | G4 | ss | 718.9 | 721.0 | 722.3 | 723.2 | 723.4 | 723.4 |

The DC start gives the Liberty's figure in every row. The delay grows with the precharge
at both corners and in every cell, and most in ocd_dao22_1, whose stacks join two internal
nodes to X. Against the 10 ns precharge of the speed rows, the DC start is 3.5 % slower for
ocd_dao22_1 at tt (169.9 against 164.2 ps) and 3.7 % at ss, and 0.3 to 1.6 % for the other
cells. The speed bench gave 164.1 ps for ocd_dao22_1 at tt in `signoff run
signoff/ocdom.toml` of the same commit, which is this table's 10 ns column within the
0.1 ps that its 5 ps step moves it.

## Files

| File | Contents |
|---|---|
| `run.py` | writes and runs the decks and prints the table above |
| `Makefile` | `make run`, with PDK=ihp-sg13g2 |
