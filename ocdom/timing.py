"""Static timing of the block in OpenSTA, which reads the kit's Liberty and ours together.

A run writes one Tcl script for one netlist, corner and clock (period and high phase), runs
`sta` on it in its own folder, and reads what it prints: the worst setup and hold slack, the
hold slack of the result registers (the capture race on the falling edge), the critical
path and the pulse-width violators. The structural netlist is timed with ideal clocks, the
routed one with propagated clocks and the parasitics that OpenROAD extracted. The shortest
period comes from two searches of a fixed step count, one on each phase of the clock. A path
report times the slowest rising path through given pins, with the slew at each point.
"""

import argparse
import pathlib
import re
import shutil
import subprocess
import sys

from ocdom.liberty import KIT_CORNERS, KIT_LIB

ROOT = pathlib.Path(__file__).resolve().parents[1]
BLOCK = "ocdom_block"
NETLISTS = {"structural": (ROOT / "block" / f"{BLOCK}.v", None),
            "routed": (ROOT / "build" / "block" / "6_final.v", ROOT / "build" / "block" / "6_final.spef")}
RESULT_PINS = "u_g_reg_*/D u_zero_reg/D"

# ports against the falling edge, ns
INPUT_DELAY = 0.2
OUTPUT_DELAY = 0.2
IDEAL_TRANSITION = 0.05

# phase searches: a fixed number of halvings between the bounds, ns
SEARCH_LOW = 0.0
SEARCH_HIGH = 4.0
SEARCH_STEPS = 10
SLACK_LINE = re.compile(r"worst slack (max|min) (\S+)")
PATH_SLACK = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$")
PATH_POINT = re.compile(r"^\s*(\S+)\s+(\S+)\s+([v^])\s+(\S+)\s+\((\S+)\)\s*$")
SLEW_POINT = re.compile(r"^\s*(\S+)\s+(\S+)\s+(\S+)\s+([v^])\s+(\S+)\s+\((\S+)\)\s*$")
SECTIONS = ("setup", "hold", "race", "critical", "pulse", "end")
THROUGH_SECTIONS = ("path", "end")


class TimingError(Exception):
    pass


def libraries(corner):
    if corner not in KIT_CORNERS:
        raise TimingError(f"no kit Liberty for corner {corner!r}")
    return [KIT_LIB / KIT_CORNERS[corner], ROOT / "lib" / f"ocdom_{corner}.lib"]


def setup(netlist, corner, period, high):
    """The Tcl that reads and constrains the block; the clock rises at 0 and falls after the high phase."""
    if not 0 < high < period:
        raise TimingError(f"a high phase of {high:g} ns does not fit a period of {period:g} ns")
    verilog, spef = NETLISTS[netlist]
    lines = [f"read_liberty {path}" for path in libraries(corner)]
    lines += [f"read_verilog {verilog}", f"link_design {BLOCK}",
              f"create_clock -name clk -period {period:.6g} -waveform {{0 {high:.6g}}} [get_ports CLK]",
              f"set_input_delay {INPUT_DELAY} -clock clk -clock_fall "
              "[delete_from_list [all_inputs] [get_ports CLK]]",
              f"set_output_delay {OUTPUT_DELAY} -clock clk -clock_fall [all_outputs]"]
    if spef is None:
        lines.append(f"set_clock_transition {IDEAL_TRANSITION} [all_clocks]")
    else:
        lines += [f"read_spef {spef}", "set_propagated_clock [all_clocks]"]
    return lines


def script(netlist, corner, period, high):
    lines = setup(netlist, corner, period, high)
    lines += ['puts "## setup"', "report_worst_slack -max -digits 4",
              'puts "## hold"', "report_worst_slack -min -digits 4",
              'puts "## race"', f"report_checks -path_delay min -to [get_pins {{{RESULT_PINS}}}] -digits 4",
              'puts "## critical"',
              "sta::report_path_end [lindex [find_timing_paths -path_delay max -sort_by_slack -group_path_count 1] 0]",
              'puts "## pulse"', "report_check_types -min_pulse_width -violators -digits 4",
              'puts "## end"', "exit"]
    return "\n".join(lines) + "\n"


