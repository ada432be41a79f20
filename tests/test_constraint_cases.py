# Hold, setup and transition cases of the committed Liberty against single ngspice runs

import functools
import re
import sys
import tempfile
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
TYPICAL = REPO / "lib" / "ocdom_tt.lib"
SLOW = REPO / "lib" / "ocdom_ss.lib"
EXTRACTED = REPO / "build" / "extracted"

sys.path.insert(0, str(REPO / "tests" / "second"))
import second_liberty  # noqa: E402
from second_liberty import LibertyError  # noqa: E402
from second_simulation import SECOND, SimulationError, figure, run_deck  # noqa: E402

HOLD_DECK = SECOND / "hold_slow.sp"
SETUP_DECK = SECOND / "setup_carry.sp"
TRANSITION_DECK = SECOND / "transition.sp"

# clock in the hold and setup decks, in ns
TCLK = 1.0
HIGH = 1.5

# hold of A in ocd_dand2_1 at tt
HOLD_CELL = "ocd_dand2_1"
HOLD_SLEW = 0.0966
HOLD_EDGES = {"hold_rising": "clk_rise", "hold_falling": "clk_fall"}
HOLD_Z_LIMIT = 0.9

# setup of GEN2 in ocd_modl4_1 at ss
SETUP_CELL = "ocd_modl4_1"
SETUP_SLEW = 0.0186
SETUP_OUTPUTS = ("g2_peak", "g3_peak", "g4_peak")
SETUP_Z_LIMIT = 0.1

# rise transition of ocd_dbuf_1 from A at tt
TRANSITION_CELL = "ocd_dbuf_1"
TRANSITION_SLEW = 0.0186
TRANSITION_LOAD = 0.001
STEP_MATCH = 0.0001

# edges as drawn against those asked for, in ns
EDGE_MATCH = 0.0001

# nets of each deck's instance
HOLD_NETS = {"Z": "z", "CLK": "clk", "A": "a", "B": "vdd", "VDD": "vdd", "VSS": "vss"}
SETUP_NETS = {"G1": "g1", "G2": "g2", "G3": "g3", "G4": "g4", "CLK": "clk", "CI": "vss",
              "GEN1": "vss", "GEN2": "gen2", "GEN3": "vss", "GEN4": "vss", "PROP1": "vss",
              "PROP2": "vss", "PROP3": "vdd", "PROP4": "vdd", "VDD": "vdd", "VSS": "vss"}
TRANSITION_NETS = {"Z": "z", "CLK": "clk", "A": "a", "VDD": "vdd", "VSS": "vss"}
DECKS = [(HOLD_DECK, HOLD_CELL, HOLD_NETS), (SETUP_DECK, SETUP_CELL, SETUP_NETS),
         (TRANSITION_DECK, TRANSITION_CELL, TRANSITION_NETS)]


def extracted(cell):
    return EXTRACTED / f"{cell}.spice"


