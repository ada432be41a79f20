# Second simulation of the CLK minimum pulse widths of ocd_dbuf_1 against lib/ocdom_tt.lib

import functools
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
LIBERTY = REPO / "lib" / "ocdom_tt.lib"
CELL = "ocd_dbuf_1"

sys.path.insert(0, str(REPO / "tests" / "second"))
import second_liberty  # noqa: E402
import second_pulse  # noqa: E402
from second_simulation import SimulationError, least_passing  # noqa: E402

CASE_TEXT = """library (ocdom_tt_case) {
  time_unit : "1ns";
  cell (ocd_dor4_1) {
    pin (CLK) {
      direction : input;
      clock : true;
      min_pulse_width_high : 0.0900;
      min_pulse_width_low : 0.0800;
    }
  }
  cell (ocd_dbuf_1) {
    pin (A) {
      direction : input;
      min_pulse_width_low : 0.5000;
    }
    pin (CLK) {
      direction : input;
      clock : true;
      min_pulse_width_high : 0.0730;
      min_pulse_width_low : 0.0660;
    }
  }
}
"""


# comparison
def width_agrees(liberty, simulated):
    # Our search ends within 0.12 ps, but the characteriser brackets with its own steps and
    # time grid, so a width may differ by 15 % or 5 ps, whichever is larger.
    return abs(liberty - simulated) <= max(0.15 * abs(simulated), 0.005)


def liberty_width(path, sense):
    return second_liberty.min_pulse_width(path, CELL, "CLK", sense)


@pytest.fixture
def case(tmp_path):
    path = tmp_path / "ocdom_tt_case.lib"
    path.write_text(CASE_TEXT)
    return path


# A missing tool or netlist raises here, inside each test that needs the values, so
# those tests fail rather than error out in a fixture.
@functools.cache
def simulation():
    return second_pulse.simulate(second_pulse.NETLIST)


# liberty against the second simulation
@pytest.mark.parametrize("sense", ["low", "high"])
def test_width_matches_liberty(sense):
    simulated = simulation()[f"min_pulse_width_{sense}"]
    liberty = liberty_width(LIBERTY, sense)
    assert width_agrees(liberty, simulated), \
        f"min_pulse_width_{sense}: liberty {liberty} ns, simulated {simulated:.5f} ns"


# The two widths of this cell lie only 6.6 ps apart, inside the tolerance above, so a swap
# of low and high is caught here instead: each deck must work 2 ps above the Liberty value
# and fail 2 ps below it.
BRACKET = 0.002


@pytest.mark.parametrize("sense", ["low", "high"])
def test_liberty_width_brackets_the_boundary(sense):
    deck = second_pulse.SECOND / f"pulse_{sense}.sp"
    works = second_pulse.low_works if sense == "low" else second_pulse.high_works
    liberty = liberty_width(LIBERTY, sense)
    for width, expected in ((liberty + BRACKET, True), (liberty - BRACKET, False)):
        figures = second_pulse.run_deck(deck, second_pulse.NETLIST, {"width": width})
        assert works(figures, width, deck.name) is expected, \
            f"min_pulse_width_{sense} = {liberty} ns: at {width:.4f} ns the cell should {'' if expected else 'not '}work"


# comparison limits
@pytest.mark.parametrize("simulated_value, inside, outside", [
    (0.07, [0.0804, 0.0596], [0.0806, 0.0594]),
    (0.02, [0.0249, 0.0151], [0.0251, 0.0149]),
])
def test_tolerance_limits(simulated_value, inside, outside):
    # 15 % is the larger at 70 ps and 5 ps the larger at 20 ps
    for value in inside:
        assert width_agrees(value, simulated_value)
    for value in outside:
        assert not width_agrees(value, simulated_value)


@pytest.mark.parametrize("sense", ["low", "high"])
def test_factor_of_two_fails(sense):
    value = simulation()[f"min_pulse_width_{sense}"]
    assert width_agrees(value, value)
    assert not width_agrees(2 * value, value)
    assert not width_agrees(value / 2, value)


@pytest.mark.parametrize("low, high", [(0.05, 0.1), (0.0594, 0.07)])
def test_swapped_sense_fails(low, high):
    # each pair differs by more than the tolerance of either value, the second just so
    assert not width_agrees(low, high)
    assert not width_agrees(high, low)


def test_swap_within_tolerance_agrees():
    assert width_agrees(0.0604, 0.07)
    assert width_agrees(0.07, 0.0609)


# search and pass criteria
@pytest.mark.parametrize("threshold", [0.0663, 0.0729])
def test_search_finds_least_passing_width(threshold):
    result = least_passing(lambda value: value >= threshold, second_pulse.WIDTH_LOW,
                           second_pulse.WIDTH_HIGH, second_pulse.STEPS)
    resolution = (second_pulse.WIDTH_HIGH - second_pulse.WIDTH_LOW) / 2**second_pulse.STEPS
    assert threshold <= result <= threshold + resolution
    assert resolution < 0.0002


