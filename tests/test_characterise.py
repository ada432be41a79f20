import concurrent.futures
import math
import pathlib

import pytest

from ocdom import characterise as ch
from ocdom import liberty, spice
from ocdom.cell import ROW_LOAD, ROW_SLEW, parse_expression
from ocdom.spice import ramp

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "characterise"


# side-state choice

def test_slowest_picks_the_larger_delay_in_either_order():
    assert ch.slowest([({"A": 1}, 2e-10), ({"B": 1}, 3e-10)]) == {"B": 1}
    assert ch.slowest([({"B": 1}, 3e-10), ({"A": 1}, 2e-10)]) == {"B": 1}


def test_slowest_fails_without_a_delay():
    with pytest.raises(ch.CharacterisationError):
        ch.slowest([])
    with pytest.raises(ch.CharacterisationError):
        ch.slowest([({"A": 1}, None)])


def test_side_states_of_an_or():
    cell = ch.load_cell("ocd_dor4_1")
    assert ch.sensitising_states(cell, "Z", "B") == [{"A": 0, "C": 0, "D": 0}]
    assert len(ch.clock_candidates(cell)) == 15


# constraint search

def test_first_bracket_finds_the_first_working_offset():
    offsets = [0, 1, 2, 3, 4]
    assert ch.first_bracket(offsets, [False, False, True, True, True]) == (1, 2)


def test_first_bracket_fails_when_the_range_misses_the_boundary():
    with pytest.raises(ch.CharacterisationError):
        ch.first_bracket([0, 1, 2], [False, False, False])
    with pytest.raises(ch.CharacterisationError):
        ch.first_bracket([0, 1, 2], [True, True, True])


def test_narrow_keeps_the_known_ends():
    assert ch.narrow(0, 8, [2, 4, 6], [False, False, False]) == (6, 8)
    assert ch.narrow(0, 8, [2, 4, 6], [True, True, True]) == (0, 2)
    assert ch.narrow(0, 8, [2, 4, 6], [False, True, True]) == (2, 4)


# waveform measures

def test_edge_measure_fails_without_an_edge():
    times = [0.0, 1e-9, 2e-9]
    with pytest.raises(ch.CharacterisationError):
        ch.edge_measure(times, [0.0, 1.2, 1.2], [0.0, 0.0, 0.0], True, 1.2, 0.0)


# inputs that must fail

def test_missing_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(ch, "ROOT", tmp_path)
    (tmp_path / "cells").symlink_to(ROOT / "cells")
    with pytest.raises(ch.CharacterisationError, match="no extracted netlist"):
        ch.characterise(["ocd_dbuf_1"], ["tt"], 1)


def test_clock_deck_is_the_bound_of_a_long_precharge(tmp_path):
    """ocd_dao22_1 at tt, 96.6 ps and 23.4 fF, A1, A2 and B1 high.

    The CLK deck starts from the DC operating point with CLK low, where the tree nodes that the
    inputs join to X have crept up as after an endless precharge, so the Liberty's CLK to Z is
    the slowest case. After one evaluation and 10 ns of precharge the same deck is 3.3 % faster
    (164.2 against 169.9 ps in studies/precharge_length).
    """
    cell, corner = ch.load_cell("ocd_dao22_1"), ch.read_corners()["tt"]
    netlist = ROOT / "build" / "extracted" / "ocd_dao22_1.spice"
    state = {"A1": 1, "A2": 1, "B1": 1, "B2": 0}
    job = {"kind": "clock", "cell": cell, "corner": corner, "netlist": str(netlist), "work": tmp_path,
           "slew": ROW_SLEW, "loads": [ROW_LOAD], "state": state, "tag": ("dc",)}
    from_dc = ch.run_job(job)[0]["Z"][0]["rise_delay"]
    tables = liberty.arc(liberty.read(ROOT / "lib" / "ocdom_tt.lib").one("cell", "ocd_dao22_1"), "Z", "CLK",
                         "rising_edge")
    assert from_dc == pytest.approx(liberty.values(tables.one("cell_rise"))[1][1] * 1e-9, rel=5e-3)

    pins, _, _, _ = ch.clock_stimulus(cell, state, ROW_SLEW, 4e-9)
    fall = ramp(1, 0, pins["CLK"][2][0] + 4e-9, ROW_SLEW)
    start = fall[-1][0] + 10e-9
    pins["CLK"] = pins["CLK"][:3] + fall + ramp(0, 1, start, ROW_SLEW)
    waves = spice.run_ngspice(tmp_path / "precharged", ch.deck_text("ocd_dao22_1 after 10 ns of precharge", cell,
                                                                    corner, netlist, [(pins, ROW_LOAD)], start + 2e-9,
                                                                    ["v(clk0)", "v(z0)"]))
    precharged, _ = ch.edge_measure(waves["time"], waves["v(clk0)"], waves["v(z0)"], True, corner["vdd"], start)
    assert 0.95 < precharged / from_dc < 0.98


def test_kit_indices_are_seven_by_seven():
    slews, loads = ch.read_kit_indices()
    assert len(slews) == 7 and len(loads) == 7
    assert slews[0] == pytest.approx(18.6e-12)
    assert loads[-1] == pytest.approx(0.3e-12)


def test_kit_indices_missing_template_fails(tmp_path):
    path = tmp_path / "kit.lib"
    path.write_text("library (nokit) { }\n")
    with pytest.raises(ch.CharacterisationError):
        ch.read_kit_indices(path)


# Liberty reader and the speed table

def test_liberty_reader_fails_on_garbled_text():
    with pytest.raises(liberty.LibertyError):
        liberty.parse((CASES / "garbled.lib").read_text())


@pytest.mark.parametrize("text, message", [
    ('library (x) { area : "10 ; }\n', "unreadable text"),
    ("library (x) { cell (a) { t () { values (\"1, 2\", \"3\"); } } }\n", "unequal length"),
    ("library (x) { cell (a) { t () { values (\"1, nan\"); } } }\n", "not finite"),
    ("library (x) { cell (a) { t () { values : 12; } } }\n", "no values"),
])
def test_liberty_reader_fails_on_a_stray_quote_and_bad_tables(tmp_path, text, message):
    path = tmp_path / "bad.lib"
    path.write_text(text)
    with pytest.raises(liberty.LibertyError, match=message):
        library = liberty.read(path)
        liberty.values(library.one("cell", "a").one("t"))


def test_liberty_reader_fails_on_a_binary_file(tmp_path):
    path = tmp_path / "binary.lib"
    path.write_bytes(b"library (x) { \xff\xfe }")
    with pytest.raises(liberty.LibertyError):
        liberty.read(path)


def test_liberty_reader_fails_on_missing_file(tmp_path):
    with pytest.raises(liberty.LibertyError):
        liberty.read(tmp_path / "none.lib")


