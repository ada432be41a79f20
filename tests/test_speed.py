import os
import pathlib
import re
import subprocess
import sys
import tomllib

import pytest

from ocdom import liberty, speed
from ocdom import netlist as nl
from ocdom import cell as cells
from ocdom.cell import legal_rule, read_cell
from ocdom.spice import KIT, crossing, default_header, pwl, ramp_time, read_corner, run_ngspice

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "speed"
KIT_SPICE = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
PS = 1e-12
FF = 1e-15

# largest difference allowed between the Liberty reading and ngspice, per edge
STATIC_BOUND = 0.05


def run_speed(*args, env=None):
    return subprocess.run([sys.executable, "-m", "ocdom.speed", *args], cwd=ROOT, capture_output=True,
                          text=True, env=env)


def figures(output):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", output, re.M)}


class CarryContext:
    """The parts of a bench context that the static side reads."""

    def __init__(self):
        self.row = cells.ROWS["ocd_modl4_1"]
        self.equivalent = read_cell_toml("ocd_modl4_1")["static_equivalent"]


def read_cell_toml(cell):
    return tomllib.loads((ROOT / "cells" / cell / "cell.toml").read_text())


# choices of a worst and the limits

def test_worst_picks_the_larger_delay_in_either_order():
    assert speed.worst({"rise": 544 * PS, "fall": 554 * PS}) == ("fall", 554 * PS)
    assert speed.worst({"fall": 554 * PS, "rise": 544 * PS}) == ("fall", 554 * PS)
    assert speed.worst({"fall": 544 * PS, "rise": 554 * PS}) == ("rise", 554 * PS)
    with pytest.raises(speed.SpeedError):
        speed.worst({})


def test_slowest_to_g4_is_the_worse_of_ci_and_clk_in_either_order():
    clock_slower = {("CI", "G4"): 431 * PS, ("CLK", "G4"): 441 * PS, ("CI", "G3"): 500 * PS}
    ci_slower = {("CLK", "G4"): 441 * PS, ("CI", "G4"): 451 * PS, ("CLK", "G3"): 500 * PS}
    assert speed.slowest_to(clock_slower, "G4") == ("CLK", 441 * PS)
    assert speed.slowest_to(dict(reversed(clock_slower.items())), "G4") == ("CLK", 441 * PS)
    assert speed.slowest_to(ci_slower, "G4") == ("CI", 451 * PS)
    assert speed.slowest_to(dict(reversed(ci_slower.items())), "G4") == ("CI", 451 * PS)
    with pytest.raises(speed.SpeedError):
        speed.slowest_to(clock_slower, "G1")


def test_ratio_just_below_and_just_above_100_percent():
    assert speed.ratio_pct(553.0 * PS, 553.5 * PS) < 100
    assert speed.ratio_pct(554.0 * PS, 553.5 * PS) > 100
    assert speed.ratio_pct(440.0 * PS, 550.0 * PS) == pytest.approx(80.0)
    with pytest.raises(speed.SpeedError):
        speed.ratio_pct(440.0 * PS, 0.0)


def test_output_must_start_below_ten_percent_of_vdd():
    assert speed.started_low(0.1199, 1.2)
    assert not speed.started_low(0.1201, 1.2)
    assert speed.started_low(0.1079, 1.08)
    assert not speed.started_low(0.1081, 1.08)


# the static side from Liberty

def test_static_chain_takes_the_slower_edge_in_either_order():
    # rise_slower.lib: the A arc rises in 0.3 ns and falls in 0.1 ns per stage; fall_slower.lib the other way
    stages = [("stage", "A", None)] * 2
    grid = ([0.05, 0.2], [0.001, 0.05])
    rise = liberty.static_edges(liberty.read(CASES / "rise_slower.lib"), stages, 0.1, 0.02, grid)
    fall = liberty.static_edges(liberty.read(CASES / "fall_slower.lib"), stages, 0.1, 0.02, grid)
    assert rise == pytest.approx({"rise": 0.6, "fall": 0.2})
    assert fall == pytest.approx({"rise": 0.2, "fall": 0.6})
    assert speed.worst(rise) == ("rise", pytest.approx(0.6))
    assert speed.worst(fall) == ("fall", pytest.approx(0.6))


