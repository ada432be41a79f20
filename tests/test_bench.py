import os
import pathlib
import subprocess
import sys

import pytest

from ocdom import bench, spice
from ocdom import netlist as nl
from test_speed import schematic_netlist as schematic

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "charge"
FF = 1e-15


def run_bench(*args, env=None):
    return subprocess.run([sys.executable, "-m", "ocdom.bench", *args], cwd=ROOT, capture_output=True,
                          text=True, env=env)


# choices of a worst, least or greatest

def test_least_picks_the_lower_value_in_either_order():
    assert bench.least({"x1": 0.40, "x2": 0.35}) == ("x2", 0.35)
    assert bench.least({"x2": 0.35, "x1": 0.40}) == ("x2", 0.35)
    with pytest.raises(bench.BenchError):
        bench.least({})


def test_lowest_and_highest_in_the_window_in_either_order():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    falling_first = [1.2, 0.9, 1.1, 1.0, 0.5]
    rising_first = [1.2, 1.1, 0.9, 1.0, 0.5]
    assert bench.lowest(times, falling_first, 1.0, 3.0) == 0.9
    assert bench.lowest(times, rising_first, 1.0, 3.0) == 0.9
    assert bench.highest(times, falling_first, 1.0, 3.0) == 1.1
    assert bench.highest(times, rising_first, 1.0, 3.0) == 1.1
    with pytest.raises(bench.BenchError, match="no sample"):
        bench.lowest(times, falling_first, 5.0, 6.0)


# limits

def test_receiver_limit_is_ten_percent_of_vdd():
    assert not bench.receiver_rose(0.1199, 1.2)
    assert bench.receiver_rose(0.1201, 1.2)
    assert not bench.receiver_rose(0.1079, 1.08)
    assert bench.receiver_rose(0.1081, 1.08)


def test_error_is_taken_against_the_larger_of_droop_and_50_mv():
    assert bench.error_pct(0.059, 0.049) == pytest.approx(20.0)
    assert bench.error_pct(0.061, 0.051) == pytest.approx(10 / 51 * 100)
    assert bench.error_pct(0.041, 0.051) == pytest.approx(10 / 51 * 100)


def test_allowed_droop_leaves_the_noise_allowance():
    assert bench.allowed_droop(1.2, 0.64) == pytest.approx(0.44)
    assert bench.allowed_droop(1.2, 1.0799) == pytest.approx(0.0001, abs=1e-9)
    with pytest.raises(bench.BenchError, match="noise allowance"):
        bench.allowed_droop(1.2, 1.0801)


def test_hold_time_against_a_hand_calculation():
    # ocd_dor4_1 at tt, bench run of 2026-12-20: 4.112 fF x 0.4403 V / 58.95 pA = 30.71 us by hand
    assert bench.hold_time(4.112 * FF, 0.4403, 58.95e-12) == pytest.approx(30.71e-6, rel=1e-3)


def test_hold_time_needs_a_node_that_leaks_down():
    assert bench.hold_time(4 * FF, 0.44, 1e-15) > 0
    assert bench.hold_time(4 * FF, 0.44, 0.0) is None
    assert bench.hold_time(4 * FF, 0.44, -1e-12) is None
    with pytest.raises(bench.BenchError):
        bench.hold_time(0.0, 0.44, 1e-12)
    with pytest.raises(bench.BenchError):
        bench.hold_time(4 * FF, -0.01, 1e-12)


def test_integrated_hold_time_against_a_hand_calculation():
    # ocd_dor4_1 at tt, 58.95 pA at VDD and 31.0 pA at the end of the droop, straight between:
    # 4.112 fF x 0.4403 V x ln(58.95 / 31.0) / 27.95 pA = 41.63 us by hand
    ends = [(1.2, 58.95e-12), (1.2 - 0.4403, 31.0e-12)]
    assert bench.hold_time_integrated(4.112 * FF, ends) == pytest.approx(41.63e-6, rel=1e-3)
    assert bench.hold_time_integrated(4.112 * FF, ends[::-1]) == pytest.approx(41.63e-6, rel=1e-3)