def through_script(netlist, corner, period, high, pins):
    """The Tcl of the slowest rising path from the first pin through the others to the last, with slews."""
    if len(pins) < 2:
        raise TimingError("a path needs a first and a last pin")
    lines = setup(netlist, corner, period, high)
    report = [f"report_checks -path_delay max -from [get_pins {pins[0]}]"]
    report += [f"-rise_through [get_pins {pin}]" for pin in pins[1:-1]]
    report += [f"-rise_to [get_pins {pins[-1]}] -fields slew -digits 4"]
    lines += ['puts "## path"', " ".join(report), 'puts "## end"', "exit"]
    return "\n".join(lines) + "\n"


# reading the report

def sections(text, expected=SECTIONS):
    """The report's parts between the markers that the script prints, each of which must come once and in order."""
    found, name = {}, None
    for line in text.splitlines():
        if line.startswith("## "):
            name = line[3:].strip()
            if name in found:
                raise TimingError(f"section {name} is printed twice")
            found[name] = []
        elif name is not None:
            found[name].append(line)
    if list(found) != list(expected):
        missing = [name for name in expected if name not in found]
        raise TimingError(f"the report lacks section {', '.join(missing)}" if missing
                          else f"the report's sections are out of order: {', '.join(found)}")
    return found


def number(text, where):
    try:
        return float(text)
    except ValueError:
        raise TimingError(f"{where}: {text!r} is not a number") from None


def worst_slack(lines, kind):
    values = [SLACK_LINE.fullmatch(line.strip()) for line in lines if line.strip()]
    if len(values) != 1 or values[0] is None or values[0].group(1) != kind:
        raise TimingError(f"no single 'worst slack {kind}' line in {lines!r}")
    return number(values[0].group(2), f"worst slack {kind}")


def path(lines, where, slews=False):
    """Start, end, slack and the data path's points (pin, cell, edge, time) of a one-path report.

    A report with the slew field also gives each point's slew, by pin.
    """
    start = [line.split(":", 1)[1].strip() for line in lines if line.startswith("Startpoint:")]
    end = [line.split(":", 1)[1].strip() for line in lines if line.startswith("Endpoint:")]
    slacks = [PATH_SLACK.match(line) for line in lines if PATH_SLACK.match(line)]
    if len(start) != 1 or len(end) != 1 or len(slacks) != 1:
        raise TimingError(f"{where}: expected one path with a start, an end and a slack")
    slack = number(slacks[0].group(1), f"{where} slack")
    if (slack < 0) != (slacks[0].group(2) == "VIOLATED"):
        raise TimingError(f"{where}: slack {slack} is marked {slacks[0].group(2)}")
    points, pin_slews = [], {}
    for line in lines:
        if "data arrival time" in line:
            break
        match = (SLEW_POINT if slews else PATH_POINT).match(line)
        if match:
            *_, time, edge, pin, cell = match.groups()
            points.append((pin, cell, "rise" if edge == "^" else "fall", number(time, f"{where} time")))
            if slews:
                pin_slews[pin] = number(match.group(1), f"{where} slew")
    if not points:
        raise TimingError(f"{where}: the path has no points")
    found = {"start": start[0].split()[0], "end": end[0].split()[0], "slack": slack, "points": points}
    if slews:
        found["slews"] = pin_slews
    return found


def violators(lines):
    found = [line.split()[0] for line in lines if "VIOLATED" in line]
    other = [line for line in lines if line.strip() and "VIOLATED" not in line
             and not line.startswith(("Pin", "-", " ")) and "Width" not in line]
    if other:
        raise TimingError(f"unread pulse-width line {other[0]!r}")
    return found


def read_report(text):
    parts = sections(text)
    return {"setup": worst_slack(parts["setup"], "max"), "hold": worst_slack(parts["hold"], "min"),
            "race": path(parts["race"], "race"), "critical": path(parts["critical"], "critical path"),
            "pulse": violators(parts["pulse"])}


def failures(figures):
    found = []
    for name in ("setup", "hold"):
        if figures[name] < 0:
            found.append(f"{name} slack {figures[name]:.4f} ns")
    if figures["race"]["slack"] < 0:
        found.append(f"hold slack {figures['race']['slack']:.4f} ns at {figures['race']['end']}")
    if figures["pulse"]:
        found.append(f"pulse width at {len(figures['pulse'])} pins, first {figures['pulse'][0]}")
    return found


# running

