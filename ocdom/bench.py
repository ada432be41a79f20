"""Charge-sharing, hold and leakage benches of the domino cells, run by signoff as commands.

Each bench reads the extracted netlist and model header that signoff hands it, finds the
cell's domino structure from the devices, writes its own ngspice decks in SIGNOFF_DIR and
prints one `name = value` line per figure. The keeperless copies are made here, in the
bench's own netlist, so the product has no switch for them. Outside signoff a bench runs
on build/extracted with --corner.
"""

import argparse
import math
import os
import pathlib
import sys
import tomllib

from ocdom import charge
from ocdom import netlist as nl
from ocdom.cell import CellError, legal_rule, legal_states, read_cell
from ocdom.spice import SpiceError, bench_inputs, crossing, printed, pwl, run_deck, run_ngspice

ROOT = pathlib.Path(__file__).resolve().parents[1]
RECEIVER = ROOT / "benches" / "receiver.toml"

EDGE = 60e-12
STEP = 5e-12
RECEIVER_LIMIT = 0.1
ERROR_FLOOR = 0.05
NOISE_ALLOWANCE = 0.1
LEAK_WINDOW = 1e-3
HOLD_START = 1e-9
VM_STEP = 1e-3
LEAK_LEVELS = 9

# event timeline, s
FULL_CYCLE = (1.0e-9, 2.0e-9)
DISCHARGE_CYCLE = (3.0e-9, 4.0e-9)
EVENT_CLOCK = (5.0e-9, 7.0e-9)
INPUT_LEAD = 0.2e-9
INPUT_LAG = 0.05e-9
EVENT_DELAY = 0.2e-9
SKEW = 0.3e-9
WINDOW = 1.5e-9
RECEIVER_CLOCK = (4.5e-9, 7.5e-9)
STOP = 8.0e-9


class BenchError(Exception):
    pass


class Context:
    """What signoff gives a command bench, or its stand-in outside signoff."""

    def __init__(self, cell, corner_name=None, netlist=None, work=None):
        self.cell = read_cell(ROOT / "cells" / cell / "cell.toml")
        self.netlist, self.header, self.vdd, self.corner, self.folder = bench_inputs(cell, corner_name, netlist, work)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.subckt = nl.read_subckt(self.netlist, cell)
        self.topology = charge.Topology(self.subckt, self.cell)
        self.structure = self.topology.structure
        self.rule = legal_rule(cell)

    def other_cell(self, name):
        """Another cell's netlist, from signoff's netlist or beside the cell's own."""
        if name == self.subckt.name:
            return self.subckt, None
        if "SIGNOFF_NETLIST" in os.environ:
            return nl.read_subckt(self.netlist, name), None
        path = self.netlist.parent / f"{name}.spice"
        return nl.read_subckt(path, name), path

    def include(self, *extra):
        return "\n".join(f".include {path}" for path in (self.netlist,) + extra if path is not None)


def check_level(name, value, vdd):
    if not -0.5 * vdd <= value <= 1.5 * vdd:
        raise BenchError(f"{name} = {value:g} V lies far outside the rails")
    return value


# stimulus

class Wave:
    """Levels (0 or 1) of one source, changed by ramps of EDGE."""

    def __init__(self, level=0):
        self.points = [(0.0, level)]

    def to(self, time, level):
        last = self.points[-1][1]
        if level != last:
            self.points += [(time, last), (time + EDGE, level)]
        return self

    def text(self, vdd):
        return pwl(self.points, vdd)


def state_waves(inputs, changes):
    """changes: list of (time, state) in order; a pin missing from a state keeps its level."""
    waves = {pin: Wave() for pin in inputs}
    for time, state in changes:
        for pin, level in state.items():
            waves[pin].to(time, level)
    return waves


def low(inputs):
    return {pin: 0 for pin in inputs}


# output inverter switching points

