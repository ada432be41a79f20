# Second simulation of the setup and energy of ocd_dbuf_1 against lib/ocdom_tt.lib

import functools
import os
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
LIBERTY = REPO / "lib" / "ocdom_tt.lib"
CASE = REPO / "tests" / "cases" / "second" / "ocdom_tt_case.lib"
KIT_LIBERTY = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref"
               / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib")
CELL = "ocd_dbuf_1"
SLEW = 0.0186
LOAD = 0.001

sys.path.insert(0, str(REPO / "tests" / "second"))
import second_liberty  # noqa: E402
import second_simulation  # noqa: E402


# comparison
def constraint_agrees(liberty, simulated):
    # Our search ends within 0.15 ps, but the characteriser searches with its own step
    # and pass criterion, so a constraint may differ by 15 % or 5 ps, whichever is larger.
    return abs(liberty - simulated) <= max(0.15 * abs(simulated), 0.005)


def energy_agrees(liberty, simulated):
    return abs(liberty - simulated) <= 0.15 * abs(simulated)


def liberty_setup(path):
    # the table's first point, 18.6 ps on A and on CLK, where the deck's edges are
    return second_liberty.constraint_at(path, CELL, "A", "CLK", "setup_rising", SLEW, SLEW)


def liberty_energy(path):
    return second_liberty.energy(path, CELL, "Z", "CLK", SLEW, LOAD)


# A missing tool or netlist raises here, inside each test that needs the values, so
# those tests fail rather than error out in a fixture.
@functools.cache
def simulation():
    return second_simulation.simulate(second_simulation.NETLIST)


# liberty against the second simulation
def test_setup_matches_liberty():
    simulated = simulation()
    liberty = liberty_setup(LIBERTY)
    assert constraint_agrees(liberty, simulated["setup"]), \
        f"setup: liberty {liberty} ns, simulated {simulated['setup']:.5f} ns"


def test_heavy_energy_matches_liberty():
    # The Liberty of commit fb29d08 held 0.0160539 pJ here, taken 8 ns after the edge while
    # Z was still charging the load, and this test fails on it.
    simulated = second_simulation.heavy_rise_energy()
    liberty = second_liberty.energy(REPO / "lib" / "ocdom_ss.lib", "ocd_dor4_1", "Z", "CLK", SLEW, 0.3)
    assert abs(liberty - simulated) <= 0.05 * simulated, \
        f"rise energy at 300 fF: liberty {liberty} pJ, simulated {simulated:.6f} pJ"
    assert abs(0.0160539 - simulated) > 0.05 * simulated


def test_energy_matches_liberty():
    simulated = simulation()
    liberty = liberty_energy(LIBERTY)
    assert energy_agrees(liberty, simulated["rise_energy"]), \
        f"rise energy: liberty {liberty} pJ, simulated {simulated['rise_energy']:.6f} pJ"


# comparison limits
@pytest.mark.parametrize("simulated_value, inside, outside", [
    (0.1, [0.1149, 0.0851], [0.1151, 0.0849]),
    (0.01, [0.0149, 0.0051], [0.0151, 0.0049]),
    (-0.05, [-0.0574, -0.0426], [-0.0576, -0.0424]),
])
def test_constraint_tolerance_limits(simulated_value, inside, outside):
    # 15 % is the larger at 100 ps and 5 ps the larger at 10 ps
    for value in inside:
        assert constraint_agrees(value, simulated_value)
    for value in outside:
        assert not constraint_agrees(value, simulated_value)


def test_energy_tolerance_limits():
    for value in (0.00574, 0.00426):
        assert energy_agrees(value, 0.005)
    for value in (0.00576, 0.00424):
        assert not energy_agrees(value, 0.005)


def test_factor_of_two_fails():
    simulated = simulation()
    value = simulated["setup"]
    assert constraint_agrees(value, value)
    assert not constraint_agrees(2 * value, value)
    assert not constraint_agrees(value / 2, value)
    energy = simulated["rise_energy"]
    assert not energy_agrees(2 * energy, energy)
    assert not energy_agrees(energy / 2, energy)


def test_setup_of_the_other_sense_fails():
    # a setup with its sign turned, as when data and CLK are swapped in the offset
    setup = simulation()["setup"]
    assert not constraint_agrees(-setup, setup)


# search and pass criteria
@pytest.mark.parametrize("threshold", [-0.0501, 0.0612])
def test_search_finds_least_passing_value(threshold):
    result = second_simulation.least_passing(lambda value: value >= threshold, -0.3, 0.3, 12)
    assert threshold <= result <= threshold + 0.6 / 2**12