def test_integrated_hold_time_adds_the_steps_and_takes_a_flat_leakage():
    flat = [(1.2, 50e-12), (1.0, 50e-12), (0.8, 50e-12)]
    assert bench.hold_time_integrated(5 * FF, flat) == pytest.approx(5 * FF * 0.4 / 50e-12)
    falling = [(1.2, 60e-12), (1.0, 40e-12), (0.8, 20e-12)]
    halves = bench.hold_time_integrated(5 * FF, falling[:2]) + bench.hold_time_integrated(5 * FF, falling[1:])
    assert bench.hold_time_integrated(5 * FF, falling) == pytest.approx(halves)


def test_integrated_hold_time_needs_leakage_down_over_the_whole_droop():
    assert bench.hold_time_integrated(4 * FF, [(1.2, 50e-12), (0.8, 1e-15)]) > 0
    assert bench.hold_time_integrated(4 * FF, [(1.2, 50e-12), (0.8, 0.0)]) is None
    assert bench.hold_time_integrated(4 * FF, [(1.2, 50e-12), (1.0, -1e-12), (0.8, 5e-12)]) is None
    with pytest.raises(bench.BenchError):
        bench.hold_time_integrated(4 * FF, [(1.2, 50e-12)])
    with pytest.raises(bench.BenchError):
        bench.hold_time_integrated(4 * FF, [(1.2, 50e-12), (1.2, 40e-12)])
    with pytest.raises(bench.BenchError):
        bench.hold_time_integrated(0.0, [(1.2, 50e-12), (0.8, 40e-12)])


# keeper against tree

def test_greatest_picks_the_higher_value_in_either_order():
    assert bench.greatest({"k0": 0.012, "k1": 0.015}) == ("k1", 0.015)
    assert bench.greatest({"k1": 0.015, "k0": 0.012}) == ("k1", 0.015)
    with pytest.raises(bench.BenchError):
        bench.greatest({})


def test_discharging_states_keep_only_the_weakest_paths(tmp_path):
    context = bench.Context("ocd_dao22_1", "tt", schematic(tmp_path, "ocd_dao22_1"), tmp_path / "run")
    states = bench.discharging_states(context, context.structure.dynamic[0])
    assert sorted(sorted(pin for pin, level in state.items() if level) for state in states) == \
        [["A1", "A2"], ["B1", "B2"]]


def test_keeper_ratio_against_a_second_simulation(tmp_path):
    """ocd_dor4_1 at tt on its schematic: the keeper (gate at VSS) and the tree (A and the foot) alone at VM."""
    context = bench.Context("ocd_dor4_1", "tt", schematic(tmp_path, "ocd_dor4_1"), tmp_path / "run")
    points = bench.switching_points(context)
    node, state, keeper, tree = bench.keeper_ratios(context, points)
    assert node == "X" and sum(state.values()) == 1
    vm = points["X"]
    deck = "\n".join([
        "* ocd_dor4_1 keeper and tree devices alone at VM", ".lib cornerMOSlv.lib mos_tt", ".temp 25",
        "Vdd vdd 0 1.2", "Vgate z 0 0", f"Vkeeper k 0 {vm:.6g}", f"Vtree t 0 {vm:.6g}",
        "Xkeeper k z vdd vdd sg13_lv_pmos w=300n l=240n ng=1",
        "Xinput t vdd f 0 sg13_lv_nmos w=640n l=130n ng=1",
        "Xfoot f vdd 0 0 sg13_lv_nmos w=640n l=130n ng=1",
        ".control", "set num_threads=1", "op", "print i(vkeeper)", "print i(vtree)", ".endc", ".end", ""])
    alone = spice.printed(spice.run_deck(tmp_path / "alone", deck), ["i(vkeeper)", "i(vtree)"])
    by_hand = alone["i(vkeeper)"] / -alone["i(vtree)"]
    assert keeper / tree == pytest.approx(by_hand, rel=0.03)
    assert keeper == pytest.approx(alone["i(vkeeper)"], rel=0.03)


