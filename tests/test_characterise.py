import pathlib
import shutil

import pytest

from ocdom import characterise as ch
from ocdom import liberty, speed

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
    assert len(ch.states_where(cell, "Z", True)) == 15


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

def test_crossing_interpolates_both_directions():
    times = [0.0, 1.0, 2.0]
    assert ch.crossing(times, [0.0, 1.0, 1.0], 0.5, True) == pytest.approx(0.5)
    assert ch.crossing(times, [1.0, 1.0, 0.0], 0.25, False) == pytest.approx(1.75)
    assert ch.crossing(times, [0.0, 0.2, 0.3], 0.5, True) is None


def test_integral_of_a_part_of_a_ramp():
    assert ch.integral([0.0, 2.0], [0.0, 2.0], 0.0, 1.0) == pytest.approx(0.5)


def test_edge_measure_fails_without_an_edge():
    times = [0.0, 1e-9, 2e-9]
    with pytest.raises(ch.CharacterisationError):
        ch.edge_measure(times, [0.0, 1.2, 1.2], [0.0, 0.0, 0.0], True, 1.2, 0.0)


# inputs that must fail

def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "waves.txt"
    shutil.copy(CASES / "garbled_waves.txt", path)
    with pytest.raises(ch.CharacterisationError, match="not a number"):
        ch.read_waves(path)


def test_short_row_fails(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(" time v(z0)\n 0 0\n 1e-9\n 2e-9 1\n")
    with pytest.raises(ch.CharacterisationError, match="fields"):
        ch.read_waves(path)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(ch.CharacterisationError, match="no waveform"):
        ch.read_waves(tmp_path / "waves.txt")


def test_missing_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(ch, "ROOT", tmp_path)
    (tmp_path / "cells").symlink_to(ROOT / "cells")
    with pytest.raises(ch.CharacterisationError, match="no extracted netlist"):
        ch.characterise(["ocd_dbuf_1"], ["tt"], 1)


def test_ngspice_error_fails(tmp_path):
    deck = "* broken deck\nV1 a 0 1\nR1 a 0 nosuchvalue\n.control\ntran 1n 2n\n.endc\n.end\n"
    with pytest.raises(ch.CharacterisationError):
        ch.run_ngspice(tmp_path / "run", deck)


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


def test_liberty_reader_fails_on_missing_file(tmp_path):
    with pytest.raises(liberty.LibertyError):
        liberty.read(tmp_path / "none.lib")


def test_static_worst_takes_the_largest_edge_in_either_order():
    for name in ("small_first.lib", "large_first.lib"):
        library = liberty.read(CASES / name)
        assert speed.static_worst(library, "two_arcs", 0.1, 0.1, ([0.1, 0.2], [0.1, 0.2])) == pytest.approx(0.3)


def test_interpolate_between_and_beyond_the_grid():
    table = [[0.0, 1.0], [2.0, 3.0]]
    assert speed.interpolate(table, [0.0, 1.0], [0.0, 1.0], 0.5, 0.5) == pytest.approx(1.5)
    assert speed.interpolate(table, [0.0, 1.0], [0.0, 1.0], 2.0, 0.0) == pytest.approx(4.0)


def test_chained_static_path_adds_the_stages():
    library = liberty.read(CASES / "chain.lib")
    # inverting first stage: its rise (0.2) feeds the second stage's fall (0.1), its fall (0.05) the rise (0.4)
    assert speed.static_worst(library, ["first", "second"], 0.1, 0.1, ([0.1, 0.2], [0.1, 0.2])) == pytest.approx(0.45)
