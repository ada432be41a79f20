Design review
=============

The findings R1 to R11 come from the review of the plan before any design work. Each row
gives the failing case, its severity, the fix taken, and the test or run that covers it.
Where that test belongs to a part that is not built yet, the row says so, and the part's
rows stay in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - ocd_modl4_1 with GENk and PROPk both high: PROP conducts backwards and G1 rises
       where the function says 0 (about 58 % of the 512 vectors).
     - serious
     - The locked limits declare ``legal`` with no GENk and PROPk together. The datasheet
       will state that PROP is A xor B, and the Verilog model gives X for an illegal input.
     - signoff logic on ocd_modl4_1 at tt and ss, and ``tests/test_verilog.py`` with
       ``tests/cases/verilog/tb_ocd_modl4_1.v``, in which an illegal input during
       evaluation gives X on G1 to G4.
   * - R2
     - The charge-sharing error row compared a keeperless prediction with a cell that has
       its keeper, so it could never pass on a sound cell.
     - serious
     - The bench makes a keeperless copy for the comparison, the error is taken against the
       larger of the droop and 50 mV, and only the margin above VM gates.
     - ``tests/test_charge.py`` (the worked example to 1 mV, and a second ngspice
       simulation with ideal capacitors and a switch, once equalising and once cut off), and
       the share_error rows of ocd_dand2_1 and ocd_dao22_1 at tt and ss
       (``doc/charge_and_hold.md``).
   * - R3
     - Under a layout fault the benches could probe only labelled nets, and X and F had no
       labels.
     - serious
     - X and F are labelled on Metal1 as net names without a pin shape.
     - ``signoff extract`` names them ``x`` and ``f`` in ocd_dbuf_1 and ocd_dor4_1, and
       signoff lvs matches 5 and 8 ports (run of 2026-12-20).
   * - R4
     - A hold on the falling CLK edge has no failing side, so no search finds a boundary.
     - serious
     - The hold is the monotonic rule itself, ``hold_falling`` of 0 on every data pin, which
       needs no search (R42).
     - signoff liberty and arcs on every cell at tt and ss (signoff notes that it does not
       simulate these constraints), and ``tests/test_constraint_cases.py``, in which an
       input falls at the rule's earliest time with 96.6 ps edges.
   * - R5
     - 85 arcs at 49 points and two corners with bisected constraint tables do not fit
       CI's time.
     - serious
     - Seven loads in one deck, constraints with several offsets per deck and a bounded
       number of rounds, a 10 ps step, budgets in core-minutes.
     - ``doc/characterisation.md``: one whole ocd_modl4_1 corner (223 runs) took 20.7
       core-minutes, the five built cells at both corners 49.4, and a whole ``.ci/run``
       pinned to two cores (``taskset -c 0,1``) 29 min 8 s (runs of 2026-12-20). The ten
       cells are projected at 41 minutes of characterisation on two cores.
   * - R6
     - An unseeded operating point puts a sound OR cell with its keeper at X = 0.44 V.
     - serious
     - The hold bench reaches the state by a transient and seeds ``.nodeset`` X = VDD,
       Z = 0, with rshunt of 1e13 ohm or more.
     - hold_margin rows of the four drawn cells at tt and ss, ocd_dor4_1 among them
       (``doc/charge_and_hold.md``). ocd_dor8_1 is not built yet.
   * - R7
     - Removing the precharge of X0 in ocd_modl4_1 is not caught, because X0 drives no
       output.
     - serious
     - The fault removes the precharge of X2, and the share bench discharges every node in
       a real evaluation first.
     - Fault ``modl_precharge_removed``. A patched copy failed share_margin_ocd_modl4_1
       with -844 mV at tt and -759 mV at ss (``signoff sim`` of 2026-12-20) before the
       entry was added, and ``signoff run`` catches it.
   * - R8
     - The keeperless droop time of a stacked cell has no value, because the leakage
       changes sign, and a failed measure would void the gating rows.
     - minor
     - A separate ``leak_<cell>`` bench with ``reached`` and ``applies`` flags and its
       searching measures in ``may_fail``.
     - leak rows of the four drawn cells at tt and ss. ocd_dand2_1 and ocd_dao22_1 report
       ``applies`` and ``reached`` of 0 at both corners, and ocd_dor4_1 and ocd_dbuf_1 reach
       the droop (``doc/charge_and_hold.md``).
   * - R9
     - The clock-rate study showed domino ahead only for wide-OR chains.
     - serious
     - The study names both chains and reports losses too.
     - The release 3 rate bench. Not built yet (``brief:study:clock_rate``).
   * - R10
     - The AO22 area bound was not a whole number of sites.
     - minor
     - 16.3296 um2.
     - The row area_ocd_dao22_1 in the locked limits.
   * - R11
     - The platform's Metal2 tracks every 0.42 um miss most pins on the 0.48 um grid.
     - minor
     - The block will use its own MAKE_TRACKS (0.48 um in x, 0.42 um in y), and every pin
       is crossed by a track of that grid.
     - ``tests/test_template.py`` on every built cell. The routed block is not built yet
       (``ocdom:routed``).