def test_static_worst_takes_the_largest_edge_in_either_order():
    for name in ("small_first.lib", "large_first.lib"):
        library = liberty.read(CASES / name)
        assert liberty.static_worst(library, "two_arcs", 0.1, 0.1, ([0.1, 0.2], [0.1, 0.2])) == pytest.approx(0.3)


def test_interpolate_between_and_beyond_the_grid():
    table = [[0.0, 1.0], [2.0, 3.0]]
    assert liberty.interpolate(table, [0.0, 1.0], [0.0, 1.0], 0.5, 0.5) == pytest.approx(1.5)
    assert liberty.interpolate(table, [0.0, 1.0], [0.0, 1.0], 2.0, 0.0) == pytest.approx(4.0)


def test_chained_static_path_adds_the_stages():
    library = liberty.read(CASES / "chain.lib")
    # inverting first stage: its rise (0.2) feeds the second stage's fall (0.1), its fall (0.05) the rise (0.4)
    assert liberty.static_worst(library, ["first", "second"], 0.1, 0.1, ([0.1, 0.2], [0.1, 0.2])) == pytest.approx(0.45)


# cells with several outputs and a legal rule

def small_cell(functions, legal=None, data=("A", "B", "C")):
    cell = {"name": "ocd_small", "inputs": ["CLK", *data], "data": list(data), "outputs": list(functions),
            "functions": {output: parse_expression(text) for output, text in functions.items()},
            "legal": parse_expression(legal) if legal else None}
    return cell


def test_carry_has_32_arcs():
    cell = ch.load_cell("ocd_modl4_1")
    assert ch.reached(cell, "CI") == ["G1", "G2", "G3", "G4"]
    assert ch.reached(cell, "GEN3") == ["G3", "G4"]
    assert ch.reached(cell, "PROP4") == ["G4"]
    assert 2 * len(cell["outputs"]) + sum(len(ch.reached(cell, pin)) for pin in cell["data"]) == 32


def test_carry_side_states_keep_the_legal_rule():
    cell = ch.load_cell("ocd_modl4_1")
    clock = ch.clock_candidates(cell)
    assert len(clock) == 138
    assert all(ch.is_legal(cell, state) for state in clock)
    counts = {pin: len(ch.input_candidates(cell, pin)) for pin in cell["data"]}
    assert counts == {"CI": 27, "GEN1": 54, "GEN2": 54, "GEN3": 54, "GEN4": 54,
                      "PROP1": 27, "PROP2": 27, "PROP3": 27, "PROP4": 27}
    for pin in cell["data"]:
        for state in ch.input_candidates(cell, pin):
            assert ch.is_legal(cell, {**state, pin: 0}) and ch.is_legal(cell, {**state, pin: 1})
    assert all(state["PROP1"] == 0 for state in ch.sensitising_states(cell, "G1", "GEN1"))
    assert ch.sensitising_states(cell, "G4", "CI") == [{"GEN1": 0, "GEN2": 0, "GEN3": 0, "GEN4": 0,
                                                         "PROP1": 1, "PROP2": 1, "PROP3": 1, "PROP4": 1}]


def test_sensitising_state_just_past_the_rule_is_left_out():
    # B = 1, C = 0 would let A switch Z, but A and B may not be high together
    cell = small_cell({"Z": "A | B & C"}, "!(A & B)")
    assert ch.sensitising_states(cell, "Z", "A") == [{"B": 0, "C": 0}, {"B": 0, "C": 1}]
    cell["legal"] = None
    assert ch.sensitising_states(cell, "Z", "A") == [{"B": 0, "C": 0}, {"B": 0, "C": 1}, {"B": 1, "C": 0}]


def test_pin_that_switches_only_illegally_fails():
    cell = small_cell({"Z": "A & B | C"}, "!(A & B)")
    with pytest.raises(ch.CharacterisationError, match="no legal state lets A switch Z"):
        ch.input_candidates(cell, "A")


def test_extreme_states():
    low, high = ch.extreme_states(ch.load_cell("ocd_dor4_1"))
    assert low == {"A": 0, "B": 0, "C": 0, "D": 0} and high == {"A": 1, "B": 1, "C": 1, "D": 1}
    cell = ch.load_cell("ocd_modl4_1")
    low, high = ch.extreme_states(cell)
    assert not any(low.values())
    assert high == {"CI": 1, "GEN1": 1, "GEN2": 1, "GEN3": 1, "GEN4": 1,
                    "PROP1": 0, "PROP2": 0, "PROP3": 0, "PROP4": 0}
    assert [state["CLK"] for state in ch.leakage_states(cell)] == [0, 0, 1, 1]
    # dual rails: the fewest and the most high are the same count, so first and last differ
    low, high = ch.extreme_states(small_cell({"Z": "A & C"}, "(A ^ B) & (C ^ D)", ("A", "B", "C", "D")))
    assert low == {"A": 0, "B": 1, "C": 0, "D": 1} and high == {"A": 1, "B": 0, "C": 1, "D": 0}


def test_no_legal_state_fails():
    with pytest.raises(ch.CharacterisationError, match="no input state"):
        ch.extreme_states(small_cell({"Z": "A"}, "A & !A"))
    with pytest.raises(ch.CharacterisationError, match="no legal state makes an output true"):
        ch.clock_candidates(small_cell({"Z": "A & B"}, "!(A & B)"))


@pytest.mark.parametrize("rule, message", [
    ("!(GEN1 & PROP1", "ends early"),
    ("!(GEN5 & PROP1)", "GEN5, not a data input"),
])
def test_bad_legal_rule_fails(tmp_path, rule, message):
    limits = tmp_path / "limits.toml"
    limits.write_text(f'[[cell]]\nname = "ocd_modl4_1"\nlegal = "{rule}"\n')
    with pytest.raises(ch.CharacterisationError, match=message):
        ch.load_cell("ocd_modl4_1", limits)


# choice of side states over several outputs

TWO = {"Y": "A", "Z": "A & B"}


def two_output_answers(y_low, y_high, z_high):
    """State-run answers of Y = A, Z = A & B: CLK in both states of B, A with B low and high."""
    clock = [({"A": 1, "B": 0}, {"Y": 100e-12}, {"Y": 60e-12}),
             ({"A": 1, "B": 1}, {"Y": 110e-12, "Z": 130e-12}, {"Y": 50e-12, "Z": 70e-12})]
    inputs = {"A": [({"B": 0}, {"Y": y_low}, {}), ({"B": 1}, {"Y": y_high, "Z": z_high}, {})],
              "B": [({"A": 1}, {"Z": 90e-12}, {})]}
    return clock, inputs


