# Charge sharing and hold

A domino cell is only usable if its dynamic node X survives the worst legal input sequence
and a long evaluate phase. We predict the worst charge-sharing droop of every cell with a
calculator, simulate it on the extracted netlist with real clock cycles, and hold the
lowest X against the switching point VM of the cell's own output inverter. The hold
bench judges the keeper at both ends of its job, and the leak bench estimates how long X
lasts without one.

## Calculator

`ocdom/charge.py` balances the charge of the precharged node (Cy at VDD) against the
internal nodes that an on NMOS joins to it (Cx). For a full equalisation the level is
Cy VDD / (Cy + Cx), which gives the worked example of Dynamic and Domino Logic (section
Hold time and charge integrity): Cy = 20.0 fF, Cx = 10.0 fF and 1.00 V settle at 0.667 V.
Two terms make it fit a real cell. The joining NMOS cuts off once the internal node
reaches its gate voltage minus its threshold, with body effect, so the internal node
stops there and X keeps the rest of its charge. The rising gate pushes charge into both
nodes, through its overlap capacitance and through the channel while it conducts.

```
python3 -m ocdom.charge equalise --cy-ff 20 --cx-ff 10 --vdd 1.0
python3 -m ocdom.charge cell --cell ocd_dao22_1 --netlist build/extracted/ocd_dao22_1.spice --corner ss
```

The worst event is searched from the extracted netlist and the cell's legal rule, never
from a list of events, among events in which the inputs of one legal state rise once and
stay high. The devices give the precharged nodes, the keepers, the foot and the n-tree. Every legal input state is tried with CLK high, and the internal nodes that it
joins to X without a path to VSS are the ones that can take charge. A node counts only if
some legal evaluation pulls it to VSS while X cannot see it, and the state with the fewest
high inputs that does so is the discharge cycle of the event. The event that draws the
most charge from X wins, and on a tie the one with fewer rising gates, because each rising
gate gives charge back.

A single-level tree (ocd_dbuf_1, ocd_dor4_1) has no such event, since any high input
discharges X once the foot is on. Its worst case is the foot node under clock skew: an
input that rises before the cell's own CLK joins F, still low from the last evaluation,
to X while the precharge device is on. The calculator has no precharge term, so for these
cells its prediction is an upper bound and no error is reported.

The numbers come from one short ngspice run per corner on the same netlist. Each node's
capacitance is the charge its holding source delivers over a ramp (X from VDD down by
0.3 V, internal nodes from 0 to VDD/2). The threshold and body coefficient are fitted to
two source-follower points (gate at VDD and at 0.8 VDD, 20 nA drawn from the source),
because a joined node still creeps at about 30 mV/ns after 1.4 ns, which a 1 fF node takes
at 20 to 30 nA. The gate charge is measured with the joined nodes held level, at VDD (overlap
only) and at 0 V (overlap and channel). The start voltage of each joined node is read after
a transient of its discharge cycle. When CLK falls and the inputs fall after it, they
couple the isolated nodes to between -0.22 and -0.28 V, and that extra swing is about a
quarter of the droop of ocd_dand2_1.

## Benches

`python3 -m ocdom.bench share|hold|leak CELL` is registered in `signoff/ocdom.toml` for
every drawn cell and runs on the netlist that signoff extracts, at tt (1.20 V, 25 C) and
ss (1.08 V, 125 C). The keeperless copies are made inside the bench, by moving the keeper's
drain to a node of its own.