Second review
-------------

The second review of the plan gave four more cases. Each was run in the shortest
simulation that shows it, on the extracted netlists of 2026-12-20.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - C1
     - A charge-sharing droop to just above VM leaves Z near VM, and a domino receiver's
       NMOS might conduct and trigger falsely.
     - serious
     - None needed for the cells built so far. A receiver with its input held at VM
       through a 4.4 ns evaluation kept X at 1.08 V (ocd_dbuf_1, tt) and 0.99 V
       (ocd_dor4_1, ss) and Z at 0, because its keeper holds X. The most sensitive domino
       input of the library was then ocd_dor4_1 A (one 0.64 um device and the foot against
       the keeper), which trips at 0.737 V at tt and 0.688 V at ss, 97 and 108 mV above VM,
       and since the wide front it is ocd_dbuf_1 A (R28). Every share bench drives the most
       sensitive input from Z during the event, with the receiver already evaluating, and
       fails if its output rises above 10 % of VDD.
     - ``studies/review_cases`` (``receiver_dbuf_tt.sp``, ``receiver_dor4_ss.sp``),
       ``studies/receiver_sensitivity`` (run of 2026-12-20), and the share rows of the four
       drawn cells at tt and ss, whose receivers stayed below 1 mV
       (``doc/charge_and_hold.md``).
   * - C2
     - A CLK low phase shorter than the precharge lets a false evaluation after a true one
       read 1, and timing analysis has no check for it.
     - serious
     - Every CLK pin has ``min_pulse_width_low``, searched on the largest load with a
       false evaluation after a true one, and ``min_pulse_width_high``, searched with a
       true evaluation that must pass 90 % of VDD. The Verilog models carry both as
       ``$width``.
     - ``studies/review_cases/short_precharge_dor4_ss.sp`` (30 ps low: Z = 1.08 V, wrong;
       200 ps: Z = 7 mV), and the pulse widths in ``lib/``.
   * - C3
     - Nothing compares the carry cell with the static carry path it must beat.
     - serious
     - The case holds at the trial sizes: at schematic level CI to G4 took 1265 ps (tt)
       and 2213 ps (ss) against 762 and 1217 ps for four chained sg13g2_a21o_1. With the
       foot, CI and PROP1 to PROP4 at 1.28 um it took 552 and 910 ps, faster than the
       static chain. ocd_modl4_1 must be drawn with that wide chain, and the comparison
       repeated after extraction.
     - ``studies/carry_speed`` (run of 2026-12-20, 20:40 UTC), whose extracted row gives
       CI to G4 in 437 ps (tt) and 705 ps (ss) against 762 and 1217 ps, and
       speed_ocd_modl4_1 in ``signoff run`` (76.5 % at tt, 79.2 % at ss).
   * - C4
     - The dual-rail legal rule leaves out both rails low at the CLK rise, which domino
       drivers produce, so the worst charge-sharing event is never searched.
     - serious
     - Not built yet. The calculator, the share bench and the input arcs of ocd_dxor2_1
       must allow both rails low at the CLK rise and then one rail of each pair rising in
       either order. The locked ``legal`` rule stays as it is.
     - ocd_dxor2_1 and its benches are open in ``signoff/pending``
       (``ocdom:*:ocd_dxor2_1*``, ``ocdom:spec:*ocd_dxor2_1*``).

