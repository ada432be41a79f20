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

The worst event is found from the extracted netlist and the cell's legal rule, never from a
list of events. The devices give the precharged nodes, the keepers, the foot and the
n-tree. Every legal input state is tried with CLK high, and the internal nodes that it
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
| hold | a transient to CLK high with every input low, and another to an evaluation that discharged X, then the operating points with `.nodeset` X = VDD, Z = 0 (and X = 0, Z = VDD) and rshunt of 1e13 ohm | `hold_margin_mv`, `eval_idd_ua`, VM |
| leak | operating points of the keeperless copy with X held at VDD and at VDD - dV, and a 1 ms transient of it after CLK rises | `thold_calc_ns`, `thold_keeperless_ns`, `applies`, `reached`, the window |

VM is the X at which the output inverter's output equals X, in a DC sweep of X in the same
netlist. The droop is taken from X just before the event to its lowest point in the next
1.5 ns (0.3 ns for the skew event, which ends as CLK rises). The error of the calculator
is taken against the keeperless copy, as a share of the larger of its droop and 50 mV.

During the event Z drives the library's most sensitive domino input, ocd_dor4_1 A with B,
C and D low, whose own CLK is already high (it rises 0.5 ns before the event's clock, as
under skew). That input has the strongest pull-down against the keeper, one 0.64 um device
and the 0.64 um foot, and it trips its cell at 0.737 V at tt and 0.688 V at ss, 97 and
108 mV above VM (`studies/receiver_sensitivity`). The bench fails if the receiver's output
rises above 10 % of VDD.

The hold time is thold = Cdyn dV / Ileak, with Cdyn the capacitance of X from the
calculator's measurement, Ileak the leakage out of X at VDD in the keeperless copy, and
dV = VDD - VM - 0.1 VDD. We keep 10 % of VDD as the noise allowance, so that coupling and
supply noise on top of the leakage droop still leave X above VM. The model applies only
where X leaks down over the whole droop (`applies` = 1). In ocd_dand2_1 the leakage changes
sign before X has drooped dV, the keeperless copy never gets there in the 1 ms window
(`reached` = 0), and no hold time is printed. signoff reports its two stretch rows as not
measured. ocd_dao22_1 was in the same state before the front was redrawn. With its 0.94 um
tree its leakage stays positive (16.5 pA at VDD and 2.1 pA at VDD - dV at tt), so both hold
times are printed.

The hold time was checked by hand at one point. For ocd_dor4_1 at tt the leak bench gave
Cdyn = 4.112 fF, dV = 0.4403 V and Ileak = 58.95 pA, so thold = 4.112 fF x 0.4403 V /
58.95 pA = 30.71 us, which is the bench's figure (`tests/test_bench.py`). The keeperless
copy took 46.2 us, longer, because its leakage falls to 31 pA as X droops.

## Results

Every figure below comes from `signoff run signoff/ocdom.toml` of 2026-12-20 (23:00 UTC,
after the front of ocd_dbuf_1, ocd_dand2_1 and ocd_dao22_1 was redrawn), from the share,
hold and leak benches on signoff's extraction, with every row of the drawn cells met. The
worst events are those that `python3 -m ocdom.charge cell` printed on build/extracted of
the same build. The receiver
column is the highest output of the receiving ocd_dor4_1 during the event, against a limit
of 120 mV at tt and 108 mV at ss.

### tt (1.20 V, 25 C)

| Cell | Worst event, joined node | Predicted droop (mV) | Droop (mV) | Keeperless droop (mV) | Error (%) | VM (mV) | Margin (mV) | Receiver (mV) | thold calculated (us) | thold keeperless (us) |
|---|---|---|---|---|---|---|---|---|---|---|
| ocd_dbuf_1 | A before CLK, F | 100.9 | 23.3 | 30.4 | not reported | 671 | 505 | 0.0 | 55.5 | 105.8 |
| ocd_dand2_1 | A, N1 | 112.6 | 37.1 | 103.7 | 8.5 | 671 | 493 | 0.1 | does not apply | not reached in 1 ms |
| ocd_dao22_1 | A1 and B1, NA and NB | 227.5 | 72.0 | 191.7 | 18.6 | 671 | 458 | 0.1 | 110.3 | 357.1 |
| ocd_dor4_1 | one input before CLK, F | 432.6 | 96.9 | 132.8 | not reported | 640 | 463 | 0.1 | 30.7 | 46.2 |

