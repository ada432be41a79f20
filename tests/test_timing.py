import pathlib

import pytest

from ocdom import timing

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "timing"


def report(name):
    return (CASES / name).read_text()


# reading OpenSTA's report

def test_met_report_is_read():
    figures = timing.read_report(report("met.txt"))
    assert figures["setup"] == pytest.approx(0.1719)
    assert figures["hold"] == pytest.approx(0.1195)
    assert figures["race"]["end"] == "u_zero_reg" and figures["race"]["slack"] == pytest.approx(0.2163)
    pins = [pin for pin, _, _, _ in figures["critical"]["points"]]
    assert pins[0] == "u_ci_buf/CLK" and pins[-1] == "u_g_reg_8/D"
    assert figures["critical"]["points"][-1][3] == pytest.approx(0.7121)
    assert figures["pulse"] == []
    assert timing.failures(figures) == []


def test_violated_report_fails():
    figures = timing.read_report(report("violated.txt"))
    found = timing.failures(figures)
    assert figures["setup"] < 0 and figures["critical"]["slack"] == pytest.approx(figures["setup"])
    assert any(failure.startswith("setup slack") for failure in found)
    assert any(failure.startswith(f"pulse width at {len(figures['pulse'])} pins") for failure in found)
    assert "u_g_reg_1/CLK" in figures["pulse"]


def test_slack_just_below_zero_fails_and_zero_passes():
    base = timing.read_report(report("met.txt"))
    assert timing.failures({**base, "setup": -0.0001}) == ["setup slack -0.0001 ns"]
    assert timing.failures({**base, "hold": 0.0}) == []
    race = {**base["race"], "slack": -0.0001}
    assert timing.failures({**base, "race": race}) == ["hold slack -0.0001 ns at u_zero_reg"]


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("## race\n", ""), "lacks section race"),
    (lambda text: text.replace("## end\n", ""), "lacks section end"),
    (lambda text: text.replace("worst slack max 0.1719", "worst slack max abc"), "not a number"),
    (lambda text: text.replace("worst slack min 0.1195", ""), "no single 'worst slack min'"),
    (lambda text: text.replace("0.2163   slack (MET)", "0.2163   slack (VIOLATED)"), "is marked VIOLATED"),
    (lambda text: text.replace("## pulse\n", "## pulse\nu_zero_reg/CLK garbled\n"), "unread pulse-width line"),
    (lambda text: text.replace("## hold", "## critical", 1), "printed twice"),
    (lambda text: "", "lacks section setup"),
], ids=["no race", "no end", "garbled slack", "missing slack", "sense", "garbled pulse", "twice", "empty"])
def test_missing_or_garbled_report_fails(change, message):
    with pytest.raises(timing.TimingError, match=message):
        timing.read_report(change(report("met.txt")))


# a path through given pins

CARRY_PATH = ["u_ci_buf/CLK", "u_ci_sel/Z", "u_carry_0/G4", "u_carry_1/G4", "u_g_reg_8/D"]


def through_lines(text):
    return timing.sections(text, timing.THROUGH_SECTIONS)["path"]


def test_through_report_is_read_with_slews():
    found = timing.path(through_lines(report("through.txt")), "through", slews=True)
    assert [pin for pin, _, _, _ in found["points"]] == ["u_ci_buf/CLK", "u_ci_buf/Z"] + CARRY_PATH[1:]
    assert all(edge == "rise" for _, _, edge, _ in found["points"])
    assert found["points"][-2] == ("u_carry_1/G4", "ocd_modl4_1", "rise", pytest.approx(0.7121))
    assert found["slews"]["u_ci_buf/CLK"] == pytest.approx(0.05)
    assert found["slews"]["u_carry_0/G4"] == pytest.approx(0.0565)
    assert found["slack"] == pytest.approx(0.8419)


def test_through_report_read_without_slews_has_no_points():
    with pytest.raises(timing.TimingError, match="no points"):
        timing.path(through_lines(report("through.txt")), "through")


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("0.0565    0.2919", "abc    0.2919"), "not a number"),
    (lambda text: text[:text.index("Startpoint")] + "No paths found.\n\n## end\n", "expected one path"),
], ids=["garbled slew", "no path"])
def test_garbled_through_report_fails(change, message):
    with pytest.raises(timing.TimingError, match=message):
        timing.path(through_lines(change(report("through.txt"))), "through", slews=True)


def test_through_script_takes_the_pins_in_order():
    text = timing.through_script("structural", "tt", 2.0, 1.67, CARRY_PATH)
    report_line = [line for line in text.splitlines() if line.startswith("report_checks")]
    assert report_line == ["report_checks -path_delay max -from [get_pins u_ci_buf/CLK] "
                           "-rise_through [get_pins u_ci_sel/Z] -rise_through [get_pins u_carry_0/G4] "
                           "-rise_through [get_pins u_carry_1/G4] -rise_to [get_pins u_g_reg_8/D] "
                           "-fields slew -digits 4"]
    with pytest.raises(timing.TimingError, match="first and a last pin"):
        timing.through_script("structural", "tt", 2.0, 1.67, CARRY_PATH[:1])


# search and script

def test_shortest_finds_the_boundary_from_either_side():
    assert timing.shortest(lambda value: value >= 1.3, 0.0, 4.0, 10) == pytest.approx(1.3, abs=4.0 / 2 ** 10)
    assert timing.shortest(lambda value: value >= 0.1, 0.0, 4.0, 10) == pytest.approx(0.1, abs=4.0 / 2 ** 10)
    assert timing.shortest(lambda value: value >= 3.99, 0.0, 4.0, 10) == pytest.approx(3.99, abs=4.0 / 2 ** 10)


def test_shortest_fails_when_the_bound_fails():
    with pytest.raises(timing.TimingError, match="fails even at 4"):
        timing.shortest(lambda value: False, 0.0, 4.0, 10)


def test_high_phase_must_fit_the_period():
    with pytest.raises(timing.TimingError):
        timing.script("structural", "tt", 1.0, 1.0)
    with pytest.raises(timing.TimingError, match="no kit Liberty"):
        timing.script("structural", "nokit", 1.0, 0.5)


def test_missing_routed_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setitem(timing.NETLISTS, "routed", (tmp_path / "6_final.v", tmp_path / "6_final.spef"))
    with pytest.raises(timing.TimingError, match="not found"):
        timing.run("routed", "tt", 2.0, 1.0, tmp_path / "run")


# OpenSTA on the structural netlist

def test_structural_block_meets_a_loose_clock_and_fails_a_tight_one(tmp_path):
    assert timing.failures(timing.run("structural", "tt", 2.0, 1.0, tmp_path / "loose")) == []
    tight = timing.run("structural", "tt", 1.0, 0.5, tmp_path / "tight")
    assert tight["setup"] < 0 and tight["critical"]["end"] == "u_g_reg_8"


def test_structural_carry_path_is_found_through_its_pins(tmp_path):
    found = timing.through("structural", "tt", 2.0, 1.67, CARRY_PATH, tmp_path / "through")
    assert found["start"] == "u_ci_buf" and found["end"] == "u_g_reg_8"
    assert [pin for pin, _, _, _ in found["points"]][-4:] == CARRY_PATH[1:]
    assert found["slews"]["u_ci_buf/CLK"] == pytest.approx(timing.IDEAL_TRANSITION)
