"""Evaluate delays of our cells beside the worst edge of their static equivalents.

The static side is read from the kit's Liberty stage by stage. Each stage's output slew is the next
stage's input slew, and each intermediate output carries the next stage's pin plus the row's branch
load. The speed bench simulates the domino side on the netlist that signoff hands it, over two clock
cycles so that every node starts from a real discharge and precharge, and prints its slowest
evaluate delay as a percentage of the static worst edge. Without the word `bench`, the module prints
our Liberty beside the kit's at two grid points as a Markdown table.
"""

import argparse
import dataclasses
import itertools
import pathlib
import sys
import tomllib

from ocdom import liberty
from ocdom import netlist as nl
from ocdom.cell import ROW_SLEW, CellError, evaluate, legal_rule, read_cell, speed_row
from ocdom.liberty import KIT_CORNERS, KIT_LIB, index_values, static_chain, static_worst
from ocdom.spice import SpiceError, bench_inputs, crossing, pwl, ramp_time, run_ngspice

ROOT = pathlib.Path(__file__).resolve().parents[1]

# thresholds the bench measures at, which the kit's Liberty must share
KIT_THRESHOLDS = {"input_threshold_pct_rise": 50, "input_threshold_pct_fall": 50,
                  "output_threshold_pct_rise": 50, "output_threshold_pct_fall": 50,
                  "slew_lower_threshold_pct_rise": 20, "slew_lower_threshold_pct_fall": 20,
                  "slew_upper_threshold_pct_rise": 80, "slew_upper_threshold_pct_fall": 80}
VDD_TOLERANCE = 1e-3

# two clock cycles, s
# The precharge is long because the foot node charges slowly through the inputs that are on,
# and the evaluation after a longer precharge is slower. CLK to G4 of the ocd_modl4_1 schematic
# at ss took 715.7 ps after 2 ns of precharge, 717.0 ps after 10 ns and 718.0 ps after 40 ns.
CLOCK_RISES = (1.0e-9, 15.0e-9)
CLOCK_FALL = 5.0e-9
INPUT_LAG = 0.5e-9
INPUT_FALL_LAG = 0.3e-9
LOW_WINDOW = 0.5e-9
STOP = 19.0e-9
STEP = 5e-12
DELAY_LEVEL = 0.5
LOW_OK = 0.1


class SpeedError(Exception):
    pass


def check_kit_library(library, vdd):
    """The kit's Liberty must be in ns and pF, at the bench's thresholds and at the corner's supply."""
    attributes = library.attributes
    capacitance_unit = [part.lower() for part in attributes.get("capacitive_load_unit", [])]
    if attributes.get("time_unit") != "1ns" or capacitance_unit != ["1", "pf"]:
        raise liberty.LibertyError(f"library {library.args[0]}: expected time in 1ns and capacitance in 1 pf")
    for name, expected in KIT_THRESHOLDS.items():
        if name not in attributes or float(attributes[name]) != expected:
            raise liberty.LibertyError(f"library {library.args[0]}: {name} is {attributes.get(name)}, "
                                       f"expected {expected}")
    if "nom_voltage" not in attributes or abs(float(attributes["nom_voltage"]) - vdd) > VDD_TOLERANCE:
        raise liberty.LibertyError(f"library {library.args[0]}: nom_voltage {attributes.get('nom_voltage')} "
                                   f"is not the corner's {vdd:g} V")


# the table of Liberty against Liberty

def domino_delays(library, name, slew_index, load_index):
    """Slowest data input to Z rise, and CLK to Z rise."""
    cell = library.one("cell", name)
    toml = tomllib.loads((ROOT / "cells" / name / "cell.toml").read_text())
    output = toml["outputs"][0]
    data = max(liberty.values(liberty.arc(cell, output, pin, "combinational").one("cell_rise"))[slew_index][load_index]
               for pin in toml["inputs"][1:])
    clock = liberty.values(liberty.arc(cell, output, "CLK", "rising_edge").one("cell_rise"))[slew_index][load_index]
    return data, clock