### ss (1.08 V, 125 C)

| Cell | Worst event, joined node | Predicted droop (mV) | Droop (mV) | Keeperless droop (mV) | Error (%) | VM (mV) | Margin (mV) | Receiver (mV) | thold calculated (us) | thold keeperless (us) |
|---|---|---|---|---|---|---|---|---|---|---|
| ocd_dbuf_1 | A before CLK, F | 100.8 | 26.7 | 33.1 | not reported | 607 | 446 | 0.0 | 8.5 | 14.4 |
| ocd_dand2_1 | A, N1 | 111.5 | 41.1 | 106.1 | 5.1 | 607 | 436 | 0.1 | does not apply | not reached in 1 ms |
| ocd_dao22_1 | A1 and B1, NA and NB | 223.6 | 77.1 | 195.0 | 14.7 | 607 | 401 | 0.1 | 20.2 | 48.4 |
| ocd_dor4_1 | one input before CLK, F | 398.7 | 99.5 | 131.2 | not reported | 580 | 401 | 0.0 | 4.2 | 5.9 |

### Hold

| Cell | Hold margin tt (mV) | Hold margin ss (mV) | Supply after evaluation tt (nA) | Supply after evaluation ss (nA) |
|---|---|---|---|---|
| ocd_dbuf_1 | 529 | 473 | 0.046 | 0.226 |
| ocd_dand2_1 | 529 | 473 | 0.046 | 0.226 |
| ocd_dao22_1 | 529 | 473 | 0.046 | 0.226 |
| ocd_dor4_1 | 560 | 500 | 0.034 | 0.222 |

The hold margin is VDD - VM, because the keeper holds X at VDD exactly in the operating
point. It is the same in the three cells on the wide front, whose output inverter has the
two-finger 1.80 um PMOS, and 31 mV higher in ocd_dor4_1, whose 0.90 um PMOS gives a lower
VM. The
supply current after an evaluation is the leakage of that inverter, with the keeper off.
With the keeper gate cut from Z (fault `keeper_gate_cut`, ocd_dor4_1) the floating gate
settles well below VDD and the keeper fights the tree, and the same bench read 2.54 uA at tt
and 3.14 uA at ss in a patched copy, against the 1 uA limit.

### ocd_modl4_1

Every node of the carry chain has its own precharge, so the worst event of each Xk is the
skew event that joins F to it through GENk (GENk rising 0.3 ns before CLK), and the share
margin is the lowest over X1..X4. Its F carries the junctions of the three-finger foot and
CI and of four GEN devices, so the droop is the largest in the library. Figures from
`signoff run signoff/ocdom.toml` of 2026-12-20 (21:35 UTC).

| Corner | Node | Predicted droop (mV) | Droop (mV) | Keeperless droop (mV) | VM (mV) | Receiver (mV) |
|---|---|---|---|---|---|---|
| tt | X1 | 728.0 | 338.0 | 436.7 | 640 | 0.3 |
| tt | X2 | 727.5 | 337.7 | 436.3 | 640 | 0.3 |
| tt | X3 | 727.5 | 337.7 | 436.3 | 640 | 0.3 |
| tt | X4 | 795.4 | 389.9 | 521.5 | 640 | 0.3 |
| ss | X1 | 666.3 | 328.7 | 420.9 | 580 | 0.2 |
| ss | X2 | 665.8 | 328.4 | 420.4 | 580 | 0.2 |
| ss | X3 | 665.9 | 328.4 | 420.4 | 580 | 0.2 |
| ss | X4 | 728.6 | 389.1 | 512.9 | 580 | 0.3 |

| Corner | Share margin (mV) | Hold margin (mV) | Supply after evaluation (nA) | thold calculated (us) | thold keeperless (us) |
|---|---|---|---|---|---|
| tt | 170 | 560 | 0.142 | 62.8 | 119.4 |
| ss | 111 | 500 | 0.914 | 9.9 | 16.0 |

## Notes

No margin is under 100 mV. The thinnest share margins are those of ocd_modl4_1 (111 mV at
ss and 170 mV at tt, at X4) and ocd_dor4_1 and ocd_dao22_1 at ss (401 mV). In the first two
the foot node takes charge from X under clock skew while the precharge device is still on. In the carry chain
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
