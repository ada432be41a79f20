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
| input to CLK | `setup_rising`, fall constraint, scalar | the input falls before CLK rises, and Z must stay below 10 % of VDD through the evaluate phase |
| input to CLK | `hold_rising`, fall constraint, scalar | the input is high when CLK rises, and Z must end the evaluate phase above 90 % of VDD |

Each setup or hold is searched with seven offsets side by side in one deck, for four
rounds: the first spans -0.5 to 0.5 ns (setup) or -0.3 to 0.7 ns (hold), and each later
round places seven offsets inside the bracket that the last one found. The value written
is the working end of the final bracket, about 0.3 ps from the boundary. Constraints are
taken at the smallest index slew (18.6 ps) on CLK and data and the smallest load (1 fF).

Pin capacitance is charge over swing from the pin's own source (CLK low for data pins).
Leakage is the mean power of all sources, supply and inputs, over the last 5 ns of a
20 ns run that reaches each state by a transient. These runs use Gear integration,
because the trapezoidal rule rings by about 0.4 uA from step to step in the evaluated
state. Internal energy is the supply energy of each event less leakage over the window
and, on a rising Z, less the load's C VDD².

## Run budget

Each run is one deck with seven copies of the cell, one per load of a table row, or one
per side state or offset. A run has its own folder under `build/char/`, one ngspice
thread, and a time step of 10 ps, which moved the CLK to Z delays of ocd_dbuf_1 by at most
0.4 ps against a 5 ps step. A process pool of one worker per core runs them, and
`make lib` prints the runs done of the runs planned.

| Cells | Corners | Runs | Wall time on 8 cores | Core-minutes |
|---|---|---|---|---|
| ocd_dbuf_1, ocd_dor4_1 | tt, ss | 228 | 2 min 22 s | 9.4 |

The figures are from `make && make views && make test` on 2026-12-20 (`time` of the whole
command, whose characterisation dominates; user plus system time). A run of one
seven-copy deck took 2.5 core-seconds on average.

Per cell and corner the count is 1 state run for CLK, 14 table runs for CLK (rise and
fall, seven slews each), and for every data input 1 state run, 7 table runs and 8 search
runs, plus one capacitance and one leakage run. Scaled to the locked cell list (38
constrained inputs, about 85 delay arcs), that is about 1,700 runs, or roughly 70
core-minutes: 9 minutes on 8 cores and 35 on 2. This is above the 30 to 60 core-minutes
in the plan, because a run takes 2.5 core-seconds here instead of 1 to 2. The CI budget
must be checked again once ocd_modl4_1 is characterised.

## Own checks of what signoff does not simulate

signoff does not simulate the setup and hold of these precharge cells (its note: no
allowed input sequence shows them), and it holds energy only within a factor of 1.35.
`tests/test_second_simulation.py` therefore simulates one setup, one hold and one energy
of ocd_dbuf_1 at tt with its own decks in `tests/second/` (bisection on a single copy, and
ngspice's own INTEG for the energy) and compares them with `lib/ocdom_tt.lib`.

| Figure | Second simulation | Liberty |
|---|---|---|
| setup_rising of A | -50.1 ps | -49.5 ps |
| hold_rising of A | 61.2 ps | 60.7 ps |
| rise_power of Z from CLK, 18.6 ps, 1 fF | 5.05 fJ | 5.03 fJ |

These are from that test's run on 2026-12-20 against the Liberty of the same day.

## Speed beside the kit

The table sets each cell's evaluate delays beside the worst edge (rise or fall, over every
input) of its static equivalent in the kit's Liberty of the same corner, at the same input
slew and load. It is printed by `python3 -m ocdom.speed --cells ocd_dbuf_1 ocd_dor4_1` on
the Liberty of 2026-12-20.

| Corner | Cell | Slew (ns) | Load (pF) | Input to Z (ps) | CLK to Z (ps) | Static equivalent | Worst edge (ps) | Domino faster |
|---|---|---|---|---|---|---|---|---|
| tt | ocd_dbuf_1 | 0.0186 | 0.0234 | 159 | 164 | sg13g2_buf_1 | 115 | no |
| tt | ocd_dbuf_1 | 0.0966 | 0.039 | 254 | 255 | sg13g2_buf_1 | 193 | no |
| tt | ocd_dor4_1 | 0.0186 | 0.0234 | 161 | 173 | sg13g2_or4_1 | 273 | yes |
| tt | ocd_dor4_1 | 0.0966 | 0.039 | 255 | 265 | sg13g2_or4_1 | 341 | yes |
| ss | ocd_dbuf_1 | 0.0186 | 0.0234 | 253 | 260 | sg13g2_buf_1 | 177 | no |
| ss | ocd_dbuf_1 | 0.0966 | 0.039 | 380 | 387 | sg13g2_buf_1 | 286 | no |
| ss | ocd_dor4_1 | 0.0186 | 0.0234 | 256 | 277 | sg13g2_or4_1 | 425 | yes |
| ss | ocd_dor4_1 | 0.0966 | 0.039 | 383 | 405 | sg13g2_or4_1 | 523 | yes |

ocd_dor4_1 evaluates 35 to 40 % faster than sg13g2_or4_1, whose four-high PMOS stack sets
its worst edge. ocd_dbuf_1 is about 40 % slower than sg13g2_buf_1. Its output PMOS is
0.90 um wide against the kit's 1.12 um, because the keeper's poly jumper runs above the
P diffusion and limits its height, and the X node falls through two series NMOS before the
output stage starts. A buffer has no logic to gain from, so the domino form brings it
no speed. A wider output PMOS, with the keeper drawn as in ocd_dor4_1, is the lever if the
datapath needs it.
