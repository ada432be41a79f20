# The CLK pulse widths of the Liberty against the worst sequences and slower CLK edges

import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
LIBERTY = REPO / "lib" / "ocdom_tt.lib"
CELL = "ocd_dor4_1"
NETLIST = REPO / "build" / "extracted" / f"{CELL}.spice"

sys.path.insert(0, str(REPO / "tests" / "second"))
import second_liberty  # noqa: E402
import second_pulse  # noqa: E402
from second_simulation import SimulationError, run_deck  # noqa: E402

DECK = second_pulse.SECOND / "pulse_sequence.sp"
SLOW_DECK = second_pulse.SECOND / "pulse_high_slow.sp"
SLOW_CELL = "ocd_dand2_1"


def run(width, netlist=NETLIST):
    return run_deck(DECK, netlist, {"width": width})


# A, B, C and D fall with CLK, so the precharge device lifts X against four falling gates,
# and the false evaluation after it must still leave Z low at 1 fF and at 0.3 pF.
def test_liberty_low_width_holds_after_every_input_high():
    width = second_liberty.min_pulse_width(LIBERTY, CELL, "CLK", "low")
    figures = run(width)
    assert second_pulse.sequence_works(figures, width, DECK.name), \
        f"min_pulse_width_low = {width} ns: Z ends at {figures['z_light']:.3f} and {figures['z_heavy']:.3f} of VDD"


def test_pass_criteria_limits():
    def works(light, heavy, z_true=0.98, clk_low=0.1e-9):
        return second_pulse.sequence_works({"z_light": light, "z_heavy": heavy, "z_true": z_true,
                                            "clk_low": clk_low}, 0.1)

    assert works(0.0999, 0.0999)
    assert not works(0.1001, 0.05)
    assert not works(0.05, 0.1001)
    with pytest.raises(SimulationError, match="true evaluation"):
        works(0.05, 0.05, z_true=0.8999)
    with pytest.raises(SimulationError, match="drew"):
        works(0.05, 0.05, clk_low=0.10011e-9)


@pytest.mark.parametrize("missing", ["z_light", "z_heavy", "z_true", "clk_low"])
def test_missing_figure_fails(missing):
    figures = {"z_light": 0.05, "z_heavy": 0.05, "z_true": 0.98, "clk_low": 0.1e-9}
    del figures[missing]
    with pytest.raises(SimulationError, match="printed no"):
        second_pulse.sequence_works(figures, 0.1)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="signoff extract"):
        run(0.1, tmp_path / f"{CELL}.spice")


# The Liberty's high width is taken with 18.6 ps edges. With 96.6 ps edges the same width
# between CLK's 50 % crossings is a pulse that does not reach VDD, and A and B high must
# still lift Z past 90 % of VDD.
@pytest.mark.xfail(strict=True, raises=AssertionError, reason="tests/misses.md: min_pulse_width_high at 96.6 ps")
def test_liberty_high_width_holds_at_slower_clk_edges():
    width = second_liberty.min_pulse_width(LIBERTY, SLOW_CELL, "CLK", "high")
    figures = run_deck(SLOW_DECK, REPO / "build" / "extracted" / f"{SLOW_CELL}.spice", {"width": width})
    assert second_pulse.high_works(figures, width, SLOW_DECK.name), \
        f"min_pulse_width_high = {width} ns: Z reaches {figures['z_peak']:.3f} of VDD"


def test_slow_high_deck_works_with_a_long_pulse():
    figures = run_deck(SLOW_DECK, REPO / "build" / "extracted" / f"{SLOW_CELL}.spice", {"width": 0.3})
    assert second_pulse.high_works(figures, 0.3, SLOW_DECK.name)