# ports
def subckt_ports(netlist, cell):
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    found = re.findall(rf"^\.subckt\s+{cell}\s+(.*)$", text, flags=re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise SimulationError(f"{netlist} has {len(found)} .subckt lines for {cell}, expected 1")
    return found[0].split()


def instance_nets(deck, cell):
    lines = [line.split() for line in Path(deck).read_text().splitlines()
             if line[:1].lower() == "x" and line.split()[-1] == cell]
    if len(lines) != 1:
        raise SimulationError(f"{deck} has {len(lines)} instances of {cell}, expected 1")
    return lines[0][1:-1]


def check_connections(deck, netlist, cell, expected):
    """Every port of the deck's instance, by the netlist's port order, must be on its expected net."""
    ports = subckt_ports(netlist, cell)
    nets = instance_nets(deck, cell)
    if len(ports) != len(nets):
        raise SimulationError(f"{deck} connects {len(nets)} nets to the {len(ports)} ports of {cell}")
    connections = dict(zip(ports, nets))
    if connections != expected:
        wrong = [f"{port} on {connections.get(port)}" for port in expected
                 if connections.get(port) != expected[port]]
        raise SimulationError(f"{deck} with {netlist}: " + ", ".join(wrong or sorted(connections)))


# hold
def liberty_hold(path):
    """Timing type of A's one hold group and its largest fall constraint, in ns."""
    kind = second_liberty.only_timing_type(path, HOLD_CELL, "A", "CLK", tuple(HOLD_EDGES))
    return kind, second_liberty.largest_constraint(path, HOLD_CELL, "A", "CLK", kind)


def clk_edge(kind):
    """50 % time of the CLK edge that a hold of this type counts from, in ns."""
    if kind == "hold_rising":
        return TCLK
    if kind == "hold_falling":
        return TCLK + HOLD_SLEW / 0.6 + HIGH
    raise LibertyError(f"no CLK edge for timing type {kind}")


def run_hold(kind, value, netlist=extracted(HOLD_CELL)):
    return run_deck(HOLD_DECK, netlist, {"slew": HOLD_SLEW, "tclk": TCLK, "high": HIGH,
                                         "tafall": clk_edge(kind) + value})


def hold_works(figures, kind, value, deck=HOLD_DECK.name):
    """Z ends the evaluation high, with A's fall drawn value after the CLK edge of kind."""
    if kind not in HOLD_EDGES:
        raise LibertyError(f"no CLK edge for timing type {kind}")
    edge = figure(figures, HOLD_EDGES[kind], deck)
    drawn = (figure(figures, "a_fall", deck) - edge) * 1e9
    if abs(drawn - value) > EDGE_MATCH:
        raise SimulationError(f"{deck} drew A's fall {drawn:.5f} ns after the CLK edge for {value:.5f} ns")
    return figure(figures, "z_end", deck) > HOLD_Z_LIMIT


# setup
def liberty_setup(path):
    return second_liberty.constraint_at(path, SETUP_CELL, "GEN2", "CLK", "setup_rising",
                                        SETUP_SLEW, SETUP_SLEW)


def run_setup(value, netlist=extracted(SETUP_CELL)):
    return run_deck(SETUP_DECK, netlist, {"slew": SETUP_SLEW, "tclk": TCLK, "high": HIGH,
                                          "setup": value})


def highest_output(figures, deck=SETUP_DECK.name):
    return max(figure(figures, name, deck) for name in SETUP_OUTPUTS)


def setup_works(figures, value, deck=SETUP_DECK.name):
    """G2, G3 and G4 stay low, with GEN2's fall drawn value before the CLK rise."""
    drawn = (figure(figures, "clk_rise", deck) - figure(figures, "gen2_fall", deck)) * 1e9
    if abs(drawn - value) > EDGE_MATCH:
        raise SimulationError(f"{deck} drew GEN2's fall {drawn:.5f} ns before the CLK rise for {value:.5f} ns")
    return highest_output(figures, deck) < SETUP_Z_LIMIT


# transition
def liberty_transition(path):
    return second_liberty.delay_at(path, TRANSITION_CELL, "Z", "A", "combinational",
                                   TRANSITION_SLEW, TRANSITION_LOAD, "rise_transition")


def with_step(text, step):
    """The transition deck with this maximum time step, in ps."""
    text, count = re.subn(r"^tran 0\.1p (\S+) 0 1p$", rf"tran 0.1p \g<1> 0 {step}p", text,
                          flags=re.MULTILINE)
    if count != 1:
        raise SimulationError(f"{TRANSITION_DECK.name} has {count} lines 'tran 0.1p ... 0 1p', expected 1")
    return text


def transition(figures, deck=TRANSITION_DECK.name):
    """Z's rise time from 20 to 80 %, in ns, after checks of A's edge and Z either side of it."""
    slew = figure(figures, "a_slew", deck) * 1e9
    if abs(slew - TRANSITION_SLEW) > EDGE_MATCH:
        raise SimulationError(f"{deck} drew A with a slew of {slew:.5f} ns for {TRANSITION_SLEW} ns")
    if figure(figures, "z_start", deck) >= SETUP_Z_LIMIT:
        raise SimulationError(f"Z rose before A in {deck}")
    if figure(figures, "z_end", deck) <= HOLD_Z_LIMIT:
        raise SimulationError(f"Z did not rise in {deck}")
    return figure(figures, "z_transition", deck) * 1e9


def simulated_transition(step, netlist=extracted(TRANSITION_CELL)):
    with tempfile.TemporaryDirectory(prefix="transition_") as folder:
        deck = Path(folder) / TRANSITION_DECK.name
        deck.write_text(with_step(TRANSITION_DECK.read_text(), step))
        return transition(run_deck(deck, netlist))


# One run per step, shared by the tests. A missing tool or netlist raises inside each
# test that needs the value.
@functools.cache
def transition_at(step):
    return simulated_transition(step)


def transition_agrees(liberty, simulated):
    # signoff's rule for delay and slew tables
    return abs(liberty - simulated) <= max(0.05 * abs(simulated), 0.002)


def steps_agree(one, other):
    return abs(one - other) <= STEP_MATCH


# the Liberty against the decks
def test_hold_at_slow_edges():
    check_connections(HOLD_DECK, extracted(HOLD_CELL), HOLD_CELL, HOLD_NETS)
    kind, value = liberty_hold(TYPICAL)
    figures = run_hold(kind, value)
    assert hold_works(figures, kind, value), \
        f"{kind} = {value} ns: Z ends the evaluation at {figures['z_end']:.3f} of VDD"


def test_carry_setup_in_worst_side_state():
    check_connections(SETUP_DECK, extracted(SETUP_CELL), SETUP_CELL, SETUP_NETS)
    value = liberty_setup(SLOW)
    figures = run_setup(value)
    assert setup_works(figures, value), \
        f"setup_rising = {value} ns: G2 to G4 reach {highest_output(figures):.3f} of VDD"


def test_transition_matches_liberty():
    check_connections(TRANSITION_DECK, extracted(TRANSITION_CELL), TRANSITION_CELL, TRANSITION_NETS)
    liberty = liberty_transition(TYPICAL)
    simulated = transition_at(1)
    assert transition_agrees(liberty, simulated), \
        f"rise_transition: liberty {liberty} ns, simulated {simulated:.5f} ns"


def test_transition_settles_at_half_the_step():
    one, half = transition_at(1), transition_at(0.5)
    assert steps_agree(one, half), f"rise transition {one:.5f} ns at 1 ps and {half:.5f} ns at 0.5 ps"


# The decks must also be able to pass, so each runs once well inside its working side:
# A falling 0.3 ns after the CLK rise, GEN2 falling 0.1 ns before it.
def test_hold_deck_works_with_a_late_fall():
    assert hold_works(run_hold("hold_rising", 0.3), "hold_rising", 0.3)


def test_setup_deck_works_with_an_early_fall():
    assert setup_works(run_setup(0.1), 0.1)


# ports
@pytest.mark.parametrize("deck, cell, nets", DECKS, ids=lambda item: getattr(item, "name", None))
def test_deck_ports_match_extracted_netlist(deck, cell, nets):
    check_connections(deck, extracted(cell), cell, nets)


def test_swapped_ports_fail(tmp_path):
    netlist = tmp_path / f"{SETUP_CELL}.spice"
    text = extracted(SETUP_CELL).read_text()
    swapped = text.replace("G1 G2 G3 G4 CLK", "G2 G1 G3 G4 CLK", 1)
    assert swapped != text
    netlist.write_text(swapped)
    with pytest.raises(SimulationError, match="G1 on g2, G2 on g1"):
        check_connections(SETUP_DECK, netlist, SETUP_CELL, SETUP_NETS)


def test_continued_subckt_line_is_read(tmp_path):
    netlist = tmp_path / f"{HOLD_CELL}.spice"
    netlist.write_text(f".subckt {HOLD_CELL} Z CLK A\n+ B VDD VSS\n.ends\n")
    check_connections(HOLD_DECK, netlist, HOLD_CELL, HOLD_NETS)


@pytest.mark.parametrize("text, message", [
    (".subckt ocd_dand2_1 Z CLK A B VDD\n.ends\n", "5 ports"),
    (".subckt ocd_dbuf_1 Z CLK A VDD VSS\n.ends\n", "0 .subckt lines"),
    (".subckt ocd_dand2_1 Z CLK A B VDD VSS\n.subckt ocd_dand2_1 Z CLK A B VDD VSS\n", "2 .subckt lines"),
    (".subckt ocd_dand2_1 Z CLK B A VDD VSS\n.ends\n", "B on a"),
])
def test_garbled_netlist_fails(tmp_path, text, message):
    netlist = tmp_path / f"{HOLD_CELL}.spice"
    netlist.write_text(text)
    with pytest.raises(SimulationError, match=message):
        check_connections(HOLD_DECK, netlist, HOLD_CELL, HOLD_NETS)


def test_deck_without_instance_fails(tmp_path):
    deck = tmp_path / "hold_slow.sp"
    deck.write_text(HOLD_DECK.read_text().replace("xcell", "* xcell"))
    with pytest.raises(SimulationError, match="0 instances"):
        check_connections(deck, extracted(HOLD_CELL), HOLD_CELL, HOLD_NETS)


# pass criteria and drawn edges
def hold_figures(z_end=0.95, a_fall=1.0622e-9):
    return {"clk_rise": 1e-9, "clk_fall": 2.661e-9, "a_fall": a_fall, "z_end": z_end}


def test_hold_limits():
    assert hold_works(hold_figures(0.9001), "hold_rising", 0.0622)
    assert not hold_works(hold_figures(0.8999), "hold_rising", 0.0622)


def test_hold_counts_from_the_edge_of_its_type():
    assert clk_edge("hold_rising") == TCLK
    assert clk_edge("hold_falling") == pytest.approx(TCLK + 0.161 + HIGH)
    for check in (clk_edge, lambda kind: hold_works(hold_figures(), kind, 0.0622)):
        with pytest.raises(LibertyError, match="setup_rising"):
            check("setup_rising")

    # 0.0622 ns after the rise is 1.5988 ns before the fall
    assert hold_works(hold_figures(), "hold_falling", -1.5988)
    with pytest.raises(SimulationError, match="drew"):
        hold_works(hold_figures(), "hold_falling", 0.0622)
    with pytest.raises(SimulationError, match="drew"):
        hold_works(hold_figures(), "hold_rising", -1.5988)


def test_hold_drawn_edge_limits():
    assert hold_works(hold_figures(a_fall=1.06229e-9), "hold_rising", 0.0622)
    assert hold_works(hold_figures(a_fall=1.06211e-9), "hold_rising", 0.0622)
    for a_fall in (1.06231e-9, 1.06209e-9):
        with pytest.raises(SimulationError, match="drew"):
            hold_works(hold_figures(a_fall=a_fall), "hold_rising", 0.0622)


def setup_figures(g2=0.05, g3=0.05, g4=0.05, gen2_fall=1.0694e-9):
    return {"clk_rise": 1e-9, "gen2_fall": gen2_fall, "g2_peak": g2, "g3_peak": g3, "g4_peak": g4}


def test_setup_limits():
    assert setup_works(setup_figures(0.0999, 0.0999, 0.0999), -0.0694)
    for name in ("g2", "g3", "g4"):
        assert not setup_works(setup_figures(**{name: 0.1001}), -0.0694), name


@pytest.mark.parametrize("peaks", [(0.3, 0.01, 0.005), (0.005, 0.01, 0.3), (0.01, 0.3, 0.005)])
def test_highest_output_is_taken(peaks):
    assert highest_output(setup_figures(*peaks)) == 0.3


def test_setup_drawn_edge_limits():
    assert setup_works(setup_figures(gen2_fall=1.06949e-9), -0.0694)
    assert setup_works(setup_figures(gen2_fall=1.06931e-9), -0.0694)
    for gen2_fall in (1.06951e-9, 1.06929e-9, 0.9306e-9):
        with pytest.raises(SimulationError, match="drew"):
            setup_works(setup_figures(gen2_fall=gen2_fall), -0.0694)


def transition_figures(a_slew=18.6e-12, z_start=0.01, z_end=0.99):
    return {"a_slew": a_slew, "z_start": z_start, "z_transition": 14.7e-12, "z_end": z_end}


def test_transition_checks_of_the_run():
    assert transition(transition_figures()) == pytest.approx(0.0147)
    assert transition(transition_figures(a_slew=18.69e-12, z_start=0.0999, z_end=0.9001))
    with pytest.raises(SimulationError, match="drew"):
        transition(transition_figures(a_slew=18.71e-12))
    with pytest.raises(SimulationError, match="drew"):
        transition(transition_figures(a_slew=18.49e-12))
    with pytest.raises(SimulationError, match="before A"):
        transition(transition_figures(z_start=0.1001))
    with pytest.raises(SimulationError, match="did not rise"):
        transition(transition_figures(z_end=0.8999))


@pytest.mark.parametrize("figures, check", [
    ({"clk_rise": 1e-9, "clk_fall": 2.661e-9, "a_fall": 1.0622e-9},
     lambda figures: hold_works(figures, "hold_rising", 0.0622)),
    ({"clk_rise": 1e-9, "a_fall": 1.0622e-9, "z_end": 0.95},
     lambda figures: hold_works(figures, "hold_falling", 0.0622)),
    ({"clk_rise": 1e-9, "gen2_fall": 1.0694e-9, "g2_peak": 0.05, "g3_peak": 0.05},
     lambda figures: setup_works(figures, -0.0694)),
    ({"gen2_fall": 1.0694e-9, "g2_peak": 0.05, "g3_peak": 0.05, "g4_peak": 0.05},
     lambda figures: setup_works(figures, -0.0694)),
    ({"a_slew": 18.6e-12, "z_start": 0.01, "z_end": 0.99}, transition),
    ({"z_start": 0.01, "z_transition": 14.7e-12, "z_end": 0.99}, transition),
])
def test_missing_figure_fails(figures, check):
    with pytest.raises(SimulationError, match="printed no"):
        check(figures)


# comparison limits
@pytest.mark.parametrize("simulated, inside, outside", [
    (0.0147, [0.01669, 0.01271], [0.01671, 0.01269]),
    (0.06, [0.06299, 0.05701], [0.06301, 0.05699]),
])
def test_transition_tolerance_limits(simulated, inside, outside):
    # 2 ps is the larger at 14.7 ps and 5 % the larger at 60 ps
    for value in inside:
        assert transition_agrees(value, simulated)
    for value in outside:
        assert not transition_agrees(value, simulated)


def test_step_tolerance_limits():
    for one, other in ((0.0147, 0.01479), (0.01479, 0.0147)):
        assert steps_agree(one, other)
    for one, other in ((0.0147, 0.01481), (0.01481, 0.0147)):
        assert not steps_agree(one, other)


def test_step_is_set_in_the_deck():
    text = TRANSITION_DECK.read_text()
    assert "\ntran 0.1p 2.5n 0 0.5p\n" in with_step(text, 0.5)
    assert with_step(text, 1) == text


@pytest.mark.parametrize("old, new", [("tran 0.1p 2.5n 0 1p", "tran 0.1p 2.5n 0 2p"),
                                      ("tran 0.1p 2.5n 0 1p", "tran 0.1p 2.5n 0 1p\ntran 0.1p 2.5n 0 1p")])
def test_deck_without_one_step_line_fails(old, new):
    with pytest.raises(SimulationError, match="tran 0.1p"):
        with_step(TRANSITION_DECK.read_text().replace(old, new), 0.5)


# missing tool or netlist
@pytest.mark.parametrize("run", [lambda netlist: run_hold("hold_rising", 0.1, netlist),
                                 lambda netlist: run_setup(0.1, netlist),
                                 lambda netlist: simulated_transition(1, netlist)])
def test_missing_netlist_fails(tmp_path, run):
    with pytest.raises(FileNotFoundError, match="signoff extract"):
        run(tmp_path / "ocd_nocell.spice")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimulationError, match="not on PATH"):
        run_setup(0.1)