def test_static_chain_times_only_the_entry_pin_and_its_side_state():
    # stage B is slower than A, and A has a slower arc under !S, so entry A with S high gives 2 x 0.1 ns
    library = liberty.read(CASES / "rise_slower.lib")
    grid = ([0.05, 0.2], [0.001, 0.05])
    assert liberty.static_edges(library, [("entry", "A", {"S": 1})] * 2, 0.1, 0.02, grid)["rise"] == pytest.approx(0.2)
    assert liberty.static_edges(library, [("entry", "A", {"S": 0})] * 2, 0.1, 0.02, grid)["rise"] == pytest.approx(0.4)
    assert liberty.static_edges(library, [("entry", None, None)] * 2, 0.1, 0.02, grid)["rise"] == pytest.approx(0.8)


def test_intermediate_load_is_the_next_entry_pin_plus_the_branch():
    # delay grows 1 ns per pF of load; entry pin 2 fF, branch 5 fF, last load 20 fF
    library = liberty.read(CASES / "load_slope.lib")
    grid = ([0.05, 0.2], [0.0, 0.1])
    edges = liberty.static_edges(library, [("slope", "A", None)] * 3, 0.1, 0.020, grid, branch=0.005)
    assert edges["rise"] == pytest.approx(0.007 + 0.007 + 0.020)


def test_branch_is_the_larger_xor_input_of_the_kit():
    library = liberty.read(liberty.KIT_LIB / liberty.KIT_CORNERS["tt"])
    assert liberty.largest_input(library, "sg13g2_xor2_1") == "A"
    pins = {pin: liberty.input_capacitance(library, "sg13g2_xor2_1", pin) for pin in ("A", "B")}
    assert pins["A"] > pins["B"]


@pytest.mark.parametrize("corner, expected", [("tt", 553.5), ("ss", 855.9)])
def test_carry_row_static_chain_from_the_kit_liberty(corner, expected):
    library = liberty.read(liberty.KIT_LIB / liberty.KIT_CORNERS[corner])
    static, branch = speed.static_side(CarryContext(), library)
    assert speed.worst(static) == ("fall", pytest.approx(expected * PS, abs=0.1 * PS))
    assert branch == pytest.approx(5.745 * FF if corner == "tt" else 5.315 * FF, abs=0.001 * FF)


SINGLE_OUTPUT_CELLS = ["ocd_dbuf_1", "ocd_dand2_1", "ocd_dao22_1", "ocd_dor4_1"]


def kit_context(tmp_path, cell):
    return speed.Context(cell, "tt", schematic_netlist(tmp_path, cell), tmp_path / "run")


@pytest.mark.parametrize("cell", SINGLE_OUTPUT_CELLS)
def test_single_output_row_resolves_from_the_kit_liberty(tmp_path, cell):
    context = kit_context(tmp_path, cell)
    assert context.kit_liberty == liberty.KIT_LIB / liberty.KIT_CORNERS["tt"]
    static, branch = speed.static_side(context, liberty.read(context.kit_liberty))
    assert static["rise"] > 0 and static["fall"] > 0
    assert branch == 0.0


def test_dao22_row_is_slower_than_its_first_stage_but_faster_than_a22oi_alone_at_the_row_load(tmp_path):
    # The inverter takes the 23.4 fF off the a22oi_1's series pmos, so the Liberty puts the two
    # stages at 204.4 ps and the a22oi_1 alone at 226.0 ps.
    context = kit_context(tmp_path, "ocd_dao22_1")
    library = liberty.read(context.kit_liberty)
    static, _ = speed.static_side(context, library)
    gate = [("sg13g2_a22oi_1", None, None)]
    first = liberty.static_edges(library, gate, cells.ROW_SLEW * 1e9, liberty.input_capacitance(library, "sg13g2_inv_1", "A"))
    alone = liberty.static_edges(library, gate, cells.ROW_SLEW * 1e9, cells.ROW_LOAD * 1e12)
    assert max(first.values()) * 1e-9 < speed.worst(static)[1] < max(alone.values()) * 1e-9


def test_or4_row_worst_edge_is_the_fall(tmp_path):
    context = kit_context(tmp_path, "ocd_dor4_1")
    static, _ = speed.static_side(context, liberty.read(context.kit_liberty))
    assert speed.worst(static) == ("fall", pytest.approx(299.5 * PS, abs=0.1 * PS))


def test_kit_liberty_at_another_supply_fails():
    library = liberty.read(liberty.KIT_LIB / liberty.KIT_CORNERS["tt"])
    speed.check_kit_library(library, 1.2)
    with pytest.raises(liberty.LibertyError, match="nom_voltage"):
        speed.check_kit_library(library, 1.08)


# the domino paths

