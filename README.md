# OCDOM

OCDOM is a library of clocked domino cells for IHP SG13G2 at 1.2 V. It gives a datapath
faster carry and wide-OR paths than the static gates of sg13g2_stdcell, and it sits in the
same rows, the same flow and the same sign-off as the kit's cells. Every cell is drawn by a
generator in this repository, checked with the kit's own DRC and LVS decks, and extracted
with Magic.

## Setting up and building

On a machine with the tools below, two commands do everything from a fresh clone:

    make          # venv, layouts, LEF, extraction, Liberty (ngspice) and Verilog views in build/
    make test     # routes the block if needed, then the project's own tests (pytest and Icarus Verilog)

The sign-off is `signoff run signoff/ocdom.toml` (also `make signoff`). Only its last line
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is still on the list
of open items in `signoff/pending`, which is not a sign-off.

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction, LEF, abutment, logic, Liberty and spec checks |
| Python 3.11 with venv | generators, writers, characteriser, tests (`requirements.txt`, installed by `make`) |
| fpdf2 (from PyPI, in `requirements.txt`) | the one-page PDF datasheets (`make datasheets`) |
| pdftoppm (Debian's poppler-utils) | the datasheet test, which checks that each PDF is one page |
| KLayout 0.30 (Python module `klayout`) | drawing and reading layout |
| Icarus Verilog | tests of the Verilog models |
| Yosys | a read test of the Verilog models |
| ngspice 45 | the characteriser (`make lib`), the second simulations in the tests, and `signoff` |
| Magic, Netgen | extraction and LVS inside `signoff` (`make extract` runs `signoff extract`) |
| OpenROAD-flow-scripts in `$FLOW_HOME` (OpenROAD, Yosys, KLayout) | placing and routing the block (`make block`) |
| OpenSTA (`sta`) | timing the block with the kit's Liberty and ours (`make timing`) |
| IHP SG13G2 PDK in `$PDK_ROOT/ihp-sg13g2` | device models, DRC and LVS decks, the kit's cells |

The Makefile and every script set `PDK=ihp-sg13g2` themselves, because the machines here
set `PDK` to another kit. `.ci/run` installs the Debian packages it needs, builds from
source, runs `make test` and the whole sign-off, and prints the open items.

## Layout route

The cells are drawn with `klayout.db` on our own template (`tech/template.toml`). The stack
named first for this library, c4m-flexcell on PDKMaster, cannot meet the template's 3.78 um
row. Its canvas draws both rails and their tap rows inside the cell box, and in the run of
2026-12-20 its inverter failed the kit's DRC on Gat.c, pSD.i, Cnt.f, CntB.*, M1.c1 and
LU.a, with VDD and VSS on one net through tap contacts on the gate poly.
`studies/flexcell_template/` holds the script (`make -C studies/flexcell_template run`)
and the report of that run, including what it could not settle about a domino cell.

## Cells

| Cell | Function during evaluate | Sites | Area (um2) | Static equivalent |
|---|---|---|---|---|
| ocd_dbuf_1 | Z = A | 6 | 10.886 | sg13g2_buf_1, 4 sites |
| ocd_dand2_1 | Z = A & B | 7 | 12.701 | sg13g2_and2_1, 5 sites |
| ocd_dao22_1 | Z = (A1 & A2) \| (B1 & B2) | 9 | 16.330 | sg13g2_a22oi_1 and sg13g2_inv_1, 9 sites |
| ocd_dor4_1 | Z = A \| B \| C \| D | 8 | 14.515 | sg13g2_or4_1, 8 sites |
| ocd_modl4_1 | Gk = GENk \| PROPk & G(k-1), G0 = CI | 24, double height | 87.091 | four sg13g2_a21o_1, 28 sites |

ocd_modl4_1 is a 4-bit Manchester carry chain on the double-height site `ocdom_dh`
(`lef/ocdom_sites.lef`). Its CI to G4 and CLK to G4 take 76 % of four chained
sg13g2_a21o_1 at tt and 79 % at ss on the extracted cell (speed_ocd_modl4_1), and PROPk
must be A xor B, never A or B: its Verilog model gives X on G1 to G4 for an input with GENk
and PROPk both high. Its layout notes are in `doc/carry_layout.md`.

Delays, energy and the run budget are in `doc/characterisation.md`, and the
charge-sharing, hold and leakage figures of every cell in `doc/charge_and_hold.md`. At
96.6 ps input slew and 23.4 fF the slowest evaluate delay of each extracted cell takes 68 %
of the worst edge of sg13g2_or4_1 (ocd_dor4_1), 83 % of sg13g2_buf_1 (ocd_dbuf_1), 85 to
86 % of sg13g2_and2_1 (ocd_dand2_1) and 80 to 83 % of sg13g2_a22oi_1 driving sg13g2_inv_1
(ocd_dao22_1), at tt and ss (the speed rows of `signoff run signoff/ocdom.toml` at 23:00 UTC
on 2026-12-20). ocd_dbuf_1, ocd_dand2_1 and ocd_dao22_1 have a two-finger 1.80 um output
PMOS and a 0.94 um tree, and the keeper gate reaches Z over a short Metal2 jumper, which
their LEF gives as an obstruction. In ocd_dand2_1 and ocd_dao22_1 the pin named first in
each series pair (A, A1, B1) sits at the top of its stack, next to X, for the
latest-arriving signal. Areas are the LVS figures of the same run, which agree with the
width in sites times the 3.78 um row. ocd_dbuf_1 is two sites wider than sg13g2_buf_1 and
ocd_dand2_1 two sites wider than sg13g2_and2_1, so both miss their stretch area bounds
(`tests/misses.md`).

Each cell has a one-page datasheet in `doc/datasheets/<cell>.md`: function, layout and
devices, the phases and input conditions, pins with capacitance, setup and energy, the hold rule,
delays at three slews and three loads beside the static equivalent, and the charge-sharing,
keeper and hold figures, at tt and ss. The pages are written by `make pages` from the committed
Liberty and the spec figures of the last `signoff run`, and `.ci/run` writes them again
after its own run and fails if they differ from the committed ones. `make datasheets` draws
each layout into `build/datasheets/<cell>.png` with the kit's layer colours and sets it
with its page on one PDF page, `build/datasheets/<cell>.pdf`, with fpdf2.

A domino cell precharges its dynamic node X while CLK is low and evaluates while CLK is
high. Z is the function ANDed with CLK. Once Z has risen it stays high until CLK falls, so an
input must never fall while CLK is high.

## Block

The cells are placed and routed in a block that uses them as a datapath does, an 8-bit carry and
a 16-input zero detect between the kit's registers, with kit cells and central cells standing in
for the release 2 cells (`doc/block.md`). `make block` routes it with OpenROAD-flow-scripts
into `build/block/`, `make timing` checks it at tt and ss at the clock plan of
`block/constraint.sdc` (2.0 ns with CLK high for 1.67 ns), and `signoff run signoff/block.toml
--only routed` runs the kit's DRC and LVS on its GDS. `.ci/run` runs all three.

## Repository

| Path | Contents |
|---|---|
| `tech/template.toml` | the template numbers |
| `cells/<cell>/` | `layout.py`, the hand-written schematic `<cell>.cdl`, and `cell.toml` |
| `ocdom/` | the ground floor that every tool imports (the cell reader `cell.py`, the netlist reader `netlist.py`, the Liberty reader and writer `liberty.py`, and the ngspice runner `spice.py`), and on it the drawing helpers, LEF and Verilog writers, characteriser, template check, charge calculator (`python3 -m ocdom.charge`), the share, hold, leak and speed benches that signoff runs (`python3 -m ocdom.bench`, `python3 -m ocdom.speed bench`), the datasheet writer (`python3 -m ocdom.datasheet`), the Liberty comparison of a rebuilt view against the committed one (`python3 -m ocdom.liberty_compare`), the block's timing (`python3 -m ocdom.timing`) and its connection check (`python3 -m ocdom.connections`) |
| `benches/` | the receiver that the charge-sharing benches drive |
| `lef/`, `lib/`, `verilog/` | committed views, rebuilt and compared by signoff (`make views` copies them from build/) |
| `block/` | the block's structural netlist, reference model, flow configuration and clock constraints |
| `signoff/` | `ocdom.toml`, the locked `ocdom.limits.toml`, `pending`, and `block.toml` for the routed block |
| `tests/` | pytest; `tests/cases/` own inputs, `tests/fixtures/` files from elsewhere |
| `studies/` | studies and their reports |
| `doc/` | design notes, the design review table, and the datasheets in `doc/datasheets/` |