@pytest.mark.parametrize("reverse", [False, True])
def test_choose_states_takes_the_slowest_in_either_order(reverse):
    cell = small_cell(TWO, data=("A", "B"))
    clock, inputs = two_output_answers(150e-12, 120e-12, 200e-12)
    if reverse:
        clock, inputs = clock[::-1], {pin: answer[::-1] for pin, answer in inputs.items()}
    choice = ch.choose_states(cell, clock, inputs)
    assert choice["rise"] == {"Y": {"A": 1, "B": 1}, "Z": {"A": 1, "B": 1}}
    assert choice["fall"] == {"Y": {"A": 1, "B": 0}, "Z": {"A": 1, "B": 1}}
    assert choice["pulse"] == {"A": 1, "B": 1}
    assert choice["arcs"]["A"] == {"Y": {"B": 0}, "Z": {"B": 1}}
    # the slowest arc of A is to Z, and in its state A switches both outputs
    assert choice["constraints"]["A"] == ({"B": 1}, ["Y", "Z"])


@pytest.mark.parametrize("reverse", [False, True])
def test_constraint_state_follows_the_slowest_arc(reverse):
    cell = small_cell(TWO, data=("A", "B"))
    clock, inputs = two_output_answers(250e-12, 120e-12, 200e-12)
    if reverse:
        inputs = {pin: answer[::-1] for pin, answer in inputs.items()}
    choice = ch.choose_states(cell, clock, inputs)
    assert choice["constraints"]["A"] == ({"B": 0}, ["Y"])


def test_state_run_without_a_delay_fails():
    cell = small_cell(TWO, data=("A", "B"))
    clock, inputs = two_output_answers(150e-12, 120e-12, 200e-12)
    inputs["A"][1][1]["Z"] = float("nan")
    with pytest.raises(ch.CharacterisationError, match="no delay"):
        ch.choose_states(cell, clock, inputs)


def test_table_decks_are_shared_between_arcs_of_one_state():
    cell = small_cell(TWO, data=("A", "B"))
    clock, inputs = two_output_answers(150e-12, 120e-12, 200e-12)
    groups = ch.table_groups(cell, ch.choose_states(cell, clock, inputs))
    assert groups == [("CLK", {"A": 1, "B": 1}), ("CLK", {"A": 1, "B": 0}),
                      ("A", {"B": 0}), ("A", {"B": 1}), ("B", {"A": 1})]
    clock, inputs = two_output_answers(110e-12, 120e-12, 200e-12)
    groups = ch.table_groups(cell, ch.choose_states(cell, clock, inputs))
    assert ("A", {"B": 0}) not in groups and ("A", {"B": 1}) in groups


def rising_event(load, internal, leak, tau, outputs=1, stop=10e-9):
    """Outputs charging to 1.2 V with time constant tau, an internal charge at 0.1 ns, and leakage."""
    vdd, step = 1.2, 1e-12
    times = [index * step for index in range(int(stop / step) + 1)]
    levels = [[0.0 if time < 0.1e-9 else vdd * (1 - math.exp(-(time - 0.1e-9) / tau)) for time in times]
              for _ in range(outputs)]
    current = []
    for time in times:
        charging = 0.0 if time < 0.1e-9 else outputs * load * vdd / tau * math.exp(-(time - 0.1e-9) / tau)
        pulse = internal / 20e-12 if 0.1e-9 <= time < 0.12e-9 else 0.0
        current.append(-(charging + pulse + leak))
    return times, current, levels


@pytest.mark.parametrize("outputs", [1, 4])
def test_rise_energy_does_not_wait_for_the_load(outputs):
    load, internal, leak, tau = 300e-15, 20e-15, 2e-9, 1e-9
    times, current, levels = rising_event(load, internal, leak, tau, outputs)
    settled = ch.rise_energy(times, current, levels, load, 1.2, 0.0, 10e-9)
    early = ch.rise_energy(times, current, levels, load, 1.2, 0.0, 3e-9)
    assert settled == pytest.approx(1.2 * internal, rel=0.01)
    assert early == pytest.approx(1.2 * internal, rel=0.01)


def test_rise_energy_of_an_unfinished_output_against_the_full_swing():
    # the definition before the load correction, C VDD² off an output still at 95 %
    load, internal, leak, tau = 300e-15, 20e-15, 2e-9, 1e-9
    times, current, levels = rising_event(load, internal, leak, tau)
    stop = 3e-9
    supply = -ch.integral(times, current, 0.0, stop) * 1.2
    tail_leak = -ch.mean(times, current, stop - 0.5e-9, stop)
    old = supply - 1.2 * tail_leak * stop - load * 1.2 ** 2
    assert old < 0.5 * 1.2 * internal


def test_rise_energy_outside_the_run_fails():
    times, current, levels = rising_event(23.4e-15, 5e-15, 1e-9, 0.1e-9, stop=1e-9)
    with pytest.raises(spice.SpiceError, match="outside the run"):
        ch.rise_energy(times, current, levels, 23.4e-15, 1.2, 0.0, 2e-9)


# Liberty of a cell with several outputs

def carry_entry(cell, slews, loads):
    row = {"rise_delay": 1e-10, "rise_slew": 5e-11, "rise_energy": 1e-15,
           "fall_delay": 8e-11, "fall_slew": 4e-11, "fall_energy": 2e-15,
           "clock_rise_energy": 3e-15, "clock_fall_energy": 4e-15}
    table = {index: [dict(row) for _ in loads] for index in range(len(slews))}
    low, high = ch.extreme_states(cell)
    chain = {pin: int(pin.startswith("PROP") or pin == "CI") for pin in cell["data"]}
    choice = {"rise": {output: chain for output in cell["outputs"]},
              "fall": {output: chain for output in cell["outputs"]},
              "arcs": {pin: {output: chain for output in ch.reached(cell, pin)} for pin in cell["data"]}}
    return {"cell": cell, "corner": {"name": "tt", "vdd": 1.2, "temp": 25.0}, "choice": choice,
            "capacitance": {pin: (1e-15, 1e-15) for pin in cell["inputs"]},
            "leakage": [({"CLK": 0, **low}, 1e-11), ({"CLK": 1, **high}, 2e-11)],
            "pulse_low": 7e-11, "pulse_high": 8e-11,
            "constraints": {pin: {(row, column): -5e-11 - 1e-11 * row - 2e-11 * column
                                  for row in range(4) for column in range(4)} for pin in cell["data"]},
            "outputs": {output: {"clock": table,
                                 "inputs": {pin: table for pin in cell["data"] if output in ch.reached(cell, pin)}}
                        for output in cell["outputs"]}}


def carry_liberty(tmp_path):
    """The Liberty of carry_entry written at tt, and its path."""
    cell = ch.load_cell("ocd_modl4_1")
    slews, loads = ch.read_kit_indices()
    path = tmp_path / "ocdom_tt.lib"
    liberty.write(path, "tt", [carry_entry(cell, slews, loads)], slews, loads, ch.read_constraint_indices())
    return path