def run_sta(netlist, folder, text):
    """Runs one script in its own folder and gives back what sta printed."""
    if netlist not in NETLISTS:
        raise TimingError(f"no netlist {netlist!r}")
    for path_name in NETLISTS[netlist]:
        if path_name is not None and not path_name.is_file():
            raise TimingError(f"{path_name}: not found" + (", run make block first" if netlist == "routed" else ""))
    if shutil.which("sta") is None:
        raise TimingError("sta (OpenSTA) is not on PATH")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "timing.tcl").write_text(text)
    result = subprocess.run(["sta", "-no_init", "-exit", "timing.tcl"], cwd=folder, capture_output=True, text=True)
    (folder / "sta.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise TimingError(f"{folder}: sta exited {result.returncode}")
    errors = [line for line in (result.stdout + result.stderr).splitlines() if line.startswith("Error")]
    if errors:
        raise TimingError(f"{folder}: sta says: {errors[0]}")
    return result.stdout


def run(netlist, corner, period, high, folder):
    return read_report(run_sta(netlist, folder, script(netlist, corner, period, high)))


def through(netlist, corner, period, high, pins, folder):
    """The slowest rising path through the given pins, with the slew at each point."""
    text = run_sta(netlist, folder, through_script(netlist, corner, period, high, pins))
    return path(sections(text, THROUGH_SECTIONS)["path"], "path through " + " ".join(pins), slews=True)


def meets(figures):
    return not failures(figures)


def shortest(works, low=SEARCH_LOW, high=SEARCH_HIGH, steps=SEARCH_STEPS):
    """The least value in (low, high] at which works(value) holds, to (high - low) / 2**steps."""
    if not works(high):
        raise TimingError(f"fails even at {high:g} ns")
    for _ in range(steps):
        middle = (low + high) / 2
        if works(middle):
            high = middle
        else:
            low = middle
    return high


def search(netlist, corner, folder):
    """Shortest high phase with a long low phase, shortest low phase with that high phase, and the
    shortest period at a 50 % duty cycle."""
    folder = pathlib.Path(folder)
    slack_phase = SEARCH_HIGH
    count = [0]

    def check(period, high):
        count[0] += 1
        return meets(run(netlist, corner, period, high, folder / f"run{count[0]}"))

    high = shortest(lambda value: check(value + slack_phase, value))
    low = shortest(lambda value: check(high + value, high))
    half = shortest(lambda value: check(2 * value, value))
    return {"high": high, "low": low, "period": high + low, "duty": high / (high + low), "period_50": 2 * half,
            "runs": count[0]}


def print_figures(figures):
    print(f"setup_slack_ns = {figures['setup']:.4f}")
    print(f"hold_slack_ns = {figures['hold']:.4f}")
    print(f"race_slack_ns = {figures['race']['slack']:.4f}")
    print(f"race_endpoint = {figures['race']['end']}")
    print(f"critical_slack_ns = {figures['critical']['slack']:.4f}")
    print(f"critical_path = {' '.join(pin for pin, _, _, _ in figures['critical']['points'])}")
    print(f"pulse_violators = {len(figures['pulse'])}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ocdom.timing")
    parser.add_argument("command", choices=("check", "search"))
    parser.add_argument("--netlist", choices=sorted(NETLISTS), default="routed")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--period", type=float, help="check: the period in ns")
    parser.add_argument("--high", type=float, help="check: the high phase in ns (default half the period)")
    parser.add_argument("--work", default=str(ROOT / "build" / "timing"))
    args = parser.parse_args(argv)
    folder = pathlib.Path(args.work) / f"{args.netlist}_{args.corner}"
    try:
        if args.command == "check":
            if args.period is None:
                raise TimingError("check needs --period")
            figures = run(args.netlist, args.corner, args.period, args.high or args.period / 2, folder)
            print_figures(figures)
            found = failures(figures)
            for failure in found:
                print(f"ocdom.timing: {failure}", file=sys.stderr)
            return 1 if found else 0
        result = search(args.netlist, args.corner, folder)
        for name in ("high", "low", "period", "period_50"):
            print(f"{name}_ns = {result[name]:.4f}")
        print(f"duty = {result['duty']:.4f}")
        print(f"runs = {result['runs']}")
    except TimingError as error:
        print(f"ocdom.timing: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