def test_carry_row_times_ci_and_clk_with_every_prop_high():
    cell = read_cell(ROOT / "cells" / "ocd_modl4_1" / "cell.toml")
    paths = speed.domino_paths(cell, cells.ROWS["ocd_modl4_1"], legal_rule("ocd_modl4_1"))
    assert [path.pin for path in paths] == ["CLK", "CI"]
    for path in paths:
        assert path.state == {**cells.CARRY_STATE, "CI": 1}
        assert path.outputs == ["G1", "G2", "G3", "G4"]


def test_single_output_row_takes_every_input_and_true_state():
    cell = read_cell(ROOT / "cells" / "ocd_dor4_1" / "cell.toml")
    paths = speed.domino_paths(cell, cells.Row(), None)
    assert sum(path.pin == "CLK" for path in paths) == 15
    assert sorted(path.pin for path in paths if path.pin != "CLK") == ["A", "B", "C", "D"]
    assert all(sum(path.state.values()) == 1 for path in paths if path.pin != "CLK")


def test_row_naming_a_pin_the_cell_lacks_fails():
    cell = read_cell(ROOT / "cells" / "ocd_dor4_1" / "cell.toml")
    with pytest.raises(speed.SpeedError, match="not a pin"):
        speed.domino_paths(cell, cells.Row(inputs=("CI",)), None)


# the domino measure

def cycle_waves(first=True, low_before=0.0, second=True):
    """Ideal waveforms of CLK and an output that crosses 50 % 0.2 ns after CLK in the measured cycle."""
    rises = speed.CLOCK_RISES
    times = [0.0, rises[0], rises[0] + 0.4e-9, speed.CLOCK_FALL, speed.CLOCK_FALL + 0.2e-9,
             rises[1] - 0.2e-9, rises[1], rises[1] + 0.2e-9, rises[1] + 0.4e-9, rises[1] + 0.6e-9, speed.STOP]
    clock = [0.0, 0.0, 1.2, 1.2, 0.0, 0.0, 0.0, 0.6, 1.2, 1.2, 1.2]
    high = 1.2 if first else 0.0
    output = [0.0, 0.0, high, high, 0.0, low_before, low_before, low_before]
    output += [0.6, 1.2, 1.2] if second else [low_before] * 3
    return times, clock, output


def test_path_delay_from_ideal_waves():
    times, clock, output = cycle_waves()
    assert speed.path_delay(times, clock, output, 1.2, speed.CLOCK_RISES[1], "case") == pytest.approx(0.2e-9)


@pytest.mark.parametrize("case, message", [
    ({"first": False}, "first evaluation"),
    ({"low_before": 0.2}, "not precharged low"),
    ({"second": False}, "never rose"),
])
def test_path_delay_fails_without_a_real_cycle(case, message):
    times, clock, output = cycle_waves(**case)
    with pytest.raises(speed.SpeedError, match=message):
        speed.path_delay(times, clock, output, 1.2, speed.CLOCK_RISES[1], "case")


# the command

def signoff_env(tmp_path, netlist, corner="tt", vdd="1.2"):
    header = tmp_path / "header.spice"
    header.write_text(default_header(read_corner(corner)))
    return dict(os.environ, SIGNOFF_NETLIST=str(netlist), SIGNOFF_HEADER=str(header), SIGNOFF_VDD=vdd,
                SIGNOFF_CORNER=corner, SIGNOFF_DIR=str(tmp_path / "run"))


def schematic_netlist(tmp_path, cell):
    """The cell's CDL with its M devices as X instances, since the kit's MOS models are subcircuits."""
    text = (ROOT / "cells" / cell / f"{cell}.cdl").read_text()
    path = tmp_path / f"{cell}.spice"
    path.write_text(re.sub(r"^M", "XM", text, flags=re.M))
    return path


@pytest.mark.parametrize("name, message", [
    ("missing.lib", "no such Liberty"),
    ("garbled.lib", "not closed"),
    ("garbled_table.lib", "does not fit"),
])
def test_bench_fails_on_a_missing_or_garbled_liberty(tmp_path, name, message):
    env = signoff_env(tmp_path, schematic_netlist(tmp_path, "ocd_modl4_1"))
    result = run_speed("bench", "ocd_modl4_1", "--liberty", str(CASES / name), env=env)
    assert result.returncode == 1
    assert message in result.stderr
    assert " = " not in result.stdout