# Liberty readers
CONSTRAINT_TEMPLATE = """  lu_table_template (CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.51636, 1.263, 2.5074");
  }
"""
DELAY_TEMPLATE = """  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966");
    index_2 ("0.001, 0.0234");
  }
"""


def timing(related, timing_type, *tables):
    return (f'      timing () {{\n        related_pin : "{related}";\n'
            f'        timing_type : {timing_type};\n' + "".join(tables) + "      }\n")


def scalar(value, edge="fall_constraint"):
    return f'        {edge} (scalar) {{\n          values ("{value}");\n        }}\n'


def table(template, rows, edge="fall_constraint", own_index=""):
    values = ", \\\n".join(f'            "{row}"' for row in rows)
    return (f"        {edge} ({template}) {{\n{own_index}          values ( \\\n{values} \\\n"
            "          );\n        }\n")


def cell(name, pin, *groups):
    return f"  cell ({name}) {{\n    pin ({pin}) {{\n" + "".join(groups) + "    }\n  }\n"


HOLD_RISING = timing("CLK", "hold_rising", scalar("0.0620"))
SETUP_A = timing("CLK", "setup_rising", scalar("-0.0510"))
SETUP_GEN2 = timing("CLK", "setup_rising", scalar("-0.0690"))
HOLD_GEN2 = timing("CLK", "hold_rising", scalar("0.1930"))
CONSTRAINT_ROWS = ["0.0500, 0.0600, 0.0700, 0.0800", "0.0900, 0.1000, 0.1100, 0.1200",
                   "0.1300, 0.1400, 0.1500, 0.1600", "0.1700, 0.1800, 0.1900, 0.2000"]