def test_pass_criteria_limits():
    def low(z_end, z_true=0.97, clk_low=0.066e-9):
        return second_pulse.low_works({"z_end": z_end, "z_true": z_true, "clk_low": clk_low},
                                      0.066)

    def high(z_peak, clk_high=0.073e-9):
        return second_pulse.high_works({"z_peak": z_peak, "clk_high": clk_high}, 0.073)

    assert low(0.0999)
    assert not low(0.1001)
    assert high(0.9001)
    assert not high(0.8999)

    # a low pulse must follow a true evaluation
    assert low(0.05, z_true=0.9001)
    with pytest.raises(SimulationError, match="true evaluation"):
        low(0.05, z_true=0.8999)

    # the drawn width must be the one asked for
    assert low(0.05, clk_low=0.06609e-9)
    assert high(0.95, clk_high=0.07291e-9)
    with pytest.raises(SimulationError, match="drew"):
        low(0.05, clk_low=0.06611e-9)
    with pytest.raises(SimulationError, match="drew"):
        high(0.95, clk_high=0.07289e-9)


@pytest.mark.parametrize("works, figures", [
    (second_pulse.low_works, {"z_true": 0.97, "clk_low": 0.066e-9}),
    (second_pulse.low_works, {"z_end": 0.05, "clk_low": 0.066e-9}),
    (second_pulse.low_works, {"z_end": 0.05, "z_true": 0.97}),
    (second_pulse.high_works, {"clk_high": 0.066e-9}),
    (second_pulse.high_works, {"z_peak": 0.95}),
])
def test_missing_figure_fails(works, figures):
    with pytest.raises(SimulationError, match="printed no"):
        works(figures, 0.066)


# missing tool or netlist
def test_missing_netlist_fails(tmp_path):
    for measure in (second_pulse.min_pulse_width_low, second_pulse.min_pulse_width_high):
        with pytest.raises(FileNotFoundError, match="signoff extract"):
            measure(tmp_path / "ocd_dbuf_1.spice")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimulationError, match="not on PATH"):
        second_pulse.min_pulse_width_high(second_pulse.NETLIST)


# liberty reader
def test_reader_reads_case(case):
    assert liberty_width(case, "low") == 0.066
    assert liberty_width(case, "high") == 0.073
    assert second_liberty.min_pulse_width(case, "ocd_dor4_1", "CLK", "low") == 0.08
    assert second_liberty.min_pulse_width(case, CELL, "A", "low") == 0.5


def test_reader_follows_sense(tmp_path):
    swapped = (CASE_TEXT.replace("min_pulse_width_high", "placeholder")
               .replace("min_pulse_width_low", "min_pulse_width_high")
               .replace("placeholder", "min_pulse_width_low"))
    path = tmp_path / "swapped.lib"
    path.write_text(swapped)
    assert liberty_width(path, "low") == 0.073
    assert liberty_width(path, "high") == 0.066


def test_reader_rejects_unknown_sense(case):
    with pytest.raises(ValueError):
        liberty_width(case, "rise")


def test_missing_liberty_fails(tmp_path):
    for sense in ("low", "high"):
        with pytest.raises(FileNotFoundError):
            liberty_width(tmp_path / "ocdom_tt.lib", sense)


LOW_LINE = "min_pulse_width_low : 0.0660;"
HIGH_LINE = "min_pulse_width_high : 0.0730;"


@pytest.mark.parametrize("old, new, sense", [
    (LOW_LINE, "", "low"),
    (HIGH_LINE, "", "high"),
    (LOW_LINE, LOW_LINE + "\n      " + LOW_LINE, "low"),
    (LOW_LINE, "min_pulse_width_low : 0.06x60;", "low"),
    (HIGH_LINE, "min_pulse_width_high : ;", "high"),
    (HIGH_LINE, "min_pulse_width_high : 0.0730 0.0740;", "high"),
    (HIGH_LINE, "min_pulse_width_high : fast;", "high"),
    ("cell (ocd_dbuf_1)", "cell (ocd_dbuf_2)", "low"),
    ("pin (CLK) {\n      direction : input;\n      clock : true;\n      min_pulse_width_high "
     ": 0.0730", "pin (CK) {\n      direction : input;\n      clock : true;\n      "
     "min_pulse_width_high : 0.0730", "high"),
    ("  }\n}\n", "", "low"),
])
def test_garbled_liberty_fails(tmp_path, old, new, sense):
    assert old in CASE_TEXT
    path = tmp_path / "garbled.lib"
    path.write_text(CASE_TEXT.replace(old, new, 1))
    with pytest.raises(second_liberty.LibertyError):
        liberty_width(path, sense)
