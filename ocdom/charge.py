"""Charge-sharing calculator for the OCDOM domino cells.

The precharged node (capacitance Cy at VDD) is joined by an on NMOS to internal nodes
(Cx, starting low). The charge balance settles at Cy VDD / (Cy + Cx) unless the joining
device cuts off first, when the internal nodes reach the gate voltage minus the
threshold with body effect. The rising gates also push charge into the joined nodes
through their overlap and, while the device conducts, through the channel.

The worst event of a cell is found from its extracted netlist and legal rule: every legal
input state is tried, the nodes that it joins to a dynamic node without discharging it
are collected, and the state that draws the most charge from the dynamic node wins.
The capacitances, the coupling and the threshold come from one short ngspice run on the
same netlist at the corner in question.
"""

import argparse
import math
import pathlib
import sys
from dataclasses import dataclass, field

from ocdom import netlist as nl
from ocdom.cell import CellError, evaluate, legal_rule, legal_states, read_cell
from ocdom.spice import SpiceError, default_header, integral, mean, read_corner, run_ngspice

ROOT = pathlib.Path(__file__).resolve().parents[1]

PHI = 0.8
CUTOFF_CURRENT = 20e-9
CUTOFF_GATE_SHARE = 0.8
X_SWING = 0.3
NODE_SWING_SHARE = 0.5
RAMP = 1e-9
EDGE = 60e-12
LAG = 50e-12


class ChargeError(Exception):
    pass


# charge balance

def check_capacitance(name, value):
    if not isinstance(value, (int, float)) or math.isnan(value):
        raise ChargeError(f"{name} is not a number")
    if value < 0:
        raise ChargeError(f"{name} = {value:g} F is negative")


def check_supply(vdd):
    if not isinstance(vdd, (int, float)) or math.isnan(vdd) or vdd <= 0:
        raise ChargeError(f"VDD = {vdd} V must be above zero")


def equalise(cx, cy, vdd):
    """Final voltage of Cy, precharged to vdd, shared with Cx that starts at 0 V."""
    check_supply(vdd)
    check_capacitance("Cx", cx)
    check_capacitance("Cy", cy)
    if cy == 0:
        raise ChargeError("Cy = 0: the dynamic node holds no charge")
    return cy * vdd / (cy + cx)


@dataclass
class Threshold:
    vth0: float
    gamma: float
    phi: float = PHI

    def at(self, vsb):
        return self.vth0 + self.gamma * (math.sqrt(self.phi + max(vsb, 0.0)) - math.sqrt(self.phi))

    def cutoff(self, vg):
        """Source voltage at which an NMOS with its gate at vg stops conducting."""
        if vg - self.at(0.0) <= 0:
            return 0.0
        low, high = 0.0, vg
        for _ in range(60):
            middle = (low + high) / 2
            if middle < vg - self.at(middle):
                low = middle
            else:
                high = middle
        return (low + high) / 2

    @classmethod
    def fit(cls, vg1, vs1, vg2, vs2, phi=PHI):
        """Threshold and body coefficient from two source-follower points (gate, source)."""
        root1, root2 = math.sqrt(phi + vs1), math.sqrt(phi + vs2)
        if abs(root1 - root2) < 1e-6:
            raise ChargeError("follower points too close to fit a body coefficient")
        vth1, vth2 = vg1 - vs1, vg2 - vs2
        gamma = (vth1 - vth2) / (root1 - root2)
        return cls(vth1 - gamma * (root1 - math.sqrt(phi)), gamma, phi)


@dataclass
class Share:
    v_dynamic: float
    v_internal: float
    droop: float
    cut_off: bool


