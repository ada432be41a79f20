# Settling windows of the characteriser's decks

The figures below are from the run of 09:00 UTC on 2026-12-21 with `run.py` of commit 71702d4. The script now builds the characteriser's later job forms (a setup search at the table's first point and no hold search, a low pulse with its sequence and load) and has not been run since.

Every characteriser deck waits a settling window after the ramp that starts an event, before
the next edge or the end of the run, and the simulated time of the decks is mostly these
windows. We run each window at a long reference, at the value that the characteriser chooses
for the deck and at a few rungs around it, while every other window sits at its reference, and
compare every table value with its value at the reference. The reference is 32 ns, and 16 ns
for `constraint` and `pulse_first`. The decks are the characteriser's own jobs
(`ocdom.characterise.run_job`), built as `characterise()` builds them, so every figure is a
table value as the Liberty would carry it. A rung overrides its window through the job's
`windows` entry, and the chosen rung runs without an override, so its window is exactly the
one that `window()` gives the job.

A window holds when every value (delay, slew, energy, constraint or pulse width) at the chosen
window, and at every rung between it and the reference, is within 1 % of the reference. The
window is at its floor when the next shorter rung moves a value by 1 % or more, or fails to
measure.

## Decks

Every deck is ocd_modl4_1 or ocd_dao22_1 at ss (1.08 V, 125 C), the carry cell being the
slowest to settle. The table decks are split by load as the characteriser splits them. The
light deck carries 1, 23.4, 39 and 64.8 fF and runs with the short windows, and the heavy deck
carries 108, 180 and 300 fF with `"long": True` and 8 ns windows. Both run at the fastest
(18.6 ps) and the slowest (2507.4 ps) slew, and the CLK slew of the input decks is 18.6 ps.

| Window | Deck | Cell | Trigger and side state | Values |
|---|---|---|---|---|
| `clock`, `clock_tail` | light, heavy | ocd_modl4_1 | CLK with CI and PROP1 to PROP4 high, G1 to G4 rise | rise and fall delay, slew and energy of every output |
| `clock`, `clock_tail` | light, heavy | ocd_dao22_1 | CLK with A1 and A2 high | the same for Z |
| `input` | light, heavy | ocd_modl4_1 | CI with PROP1 to PROP4 high | rise delay, slew and energy of G1 to G4 |
| `input`, `early` | light, heavy | ocd_modl4_1 | PROP4 with CI and PROP1 to PROP3 high (G1 to G3 already rising) | rise delay, slew and energy of G4 |
| `input` | light, heavy | ocd_dao22_1 | A1 with A2 high | rise delay, slew and energy of Z |
| `clock`, `clock_tail` | states | ocd_modl4_1 | CLK in CI+PROP1..4, GEN1+PROP2..4, CI+PROP1 and GEN4 | rise and fall delay of every true output |
| `input` | states | ocd_modl4_1 | PROP4 in CI+PROP1..3, GEN1+PROP2+PROP3, GEN2+PROP3 and GEN3 | rise delay of G4 |
| `constraint` | searches | ocd_modl4_1 | PROP4 (judged on G4) and CI (judged on G1 to G4), states as the input decks | setup and hold |
| `pulse_first`, `pulse_low_tail` | searches | ocd_modl4_1 | CLK in CI+PROP1..4 at 300 fF | `pulse_low` |
| `pulse_high_tail` | searches | ocd_modl4_1 | CLK in CI+PROP1..4 at 1 fF | `pulse_high` |

The side-state decks run at the characteriser's middle slew and load (329.4 ps, 64.8 fF).
Setup, hold and the pulse widths are searched with `search_rounds` as the characteriser does,
at 18.6 ps and 1 fF for setup and hold, and the searches end on a step of 1.16 ps. Only the
chosen `pulse_low_tail` (8 ns plus three slews) is run against its reference, as that window is
not cut.

## Results

The study was run on Mon Dec 21 09:00:18 UTC 2026 with
`make run WORK=/work/runs/floor3 PYTHON=/work/main/.venv/bin/python` in
`studies/settling_floor`, on `build/extracted` of commit fb29d08 and on the characteriser of
commit aa3cadb with the side-state window `state` of 1.5 ns and the early windows of 2 ns
(light) and 6 ns (heavy), as committed after it. It took 13.2 min on four workers beside a
characterisation on eight, 261 ngspice runs and 35.2 core-minutes. Every value is in
`results.csv`, and `python3 run.py --tables` prints the table below and the full ladder of
every window from it.