TRANSITION_A = timing("A", "combinational", table("delay_2x2", ["0.0470, 0.0900", "0.0790, 0.1230"], "cell_rise"),
                      table("delay_2x2", ["0.0170, 0.0690", "0.0180, 0.0700"], "rise_transition"))
TRANSITION_CLK = timing("CLK", "rising_edge", table("delay_2x2", ["0.0160, 0.0680", "0.0170, 0.0690"],
                                                    "rise_transition"))


def library(hold=HOLD_RISING, setup=SETUP_GEN2, output=TRANSITION_CLK + TRANSITION_A,
            templates=CONSTRAINT_TEMPLATE + DELAY_TEMPLATE):
    return ('library (ocdom_case) {\n  time_unit : "1ns";\n' + templates
            + cell("ocd_dand2_1", "A", SETUP_A, hold)
            + cell("ocd_modl4_1", "GEN2", setup, HOLD_GEN2)
            + cell("ocd_dbuf_1", "Z", output) + "}\n")


@pytest.fixture
def write(tmp_path):
    def written(text):
        path = tmp_path / "ocdom_case.lib"
        path.write_text(text)
        return path
    return written


def test_readers_read_the_committed_liberty():
    for value in (liberty_hold(TYPICAL)[1], liberty_setup(SLOW), liberty_transition(TYPICAL)):
        assert isinstance(value, float)


