# Characterisation

The Liberty views `lib/ocdom_tt.lib` and `lib/ocdom_ss.lib` come from our own ngspice runs
on the netlists that `signoff extract` writes (`make lib`, which runs
`python3 -m ocdom.characterise`). The corners are read from `signoff/ocdom.limits.toml`:
tt is `mos_tt` at 1.20 V and 25 C, ss is `mos_ss` at 1.08 V and 125 C, both from the kit's
`cornerMOSlv.lib` with the kit's `.spiceinit`. Delays are taken at 50 % of VDD and slews
from 20 to 80 %. The tables use the kit's 7 by 7 indices of input slew and load, read from
`sg13g2_stdcell_typ_1p20V_25C.lib`, so our Liberty and the kit's time together in one
OpenSTA session. Input edges are straight ramps.

## Arcs

| Arc | Liberty form | Condition in the runs |
|---|---|---|
| CLK to Z rising | `rising_edge`, cell_rise and rise_transition | the slowest data state with the function true, found in a first run with one copy per state |
| CLK to Z falling | `falling_edge`, cell_fall and fall_transition | the slowest such state for the falling edge |
| input to Z rising | `combinational`, positive unate, rise tables only | CLK high, the slowest sensitising state of the other inputs |
| input to CLK | `setup_rising`, fall constraint, a 4 by 4 table of the input's and CLK's transitions | the input falls before CLK rises, and every output that it switches must stay below 10 % of VDD until CLK falls, in the worst legal side state |
| input to CLK | `hold_falling`, fall constraint, 0 | an input that is high when CLK rises stays high until CLK falls (not searched) |
| CLK low | `min_pulse_width_low` | a true evaluation, a precharge of that width during which the data fall, then a false evaluation whose outputs must all end below 10 % of VDD, on 0.3 pF and on 1 fF (below) |
| CLK high | `min_pulse_width_high` | a true evaluation of that width whose Z must pass 90 % of VDD, on the smallest load (1 fF) |

A cell with several outputs (ocd_modl4_1) gets these arcs for every output, and an input
arc only to the outputs whose function names the input: 8 CLK arcs and 24 input arcs for
the carry chain. Every side state obeys the cell's legal rule from
`signoff/ocdom.limits.toml`, with the pin under test both low and high. Arcs that share a
trigger pin and a side state share their seven table decks, since one deck measures every
output that switches in it, and the table decks load every output alike. A setup is
judged on every output that the pin switches in its side state (below). Because the
outputs of the chain load one another, each arc of such a
cell carries the `when` of the side state its tables were taken in, and its internal
energy is the whole event's in that state, both CLK edges taken in the rising edge's
state.

A CLK deck starts from the DC operating point with CLK low and the data inputs at their
state. There the foot and the nodes between series devices, which the high inputs join to
X, have charged as after an endless precharge, and the evaluation that follows is the
slowest. The Liberty therefore holds for a clock that stays low for any time, as a gated
clock can. The speed rows time the evaluation after 10 ns of precharge, which is up to
3.7 % faster (ocd_dao22_1 at ss, `studies/precharge_length`).

| CLK to Z of ocd_dao22_1, 96.6 ps and 23.4 fF (ps) | 1 ns | 10 ns | 100 ns | 1 us | DC start and Liberty |
|---|---|---|---|---|---|
| tt | 162.2 | 164.2 | 166.1 | 167.9 | 169.9 |
| ss | 243.3 | 248.6 | 252.4 | 255.7 | 257.9 |

The setup table has the kit's constraint index, 18.6, 516.36, 1263 and 2507.4 ps on the
input (index_1) and on CLK (index_2), as the registers of sg13g2_stdcell carry it. A slowly
rising CLK keeps the precharge device on while the foot turns on, so an input may fall
later the slower the ramps are: at 2.5 ns on both the input of ocd_dor4_1 may fall 1.9 ns
after CLK at ss. The other inputs sit in a legal state in which the pin switches an output,
and the setup is judged on the outputs that it switches there (B high while A is searched
in ocd_dand2_1). At the table's first point (18.6 ps on both) every such state is searched:
a pin with at most four, every pin of the single-height cells, in all of them side by side,
and a pin of ocd_modl4_1, which has 27 or 54, from the state of its slowest arc, after which
every state is checked at the value found and the two that fare worst join the search, at
most four times. The state whose outputs come closest to 10 % of VDD there binds, and the
other fifteen points are searched in it alone, because searching them in every state would
cost several times the rest of the characteriser. The binding state is the one in which no
other path conducts, since other paths share the foot and slow the glitch. At the table's
three other corners no state of ocd_modl4_1 passes the 10 % level by more than 0.002 of VDD at
the Liberty's values (`studies/setup_side_states`, run of 22:10 UTC on 2026-12-21).

