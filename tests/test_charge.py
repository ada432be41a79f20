import os
import pathlib
import shutil
import subprocess
import sys

import pytest

from ocdom import charge
from ocdom import netlist as nl
from ocdom.cell import parse_expression

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "charge"
SPICEINIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
FF = 1e-15


def ao22_cell():
    return {"inputs": ["CLK", "A1", "A2", "B1", "B2"], "outputs": ["Z"],
            "functions": {"Z": parse_expression("(A1 & A2) | (B1 & B2)")}}


def or2_cell():
    return {"inputs": ["CLK", "A", "B"], "outputs": ["Z"], "functions": {"Z": parse_expression("A | B")}}


def run_charge(*args):
    return subprocess.run([sys.executable, "-m", "ocdom.charge", *args], cwd=ROOT, capture_output=True, text=True)


# full equalisation

def test_worked_example_of_the_reference():
    # Dynamic and Domino Logic, section Hold time and charge integrity
    level = charge.equalise(10.0 * FF, 20.0 * FF, 1.00)
    assert level == pytest.approx(0.667, abs=1e-3)
    assert 1.00 - level == pytest.approx(0.333, abs=1e-3)


def test_swapped_capacitances_give_another_level():
    assert charge.equalise(20.0 * FF, 10.0 * FF, 1.00) == pytest.approx(0.333, abs=1e-3)


def test_cy_just_above_zero_passes_and_zero_fails():
    assert charge.equalise(0.0, 1e-21, 1.0) == pytest.approx(1.0)
    with pytest.raises(charge.ChargeError, match="Cy = 0"):
        charge.equalise(1 * FF, 0.0, 1.0)


def test_negative_capacitance_fails():
    assert charge.equalise(0.0, 1 * FF, 1.0) == pytest.approx(1.0)
    with pytest.raises(charge.ChargeError, match="negative"):
        charge.equalise(-1e-21, 1 * FF, 1.0)
    with pytest.raises(charge.ChargeError, match="negative"):
        charge.equalise(1 * FF, -1e-21, 1.0)


def test_supply_at_or_below_zero_fails():
    assert charge.equalise(1 * FF, 1 * FF, 1e-3) == pytest.approx(0.5e-3)
    for vdd in (0.0, -1.2):
        with pytest.raises(charge.ChargeError, match="VDD"):
            charge.equalise(1 * FF, 1 * FF, vdd)


# cut-off and coupling

def test_threshold_fit_gives_back_its_points():
    threshold = charge.Threshold(0.35, 0.4)
    fitted = charge.Threshold.fit(1.2, threshold.cutoff(1.2), 0.96, threshold.cutoff(0.96))
    assert fitted.vth0 == pytest.approx(0.35, abs=1e-6)
    assert fitted.gamma == pytest.approx(0.4, abs=1e-6)


def test_body_effect_lowers_the_cutoff():
    flat, body = charge.Threshold(0.35, 0.0), charge.Threshold(0.35, 0.4)
    assert flat.cutoff(1.2) == pytest.approx(0.85, abs=1e-6)
    assert body.cutoff(1.2) < flat.cutoff(1.2) - 0.05


def test_share_equalises_below_the_cutoff_and_stops_above_it():
    threshold = charge.Threshold(0.35, 0.0)
    low = charge.share(20 * FF, [(10 * FF, 0.0)], 1.2, threshold)
    assert not low.cut_off and low.v_dynamic == pytest.approx(0.8, abs=1e-6)
    high = charge.share(20 * FF, [(2 * FF, 0.0)], 1.2, threshold)
    assert high.cut_off and high.v_internal == pytest.approx(0.85, abs=1e-6)
    assert high.droop == pytest.approx(2 * 0.85 / 20, abs=1e-6)


def test_gate_charge_lifts_both_nodes():
    plain = charge.share(20 * FF, [(10 * FF, 0.0)], 1.2)
    lifted = charge.share(20 * FF, [(10 * FF, 0.0)], 1.2, overlap=3e-15)
    assert lifted.droop == pytest.approx(plain.droop - 3e-15 / 30e-15, abs=1e-6)


def test_start_voltage_below_ground_draws_more():
    threshold = charge.Threshold(0.35, 0.0)
    at_zero = charge.share(20 * FF, [(2 * FF, 0.0)], 1.2, threshold)
    below = charge.share(20 * FF, [(2 * FF, -0.2)], 1.2, threshold)
    assert below.droop == pytest.approx(at_zero.droop + 2 * 0.2 / 20, abs=1e-6)