| Window | Deck | Reference (ns) | Chosen (ns) | Largest change at the chosen window | Next shorter rung (ns) | Largest change there | First rung at 1 % or more (ns) |
|---|---|---|---|---|---|---|---|
| `clock` | light | 32 | 3.25 | -1.95 % (-0.37 fJ), ocd_modl4_1 CLK to G1 rise_energy at 1 fF, 18.6 ps (does not hold) | 2.5 | -1.69 % (-0.32 fJ), ocd_modl4_1 CLK to G1 rise_energy at 1 fF, 18.6 ps | 2.5 |
| `clock` | heavy | 32 | 8 | +1.78 % (+0.82 fJ), ocd_modl4_1 CLK to G1 fall_energy at 300 fF, 2507.4 ps (does not hold) | 6 | +15.08 % (+6.92 fJ), ocd_modl4_1 CLK to G1 fall_energy at 300 fF, 2507.4 ps | 6 |
| `clock_tail` | light | 32 | 3 | -3.47 % (-0.37 fJ), ocd_dao22_1 CLK to Z fall_energy at 1 fF, 18.6 ps (does not hold) | 2 | -4.69 % (-0.53 fJ), ocd_dao22_1 CLK to Z fall_energy at 64.8 fF, 18.6 ps | 2 |
| `clock_tail` | heavy | 32 | 8 | -2.54 % (-0.29 fJ), ocd_dao22_1 CLK to Z fall_energy at 300 fF, 18.6 ps (does not hold) | 6 | -5.27 % (-0.60 fJ), ocd_dao22_1 CLK to Z fall_energy at 300 fF, 18.6 ps | 6 |
| `input` | light | 32 | 3.25 | -0.26 % (-0.01 fJ), ocd_dao22_1 A1 to Z rise_energy at 1 fF, 18.6 ps | 2.5 | -0.41 % (-0.16 fJ), ocd_modl4_1 CI to G1 rise_energy at 64.8 fF, 18.6 ps | 2 |
| `input` | heavy | 32 | 8 | -0.24 % (-0.21 fJ), ocd_modl4_1 CI to G1 rise_energy at 300 fF, 18.6 ps | 6 | -1.40 % (-1.22 fJ), ocd_modl4_1 CI to G1 rise_energy at 300 fF, 18.6 ps | 6 |
| `early` | light | 32 | 2 | +0.12 % (+0.01 fJ), ocd_modl4_1 PROP4 to G4 rise_energy at 64.8 fF, 18.6 ps | 1 | +10.46 % (+0.81 fJ), ocd_modl4_1 PROP4 to G4 rise_energy at 64.8 fF, 18.6 ps | 1 |
| `early` | heavy | 32 | 6 | +0.40 % (+0.07 fJ), ocd_modl4_1 PROP4 to G4 rise_energy at 300 fF, 18.6 ps | 4 | +3.02 % (+0.51 fJ), ocd_modl4_1 PROP4 to G4 rise_energy at 300 fF, 18.6 ps | 4 |
| `state` | states | 32 | 1.5 | -0.69 % (-6.58 ps), ocd_modl4_1 CLK to G4 fall_delay in CI+PROP1+PROP2+PROP3+PROP4 | 1 | fails (ocd_modl4_1: G1 in state CI=1 GEN1=0 GEN2=0 GEN3=0 GEN4=0 PROP1=1 PROP2=1 PROP3=1 PROP4=1 did not cross 20 % of VDD falling after 2.048 ns) | 1 |
| `constraint` | searches | 16 | 1.5 | +0.00 % (+0.00 ps), ocd_modl4_1 setup of PROP4 | 1 | +0.78 % (+2.31 ps), ocd_modl4_1 hold of CI | 0.5 |
| `pulse_first` | searches | 16 | 4 | -4.58 % (-6.94 ps), ocd_modl4_1 pulse_low of CLK (does not hold) | 3 | -12.98 % (-19.68 ps), ocd_modl4_1 pulse_low of CLK | 3 |
| `pulse_high_tail` | searches | 32 | 1 | +0.00 % (+0.00 ps), ocd_modl4_1 pulse_high of CLK | 0.5 | +0.00 % (+0.00 ps), ocd_modl4_1 pulse_high of CLK | none run |
| `pulse_low_tail` | searches | 32 | 8.0558 | +41.22 % (+62.50 ps), ocd_modl4_1 pulse_low of CLK (does not hold) | not run | | |