def test_readers_read_case(write):
    path = write(library())
    assert liberty_hold(path) == ("hold_rising", 0.062)
    assert liberty_setup(path) == -0.069
    assert liberty_transition(path) == 0.017


@pytest.mark.parametrize("rows, largest", [
    (CONSTRAINT_ROWS, 0.2),
    (list(reversed([", ".join(reversed(row.split(", "))) for row in CONSTRAINT_ROWS])), 0.2),
    (["-0.0100, -0.0200, -0.0300, -0.0400"] * 4, -0.01),
])
def test_hold_falling_table_gives_its_largest_value(write, rows, largest):
    path = write(library(hold=timing("CLK", "hold_falling", table("CONSTRAINT_4x4", rows))))
    assert liberty_hold(path) == ("hold_falling", largest)


def test_hold_falling_scalar_is_read(write):
    path = write(library(hold=timing("CLK", "hold_falling", scalar("0.0010"))))
    assert liberty_hold(path) == ("hold_falling", 0.001)


def test_setup_table_is_read_at_the_smallest_slews(write):
    path = write(library(setup=timing("CLK", "setup_rising", table("CONSTRAINT_4x4", CONSTRAINT_ROWS))))
    assert liberty_setup(path) == 0.05


def test_setup_table_follows_its_own_indices(write):
    # 0.0186 is the second constrained slew and the first related slew, so a swap of rows
    # and columns would read 0.0600
    own_index = ('          index_1 ("0.51636, 0.0186, 1.263, 2.5074");\n'
                 '          index_2 ("0.0186, 0.51636, 1.263, 2.5074");\n')
    path = write(library(setup=timing("CLK", "setup_rising",
                                      table("CONSTRAINT_4x4", CONSTRAINT_ROWS, own_index=own_index))))
    assert liberty_setup(path) == 0.09