@pytest.mark.parametrize("name, message", [
    ("missing.spice", "no such netlist"),
    ("no_ends.spice", "no .ends"),
    ("wrong_port.spice", "not a pin of the cell"),
])
def test_bench_fails_on_a_missing_or_garbled_netlist(tmp_path, name, message):
    result = run_speed("bench", "ocd_modl4_1", env=signoff_env(tmp_path, CASES / name))
    assert result.returncode == 1
    assert message in result.stderr
    assert " = " not in result.stdout


def test_bench_fails_when_ngspice_fails(tmp_path):
    env = signoff_env(tmp_path, schematic_netlist(tmp_path, "ocd_modl4_1"))
    pathlib.Path(env["SIGNOFF_HEADER"]).write_text(".lib /nonexistent/cornerMOSlv.lib mos_tt\n")
    result = run_speed("bench", "ocd_modl4_1", env=env)
    assert result.returncode == 1
    assert "ngspice" in result.stderr
    assert " = " not in result.stdout


def test_bench_on_the_carry_schematic(tmp_path):
    env = signoff_env(tmp_path, schematic_netlist(tmp_path, "ocd_modl4_1"))
    result = run_speed("bench", "ocd_modl4_1", env=env)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["domino_ps"] == max(values["ci_g4_ps"], values["clk_g4_ps"])
    assert values["static_ps"] == pytest.approx(553.5, abs=0.1)
    assert values["ratio_pct"] == pytest.approx(100 * values["domino_ps"] / values["static_ps"], rel=1e-5)
    assert 0 < values["ci_g1_ps"] < values["ci_g2_ps"] < values["ci_g3_ps"] < values["ci_g4_ps"]


# the static side against ngspice

