"""Liberty comparison on small hand-written files, each the base case or one change of it."""

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "liberty_compare"
BASE = CASES / "base.lib"
CELL_RISE = '"0.100, 0.300", "0.010, 0.400"'


def run_compare(*args):
    return subprocess.run([sys.executable, "-m", "ocdom.liberty_compare", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True)


def variant(folder, *changes, name="new.lib"):
    """base.lib with each (old, new) text replaced, old found exactly once."""
    text = BASE.read_text()
    for old, new in changes:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path = folder / name
    path.write_text(text)
    return path


def report(result):
    """The rows of a --markdown report, by cell and kind."""
    lines = [line for line in result.stdout.splitlines() if line.startswith("| ")]
    headings = [item.strip() for item in lines[0].strip("|").split("|")]
    rows = [dict(zip(headings, (item.strip() for item in line.strip("|").split("|")))) for line in lines[1:]]
    return {(row["cell"], row["kind"]): row for row in rows}


def compare_cell_rise(folder, values):
    new = variant(folder, (CELL_RISE, values))
    return run_compare(BASE, new, "--markdown")


# identical files

def test_identical_files_pass_with_zero_change():
    result = run_compare(BASE, BASE, "--markdown")
    assert result.returncode == 0, result.stderr
    rows = report(result)
    assert {kind for _, kind in rows} == {"delay", "transition", "constraint", "pulse width", "energy",
                                          "capacitance", "leakage", "area"}
    for row in rows.values():
        assert row["corner"] == "case_tt"
        assert row["old"] == row["new"]
        assert row["change %"] == "+0.00 %" and row["within"] == "yes"
    assert result.stdout.splitlines()[-1] == "PASS: 21 values paired, 0 past the tolerance, 0 pairing errors"


def test_committed_liberty_against_itself_passes():
    liberty = ROOT / "lib" / "ocdom_tt.lib"
    result = run_compare(liberty, liberty)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-1].startswith("PASS: ")
    assert "PAST" not in result.stdout


# the tolerance

@pytest.mark.parametrize("new, code", [("0.1049", 0), ("0.1051", 1)])
def test_delay_past_five_per_cent_fails(tmp_path, new, code):
    result = compare_cell_rise(tmp_path, f'"{new}, 0.300", "0.010, 0.400"')
    assert result.returncode == code, result.stdout + result.stderr
    row = report(result)[("ocd_case_1", "delay")]
    assert row["worst value"] == "pin Z timing from A combinational cell_rise [1,1]"
    assert (row["old"], row["new"]) == ("0.1", new)
    assert row["within"] == ("yes" if code == 0 else "PAST")


@pytest.mark.parametrize("new, code", [("0.0119", 0), ("0.0121", 1)])
def test_small_delay_is_allowed_two_ps(tmp_path, new, code):
    result = compare_cell_rise(tmp_path, f'"0.100, 0.300", "{new}, 0.400"')
    assert result.returncode == code, result.stdout + result.stderr
    row = report(result)[("ocd_case_1", "delay")]
    assert row["worst value"].endswith("cell_rise [2,1]")
    assert row["within"] == ("yes" if code == 0 else "PAST")


def test_energy_has_no_two_ps_floor(tmp_path):
    new = variant(tmp_path, ('"0.0100, 0.0150"', '"0.0106, 0.0150"'))
    result = run_compare(BASE, new, "--markdown")
    assert result.returncode == 1
    row = report(result)[("ocd_case_1", "energy")]
    assert (row["change"], row["change %"], row["within"]) == ("+0.0006 pJ", "+6.00 %", "PAST")


def test_zero_leakage_must_stay_zero(tmp_path):
    new = variant(tmp_path, ("value : 0;", "value : 0.001;"))
    result = run_compare(BASE, new, "--markdown")
    assert result.returncode == 1
    row = report(result)[("ocd_case_1", "leakage")]
    assert row["worst value"] == "leakage_power when !CLK&!A value"
    assert row["within"] == "PAST"


