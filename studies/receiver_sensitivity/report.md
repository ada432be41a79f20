# Receiver sensitivity of the domino inputs

A domino output that droops during a charge-sharing event rises a little above 0 V, and it drives the input of another domino cell that is evaluating. That input is an NMOS in the receiver's n-tree, so it starts to pull the receiver's X down against the receiver's keeper. We measured, for every data input of the four drawn cells, the input voltage at which the receiver's own Z rises above 10 % of VDD. The input with the lowest such voltage is the receiver that the charge-sharing benches should use.

## Benches

Every deck runs on the extracted netlist `build/extracted/<cell>.spice` with the kit's `cornerMOSlv.lib` (mos_tt at 1.20 V and 25 C, mos_ss at 1.08 V and 125 C), the kit's `.spiceinit`, one ngspice thread and `.option rshunt=1e13`. Z carries 2 fF. `run.py` writes each deck into its own temporary folder and runs at most three at a time.

In the trip deck the cell precharges with CLK low and every input low. The side inputs that are high rise at 0.5 ns and CLK rises at 1 ns (both with 50 ps edges). From 2 ns the swept input ramps from 0 V to VDD in 2 us. The deck measures the input voltage at which Z crosses 10 % of VDD (the trip) and the one at which X falls through the cell's VM. It also checks that Z is below 10 % and X above 90 % of VDD just before the ramp, and that Z is above 90 % at the end.

The side inputs take every legal state that leaves the swept input as the only missing link, so the function is false with the swept input low and true with it high. ocd_dand2_1 and ocd_dor4_1 have one such state per input, and ocd_dao22_1 has three per input.

VM comes from a DC sweep of X in a copy of the netlist in which x is an extra port, with CLK high and the inputs low. It is the X at which Z equals X.

### Ramp and step

The trip is a fold of the keeper loop. As the input rises X sags slowly, until the pull-down overtakes the keeper and X and Z switch together. X crosses VM and Z crosses 10 % of VDD at the same input voltage (to 0.01 mV in every row). Near a fold a ramp reaches the DC result only slowly. A first run of `run.py` with ramps of 20 and 40 ns stopped on its own ramp check, because the trip of ocd_dbuf_1 A at tt moved by 8.3 mV. Trial runs of the same deck on that input gave changes of 12.7, 8.3, 5.4 and 3.5 mV for each doubling of the ramp from 10 to 160 ns. The study therefore uses a 2 us ramp and checks it against 4 us.

A second deck sweeps the input in DC along the held branch (CLK high, side inputs fixed, `.nodeset` X = VDD and Z = 0, 0.1 mV steps). This is the limit of an infinitely slow ramp, and every 2 us trip must lie above it by less than 5 mV.

The transient uses a 10 ps step with at most 100 ps. The chosen input at each corner is run again with at most 20 ps.

| Check | Limit | tt | ss |
|---|---|---|---|
| Largest change of a trip with a 4 us ramp (mV) | 1 | 0.51 | 0.64 |
| Largest trip above its DC limit (mV) | 5 | 1.40 | 1.76 |
| Largest gap between X = VM and the trip (mV) | none | 0.01 | 0.01 |
| Change of the chosen trip with a 20 ps step (mV) | 0.2 | 0.032 | 0.017 |

## Results

Run on 2026-12-20 at 18:52 UTC, `make run` in `studies/receiver_sensitivity`, which runs `python3 run.py` (Python 3.11.7, ngspice 45, about 2.3 minutes). The trips are those of the 2 us ramp.