def test_liberty_of_the_carry_has_every_arc_once(tmp_path):
    cell = ch.load_cell("ocd_modl4_1")
    path = carry_liberty(tmp_path)
    group = liberty.read(path).one("cell", "ocd_modl4_1")
    arcs = 0
    for output in cell["outputs"]:
        pin = group.one("pin", output)
        assert pin.attributes["function"].startswith("CLK&(")
        for edge in ("rising_edge", "falling_edge"):
            liberty.arc(group, output, "CLK", edge)
        related = [timing.attributes["related_pin"] for timing in pin.find("timing")
                   if timing.attributes.get("timing_type") == "combinational"]
        assert related == [name for name in cell["data"] if output in ch.reached(cell, name)]
        arcs += len(pin.find("timing"))
    assert arcs == 32
    with pytest.raises(liberty.LibertyError):
        liberty.arc(group, "G1", "GEN2", "combinational")
    assert group.one("pin", "G4").attributes["function"] == \
        "CLK&(GEN4|PROP4&GEN3|PROP4&PROP3&GEN2|PROP4&PROP3&PROP2&GEN1|PROP4&PROP3&PROP2&PROP1&CI)"


def test_liberty_writer_fails_on_a_missing_output(tmp_path):
    cell = ch.load_cell("ocd_modl4_1")
    slews, loads = ch.read_kit_indices()
    entry = carry_entry(cell, slews, loads)
    del entry["outputs"]["G3"]
    with pytest.raises(liberty.LibertyError, match="no tables for output G3"):
        liberty.write(tmp_path / "ocdom_tt.lib", "tt", [entry], slews, loads, ch.read_constraint_indices())
    assert not (tmp_path / "ocdom_tt.lib").exists()


def test_setup_table_rows_follow_the_pin_and_columns_clk(tmp_path):
    path = carry_liberty(tmp_path)
    library = liberty.read(path)
    group = library.one("cell", "ocd_modl4_1")
    timings = {timing.attributes["timing_type"]: timing for timing in group.one("pin", "GEN2").find("timing")}
    assert sorted(timings) == ["hold_falling", "setup_rising"]
    setup = timings["setup_rising"].one("fall_constraint")
    data, clock = liberty.table_grid(library, setup)
    assert data == clock == pytest.approx([0.0186, 0.51636, 1.263, 2.5074])
    assert liberty.values(setup)[1][2] == pytest.approx(-0.06 - 0.04)
    assert library.one("lu_table_template", "constraint_4x4").attributes["variable_1"] == \
        "constrained_pin_transition"
    assert liberty.values(timings["hold_falling"].one("fall_constraint")) == [[0.0]]


def test_constraint_reader_needs_exactly_one_group_and_reads_between_points(tmp_path):
    path = carry_liberty(tmp_path)
    library = liberty.read(path)
    pin = library.one("cell", "ocd_modl4_1").one("pin", "GEN2")
    setup = liberty.constraint(pin, "setup_rising")
    # halfway between the first two points on both pins of the writer's -50 - 10 row - 20 column ps
    middle = (0.0186 + 0.51636) / 2
    assert liberty.value_at_slews(library, setup, middle, middle) == pytest.approx(-0.05 - 0.005 - 0.01)
    with pytest.raises(liberty.LibertyError, match="expected one setup_falling"):
        liberty.constraint(pin, "setup_falling")
    doubled = path.read_text().replace("timing_type : hold_falling;", "timing_type : setup_rising;")
    path.write_text(doubled)
    pin = liberty.read(path).one("cell", "ocd_modl4_1").one("pin", "GEN2")
    with pytest.raises(liberty.LibertyError, match="found 2"):
        liberty.constraint(pin, "setup_rising")


def test_liberty_writer_fails_on_a_short_setup_table(tmp_path):
    cell = ch.load_cell("ocd_modl4_1")
    slews, loads = ch.read_kit_indices()
    entry = carry_entry(cell, slews, loads)
    del entry["constraints"]["CI"][(3, 3)]
    with pytest.raises(liberty.LibertyError, match="setup of CI is not a 4 by 4 table"):
        liberty.write(tmp_path / "ocdom_tt.lib", "tt", [entry], slews, loads, ch.read_constraint_indices())


def test_state_decks_split_past_the_copy_limit():
    states = [{"A": number} for number in range(138)]
    decks = ch.in_decks(states)
    assert [len(deck) for deck in decks] == [20, 20, 20, 20, 20, 20, 18]
    assert [state for deck in decks for state in deck] == states
    assert ch.in_decks(states[:20]) == [states[:20]]
    assert [len(deck) for deck in ch.in_decks(states[:21])] == [20, 1]
    assert ch.in_decks([]) == []


# constraint span

def test_moved_span_follows_the_boundary_either_way():
    offsets = [-0.5, 0.0, 0.5]
    assert ch.moved_span(offsets, [True, True, True]) == (-1.5, -0.5)
    assert ch.moved_span(offsets, [False, False, False]) == (0.5, 1.5)
    assert ch.moved_span(offsets, [False, True, True]) is None
    assert ch.moved_span(offsets, [False, False, True]) is None


def test_moved_span_stops_at_the_floor():
    assert ch.moved_span([1.0, 1.5, 2.0], [True, True, True], floor=0.0) == (0.0, 1.0)
    with pytest.raises(ch.CharacterisationError, match="works already"):
        ch.moved_span([0.0, 0.5, 1.0], [True, True, True], floor=0.0)


def test_moved_span_needs_matching_results():
    with pytest.raises(ch.CharacterisationError):
        ch.moved_span([0.0, 1.0], [True])


def fake_search(kind, pin, boundary, bracket):
    return {"cell": {"name": "ocd_small"}, "corner": {"name": "tt"}, "work": pathlib.Path("/nonexistent"),
            "kind": kind, "pin": pin, "bracket": bracket, "boundary": boundary, "load": 0.3e-12,
            "data_slew": 18.6e-12, "clock_slew": 18.6e-12}


def fake_runs(jobs):
    # the cell works at every offset from the boundary up
    return [[offset >= job["boundary"] for offset in job["offsets"]] for job in jobs]


def test_search_rounds_narrow_to_the_boundary_inside_and_beyond_the_span():
    searches = [fake_search("setup", "A", -0.0501e-9, ch.SETUP_RANGE),
                fake_search("setup", "B", -0.6e-9, ch.SETUP_RANGE),
                fake_search("setup", "C", 1.9e-9, (-0.3e-9, 0.7e-9)),
                fake_search("pulse_high", "CLK", 0.3e-9, ch.PULSE_RANGE)]
    progress = ch.Progress(0)
    ch.search_rounds(searches, fake_runs, progress)
    for search in searches:
        low, high = search["bracket"]
        assert low < search["boundary"] <= high
        assert high - low < 1.2e-12
    assert [search["runs"] for search in searches] == [4, 5, 6, 4]
    assert progress.planned == 3