def share(cy, nodes, vdd, threshold=None, overlap=0.0, channel=0.0):
    """The dynamic node after the event.

    nodes: (capacitance, start voltage) of each internal node joined to the dynamic node.
    overlap: charge that the rising gates couple into the joined nodes, in C.
    channel: gate-to-channel capacitance of the joining devices, whose channel charge
    comes out of the joined nodes while they conduct.
    """
    check_supply(vdd)
    check_capacitance("Cy", cy)
    if cy == 0:
        raise ChargeError("Cy = 0: the dynamic node holds no charge")
    for capacitance, start in nodes:
        check_capacitance("Cx", capacitance)
        if not -vdd <= start <= vdd:
            raise ChargeError(f"start voltage {start:g} V lies outside -VDD to VDD")
    check_capacitance("coupling capacitance", channel)

    def channel_charge(v):
        if channel == 0 or threshold is None:
            return 0.0
        return channel * max(0.0, vdd - v - threshold.at(v))

    def excess(v):
        return (cy * (v - vdd) + sum(c * (v - start) for c, start in nodes)
                - overlap - channel_charge(v))

    low, high = -vdd, 2 * vdd + abs(overlap) / cy
    if excess(low) > 0 or excess(high) < 0:
        raise ChargeError("the charge balance has no solution between -VDD and 2 VDD")
    for _ in range(80):
        middle = (low + high) / 2
        if excess(middle) < 0:
            low = middle
        else:
            high = middle
    level = (low + high) / 2

    limit = threshold.cutoff(vdd) if threshold is not None else None
    if limit is None or level <= limit:
        return Share(level, level, vdd - level, False)
    taken = sum(c * max(limit - start, 0.0) for c, start in nodes)
    v_dynamic = vdd + (overlap - taken) / cy
    return Share(v_dynamic, limit, vdd - v_dynamic, True)


# legal states and the domino graph

def reach(start, devices, state, clock_high, structure):
    """Nodes joined to start through the devices that conduct in this state."""
    on = [device for device in devices
          if (device.gate == structure.clock and clock_high) or state.get(device.gate)]
    found, frontier = {start}, [start]
    while frontier:
        node = frontier.pop()
        for device in on:
            other = device.other_end(node)
            if other is not None and other not in found:
                found.add(other)
                if other != structure.vss:
                    frontier.append(other)
    return found


@dataclass
class Event:
    dynamic: str
    kind: str
    state: dict
    internal: list
    precharged: list
    discharge: dict
    rising: list = field(default_factory=list)
    start: dict = field(default_factory=dict)

    def joined(self, capacitance):
        return [(capacitance[node], self.start.get(node, 0.0)) for node in self.internal]

    def describe(self):
        high = [pin for pin, value in self.state.items() if value]
        phase = "during evaluate" if self.kind == "evaluate" else "before CLK rises"
        return f"{', '.join(high)} rise {phase}, joining {', '.join(self.internal)} to {self.dynamic}"