@pytest.mark.parametrize("first, second, worst", [
    ("0.103", "0.416", "[2,2]"),      # 60 and 80 % of the allowed change
    ("0.104", "0.412", "[1,1]"),      # 80 and 60 %
])
def test_largest_change_is_picked_in_either_order(tmp_path, first, second, worst):
    result = compare_cell_rise(tmp_path, f'"{first}, 0.300", "0.010, {second}"')
    assert result.returncode == 0, result.stdout + result.stderr
    row = report(result)[("ocd_case_1", "delay")]
    assert row["worst value"].endswith(f"cell_rise {worst}")
    assert row["of allowed"] == "80 %"


def test_largest_change_is_measured_against_the_tolerance(tmp_path):
    # 1.5 ps on 0.010 ns is 75 % of the 2 ps allowed; 3 ps on 0.300 ns only 20 % of 15 ps
    result = compare_cell_rise(tmp_path, '"0.100, 0.303", "0.0115, 0.400"')
    assert result.returncode == 0
    row = report(result)[("ocd_case_1", "delay")]
    assert row["worst value"].endswith("cell_rise [2,1]") and row["of allowed"] == "75 %"


# files that do not pair

def test_arc_missing_from_new_fails():
    case = CASES / "no_arc.lib"
    result = run_compare(BASE, case)
    assert result.returncode == 1
    assert "ocd_case_1 pin Z timing from A combinational is in" in result.stderr
    assert f"only, not in {case}" in result.stderr
    assert result.stdout.splitlines()[-1].startswith("FAIL: ")


def test_grid_point_missing_from_new_fails_as_garbled():
    # the Liberty reader refuses a table whose rows differ in length
    result = run_compare(BASE, CASES / "no_point.lib")
    assert result.returncode == 2
    assert "cell_rise: rows of unequal length" in result.stderr


def test_arc_missing_from_old_fails():
    result = run_compare(CASES / "no_arc.lib", BASE)
    assert result.returncode == 1
    assert f"ocd_case_1 pin Z timing from A combinational is in {BASE} only" in result.stderr


def test_different_indices_fail():
    result = run_compare(BASE, CASES / "other_index.lib")
    assert result.returncode == 1
    assert "cell_rise indices differ" in result.stderr


def test_different_time_unit_fails(tmp_path):
    new = variant(tmp_path, ('time_unit : "1ns";', 'time_unit : "1ps";'))
    result = run_compare(BASE, new)
    assert result.returncode == 1
    assert "library time_unit differ" in result.stderr


# files that cannot be read

@pytest.mark.parametrize("old, new", [("base.lib", "garbled.lib"), ("garbled.lib", "base.lib"),
                                      ("base.lib", "missing.lib"), ("missing.lib", "base.lib")])
def test_garbled_or_missing_file_fails_with_two(old, new):
    bad = CASES / (new if old == "base.lib" else old)
    assert bad.exists() == (bad.name == "garbled.lib")
    result = run_compare(CASES / old, CASES / new)
    assert result.returncode == 2
    assert str(bad) in result.stderr
    assert result.stdout == ""


def test_value_that_is_not_a_number_fails_with_two(tmp_path):
    new = variant(tmp_path, ('"0.020, 0.100"', '"0.020, x"'))
    result = run_compare(BASE, new)
    assert result.returncode == 2
    assert str(new) in result.stderr and "rise_transition" in result.stderr


def test_bad_command_line_fails_with_two():
    result = run_compare(BASE)
    assert result.returncode == 2
    assert "usage" in result.stderr


@pytest.mark.parametrize("new, code", [("0.1009", 0), ("0.1011", 1)])
def test_a_tighter_tolerance_from_the_command_line(tmp_path, new, code):
    changed = variant(tmp_path, (CELL_RISE, f'"{new}, 0.300", "0.010, 0.400"'))
    assert run_compare(BASE, changed).returncode == 0
    result = run_compare(BASE, changed, "--relative", "0.01", "--floor-ps", "0")
    assert result.returncode == code, result.stdout + result.stderr


@pytest.mark.parametrize("option", [("--relative", "-0.01"), ("--relative", "1"), ("--floor-ps", "-2")])
def test_a_tolerance_out_of_range_fails(option):
    assert run_compare(BASE, BASE, *option).returncode == 2