The hold is not searched. An input that is high when CLK rises must stay high until CLK
falls, the monotonic rule of the datasheets, and the Liberty gives every data pin a
`hold_falling` of 0. OpenSTA checks it against the CLK fall before the input's launch. It
reports an input launched by the falling edge that falls too early, but never one launched
by the rising edge that falls while CLK is high. A hold against the rising edge would grow
with both edges, because the evaluation it must wait for does (A of ocd_dand2_1 at tt must
stay high 122 ps after CLK at 96.6 ps edges, against 62 ps at 18.6 ps,
`tests/test_constraint_cases.py`).

The high pulse is taken on the smallest load because on a larger one it
would only repeat the CLK to Z delay, which timing analysis already holds against the
capturing register. The low pulse is what a false evaluation after a true one needs, and
no timing check covers it otherwise (review case C2 in `doc/design_review.rst`).

During a short precharge the precharge device must lift X against the gates of the inputs
that were high, which fall with CLK, and refill the nodes that they discharged. So the true
evaluation before the pulse takes every legal state with as many inputs high as the legal
rule allows (A to D in ocd_dor4_1, 16 states in ocd_modl4_1), and also the states in which
CLK to Z is slowest on either edge. On 0.3 pF every input is low in the false evaluation.
On 1 fF the false evaluation takes each legal state with no output true and as many inputs
high as allows, and those inputs rise with CLK, which joins the discharged nodes to X
(A1 and B1 in ocd_dao22_1). Inputs that rise with CLK leave X lower than inputs that rise
20 to 80 ps later. The width written is the longer of the two searches. For ocd_dor4_1 at
tt it is 111.3 ps, set by A to D high before the pulse.