class Topology:
    def __init__(self, subckt, cell):
        self.subckt = subckt
        self.structure = nl.domino(subckt)
        self.inputs = cell["inputs"][1:]
        self.outputs = cell["outputs"]
        self.functions = cell["functions"]
        self.devices = self.structure.tree + self.structure.feet
        missing = {device.gate for device in self.structure.tree} - set(self.inputs)
        if missing:
            raise ChargeError(f"{subckt.name}: tree gates {sorted(missing)} are no data inputs")

    def nodes(self):
        found = set()
        for device in self.devices:
            found |= {device.drain, device.source}
        return found - {self.structure.vss}

    def dischargeable(self, states):
        """Internal nodes that some legal evaluation pulls to VSS while no dynamic node sees them."""
        found = {}
        dynamic = set(self.structure.dynamic)
        for state in states:
            grounded = reach(self.structure.vss, self.devices, state, True, self.structure)
            for node in sorted(grounded - dynamic - {self.structure.vss}):
                if node in found:
                    continue
                if not reach(node, self.devices, state, True, self.structure) & dynamic:
                    found[node] = state
        return found

    def check_function(self, node, state, discharged):
        output = self.structure.outputs.get(node)
        if output is None or output not in self.functions:
            return
        if bool(evaluate(self.functions[output], state)) != discharged:
            raise ChargeError(f"{self.subckt.name}: in state {state} the tree "
                              f"{'discharges' if discharged else 'holds'} {node}, "
                              f"but the function of {output} disagrees")

    def events(self, rule):
        states = legal_states(self.inputs, rule)
        if not states:
            raise ChargeError(f"{self.subckt.name}: no input state is legal")
        lowest = self.dischargeable(states)
        dynamic = set(self.structure.dynamic)
        found = []
        for node in self.structure.dynamic:
            if node not in self.structure.outputs:
                continue
            evaluate_events, skew_events = [], []
            for state in states:
                joined = reach(node, self.devices, state, True, self.structure)
                discharged = self.structure.vss in joined
                self.check_function(node, state, discharged)
                if not discharged:
                    internal = sorted(n for n in joined - dynamic if n in lowest)
                    if internal:
                        evaluate_events.append(self.event(node, "evaluate", state, joined, internal, states))
                joined = reach(node, self.devices, state, False, self.structure)
                internal = sorted(n for n in joined - dynamic if n in lowest)
                if internal:
                    skew_events.append(self.event(node, "skew", state, joined, internal, states))
            found += evaluate_events or skew_events
        return found

    def event(self, node, kind, state, joined, internal, states):
        precharged = sorted((joined & set(self.structure.dynamic)) - {node})
        discharge = self.discharge_state(internal, states)
        rising = [pin for pin in self.inputs if state[pin]]
        return Event(node, kind, dict(state), internal, precharged, discharge, rising)

    def discharge_state(self, internal, states):
        """One legal evaluation that pulls every node of the event low without a dynamic node seeing it."""
        dynamic = set(self.structure.dynamic)
        for state in sorted(states, key=lambda s: sum(s.values())):
            grounded = reach(self.structure.vss, self.devices, state, True, self.structure)
            if set(internal) <= grounded and not any(
                    reach(n, self.devices, state, True, self.structure) & dynamic for n in internal):
                return dict(state)
        raise ChargeError(f"{self.subckt.name}: no single legal evaluation discharges {internal}")

    def full_discharge_state(self, rule):
        """The legal evaluation that pulls the most nodes to VSS, dynamic nodes included."""
        best, count = None, -1
        for state in legal_states(self.inputs, rule):
            grounded = reach(self.structure.vss, self.devices, state, True, self.structure)
            if len(grounded) > count:
                best, count = state, len(grounded)
        return dict(best)


def droop_without_coupling(event, capacitance, vdd, threshold):
    cy = capacitance[event.dynamic] + sum(capacitance[n] for n in event.precharged)
    return share(cy, event.joined(capacitance), vdd, threshold).droop


def worst_event(events, capacitance, vdd, threshold):
    """The event that draws the dynamic node lowest; on a tie the one with fewer rising gates, then the first.

    With a single precharged node in the event that is the event drawing the most charge.
    """
    if not events:
        raise ChargeError("no charge-sharing event to choose from")
    for event in events:
        for node in [event.dynamic] + event.internal + event.precharged:
            if node not in capacitance:
                raise ChargeError(f"no capacitance for node {node}")
    best, best_key = None, None
    for event in events:
        key = (round(droop_without_coupling(event, capacitance, vdd, threshold), 9), -len(event.rising))
        if best is None or key > best_key:
            best, best_key = event, key
    return best


# ngspice charge measurement