def test_search_rounds_stop_moving_at_an_edge_that_two_decks_read_either_way():
    # the boundary sits on the first span's low end: the first deck works there, the next fails
    search = fake_search("setup", "A", 0.0, (0.0, 100e-12))
    calls = []

    def runs(jobs):
        calls.append(len(calls))
        return [[offset >= 0.0 if len(calls) == 1 else offset > 0.0 for offset in job["offsets"]] for job in jobs]

    ch.search_rounds([search], runs, ch.Progress(0))
    low, high = search["bracket"]
    assert low <= 0.0 <= high and high - low < 1.2e-12
    assert search["runs"] == 5


def test_search_rounds_stop_moving_back_down_over_the_high_edge():
    # the boundary sits on the first span's high end: the first deck fails there, the next works
    search = fake_search("setup", "A", 100e-12, (0.0, 100e-12))
    calls = []

    def runs(jobs):
        calls.append(len(calls))
        return [[offset > 100e-12 if len(calls) == 1 else offset >= 100e-12 for offset in job["offsets"]]
                for job in jobs]

    ch.search_rounds([search], runs, ch.Progress(0))
    low, high = search["bracket"]
    assert low <= 100e-12 <= high and high - low < 1.2e-12
    assert search["moved"] == "up" and search["moves"] == 1
    assert search["runs"] == 5


def test_search_rounds_fail_past_the_last_move():
    searches = [fake_search("setup", "A", 2.8e-9, (-0.3e-9, 0.7e-9))]
    message = "setup of A at 18.6 ps on it and 18.6 ps on CLK, .*: no boundary"
    with pytest.raises(ch.CharacterisationError, match=message):
        ch.search_rounds(searches, fake_runs, ch.Progress(0))
    searches = [fake_search("pulse_low", "CLK", -1e-9, ch.PULSE_RANGE)]
    with pytest.raises(ch.CharacterisationError, match="works already"):
        ch.search_rounds(searches, fake_runs, ch.Progress(0))


def test_carry_arcs_name_their_side_state(tmp_path):
    path = carry_liberty(tmp_path)
    group = liberty.read(path).one("cell", "ocd_modl4_1")
    rise = liberty.arc(group, "G3", "CLK", "rising_edge")
    assert rise.attributes["when"] == "CI&!GEN1&!GEN2&!GEN3&!GEN4&PROP1&PROP2&PROP3&PROP4"
    from_prop = liberty.arc(group, "G3", "PROP2", "combinational")
    assert from_prop.attributes["when"] == "CI&!GEN1&!GEN2&!GEN3&!GEN4&PROP1&PROP3&PROP4"
    power = [entry for entry in group.one("pin", "G3").find("internal_power")
             if entry.attributes["related_pin"] == "CLK"]
    assert power[0].attributes["when"] == rise.attributes["when"]
    assert liberty.values(power[0].one("rise_power"))[0][0] == pytest.approx(3e-3)


def test_error_names_cell_corner_arc_and_run_folder(tmp_path):
    cell, corner = ch.load_cell("ocd_dbuf_1"), ch.read_corners()["ss"]
    job = {"kind": "clock", "cell": cell, "corner": corner, "work": tmp_path, "slew": ROW_SLEW,
           "loads": [ROW_LOAD], "state": {"A": 1}, "tag": (0, 1),
           "netlist": str(CASES / "ocd_dbuf_1_stuck.spice")}
    with pytest.raises(ch.CharacterisationError) as error:
        ch.run_job(job)
    message = str(error.value)
    assert message.startswith("ocd_dbuf_1 at ss, CLK to Z at slew 96.6 ps")
    assert f"run folder {tmp_path / 'ss_ocd_dbuf_1_clock_0_1'}" in message
    assert "Z at 23.4 fF did not cross 50 % of VDD rising" in message


def test_search_error_names_its_run(tmp_path):
    search = fake_search("setup", "A", 2e-9, (0.0, 0.3e-9))
    search["work"] = tmp_path
    message = (r"ocd_small at tt, setup of A at 18.6 ps on it and 18.6 ps on CLK, "
               r"run folder .*tt_ocd_small_setup_A_2: no boundary")
    with pytest.raises(ch.CharacterisationError, match=message):
        ch.search_rounds([search], fake_runs, ch.Progress(0))


# low pulse sequences

def state(text, pins):
    return dict(zip(pins, (int(bit) for bit in text)))


def test_low_pulse_sequences_of_an_or_start_with_every_input_high():
    cell = ch.load_cell("ocd_dor4_1")
    single = state("1000", cell["data"])
    heavy, light = ch.low_pulse_sequences(cell, [single, single])
    high, low = state("1111", cell["data"]), state("0000", cell["data"])
    assert heavy == [(high, low), (single, low)] and light == []
    assert ch.first_sequences(heavy, single) == [(single, low)]
    with pytest.raises(ch.CharacterisationError, match="no low-pulse sequence starts"):
        ch.first_sequences(heavy, state("0100", cell["data"]))


def test_low_pulse_sequences_of_an_ao22_join_discharged_nodes_to_x_on_the_light_load():
    cell = ch.load_cell("ocd_dao22_1")
    high = state("1111", cell["data"])
    heavy, light = ch.low_pulse_sequences(cell, [high])
    assert heavy == [(high, state("0000", cell["data"]))]
    assert light == [(high, state(text, cell["data"])) for text in ("0101", "0110", "1001", "1010")]


def test_low_pulse_sequences_keep_the_carry_chain_legal():
    cell = ch.load_cell("ocd_modl4_1")
    precharge = {pin: int(pin in ("CI", "PROP1")) for pin in cell["data"]}
    heavy, light = ch.low_pulse_sequences(cell, [precharge])
    assert len(heavy) == 17 and len(light) == 34
    assert {tuple(second.items()) for _, second in light} == \
        {tuple(state(text, cell["data"]).items()) for text in ("000001111", "100000111")}
    for first, second in heavy + light:
        assert ch.is_legal(cell, first) and ch.true_outputs(cell, first)
        assert ch.is_legal(cell, second) and not ch.true_outputs(cell, second)
    assert len(ch.first_sequences(light, precharge)) == 2


def test_maximal_states_keep_only_states_with_no_state_above():
    cell = small_cell({"Z": "A & B"}, data=("A", "B"))
    states = [state(text, ("A", "B")) for text in ("00", "01", "10")]
    assert ch.maximal_states(states, cell) == [state("01", ("A", "B")), state("10", ("A", "B"))]


