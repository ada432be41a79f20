import pathlib
import shutil

import pytest

from ocdom import spice

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "characterise"


# waveforms

def test_crossing_interpolates_both_directions():
    times = [0.0, 1.0, 2.0]
    assert spice.crossing(times, [0.0, 1.0, 1.0], 0.5, True) == pytest.approx(0.5)
    assert spice.crossing(times, [1.0, 1.0, 0.0], 0.25, False) == pytest.approx(1.75)
    assert spice.crossing(times, [0.0, 0.2, 0.3], 0.5, True) is None


def test_integral_of_a_part_of_a_ramp():
    assert spice.integral([0.0, 2.0], [0.0, 2.0], 0.0, 1.0) == pytest.approx(0.5)


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "waves.txt"
    shutil.copy(CASES / "garbled_waves.txt", path)
    with pytest.raises(spice.SpiceError, match="not a number"):
        spice.read_waves(path)


def test_short_row_fails(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(" time v(z0)\n 0 0\n 1e-9\n 2e-9 1\n")
    with pytest.raises(spice.SpiceError, match="fields"):
        spice.read_waves(path)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="no waveform"):
        spice.read_waves(tmp_path / "waves.txt")


# runs

def test_ngspice_error_fails(tmp_path):
    deck = "* broken deck\nV1 a 0 1\nR1 a 0 nosuchvalue\n.control\ntran 1n 2n\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError):
        spice.run_ngspice(tmp_path / "run", deck)


def test_files_are_written_beside_the_deck(tmp_path):
    deck = "* included load\nV1 a 0 1\n.include load.inc\n.control\nop\nprint i(v1)\n.endc\n.end\n"
    output = spice.run_deck(tmp_path / "run", deck, {"load.inc": "R1 a 0 2k\n"})
    assert spice.printed(output, ["i(v1)"])["i(v1)"] == pytest.approx(-0.5e-3)


def test_missing_corner_fails():
    with pytest.raises(spice.SpiceError, match="no corner 'ff'"):
        spice.read_corner("ff")


# printed figures

def test_printed_values_are_read():
    output = "Circuit: x\nv(xh.x) = 1.199000e+00\ni(vdde) = -3.4e-11\n"
    assert spice.printed(output, ["v(xh.x)", "i(vdde)"]) == {"v(xh.x)": 1.199, "i(vdde)": -3.4e-11}


def test_printed_value_missing_or_garbled_fails():
    with pytest.raises(spice.SpiceError, match="printed no"):
        spice.printed("v(xh.x) = 1.2\n", ["v(xh.x)", "i(vdde)"])
    with pytest.raises(spice.SpiceError, match="printed"):
        spice.printed("v(xh.x) = high\n", ["v(xh.x)"])


def test_printed_value_twice_fails_and_meas_lines_are_passed_over():
    meas = "delay_ci_g1         =  2.184e-10 targ=  1.2e-09 trig=  9.8e-10\n"
    assert spice.printed(meas + "delay_ci_g1 = 2.184e-10\n", ["delay_ci_g1"]) == {"delay_ci_g1": 2.184e-10}
    with pytest.raises(spice.SpiceError, match="twice"):
        spice.printed("vm = 0.64\nvm = 0.65\n", ["vm"])


def test_value_at_interpolates_and_fails_outside_the_run():
    times, values = [0.0, 1e-9, 2e-9], [0.0, 1.0, 1.0]
    assert spice.value_at(times, values, 0.25e-9) == pytest.approx(0.25)
    assert spice.value_at(times, values, 2e-9) == 1.0
    with pytest.raises(spice.SpiceError, match="outside the run"):
        spice.value_at(times, values, 2.1e-9)
    with pytest.raises(spice.SpiceError, match="outside the run"):
        spice.value_at(times, values, -1e-12)
