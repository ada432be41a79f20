# The routed block

The block puts the library's cells where a datapath uses them: an 8-bit carry chain and a
16-input zero detect between kit registers. Operands A and B, a carry-in CI, a carry-in
select CS and a forced carry CF are captured in sg13g2_dfrbp_1 registers on the falling CLK
edge. While CLK is high the domino cells evaluate: GENk = Ak & Bk in ocd_dand2_1, PROPk = Ak
xor Bk in a static stand-in, the carry-in cin = CS ? CI : CF through ocd_dbuf_1 and
ocd_dao22_1, G1 to G8 from two ocd_modl4_1 in series (G4 of the first drives CI of the
second), and the OR of all 16 operand bits in five ocd_dor4_1. The next falling edge
captures G[8:1] and the OR, and ZERO is that register's Q_N. Every register and domino cell
sits on one clock, CLK, so operands change only while the domino cells precharge.

| File | Contents |
|---|---|
| `block/ocdom_block.v` | the structural netlist, which place and route keep |
| `block/ocdom_block_ref.v` | the behavioural reference model |
| `tests/cases/block/tb_ocdom_block.v` | the Icarus testbench of netlist against model |
| `block/config.mk`, `block/constraint.sdc`, `block/make_tracks.tcl`, `block/dh_rows.tcl`, `block/clk_driver_*.tcl` | the OpenROAD-flow-scripts configuration and its hooks |
| `signoff/block.toml` | the routed check of the cells that the block uses |

`make block` routes it into `build/block/` (6_final.odb, .gds, .v and .spef), `make timing`
times the routed block at the clock plan below at tt and ss, `make block-picture` draws
`build/block/6_final.png`, and `signoff run signoff/block.toml --only routed` runs the
kit's DRC and LVS on the merged GDS. `.ci/run` runs all of them except the picture.

## Stand-ins

Until the release 2 cells exist, these cells hold their places.

| Place | Final cell | Stand-in |
|---|---|---|
| PROP1 to PROP8 | ocd_dxor2_1, true rail | sg13g2_xor2_1 |
| GEN of the more heavily loaded bits | ocd_dand2_2 | ocd_dand2_1 |
| zero detect, first level | two ocd_dor8_1 | four ocd_dor4_1 |
| zero detect, join | ocd_dor4_2 | ocd_dor4_1 |
| domino CLK driver | ocd_clkpre_4 | sg13g2_buf_4 (u_dclk) |

signoff's `routed` item of the main configuration needs every cell of the library in the
block, so it stays open (`signoff/pending`) until the last stand-in is replaced.

## Function

The testbench drives the structural netlist and the reference model with the same inputs,
changed only while CLK is low, and compares G and ZERO after every falling edge: 2 cycles in
reset, 37 directed (all propagate, carry-in through all eight bits, a generate at each bit,
every CS, CI and CF, zero and each of the 16 one-hot values of {A, B}) and 256 random with
seed 1. `tests/test_block.py` runs it on `block/ocdom_block.v` and on the routed
`build/block/6_final.v`, and on three copies with one wrong wire each (GEN3 and PROP3
exchanged, PROP5 from bit 6, CLK and A of a generate cell swapped), which must fail. The kit's
Verilog is compiled without its `ifnone` edge paths, which Icarus rejects.

Place and route may change the domino cells' wiring without LVS noticing, because the routed
LVS compares the layout with the netlist of the same database (design review R20). The flow
therefore sets `SKIP_PIN_SWAP = 1`, and `python3 -m ocdom.connections` compares every pin of
every ocd_ instance of the routed netlist with the structural one, through inserted buffers.
On the routed block it found all 17 instances and 99 pins as in the structural netlist, and
every result register takes its domino output with no buffer between.

## Floorplan and rows

The die is 117.12 by 120.96 um and the core 80.64 by 83.16 um (6706 um2), which leaves room
for the platform's TopMetal1 straps (PDN-0185 on a smaller core). The routing tracks are
our own, 0.48 um in x and 0.42 um in y on Metal1 to Metal5, the cells' pin grid.

ocd_modl4_1 is 7.56 um high and must stand on two rows with VSS on both outer rails. The
floorplan makes rows of the double-height site ocdom_dh (`ADDITIONAL_SITES`), each starting
on an unflipped CoreSite row, but it makes them alternate in orientation, and it lets a
supply via stack from Metal1 to TopMetal1 stand on their middle rail, where it came within
Metal2 spacing of the cell's Metal2 straps (an M2.b error and an X node on VDD in a first
run). `block/dh_rows.tcl` therefore cuts every ocdom_dh row around each via stack on its
middle rail and remakes the pieces unflipped. In the routed block both ocd_modl4_1 stand
unflipped (N) at x = 56.64 um, y = 41.58 and 64.26 um.

## Clocks

The registers take CLK through an inverter, and the domino cells through u_dclk. OpenSTA
times a domino cell as a register (its CLK to Z arcs are edge arcs), so clock-tree synthesis
took every domino CLK pin as a sink and built a tree of its own behind u_dclk: one
sg13g2_buf_4 feeding four sg13g2_buf_4 leaves, which drive the 17 domino CLK pins and three
dummy loads. u_dclk itself is fed by two sg13g2_buf_4 of the main tree. The registers' tree
is a delay buffer and two buffers into four leaves, and CTS cloned the inverter once for each
of the 28 registers. The resizer would remove u_dclk, a buffer, so a hook sets dont-touch on
it, lifted during CTS only, because CTS stops on a dont-touch instance (ODB-0370).