def test_transition_is_read_from_the_combinational_arc(write):
    # the CLK arc comes first and has other values
    path = write(library(output=TRANSITION_CLK + TRANSITION_A))
    assert liberty_transition(path) == 0.017
    path = write(library(output=TRANSITION_A + TRANSITION_CLK))
    assert liberty_transition(path) == 0.017


HOLD_FALLING = timing("CLK", "hold_falling", scalar("0.0010"))
SETUP_TABLE = timing("CLK", "setup_rising", table("CONSTRAINT_4x4", CONSTRAINT_ROWS))


@pytest.mark.parametrize("arguments, reading, message", [
    ({"hold": ""}, liberty_hold, "0 timing groups"),
    ({"hold": HOLD_RISING + HOLD_FALLING}, liberty_hold, "2 timing groups"),
    ({"hold": HOLD_RISING + HOLD_RISING}, liberty_hold, "2 timing groups"),
    ({"hold": timing("B", "hold_rising", scalar("0.0620"))}, liberty_hold, "0 timing groups"),
    ({"hold": timing("CLK", "hold_rising", scalar("0.06x20"))}, liberty_hold, "unparsable"),
    ({"hold": timing("CLK", "hold_rising", scalar("0.0620", "rise_constraint"))}, liberty_hold,
     "0 groups fall_constraint"),
    ({"hold": timing("CLK", "hold_falling", table("CONSTRAINT_4x4", CONSTRAINT_ROWS[:3]))},
     liberty_hold, "does not match"),
    ({"hold": timing("CLK", "hold_falling", table("CONSTRAINT_4x4", ["0.05"] * 4))}, liberty_hold,
     "does not match"),
    ({"hold": timing("CLK", "hold_falling", table("CONSTRAINT_4x4", ["nan, 0.06, 0.07, 0.08"]
                                                  + CONSTRAINT_ROWS[1:]))}, liberty_hold, "unparsable"),
    ({"setup": ""}, liberty_setup, "0 groups timing"),
    ({"setup": SETUP_GEN2 + SETUP_GEN2}, liberty_setup, "2 groups timing"),
    ({"setup": timing("CLK", "setup_rising", scalar('0.0690", "0.0700'))}, liberty_setup, "not scalar"),
    ({"setup": SETUP_TABLE, "templates": DELAY_TEMPLATE}, liberty_setup, "0 groups lu_table_template"),
    ({"setup": SETUP_TABLE, "templates": CONSTRAINT_TEMPLATE.replace("constrained_pin", "placeholder")
      .replace("related_pin", "constrained_pin").replace("placeholder", "related_pin") + DELAY_TEMPLATE},
     liberty_setup, "is not constrained_pin_transition by related_pin_transition"),
    ({"setup": SETUP_TABLE, "templates": CONSTRAINT_TEMPLATE.replace("0.0186, 0.51636", "0.0200, 0.51636")
      + DELAY_TEMPLATE}, liberty_setup, "no point at 0.0186"),
    ({"setup": SETUP_TABLE, "templates": CONSTRAINT_TEMPLATE.replace('index_2 ("0.0186', 'index_2 ("0.0200')
      + DELAY_TEMPLATE}, liberty_setup, "no point at 0.0186"),
    ({"output": TRANSITION_CLK}, liberty_transition, "0 groups timing"),
    ({"output": TRANSITION_A + TRANSITION_A}, liberty_transition, "2 groups timing"),
    ({"output": TRANSITION_A.replace("combinational", "combinational_rise")}, liberty_transition,
     "0 groups timing"),
    ({"output": timing("A", "combinational", scalar("0.0170", "rise_transition"))}, liberty_transition,
     "scalar, expected a table"),
    ({"templates": CONSTRAINT_TEMPLATE + DELAY_TEMPLATE.replace("0.001, 0.0234", "0.002, 0.0234")},
     liberty_transition, "no point at 0.0186, 0.001"),
    ({"templates": CONSTRAINT_TEMPLATE + DELAY_TEMPLATE.replace("input_net_transition",
                                                                "constrained_pin_transition")},
     liberty_transition, "is not input_net_transition"),
])
def test_garbled_liberty_fails(write, arguments, reading, message):
    path = write(library(**arguments))
    with pytest.raises(LibertyError, match=message):
        reading(path)


def test_missing_liberty_fails(tmp_path):
    for reading in (liberty_hold, liberty_setup, liberty_transition):
        with pytest.raises(FileNotFoundError):
            reading(tmp_path / "ocdom_tt.lib")