| Bench | Sequence | Figures |
|---|---|---|
| share | an evaluation of the state that discharges the most nodes, a precharge, the event's discharge cycle, a precharge, then the event (inputs rise 0.2 ns after CLK, or 0.3 ns before it for the skew event) | predicted and simulated droop (real cell and keeperless copy), VM, `margin_mv`, `error_pct` for stacked cells, `receiver_mv` |
| hold | a transient to CLK high with every input low, and another to an evaluation that discharged X, then the operating points with `.nodeset` X = VDD, Z = 0 (and X = 0, Z = VDD) and rshunt of 1e13 ohm, and one operating point of the keeper against the tree | `hold_margin_mv`, `eval_idd_ua`, `keeper_ratio_pct`, `keeper_ua`, `tree_ua`, VM |
| leak | with every input low, operating points of the keeperless copy with X held at nine levels from VDD to VDD - dV, and a 1 ms transient of it after CLK rises | `thold_calc_ns`, `thold_int_ns`, `thold_keeperless_ns`, `applies`, `reached`, the window |

The share bench drives the inputs and CLK with ramps of 60 ps from 0 to 100 % of VDD. VM is
the X at which the output inverter's output equals X, in a DC sweep of X in the same
netlist. The droop is taken from X just before the event to its lowest point in the next
1.5 ns (0.3 ns for the skew event, which ends as CLK rises). The error of the calculator
is taken against the keeperless copy, as a share of the larger of its droop and 50 mV.