class MeasureDeck:
    """Copies of the cell, each with some internal nets brought out and held by sources."""

    def __init__(self, subckt, topology, vdd):
        self.subckt, self.topology, self.vdd = subckt, topology, vdd
        self.lines, self.columns, self.count = [], [], 0

    def copy(self, held, clock, gates, z_level, probed=()):
        """held: net to source text; gates: input to source text; probed: nets only brought out."""
        index = self.count
        self.count += 1
        structure = self.topology.structure
        name = f"{self.subckt.name}_m{index}"
        promoted = nl.with_ports(self.subckt, list(held) + [net for net in probed if net not in held])
        self.lines.append(promoted.text(name=name).rstrip())
        nets = {}
        for port in promoted.ports:
            nets[port] = f"{nl.safe_name(port.lower())}_{index}"
        self.lines.append(f"Vvdd{index} {nets[structure.vdd]} 0 {self.vdd:g}")
        self.lines.append(f"Vvss{index} {nets[structure.vss]} 0 0")
        if isinstance(clock, bool):
            clock = f"{self.vdd if clock else 0.0:g}"
        self.lines.append(f"Vclk{index} {nets[structure.clock]} 0 {clock}")
        for pin in self.topology.inputs:
            self.lines.append(f"Vin_{pin.lower()}{index} {nets[pin]} 0 {gates.get(pin, '0')}")
        for output in self.topology.outputs:
            self.lines.append(f"Vz_{output.lower()}{index} {nets[output]} 0 {z_level:g}")
        for net, source in held.items():
            self.lines.append(f"Vh_{nl.safe_name(net.lower())}{index} {nets[net]} 0 {source}")
            self.columns.append(f"i(vh_{nl.safe_name(net.lower())}{index})")
        self.lines.append(f"X{index} {' '.join(nets[port] for port in promoted.ports)} {name}")
        return index, nets

    def text(self, header, netlist_note):
        return "\n".join([f"* {self.subckt.name} charge measurement ({netlist_note})", header.rstrip()]
                         + self.lines
                         + [".option rshunt=1e13",
                            ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                            f"tran 5p {4 * RAMP:.3e}",
                            f"wrdata waves.txt {' '.join(self.columns)}",
                            ".endc", ".end"]) + "\n"


def ramp(start, stop):
    return f"PWL(0 {start:.6g} {RAMP:.3e} {start:.6g} {2 * RAMP:.3e} {stop:.6g})"


def delivered(waves, column):
    """Charge a holding source delivers into its net over the ramp, less its steady current."""
    times, current = waves["time"], [-value for value in waves[column]]
    baseline = mean(times, current, 0.5 * RAMP, RAMP)
    settled = 3 * RAMP
    return integral(times, current, RAMP, settled) - baseline * (settled - RAMP)


def run_measure(deck, header, folder, note):
    waves = run_ngspice(folder, deck.text(header, note))
    missing = [column for column in deck.columns if column not in waves]
    if missing:
        raise ChargeError(f"{folder}: ngspice wrote no {', '.join(missing)}")
    return waves


def held_high(structure, vdd):
    return {node: f"{vdd:g}" for node in structure.dynamic}


def column(net, index):
    return f"i(vh_{nl.safe_name(net.lower())}{index})"