The capture is a race on the falling edge. The results start to fall with the precharge arc
while the registers capture them. At that edge the routed tree brings CLK to the domino CLK
pins and to the registers within 20 ps of each other at tt (0.349 and 0.329 ns of latency,
u_zero_join against u_zero_reg), so the hold slack of the result registers is the precharge
delay less the register's hold time, and no inverter tap from the register tree is needed.
The resizer added 19 hold buffers (sg13g2_dlygate4sd3_1), all on the input ports, none on a
domino output.

The clock plan takes a long evaluate phase and the shortest precharge phase that still
works: a 2.0 ns period with CLK high for 1.67 ns (83.5 %). The precharge phase must cover the
operand registers' clock to Q, the static PROP, the domino inputs' setup to the rising edge
(an input must have fallen before evaluation starts) and every CLK pin's minimum low pulse.
A domino input's hold is checked on the falling edge: an input that is high when CLK rises
must not fall before CLK falls, which the operands, launched by the falling edge, and the
domino outputs, which fall with the precharge, meet by their clock to Q and precharge delay.
`block/constraint.sdc` holds the plan, and ports are constrained 0.2 ns against the falling
edge.

## Timing

OpenSTA reads the kit's Liberty and ours together at each corner (`ocdom/timing.py`). The
routed block is timed with propagated clocks and the parasitics that OpenROAD's extraction
wrote (6_final.spef, one RC corner at both process corners), the structural netlist with
ideal clocks. Every figure below is from `make block` and `python3 -m ocdom.timing` at
22:02 UTC on 2026-12-21.

| Corner | Setup slack (ns) | Hold slack (ns) | Result registers' hold slack (ns) | Pulse-width violations |
|---|---|---|---|---|
| tt, 2.0 ns with 1.67 ns high | 0.156 | 0.106 | 0.251 (u_zero_reg) | 0 |
| ss, 2.0 ns with 1.67 ns high | 0.028 | 0.074 | 0.413 (u_zero_reg) | 0 |

The shortest period comes from two searches of ten halvings each between 0 and 4 ns (3.9 ps
resolution): the shortest high phase with a 4 ns low phase, then the shortest low phase with
that high phase. A period at a 50 % duty cycle is searched the same way.

| Netlist | Corner | Shortest high (ns) | Shortest low (ns) | Shortest period (ns) | Duty | Shortest period at 50 % (ns) |
|---|---|---|---|---|---|---|
| routed | tt | 0.984 | 0.176 | 1.160 | 84.8 % | 1.969 |
| routed | ss | 1.645 | 0.262 | 1.906 | 86.3 % | 3.289 |
| structural, ideal clocks | tt | 0.832 | 0.566 | 1.398 | 59.5 % | 1.664 |
| structural, ideal clocks | ss | 1.379 | 0.816 | 2.195 | 62.8 % | 2.758 |

The critical path is the evaluation from CLK through ocd_dbuf_1, ocd_dao22_1 and both
ocd_modl4_1 to the register of G8. At ss with the plan's clock it reads, from the rising edge:

| Pin | Arrival (ns) |
|---|---|
| u_ci_buf/CLK (ocd_dbuf_1) | 0.662 |
| u_ci_buf/Z | 0.759 |
| u_ci_sel/Z (ocd_dao22_1) | 0.888 |
| u_carry_0/G4 (ocd_modl4_1) | 1.431 |
| u_carry_1/G4 (ocd_modl4_1) | 1.932 |
| u_g_reg_8/D | 1.932 |

`tests/test_block_path.py` compares this path at tt, from u_ci_buf/CLK to u_carry_1/G4, with
an ngspice run of the four extracted cells in series, each net loaded with its routed
capacitance from 6_final.spef and the Liberty capacitance of the registers on it. OpenSTA
gave 772.1 ps and ngspice 794.5 ps (2.9 % slower) in the run of 2026-12-21, and the test
allows 8 %, which a deck with every load doubled (13.5 % slower) exceeds. Wire resistance
and the skew between the four CLK pins are left out.

At tt the worst setup path at the plan is an operand register's Q through u_prop_0 into
PROP1 of u_carry_0, an input that must fall before the next evaluation. In the
structural netlist the one inverter drives all 28 register clocks, and its slow edge makes
the registers' minimum pulse width set the low phase, which CTS removes. The evaluation gets
only the high phase, so at a 50 % duty cycle the block needs 1.97 ns at tt and 3.29 ns at ss,
and the long high phase of the plan brings that to 1.16 and 1.91 ns.

## Size and routing

The routed block holds 151 cells besides fill: 28 registers, the 17 domino cells, 8
sg13g2_xor2_1, 15 clock buffers, 30 clock inverters and dummy loads, and 53 buffers and delay
cells for ports and hold. The cells between the registers take 491.7 um2 (375.6 um2 of
domino cells), all cells 2906.7 um2, and the core is 43.3 % used. Detailed routing ended with
no violation, and `signoff run signoff/block.toml --only routed` passed: KLayout DRC clean,
LVS with 2200 devices matched.

The net names g[8:1] of the carry outputs became g_dom[8:1], because signoff's routed
schematic folds net names to lower case and g[1] then joined the port G[1].

## Budget

`make block` took 1 min 46 s on 8 cores (2.1 core-minutes of user time, 2.4 with system
time) and the routed check 31 s (1.0 core-minute), 3.4 core-minutes together against the
10 allowed. Both pinned to two cores (`taskset -c 0,1`) took 2 min 52 s and 3.8
core-minutes, in a run of the first version of the flow's configuration on the same day.