# events from the topology

def test_ao22_events_join_the_stack_nodes():
    subckt = nl.read_subckt(CASES / "ao22.spice", "case_ao22")
    events = charge.Topology(subckt, ao22_cell()).events(None)
    assert {tuple(event.internal) for event in events} == {("na",), ("nb",), ("na", "nb")}
    assert all(event.kind == "evaluate" for event in events)
    both = next(event for event in events if event.internal == ["na", "nb"])
    assert both.discharge == {"A1": 0, "A2": 1, "B1": 0, "B2": 1}


def test_worst_event_picks_the_larger_node_in_either_order():
    subckt = nl.read_subckt(CASES / "ao22.spice", "case_ao22")
    events = charge.Topology(subckt, ao22_cell()).events(parse_expression("!(A1 & B1)"))
    assert {tuple(event.internal) for event in events} == {("na",), ("nb",)}
    threshold = charge.Threshold(0.35, 0.4)
    larger_a = {"x": 4 * FF, "na": 1.2 * FF, "nb": 0.8 * FF}
    larger_b = {"x": 4 * FF, "na": 0.8 * FF, "nb": 1.2 * FF}
    for order in (events, events[::-1]):
        assert charge.worst_event(order, larger_a, 1.2, threshold).internal == ["na"]
        assert charge.worst_event(order, larger_b, 1.2, threshold).internal == ["nb"]


def test_worst_event_needs_every_capacitance():
    subckt = nl.read_subckt(CASES / "ao22.spice", "case_ao22")
    events = charge.Topology(subckt, ao22_cell()).events(None)
    with pytest.raises(charge.ChargeError, match="no capacitance"):
        charge.worst_event(events, {"x": 4 * FF, "na": 1 * FF}, 1.2, None)
    with pytest.raises(charge.ChargeError, match="no charge-sharing event"):
        charge.worst_event([], {}, 1.2, None)


def test_single_level_tree_falls_back_to_the_skew_event():
    subckt = nl.read_subckt(CASES / "or2.spice", "case_or2")
    events = charge.Topology(subckt, or2_cell()).events(None)
    assert events and all(event.kind == "skew" and event.internal == ["f"] for event in events)


def test_function_that_disagrees_with_the_tree_fails():
    subckt = nl.read_subckt(CASES / "or2.spice", "case_or2")
    cell = {"inputs": ["CLK", "A", "B"], "outputs": ["Z"], "functions": {"Z": parse_expression("A & B")}}
    with pytest.raises(charge.ChargeError, match="disagrees"):
        charge.Topology(subckt, cell).events(None)


def test_no_legal_state_fails():
    subckt = nl.read_subckt(CASES / "or2.spice", "case_or2")
    with pytest.raises(charge.ChargeError, match="no input state is legal"):
        charge.Topology(subckt, or2_cell()).events(parse_expression("A & !A"))


def test_legal_rule_of_the_carry_cell_is_read():
    rule = charge.legal_rule("ocd_modl4_1")
    assert charge.evaluate(rule, {f"{name}{k}": 0 for name in ("GEN", "PROP") for k in range(1, 5)})
    assert not charge.evaluate(rule, {**{f"{name}{k}": 0 for name in ("GEN", "PROP") for k in range(1, 5)},
                                      "GEN2": 1, "PROP2": 1})
    assert charge.legal_rule("ocd_dor4_1") is None


# command line

def test_command_line_equalise():
    result = run_charge("equalise", "--cy-ff", "20", "--cx-ff", "10", "--vdd", "1.0")
    assert result.returncode == 0
    assert "vfinal_v = 0.6667" in result.stdout


@pytest.mark.parametrize("values, message", [
    (("--cy-ff", "0", "--cx-ff", "10", "--vdd", "1.0"), "Cy = 0"),
    (("--cy-ff", "20", "--cx-ff", "-0.001", "--vdd", "1.0"), "negative"),
    (("--cy-ff", "20", "--cx-ff", "10", "--vdd", "0"), "VDD"),
    (("--cy-ff", "20", "--cx-ff", "10", "--vdd", "-0.5"), "VDD"),
])
def test_command_line_rejects_bad_values(values, message):
    result = run_charge("equalise", *values)
    assert result.returncode == 2
    assert message in result.stderr