def measure_nodes(subckt, topology, nodes, events, vdd, header, folder):
    """Capacitance of each node, each event's start voltages, and the threshold on the first event."""
    event = events[0] if events else None
    deck = MeasureDeck(subckt, topology, vdd)
    structure = topology.structure

    # dynamic nodes with CLK high and the keepers off, internal nodes with CLK low
    plan = {}
    for node in nodes:
        held = held_high(structure, vdd)
        if node in structure.dynamic:
            held[node] = ramp(vdd, vdd - X_SWING)
            index, _ = deck.copy(held, True, {}, vdd)
            plan[node] = (column(node, index), -X_SWING)
        else:
            held[node] = ramp(0.0, NODE_SWING_SHARE * vdd)
            index, _ = deck.copy(held, False, {}, vdd)
            plan[node] = (column(node, index), NODE_SWING_SHARE * vdd)

    # each event's discharge cycle: an evaluation, then CLK falls and the inputs after it
    fall = f"PWL(0 {vdd:g} {RAMP:.3e} {vdd:g} {RAMP + EDGE:.3e} 0)"
    late_fall = f"PWL(0 {vdd:g} {RAMP + LAG:.3e} {vdd:g} {RAMP + LAG + EDGE:.3e} 0)"
    cycles = {}
    for item in events:
        key = (tuple(sorted(item.discharge.items())), tuple(item.internal))
        if key not in cycles:
            gates = {pin: late_fall for pin, level in item.discharge.items() if level}
            index, nets = deck.copy({}, fall, gates, 0.0, probed=item.internal)
            cycles[key] = {node: f"v({nets[node]})" for node in item.internal}
            deck.columns += cycles[key].values()

    # source followers at two gate voltages
    follower = []
    for share_of_vdd in (1.0, CUTOFF_GATE_SHARE) if event is not None else ():
        sink = event.internal[0]
        gate = share_of_vdd * vdd
        index, nets = deck.copy(held_high(structure, vdd), event.kind == "evaluate",
                                {pin: f"{gate:g}" for pin in event.rising}, vdd, probed=[sink])
        deck.lines.append(f"Isink{index} {nets[sink]} 0 {CUTOFF_CURRENT:g}")
        deck.columns.append(f"v({nets[sink]})")
        follower.append((gate, f"v({nets[sink]})"))

    waves = run_measure(deck, header, folder, "node capacitance and threshold")
    capacitance = {}
    for node, (name, step) in plan.items():
        capacitance[node] = delivered(waves, name) / step
        if capacitance[node] <= 0:
            raise ChargeError(f"{subckt.name}: measured capacitance of {node} is {capacitance[node]:g} F")
    for item in events:
        probes = cycles[(tuple(sorted(item.discharge.items())), tuple(item.internal))]
        item.start = {node: waves[name][-1] for node, name in probes.items()}
    if not follower:
        return capacitance, None
    (gate1, name1), (gate2, name2) = follower
    threshold = Threshold.fit(gate1, waves[name1][-1], gate2, waves[name2][-1])
    return capacitance, threshold


def measure_coupling(subckt, topology, events, vdd, threshold, header, folder):
    """Charge each event's rising gates push into its joined nodes: (overlap, channel capacitance)."""
    deck = MeasureDeck(subckt, topology, vdd)
    structure = topology.structure
    plan = []
    for event in events:
        joined = [event.dynamic] + event.internal
        columns = {}
        for level in (vdd, 0.0):
            held = held_high(structure, vdd)
            held.update({node: f"{level:g}" for node in joined})
            index, _ = deck.copy(held, event.kind == "evaluate",
                                 {pin: ramp(0.0, vdd) for pin in event.rising}, vdd)
            columns[level] = [column(node, index) for node in joined]
        plan.append(columns)

    waves = run_measure(deck, header, folder, "gate coupling")
    overdrive = vdd - threshold.at(0.0)
    if overdrive <= 0:
        raise ChargeError(f"{subckt.name}: threshold {threshold.at(0.0):.3f} V is above VDD")
    results = []
    for columns in plan:
        # a held source takes out what the gate pushes in
        overlap = -sum(delivered(waves, name) for name in columns[vdd])
        on = -sum(delivered(waves, name) for name in columns[0.0])
        results.append((overlap, max(on - overlap, 0.0) / overdrive))
    return results


@dataclass
class Prediction:
    event: Event
    cy: float
    cx: float
    threshold: Threshold
    overlap: float
    channel: float
    result: Share
    plain: float
    vdd: float


