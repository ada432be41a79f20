# The low CLK pulse of ocd_dor4_1 at tt after a true evaluation with every input high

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