Review of the speed rows, the area rows and the carry sizing
------------------------------------------------------------

The findings R12 to R16 came with the speed rows and the bounding-box area rows of the
locked limits. Each row names the run or test that covers it, or the issue that builds it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R12
     - With 23.4 fF on every static intermediate the carry row passed a wide chain that is
       slower than the static path in a block, where each carry drives a register pin.
     - serious
     - Every static intermediate carries the next A1 pin plus one sg13g2_xor2_1 input, and
       the chain is entered at A1 (554 ps at tt, 856 ps at ss from the kit's Liberty).
     - speed_ocd_modl4_1 at tt and ss (76.5 and 79.2 % in ``signoff sim`` of
       2026-12-20), and ``tests/test_speed.py``, which compares the static side read from
       the kit's Liberty with an ngspice run of the kit's netlist with the row's loads
       (543.7 and 553.5 ps against 537.7 and 545.9 ps at tt).
   * - R13
     - A drive-2 cell with a drive-1 output stage scores 57 % against sg13g2_or4_2 at
       23.4 fF but 107 % at 180 fF.
     - serious
     - Drive-2 rows are taken at 180 fF.
     - speed_ocd_dor4_2 and speed_ocd_dand2_2. Not built yet (release 2 cells, open in
       ``signoff/pending``).
   * - R14
     - The carry study loaded each intermediate with 23.4 fF in total and named only CI to
       G4, although CLK to G4 is slower.
     - minor
     - The row takes the worse of CI to G4 and CLK to G4, and the load is added to the next
       pin.
     - ``tests/test_speed.py``: the worse of CI to G4 and CLK to G4, and of the static
       rise and fall, is picked in both orders, and a swapped edge fails.
   * - R15
     - The OR8 and XOR area bounds sat below every real static placement.
     - minor
     - Every area bound is the static equivalent's own bounding box, its cells abutted in
       one row, and the cells are measured the same way.
     - The area rows of ``signoff run signoff/ocdom.toml`` of 2026-12-20: ocd_dao22_1 and
       ocd_dor4_1 meet theirs (18.96 um2 against 21.07 and 18.96), ocd_dbuf_1 and
       ocd_dand2_1 miss theirs (``tests/misses.md``).
   * - R16
     - The 1.8 um output trial that backs the redraw was run at 18.6 ps and tt only.
     - minor
     - Sizing trials for the new front are run at the row's point and at ss before
       drawing.
     - ``studies/front_sizing`` (72 speed runs at tt and ss, 96.6 ps and 23.4 fF, on the
       extractions before the redraw), and the speed rows of ocd_dbuf_1, ocd_dand2_1 and
       ocd_dao22_1 in ``signoff run signoff/ocdom.toml`` at 23:00 UTC on 2026-12-20
       (83.2 and 82.6 %, 85.3 and 86.1 %, 80.3 and 82.8 % at tt and ss).

The findings R17 to R19 came with the wide front, which changed the plan's route from the
keeper gate to Z.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R17
     - With the output PMOS in two fingers either side of Z, the VDD strap of the right
       finger and the precharge lies between Z and the keeper, so no Metal1 or poly path
       from the keeper gate to Z keeps off the output PMOS. A poly jumper above the
       fingers would hold each to 0.68 um (1.36 um in all, 92 and 93 % for ocd_dand2_1 in
       the trials against 85 and 86 % at 1.80 um).
     - serious
     - The keeper gate reaches Z over a Metal2 jumper of 1.68 by 0.20 um near the top of
       the cell, written to the LEF as an obstruction. What it costs a router is listed in
       ``tests/misses.md`` until the release 2 block is routed.
     - drc, lvs, pex and lef of ocd_dbuf_1, ocd_dand2_1 and ocd_dao22_1, and the hold rows
       (keeper_release below 0.3 nA at both corners), in ``signoff run
       signoff/ocdom.toml`` at 23:00 UTC on 2026-12-20.
   * - R18
     - The wide front is 0.33 um wider, and ocd_dor4_1 sits on its area bound at 8 sites
       with 0.06 um to spare.
     - minor
     - ocd_dor4_1 keeps the narrow front (``DominoFront``), and its GDS is byte for byte
       the one before the redraw.
     - speed_ocd_dor4_1 at 68.4 and 68.0 % and area_ocd_dor4_1 met (18.9648 um2) in the
       same run.
   * - R19
     - The 1.80 um output PMOS and the 0.94 um tree load X more through the same 0.30 um
       precharge, and VM rises from 640 to 671 mV at tt. CLK must now stay low longer
       (min_pulse_width_low of ocd_dand2_1 184 ps at ss against 123 ps), and the share
       and hold margins lose about 30 mV.
     - minor
     - None in this change. Every share and hold row still passes with at least 401 mV. The
       precharge can grow to 0.42 um within the front, whose CLK gate end must clear the
       keeper gate by 0.18 um, and is sized with the clock-rate study.
     - min_pulse_width_low in ``lib/ocdom_ss.lib`` and ``tests/test_second_pulse.py``, and
       the share and hold rows of the same run (``doc/charge_and_hold.md``).

The cases R24 to R28 come from the review of release 1 (a clean clone's ``.ci/run`` of
commit ddaa795) and from the rerun of ``studies/receiver_sensitivity`` that the move of the
ngspice runner called for. R20 to R23 are the numbers of the review of the release 2 plan,
whose rows come with the routed block.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R24
     - A keeper of ocd_dand2_1 at L = 0.13 um instead of 0.24 um (``keeper_too_strong``)
       passed every gate with the views rebuilt. It slowed the evaluation from 85 to 93 %
       of sg13g2_and2_1, and nothing in the library bounds the fight between keeper and
       tree.
     - serious
     - The hold bench prints the keeper ratio, the keeper's current over the tree's with X
       held at VM, every output at VSS (the keeper fully on, as before the output moves)
       and CLK high, in the weakest legal state of each output node, at tt and ss. The
       datasheets show it. No bound is set yet, so the fault stays a listed miss.
     - ``tests/test_bench.py`` (the ratio of ocd_dor4_1 at tt against the keeper and the
       tree simulated alone), ``tests/misses.md``, and the keeper ratios of every drawn
       cell and of the patched copy in ``doc/charge_and_hold.md``.
   * - R25
     - ocd_dand2_1 printed no calculated hold time, although Cdyn dV / Ileak at VDD exists,
       and the calculated figures were 1.5 to 3.2 times shorter than the keeperless
       simulations, because the leakage falls as X droops.
     - minor
     - thold_calc is printed for every cell, with ``applies`` as before, and beside it the
       hold time with the leakage integrated over nine levels of the droop.
     - ``tests/test_bench.py`` (the integral against a hand calculation, in both orders,
       and leakage that changes sign), and the leak rows in ``doc/charge_and_hold.md``.
   * - R26
     - The pin labels of the datasheet's layout picture were a few pixels high on the
       printed page.
     - minor
     - The labels are drawn over the picture at 2.2 mm cap height on A4, in a rose with a
       white halo, clear of one another.
     - ``tests/test_datasheet.py`` (size, colour against every layer of the kit's layer
       properties, overlap), and the page of ocd_dand2_1 opened as a picture at 100 dpi.
   * - R27
     - CLK to Z of ocd_dao22_1 in the Liberty was 3.5 % above the speed bench's delay after
       a real precharge.
     - minor
     - None needed. The characteriser's CLK decks start from the DC operating point with
       CLK low, where the tree nodes joined to X have crept up as after an endless
       precharge, and the evaluation is slowest. The Liberty is therefore the bound for a
       clock held low for any time, and the speed bench times a 10 ns precharge.
     - ``tests/test_characterise.py`` (the CLK deck against the Liberty and the same deck
       after 10 ns of precharge), and ``studies/precharge_length``.
   * - R28
     - Since the wide front, the most sensitive domino input is ocd_dbuf_1 A (0.663 V at
       tt, 8 mV below the VM of the wide-front cells), but the share benches drove
       ocd_dor4_1 A (0.737 V).
     - serious
     - The share benches drive ocd_dbuf_1 A (``benches/receiver.toml``).
     - ``studies/receiver_sensitivity`` (run of 2026-12-21), and the receiver figures of
       every share row in ``doc/charge_and_hold.md``.

The review of the release 2 plan found R20 to R23, and the routed block brought R29 to R31.
R21 belongs to ocd_dxor2_1 and comes with that cell.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R20
     - The resizer's pin swap moved CLK of ocd_dand2_1 onto the net of A, since the Liberty
       function makes CLK symmetric with the data pins, and the routed LVS passes it because
       it compares the layout with the netlist of the same database.
     - serious
     - The block sets ``SKIP_PIN_SWAP = 1``. ``python3 -m ocdom.connections`` compares every
       pin of every ocd_ instance of the routed netlist with the structural one, and the
       routed netlist is simulated against the reference model as the structural one is.
     - ``tests/test_connections.py`` (a swapped CLK and A fail, the routed block matches
       with 17 instances and 99 pins) and ``tests/test_block.py`` (the routed netlist gives
       328 matching cycles, a copy with CLK and A swapped fails), in ``.ci/run``.
   * - R22
     - Clock-tree synthesis takes every domino CLK pin as a sink and builds a tree behind
       the driver, balanced on the rising edge while the capture race is on the falling
       edge, and the plan's fallback would have taken an inverted clock.
     - serious
     - The race is timed on the falling edge with propagated clocks after routing, at tt and
       ss. CTS built one buffer and four leaves behind u_dclk, and the domino and register
       clocks reach the race's ends within 12 ps, so the plain tap stays. A tap from the
       register tree, where needed, goes through an inverter.
     - ``make timing`` in ``.ci/run`` (result registers' hold slack 0.249 ns at tt and
       0.409 ns at ss), and ``doc/block.md``. The driver's sizing comes with ocd_clkpre_4.
   * - R23
     - The budget named a 120-minute limit for the two-core run where the specification
       allows 60.
     - minor
     - 60 minutes on two cores throughout, and an allowance in core-minutes for each release
       2 part (the block 10).
     - ``doc/block.md``: ``make block`` and the routed check take 3.4 core-minutes. The
       whole ``.ci/run`` pinned to two cores took 61 min 56 s, past the 60 minutes
       (``doc/characterisation.md``, ``tests/misses.md``).
   * - R29
     - signoff folds net names to lower case in the routed schematic, so the internal nets
       g[1] to g[8] joined the ports G[1] to G[8] and the routed LVS failed.
     - minor
     - The carry outputs are named g_dom[8:1] in the netlist.
     - The routed check of ``signoff/block.toml`` (LVS with 2200 devices matched).
   * - R30
     - The floorplan made the ocdom_dh rows alternate in orientation and let a supply via
       stack stand on their middle rail within Metal2 spacing of ocd_modl4_1's straps (M2.b,
       and X shorted to VDD, in a first run).
     - serious
     - ``block/dh_rows.tcl`` cuts each ocdom_dh row around every via stack on its middle
       rail and remakes the pieces unflipped.
     - The routed check (DRC clean, LVS matched) and both ocd_modl4_1 unflipped in
       6_final.def.
   * - R31
     - The resizer removes the domino CLK driver, a buffer, while a dont-touch on it stops
       CTS (ODB-0370), and global_connect leaves a dont-touch instance's supplies open.
     - minor
     - A hook joins u_dclk's supplies and sets dont-touch, lifted for CTS only.
     - u_dclk is in 6_final.v, and the routed LVS matches its supply pins.