def static_chain_deck(corner, row, branch_pin):
    """The row's static chain from the kit's SPICE netlist, its carry rising at 1 ns and falling at 4 ns."""
    vdd = corner["vdd"]
    stage = nl.read_subckt(KIT_SPICE, "sg13g2_a21o_1")
    branch = nl.read_subckt(KIT_SPICE, row.branch)
    ramp = ramp_time(cells.ROW_SLEW)
    carry = pwl([(0.0, 0), (1e-9, 0), (1e-9 + ramp, 1), (4e-9, 1), (4e-9 + ramp, 0)], vdd)
    lines = ["* four sg13g2_a21o_1 entered at A1, each carry also into an sg13g2_xor2_1 input",
             default_header(corner).rstrip(), f".include {KIT_SPICE}", ".option rshunt=1e13",
             f"Vdd vdd 0 {vdd:g}", "Vss vss 0 0", f"Vcarry c0 0 {carry}"]
    for index in range(1, 5):
        nets = {"X": f"c{index}", row.entry: f"c{index - 1}", "VDD": "vdd", "VSS": "vss"}
        nets.update({pin: "vdd" if level else "vss" for pin, level in row.static_state.items()})
        lines.append(f"Xstage{index} {' '.join(nets[port] for port in stage.ports)} sg13g2_a21o_1")
        if index < 4:
            nets = {"X": f"s{index}", branch_pin: f"c{index}", "VDD": "vdd", "VSS": "vss"}
            lines.append(f"Xbranch{index} {' '.join(nets.get(port, 'vss') for port in branch.ports)} {row.branch}")
    lines += [f"Cload c4 0 {row.load:.6e}", ".control", "set num_threads=1", "set wr_singlescale",
              "set wr_vecnames", "tran 5p 7n 0 5p", "wrdata waves.txt v(c0) v(c4)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def chain_edges(waves, source, sink, vdd):
    """Rise and fall through a chain whose input rises before 3 ns and falls after."""
    level = speed.DELAY_LEVEL * vdd
    edges = {}
    for edge, after in (("rise", 0.0), ("fall", 3e-9)):
        rising = edge == "rise"
        start = crossing(waves["time"], waves[source], level, rising, after)
        end = crossing(waves["time"], waves[sink], level, rising, after)
        assert None not in (start, end), f"the {edge} did not pass the chain"
        edges[edge] = end - start
    return edges


def test_carry_row_static_chain_against_ngspice(tmp_path):
    # We compare the bench's Liberty reading of the row's static chain at tt with ngspice on the
    # kit's own netlist of that chain: four sg13g2_a21o_1 entered at A1 (A2 high, B1 low), each
    # carry also on the A pin of an sg13g2_xor2_1 (its B low), 23.4 fF on the last carry and a
    # 96.6 ps ramp in. Each edge must agree within STATIC_BOUND, which catches a factor of 2 or a
    # wrong table. Rise and fall differ by under 2 %, so a swapped edge is caught by the last line,
    # which asks both for the same slower edge.
    corner = read_corner("tt")
    row = cells.ROWS["ocd_modl4_1"]
    library = liberty.read(liberty.KIT_LIB / liberty.KIT_CORNERS["tt"])
    static, _ = speed.static_side(CarryContext(), library)

    waves = run_ngspice(tmp_path / "static", static_chain_deck(corner, row, liberty.largest_input(library, row.branch)))
    simulated = chain_edges(waves, "v(c0)", "v(c4)", corner["vdd"])

    for edge in ("rise", "fall"):
        assert simulated[edge] == pytest.approx(static[edge], rel=STATIC_BOUND), edge
    assert speed.worst(simulated)[0] == speed.worst(static)[0]


# slowest input and side state of the ocd_dao22_1 row by the kit's tt Liberty, worst as B1 falls
DAO22_ENTRY = "B1"
DAO22_SIDE = {"A1": 1, "A2": 0, "B2": 1}


def dao22_static_deck(corner):
    """The ocd_dao22_1 row's static chain from the kit's SPICE netlist, its entry rising at 1 ns and falling at 4 ns."""
    vdd = corner["vdd"]
    gate = nl.read_subckt(KIT_SPICE, "sg13g2_a22oi_1")
    inverter = nl.read_subckt(KIT_SPICE, "sg13g2_inv_1")
    ramp = ramp_time(cells.ROW_SLEW)
    entry = pwl([(0.0, 0), (1e-9, 0), (1e-9 + ramp, 1), (4e-9, 1), (4e-9 + ramp, 0)], vdd)
    lines = [f"* sg13g2_a22oi_1 entered at {DAO22_ENTRY} driving sg13g2_inv_1",
             default_header(corner).rstrip(), f".include {KIT_SPICE}", ".option rshunt=1e13",
             f"Vdd vdd 0 {vdd:g}", "Vss vss 0 0", f"Ventry entry 0 {entry}"]
    nets = {"Y": "y", DAO22_ENTRY: "entry", "VDD": "vdd", "VSS": "vss"}
    nets.update({pin: "vdd" if level else "vss" for pin, level in DAO22_SIDE.items()})
    lines.append(f"Xgate {' '.join(nets[port] for port in gate.ports)} sg13g2_a22oi_1")
    nets = {"Y": "z", "A": "y", "VDD": "vdd", "VSS": "vss"}
    lines.append(f"Xinverter {' '.join(nets[port] for port in inverter.ports)} sg13g2_inv_1")
    lines += [f"Cload z 0 {cells.ROW_LOAD:.6e}", ".control", "set num_threads=1", "set wr_singlescale",
              "set wr_vecnames", "tran 5p 7n 0 5p", "wrdata waves.txt v(entry) v(z)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_dao22_row_static_chain_against_ngspice(tmp_path):
    # We compare the bench's Liberty reading of the ocd_dao22_1 row at tt, which takes every a22oi_1
    # input, with ngspice on the kit's netlist of the slowest input and side state: sg13g2_a22oi_1
    # entered at B1 (A1 and B2 high, A2 low) driving only sg13g2_inv_1, 23.4 fF on the inverter and a
    # 96.6 ps ramp in. The state's Liberty fall must be the row's worst edge, and each edge of the
    # state must agree within STATIC_BOUND. Its fall is over 10 % slower than its rise, so a swapped
    # edge fails the last line.
    corner = read_corner("tt")
    context = kit_context(tmp_path, "ocd_dao22_1")
    library = liberty.read(context.kit_liberty)
    static, _ = speed.static_side(context, library)
    stages = [("sg13g2_a22oi_1", DAO22_ENTRY, DAO22_SIDE), ("sg13g2_inv_1", "A", None)]
    state = {edge: value * 1e-9 for edge, value in
             liberty.static_edges(library, stages, cells.ROW_SLEW * 1e9, cells.ROW_LOAD * 1e12).items()}
    assert speed.worst(static) == ("fall", pytest.approx(state["fall"]))

    waves = run_ngspice(tmp_path / "static", dao22_static_deck(corner))
    simulated = chain_edges(waves, "v(entry)", "v(z)", corner["vdd"])

    for edge in ("rise", "fall"):
        assert simulated[edge] == pytest.approx(state[edge], rel=STATIC_BOUND), edge
    assert speed.worst(simulated)[0] == "fall"