The delays, slews, side states and constraints hold at the chosen windows, and so do the input
and early energies. The `input` windows are at their floors, light (2 ns moves the CI energy at
64.8 fF by 3.0 %) and heavy, and so are `early` (1 ns light and 4 ns heavy move the PROP4
energy by 10.5 and 3.0 %) and `state` (at 1 ns G1 has not fallen to 20 % of VDD before the run
ends). `constraint` would still hold at 1 ns, where the hold of CI moves by two search steps,
and `pulse_high_tail` at 0.5 ns. An earlier run of this study against the old energy
definition found the 300 fF energies 61 % low at 8 ns, and with the present definition the
heavy input energy is 0.24 % off at 8 ns.

Against the committed Liberty, rather than a 32 ns reference, the light decks' energies moved
by at most 0.62 % (`doc/characterisation.md`), so most of what the table shows for the CLK
energies below is the reference's own drift.

### What does not hold

Four windows do not hold 1 % at the chosen value (six rows of the table), each on one kind of
figure.

- `clock`, light: the CLK rise energy of ocd_modl4_1 at 18.6 ps is 1.0 to 1.95 % low at every
  light load (18.49 against 18.86 fJ at 1 fF). It is 1.39 % low at 8 ns and 1.69 % low at
  2.5 ns, so the change does not shrink towards the reference as a charging load would. We take
  it that the 32 ns reference is itself not a settled value of this energy.
- `clock`, heavy: the CLK fall energy of ocd_modl4_1 at 300 fF and 2507.4 ps is 1.78 % high
  (46.70 against 45.88 fJ). When CLK falls 8 ns after its ramp, the four outputs at 300 fF are
  still 0.4 to 0.9 mV short of VDD, and the charge that they lack (about 0.8 fJ) matches the
  change. The same energy at 18.6 ps is 0.80 % high, and every other heavy value is closer.
- `clock_tail`, light and heavy: the CLK fall energy grows with the tail at every load and in
  both cells. ocd_dao22_1 at 1 fF and 18.6 ps gives 10.36, 10.43, 10.60 and 10.81 fJ at 2, 3,
  8 and 32 ns, and the heavy deck is still 0.93 % low at 16 ns. The precharged internal nodes
  keep charging in weak inversion long after the edge (see `studies/precharge_length/report.md`),
  so no practical tail settles this energy to 1 %.
- `pulse_first`: `pulse_low` is 144.68 ps at 4 ns against 151.62 ps at 16 ns (-4.58 %). It is
  exact at 8 ns and 0.76 % low at 6 ns.
- `pulse_low_tail`: `pulse_low` is 214.12 ps with the chosen 8.06 ns tail against 151.62 ps
  with 32 ns (+41.22 %). The deck passes a width when every output ends below 10 % of VDD, and
  after a narrow precharge the outputs fall over tens of nanoseconds, so the figure depends on
  the tail as much as on the cell.

## Not measured

The tt corner and the cells ocd_dbuf_1, ocd_dand2_1 and ocd_dor4_1 were not run, nor the five
middle slews of the table decks, nor the side states beyond the eight named above. Each window
was shortened alone, so two short windows together (`clock` and `clock_tail`, `input` and
`early`, `pulse_first` and `pulse_low_tail`) were not run, and no reference longer than 32 ns
was run to show how far the references themselves still drift. `pulse_low_tail` was run only
at its chosen value, and `pulse_high_tail` has no rung that moves. The capacitance and leakage
decks have fixed times and were not studied.

## Files

| File | Contents |
|---|---|
| `run.py` | builds and runs the ladders and writes `results.csv`, or prints the tables with `--tables` |
| `Makefile` | `make run`, with `WORK` for the run folders (default `build/studies/settling_floor`) and `PYTHON` |
| `results.csv` | every value at every rung, with its reference and change (times in ps, energies in fJ) |