def rows(cells, corners, points, ours_dir, kit_dir):
    result = []
    for corner in corners:
        ours = liberty.read(pathlib.Path(ours_dir) / f"ocdom_{corner}.lib")
        kit = liberty.read(pathlib.Path(kit_dir) / KIT_CORNERS[corner])
        slews, loads = index_values(ours, "delay_7x7")
        if [slews, loads] != index_values(kit, "TIMING_DELAY_7x7ds1"):
            raise liberty.LibertyError(f"{corner}: our indices differ from the kit's")
        for name in cells:
            equivalent = tomllib.loads((ROOT / "cells" / name / "cell.toml").read_text())["static_equivalent"]
            for slew_index, load_index in points:
                data, clock = domino_delays(ours, name, slew_index, load_index)
                static = static_worst(kit, equivalent, slews[slew_index], loads[load_index], (slews, loads))
                result.append({"corner": corner, "cell": name, "equivalent": equivalent,
                               "slew": slews[slew_index], "load": loads[load_index],
                               "data": data, "clock": clock, "static": static})
    return result


def equivalent_name(names):
    return names if isinstance(names, str) else " and ".join(names)


def markdown(table):
    lines = ["| Corner | Cell | Slew (ns) | Load (pF) | Input to Z (ps) | CLK to Z (ps) | Static equivalent | Worst edge (ps) | Domino faster |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in table:
        faster = "yes" if max(row["data"], row["clock"]) < row["static"] else "no"
        lines.append(f"| {row['corner']} | {row['cell']} | {row['slew']:g} | {row['load']:g} | "
                     f"{row['data'] * 1000:.0f} | {row['clock'] * 1000:.0f} | {equivalent_name(row['equivalent'])} | "
                     f"{row['static'] * 1000:.0f} | {faster} |")
    return "\n".join(lines)


# choices and limits of the bench

def worst(values):
    """The (name, value) with the largest value; on a tie the first."""
    if not values:
        raise SpeedError("no value to choose from")
    return max(values.items(), key=lambda item: item[1])


def slowest_to(delays, output):
    """The (pin, delay) of the slowest pin, CLK included, to one output; delays are keyed by (pin, output)."""
    return worst({pin: delay for (pin, to), delay in delays.items() if to == output})


def ratio_pct(domino, static):
    if static <= 0:
        raise SpeedError(f"static delay of {static:g} s is not positive")
    return domino / static * 100


def started_low(level, vdd):
    return level <= LOW_OK * vdd


# domino paths

@dataclasses.dataclass
class Path:
    """One copy of the cell in the deck: the pin that rises, every data input's final level, the outputs it times."""
    pin: str
    state: dict
    outputs: list


def domino_paths(cell, row, rule):
    """The CLK path of every true legal state and the input path of every sensitising one, within the row."""
    data = cell["inputs"][1:]
    functions = cell["functions"]
    output = row.output or cell["outputs"][0]
    timed = row.inputs or data
    unknown = [pin for pin in list(row.state) + list(timed) if pin not in data]
    if output not in functions or unknown:
        raise SpeedError(f"{cell['name']}: the row names {', '.join(unknown) or output}, not a pin of the cell")
    if row.output is None and len(cell["outputs"]) != 1:
        raise SpeedError(f"{cell['name']}: a row of a cell with several outputs must name one")

    def legal(state):
        return rule is None or evaluate(rule, state)

    free = [pin for pin in data if pin not in row.state]
    found = []
    for bits in itertools.product((0, 1), repeat=len(free)):
        state = {**row.state, **dict(zip(free, bits))}
        if not legal(state) or not evaluate(functions[output], state):
            continue
        found.append(Path("CLK", state, [name for name in cell["outputs"] if evaluate(functions[name], state)]))
        for pin in timed:
            before = {**state, pin: 0}
            if state[pin] and legal(before) and not evaluate(functions[output], before):
                rising = [name for name in cell["outputs"]
                          if evaluate(functions[name], state) and not evaluate(functions[name], before)]
                found.append(Path(pin, state, rising))
    if not any(path.pin == "CLK" for path in found):
        raise SpeedError(f"{cell['name']}: no legal state in the row makes {output} true")
    return found


# bench context

class Context:
    """What signoff gives a command bench, or its stand-in outside signoff."""

    def __init__(self, cell, corner_name=None, netlist=None, work=None, kit_liberty=None):
        path = ROOT / "cells" / cell / "cell.toml"
        try:
            self.cell = read_cell(path)
            self.rule = legal_rule(cell)
            self.equivalent = tomllib.loads(path.read_text()).get("static_equivalent")
        except (CellError, OSError, tomllib.TOMLDecodeError) as error:
            raise SpeedError(f"{cell}: {error}") from None
        if not self.equivalent:
            raise SpeedError(f"{path}: no static_equivalent")
        self.netlist, self.header, self.vdd, self.corner, folder = bench_inputs(cell, corner_name, netlist)
        self.folder = pathlib.Path(work) if work else folder / "speed"
        if kit_liberty is None:
            if self.corner not in KIT_CORNERS:
                raise SpeedError(f"no kit Liberty for corner {self.corner!r}")
            kit_liberty = KIT_LIB / KIT_CORNERS[self.corner]
        self.kit_liberty = pathlib.Path(kit_liberty)
        self.subckt = nl.read_subckt(self.netlist, cell)
        self.row = speed_row(cell)


# static side

def static_side(context, library):
    """Rise and fall of the static chain at the row's point in s, and the branch load in F."""
    return static_chain(library, context.equivalent, context.row, ROW_SLEW, context.row.load)


# domino side

def clock_points(slew=ROW_SLEW):
    ramp = ramp_time(slew)
    first, second = CLOCK_RISES
    return [(0.0, 0), (first, 0), (first + ramp, 1), (CLOCK_FALL, 1), (CLOCK_FALL + ramp, 0),
            (second, 0), (second + ramp, 1)]


def input_points():
    ramp = ramp_time(ROW_SLEW)
    first, second = CLOCK_RISES
    fall = CLOCK_FALL + INPUT_FALL_LAG
    return [(0.0, 0), (first + INPUT_LAG, 0), (first + INPUT_LAG + ramp, 1), (fall, 1), (fall + ramp, 0),
            (second + INPUT_LAG, 0), (second + INPUT_LAG + ramp, 1)]


def domino_deck(context, paths, loads):
    cell, vdd = context.cell, context.vdd
    lines = [f"* {cell['name']} evaluate delays over two clock cycles", context.header.rstrip(),
             f".include {context.netlist}", f"Vdd vdd 0 {vdd:g}", "Vss vss 0 0",
             f"Vclk clk 0 {pwl(clock_points(), vdd)}"]
    columns = ["v(clk)"]
    for index, path in enumerate(paths):
        tag = f"p{index}"
        nets = {"VDD": "vdd", "VSS": "vss", "CLK": "clk"}
        for pin in cell["inputs"][1:]:
            if pin == path.pin:
                nets[pin] = f"{tag}_{pin.lower()}"
                lines.append(f"V{tag}_{pin.lower()} {nets[pin]} 0 {pwl(input_points(), vdd)}")
                columns.append(f"v({nets[pin]})")
            else:
                nets[pin] = "vdd" if path.state[pin] else "vss"
        for output in cell["outputs"]:
            nets[output] = f"{tag}_{output.lower()}"
            lines.append(f"C{tag}_{output.lower()} {nets[output]} 0 {loads[output]:.6e}")
            columns.append(f"v({nets[output]})")
        missing = [port for port in context.subckt.ports if port not in nets]
        if missing:
            raise SpeedError(f"{context.netlist}: port {', '.join(missing)} of {cell['name']} is not a pin of the cell")
        lines.append(f"X{tag} {' '.join(nets[port] for port in context.subckt.ports)} {cell['name']}")
    lines += [".option rshunt=1e13", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran {STEP:.1e} {STOP:.3e} 0 {STEP:.1e}", f"wrdata waves.txt {' '.join(columns)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def highest_in(times, values, start, stop):
    inside = [value for time, value in zip(times, values) if start <= time <= stop]
    if not inside:
        raise SpeedError(f"no sample between {start:g} and {stop:g} s")
    return max(inside)


def path_delay(times, trigger, output, vdd, trigger_start, name):
    """Delay from the trigger's measured rise to the output's, after a real first evaluation and precharge."""
    level = DELAY_LEVEL * vdd
    first, second = CLOCK_RISES
    discharged = crossing(times, output, level, rising=True, after=first)
    if discharged is None or discharged > CLOCK_FALL:
        raise SpeedError(f"{name}: the output did not rise in the first evaluation")
    before = highest_in(times, output, second - LOW_WINDOW, trigger_start)
    if not started_low(before, vdd):
        raise SpeedError(f"{name}: the output was at {before:.3f} V before the measured edge, not precharged low")
    start = crossing(times, trigger, level, rising=True, after=trigger_start)
    if start is None:
        raise SpeedError(f"{name}: the input never rose in the measured cycle")
    end = crossing(times, output, level, rising=True, after=start)
    if end is None:
        raise SpeedError(f"{name}: the output never rose in the measured cycle")
    return end - start


def ngspice_complaint(folder):
    """The first error line of a failed run, to go after its message."""
    try:
        lines = (pathlib.Path(folder) / "ngspice.out").read_text().splitlines()
    except OSError:
        return ""
    found = [line.strip() for line in lines if "error" in line.lower()]
    return f" ({found[0]})" if found else ""


def domino_side(context, branch):
    """The delay in s from each timed pin to each output, the worst over the pin's side states."""
    cell, row = context.cell, context.row
    paths = domino_paths(cell, row, context.rule)
    measured = row.output or cell["outputs"][0]
    other = branch if row.branch else row.load
    loads = {output: row.load if output == measured else other for output in cell["outputs"]}
    try:
        waves = run_ngspice(context.folder, domino_deck(context, paths, loads))
    except SpiceError as error:
        raise SpeedError(f"{error}{ngspice_complaint(context.folder)}") from None
    times = waves["time"]
    delays = {}
    for index, path in enumerate(paths):
        tag = f"p{index}"
        if path.pin == "CLK":
            trigger, start = waves["v(clk)"], CLOCK_RISES[1]
        else:
            trigger, start = waves[f"v({tag}_{path.pin.lower()})"], CLOCK_RISES[1] + INPUT_LAG
        for output in path.outputs:
            delay = path_delay(times, trigger, waves[f"v({tag}_{output.lower()})"], context.vdd, start,
                               f"{path.pin} to {output} with {path.state}")
            key = (path.pin, output)
            delays[key] = max(delays.get(key, delay), delay)
    return delays


def speed_bench(context):
    library = liberty.read(context.kit_liberty)
    check_kit_library(library, context.vdd)
    static, branch = static_side(context, library)
    delays = domino_side(context, branch)

    _, domino = slowest_to(delays, context.row.output or context.cell["outputs"][0])
    _, static_worst_edge = worst(static)
    figures = [("ratio_pct", ratio_pct(domino, static_worst_edge)), ("domino_ps", domino * 1e12),
               ("static_ps", static_worst_edge * 1e12), ("static_rise_ps", static["rise"] * 1e12),
               ("static_fall_ps", static["fall"] * 1e12)]
    if context.row.branch:
        figures.append(("branch_ff", branch * 1e15))
    for (pin, output), delay in sorted(delays.items(), key=lambda item: (item[0][0] != "CLK", item[0])):
        figures.append((f"{pin.lower()}_{output.lower()}_ps", delay * 1e12))
    return figures


def bench_main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m ocdom.speed bench")
    parser.add_argument("cell")
    parser.add_argument("--corner", help="outside signoff: the corner of signoff/ocdom.limits.toml")
    parser.add_argument("--netlist", help="outside signoff: the cell's netlist (default build/extracted/CELL.spice)")
    parser.add_argument("--work", help="outside signoff: the run folder")
    parser.add_argument("--liberty", help="the kit's Liberty (default the corner's own)")
    args = parser.parse_args(argv)
    try:
        context = Context(args.cell, args.corner, args.netlist, args.work, args.liberty)
        figures = speed_bench(context)
    except (SpeedError, liberty.LibertyError, SpiceError, nl.NetlistError, OSError) as error:
        print(f"ocdom.speed: {error}", file=sys.stderr)
        return 1
    except Exception as error:  # garbled Liberty numbers and ngspice waveforms
        print(f"ocdom.speed: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["bench"]:
        return bench_main(argv[1:])
    parser = argparse.ArgumentParser(prog="python3 -m ocdom.speed")
    parser.add_argument("--cells", nargs="+", required=True)
    parser.add_argument("--corners", nargs="+", default=["tt", "ss"])
    parser.add_argument("--lib", default="lib")
    parser.add_argument("--kit", default=str(KIT_LIB))
    args = parser.parse_args(argv)
    try:
        table = rows(args.cells, args.corners, [(0, 1), (1, 2)], args.lib, args.kit)
    except (liberty.LibertyError, OSError, KeyError) as error:
        print(f"speed: error: {error}", file=sys.stderr)
        return 1
    print(markdown(table))
    return 0


if __name__ == "__main__":
    sys.exit(main())
