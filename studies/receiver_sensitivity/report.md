# Receiver sensitivity of the domino inputs

A domino output that droops during a charge-sharing event rises a little above 0 V, and it drives the input of another domino cell that is evaluating. That input is an NMOS in the receiver's n-tree, so it starts to pull the receiver's X down against the receiver's keeper. We measured, for every data input of the four single-height drawn cells, the input voltage at which the receiver's own Z rises above 10 % of VDD. The input with the lowest such voltage is the receiver that the charge-sharing benches should use.

## Benches

Every deck runs on the extracted netlist `build/extracted/<cell>.spice` with the kit's `cornerMOSlv.lib` (mos_tt at 1.20 V and 25 C, mos_ss at 1.08 V and 125 C), the kit's `.spiceinit`, one ngspice thread and `.option rshunt=1e13`. Z carries 2 fF. `run.py` writes each deck into its own folder under `build/studies/receiver_sensitivity` and runs at most three at a time.

In the trip deck the cell precharges with CLK low and every input low. The side inputs that are high rise at 0.5 ns and CLK rises at 1 ns (both with 50 ps edges). From 2 ns the swept input ramps from 0 V to VDD in 2 us. The deck measures the input voltage at which Z crosses 10 % of VDD (the trip) and the one at which X falls through the cell's VM. It also checks that Z is below 10 % and X above 90 % of VDD just before the ramp, and that Z is above 90 % at the end.

The side inputs take every legal state that leaves the swept input as the only missing link, so the function is false with the swept input low and true with it high. ocd_dand2_1 and ocd_dor4_1 have one such state per input, and ocd_dao22_1 has three per input.

VM comes from a DC sweep of X in a copy of the netlist in which x is an extra port, with CLK high and the inputs low. It is the X at which Z equals X.

### Ramp and step

The trip is a fold of the keeper loop. As the input rises X sags slowly, until the pull-down overtakes the keeper and X and Z switch together. X crosses VM and Z crosses 10 % of VDD at the same input voltage (to 0.03 mV in every row). Near a fold a ramp reaches the DC result only slowly. A first run of `run.py` with ramps of 20 and 40 ns stopped on its own ramp check, because the trip of ocd_dbuf_1 A at tt moved by 8.3 mV. Trial runs of the same deck on that input gave changes of 12.7, 8.3, 5.4 and 3.5 mV for each doubling of the ramp from 10 to 160 ns. The study therefore uses a 2 us ramp and checks it against 4 us.

A second deck sweeps the input in DC along the held branch (CLK high, side inputs fixed, `.nodeset` X = VDD and Z = 0, 0.1 mV steps). This is the limit of an infinitely slow ramp, and every 2 us trip must lie above it by less than 5 mV.

The transient uses a 10 ps step with at most 100 ps. The chosen input at each corner is run again with at most 20 ps.

| Check | Limit | tt | ss |
|---|---|---|---|
| Largest change of a trip with a 4 us ramp (mV) | 1 | 0.56 | 0.66 |
| Largest trip above its DC limit (mV) | 5 | 1.48 | 1.82 |
| Largest gap between X = VM and the trip (mV) | none | 0.03 | 0.02 |
| Change of the chosen trip with a 20 ps step (mV) | 0.2 | 0.026 | 0.015 |

## Results

Run on 2026-12-21 with `python3 run.py` in `studies/receiver_sensitivity` at commit d688868, on the
extracted netlists of commit ddaa795 (the wide front of ocd_dbuf_1, ocd_dand2_1 and ocd_dao22_1),
in about 4 minutes. The trips are those of the 2 us ramp.

| Cell | Input | Side state | Trip tt (V) | Trip tt (% VDD) | Trip ss (V) | Trip ss (% VDD) | DC limit tt (V) | DC limit ss (V) |
|---|---|---|---|---|---|---|---|---|
| ocd_dbuf_1 | A | none | 0.6634 | 55.3 | 0.6171 | 57.1 | 0.6622 | 0.6156 |
| ocd_dand2_1 | A | B=1 | 0.6881 | 57.3 | 0.6394 | 59.2 | 0.6868 | 0.6378 |
| ocd_dand2_1 | B | A=1 | 0.6804 | 56.7 | 0.6375 | 59.0 | 0.6791 | 0.6359 |
| ocd_dao22_1 | A1 | A2=1 B1=0 B2=0 | 0.6881 | 57.3 | 0.6395 | 59.2 | 0.6868 | 0.6378 |
| ocd_dao22_1 | A1 | A2=1 B1=0 B2=1 | 0.6881 | 57.3 | 0.6395 | 59.2 | 0.6868 | 0.6378 |
| ocd_dao22_1 | A1 | A2=1 B1=1 B2=0 | 0.6882 | 57.4 | 0.6396 | 59.2 | 0.6868 | 0.6378 |
| ocd_dao22_1 | A2 | A1=1 B1=0 B2=0 | 0.6804 | 56.7 | 0.6376 | 59.0 | 0.6791 | 0.6359 |
| ocd_dao22_1 | A2 | A1=1 B1=0 B2=1 | 0.6804 | 56.7 | 0.6376 | 59.0 | 0.6791 | 0.6359 |
| ocd_dao22_1 | A2 | A1=1 B1=1 B2=0 | 0.6806 | 56.7 | 0.6377 | 59.0 | 0.6791 | 0.6359 |
| ocd_dao22_1 | B1 | A1=0 A2=0 B2=1 | 0.6881 | 57.3 | 0.6395 | 59.2 | 0.6868 | 0.6378 |
| ocd_dao22_1 | B1 | A1=0 A2=1 B2=1 | 0.6881 | 57.3 | 0.6395 | 59.2 | 0.6868 | 0.6378 |
| ocd_dao22_1 | B1 | A1=1 A2=0 B2=1 | 0.6882 | 57.4 | 0.6396 | 59.2 | 0.6868 | 0.6378 |
| ocd_dao22_1 | B2 | A1=0 A2=0 B1=1 | 0.6804 | 56.7 | 0.6376 | 59.0 | 0.6791 | 0.6359 |
| ocd_dao22_1 | B2 | A1=0 A2=1 B1=1 | 0.6804 | 56.7 | 0.6376 | 59.0 | 0.6791 | 0.6359 |
| ocd_dao22_1 | B2 | A1=1 A2=0 B1=1 | 0.6806 | 56.7 | 0.6377 | 59.0 | 0.6791 | 0.6359 |
| ocd_dor4_1 | A | B=0 C=0 D=0 | 0.7366 | 61.4 | 0.6884 | 63.7 | 0.7353 | 0.6867 |
| ocd_dor4_1 | B | A=0 C=0 D=0 | 0.7366 | 61.4 | 0.6884 | 63.7 | 0.7353 | 0.6867 |
| ocd_dor4_1 | C | A=0 B=0 D=0 | 0.7366 | 61.4 | 0.6884 | 63.7 | 0.7353 | 0.6867 |
| ocd_dor4_1 | D | A=0 B=0 C=0 | 0.7366 | 61.4 | 0.6884 | 63.7 | 0.7353 | 0.6867 |