The review of the block against its static twin found R32 to R38. R33 and R37 belong to the
characteriser's cost and come with it, and the cut brought R39 and R40. The others come with
the carry cell's redraw, the static twin and the parallel carry halves.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R33
     - Halving the characteriser still left the ten-cell two-core CI at 61 to 68 minutes on
       the noisy day of 2026-12-21.
     - serious
     - The light and heavy loads of each table row run in decks of their own, and only the
       light decks' windows are cut. The searches take five offsets a round. The cut
       reaches 0.64 of the cost, not the 0.4 asked for, because the heavy decks keep 8 ns
       windows for their energies, and this is written down as a miss.
     - ``doc/characterisation.md`` (the breakdown by kind, the side-by-side runs pinned to
       two cores and the projection), and ``tests/misses.md``.
   * - R37
     - A settling window cut to 1 ns moved a carry arc by 11 %.
     - minor
     - Each window is cut only as far as the settling study holds every delay, slew, side
       state, setup and hold within 1 % of a 32 ns reference, and the heavy decks keep 8 ns.
     - ``studies/settling_floor`` (a run on each side of every window), and the rebuilt
       Liberty against the committed one with ``python3 -m ocdom.liberty_compare``: every
       delay and transition within 0.07 %.
   * - R39
     - The energies at 108 to 300 fF were taken while the output was still charging its load,
       and the current there was taken off the whole window as leakage: CLK to G1 of
       ocd_modl4_1 at 300 fF and ss read 36.3 fJ against 85.6 fJ settled.
     - serious
     - A rising event's loads are counted at the voltage the outputs have reached, and its
       leakage is the supply current less the current still charging them. A precharge's
       leakage is taken from the deck's DC start.
     - ``tests/test_second_simulation.py`` (ocd_dor4_1 at 300 fF and ss against a settled
       deck of its own within 5 %, failing the old 16.05 fJ), and the synthetic tests of
       ``rise_energy`` in ``tests/test_characterise.py``.
   * - R40
     - The low pulse width at 300 fF depends on how long its false evaluation is watched
       (214 ps after 8 ns, 152 ps after 32 ns for ocd_modl4_1 at ss), and the true
       evaluation before it is 4.6 % short of settled.
     - minor
     - None yet. The criterion, an output that ends below 10 % of VDD, counts the slow
       decay of G1 to G3 after a short precharge, so the fix is a new criterion rather than a
       window. Both windows are kept as they were.
     - ``studies/settling_floor``, and ``tests/misses.md``.
   * - R41
     - After A to D high, ocd_dor4_1's 84.5 ps Liberty low phase left Z at 0.99 VDD (tt).
     - serious
     - Searched after every maximal legal true state and worst false evaluation, 2 ps step.
     - ``tests/test_pulse_sequence.py``
   * - R42
     - Constraints at 18.6 ps only: holds optimistic at slower edges, and GEN2's ss setup
       missed its worst side state.
     - serious
     - Hold is the monotonic rule, ``hold_falling`` 0, and setup a 4 by 4 table over the side
       states.
     - ``tests/test_constraint_cases.py``
   * - R43
     - The notes claimed more than the benches ran: holds with every input low only, the carry
       chain's keeper ratio for X4 alone, share margins at 60 ps edges.
     - minor
     - Each condition is now stated beside its figure.
     - ``doc/charge_and_hold.md``, the datasheets
   * - R44
     - The notes said OpenSTA checks the monotonic rule, yet it never reports a rising-edge
       launch that falls while CLK is high.
     - minor
     - The notes and the listed miss say what it checks.
     - ``tests/misses.md``