def test_low_pulse_needs_a_true_state_and_every_input_low():
    cell = small_cell({"Z": "A | !A"}, data=("A",))
    with pytest.raises(ch.CharacterisationError, match="legal true state and every input low"):
        ch.low_pulse_sequences(cell, [{"A": 1}])
    cell = small_cell({"Z": "A"}, legal="A", data=("A",))
    with pytest.raises(ch.CharacterisationError, match="legal true state and every input low"):
        ch.low_pulse_sequences(cell, [{"A": 1}])
    cell = small_cell({"Z": "A"}, data=("A",))
    with pytest.raises(ch.CharacterisationError, match="not a legal true state"):
        ch.low_pulse_sequences(cell, [{"A": 0}])


def sequence_search(boundaries):
    search = fake_search("pulse_low", "CLK", None, ch.PULSE_RANGE)
    sequences = list(range(len(boundaries)))
    search.update(all_sequences=sequences, sequences=[0], boundaries=boundaries, name="heavy", load=0.3e-12,
                  fine=False)
    return search


def level_at(boundary, offset):
    """Output level as a share of VDD: 10 % at the boundary, 1 % of VDD more for each 0.1 ps below it."""
    return 0.1 + (boundary - offset) * 1e11


def sequence_runs(jobs):
    """Each sequence works from its own boundary up, and a check gives its output level; a
    search works where all its sequences do."""
    answers = []
    for job in jobs:
        if job["kind"] == "pulse_check":
            width = job["offsets"][0]
            answers.append([(width >= job["boundaries"][number], level_at(job["boundaries"][number], width))
                            for number in job["sequences"]])
        else:
            answers.append([all(offset >= job["boundaries"][number] for number in job["sequences"])
                            for offset in job["offsets"]])
    return answers


@pytest.mark.parametrize("boundaries", [[90e-12, 140e-12, 120e-12], [140e-12, 90e-12, 120e-12],
                                        [90e-12, 120e-12, 140e-12], [90e-12, 100e-12, 110e-12, 120e-12, 130e-12]])
def test_low_pulse_takes_the_worst_sequence_in_any_order(boundaries):
    search = sequence_search(boundaries)
    progress = ch.Progress(0)
    ch.search_rounds([search], sequence_runs, progress)
    ch.widen([search], sequence_runs, progress)
    low, high = search["bracket"]
    assert low < max(boundaries) <= high and high - low < 1.5e-12


@pytest.mark.parametrize("shift", [0.0, 4.9e-12, -4.9e-12])
def test_fine_rounds_find_a_boundary_that_the_coarse_step_moved(shift):
    # the coarse step puts the boundary at 120 ps, the fine step shift further on
    search = fake_search("pulse_low", "CLK", None, ch.PULSE_RANGE)
    search.update(fine=False, name="heavy")
    seen = []

    def runs(jobs):
        seen.extend(job["fine"] for job in jobs)
        return [[offset >= 120e-12 + (shift if job["fine"] else 0.0) for offset in job["offsets"]] for job in jobs]

    ch.search_rounds([search], runs, ch.Progress(0))
    low, high = search["bracket"]
    assert low < 120e-12 + shift <= high and high - low < 1.5e-12
    assert seen == [False, False, True, True]


def test_low_pulse_adds_the_worst_failing_sequences_first():
    search = sequence_search([90e-12, 100e-12, 130e-12, 110e-12])
    ch.search_rounds([search], sequence_runs, ch.Progress(0))
    ch.widen([search], sequence_runs, ch.Progress(0))
    assert search["sequences"] == [0, 2, 3]


@pytest.mark.parametrize("noise, added", [(0.0099, False), (0.0101, True)])
def test_check_adds_only_members_that_fare_worse_than_the_searched_ones(noise, added):
    # In the check deck the searched sequence reads the pass level itself, and the second one
    # that level and some noise.
    search = sequence_search([100e-12, 100e-12])

    def noisy(jobs):
        answers = sequence_runs(jobs)
        for job, answer in zip(jobs, answers):
            if job["kind"] == "pulse_check":
                answer[:] = [(False, 0.1) if number == 0 else (False, 0.1 + noise) for number in job["sequences"]]
        return answers

    ch.search_rounds([search], noisy, ch.Progress(0))
    ch.widen([search], noisy, ch.Progress(0))
    assert search["sequences"] == ([0, 1] if added else [0])


def test_low_pulse_fails_when_sequences_keep_faring_worse():
    # every sequence not yet searched reads worse than the searched ones in each check
    search = sequence_search([90e-12] * 12)

    def flaky(jobs):
        answers = sequence_runs(jobs)
        for job, answer in zip(jobs, answers):
            if job["kind"] == "pulse_check":
                answer[:] = [(False, 0.1 if number in search["sequences"] else 0.5) for number in job["sequences"]]
        return answers

    ch.search_rounds([search], flaky, ch.Progress(0))
    with pytest.raises(ch.CharacterisationError, match="still fare worse after 4 searches"):
        ch.widen([search], flaky, ch.Progress(0))
    assert len(search["sequences"]) == 1 + 4 * ch.SEQUENCE_ADDED


def test_fine_window_places_a_corner_every_step():
    cell, corner = ch.load_cell("ocd_dbuf_1"), ch.read_corners()["tt"]
    netlist = ROOT / "build" / "extracted" / "ocd_dbuf_1.spice"
    copies = [({"CLK": [(0, 0)], "A": [(0, 0)]}, 1e-15)]
    plain = ch.deck_text("plain", cell, corner, netlist, copies, 1e-9, ["v(z0)"])
    assert "Vfine" not in plain
    text = ch.deck_text("fine", cell, corner, netlist, copies, 1e-9, ["v(z0)"],
                        fine=[(0.2e-9, 0.3e-9, ch.FINE_STEP)])
    source = text[text.index("Vfine"):text.index("Rfine")].replace("\n+", " ")
    numbers = [float(value) for value in source[source.index("PWL(") + 4:source.index(")")].split()]
    times = numbers[0::2]
    assert times[0] == 0 and times[1] == pytest.approx(0.2e-9) and times[-1] == pytest.approx(0.3e-9)
    steps = [right - left for left, right in zip(times[1:], times[2:])]
    assert max(steps) <= ch.FINE_STEP * (1 + 1e-6) and len(steps) == 50


def test_fine_windows_that_overlap_keep_their_corners_rising():
    cell, corner = ch.load_cell("ocd_dbuf_1"), ch.read_corners()["tt"]
    netlist = ROOT / "build" / "extracted" / "ocd_dbuf_1.spice"
    copies = [({"CLK": [(0, 0)], "A": [(0, 0)]}, 1e-15)]
    fine = [(0.25e-9, 0.4e-9, 3e-12), (0.2e-9, 0.3e-9, 3e-12)]
    text = ch.deck_text("fine", cell, corner, netlist, copies, 1e-9, ["v(z0)"], fine=fine)
    source = text[text.index("Vfine"):text.index("Rfine")].replace("\n+", " ")
    times = [float(value) for value in source[source.index("PWL(") + 4:source.index(")")].split()][0::2]
    assert all(right > left for left, right in zip(times, times[1:]))
    assert times[1] == pytest.approx(0.2e-9) and times[-1] == pytest.approx(0.4e-9)
    assert max(right - left for left, right in zip(times[1:], times[2:])) <= 3e-12 * (1 + 1e-6)