def switching_points(context, subckt=None):
    """VM of each output inverter: the X at which its output equals X, from a DC sweep."""
    subckt = subckt or context.subckt
    structure, vdd = context.structure, context.vdd
    nodes = list(structure.outputs)
    promoted = nl.with_ports(subckt, nodes)
    lines = [f"* {subckt.name} output inverter VM", context.header.rstrip(),
             promoted.text(name=f"{subckt.name}_vm").rstrip(),
             f"Vdd vdd 0 {vdd:g}", "Vss vss 0 0", f"Vclk clk 0 {vdd:g}", f"Vsweep sweep 0 {vdd:g}"]
    nets = {structure.vdd: "vdd", structure.vss: "vss", structure.clock: "clk"}
    nets.update({pin: "vss" for pin in context.topology.inputs})
    nets.update({node: "sweep" for node in nodes})
    nets.update({output: f"out_{output.lower()}" for output in context.topology.outputs})
    lines.append(f"Xvm {' '.join(nets.get(port, port.lower() + '_open') for port in promoted.ports)} "
                 f"{subckt.name}_vm")
    columns = [f"v({nets[structure.outputs[node]]})" for node in nodes]
    lines += [".option rshunt=1e13", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"dc Vsweep 0 {vdd:g} {VM_STEP:g}", f"wrdata waves.txt {' '.join(columns)}", ".endc", ".end"]
    waves = run_ngspice(context.folder / "vm", "\n".join(lines) + "\n")
    if "v-sweep" not in waves:
        raise BenchError("the DC sweep wrote no v-sweep column")
    sweep = waves["v-sweep"]
    points = {}
    for node, name in zip(nodes, columns):
        difference = [out - x for out, x in zip(waves[name], sweep)]
        level = crossing(sweep, difference, 0.0, rising=False)
        if level is None:
            raise BenchError(f"output inverter on {node} never switches in the sweep")
        points[node] = level
    return points


# figures

def least(values):
    """The (name, value) with the lowest value; on a tie the first."""
    if not values:
        raise BenchError("no value to choose from")
    return min(values.items(), key=lambda item: item[1])


def error_pct(predicted, simulated):
    """Prediction error as a share of the larger of the simulated droop and the floor."""
    return abs(predicted - simulated) / max(simulated, ERROR_FLOOR) * 100


def receiver_rose(level, vdd):
    return level > RECEIVER_LIMIT * vdd


def hold_time(cdyn, drop, leakage):
    """Cdyn dV / Ileak, or None where the node does not leak down."""
    if cdyn <= 0 or drop <= 0:
        raise BenchError(f"hold time needs a positive capacitance and droop, not {cdyn:g} F and {drop:g} V")
    return cdyn * drop / leakage if leakage > 0 else None


def hold_time_integrated(cdyn, leakage):
    """Cdyn times the integral of dV / Ileak(V) over the droop, from (X, Ileak) pairs in any order.

    The leakage is taken as straight between neighbouring levels, so two levels give the closed
    form Cdyn dV ln(I1 / I2) / (I1 - I2). None where the node stops leaking down on the way.
    """
    if cdyn <= 0:
        raise BenchError(f"hold time needs a positive capacitance, not {cdyn:g} F")
    levels = sorted(leakage, reverse=True)
    if len(levels) < 2 or len({level for level, _ in levels}) != len(levels):
        raise BenchError("the integrated hold time needs leakage at two or more distinct levels")
    if any(current <= 0 for _, current in levels):
        return None
    total = 0.0
    for (top, high), (bottom, low) in zip(levels, levels[1:]):
        span = top - bottom
        total += span / high if high == low else span * math.log(high / low) / (high - low)
    return cdyn * total


def allowed_droop(vdd, vm):
    drop = vdd - vm - NOISE_ALLOWANCE * vdd
    if drop <= 0:
        raise BenchError(f"VM of {vm:.3f} V leaves no room for the {NOISE_ALLOWANCE * vdd * 1e3:.0f} mV noise allowance")
    return drop


# charge sharing

def receiver_choice():
    try:
        data = tomllib.loads(RECEIVER.read_text())
        return data["cell"], data["pin"], {pin: int(value) for pin, value in data.get("side", {}).items()}
    except (OSError, tomllib.TOMLDecodeError, KeyError, ValueError) as error:
        raise BenchError(f"{RECEIVER}: {error}") from None


def instance(name, subckt_name, ports, nets):
    return f"X{name} {' '.join(nets[port] for port in ports)} {subckt_name}"