@pytest.mark.parametrize("name, message", [
    ("missing.spice", "no such netlist"),
    ("no_ends.spice", "no .ends"),
    ("bad_capacitor.spice", "not a number"),
    ("negative_capacitor.spice", "negative capacitance"),
])
def test_command_line_rejects_a_missing_or_garbled_netlist(name, message, tmp_path):
    result = run_charge("cell", "--cell", "ocd_dor4_1", "--netlist", str(CASES / name), "--work", str(tmp_path))
    assert result.returncode == 2
    assert message in result.stderr


def test_command_line_rejects_a_node_that_is_not_in_the_netlist(tmp_path):
    result = run_charge("cell", "--cell", "ocd_dao22_1", "--netlist", str(CASES / "ao22.spice"),
                        "--work", str(tmp_path), "--node", "x9")
    assert result.returncode == 2
    assert "no .subckt ocd_dao22_1" in result.stderr or "no net named x9" in result.stderr


def test_node_name_lookup_fails_for_an_unknown_net():
    subckt = nl.read_subckt(CASES / "ao22.spice", "case_ao22")
    assert nl.find_net(subckt, "X") == "x"
    with pytest.raises(nl.NetlistError, match="no net named x9"):
        nl.find_net(subckt, "x9")


# second simulation: ideal capacitors and a switch

SWITCH_DECK = """* Charge sharing through an ideal switch
.param cy={cy} cx={cx} vth0={vth0} gamma={gamma} phi={phi}
Cy y 0 {{cy}}
Cx x 0 {{cx}}
Vg g 0 PWL(0 0 1n 0 1.01n 1.0)
Bsw y x I = 1e-3*(v(y)-v(x))*(1+tanh((v(g)-v(x)-vth0-gamma*(sqrt(phi+max(v(x),0))-sqrt(phi)))/1e-4))/2
.ic v(y)=1.0 v(x)=0
.control
set num_threads=1
tran 1p 40n uic
let yfinal = v(y)[length(v(y))-1]
print yfinal
.endc
.end
"""


def simulated_level(tmp_path, **values):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = tmp_path / "switch.sp"
    deck.write_text(SWITCH_DECK.format(**values))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    for line in result.stdout.splitlines():
        if line.strip().startswith("yfinal"):
            return float(line.split("=")[1])
    pytest.fail("ngspice printed no yfinal")


def test_second_simulation_equalises_fully(tmp_path):
    # a threshold far below zero keeps the switch on throughout
    level = simulated_level(tmp_path, cy=20e-15, cx=10e-15, vth0=-5.0, gamma=0.0, phi=0.8)
    predicted = charge.share(20 * FF, [(10 * FF, 0.0)], 1.0).v_dynamic
    assert level == pytest.approx(predicted, abs=2e-3)
    assert abs(level - charge.share(10 * FF, [(20 * FF, 0.0)], 1.0).v_dynamic) > 0.1


def test_second_simulation_cuts_off(tmp_path):
    threshold = charge.Threshold(0.4, 0.3, 0.8)
    level = simulated_level(tmp_path, cy=10e-15, cx=5e-15, vth0=0.4, gamma=0.3, phi=0.8)
    predicted = charge.share(10 * FF, [(5 * FF, 0.0)], 1.0, threshold)
    assert predicted.cut_off
    assert level == pytest.approx(predicted.v_dynamic, abs=3e-3)
    assert abs(level - charge.share(5 * FF, [(10 * FF, 0.0)], 1.0, threshold).v_dynamic) > 0.1
    assert abs((1.0 - level) - 2 * (1.0 - predicted.v_dynamic)) > 0.05


def test_node_that_lost_its_precharge_joins_the_next_node():
    subckt = nl.read_subckt(CASES / "chain_missing_precharge.spice", "case_chain")
    cell = {"inputs": ["CLK", "GEN1", "GEN2", "PROP2"], "outputs": ["G1", "G2"],
            "functions": {"G1": parse_expression("GEN1 | PROP2 & GEN2"), "G2": parse_expression("GEN2 | PROP2 & GEN1")}}
    events = charge.Topology(subckt, cell).events(parse_expression("!(GEN2 & PROP2)"))
    joining = [event for event in events if event.kind == "evaluate" and event.internal == ["x2"]]
    assert joining and joining[0].dynamic == "x1" and joining[0].rising == ["PROP2"]
    assert joining[0].discharge == {"GEN1": 0, "GEN2": 1, "PROP2": 0}