@pytest.mark.parametrize("slew, long, count", [(18.6e-12, False, 1), (640.8e-12, False, 1), (1263e-12, False, 0),
                                               (18.6e-12, True, 0)])
def test_light_table_decks_take_the_fine_step_up_to_640_ps(slew, long, count):
    windows = ch.edge_windows({"slew": slew, "long": long}, (1e-9,))
    assert len(windows) == count
    for start, stop, step in windows:
        assert start == pytest.approx(1e-9 + spice.ramp_time(slew) / 4)
        assert stop == pytest.approx(1e-9 + spice.ramp_time(slew) + ch.TABLE_TAIL) and step == ch.TABLE_STEP


def low_pulse_width(fine_step, work, monkeypatch):
    monkeypatch.setattr(ch, "FINE_STEP", fine_step)
    cell, corner = ch.load_cell("ocd_dor4_1"), ch.read_corners()["tt"]
    slews, loads = ch.read_kit_indices()
    heavy, _ = ch.low_pulse_sequences(cell, [state("1000", cell["data"])])
    search = {"cell": cell, "corner": corner, "netlist": str(ROOT / "build" / "extracted" / "ocd_dor4_1.spice"),
              "work": work, "slew": slews[0], "kind": "pulse_low", "pin": "CLK", "name": "heavy",
              "load": loads[-1], "bracket": ch.PULSE_RANGE, "fine": False, "all_sequences": heavy,
              "sequences": ch.first_sequences(heavy, state("1111", cell["data"]))}

    def run_all(jobs):
        return [ch.run_job(job)[0] for job in jobs]

    ch.search_rounds([search], run_all, ch.Progress(0))
    ch.widen([search], run_all, ch.Progress(0))
    return search["bracket"][1]


def test_halving_the_fine_step_leaves_the_low_pulse(tmp_path, monkeypatch):
    # ocd_dor4_1 at tt and 0.3 pF, every input high before the pulse
    width = low_pulse_width(ch.FINE_STEP, tmp_path / "step", monkeypatch)
    halved = low_pulse_width(ch.FINE_STEP / 2, tmp_path / "half", monkeypatch)
    assert halved == width


# setup tables

KIT_TEMPLATE = """  lu_table_template (CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.51636, 1.263, 2.5074");
  }
"""


def test_constraint_indices_come_from_the_kit():
    data, clock = ch.read_constraint_indices()
    assert data == clock == pytest.approx([18.6e-12, 516.36e-12, 1263e-12, 2507.4e-12])


@pytest.mark.parametrize("old, new, message", [
    ("CONSTRAINT_4x4", "CONSTRAINT_3x3", "no template"),
    ("variable_1 : constrained_pin_transition", "variable_1 : related_pin_transition", "variables"),
    ('index_1 ("0.0186, 0.51636, 1.263, 2.5074");', "", "no index_1"),
    ('index_2 ("0.0186, 0.51636, 1.263, 2.5074");', 'index_2 ("0.0186, 0.51636, 1.263");', "four rising"),
    ('index_1 ("0.0186, 0.51636, 1.263, 2.5074");', 'index_1 ("0.0186, 1.263, 0.51636, 2.5074");', "four rising"),
    ('index_1 ("0.0186, 0.51636, 1.263, 2.5074");', 'index_1 ("0.0186, fast, 1.263, 2.5074");', "numbers"),
])
def test_garbled_constraint_template_fails(tmp_path, old, new, message):
    path = tmp_path / "kit.lib"
    assert old in KIT_TEMPLATE
    path.write_text(KIT_TEMPLATE.replace(old, new))
    with pytest.raises(ch.CharacterisationError, match=message):
        ch.read_constraint_indices(path)


def test_setup_span_reaches_below_the_first_point_by_half_the_extra_ramps():
    assert ch.setup_search(18.6e-12, 18.6e-12)["bracket"] == ch.SETUP_RANGE
    first = (-50e-12, 18.6e-12, 18.6e-12)
    slow_data = ch.setup_search(2507.4e-12, 18.6e-12, first)["bracket"]
    slow_clock = ch.setup_search(18.6e-12, 2507.4e-12, first)["bracket"]
    assert slow_data == pytest.approx(slow_clock)
    assert slow_data == pytest.approx((-50e-12 - (4179e-12 - 31e-12) / 4 - 50e-12, 0.0), abs=1e-13)


@pytest.mark.parametrize("bracket, done", [
    ((-1.0e-9, -0.9751e-9), True), ((-1.0e-9, -0.9749e-9), False),
    ((-10.0e-12, -8.85e-12), True), ((-10.0e-12, -8.80e-12), False),
])
def test_setup_search_stops_within_its_share_or_the_last_step(bracket, done):
    search = {"relative": ch.SETUP_RELATIVE, "round": 2, "bracket": bracket}
    assert ch.settled(search) is done
    assert not ch.settled({**search, "round": 1})
    assert not ch.settled({"round": 3, "bracket": bracket})


def setup_search_of(states, boundaries):
    search = fake_search("setup", "A", None, (-0.531e-9, 0.5e-9))
    search.update(states=[states[0]], all_states=states, boundaries=boundaries, data_slew=18.6e-12,
                  clock_slew=18.6e-12, relative=ch.SETUP_RELATIVE, rounds=ch.SETUP_ROUNDS, name="A_0_0")
    return search


def setup_fake_runs(jobs):
    """Each side state works from its own boundary up, and a check ranks a failing state by
    how far its boundary lies above the offset."""
    answers = []
    for job in jobs:
        limits = [job["boundaries"][state] for state in job["states"]]
        if job["kind"] == "setup_check":
            answers.append([(job["offsets"][0] >= limit, level_at(limit, job["offsets"][0])) for limit in limits])
        else:
            answers.append([all(offset >= limit for limit in limits) for offset in job["offsets"]])
    return answers


@pytest.mark.parametrize("boundaries", [{"s0": -69e-12, "s1": -58e-12, "s2": -64e-12},
                                        {"s0": -58e-12, "s1": -69e-12, "s2": -64e-12}])
def test_setup_takes_the_worst_side_state_in_either_order(boundaries):
    search = setup_search_of(list(boundaries), boundaries)
    ch.search_rounds([search], setup_fake_runs, ch.Progress(0))
    ch.widen([search], setup_fake_runs, ch.Progress(0))
    low, high = search["bracket"]
    assert low < -58e-12 <= high and high - low < 1.2e-12
    assert max(boundaries, key=boundaries.get) in search["states"]