@pytest.mark.parametrize("passes", [lambda value: True, lambda value: False])
def test_search_rejects_a_range_without_a_change(passes):
    with pytest.raises(second_simulation.SimulationError):
        second_simulation.least_passing(passes, -0.3, 0.3, 12)


def test_pass_criteria_limits():
    assert second_simulation.setup_works(0.0999)
    assert not second_simulation.setup_works(0.1001)
    assert second_simulation.rose(0.9001)
    assert not second_simulation.rose(0.8999)


# missing tool, netlist or figure
def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="signoff extract"):
        second_simulation.setup(tmp_path / "ocd_dbuf_1.spice")
    with pytest.raises(FileNotFoundError, match="signoff extract"):
        second_simulation.rise_energy(tmp_path / "ocd_dbuf_1.spice")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(second_simulation.SimulationError, match="not on PATH"):
        second_simulation.setup(second_simulation.NETLIST)


def test_failing_deck_fails(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text((second_simulation.SECOND / "setup.sp").read_text()
                    .replace(f"vss {CELL}", "vss ocd_nocell"))
    with pytest.raises(second_simulation.SimulationError, match="exited"):
        second_simulation.run_deck(deck, second_simulation.NETLIST)


def test_deck_without_parameter_fails():
    with pytest.raises(second_simulation.SimulationError):
        second_simulation.deck_text(second_simulation.SECOND / "energy.sp", {"setup": 0.0})


# liberty reader
def test_reader_reads_case():
    assert liberty_setup(CASE) == -0.048
    assert liberty_energy(CASE) == 0.005
    assert second_liberty.energy(CASE, CELL, "Z", "CLK", 0.0966, 0.039) == 0.0071
    assert second_liberty.energy(CASE, CELL, "Z", "CLK", SLEW, LOAD, "fall_power") == 0.002


def test_reader_follows_timing_type(tmp_path):
    text = CASE.read_text()
    swapped = (text.replace("setup_rising", "timing_placeholder")
               .replace("hold_rising", "setup_rising")
               .replace("timing_placeholder", "hold_rising"))
    path = tmp_path / "swapped.lib"
    path.write_text(swapped)
    assert liberty_setup(path) == 0.063


def test_reader_reads_kit_liberty():
    assert second_liberty.energy(KIT_LIBERTY, "sg13g2_buf_1", "X", "A", SLEW, LOAD) == 0.00571442
    assert second_liberty.energy(KIT_LIBERTY, "sg13g2_buf_1", "X", "A", 0.0966, 0.039) \
        == 0.00585591


def test_missing_liberty_fails(tmp_path):
    for reading in (liberty_setup, liberty_energy):
        with pytest.raises(FileNotFoundError):
            reading(tmp_path / "ocdom_tt.lib")


SETUP_GROUP = 'setup_rising;\n        fall_constraint (scalar) {\n          values ("-0.0480")'


@pytest.mark.parametrize("old, new, reading", [
    ("cell (ocd_dbuf_1)", "cell (ocd_dbuf_2)", liberty_energy),
    ("pin (A)", "pin (B)", liberty_setup),
    ("pin (Z)", "pin (Y)", liberty_energy),
    ("timing_type : setup_rising", "timing_type : setup_falling", liberty_setup),
    (SETUP_GROUP, SETUP_GROUP.replace("fall_", "rise_"), liberty_setup),
    ('related_pin : "CLK";\n        rise', 'related_pin : "A";\n        rise', liberty_energy),
    ('"-0.0480"', '"-0.04x80"', liberty_setup),
    ('"-0.0480"', '""', liberty_setup),
    ('"0.0050, 0.0060', '"0.0050, 0.00.60', liberty_energy),
    ('"0.0050, 0.0060, ', '"0.0060, ', liberty_energy),
    ('index_2 ("0.001, ', 'index_2 ("0.002, ', liberty_energy),
    ("power_lut_template (energy_7x7)", "power_lut_template (energy_5x5)", liberty_energy),
    ("variable_1 : input_transition_time", "variable_1 : total_output_net_capacitance",
     liberty_energy),
    ("hold_rising", "setup_rising", liberty_setup),
    ("  }\n}\n", "", liberty_setup),
])
def test_garbled_liberty_fails(tmp_path, old, new, reading):
    text = CASE.read_text()
    assert old in text
    path = tmp_path / "garbled.lib"
    path.write_text(text.replace(old, new))
    with pytest.raises(second_liberty.LibertyError):
        reading(path)