def share_deck(context, prediction, keeperless):
    structure, inputs, vdd = context.structure, context.topology.inputs, context.vdd
    event = prediction.event
    full = context.topology.full_discharge_state(context.rule)
    receiver_cell, receiver_pin, receiver_side = receiver_choice()
    receiver, receiver_netlist = context.other_cell(receiver_cell)
    receiver_cell_data = read_cell(ROOT / "cells" / receiver_cell / "cell.toml")
    output = structure.outputs[event.dynamic]

    # two evaluations pull the nodes low, then the event
    changes = [(FULL_CYCLE[0] - INPUT_LEAD, full), (FULL_CYCLE[1] + INPUT_LAG, low(inputs)),
               (DISCHARGE_CYCLE[0] - INPUT_LEAD, event.discharge), (DISCHARGE_CYCLE[1] + INPUT_LAG, low(inputs))]
    if event.kind == "evaluate":
        start = EVENT_CLOCK[0] + EVENT_DELAY
        stop = start + WINDOW
    else:
        start = EVENT_CLOCK[0] - SKEW
        stop = EVENT_CLOCK[0]
    changes.append((start, event.state))
    waves = state_waves(inputs, changes)
    clock = Wave()
    for rise, fall in (FULL_CYCLE, DISCHARGE_CYCLE, EVENT_CLOCK):
        clock.to(rise, 1).to(fall, 0)
    receiver_clock = Wave().to(RECEIVER_CLOCK[0], 1).to(RECEIVER_CLOCK[1], 0)

    lines = [f"* {context.subckt.name} charge-sharing event", context.header.rstrip(),
             context.include(receiver_netlist),
             keeperless.text(name=f"{context.subckt.name}_keeperless").rstrip(),
             f"Vdd vdd 0 {vdd:g}", "Vss vss 0 0",
             f"Vclk clk 0 {clock.text(vdd)}", f"Vrclk rclk 0 {receiver_clock.text(vdd)}"]
    lines += [f"Vin_{pin.lower()} in_{pin.lower()} 0 {waves[pin].text(vdd)}" for pin in inputs]
    for pin, level in receiver_side.items():
        lines.append(f"Vside_{pin.lower()} side_{pin.lower()} 0 {level * vdd:g}")

    for tag, name in (("dut", context.subckt.name), ("bare", f"{context.subckt.name}_keeperless")):
        nets = {structure.vdd: "vdd", structure.vss: "vss", structure.clock: "clk"}
        nets.update({pin: f"in_{pin.lower()}" for pin in inputs})
        nets.update({port: f"{tag}_{port.lower()}" for port in context.topology.outputs})
        lines.append(instance(tag, name, context.subckt.ports, nets))
        receiver_nets = {"VDD": "vdd", "VSS": "vss", "CLK": "rclk"}
        receiver_nets.update({pin: "vss" for pin in receiver_cell_data["inputs"][1:]})
        receiver_nets.update({pin: f"side_{pin.lower()}" for pin in receiver_side})
        receiver_nets[receiver_pin] = f"{tag}_{output.lower()}"
        receiver_nets.update({port: f"{tag}_r_{port.lower()}" for port in receiver_cell_data["outputs"]})
        lines.append(instance(f"r{tag}", receiver_cell, receiver.ports, receiver_nets))
        lines += [f"C{tag}_r_{port.lower()} {tag}_r_{port.lower()} 0 2f" for port in receiver_cell_data["outputs"]]

    probes = {"real": {node: f"v(xdut.{node})" for node in structure.outputs},
              "bare": f"v(xbare.{event.dynamic})",
              "receivers": [f"v(dut_r_{port.lower()})" for port in receiver_cell_data["outputs"]]}
    columns = list(probes["real"].values()) + [probes["bare"]] + probes["receivers"]
    lines += [".option rshunt=1e13", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran {STEP:.1e} {STOP:.3e} 0 {STEP:.1e}", f"wrdata waves.txt {' '.join(columns)}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n", probes, (start, stop)


def lowest(times, values, start, stop):
    inside = [value for time, value in zip(times, values) if start <= time <= stop]
    if not inside:
        raise BenchError("no sample inside the event window")
    return min(inside)


def highest(times, values, start, stop):
    return -lowest(times, [-value for value in values], start, stop)


def value_at(times, values, when):
    for index in range(1, len(times)):
        if times[index] >= when:
            left, right = times[index - 1], times[index]
            fraction = (when - left) / (right - left) if right > left else 0.0
            return values[index - 1] + fraction * (values[index] - values[index - 1])
    raise BenchError(f"no sample at {when:g} s")


def share_bench(context):
    vdd = context.vdd
    predictions = charge.predict(context.subckt, context.cell, vdd, context.header, context.folder / "charge",
                                 context.rule)
    keeperless = nl.without_keepers(context.subckt, context.structure)
    points = switching_points(context)

    figures, failures, margins = [], [], {}
    for prediction in predictions:
        node = prediction.event.dynamic
        text, probes, (start, stop) = share_deck(context, prediction, keeperless)
        waves = run_ngspice(context.folder / f"share_{nl.safe_name(node)}", text)
        times = waves["time"]
        real, bare = waves[probes["real"][node]], waves[probes["bare"]]
        before = value_at(times, real, start)
        bare_before = value_at(times, bare, start)
        real_low = check_level("lowest X", lowest(times, real, start, stop), vdd)
        bare_low = check_level("lowest keeperless X", lowest(times, bare, start, stop), vdd)
        droop, bare_droop = before - real_low, bare_before - bare_low

        # every output node is watched, so a node that lost its precharge shows up low
        for watched, column in probes["real"].items():
            margin = lowest(times, waves[column], start, stop) - points[watched]
            margins[watched] = min(margins.get(watched, margin), margin)

        receiver_high = max(highest(times, waves[name], start, stop) for name in probes["receivers"])
        suffix = "" if len(predictions) == 1 else f"_{node}"
        figures += [(f"predicted_droop_mv{suffix}", prediction.result.droop * 1e3),
                    (f"droop_mv{suffix}", droop * 1e3),
                    (f"keeperless_droop_mv{suffix}", bare_droop * 1e3),
                    (f"vm_mv{suffix}", points[node] * 1e3),
                    (f"receiver_mv{suffix}", receiver_high * 1e3)]
        if prediction.event.kind == "evaluate":
            figures.append((f"error_pct{suffix}", error_pct(prediction.result.droop, bare_droop)))
        if receiver_rose(receiver_high, vdd):
            failures.append(f"receiver output reached {receiver_high * 1e3:.0f} mV during the event on {node}")
    figures.append(("margin_mv", least(margins)[1] * 1e3))
    return figures, failures


# hold and keeper release

def true_state(context):
    """The legal state with the fewest high inputs that discharges every dynamic node with an output."""
    structure = context.structure
    for state in sorted(legal_states(context.topology.inputs, context.rule), key=lambda s: sum(s.values())):
        grounded = charge.reach(structure.vss, context.topology.devices, state, True, structure)
        if all(node in grounded for node in structure.outputs):
            return state
    raise BenchError(f"{context.subckt.name}: no legal state discharges every output node")


def cell_lines(context, tag, supply, state_waves_text, clock_text):
    structure = context.structure
    nets = {structure.vdd: supply, structure.vss: "vss", structure.clock: f"{tag}_clk"}
    nets.update({pin: f"{tag}_{pin.lower()}" for pin in context.topology.inputs})
    nets.update({port: f"{tag}_{port.lower()}" for port in context.topology.outputs})
    lines = [f"V{tag}_clk {tag}_clk 0 {clock_text}"]
    lines += [f"V{tag}_{pin.lower()} {tag}_{pin.lower()} 0 {state_waves_text[pin]}" for pin in context.topology.inputs]
    lines += [f"C{tag}_{port.lower()} {tag}_{port.lower()} 0 2f" for port in context.topology.outputs]
    lines.append(instance(tag, context.subckt.name, context.subckt.ports, nets))
    return lines


def discharging_states(context, node):
    """The legal states that discharge the node through the tree with CLK high, none of them
    holding another as a subset, so that every weakest path is among them."""
    structure = context.structure
    found = [state for state in legal_states(context.topology.inputs, context.rule)
             if node in charge.reach(structure.vss, context.topology.devices, state, True, structure)]
    highs = [frozenset(pin for pin, level in state.items() if level) for state in found]
    return [state for state, high in zip(found, highs) if not any(other < high for other in highs)]


def greatest(values):
    """The (name, value) with the highest value; on a tie the first."""
    if not values:
        raise BenchError("no value to choose from")
    return max(values.items(), key=lambda item: item[1])


def keeper_ratios(context, points):
    """Keeper current over tree current, each output node held at its output stage's VM with CLK high.

    This is the fight at the start of an evaluation, before the output has moved, so every
    output is held at VSS and the keeper is fully on. The bench's copy opens each keeper's
    drain onto a net of its own, held at VM as X is, so one source gives the keeper's current
    and the other the tree's. Each discharging state of the node is a copy; the figures of
    the largest ratio come back as (node, state, keeper current, tree current).
    """
    structure, inputs, vdd = context.structure, context.topology.inputs, context.vdd
    nodes = [node for node in structure.outputs if node in structure.keepers]
    if not nodes:
        raise BenchError(f"{context.subckt.name}: no output node with a keeper")
    keeperless = nl.without_keepers(context.subckt, structure)
    lines = [f"* {context.subckt.name} keeper against tree at VM", context.header.rstrip(),
             f"Vdd vdd 0 {vdd:g}", "Vss vss 0 0"]
    copies = []
    for number, node in enumerate(nodes):
        opened = [nl.open_keeper_net(device) for device in structure.keepers[node]]
        promoted = nl.with_ports(keeperless, [node] + opened)
        name = f"{context.subckt.name}_k{number}"
        lines.append(promoted.text(name=name).rstrip())
        for state in discharging_states(context, node):
            tag = f"k{len(copies)}"
            nets = {structure.vdd: "vdd", structure.vss: "vss", structure.clock: "vdd"}
            nets.update({pin: "vdd" if state[pin] else "vss" for pin in inputs})
            nets.update({port: "vss" for port in context.topology.outputs})
            nets[node] = f"{tag}_x"
            lines.append(f"Vx_{tag} {tag}_x 0 {points[node]:.6g}")
            for index, net in enumerate(opened):
                nets[net] = f"{tag}_k{index}"
                lines.append(f"Vk_{tag}_{index} {tag}_k{index} 0 {points[node]:.6g}")
            lines.append(instance(tag, name, promoted.ports, nets))
            copies.append((node, state, tag, len(opened)))
    if not copies:
        raise BenchError(f"{context.subckt.name}: no legal state discharges an output node")
    prints = [f"i(vx_{tag})" for _, _, tag, _ in copies]
    prints += [f"i(vk_{tag}_{index})" for _, _, tag, count in copies for index in range(count)]
    lines += [".option rshunt=1e13", ".control", "set num_threads=1", "op",
              *[f"print {item}" for item in prints], ".endc", ".end"]
    current = printed(run_deck(context.folder / "keeper_ratio", "\n".join(lines) + "\n"), prints)

    # a source delivering current into its net reads negative
    ratios, figures = {}, {}
    for node, state, tag, count in copies:
        keeper = sum(current[f"i(vk_{tag}_{index})"] for index in range(count))
        tree = -current[f"i(vx_{tag})"]
        if keeper <= 0 or tree <= 0:
            raise BenchError(f"{node} at VM in {state}: keeper {keeper:.3g} A and tree {tree:.3g} A, "
                             "expected both to flow towards VSS")
        ratios[tag] = keeper / tree
        figures[tag] = (node, state, keeper, tree)
    return figures[greatest(ratios)[0]]


def hold_bench(context):
    structure, inputs, vdd = context.structure, context.topology.inputs, context.vdd
    nodes = list(structure.outputs)
    true = true_state(context)
    points = switching_points(context)

    # the held and the evaluated state, each reached by a transient
    clock = Wave().to(1e-9, 1).text(vdd)
    held = {pin: Wave().text(vdd) for pin in inputs}
    evaluated = {pin: Wave().to(0.5e-9, true[pin]).text(vdd) for pin in inputs}
    lines = [f"* {context.subckt.name} held and evaluated states", context.header.rstrip(), context.include(),
             f"Vdd vdd 0 {vdd:g}", "Vss vss 0 0"]
    lines += cell_lines(context, "h", "vdd", held, clock) + cell_lines(context, "e", "vdd", evaluated, clock)
    columns = [f"v(xh.{node})" for node in nodes] + [f"v(xe.{node})" for node in nodes]
    lines += [".option rshunt=1e13", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "tran 10p 4n 0 10p", f"wrdata waves.txt {' '.join(columns)}", ".endc", ".end"]
    waves = run_ngspice(context.folder / "hold_transient", "\n".join(lines) + "\n")
    reached = {column: waves[column][-1] for column in columns}
    for node in nodes:
        if reached[f"v(xh.{node})"] < points[node] or reached[f"v(xe.{node})"] > points[node]:
            raise BenchError(f"transient did not reach the held and evaluated states on {node}: "
                             f"{reached[f'v(xh.{node})']:.3f} V and {reached[f'v(xe.{node})']:.3f} V")

    # operating points from those states, each cell on its own supply
    dc_held = {pin: "0" for pin in inputs}
    dc_true = {pin: f"{true[pin] * vdd:g}" for pin in inputs}
    lines = [f"* {context.subckt.name} held and evaluated operating points", context.header.rstrip(),
             context.include(), f"Vddh vddh 0 {vdd:g}", f"Vdde vdde 0 {vdd:g}", "Vss vss 0 0"]
    lines += cell_lines(context, "h", "vddh", dc_held, f"{vdd:g}") + cell_lines(context, "e", "vdde", dc_true, f"{vdd:g}")
    nodeset = []
    for node in nodes:
        output = structure.outputs[node]
        nodeset += [f"v(xh.{node})={vdd:g}", f"v(h_{output.lower()})=0",
                    f"v(xe.{node})=0", f"v(e_{output.lower()})={vdd:g}"]
    lines.append(".nodeset " + " ".join(nodeset))
    prints = [f"v(xh.{node})" for node in nodes] + ["i(vdde)"]
    lines += [".option rshunt=1e13", ".control", "set num_threads=1", "op",
              *[f"print {name}" for name in prints], ".endc", ".end"]
    output = run_deck(context.folder / "hold_op", "\n".join(lines) + "\n")
    values = printed(output, prints)

    margin = least({node: values[f"v(xh.{node})"] - points[node] for node in nodes})[1]
    _, _, keeper, tree = keeper_ratios(context, points)
    return [("hold_margin_mv", margin * 1e3),
            ("eval_idd_ua", -values["i(vdde)"] * 1e6),
            ("keeper_ratio_pct", keeper / tree * 100), ("keeper_ua", keeper * 1e6), ("tree_ua", tree * 1e6)] + \
           [(f"vm_mv{'' if len(nodes) == 1 else '_' + node}", points[node] * 1e3) for node in nodes], []


# leakage hold time

def leak_bench(context):
    structure, inputs, vdd = context.structure, context.topology.inputs, context.vdd
    nodes = [node for node in structure.dynamic if node in structure.outputs]
    points = switching_points(context)
    keeperless = nl.without_keepers(context.subckt, context.structure)
    capacitance, _ = charge.measure_nodes(context.subckt, context.topology, nodes, [], vdd, context.header,
                                          context.folder / "leak_capacitance")

    # leakage out of each dynamic node held at levels from VDD to the end of its allowed droop
    name = f"{context.subckt.name}_keeperless"
    promoted = nl.with_ports(keeperless, nodes)
    lines = [f"* {context.subckt.name} leakage at the dynamic nodes", context.header.rstrip(),
             promoted.text(name=name).rstrip(), f"Vdd vdd 0 {vdd:g}", "Vss vss 0 0", f"Vclk clk 0 {vdd:g}"]
    prints, drops, levels = [], {}, {}
    for node in nodes:
        drops[node] = allowed_droop(vdd, points[node])
        levels[node] = [vdd - drops[node] * step / (LEAK_LEVELS - 1) for step in range(LEAK_LEVELS)]
        for step, level in enumerate(levels[node]):
            index = f"l{step}_{nl.safe_name(node)}"
            nets = {structure.vdd: "vdd", structure.vss: "vss", structure.clock: "clk"}
            nets.update({pin: "vss" for pin in inputs})
            nets.update({port: f"{index}_{port.lower()}" for port in context.topology.outputs})
            nets.update({other: f"{index}_{nl.safe_name(other)}" for other in nodes})
            lines.append(f"Vh_{index} {nets[node]} 0 {level:g}")
            lines.append(instance(index, name, promoted.ports, nets))
            prints.append(f"i(vh_{index})")
    lines += [".option rshunt=1e13", ".control", "set num_threads=1", "op",
              *[f"print {item}" for item in prints], ".endc", ".end"]
    current = printed(run_deck(context.folder / "leak_op", "\n".join(lines) + "\n"), prints)

    # keeperless droop after precharge, CLK high and every input low
    clock = Wave().to(HOLD_START, 1).text(vdd)
    lines = [f"* {context.subckt.name} keeperless droop", context.header.rstrip(),
             keeperless.text(name=name).rstrip(), f"Vdd vdd 0 {vdd:g}", "Vss vss 0 0", f"Vclk clk 0 {clock}"]
    nets = {structure.vdd: "vdd", structure.vss: "vss", structure.clock: "clk"}
    nets.update({pin: "vss" for pin in inputs})
    nets.update({port: port.lower() for port in context.topology.outputs})
    lines.append(instance("bare", name, keeperless.ports, nets))
    lines += [f"C{port.lower()} {port.lower()} 0 2f" for port in context.topology.outputs]
    columns = [f"v(xbare.{node})" for node in nodes]
    lines += [".option rshunt=1e13", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran 10p {LEAK_WINDOW:.3e} 0 {LEAK_WINDOW / 2000:.3e}", f"wrdata waves.txt {' '.join(columns)}",
              ".endc", ".end"]
    waves = run_ngspice(context.folder / "leak_transient", "\n".join(lines) + "\n")

    figures, calculated, integrated, simulated, leaking = [], {}, {}, {}, {}
    for node in nodes:
        leakage = [(level, -current[f"i(vh_l{step}_{nl.safe_name(node)})"])
                   for step, level in enumerate(levels[node])]
        top, end = leakage[0][1], leakage[-1][1]
        suffix = "" if len(nodes) == 1 else f"_{node}"
        figures += [(f"cdyn_ff{suffix}", capacitance[node] * 1e15), (f"dv_mv{suffix}", drops[node] * 1e3),
                    (f"ileak_pa{suffix}", top * 1e12), (f"ileak_end_pa{suffix}", end * 1e12)]
        calculated[node] = hold_time(capacitance[node], drops[node], top)
        integrated[node] = hold_time_integrated(capacitance[node], leakage)
        # the constant-current model holds only while the node leaks down over the whole droop
        leaking[node] = all(value > 0 for _, value in leakage)
        when = crossing(waves["time"], waves[f"v(xbare.{node})"], vdd - drops[node], rising=False, after=HOLD_START)
        simulated[node] = None if when is None else when - HOLD_START
    applies = all(leaking.values())
    reached = all(simulated[node] is not None for node in nodes)
    figures += [("window_ns", (LEAK_WINDOW - HOLD_START) * 1e9), ("noise_allowance_mv", NOISE_ALLOWANCE * vdd * 1e3),
                ("levels", LEAK_LEVELS), ("applies", int(applies)), ("reached", int(reached))]
    for figure, times in (("thold_calc_ns", calculated), ("thold_int_ns", integrated)):
        known = {node: value for node, value in times.items() if value is not None}
        if known:
            figures.append((figure, least(known)[1] * 1e9))
    if reached:
        figures.append(("thold_keeperless_ns", least(simulated)[1] * 1e9))
    return figures, []


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ocdom.bench", description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=("share", "hold", "leak"))
    parser.add_argument("cell")
    parser.add_argument("--corner", help="outside signoff: the corner of signoff/ocdom.limits.toml")
    parser.add_argument("--netlist", type=pathlib.Path, help="outside signoff: the cell's netlist")
    args = parser.parse_args(argv)
    try:
        context = Context(args.cell, args.corner, args.netlist)
        run = {"share": share_bench, "hold": hold_bench, "leak": leak_bench}[args.bench]
        figures, failures = run(context)
    except (BenchError, charge.ChargeError, SpiceError, nl.NetlistError, CellError, OSError) as error:
        print(f"ocdom.bench: {error}", file=sys.stderr)
        return 1
    except Exception as error:  # ngspice and its waveforms
        print(f"ocdom.bench: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    for failure in failures:
        print(f"ocdom.bench: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