def predict(subckt, cell, vdd, header, folder, rule=None, only=None):
    """Worst event of every dynamic node with an output, and its predicted droop."""
    topology = Topology(subckt, cell)
    events = topology.events(rule)
    if only is not None:
        net = nl.find_net(subckt, only)
        if net not in topology.structure.dynamic:
            raise ChargeError(f"{subckt.name}: {only} is not a precharged node")
        events = [event for event in events if event.dynamic == net]
    if not events:
        raise ChargeError(f"{subckt.name}: no legal event joins a low node to a dynamic node")
    folder = pathlib.Path(folder)

    nodes = sorted({n for event in events for n in [event.dynamic] + event.internal + event.precharged})
    capacitance, threshold = measure_nodes(subckt, topology, nodes, events, vdd, header, folder / "nodes")
    chosen = [worst_event([event for event in events if event.dynamic == node], capacitance, vdd, threshold)
              for node in sorted({event.dynamic for event in events})]
    coupling = measure_coupling(subckt, topology, chosen, vdd, threshold, header, folder / "coupling")

    predictions = []
    for event, (overlap, channel) in zip(chosen, coupling):
        cy = capacitance[event.dynamic] + sum(capacitance[n] for n in event.precharged)
        joined = event.joined(capacitance)
        cx = sum(c for c, _ in joined)
        result = share(cy, joined, vdd, threshold, overlap, channel)
        plain = vdd - equalise(cx, cy, vdd)
        predictions.append(Prediction(event, cy, cx, threshold, overlap, channel, result, plain, vdd))
    return predictions


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ocdom.charge", description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)
    plain = commands.add_parser("equalise", help="full equalisation of two capacitors")
    plain.add_argument("--cy-ff", type=float, required=True, help="precharged node, fF")
    plain.add_argument("--cx-ff", type=float, required=True, help="internal node at 0 V, fF")
    plain.add_argument("--vdd", type=float, required=True)
    cell = commands.add_parser("cell", help="worst event of a cell on its extracted netlist")
    cell.add_argument("--cell", required=True)
    cell.add_argument("--netlist", type=pathlib.Path, required=True)
    cell.add_argument("--corner", default="tt")
    cell.add_argument("--node", help="one dynamic node instead of every one with an output")
    cell.add_argument("--work", type=pathlib.Path, default=ROOT / "build" / "charge")
    args = parser.parse_args(argv)

    try:
        if args.command == "equalise":
            level = equalise(args.cx_ff * 1e-15, args.cy_ff * 1e-15, args.vdd)
            print(f"vfinal_v = {level:.4f}")
            print(f"droop_v = {args.vdd - level:.4f}")
            return 0
        description = read_cell(ROOT / "cells" / args.cell / "cell.toml")
        subckt = nl.read_subckt(args.netlist, args.cell)
        corner = read_corner(args.corner)
        folder = args.work / f"{args.cell}_{args.corner}"
        for prediction in predict(subckt, description, corner["vdd"], default_header(corner), folder,
                                  legal_rule(args.cell), args.node):
            print_prediction(prediction)
    except (ChargeError, SpiceError, nl.NetlistError, CellError, OSError) as error:
        print(f"ocdom.charge: {error}", file=sys.stderr)
        return 2
    except Exception as error:  # ngspice and its waveforms
        print(f"ocdom.charge: {error}", file=sys.stderr)
        return 2
    return 0


def print_prediction(prediction):
    node = prediction.event.dynamic
    print(f"# {node}: {prediction.event.describe()}")
    print(f"cy_ff_{node} = {prediction.cy * 1e15:.3f}")
    print(f"cx_ff_{node} = {prediction.cx * 1e15:.3f}")
    for internal in prediction.event.internal:
        print(f"start_v_{internal} = {prediction.event.start.get(internal, 0.0):.3f}")
    print(f"cutoff_v_{node} = {prediction.threshold.cutoff(prediction.vdd):.3f}")
    print(f"overlap_fc_{node} = {prediction.overlap * 1e15:.3f}")
    print(f"channel_ff_{node} = {prediction.channel * 1e15:.3f}")
    print(f"plain_droop_mv_{node} = {prediction.plain * 1e3:.1f}")
    print(f"predicted_droop_mv_{node} = {prediction.result.droop * 1e3:.1f}")


if __name__ == "__main__":
    sys.exit(main())