The three cells on the wide front share an output inverter (two 0.90 um PMOS fingers and a
0.30 um NMOS), and ocd_dor4_1 keeps the narrow front's single 0.90 um PMOS, so VM differs.

| Cell | VM tt (V) | VM tt (% VDD) | VM ss (V) | VM ss (% VDD) |
|---|---|---|---|---|
| ocd_dbuf_1 | 0.671 | 55.9 | 0.607 | 56.2 |
| ocd_dand2_1 | 0.671 | 55.9 | 0.607 | 56.2 |
| ocd_dao22_1 | 0.671 | 55.9 | 0.607 | 56.2 |
| ocd_dor4_1 | 0.640 | 53.3 | 0.580 | 53.7 |

## Most sensitive input

The most sensitive input is ocd_dbuf_1 A at both corners, and the charge-sharing benches
drive it (`benches/receiver.toml`).

| Corner | Cell | Input | Side state | Trip (V) | Trip (% VDD) | Lowest trip of another cell (V) |
|---|---|---|---|---|---|---|
| tt | ocd_dbuf_1 | A | none | 0.6634 | 55.3 | 0.6804 (ocd_dand2_1 B, A=1) |
| ss | ocd_dbuf_1 | A | none | 0.6171 | 57.1 | 0.6375 (ocd_dand2_1 B, A=1) |

## Why ocd_dbuf_1

The trip is set by the pull-down path from X against the keeper, which is fully on while Z
is still low. Every cell has the same keeper (0.30 um, L 0.24 um). The input of ocd_dbuf_1
reaches VSS through one 0.94 um device and the 0.94 um foot, the widest single path of the
four cells, so it overtakes the keeper at the lowest gate voltage. ocd_dor4_1 has the same
single path at 0.64 um and trips 73 mV higher at tt. In ocd_dand2_1 and ocd_dao22_1 the
0.94 um inputs sit in a stack of two. The bottom input (B, A2, B2) trips 17 mV above
ocd_dbuf_1 at tt, and the top input (A, A1, B1) 8 mV higher again, because its source is
the internal node rather than F, which costs it gate drive and raises its threshold
through the body effect. In ocd_dao22_1 the state of the other pair moves the trip by
0.2 mV at most.

`run.py` resizes a copy of the ocd_dbuf_1 netlist and takes the DC limit of A. The keeper
variant is the drawn one now, and a 0.64 um tree and foot raise the trip by 66 mV at tt and
65 mV at ss, to 6.8 mV below ocd_dor4_1 A.

| ocd_dbuf_1 A | DC limit tt (V) | DC limit ss (V) |
|---|---|---|
| as drawn | 0.6622 | 0.6156 |
| keeper L 0.24 um | 0.6622 | 0.6156 |
| tree and foot W 0.64 um | 0.7285 | 0.6803 |
| both | 0.7285 | 0.6803 |

The trip of ocd_dbuf_1 A lies 8 mV below the VM of the wide-front cells at tt (663 against
671 mV) and 10 mV above it at ss (617 against 607 mV), and 23 and 37 mV above the VM of
ocd_dor4_1. A driver on the wide front whose Z stood at its own VM would therefore trip this
receiver at tt in the slow-ramp measurement. The share benches therefore drive this input
during every event and fail if its output rises above 10 % of VDD (`doc/charge_and_hold.md`).
The trial runs with faster ramps gave higher trips, so a
faster input needs a higher voltage to trip the receiver than the table shows.

## Files

| File | Contents |
|---|---|
| `run.py` | writes and runs the VM, trip, DC-limit and variant decks and prints the tables above |
| `Makefile` | `make run`, with PDK=ihp-sg13g2 |