| Cell | Input | Side state | Trip tt (V) | Trip tt (% VDD) | Trip ss (V) | Trip ss (% VDD) | DC limit tt (V) | DC limit ss (V) |
|---|---|---|---|---|---|---|---|---|
| ocd_dbuf_1 | A | none | 0.7475 | 62.3 | 0.6996 | 64.8 | 0.7462 | 0.6979 |
| ocd_dand2_1 | A | B=1 | 0.7767 | 64.7 | 0.7252 | 67.1 | 0.7755 | 0.7236 |
| ocd_dand2_1 | B | A=1 | 0.7577 | 63.1 | 0.7127 | 66.0 | 0.7565 | 0.7111 |
| ocd_dao22_1 | A1 | A2=1 B1=0 B2=0 | 0.7768 | 64.7 | 0.7252 | 67.2 | 0.7755 | 0.7236 |
| ocd_dao22_1 | A1 | A2=1 B1=0 B2=1 | 0.7768 | 64.7 | 0.7252 | 67.2 | 0.7755 | 0.7236 |
| ocd_dao22_1 | A1 | A2=1 B1=1 B2=0 | 0.7769 | 64.7 | 0.7254 | 67.2 | 0.7755 | 0.7236 |
| ocd_dao22_1 | A2 | A1=1 B1=0 B2=0 | 0.7578 | 63.1 | 0.7127 | 66.0 | 0.7565 | 0.7111 |
| ocd_dao22_1 | A2 | A1=1 B1=0 B2=1 | 0.7578 | 63.1 | 0.7127 | 66.0 | 0.7565 | 0.7111 |
| ocd_dao22_1 | A2 | A1=1 B1=1 B2=0 | 0.7579 | 63.2 | 0.7129 | 66.0 | 0.7565 | 0.7111 |
| ocd_dao22_1 | B1 | A1=0 A2=0 B2=1 | 0.7768 | 64.7 | 0.7252 | 67.2 | 0.7755 | 0.7236 |
| ocd_dao22_1 | B1 | A1=0 A2=1 B2=1 | 0.7768 | 64.7 | 0.7252 | 67.2 | 0.7755 | 0.7236 |
| ocd_dao22_1 | B1 | A1=1 A2=0 B2=1 | 0.7769 | 64.7 | 0.7254 | 67.2 | 0.7755 | 0.7236 |
| ocd_dao22_1 | B2 | A1=0 A2=0 B1=1 | 0.7578 | 63.1 | 0.7127 | 66.0 | 0.7565 | 0.7111 |
| ocd_dao22_1 | B2 | A1=0 A2=1 B1=1 | 0.7578 | 63.1 | 0.7127 | 66.0 | 0.7565 | 0.7111 |
| ocd_dao22_1 | B2 | A1=1 A2=0 B1=1 | 0.7579 | 63.2 | 0.7129 | 66.0 | 0.7565 | 0.7111 |
| ocd_dor4_1 | A | B=0 C=0 D=0 | 0.7366 | 61.4 | 0.6884 | 63.7 | 0.7353 | 0.6867 |
| ocd_dor4_1 | B | A=0 C=0 D=0 | 0.7366 | 61.4 | 0.6884 | 63.7 | 0.7353 | 0.6867 |
| ocd_dor4_1 | C | A=0 B=0 D=0 | 0.7366 | 61.4 | 0.6884 | 63.7 | 0.7353 | 0.6867 |
| ocd_dor4_1 | D | A=0 B=0 C=0 | 0.7366 | 61.4 | 0.6884 | 63.7 | 0.7353 | 0.6867 |

All four cells have the same output inverter (PMOS 0.90 um, NMOS 0.30 um, L 0.13 um) and the same VM.

| Corner | VM (V) | VM (% VDD) |
|---|---|---|
| tt | 0.640 | 53.3 |
| ss | 0.580 | 53.7 |

## Most sensitive input

The most sensitive input is ocd_dor4_1 A with B, C and D low, at both corners. B, C and D trip at the same voltage as A to the 0.1 mV printed, and A is taken because it comes first.

| Corner | Trip (V) | Trip (% VDD) | Next lowest, ocd_dbuf_1 A (V) |
|---|---|---|---|
| tt | 0.7366 | 61.4 | 0.7475 |
| ss | 0.6884 | 63.7 | 0.6996 |

## Why ocd_dor4_1

The trip is set by the pull-down path from X against the keeper, which is fully on while Z is still low. Each input of ocd_dor4_1 reaches F through one 0.64 um device, and F reaches VSS through the 0.64 um foot. That is the shortest and widest path in the library, so it overtakes the keeper (0.30 um, L 0.24 um) at the lowest gate voltage.

ocd_dand2_1 and ocd_dao22_1 have the same keeper and 0.64 um devices, but their inputs sit in a stack of two. The bottom input (B, A2, B2) trips 21 mV above ocd_dor4_1 at tt and 24 mV at ss. The top input (A, A1, B1) trips another 19 mV higher at tt and 13 mV at ss, because its source is the internal node between the two devices rather than F, which costs it gate drive and raises its threshold through the body effect. In ocd_dao22_1 the state of the other pair moves the trip by 0.2 mV at most.

ocd_dbuf_1 also has a single device, but its tree device and its foot are 0.52 um wide and its keeper is longer (L 0.30 um). `run.py` resizes a copy of its netlist towards ocd_dor4_1 and takes the DC limit of A.

| ocd_dbuf_1 A | DC limit tt (V) | DC limit ss (V) |
|---|---|---|
| as drawn | 0.7462 | 0.6979 |
| keeper L 0.24 um | 0.7770 | 0.7275 |
| tree and foot W 0.64 um | 0.7081 | 0.6605 |
| both | 0.7353 | 0.6867 |

The weaker keeper lowers the trip of ocd_dbuf_1 by 31 mV at tt and 30 mV at ss, and the narrower pull-down raises it by 38 and 37 mV, so the buffer ends 11 mV above ocd_dor4_1. With both changes the buffer matches the DC limit of ocd_dor4_1 A exactly, so the three idle devices on X and F of ocd_dor4_1 and its wiring do not move the trip.

The skewed output inverter puts VM at 53 % of VDD in every cell, so it does not separate the cells. A more skewed inverter would raise VM and let Z, and with it the keeper's gate, move sooner as X sags. It was not varied here.

The lowest trip lies 97 mV above the cells' VM at tt and 108 mV at ss. A driver output held at the VM of its own output inverter therefore does not trip any of these receivers in this slow-ramp measurement. The trial runs with faster ramps gave higher trips, so a faster input needs a higher voltage to trip the receiver than the table shows.

## Files

| File | Contents |
|---|---|
| `run.py` | writes and runs the VM, trip, DC-limit and variant decks and prints the tables above |
| `Makefile` | `make run`, with PDK=ihp-sg13g2 |