A charge-sharing event is not taken on 0.3 pF. There the output is still high when the event
comes, so the keeper is off, and X can sit near VM for longer than the run watches it,
whatever the width: after A1 to B2 high, ocd_dao22_1 at ss with A1 and B1 rising with CLK
still had Z at 0.52 to 0.60 of VDD 8 ns later for every width from 250 to 500 ps (the
characteriser's low-pulse deck run on its own at 20:03 UTC on 2026-12-21, `tests/misses.md`).

Each setup or pulse width is searched with five offsets side by side in one deck. The first
round spans -0.5 to 0.5 ns (setup at the first point) or 0 to 1 ns (pulse widths),
and moves one span over, at most twice, when it misses the boundary. Each later round places
five offsets inside the bracket that the last one found, and the value written is the working
end of the final bracket. A pulse width takes four rounds, so its last step is 1.16 ps. A
setup stops once its bracket is within 2.5 % of its value or 1.16 ps, whichever is wider,
after at most six rounds, and a point past the first starts from the first point's value,
spanning 50 ps above it and half the extra ramp time and 50 ps below. Setups are taken on
the smallest load (1 fF). At a 10 ps step no setup
of the table of ocd_dbuf_1 moves beyond the 5 % or 2 ps of signoff's rule against a 5 ps step
(`tests/test_characterise.py`), and at the first point the setups of ocd_dand2_1 A, ocd_dbuf_1
A and ocd_modl4_1 GEN2 (ss) moved by at most 1.2 ps between steps of 10, 5 and 2 ps (a run at
20:41 UTC on 2026-12-21).

A low-pulse search starts with the sequences after the state in which CLK to Z rises
slowest. Every other sequence is then run once at the width found, and when any fails, the
two whose outputs end highest join the search, which runs three more rounds from a
120 ps span, at most four times. Around the short precharge and the next CLK edge each
low-pulse run takes a time point at least every 2 ps, once the bracket is narrower than
60 ps, and the coarse bracket is first widened by 5 ps on each side. A 10 ps step moved the
width of ocd_dor4_1 at tt and 0.3 pF by 2 ps, and halving the 2 ps step leaves it where it
is (`tests/test_characterise.py`). The last step of a low-pulse search is 1.44 ps.

Pin capacitance is charge over swing from the pin's own source (CLK low for data pins).
Leakage is the mean power of all sources, supply and inputs, over the last 5 ns of a
20 ns run that reaches each state by a transient. These runs use Gear integration,
because the trapezoidal rule rings by about 0.4 uA from step to step in the evaluated
state.

## Decks and settling windows

Each table row (one trigger, side state and input slew) runs in two decks, a light deck
with the four loads up to 64.8 fF and a heavy deck with 108, 180 and 300 fF. Every event
in a deck is followed by a settling window, counted from the end of the ramp that starts
it, and the simulated time of a deck is mostly these windows. The light loads settle in a
few nanoseconds. A 300 fF output at ss is still rising 4 ns after the CLK edge (G4 of
ocd_modl4_1) and still falling 5 ns after the precharge starts, and its internal energy is
a remainder of a few per cent of the load's C VDD², so the heavy deck keeps windows of 8 ns.

| Window | Decks | Light (ns) | Heavy (ns) | Before (ns) |
|---|---|---|---|---|
| CLK high, after the rising ramp | CLK tables | 3.25 | 8 | 8 plus three slews |
| after the falling CLK ramp | CLK tables | 3 | 8 | 8 plus three slews |
| after the data ramp | input tables | 3.25 | 8 | 8 plus three slews |
| before the data ramp, where earlier outputs are still rising | input tables | 2 | 6 | 8 plus three slews |
| CLK high, and after the last edge | side states (64.8 fF) | 1.5 and 1.5 | | 6 and 4 |
| CLK high | setup | 1.5 | | 3 |
| the true evaluation before a low pulse | low pulse width | 1.5 on 1 fF, 4 on 0.3 pF | | 4 |
| after the judged evaluation | low pulse width | 3 on 1 fF, 8 plus three slews on 0.3 pF | | 8 plus three slews |
| after the falling CLK ramp | high pulse width | 1 | | 8 plus three slews after the rise |

`studies/settling_floor` shows the floor of each window, with ocd_modl4_1 and ocd_dao22_1
at ss against references of 32 ns (run of 09:00 UTC on 2026-12-21). At the windows above the
delays, slews, side states, setup and hold and the input energies stay within 1 % of the
reference, and the next shorter rung moves a value by 1 % or more: the CI energy at 64.8 fF by
3.0 % (input, 2 ns), the CI energy at 300 fF by 1.4 % (input, 6 ns), the PROP4 energy by 10.5
and 3.0 % (early, 1 and 4 ns), and at a 1 ns side-state window G1 has not yet fallen to 20 %
of VDD. Only the setup and hold window has room left (1 ns moves the hold of CI by 0.8 %).

Two kinds of value never settle to 1 % of a 32 ns reference, whatever the window. The
precharge energy grows by about 1 % each time the tail doubles (ocd_dao22_1 at 1 fF: 10.36,
10.43, 10.60 and 10.81 fJ after 2, 3, 8 and 32 ns), because the tree nodes creep up in weak
inversion for microseconds. The light decks' 3 ns tail reads it 3.5 % below the 32 ns
reference and within 0.3 % of the committed value, which was taken after 8 ns. The low pulse
width at 300 fF depends on how long its false evaluation is watched (214 ps after 8 ns, 152 ps
after 32 ns, ocd_modl4_1 at ss), and its first evaluation of 4 ns is 4.6 % short of settled,
so neither of its windows was cut. Both are listed in `tests/misses.md`.

Against the Liberty of commit fb29d08 every delay and transition of the rebuilt one moved by
at most 0.07 %, the light decks' energies by at most 0.62 %, setup and hold by at most 1.45 ps
and the pulse widths by at most 1.01 ps (`python3 -m ocdom.liberty_compare` with
`--relative 0.01 --floor-ps 0`, on the Liberty of the characterisation that ended at 09:13 UTC
on 2026-12-21, which commit c56ce7f holds). Pin capacitance and
leakage did not move. The heavy decks' energies moved because their definition changed, as
below.

## Energy

Internal energy is the supply energy of an event less leakage and less what the loads took.
For a rising event the loads are counted at the voltage that the outputs have reached at the
window's end (C times that voltage times VDD, not C VDD²), and the leakage is the supply
current over the window's last 0.5 ns less the current still charging the loads. A load that
has not quite reached VDD then biases neither term. The precharge ends in the state that the
CLK deck starts from, the DC operating point with CLK low, so its leakage is taken from the
deck's own first 0.4 ns. Every output that switches in an event carries the whole event's
energy under the `when` of its state.

The definition before subtracted the full C VDD² and took the leakage from the window's last
0.5 ns, while a 300 fF output was still charging there. That current, taken as leakage over
the whole window, made the heavy energies at ss far too low: CLK to Z of ocd_dor4_1 at
18.6 ps and 300 fF was 16.05 fJ, and CLK to G1 of ocd_modl4_1 36.3 fJ, where a settled
second simulation (`tests/second/energy_heavy.sp`, 29 ns after the edge) gives 21.97 fJ and
the settling study's 32 ns reference 85.6 fJ. The rebuilt Liberty has 21.93 and 85.1 fJ.
At tt the heavy energies moved by at most 1.39 %, and at ss the 300 fF precharge energies
rose by up to 7.6 %, because the leakage taken before the edge leaves in the output PMOS's
current while a 300 fF output falls slowly through the small output NMOS. No energy of the
light decks moved by more than 0.62 %. `tests/test_second_simulation.py` holds the rebuilt
Liberty to the second simulation within 5 % and fails the old figure.

## Run budget

Each run is one deck with several copies of the cell (the light or the heavy loads of a table
row, or one copy per side state or offset), in its own folder under `build/char/`, on one
ngspice thread and with a time step of 10 ps, which moved the CLK to Z delays of ocd_dbuf_1
by at most 0.4 ps against a 5 ps step. A process pool with one worker for each CPU the
process may use runs them. `make lib` prints the runs done of the runs planned and writes
`build/char/runs.tsv` with the core-seconds (ngspice and the worker) and the simulated time
of every run, and `python3 -m ocdom.characterise --costs build/char/runs.tsv` sums it by
cell, corner and kind. A run costs about 0.23 core-seconds to start ngspice with the kit's
models, and then about 0.02 to 0.03 core-seconds per copy and simulated nanosecond for the
single-output cells and 0.12 for ocd_modl4_1.

### Where the time goes

The table sums both corners of the five built cells. Before is the characteriser of commit
fb29d08 with only the cost log added (its Liberty is byte-identical to the committed one),
run at 07:30 UTC on 2026-12-21 on eight workers. Now is the characteriser of commit 71702d4,
run at 09:00 UTC on the same day on eight workers beside a study on four more. Both were
summed from `runs.tsv`. The second run shared the machine more, so its core-seconds are if
anything high, and the side-by-side runs below give the ratio that counts.

| Kind of run | Runs before | Core-minutes before | Mean simulated time before (ns) | Runs now | Core-minutes now | Mean simulated time now (ns) |
|---|---|---|---|---|---|---|
| side states | 88 | 16.4 | 6.9 | 88 | 11.4 | 3.8 |
| CLK tables | 154 | 29.1 | 23.2 | 308 | 17.4 | 14.0 |
| input tables | 322 | 45.4 | 14.5 | 644 | 26.7 | 8.6 |
| setup | 160 | 6.9 | 4.0 | 160 | 3.4 | 2.5 |
| hold | 160 | 7.2 | 4.0 | 160 | 3.5 | 2.5 |
| pulse widths | 80 | 5.2 | 11.0 | 80 | 2.7 | 7.7 |
| capacitance and leakage | 20 | 0.9 | 12.5 | 20 | 0.9 | 12.5 |
| all | 984 | 111.0 | | 1460 | 66.0 | |

| Cell | Core-minutes before | Core-minutes now | Ratio |
|---|---|---|---|
| ocd_dbuf_1 | 2.2 | 1.6 | 0.72 |
| ocd_dand2_1 | 3.4 | 2.5 | 0.72 |
| ocd_dao22_1 | 8.0 | 5.4 | 0.68 |
| ocd_dor4_1 | 7.2 | 5.0 | 0.70 |
| ocd_modl4_1 | 90.3 | 51.5 | 0.57 |

ocd_modl4_1 is four fifths of the cost, and its input tables alone a third, because each deck
holds four loaded outputs and many of its input arcs wait for earlier outputs to settle
before the pin rises. Now the heavy table decks take 38 % of the runs' core-seconds, the light ones 28 %, the side states 17 %, setup and
hold 11 % and the pulse widths 4 %. Most of a deck's simulated time is settling, not the
edges that the measures read, as these typical decks of the run before show (tt, input
slew 96.6 ps).

| Deck | Simulated time (ns) | Delays and slews read | Energy read |
|---|---|---|---|
| CLK table, ocd_dao22_1 | 17.4 | up to 1.0 ns after each CLK edge at 1 fF, up to 3.2 ns at 300 fF | the whole run |
| input table, ocd_dao22_1 | 9.5 | up to 0.03 ns after the data ramp at 1 fF, 1.0 ns at 300 fF | from the data ramp to the end |
| input table with earlier outputs, ocd_modl4_1 PROP4 | 17.3 | the data ramp starts at 8.8 ns, then up to 2.0 ns at 300 fF | from the data ramp to the end |
| side states, ocd_modl4_1 | 11.0 (CLK) and 5.5 (pins) | up to 1.2 ns after each edge at 64.8 fF | none |
| setup and hold | 4.0 | the peak or the end of the CLK high time | none |
| low and high pulse width | 13.0 and 9.1 | the end of the run, and the peak after the CLK fall | none |

The low pulse now runs after every legal true state with as many inputs high as the legal
rule allows, with its checks, re-searches and 2 ps steps. `make lib` started at 20:26 UTC on
2026-12-21 took 52.9 core-minutes on eight workers (9 min 11 s), against 40.2 (6 min 8 s)
for the characteriser before it at 19:28 UTC, and 13.9 of those core-minutes were low-pulse
runs, 8.7 of them for ocd_modl4_1. The setup tables and the 3 ps step at the light table
decks' edges then took `make lib` started at 21:47 UTC to 72.7 core-minutes (11 min 9 s),
37.1 of them in setup runs. Without the finer step it took 69.2 (started at 21:31 UTC).

### Before and after, side by side

The old characteriser (commit fb29d08) and the new one (commit 71702d4) were run one after
the other on the five built cells at tt and ss, each pinned to the same two cores with
`taskset -c 0,1` and nothing else running on the machine, on the extracted netlists of one
`make extract` (`python3 -m ocdom.characterise --cells ... --extracted build/extracted`,
timed whole with bash's `time`). Each Liberty held exactly the values of the one its commit
holds, in the cell order of the command line.

| Run | Started (UTC, 2026-12-21) | Wall time | User plus system (core-minutes) |
|---|---|---|---|
| old | 09:16 | 52 min 49 s | 104.7 |
| new | 10:08 | 34 min 1 s | 67.2 |

The ratio is 0.64. The plan asked for two runs of each, and the second pair was not run,
because at 53 minutes for the old run it did not fit in the session beside the CI runs. The
same two characterisers on eight workers, summed from `runs.tsv` as in the first table, gave
111.0 and 66.0 core-minutes (0.59), the new one beside a study on four more workers.

The cut is therefore about 0.64 of the cost and not the 0.4 that the budget asks for. What is
left is mostly the heavy table decks (38 % of the new runs' core-seconds), whose 8 ns windows
the 300 fF energies need (R39), the carry cell's side-state decks (17 %), and the light decks
(28 %), which are already at their floors.

### Projection of the ten-cell CI

On the noisy day (2026-12-21) the two-core CI of commit 866b2c5 spent 117 core-minutes, 91
of them characterising the five built cells. At a ratio r the ten-cell CI comes to

    26 (the rest of today's CI) + 91 r (the five built cells) + 59.4 r (the five release 2
    cells, 32 x 91 / 49 core-minutes before the cut) + 15 to 27 (their sign-off)

which is 41 to 53 plus 150.4 r core-minutes. At r = 0.64 that is 138 to 150 core-minutes,
past the 110 that the budget allows, and 110 needs r of at most 0.38 to 0.46. A clean
clone's `.ci/run` of commit 1961271 pinned to two cores, while other runs loaded the other
six, took 43 min 25 s and 81.2 core-minutes, 61.3 of them characterising (2026-12-21, failed
at its end on the views' cell order, `tests/misses.md`).

### Earlier runs

| Cells | Corners | Runs | Wall time on 8 cores | Core-minutes |
|---|---|---|---|---|
| ocd_dbuf_1, ocd_dor4_1 | tt, ss | 228 | 2 min 22 s | 9.4 |
| ocd_dbuf_1, ocd_dand2_1, ocd_dao22_1, ocd_dor4_1 (pulse widths added) | tt, ss | 552 | 2 min 42 s | 18.8 |
| the same four and ocd_modl4_1 | tt, ss | 984 | 8 min 43 s on 6 cores | 49.4 |
| ocd_modl4_1 alone | tt | 223 | 3 min 57 s on 6 cores | 20.7 |

The first two rows are from `make && make views` (the first also ran `make test`), the
third from `make lib verilog` and the last from
`python3 -m ocdom.characterise --cells ocd_modl4_1 --corners tt`, all on 2026-12-20 and
timed whole with `time` (user plus system time). The last two ran pinned to six cores
(`taskset -c 2-7`) beside a two-core CI run.

The charge-sharing, hold and leakage benches (`doc/charge_and_hold.md`) run inside
`signoff run`, not in `make`. Each cell and corner takes 12 ngspice decks (4 for share,
4 for hold, 4 for leak).

| Benches | Cells | Corners | Decks | Wall time on 8 cores | Core-minutes |
|---|---|---|---|---|---|
| share, hold, leak | ocd_dbuf_1, ocd_dand2_1, ocd_dao22_1, ocd_dor4_1 | tt, ss | 88 | 9 s | 0.8 |

That row is `time signoff run signoff/ocdom.toml --only spec` on 2026-12-20 (user plus
system time, 49 s), which also measured the area rows, before the hold bench took its
fourth deck (the keeper ratio, one operating point). A whole `signoff run` of the five
cells took 2 min 56 s on 8 cores at 02:21 UTC on 2026-12-21 (14.6 core-minutes, with the
speed benches, DRC, LVS and extraction).

In those runs the count per cell and corner was the state runs (decks of at most 20 copies),
7 table runs for each trigger pin and side state (arcs that share both share their decks), 8
search runs for the two pulse widths and 8 for the scalar setup and hold of each data input,
plus one capacitance and one leakage run. ocd_modl4_1 took 29 state runs, 112 to 126 table
runs for its 32 arcs in 16 to 18 shared groups, and 80 search runs a corner.

Projected onto the locked cell list, the five built cells take 49 core-minutes and the
five release 2 cells about 32 more (7 for ocd_dand2_2 and ocd_dor4_2, 11 for ocd_dor8_1,
13 for ocd_dxor2_1 and 1 for ocd_clkpre_4, scaled from their arcs and inputs). That is about
81 core-minutes, or 41 minutes on 2 cores, under the 45 minutes allowed but above the 30
to 60 core-minutes of the plan, because a run takes 2 to 5.5 core-seconds here instead of
1 to 2. A whole CI run of the five built cells (`.ci/run` of commit 4832b2d on a clean
clone with an empty HOME, pinned to two cores with `taskset -c 0,1`) took 29 min 8 s on
2026-12-20, against 665 s for the four single-height cells before.

With the routed block, its tests, its routed check and its timing, `.ci/run` of commit
866b2c5 on a clean clone with an empty HOME took 61 min 56 s pinned to two cores (117
core-minutes of user and system time) and 26 min 9 s pinned to six (122 core-minutes), both
on 2026-12-21, the two runs side by side for their last 25 minutes. That is past the 60
minutes that the specification allows on two cores. The block adds about 5 core-minutes
(`doc/block.md`), and most of the rest is in the characteriser's runs: `make` of commit
d688868 took 91 core-minutes on that day (user and system time, beside other jobs) for the
same 984 runs that took 49 on 2026-12-20. The cut in the characteriser's cost that the
budget asks for before the tenth cell is therefore due now (`tests/misses.md`).

## Own checks of what signoff does not simulate

signoff does not simulate the setup and hold of these precharge cells (its note: no
allowed input sequence shows them), and it holds energy only within a factor of 1.35.
`tests/test_second_simulation.py` therefore simulates one setup and one energy of ocd_dbuf_1
at tt with its own decks in `tests/second/` (bisection on a single copy, and ngspice's own
INTEG for the energy) and compares them with `lib/ocdom_tt.lib`, within 15 % or 5 ps for the
setup and 15 % for the energy. `tests/test_constraint_cases.py` runs three of the cases
that the scalar constraints missed: A of ocd_dand2_1 falling at the hold's earliest time
with 96.6 ps edges, GEN2 of ocd_modl4_1 at ss falling at its setup in the side state with
CI = GEN1 = 0 and PROP3 = PROP4 = 1, and the A to Z rise transition of ocd_dbuf_1 at
18.6 ps and 1 fF against a 1 ps step.

| Figure | Second simulation | Liberty |
|---|---|---|
| setup_rising of A, 18.6 ps on A and CLK | -37.5 ps | -37.0 ps |
| rise_power of Z from CLK, 18.6 ps, 1 fF | 6.16 fJ | 6.13 fJ |
| min_pulse_width_low of CLK, 0.3 pF | 89.6 ps | 89.8 ps |
| min_pulse_width_high of CLK, 1 fF | 45.5 ps | 45.1 ps |

The first three are from `tests/second/second_simulation.py`, the pulse widths from
`tests/second/second_pulse.py` (bisection on its own decks `tests/second/pulse_*.sp`), both
run at 20:39 UTC on 2026-12-21 against the Liberty of that day. signoff does not simulate
`min_pulse_width` either. The pulse test also runs each deck 2 ps above and 2 ps below
the Liberty value, where the cell must work and fail, so a Liberty with low and high
exchanged fails it. `tests/test_pulse_sequence.py` runs ocd_dor4_1 at tt at the Liberty's
low width after a true evaluation with A to D high, and Z must end the false evaluation
below 10 % of VDD after 27 ns, on 1 fF and on 0.3 pF.

## Speed beside the kit

The first table sets each cell's evaluate delays in our Liberty beside the worst edge (rise
or fall, over every input) of its static equivalent in the kit's Liberty of the same
corner, at two points of the kit's grid. It is printed by
`python3 -m ocdom.speed --cells ocd_dbuf_1 ocd_dand2_1 ocd_dao22_1 ocd_dor4_1`, once on the
Liberty of commit ecf035d (before, with the narrow front) and once on the Liberty of
`make` at 23:00 UTC on 2026-12-20 (now, with ocd_dbuf_1, ocd_dand2_1 and ocd_dao22_1 on
the wide front). For ocd_dao22_1 the static path is sg13g2_a22oi_1 driving sg13g2_inv_1,
with the inverter's input as the first stage's load and the first stage's output slew as
the second stage's input, interpolated in the kit's tables. ocd_dor4_1 kept its layout, and
its rows are unchanged.

| Corner | Cell | Slew (ns) | Load (pF) | Input to Z before (ps) | Input to Z now (ps) | CLK to Z before (ps) | CLK to Z now (ps) | Static worst edge (ps) | Faster before | Faster now |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | ocd_dbuf_1 | 0.0186 | 0.0234 | 159 | 90 | 164 | 95 | 115 | no | yes |
| tt | ocd_dbuf_1 | 0.0966 | 0.039 | 254 | 151 | 255 | 153 | 193 | no | yes |
| tt | ocd_dand2_1 | 0.0186 | 0.0234 | 185 | 116 | 189 | 121 | 140 | no | yes |
| tt | ocd_dand2_1 | 0.0966 | 0.039 | 278 | 176 | 280 | 178 | 215 | no | yes |
| tt | ocd_dao22_1 | 0.0186 | 0.0234 | 206 | 132 | 214 | 140 | 167 | no | yes |
| tt | ocd_dao22_1 | 0.0966 | 0.039 | 300 | 193 | 308 | 200 | 241 | no | yes |
| tt | ocd_dor4_1 | 0.0186 | 0.0234 | 161 | 161 | 173 | 173 | 273 | yes | yes |
| tt | ocd_dor4_1 | 0.0966 | 0.039 | 255 | 255 | 265 | 265 | 341 | yes | yes |
| ss | ocd_dbuf_1 | 0.0186 | 0.0234 | 253 | 139 | 260 | 147 | 177 | no | yes |
| ss | ocd_dbuf_1 | 0.0966 | 0.039 | 380 | 219 | 387 | 225 | 286 | no | yes |
| ss | ocd_dand2_1 | 0.0186 | 0.0234 | 297 | 183 | 304 | 191 | 217 | no | yes |
| ss | ocd_dand2_1 | 0.0966 | 0.039 | 427 | 262 | 434 | 269 | 323 | no | yes |
| ss | ocd_dao22_1 | 0.0186 | 0.0234 | 334 | 211 | 348 | 224 | 263 | no | yes |
| ss | ocd_dao22_1 | 0.0966 | 0.039 | 465 | 291 | 481 | 306 | 358 | no | yes |
| ss | ocd_dor4_1 | 0.0186 | 0.0234 | 256 | 256 | 277 | 277 | 425 | yes | yes |
| ss | ocd_dor4_1 | 0.0966 | 0.039 | 383 | 383 | 405 | 405 | 523 | yes | yes |

The speed rows take the slowest evaluate delay of the extracted cell in ngspice, after a
real evaluation and precharge, at 96.6 ps input slew and 23.4 fF, as a share of the static
worst edge (`python3 -m ocdom.speed bench CELL`). The figures before are that bench on the
extraction of commit ecf035d, run outside signoff. The figures now are those of
`signoff run signoff/ocdom.toml` at 23:00 UTC on 2026-12-20.

| Cell | Static equivalent | Before tt (%) | Before ss (%) | Now tt (%) | Now ss (%) | Row |
|---|---|---|---|---|---|---|
| ocd_dbuf_1 | sg13g2_buf_1 | 131.2 | 135.0 | 83.2 | 82.6 | stretch, at most 100 |
| ocd_dand2_1 | sg13g2_and2_1 | 126.2 | 131.0 | 85.3 | 86.1 | stretch, at most 100 |
| ocd_dao22_1 | sg13g2_a22oi_1 and sg13g2_inv_1 | 116.8 | 123.7 | 80.3 | 82.8 | stretch, at most 100 |
| ocd_dor4_1 | sg13g2_or4_1 | 68.4 | 68.0 | 68.4 | 68.0 | at most 100 |

Every cell now evaluates faster than its static equivalent at both corners, and CLK to Z is
the slowest path in each. The narrow front held the output PMOS to one 0.90 um finger under
the keeper's poly jumper and the tree to 0.64 um under the CLK pad. The wide front
(`ocdom/layout/domino.py`) draws the output PMOS in two 0.90 um fingers either side of Z and
the foot and tree at 0.94 um, the whole N region, and the keeper gate reaches Z over a short
Metal2 jumper. The widths come from the netlist trials of `studies/front_sizing`, which
found 1.80 and 0.94 um the fastest pair that the front can draw (84.9 % at tt and 85.9 %
at ss for ocd_dand2_1 on the trial netlist, 85.3 and 86.1 % drawn). No pair within the
front reaches the 70 % aim, and the trials put 2.24 um, which does not fit, at 81 % for
ocd_dand2_1. The cost is one site for each of the three cells and a higher VM (671 mV at tt
against 640 mV), which took about 30 mV off every share and hold margin
(`doc/charge_and_hold.md`). The AND-type cells still present only an NMOS gate to their
drivers (1.0 to 1.2 fF per data pin against 2 to 3 fF for the kit's gates).