During the event Z drives the library's most sensitive domino input, ocd_dbuf_1 A, whose
own CLK is already high (it rises 0.5 ns before the event's clock, as under skew). That
input has the strongest pull-down against the keeper, one 0.94 um device and the 0.94 um
foot, and it trips its cell at 0.663 V at tt and 0.617 V at ss (`studies/receiver_sensitivity`,
run of 2026-12-21). At tt that is 8 mV below the VM of the cells on the wide front, so a Z
that stood at its driver's VM would trip it. Until the wide front the benches drove
ocd_dor4_1 A, which trips at 0.737 and 0.688 V. The bench fails if the receiver's output
rises above 10 % of VDD.

The hold time is thold = Cdyn dV / Ileak, with Cdyn the capacitance of X from the
calculator's measurement, Ileak the leakage out of X at VDD in the keeperless copy with
every input low and CLK high, and dV = VDD - VM - 0.1 VDD. We keep 10 % of VDD as the noise allowance, so that coupling and
supply noise on top of the leakage droop still leave X above VM. The leakage falls as X
droops (58.9 pA at VDD and 31.0 pA at VDD - dV in ocd_dor4_1 at tt), so this figure is
short of the keeperless copy by a factor of 1.4 to 3.2. The bench therefore also measures
the leakage at nine evenly spaced levels of X and prints thold_int = Cdyn times the
integral of dV / Ileak(V), with Ileak straight between neighbouring levels. With two
levels that is Cdyn dV ln(I1 / I2) / (I1 - I2). thold_calc is printed for every cell.
`applies` is 1 where X leaks down at every level, and where it does not, thold_int and the
keeperless time do not exist, because X stops before it has drooped dV. That is the case
in ocd_dand2_1 with A = B = 0, whose leakage then changes sign (11.5 pA at VDD and -2.0 pA
at VDD - dV at tt), so `reached` is 0 and signoff reports those two stretch rows as not
measured.

Both figures were checked by hand at one point. For ocd_dor4_1 at tt the leak bench gave
Cdyn = 4.112 fF, dV = 0.4403 V, Ileak = 58.95 pA at VDD and 31.0 pA at VDD - dV, so
thold_calc = 4.112 fF x 0.4403 V / 58.95 pA = 30.71 us, and the two-level integral is
4.112 fF x 0.4403 V x ln(58.95 / 31.0) / 27.95 pA = 41.63 us (`tests/test_bench.py`). The
nine levels give 44.25 us, and the keeperless copy took 46.18 us.

The keeper ratio is the keeper's current over the tree's, with X held at the output
stage's VM, CLK high and every output held at VSS. That is the fight at the start of an
evaluation, when X must pass VM while Z, and with it the keeper's gate, is still low. The
bench opens the keeper's drain onto a net of its own and holds it at VM too, so one source
reads the keeper and the other the tree. Each output node is tried in every legal state
that discharges it and holds no smaller such state, which includes the weakest path, and
the largest ratio is printed. `tests/test_bench.py` compares the ratio of ocd_dor4_1 at tt
on its schematic with the keeper and the tree (one input and the foot) simulated alone at
the same voltages, within 3 %.

## Results

Every figure below comes from `signoff run signoff/ocdom.toml` at 02:21 UTC on
2026-12-21 (commit f67c3bc), from the share, hold and leak benches on signoff's
extraction, with every row of the drawn cells met. The worst events are those that
`python3 -m ocdom.charge cell` printed on build/extracted of the same build, and the
margins hold for its inputs and CLK driven by 60 ps ramps (0 to 100 %). The receiver
column is the highest output of the receiving ocd_dbuf_1 during the event, against a limit
of 120 mV at tt and 108 mV at ss.

### tt (1.20 V, 25 C)

| Cell | Worst event, joined node | Predicted droop (mV) | Droop (mV) | Keeperless droop (mV) | Error (%) | VM (mV) | Margin (mV) | Receiver (mV) |
|---|---|---|---|---|---|---|---|---|
| ocd_dbuf_1 | A before CLK, F | 100.9 | 23.3 | 30.4 | not reported | 671 | 505 | 0.0 |
| ocd_dand2_1 | A, N1 | 112.6 | 37.1 | 103.7 | 8.5 | 671 | 493 | 0.1 |
| ocd_dao22_1 | A1 and B1, NA and NB | 227.5 | 72.0 | 191.7 | 18.6 | 671 | 458 | 0.2 |
| ocd_dor4_1 | one input before CLK, F | 432.6 | 96.9 | 132.8 | not reported | 640 | 463 | 0.2 |

### ss (1.08 V, 125 C)

| Cell | Worst event, joined node | Predicted droop (mV) | Droop (mV) | Keeperless droop (mV) | Error (%) | VM (mV) | Margin (mV) | Receiver (mV) |
|---|---|---|---|---|---|---|---|---|
| ocd_dbuf_1 | A before CLK, F | 100.8 | 26.7 | 33.1 | not reported | 607 | 446 | 0.0 |
| ocd_dand2_1 | A, N1 | 111.5 | 41.1 | 106.1 | 5.1 | 607 | 436 | 0.2 |
| ocd_dao22_1 | A1 and B1, NA and NB | 223.6 | 77.1 | 195.0 | 14.7 | 607 | 401 | 0.3 |
| ocd_dor4_1 | one input before CLK, F | 398.7 | 99.6 | 131.3 | not reported | 580 | 401 | 0.1 |

The receiver was ocd_dor4_1 A until this run. With ocd_dbuf_1 A, whose input loads Z a
little more, the droops and margins moved by at most 0.06 mV in the single-height cells and
0.19 mV in ocd_modl4_1, and the receivers' outputs stayed below 1 mV.

### Hold time

Every figure here is taken with every input low.

| Cell | Corner | Cdyn (fF) | Ileak at VDD (pA) | Ileak at VDD - dV (pA) | thold calculated (us) | thold integrated (us) | thold keeperless (us) |
|---|---|---|---|---|---|---|---|
| ocd_dbuf_1 | tt | 3.84 | 28.3 | 9.7 | 55.5 | 104.3 | 105.8 |
| ocd_dand2_1 | tt | 3.93 | 11.5 | -2.0 | 139.6 (does not apply with A = B = 0) | none | not reached in 1 ms with A = B = 0 |
| ocd_dao22_1 | tt | 4.45 | 16.5 | 2.1 | 110.3 | 363.6 | 357.1 |
| ocd_dor4_1 | tt | 4.11 | 58.9 | 31.0 | 30.7 | 44.3 | 46.2 |
| ocd_dbuf_1 | ss | 3.84 | 164.1 | 71.3 | 8.5 | 13.9 | 14.4 |
| ocd_dand2_1 | ss | 3.93 | 41.3 | -16.1 | 34.8 (does not apply with A = B = 0) | none | not reached in 1 ms with A = B = 0 |
| ocd_dao22_1 | ss | 4.45 | 80.5 | 19.9 | 20.2 | 48.5 | 48.4 |
| ocd_dor4_1 | ss | 4.15 | 385.7 | 233.9 | 4.2 | 5.6 | 5.9 |

The integrated figure lies within 7 % of the keeperless copy in every cell where both
exist (5.3 % short for ocd_dor4_1 at ss, 6.9 % long for ocd_modl4_1 at tt), and the
calculated one is 1.4 to 3.2 times shorter. The calculated figure stays the
conservative one, and the integrated figure is the better estimate of how long a cell
without its keeper would hold.

### Hold and keeper

| Cell | Corner | Hold margin (mV) | Supply after evaluation (nA) | Keeper at VM (uA) | Tree at VM (uA) | Keeper ratio (%) |
|---|---|---|---|---|---|---|
| ocd_dbuf_1 | tt | 529 | 0.046 | 30.5 | 185.9 | 16.4 |
| ocd_dand2_1 | tt | 529 | 0.046 | 30.5 | 128.3 | 23.8 |
| ocd_dao22_1 | tt | 529 | 0.046 | 30.5 | 128.3 | 23.8 |
| ocd_dor4_1 | tt | 560 | 0.034 | 31.1 | 120.4 | 25.8 |
| ocd_modl4_1, keeper of X4 | tt | 560 | 0.142 | 21.0 | 80.1 | 26.2 |
| ocd_dbuf_1 | ss | 473 | 0.226 | 17.6 | 101.3 | 17.3 |
| ocd_dand2_1 | ss | 473 | 0.226 | 17.6 | 70.0 | 25.1 |
| ocd_dao22_1 | ss | 473 | 0.226 | 17.6 | 70.0 | 25.1 |
| ocd_dor4_1 | ss | 500 | 0.222 | 17.9 | 65.1 | 27.5 |
| ocd_modl4_1, keeper of X4 | ss | 500 | 0.914 | 11.9 | 43.7 | 27.2 |
| ocd_dand2_1 with keeper_too_strong | tt | 529 | 0.056 | 51.7 | 128.3 | 40.3 |
| ocd_dand2_1 with keeper_too_strong | ss | 473 | 0.239 | 29.0 | 70.0 | 41.4 |

The hold margin is VDD - VM, because the keeper holds X at VDD exactly in the operating
point. It is the same in the three cells on the wide front, whose output inverter has the
two-finger 1.80 um PMOS, and 31 mV higher in ocd_dor4_1, whose 0.90 um PMOS gives a lower
VM. The supply current after an evaluation is the leakage of that inverter, with the keeper
off. With the keeper gate cut from Z (fault `keeper_gate_cut`, ocd_dor4_1) the floating gate
settles well below VDD and the keeper fights the tree, and the same bench read 2.54 uA at tt
and 3.14 uA at ss in a patched copy, against the 1 uA limit.

Every drawn cell has the same keeper (0.30 um, L 0.24 um), so the ratio follows the weakest
legal path: the single 0.94 um input of ocd_dbuf_1 gives the lowest, and the two-high
stacks of ocd_dand2_1 and ocd_dao22_1 and the single 0.64 um input of ocd_dor4_1 give 24 to
28 %. The figures of ocd_modl4_1 count the keeper of X4 alone (L 0.40 um). On its weakest
path, CI through every PROP, X1 to X4 are joined through PROP1 to PROP4, so all four keepers
are on against the tree at once, and that ratio is not benched.
The last two rows are the hold bench on a copy of ocd_dand2_1 with the keeper at
L = 0.13 um (`tests/faults/keeper_too_strong.patch`), drawn and extracted in a copy of the
project, run outside signoff on 2026-12-21. That keeper is 1.70 times stronger at tt and
1.65 times at ss with its gate at VSS, and the copy evaluates in 92.6 % of sg13g2_and2_1 at
tt against 85.3 %, which no gate catches (`tests/misses.md`). Any bound on the keeper ratio
between 28 % and 40 % would hold every drawn cell at both corners and catch that copy. No
bound is set here, because the limits are the specification's.

### ocd_modl4_1

Every node of the carry chain has its own precharge, so the worst event of each Xk is the
skew event that joins F to it through GENk (GENk rising 0.3 ns before CLK), and the share
margin is the lowest over X1..X4. Its F carries the junctions of the three-finger foot and
CI and of four GEN devices, so the droop is the largest in the library. Figures from
`signoff run signoff/ocdom.toml` at 02:21 UTC on 2026-12-21.

| Corner | Node | Predicted droop (mV) | Droop (mV) | Keeperless droop (mV) | VM (mV) | Receiver (mV) |
|---|---|---|---|---|---|---|
| tt | X1 | 728.0 | 338.1 | 436.8 | 640 | 0.6 |
| tt | X2 | 727.5 | 337.8 | 436.3 | 640 | 0.6 |
| tt | X3 | 727.5 | 337.8 | 436.3 | 640 | 0.6 |
| tt | X4 | 795.4 | 389.9 | 521.6 | 640 | 0.8 |
| ss | X1 | 666.3 | 328.8 | 420.9 | 580 | 0.6 |
| ss | X2 | 665.8 | 328.5 | 420.5 | 580 | 0.6 |
| ss | X3 | 665.9 | 328.5 | 420.5 | 580 | 0.6 |
| ss | X4 | 728.6 | 389.3 | 513.0 | 580 | 0.8 |

| Corner | Share margin (mV) | Hold margin (mV) | Supply after evaluation (nA) | thold calculated (us) | thold integrated (us) | thold keeperless (us) |
|---|---|---|---|---|---|---|
| tt | 170 | 560 | 0.142 | 62.8 | 127.7 | 119.4 |
| ss | 111 | 500 | 0.914 | 9.9 | 16.9 | 16.0 |

## Notes

No margin of the searched events is under 100 mV. The thinnest share margins are those of
ocd_modl4_1 (111 mV at ss and 170 mV at tt, at X4) and ocd_dor4_1 and ocd_dao22_1 at ss
(401 mV). In the first two the foot node takes charge from X under clock skew while the
precharge device is still on. In the carry chain
F is shared by the three-finger foot, the three CI fingers and four GEN devices, and X4,
the end of the chain, holds the least charge of the four nodes (3.9 fF against 4.9 fF in
the leak bench), so it droops furthest.

For the skew event of ocd_dbuf_1 and ocd_dor4_1 the calculator predicts three to four times
the keeperless droop, because the precharge device is still on and refills X while F
charges. That prediction is an upper bound, and no error is reported for these cells. For
the stacked cells the prediction is within 9 % of the keeperless copy for ocd_dand2_1 and
within 19 % for ocd_dao22_1, once the start voltages below ground are taken in. The error
of ocd_dao22_1 grew from 10 % when its tree went from 0.64 to 0.94 um, and it gates
nothing. On ocd_dand2_1 as first drawn, assuming the joined nodes start at 0 V, as the
plain balance does, gave 2.4 mV at tt against 101 mV simulated.

The searched events have one state's inputs rising once on 60 ps ramps and staying high.
A sharper input edge joins a low node to X faster than the precharge device or the keeper
refills it, and several inputs that pulse high together late in the precharge (A to D of
ocd_dor4_1) join F to X through several devices at once, so both leave less margin than the
tables give. Neither is searched, and this report has no figure for them.

The hold times are taken with every input low. X droops sooner in false states where the
lower devices of a stack are on (A2 = B2 = 1 in ocd_dao22_1, B high in ocd_dand2_1, PROP1
high in ocd_modl4_1), and those states are not benched.