def setup_table(step, work, monkeypatch):
    """Every point of the setup table of A of ocd_dbuf_1 at tt with this time step, searched
    as the characteriser does: the first point, then the rest from it."""
    monkeypatch.setattr(ch, "STEP", step)
    cell, corner = ch.load_cell("ocd_dbuf_1"), ch.read_corners()["tt"]
    data_slews, clock_slews = ch.read_constraint_indices()
    base = {"cell": cell, "corner": corner, "netlist": str(ROOT / "build" / "extracted" / "ocd_dbuf_1.spice"),
            "work": work, "kind": "setup", "pin": "A", "load": 1e-15, "states": [{}]}
    with concurrent.futures.ProcessPoolExecutor(max_workers=4) as pool:
        def run_all(jobs):
            return [future.result()[0] for future in [pool.submit(ch.run_job, job) for job in jobs]]

        first = {**base, "name": "A_0_0", **ch.setup_search(data_slews[0], clock_slews[0])}
        ch.search_rounds([first], run_all, ch.Progress(0))
        start = (first["bracket"][1], data_slews[0], clock_slews[0])
        rest = [{**base, "name": f"A_{row}_{column}", **ch.setup_search(data_slew, clock_slew, start)}
                for row, data_slew in enumerate(data_slews) for column, clock_slew in enumerate(clock_slews)
                if (row, column) != (0, 0)]
        ch.search_rounds(rest, run_all, ch.Progress(0))
    return [search["bracket"][1] for search in [first] + rest]


def test_halving_the_step_moves_no_setup_beyond_the_rule(tmp_path, monkeypatch):
    # signoff's rule for tables: 5 % or 2 ps, whichever is larger
    table = setup_table(ch.STEP, tmp_path / "step", monkeypatch)
    halved = setup_table(ch.STEP / 2, tmp_path / "half", monkeypatch)
    for value, other in zip(table, halved):
        assert abs(value - other) <= max(0.05 * abs(other), 2e-12), (value, other)


def light_rows(step, work, monkeypatch):
    """Delays and transitions of ocd_dbuf_1's light A to Z decks at tt up to 640.8 ps."""
    monkeypatch.setattr(ch, "TABLE_STEP", step)
    cell, corner = ch.load_cell("ocd_dbuf_1"), ch.read_corners()["tt"]
    slews, loads = ch.read_kit_indices()
    rows = []
    for index, slew in enumerate(slews[:5]):
        job = {"kind": "input", "cell": cell, "corner": corner, "work": work, "slew": slew, "pin": "A",
               "clock_slew": slews[0], "state": {}, "loads": [loads[member] for member in ch.LOAD_GROUPS[0]],
               "long": False, "tag": (index,), "netlist": str(ROOT / "build" / "extracted" / "ocd_dbuf_1.spice")}
        rows += [(row["rise_delay"], row["rise_slew"]) for row in ch.run_job(job)[0]["Z"]]
    return rows


def test_halving_the_table_step_moves_no_light_delay_or_transition_beyond_the_rule(tmp_path, monkeypatch):
    rows = light_rows(ch.TABLE_STEP, tmp_path / "step", monkeypatch)
    halved = light_rows(ch.TABLE_STEP / 2, tmp_path / "half", monkeypatch)
    for row, other in zip(rows, halved):
        for value, reference in zip(row, other):
            assert abs(value - reference) <= max(0.05 * reference, 2e-12), (row, other)


# run costs

def cost_rows():
    return [{"cell": "ocd_dbuf_1", "corner": "tt", "kind": "clock", "run": "a", "simulated_ns": 6.0,
             "spice_s": 1.5, "python_s": 0.25},
            {"cell": "ocd_dbuf_1", "corner": "tt", "kind": "clock", "run": "b", "simulated_ns": 8.0,
             "spice_s": 2.5, "python_s": 0.25},
            {"cell": "ocd_dbuf_1", "corner": "ss", "kind": "setup", "run": "c", "simulated_ns": 3.0,
             "spice_s": 1.0, "python_s": 0.0}]


def test_costs_round_trip_and_sum_by_kind(tmp_path):
    ch.write_costs(tmp_path / "runs.tsv", cost_rows())
    rows = ch.read_costs(tmp_path / "runs.tsv")
    assert ch.cost_summary(rows) == [("ocd_dbuf_1", "tt", "clock", 2, 4.5, 7.0),
                                     ("ocd_dbuf_1", "ss", "setup", 1, 1.0, 3.0)]


@pytest.mark.parametrize("text, message", [
    ("", "not a table of run costs"),
    ("cell\tcorner\tkind\trun\tsimulated_ns\tspice_s\tpython_s\n", "no runs"),
    ("cell\tcorner\tkind\trun\tsimulated_ns\tspice_s\tpython_s\nocd_dbuf_1\ttt\tclock\ta\t6.0\t1.5\n", "6 fields"),
    ("cell\tcorner\tkind\trun\tsimulated_ns\tspice_s\tpython_s\nocd_dbuf_1\ttt\tclock\ta\t6.0\tx\t0.1\n",
     "not a number"),
])
def test_garbled_costs_fail(tmp_path, text, message):
    (tmp_path / "runs.tsv").write_text(text)
    with pytest.raises(ch.CharacterisationError, match=message):
        ch.read_costs(tmp_path / "runs.tsv")


def test_missing_costs_fail(tmp_path):
    with pytest.raises(ch.CharacterisationError, match="no run costs"):
        ch.read_costs(tmp_path / "runs.tsv")


def test_run_job_reports_its_cost(tmp_path):
    cell, corner = ch.load_cell("ocd_dbuf_1"), ch.read_corners()["tt"]
    job = {"kind": "capacitance", "cell": cell, "corner": corner, "work": tmp_path, "slew": ROW_SLEW,
           "load": ROW_LOAD, "netlist": str(ROOT / "build" / "extracted" / "ocd_dbuf_1.spice")}
    answer, cost = ch.run_job(job)
    assert set(answer) == {"CLK", "A"}
    assert cost["spice"] > 0.05
    assert cost["simulated"] == pytest.approx(ch.simulated_time(tmp_path / "tt_ocd_dbuf_1_capacitance" / "deck.sp"))


def test_a_check_runs_one_offset():
    assert ch.by_member([(1e-10, 0, True, 0.02)], [1e-10]) == [(True, 0.02)]
    with pytest.raises(ch.CharacterisationError, match="a check runs one offset"):
        ch.by_member([], [1e-10, 2e-10])


def test_an_offset_works_only_when_every_copy_at_it_works():
    runs = [(1e-10, 0, True, 0.0), (1e-10, 1, False, 0.5), (2e-10, 0, True, 0.0), (2e-10, 1, True, 0.0)]
    assert ch.by_offset(runs, [1e-10, 2e-10]) == [False, True]
    assert ch.by_offset(runs[::-1], [2e-10, 1e-10]) == [True, False]