def test_keeper_ratio_needs_a_keeper(tmp_path):
    context = bench.Context("ocd_dor4_1", "tt", schematic(tmp_path, "ocd_dor4_1"), tmp_path / "run")
    context.structure.keepers.clear()
    with pytest.raises(bench.BenchError, match="no output node with a keeper"):
        bench.keeper_ratios(context, bench.switching_points(context))


# netlist copies

def test_keeperless_copy_opens_only_the_keeper_drain():
    subckt = nl.read_subckt(CASES / "or2.spice", "case_or2")
    structure = nl.domino(subckt)
    assert structure.dynamic == ["x"] and structure.outputs == {"x": "Z"} and structure.foot_node == "f"
    bare = nl.without_keepers(subckt, structure)
    keeper = next(device for device in bare.devices if device.name == "X2")
    assert "x" not in (keeper.drain, keeper.source) and keeper.gate == "Z"
    assert [device.line() for device in bare.devices if device.name != "X2"] == \
           [device.line() for device in subckt.devices if device.name != "X2"]


def test_cell_without_a_keeper_fails_the_keeperless_copy():
    subckt = nl.read_subckt(CASES / "no_keeper.spice", "case_or2")
    with pytest.raises(nl.NetlistError, match="no keeper"):
        nl.without_keepers(subckt, nl.domino(subckt))


def test_bringing_out_an_unknown_net_fails():
    subckt = nl.read_subckt(CASES / "or2.spice", "case_or2")
    assert nl.with_ports(subckt, ["x", "f"]).ports[-2:] == ["x", "f"]
    with pytest.raises(nl.NetlistError, match="no net n1"):
        nl.with_ports(subckt, ["n1"])


# the command

def signoff_env(tmp_path, netlist):
    header = tmp_path / "header.spice"
    header.write_text(".temp 25\n")
    return dict(os.environ, SIGNOFF_NETLIST=str(netlist), SIGNOFF_HEADER=str(header), SIGNOFF_VDD="1.2",
                SIGNOFF_DIR=str(tmp_path / "run"))


@pytest.mark.parametrize("name, message", [
    ("missing.spice", "no such netlist"),
    ("no_ends.spice", "no .ends"),
    ("bad_capacitor.spice", "not a number"),
])
def test_bench_fails_on_a_missing_or_garbled_netlist(tmp_path, name, message):
    result = run_bench("hold", "ocd_dor4_1", env=signoff_env(tmp_path, CASES / name))
    assert result.returncode == 1
    assert message in result.stderr
    assert " = " not in result.stdout


def test_bench_fails_without_its_header(tmp_path):
    env = signoff_env(tmp_path, CASES / "or2.spice")
    env["SIGNOFF_HEADER"] = str(tmp_path / "nothing.spice")
    result = run_bench("share", "ocd_dor4_1", env=env)
    assert result.returncode == 1
    assert result.stdout == ""


def test_output_node_without_precharge_is_still_watched():
    subckt = nl.read_subckt(CASES / "chain_missing_precharge.spice", "case_chain")
    structure = nl.domino(subckt)
    assert structure.dynamic == ["x1"]
    assert structure.outputs == {"x1": "G1", "x2": "G2"}
    assert sorted(structure.keepers) == ["x1", "x2"]


@pytest.mark.parametrize("text, value", [("2.70u", 2.70e-6), ("130.00n", 130e-9), ("96.09999f", 96.09999e-15),
                                         ("0.126p", 0.126e-12), ("1e-6", 1e-6), ("3m", 3e-3), ("12", 12.0)])
def test_spice_number_reads_each_scale_suffix(text, value):
    assert nl.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "u", "1.2x", "1..2u", "meg", "1.2uu"])
def test_spice_number_refuses_a_garbled_value(text):
    with pytest.raises(nl.NetlistError, match="cannot read"):
        nl.spice_number(text)
