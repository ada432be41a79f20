"""Characteriser: Liberty for the OCDOM domino cells from our own ngspice runs.

Every run is one ngspice deck on the netlist that `signoff extract` writes, with several
copies of the cell (one per load of a table row's light or heavy loads, or one per state or
offset), in its own folder and on one thread. A pool of workers runs the decks and logs what
each cost. Waveforms come back through wrdata and are measured here, so every figure has one
definition in this file.
"""

import argparse
import concurrent.futures
import math
import os
import pathlib
import re
import resource
import sys
import tomllib

from ocdom import liberty
from ocdom.cell import LIMITS, CellError, evaluate, legal_rule, legal_states, pins_of, read_cell, states_of
from ocdom.liberty import KIT_LIBERTY
from ocdom.spice import SLEW_LEVELS, SpiceError, crossing, integral, mean, pwl, ramp, ramp_time, run_ngspice, value_at

ROOT = pathlib.Path(__file__).resolve().parents[1]

STEP = 10e-12
DELAY_LEVEL = 0.5
LOW_OK = 0.1
HIGH_OK = 0.9
SEARCH_OFFSETS = 5
SEARCH_ROUNDS = 4
SETUP_RANGE = (-0.5e-9, 0.5e-9)
SETUP_RELATIVE = 0.025
SETUP_MARGIN = 50e-12
STATES_TOGETHER = 4
SETUP_ROUNDS = 6
PULSE_RANGE = (0.0, 1.0e-9)
SPAN_MOVES = 2
STATE_COPIES = 20
SEQUENCE_ROUNDS = 4
SEQUENCE_ADDED = 2
SEQUENCE_SPAN = 0.12e-9
SEQUENCE_MARGIN = 5e-12
CHECK_MARGIN = 0.01
SEQUENCE_SEARCH_ROUNDS = 3

# Around the short precharge of the low pulse and its next CLK edge every run takes a time
# point at least this often once the bracket is narrower than FINE_BELOW, because a 10 ps
# step moved the width by 2 ps and halving 2 ps moved it by none (ocd_dor4_1 at tt and
# 0.3 pF). The bracket of the coarse rounds is widened by FINE_MARGIN on both sides first.
FINE_STEP = 2e-12
FINE_TAIL = 0.6e-9
FINE_BELOW = 60e-12
FINE_MARGIN = 5e-12

# Settling windows after the end of the ramp before each. The four lightest loads settle
# within them, and the three heaviest run in a deck of their own with the long windows.
WINDOWS = {
    "clock": 3.25e-9,
    "clock_tail": 3e-9,
    "input": 3.25e-9,
    "early": 2e-9,
    "state": 1.5e-9,
    "constraint": 1.5e-9,
    "pulse_first": 4e-9,
    "pulse_high_tail": 1e-9,
}
LONG_WINDOWS = {"clock": 8e-9, "clock_tail": 8e-9, "input": 8e-9, "early": 6e-9}

# A 1 fF output follows X within a few hundred picoseconds, so the low pulse's light runs
# need neither the long true evaluation nor the long watch of the 0.3 pF runs.
LIGHT_PULSE_WINDOWS = {"pulse_first": 1.5e-9, "pulse_low_tail": 3e-9}

# A 1 fF output's edge takes 15 to 35 ps up to 640.8 ps of input slew, and a 10 ps step read
# its transition up to 2.3 ps long. The light table decks take a time point at least every
# TABLE_STEP from a quarter into each such input ramp until TABLE_TAIL after it, which reads
# it within 0.05 ps of a 1 ps step. Past that slew the 10 ps step is within 1.2 ps.
TABLE_STEP = 3e-12
TABLE_TAIL = 0.2e-9
TABLE_FINE_SLEW = 0.7e-9
LOAD_GROUPS = ((0, 1, 2, 3), (4, 5, 6))


class CharacterisationError(Exception):
    pass


def window(job, name):
    if name in job.get("windows", {}):
        return job["windows"][name]
    # A false evaluation after a short precharge is judged at the end of the run, and a
    # 300 fF output takes about 8 ns at ss to fall below 10 % of VDD.
    if name == "pulse_low_tail":
        return 8e-9 + 3 * job["slew"]
    if name in LONG_WINDOWS and job.get("long"):
        return LONG_WINDOWS[name]
    return WINDOWS[name]


# corners and table indices

def read_corners(limits=ROOT / "signoff" / "ocdom.limits.toml"):
    data = tomllib.loads(pathlib.Path(limits).read_text())
    corners = {}
    for corner in data.get("corner", []):
        corners[corner["name"]] = {"name": corner["name"], "process": corner["process"],
                                   "vdd": float(corner["vdd"]), "temp": float(corner["temp"])}
    if not corners:
        raise CharacterisationError(f"{limits}: no [[corner]]")
    return corners


def template(path, name):
    """Variables and the two indices of one lu_table_template of a Liberty file."""
    text = pathlib.Path(path).read_text()
    match = re.search(rf"lu_table_template\s*\(\s*{name}\s*\)\s*\{{(.*?)\}}", text, re.S)
    if not match:
        raise CharacterisationError(f"{path}: no template {name}")
    body = match.group(1)
    indices = []
    for key in ("index_1", "index_2"):
        found = re.search(key + r'\s*\(\s*"([^"]*)"\s*\)', body)
        if not found:
            raise CharacterisationError(f"{path}: {name} has no {key}")
        try:
            indices.append([float(value) for value in found.group(1).split(",")])
        except ValueError:
            raise CharacterisationError(f"{path}: {name} {key} is not a list of numbers") from None
    return re.findall(r"variable_\d\s*:\s*(\w+)\s*;", body), indices


def read_kit_indices(path=KIT_LIBERTY):
    _, (slews, loads) = template(path, "TIMING_DELAY_7x7ds1")
    if len(slews) != 7 or len(loads) != 7:
        raise CharacterisationError(f"{path}: expected 7 by 7 indices")
    return [value * 1e-9 for value in slews], [value * 1e-12 for value in loads]


def read_constraint_indices(path=KIT_LIBERTY):
    """Data and CLK transitions of the kit's constraint tables, in seconds."""
    variables, indices = template(path, "CONSTRAINT_4x4")
    if variables != ["constrained_pin_transition", "related_pin_transition"]:
        raise CharacterisationError(f"{path}: CONSTRAINT_4x4 has variables {variables}")
    for key, values in zip(("index_1", "index_2"), indices):
        if len(values) != 4 or values != sorted(values):
            raise CharacterisationError(f"{path}: CONSTRAINT_4x4 {key} is not four rising values")
    return [value * 1e-9 for value in indices[0]], [value * 1e-9 for value in indices[1]]


# cells and functions

def load_cell(name, limits=LIMITS):
    try:
        cell = read_cell(ROOT / "cells" / name / "cell.toml")
        cell["legal"] = legal_rule(name, limits)
    except CellError as error:
        raise CharacterisationError(f"{name}: {error}") from None
    cell["data"] = cell["inputs"][1:]
    if cell["legal"] is not None:
        unknown = pins_of(cell["legal"]) - set(cell["data"])
        if unknown:
            raise CharacterisationError(f"{name}: legal rule uses {', '.join(sorted(unknown))}, not a data input")
    return cell


def subckt_ports(netlist, name):
    text = pathlib.Path(netlist).read_text()
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", text, re.M | re.I)
    if not match:
        raise CharacterisationError(f"{netlist}: no .subckt {name}")
    return match.group(1).split()


def is_legal(cell, values):
    return cell.get("legal") is None or evaluate(cell["legal"], values)


def require_legal(cell, values, what):
    if not is_legal(cell, values):
        raise CharacterisationError(f"{cell['name']}: {what} breaks the legal rule")


def switches(cell, output, pin, values):
    """Whether the pin, rising in this state of the other inputs, makes the output true."""
    function = cell["functions"][output]
    low, high = {**values, pin: 0}, {**values, pin: 1}
    return (is_legal(cell, low) and is_legal(cell, high)
            and not evaluate(function, low) and evaluate(function, high))


def sensitising_states(cell, output, pin):
    others = [name for name in cell["data"] if name != pin]
    return [values for values in states_of(others) if switches(cell, output, pin, values)]


def reached(cell, pin):
    """The outputs whose function names the pin, each of which gets an arc from it."""
    return [output for output in cell["outputs"] if pin in pins_of(cell["functions"][output])]


def true_outputs(cell, state):
    return [output for output in cell["outputs"] if evaluate(cell["functions"][output], state)]


def switched_outputs(cell, pin, state):
    return [output for output in cell["outputs"] if switches(cell, output, pin, state)]


def clock_candidates(cell):
    """Legal states in which CLK makes at least one output rise."""
    states = [values for values in states_of(cell["data"])
              if is_legal(cell, values) and true_outputs(cell, values)]
    if not states:
        raise CharacterisationError(f"{cell['name']}: no legal state makes an output true")
    return states


def input_candidates(cell, pin):
    """Legal states of the other inputs in which the pin makes at least one output rise."""
    for output in reached(cell, pin):
        if not sensitising_states(cell, output, pin):
            raise CharacterisationError(f"{cell['name']}: no legal state lets {pin} switch {output}")
    others = [name for name in cell["data"] if name != pin]
    return [values for values in states_of(others) if switched_outputs(cell, pin, values)]


def in_decks(states):
    """Candidate states split into decks of at most STATE_COPIES copies.

    A deck of many copies costs more per copy than several of 20 (a third more for the 138
    clock states of ocd_modl4_1), and the small decks share the workers.
    """
    return [states[start:start + STATE_COPIES] for start in range(0, len(states), STATE_COPIES)]


def slowest_entry(candidates):
    """The (state, delay) with the largest delay; ties keep the first."""
    if not candidates:
        raise CharacterisationError("no candidate state to choose from")
    best = None
    for state, delay in candidates:
        if delay is None or math.isnan(delay):
            raise CharacterisationError(f"state {state} has no delay")
        if best is None or delay > best[1]:
            best = (state, delay)
    return best


def slowest(candidates):
    """The candidate with the largest delay; ties keep the first."""
    return slowest_entry(candidates)[0]


def setup_search(data_slew, clock_slew, first=None):
    """Slews, first span and stopping rule of a setup search at one point of the table.

    A slowly rising CLK keeps the precharge device on while the foot turns on, so the setup
    falls below the first point's by up to about half the extra ramp time: at 2.5 ns on both
    pins the input of ocd_dor4_1 may fall 1.9 ns after CLK at ss, 1.8 ns later than at 18.6 ps.
    A search stops once its bracket is within SETUP_RELATIVE of its value, or after
    SETUP_ROUNDS rounds.
    """
    search = {"data_slew": data_slew, "clock_slew": clock_slew, "relative": SETUP_RELATIVE, "rounds": SETUP_ROUNDS}
    if first is None:
        search["bracket"] = SETUP_RANGE
    else:
        value, data_first, clock_first = first
        extra = (ramp_time(data_slew) - ramp_time(data_first) + ramp_time(clock_slew) - ramp_time(clock_first)) / 2
        search["bracket"] = (value - extra / 2 - SETUP_MARGIN, value + SETUP_MARGIN)
    return search


def maximal_states(states, cell):
    """The states of the list in which no low input can be raised to reach another state of it."""
    keys = {tuple(sorted(state.items())) for state in states}
    return [state for state in states
            if not any(tuple(sorted({**state, pin: 1}.items())) in keys for pin in cell["data"] if not state[pin])]


def low_pulse_sequences(cell, slowest):
    """(true state before, false state after) pairs of the low-pulse runs, on the heavy and
    on the light load.

    Before: each legal true state with every input high that the legal rule allows, and the
    given slowest states. A true evaluation with more inputs high leaves more of the tree
    discharged and more falling gates against the precharge. After, on the heavy load: every
    input low. After, on the light load: each legal state with no output true and as many
    inputs high as allows, whose inputs rise with CLK and join the nodes that the evaluation
    before discharged to X. On the heavy load the output is still high when such an event
    comes, so the keeper is off and X can stay near VM for longer than the run watches it,
    whatever the width (ocd_dao22_1 at ss).
    """
    legal = legal_states(cell["data"], cell.get("legal"))
    true = [state for state in legal if true_outputs(cell, state)]
    false = [state for state in legal if not true_outputs(cell, state)]
    low = {name: 0 for name in cell["data"]}
    if not true or low not in false:
        raise CharacterisationError(f"{cell['name']}: a low pulse needs a legal true state and every input low")
    before = maximal_states(true, cell)
    for state in slowest:
        if state not in true:
            raise CharacterisationError(f"{cell['name']}: {state_text(state)} is not a legal true state")
        if state not in before:
            before.append(state)
    sharing = [state for state in maximal_states(false, cell) if state != low]
    return ([(first, low) for first in before],
            [(first, second) for first in before for second in sharing])


def extreme_states(cell):
    """The legal states with the fewest and with the most inputs high, the first and the last in input order."""
    legal = legal_states(cell["data"], cell.get("legal"))
    if not legal:
        raise CharacterisationError(f"{cell['name']}: no input state meets the legal rule")
    fewest = min(sum(values.values()) for values in legal)
    most = max(sum(values.values()) for values in legal)
    low = [values for values in legal if sum(values.values()) == fewest][0]
    high = [values for values in legal if sum(values.values()) == most][-1]
    return low, high


# ngspice

def deck_text(title, cell, corner, netlist, copies, tstop, columns, options="", fine=()):
    """copies: list of (pins, load) where pins maps each input to a list of (time, level).

    fine: (start, stop, step) windows in which the run takes a time point at least every step,
    forced by the corners of a source that drives nothing but its own resistor.
    """
    vdd = corner["vdd"]
    ports = subckt_ports(netlist, cell["name"])
    lines = [f"* {title}",
             f".lib cornerMOSlv.lib mos_{corner['process']}",
             f".include {netlist}",
             f".temp {corner['temp']:g}",
             f".option rshunt=1e13 {options}".rstrip(),
             "VSS vss 0 0"]
    for index, (pins, load) in enumerate(copies):
        nets = {"VDD": f"vdd{index}", "VSS": "vss"}
        lines.append(f"Vdd{index} vdd{index} 0 {vdd:g}")
        for pin in cell["inputs"]:
            nets[pin] = f"{pin.lower()}{index}"
            lines.append(f"V{pin.lower()}{index} {nets[pin]} 0 {pwl(pins[pin], vdd)}")
        for output in cell["outputs"]:
            nets[output] = f"{output.lower()}{index}"
            lines.append(f"C{output.lower()}{index} {nets[output]} 0 {load:.6e}")
        lines.append(f"X{index} {' '.join(nets[port] for port in ports)} {cell['name']}")
    if fine:
        corners = [(0, 0)]
        for start, stop, step in sorted(fine):
            start = max(start, corners[-1][0] + step)
            if stop <= start:
                continue
            count = math.ceil((stop - start) / step)
            corners += [(start + (stop - start) * k / count, 0) for k in range(count + 1)]
        text = pwl(corners, 1)[4:-1].split(" ")
        pairs = [" ".join(text[k:k + 16]) for k in range(0, len(text), 16)]
        lines += ["Vfine fine 0 PWL(" + "\n+ ".join(pairs) + ")", "Rfine fine 0 1k"]
    lines += [".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              f"tran {STEP:.3e} {tstop:.6e} 0 {STEP:.3e}",
              f"wrdata waves.txt {' '.join(columns)}",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


# jobs

def run_folder(job):
    parts = [job["corner"]["name"], job["cell"]["name"], job["kind"]] + [str(part) for part in job.get("tag", ())]
    return pathlib.Path(job.get("work", ROOT / "build" / "char")) / "_".join(parts)


def clock_stimulus(cell, state, slew, high_time):
    """CLK rises at 0.5 ns and falls high_time after its ramp ends; data inputs sit at state."""
    start = 0.5e-9
    rise = ramp(0, 1, start, slew)
    fall_start = rise[-1][0] + high_time
    fall = ramp(1, 0, fall_start, slew)
    pins = {"CLK": [(0, 0)] + rise + fall}
    for pin in cell["data"]:
        pins[pin] = [(0, state[pin])]
    return pins, start, fall_start, fall[-1][0]


def edge_measure(times, stimulus, output, rising, vdd, after, label="the output"):
    edge = "rising" if rising else "falling"
    t_in = crossing(times, stimulus, DELAY_LEVEL * vdd, rising, after)
    if t_in is None:
        raise CharacterisationError(f"the {edge} input edge did not cross 50 % of VDD after {after * 1e9:.3f} ns")
    levels = (DELAY_LEVEL, SLEW_LEVELS[0 if rising else 1], SLEW_LEVELS[1 if rising else 0])
    t_out, low, high = (crossing(times, output, level * vdd, rising, after) for level in levels)
    for time, level in zip((t_out, low, high), levels):
        if time is None:
            raise CharacterisationError(f"{label} did not cross {level * 100:g} % of VDD {edge} "
                                        f"after {after * 1e9:.3f} ns")
    return t_out - t_in, high - low


def rise_energy(times, current, outputs, load, vdd, start, stop, tail=0.5e-9):
    """Internal energy of a rising event: the supply energy less what went into the loads and less leakage.

    The loads are charged to the voltage that the outputs reach at the window's end, and the
    leakage is the supply current over the window's last tail less the current still charging
    the loads, so an output that has not yet reached VDD biases neither. ngspice gives the
    current into the source's plus node, so a supply shows it negative.
    """
    charged = sum(value_at(times, z, stop) - value_at(times, z, start) for z in outputs)
    charging = sum(value_at(times, z, stop) - value_at(times, z, stop - tail) for z in outputs) / tail
    leak = -mean(times, current, stop - tail, stop) - load * charging
    return vdd * (-integral(times, current, start, stop) - leak * (stop - start) - load * charged)


def fall_energy(times, current, vdd, start, stop, leak):
    return vdd * (-integral(times, current, start, stop) - leak * (stop - start))


def edge_windows(job, starts):
    """Fine windows of a light table deck around input ramps that start at the given times."""
    if job.get("long") or job["slew"] > TABLE_FINE_SLEW:
        return []
    full = ramp_time(job["slew"])
    return [(start + full / 4, start + full + TABLE_TAIL, TABLE_STEP) for start in starts]


def output_columns(outputs, count):
    return [f"v({output.lower()}{k})" for output in outputs for k in range(count)]


def job_clock(job):
    """Every output that is true in the state, one copy per load.

    Energy is the whole event's for every output that switches, under the `when` of the
    state, which is what signoff's supplies show for that pin in that state.
    """
    cell, corner, slew = job["cell"], job["corner"], job["slew"]
    vdd = corner["vdd"]
    copies, timing = [], None
    for load in job["loads"]:
        pins, start, fall_start, fall_end = clock_stimulus(cell, job["state"], slew, window(job, "clock"))
        copies.append((pins, load))
        timing = (start, fall_start, fall_end)
    start, fall_start, fall_end = timing
    tstop = fall_end + window(job, "clock_tail")
    outputs = true_outputs(cell, job["state"])
    columns = ["v(clk0)"] + output_columns(cell["outputs"], len(copies)) + \
              [f"i(vdd{k})" for k in range(len(copies))]
    waves = run_ngspice(run_folder(job), deck_text(f"{cell['name']} CLK arcs", cell, corner,
                                                   job["netlist"], copies, tstop, columns,
                                                   fine=edge_windows(job, (start, fall_start))))
    times, clock = waves["time"], waves["v(clk0)"]
    rows = {output: [] for output in outputs}
    for k, load in enumerate(job["loads"]):
        current = waves[f"i(vdd{k})"]
        levels = [waves[f"v({output.lower()}{k})"] for output in cell["outputs"]]

        # The precharge ends in the state that the deck starts from, the DC operating point
        # with CLK low, so its leakage is taken before the CLK edge.
        low_leak = -mean(times, current, 0.1e-9, start)
        energy = {"rise_energy": rise_energy(times, current, levels, load, vdd, start, fall_start),
                  "fall_energy": fall_energy(times, current, vdd, fall_start, tstop, low_leak)}
        for output in outputs:
            z = waves[f"v({output.lower()}{k})"]
            label = f"{output} at {load * 1e15:g} fF"
            rise_delay, rise_slew = edge_measure(times, clock, z, True, vdd, 0, label)
            fall_delay, fall_slew = edge_measure(times, clock, z, False, vdd, fall_start - 1e-12, label)
            rows[output].append({"rise_delay": rise_delay, "rise_slew": rise_slew, "fall_delay": fall_delay,
                                 "fall_slew": fall_slew, **energy})
    return rows


def job_input(job):
    """Every output that the pin switches in the state, one copy per load, energy shared as for CLK."""
    cell, corner, slew, pin = job["cell"], job["corner"], job["slew"], job["pin"]
    vdd = corner["vdd"]
    clock_rise = ramp(0, 1, 0.5e-9, job["clock_slew"])

    # Outputs that the state already makes true at the CLK edge must settle before the pin
    # rises, because their keepers still feed the chain while they rise.
    early = true_outputs(cell, {**job["state"], pin: 0})
    start = clock_rise[-1][0] + (window(job, "early") if early else 0.5e-9)
    data_rise = ramp(0, 1, start, slew)
    fall_start = data_rise[-1][0] + window(job, "input")
    clock_fall = ramp(1, 0, fall_start, job["clock_slew"])
    data_fall_start = clock_fall[-1][0] + 0.5e-9

    # The run stops where the energy window ends, because nothing after the CLK fall is
    # measured. The run is causal, so the figures are exactly those of a longer run.
    tstop = fall_start
    copies = []
    for load in job["loads"]:
        pins = {"CLK": [(0, 0)] + clock_rise + clock_fall}
        for name in cell["data"]:
            pins[name] = [(0, job["state"].get(name, 0))]
        pins[pin] = [(0, 0)] + data_rise + ramp(1, 0, data_fall_start, slew)
        copies.append((pins, load))
    outputs = switched_outputs(cell, pin, job["state"])
    columns = [f"v({pin.lower()}0)"] + output_columns(cell["outputs"], len(copies)) + \
              [f"i(vdd{k})" for k in range(len(copies))]
    waves = run_ngspice(run_folder(job), deck_text(f"{cell['name']} {pin} arc", cell, corner,
                                                   job["netlist"], copies, tstop, columns,
                                                   fine=edge_windows(job, (start,))))
    times, data = waves["time"], waves[f"v({pin.lower()}0)"]
    rows = {output: [] for output in outputs}
    for k, load in enumerate(job["loads"]):
        levels = [waves[f"v({output.lower()}{k})"] for output in cell["outputs"]]
        energy = rise_energy(times, waves[f"i(vdd{k})"], levels, load, vdd, start, fall_start)
        for output in outputs:
            delay, transition = edge_measure(times, data, waves[f"v({output.lower()}{k})"], True, vdd, 0,
                                             f"{output} at {load * 1e15:g} fF")
            rows[output].append({"rise_delay": delay, "rise_slew": transition, "rise_energy": energy})
    return rows


def job_states(job):
    """One copy per candidate state at a middle slew and load.

    Returns (state, rise, fall) per copy, where rise and fall map each output that the
    trigger switches in that state to its delay (fall is empty for a data pin).
    """
    cell, corner = job["cell"], job["corner"]
    vdd = corner["vdd"]
    copies, timing = [], None
    for state in job["states"]:
        if job["pin"] is None:
            pins, start, fall_start, last_edge = clock_stimulus(cell, state, job["slew"], window(job, "state"))
        else:
            pins = {"CLK": [(0, 0)] + ramp(0, 1, 0.5e-9, job["slew"])}
            start = pins["CLK"][-1][0] + 0.5e-9
            for name in cell["data"]:
                pins[name] = [(0, state.get(name, 0))]
            pins[job["pin"]] = [(0, 0)] + ramp(0, 1, start, job["slew"])
            fall_start = None
            last_edge = pins[job["pin"]][-1][0]
        copies.append((pins, job["load"]))
        timing = (start, fall_start, last_edge)
    # The run ends a tail after the last edge that it measures, which leaves the delays
    # exactly as in a longer run.
    start, fall_start, last_edge = timing
    tstop = last_edge + window(job, "state")
    trigger = "clk" if job["pin"] is None else job["pin"].lower()
    columns = [f"v({trigger}{k})" for k in range(len(copies))] + output_columns(cell["outputs"], len(copies))
    waves = run_ngspice(run_folder(job), deck_text(f"{cell['name']} side states", cell, corner,
                                                   job["netlist"], copies, tstop, columns))
    times = waves["time"]
    result = []
    for k, state in enumerate(job["states"]):
        if job["pin"] is None:
            outputs = true_outputs(cell, state)
        else:
            outputs = switched_outputs(cell, job["pin"], state)
        stimulus = waves[f"v({trigger}{k})"]
        rise, fall = {}, {}
        for output in outputs:
            z = waves[f"v({output.lower()}{k})"]
            label = f"{output} in state {state_text(state)}"
            rise[output], _ = edge_measure(times, stimulus, z, True, vdd, 0, label)
            if fall_start is not None:
                fall[output], _ = edge_measure(times, stimulus, z, False, vdd, fall_start - 1e-12, label)
        result.append((state, rise, fall))
    return result


def setup_runs(job):
    """Setup offsets side by side, CLK 50 % minus data 50 %, in every side state of the job.

    The pin falls before CLK rises, and every output that it switches in a copy's side state
    must stay below 10 % of VDD until CLK falls. Gives (offset, state number, works, highest
    output level) for every copy.
    """
    cell, corner, pin = job["cell"], job["corner"], job["pin"]
    vdd, load = corner["vdd"], job["load"]
    data_ramp, clock_ramp = ramp_time(job["data_slew"]), ramp_time(job["clock_slew"])

    # CLK rises late enough for the earliest data ramp to start after 0.3 ns
    clock_mid = max(1.0e-9 + clock_ramp / 2, 0.3e-9 + data_ramp / 2 + max(job["offsets"]))
    clock_rise = ramp(0, 1, clock_mid - clock_ramp / 2, job["clock_slew"])
    clock_fall_start = clock_rise[-1][0] + window(job, "constraint")

    # judged up to the CLK fall, where the run stops
    copies, labels = [], []
    for offset in job["offsets"]:
        for number, state in enumerate(job["states"]):
            pins = {"CLK": [(0, 0)] + clock_rise + ramp(1, 0, clock_fall_start, job["clock_slew"])}
            for name in cell["data"]:
                pins[name] = [(0, state.get(name, 0))]
            pins[pin] = [(0, 1)] + ramp(1, 0, clock_mid - offset - data_ramp / 2, job["data_slew"])
            copies.append((pins, load))
            labels.append((offset, number, switched_outputs(cell, pin, state)))
    waves = run_ngspice(run_folder(job), deck_text(f"{cell['name']} setup of {pin}", cell, corner,
                                                   job["netlist"], copies, clock_fall_start,
                                                   output_columns(cell["outputs"], len(copies))))
    times = waves["time"]
    result = []
    for k, (offset, number, outputs) in enumerate(labels):
        level = max(max(value for time, value in zip(times, waves[f"v({output.lower()}{k})"])
                        if time <= clock_fall_start) for output in outputs) / vdd
        result.append((offset, number, level < LOW_OK, level))
    return result


def by_offset(runs, offsets):
    """Whether the cell works at each offset, in every copy at that offset."""
    return [all(good for offset, _, good, _ in runs if offset == wanted) for wanted in offsets]


def by_member(runs, offsets):
    """Whether each copy works at the one offset of a check, and its outputs' highest level."""
    if len(offsets) != 1:
        raise CharacterisationError("a check runs one offset")
    return [(good, level) for _, _, good, level in runs]


def job_setup(job):
    return by_offset(setup_runs(job), job["offsets"])


def job_setup_check(job):
    return by_member(setup_runs(job), job["offsets"])


def pulse_runs(job):
    """CLK pulse widths side by side, 50 % to 50 %, each judged by the evaluation after it.

    Low: for every sequence, a true evaluation, then a precharge of the given width during
    which the inputs fall, then a false evaluation whose inputs rise with CLK, in which
    every output must end below 10 % of VDD. Inputs that rise with CLK leave X lower than
    inputs that rise 20 to 80 ps later (2 ps of width in ocd_dao22_1 at tt). High: a true
    evaluation of the given width, in which every output that the state makes true must
    pass 90 % of VDD. Gives (width, sequence number, works, highest output level at the
    end) for every copy.
    """
    cell, corner, kind = job["cell"], job["corner"], job["kind"]
    vdd, slew = corner["vdd"], job["slew"]
    full = ramp_time(slew)
    copies, labels, judge_from, last_edges, fine = [], [], [], [], []
    for width in job["offsets"]:
        if kind == "pulse_high":
            rise_start = 1.0e-9
            pins = {"CLK": [(0, 0)] + ramp(0, 1, rise_start, slew) + ramp(1, 0, rise_start + width, slew)}
            for name in cell["data"]:
                pins[name] = [(0, job["state"][name])]
            copies.append((pins, job["load"]))
            labels.append((width, 0))
            judge_from.append(rise_start)
            last_edges.append(rise_start + width + full)
            continue
        for number, (before, after) in enumerate(job["sequences"]):
            first_rise = ramp(0, 1, 0.5e-9, slew)
            fall_start = first_rise[-1][0] + window(job, "pulse_first")
            second_start = fall_start + width
            pins = {"CLK": [(0, 0)] + first_rise + ramp(1, 0, fall_start, slew) + ramp(0, 1, second_start, slew)}
            for name in cell["data"]:
                pins[name] = [(0, before[name])] + (ramp(1, 0, fall_start, slew) if before[name] else []) + \
                             (ramp(0, 1, second_start, slew) if after[name] else [])
            copies.append((pins, job["load"]))
            labels.append((width, number))
            judge_from.append(second_start + full)
            last_edges.append(second_start + full)
            fine.append((fall_start, second_start + full + FINE_TAIL))
    low = kind != "pulse_high"
    tstop = max(last_edges) + window(job, "pulse_low_tail" if low else "pulse_high_tail")
    outputs = cell["outputs"] if low else true_outputs(cell, job["state"])
    windows = [(min(start for start, _ in fine), max(stop for _, stop in fine), FINE_STEP)] \
        if fine and job.get("fine") else []
    waves = run_ngspice(run_folder(job), deck_text(f"{cell['name']} {kind}", cell, corner,
                                                   job["netlist"], copies, tstop,
                                                   output_columns(outputs, len(copies)), fine=windows))
    times = waves["time"]
    result = []
    for k, ((width, number), start) in enumerate(zip(labels, judge_from)):
        tails = [[value for time, value in zip(times, waves[f"v({output.lower()}{k})"]) if time >= start]
                 for output in outputs]
        level = max(z[-1] for z in tails) / vdd
        if low:
            result.append((width, number, level < LOW_OK, level))
        else:
            result.append((width, number, all(max(z) > HIGH_OK * vdd for z in tails), level))
    return result


def job_pulse(job):
    return by_offset(pulse_runs(job), job["offsets"])


def job_pulse_check(job):
    return by_member(pulse_runs(job), job["offsets"])


def first_bracket(offsets, works):
    """The pair of neighbouring offsets between which the cell starts to work."""
    if len(offsets) != len(works) or len(offsets) < 2:
        raise CharacterisationError("a search round needs matching offsets and results")
    if not works[-1]:
        raise CharacterisationError(f"the cell does not work even at {offsets[-1] * 1e12:.1f} ps")
    if works[0]:
        raise CharacterisationError(f"the cell works already at {offsets[0] * 1e12:.1f} ps")
    return narrow(offsets[0], offsets[-1], offsets[1:-1], works[1:-1])


def moved_span(offsets, works, floor=None):
    """For a first round that missed the boundary, the next span of the same width on the
    side where the boundary lies, or None when the round found it."""
    if len(offsets) != len(works) or len(offsets) < 2:
        raise CharacterisationError("a search round needs matching offsets and results")
    width = offsets[-1] - offsets[0]
    if not works[-1]:
        return offsets[-1], offsets[-1] + width
    if works[0]:
        if floor is not None and offsets[0] - width < floor:
            raise CharacterisationError(f"the cell works already at {offsets[0] * 1e12:.1f} ps")
        return offsets[0] - width, offsets[0]
    return None


def narrow(low, high, offsets, works):
    """Between a failing low and a working high, the bracket around the first working offset."""
    if len(offsets) != len(works):
        raise CharacterisationError("a search round needs matching offsets and results")
    points = [low] + list(offsets) + [high]
    for index, good in enumerate(works, start=1):
        if good:
            return points[index - 1], points[index]
    return points[-2], high


def inner(low, high, count=SEARCH_OFFSETS):
    return [low + (high - low) * k / (count + 1) for k in range(1, count + 1)]


def spread(low, high, count=SEARCH_OFFSETS):
    return [low + (high - low) * k / (count - 1) for k in range(count)]


def job_capacitance(job):
    """Charge over swing: each input toggles in its own copy, CLK low for data pins."""
    cell, corner = job["cell"], job["corner"]
    vdd, slew = corner["vdd"], job["slew"]
    rise = ramp(0, 1, 1e-9, slew)
    fall = ramp(1, 0, rise[-1][0] + 2e-9, slew)
    tstop = fall[-1][0] + 2e-9
    copies = []
    for pin in cell["inputs"]:
        require_legal(cell, {**{name: 0 for name in cell["data"]}, pin: 1}, f"{pin} high alone")
        pins = {name: [(0, 0)] for name in cell["inputs"]}
        pins[pin] = [(0, 0)] + rise + fall
        copies.append((pins, job["load"]))
    columns = [f"i(v{pin.lower()}{k})" for k, pin in enumerate(cell["inputs"])]
    waves = run_ngspice(run_folder(job), deck_text(f"{cell['name']} pin capacitance", cell, corner,
                                                   job["netlist"], copies, tstop, columns))
    times = waves["time"]
    result = {}
    for k, pin in enumerate(cell["inputs"]):
        current = waves[f"i(v{pin.lower()}{k})"]
        charge_rise = -integral(times, current, rise[0][0], fall[0][0])
        charge_fall = integral(times, current, fall[0][0], tstop)
        result[pin] = (charge_rise / vdd, charge_fall / vdd)
    return result


def leakage_states(cell):
    """Both CLK levels with the inputs low and high, or as near to that as the legal rule allows."""
    states = []
    for clock in (0, 1):
        for data in extreme_states(cell):
            states.append({"CLK": clock, **data})
    return states


def job_leakage(job):
    """Each state reached by a transient (precharge first), then the mean power of all sources."""
    cell, corner = job["cell"], job["corner"]
    vdd = corner["vdd"]
    copies = []
    for state in job["states"]:
        pins = {pin: [(0, state[pin])] for pin in cell["data"]}
        pins["CLK"] = [(0, 0)] + (ramp(0, 1, 1e-9, job["slew"]) if state["CLK"] else [])
        copies.append((pins, job["load"]))

    # Gear integration, because the trapezoidal rule rings by 0.4 uA from step to step in
    # the evaluated state, far above its leakage
    tstop = 20e-9
    columns = [f"i(vdd{k})" for k in range(len(copies))]
    columns += [f"i(v{pin.lower()}{k})" for k in range(len(copies)) for pin in cell["inputs"]]
    waves = run_ngspice(run_folder(job), deck_text(f"{cell['name']} leakage", cell, corner,
                                                   job["netlist"], copies, tstop, columns,
                                                   options="method=gear"))
    times = waves["time"]
    result = []
    for k, state in enumerate(job["states"]):
        power = -vdd * mean(times, waves[f"i(vdd{k})"], tstop - 5e-9, tstop)
        for pin in cell["inputs"]:
            power -= state[pin] * vdd * mean(times, waves[f"i(v{pin.lower()}{k})"], tstop - 5e-9, tstop)
        result.append((state, power))
    return result


# planning and running

JOBS = {"clock": job_clock, "input": job_input, "states": job_states,
        "setup": job_setup, "setup_check": job_setup_check,
        "pulse_low": job_pulse, "pulse_high": job_pulse, "pulse_check": job_pulse_check,
        "capacitance": job_capacitance, "leakage": job_leakage}


def state_text(state):
    return " ".join(f"{pin}={level}" for pin, level in state.items()) or "(none)"


def job_arc(job):
    """What a job measures, in the words of the Liberty."""
    kind, cell = job["kind"], job["cell"]
    if kind == "clock":
        return f"CLK to {', '.join(true_outputs(cell, job['state']))} at slew {job['slew'] * 1e12:.1f} ps"
    if kind == "input":
        outputs = switched_outputs(cell, job["pin"], job["state"])
        return f"{job['pin']} to {', '.join(outputs)} at slew {job['slew'] * 1e12:.1f} ps"
    if kind == "states":
        return f"side states of {job['pin'] or 'CLK'}"
    if kind == "setup":
        return (f"setup of {job['pin']} at {job['data_slew'] * 1e12:.1f} ps on it and "
                f"{job['clock_slew'] * 1e12:.1f} ps on CLK")
    if kind == "setup_check":
        return (f"setup of {job['pin']} at {job['data_slew'] * 1e12:.1f} ps on it and "
                f"{job['clock_slew'] * 1e12:.1f} ps on CLK, every side state at {job['offsets'][0] * 1e12:.1f} ps")
    if kind == "pulse_high":
        return "min_pulse_width_high of CLK"
    if kind == "pulse_low":
        return f"min_pulse_width_low of CLK at {job['load'] * 1e15:g} fF"
    if kind == "pulse_check":
        return (f"min_pulse_width_low of CLK at {job['load'] * 1e15:g} fF, every sequence at "
                f"{job['offsets'][0] * 1e12:.1f} ps")
    return {"capacitance": "pin capacitance", "leakage": "leakage"}[kind]


def job_context(job):
    return f"{job['cell']['name']} at {job['corner']['name']}, {job_arc(job)}, run folder {run_folder(job)}"


def run_job(job):
    """The job's answer and its cost: core-seconds of ngspice and of this worker, and the
    simulated time of its deck."""
    before = (resource.getrusage(resource.RUSAGE_CHILDREN), resource.getrusage(resource.RUSAGE_SELF))
    try:
        answer = JOBS[job["kind"]](job)
    except (CharacterisationError, SpiceError) as error:
        raise CharacterisationError(f"{job_context(job)}: {error}") from None
    except (KeyError, ValueError, IndexError, ZeroDivisionError) as error:
        raise CharacterisationError(f"{job_context(job)}: {type(error).__name__} {error}") from None
    after = (resource.getrusage(resource.RUSAGE_CHILDREN), resource.getrusage(resource.RUSAGE_SELF))
    spent = [finish.ru_utime + finish.ru_stime - begin.ru_utime - begin.ru_stime
             for begin, finish in zip(before, after)]
    return answer, {"spice": spent[0], "python": spent[1], "simulated": simulated_time(run_folder(job) / "deck.sp")}


def simulated_time(deck):
    match = re.search(r"^tran\s+\S+\s+(\S+)", pathlib.Path(deck).read_text(), re.M)
    if not match:
        raise CharacterisationError(f"{deck}: no tran line")
    return float(match.group(1))


COST_COLUMNS = ("cell", "corner", "kind", "run", "simulated_ns", "spice_s", "python_s")


def cost_row(job, cost):
    return {"cell": job["cell"]["name"], "corner": job["corner"]["name"], "kind": job["kind"],
            "run": run_folder(job).name, "simulated_ns": cost["simulated"] * 1e9,
            "spice_s": cost["spice"], "python_s": cost["python"]}


def write_costs(path, rows):
    lines = ["\t".join(COST_COLUMNS)]
    for row in rows:
        lines.append("\t".join(f"{row[key]:.3f}" if isinstance(row[key], float) else str(row[key])
                               for key in COST_COLUMNS))
    pathlib.Path(path).parent.mkdir(parents=True, exist_ok=True)
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def read_costs(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise CharacterisationError(f"{path}: no run costs")
    lines = path.read_text().splitlines()
    if not lines or tuple(lines[0].split("\t")) != COST_COLUMNS:
        raise CharacterisationError(f"{path}: not a table of run costs")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split("\t")
        if len(fields) != len(COST_COLUMNS):
            raise CharacterisationError(f"{path}:{number}: {len(fields)} fields, expected {len(COST_COLUMNS)}")
        row = dict(zip(COST_COLUMNS, fields))
        try:
            for key in ("simulated_ns", "spice_s", "python_s"):
                row[key] = float(row[key])
        except ValueError:
            raise CharacterisationError(f"{path}:{number}: not a number in {line!r}") from None
        rows.append(row)
    if not rows:
        raise CharacterisationError(f"{path}: no runs")
    return rows


def print_costs(rows):
    print("cell\tcorner\tkind\truns\tcore_s\tmean_simulated_ns")
    for cell, corner, kind, runs, seconds, simulated in cost_summary(rows):
        print(f"{cell}\t{corner}\t{kind}\t{runs}\t{seconds:.1f}\t{simulated:.2f}")
    total = sum(row["spice_s"] + row["python_s"] for row in rows)
    print(f"total\t\t\t{len(rows)}\t{total:.1f}\t")


def cost_summary(rows):
    """Runs, core-seconds and mean simulated time for each cell, corner and kind of run."""
    groups = {}
    for row in rows:
        entry = groups.setdefault((row["cell"], row["corner"], row["kind"]), [0, 0.0, 0.0])
        entry[0] += 1
        entry[1] += row["spice_s"] + row["python_s"]
        entry[2] += row["simulated_ns"]
    return [(cell, corner, kind, runs, seconds, simulated / runs)
            for (cell, corner, kind), (runs, seconds, simulated) in groups.items()]


class Progress:
    def __init__(self, planned):
        self.planned = planned
        self.done = 0

    def step(self, count=1):
        self.done += count
        print(f"characterise: {self.done} of {self.planned} runs", flush=True)


def search_rounds(searches, run_all, progress):
    """Narrows the bracket of every search in SEARCH_ROUNDS rounds, all searches side by side.

    A first round that misses the boundary is run again one span further on, at most
    SPAN_MOVES times, because a long carry chain can set up or hold beyond the span. A
    search that carries a "fine" flag takes the fine step from the first later round whose
    bracket is narrower than FINE_BELOW.
    """
    for search in searches:
        search.update(round=0, moves=0, moved=None)
        search.setdefault("runs", 0)
    pending = list(searches)
    while pending:
        jobs = []
        for search in pending:
            low, high = search["bracket"]
            if search["round"] > 0 and "fine" in search and not search["fine"] and high - low < FINE_BELOW:
                search["fine"] = True
                search["bracket"] = (max(low - FINE_MARGIN, 0.0), high + FINE_MARGIN)
            offsets = spread(*search["bracket"]) if search["round"] == 0 else inner(*search["bracket"])
            jobs.append({**search, "offsets": offsets, "tag": (search.get("name", search["pin"]), search["runs"])})
        progress.planned += sum(search["round"] == 0 and search["moves"] > 0 for search in pending)
        for search, job, works in zip(pending, jobs, run_all(jobs)):
            search["runs"] += 1
            try:
                if search["round"] == 0:
                    span = moved_span(job["offsets"], works, 0.0 if search["pin"] == "CLK" else None)
                    if span is None:
                        search["bracket"] = first_bracket(job["offsets"], works)
                    else:
                        way = "down" if span[1] <= job["offsets"][0] else "up"
                        if search["moved"] not in (None, way):
                            # Back over the edge that the last move crossed: the boundary lies within the
                            # step of that edge, where two decks read the same offset either way.
                            edge = job["offsets"][0] if way == "down" else job["offsets"][-1]
                            step = job["offsets"][1] - job["offsets"][0]
                            search["bracket"] = (edge - step, edge + step)
                        else:
                            if search["moves"] == SPAN_MOVES:
                                raise CharacterisationError(
                                    f"no boundary between {job['offsets'][0] * 1e12:.1f} and "
                                    f"{job['offsets'][-1] * 1e12:.1f} ps after {SPAN_MOVES} moves")
                            search["moved"] = way
                            search["bracket"], search["moves"] = span, search["moves"] + 1
                            continue
                else:
                    search["bracket"] = narrow(*search["bracket"], job["offsets"], works)
            except CharacterisationError as error:
                raise CharacterisationError(f"{job_context(job)}: {error}") from None
            search["round"] += 1
        pending = [search for search in pending
                   if search["round"] < search.get("rounds", SEARCH_ROUNDS) and not settled(search)]


def settled(search):
    """Whether a search with a relative stop has its bracket within that share of its value,
    or within the last step of a fixed search, whichever is wider."""
    if "relative" not in search or search["round"] < 2:
        return False
    low, high = search["bracket"]
    resolution = (SETUP_RANGE[1] - SETUP_RANGE[0]) / (4 * 6 ** (SEARCH_ROUNDS - 1))
    return high - low <= max(resolution, search["relative"] * max(abs(low), abs(high)))


def first_sequences(sequences, state):
    """The sequences that a low-pulse search starts with, those after the given state."""
    first = [sequence for sequence in sequences if sequence[0] == state]
    if not first:
        raise CharacterisationError(f"no low-pulse sequence starts from {state_text(state)}")
    return first


# each searched kind that is checked in all of its members, the check's kind and the members' key
CHECKS = {"pulse_low": ("pulse_check", "sequences"), "setup": ("setup_check", "states")}


def widen(searches, run_all, progress):
    """Checks every member (low-pulse sequence or side state) of each search at the value it
    found, and searches again from there with the members that fare worse added, at most
    SEQUENCE_ROUNDS times.

    Each check deck also carries the members searched so far, and a member fares worse when
    it fails there and its outputs end higher than theirs by CHECK_MARGIN of VDD. At the
    boundary the searched members sit at the pass level itself, and two decks with other
    copies read them either side of it. The worst go first, at most SEQUENCE_ADDED a round,
    because a search's decks grow with the members it carries.
    """
    pending = [search for search in searches
               if search["kind"] in CHECKS and "all_" + CHECKS[search["kind"]][1] in search]
    for attempt in range(SEQUENCE_ROUNDS + 1):
        checks = []
        for search in pending:
            kind, key = CHECKS[search["kind"]]
            for number, part in enumerate(in_decks(search["all_" + key])):
                members = part + [member for member in search[key] if member not in part]
                checks.append((search, members, {**search, "kind": kind, "offsets": [search["bracket"][1]],
                                                 key: members, "fine": True,
                                                 "tag": (search.get("name", search["pin"]), "check", search["runs"],
                                                         number)}))
        progress.planned += len(checks)
        worse = {}
        for (search, members, _), answer in zip(checks, run_all([job for _, _, job in checks])):
            key = CHECKS[search["kind"]][1]
            reference = max(level for member, (_, level) in zip(members, answer) if member in search[key])
            worse.setdefault(id(search), []).extend(
                (level, member) for member, (good, level) in zip(members, answer)
                if not good and level > reference + CHECK_MARGIN)
        again = [search for search in pending if worse.get(id(search))]
        if not again:
            return
        if attempt == SEQUENCE_ROUNDS:
            raise CharacterisationError(f"{job_context(again[0])}: checked members still fare worse after "
                                        f"{SEQUENCE_ROUNDS} searches")
        for search in again:
            key = CHECKS[search["kind"]][1]
            added = []
            for _, member in sorted(worse[id(search)], key=lambda entry: -entry[0]):
                if member not in search[key] and member not in added:
                    added.append(member)
            search[key] = search[key] + added[:SEQUENCE_ADDED]
            low = search["bracket"][0] - SEQUENCE_MARGIN
            search.update(bracket=(low, low + SEQUENCE_SPAN), rounds=SEQUENCE_SEARCH_ROUNDS)
            if "fine" in search:
                search["fine"] = False
        progress.planned += len(again) * SEQUENCE_SEARCH_ROUNDS
        search_rounds(again, run_all, progress)
        pending = again


def choose_states(cell, clock_answer, input_answers):
    """Side states of every arc, constraint and pulse width, from the state runs.

    Each arc takes its slowest legal state. A setup search of a pin with many side states
    starts from the state of the pin's slowest arc. The pulse widths take the state in
    which CLK is slowest to any output, and the low pulse also the state whose precharge is
    slowest.
    """
    choice = {"rise": {}, "fall": {}, "arcs": {}, "constraints": {}}
    for output in cell["outputs"]:
        choice["rise"][output] = slowest([(state, rise[output]) for state, rise, _ in clock_answer if output in rise])
        choice["fall"][output] = slowest([(state, fall[output]) for state, _, fall in clock_answer if output in fall])
    choice["pulse"] = slowest([(state, max(rise.values())) for state, rise, _ in clock_answer])
    choice["precharge"] = slowest([(state, max(fall.values())) for state, _, fall in clock_answer])
    for pin in cell["data"]:
        arcs = {}
        for output in reached(cell, pin):
            arcs[output] = slowest_entry([(state, rise[output]) for state, rise, _ in input_answers[pin]
                                          if output in rise])
        choice["arcs"][pin] = {output: state for output, (state, _) in arcs.items()}
        state = slowest(list(arcs.values()))
        choice["constraints"][pin] = (state, switched_outputs(cell, pin, state))
    return choice


def joined_loads(parts):
    """The answers of one table row's load groups, joined in load order."""
    if sorted(parts) != list(range(len(LOAD_GROUPS))):
        raise CharacterisationError(f"a table row has load groups {sorted(parts)}")
    joined = {}
    for part in range(len(LOAD_GROUPS)):
        for output, rows in parts[part].items():
            joined.setdefault(output, []).extend(rows)
    return joined


def table_groups(cell, choice):
    """Trigger and side state of each table deck, each pair once, since a deck measures
    every output that switches in it."""
    groups = []
    for output in cell["outputs"]:
        for edge in ("rise", "fall"):
            if ("CLK", choice[edge][output]) not in groups:
                groups.append(("CLK", choice[edge][output]))
    for pin in cell["data"]:
        for output in reached(cell, pin):
            if (pin, choice["arcs"][pin][output]) not in groups:
                groups.append((pin, choice["arcs"][pin][output]))
    return groups


def output_tables(cell, choice, groups, tables, slews, loads):
    """Tables of each output: CLK rise and fall, and a rise for every input that reaches it."""
    outputs = {}
    for output in cell["outputs"]:
        rise = tables[groups.index(("CLK", choice["rise"][output]))]
        fall = tables[groups.index(("CLK", choice["fall"][output]))]
        # the energy of both CLK edges comes from the rising edge's state, the one its `when` names
        clock = {index: [{**{key: value for key, value in rise[index][output][k].items() if key.startswith("rise")},
                          **{key: value for key, value in fall[index][output][k].items() if key.startswith("fall")},
                          "clock_rise_energy": rise[index][output][k]["rise_energy"],
                          "clock_fall_energy": rise[index][output][k]["fall_energy"]}
                         for k in range(len(loads))] for index in range(len(slews))}
        inputs = {}
        for pin in cell["data"]:
            if output in reached(cell, pin):
                rows = tables[groups.index((pin, choice["arcs"][pin][output]))]
                inputs[pin] = {index: rows[index][output] for index in range(len(slews))}
        outputs[output] = {"clock": clock, "inputs": inputs}
    return outputs


def characterise(cell_names, corner_names, workers, extracted=None, work=None):
    corners = read_corners()
    slews, loads = read_kit_indices()
    cells = {name: load_cell(name) for name in cell_names}
    extracted = pathlib.Path(extracted) if extracted else ROOT / "build" / "extracted"
    work = pathlib.Path(work) if work else ROOT / "build" / "char"
    netlists = {}
    for name in cell_names:
        netlist = extracted / f"{name}.spice"
        if not netlist.is_file():
            raise CharacterisationError(f"{netlist}: no extracted netlist (run make extract)")
        netlists[name] = netlist
    contexts = [(cells[name], corners[corner]) for name in cell_names for corner in corner_names]

    # side-state decks, and the count of runs before the side states show which table decks are shared
    state_jobs = []
    for cell, corner in contexts:
        base = {"cell": cell, "corner": corner, "netlist": str(netlists[cell["name"]]), "work": work,
                "slew": slews[3], "load": loads[3], "kind": "states"}
        for number, states in enumerate(in_decks(clock_candidates(cell))):
            state_jobs.append({**base, "pin": None, "tag": ("clock", number), "states": states})
        for pin in cell["data"]:
            for number, states in enumerate(in_decks(input_candidates(cell, pin))):
                state_jobs.append({**base, "pin": pin, "tag": (pin, number), "states": states})
    planned = len(state_jobs)
    for cell, _ in contexts:
        data = len(cell["data"])
        arcs = sum(len(reached(cell, pin)) for pin in cell["data"])
        planned += 2 + len(slews) * len(LOAD_GROUPS) * (2 * len(cell["outputs"]) + arcs) + \
            2 * (data + 1) * SEARCH_ROUNDS
    progress = Progress(planned)
    results = {(cell["name"], corner["name"]): {"cell": cell, "corner": corner}
               for cell, corner in contexts}
    costs = []

    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        def run_all(jobs):
            futures = [pool.submit(run_job, job) for job in jobs]
            answers = []
            for job, future in zip(jobs, futures):
                try:
                    answer, cost = future.result()
                except Exception:
                    for other in futures:
                        other.cancel()
                    raise
                answers.append(answer)
                costs.append(cost_row(job, cost))
                progress.step()
            return answers

        # side states
        answers = {}
        for job, answer in zip(state_jobs, run_all(state_jobs)):
            key = (job["cell"]["name"], job["corner"]["name"])
            answers.setdefault(key, {}).setdefault(job["pin"], []).extend(answer)
        for key, entry in results.items():
            clock_answer = answers[key].pop(None)
            try:
                entry["choice"] = choose_states(entry["cell"], clock_answer, answers[key])
            except CharacterisationError as error:
                folders = work / f"{key[1]}_{key[0]}_states_*"
                raise CharacterisationError(f"{key[0]} at {key[1]}, choosing the side states, run folders "
                                            f"{folders}: {error}") from None
            entry["groups"] = table_groups(entry["cell"], entry["choice"])
        progress.planned = progress.done + sum(
            2 + len(slews) * len(LOAD_GROUPS) * len(entry["groups"]) + 2 * len(entry["cell"]["inputs"]) * SEARCH_ROUNDS
            for entry in results.values())

        # tables, pin capacitance and leakage
        jobs = []
        for cell, corner in contexts:
            base = {"cell": cell, "corner": corner, "netlist": str(netlists[cell["name"]]), "work": work,
                    "slew": slews[0], "load": loads[0]}
            jobs.append({**base, "kind": "capacitance"})
            jobs.append({**base, "kind": "leakage", "states": leakage_states(cell)})
        for cell, corner in contexts:
            entry = results[(cell["name"], corner["name"])]
            base = {"cell": cell, "corner": corner, "netlist": str(netlists[cell["name"]]), "work": work}
            for number, (trigger, state) in enumerate(entry["groups"]):
                for index, slew in enumerate(slews):
                    for part, members in enumerate(LOAD_GROUPS):
                        table = {**base, "slew": slew, "state": state, "group": number, "part": part,
                                 "loads": [loads[member] for member in members], "long": part > 0}
                        if trigger == "CLK":
                            jobs.append({**table, "kind": "clock", "tag": (number, index, part)})
                        else:
                            jobs.append({**table, "kind": "input", "pin": trigger, "clock_slew": slews[0],
                                         "tag": (trigger, number, index, part)})
        for job, answer in zip(jobs, run_all(jobs)):
            entry = results[(job["cell"]["name"], job["corner"]["name"])]
            if job["kind"] in ("capacitance", "leakage"):
                entry[job["kind"]] = answer
            else:
                parts = entry.setdefault("tables", {}).setdefault(job["group"], {})
                parts.setdefault(slews.index(job["slew"]), {})[job["part"]] = answer

        # setup at the sharpest slews in every side state, and the CLK pulse widths
        data_slews, clock_slews = read_constraint_indices()
        searches = []
        for cell, corner in contexts:
            entry = results[(cell["name"], corner["name"])]
            base = {"cell": cell, "corner": corner, "netlist": str(netlists[cell["name"]]), "work": work,
                    "slew": slews[0]}
            for pin in cell["data"]:
                states = input_candidates(cell, pin)
                search = {**base, "kind": "setup", "pin": pin, "load": loads[0], "point": (0, 0),
                          "name": f"{pin}_0_0", **setup_search(data_slews[0], clock_slews[0])}
                if len(states) <= STATES_TOGETHER:
                    search["states"] = states
                else:
                    search.update(states=[entry["choice"]["constraints"][pin][0]], all_states=states)
                searches.append(search)
            require_legal(cell, entry["choice"]["pulse"], "the pulse-width state")
            searches.append({**base, "kind": "pulse_high", "pin": "CLK", "load": loads[0],
                             "state": entry["choice"]["pulse"], "bracket": PULSE_RANGE})
            slowest = [entry["choice"]["pulse"], entry["choice"]["precharge"]]
            for sequences, name, load, windows in zip(low_pulse_sequences(cell, slowest), ("heavy", "light"),
                                                      (loads[-1], loads[0]), ({}, LIGHT_PULSE_WINDOWS)):
                if sequences:
                    searches.append({**base, "kind": "pulse_low", "pin": "CLK", "name": name, "load": load,
                                     "windows": windows, "bracket": PULSE_RANGE, "fine": False,
                                     "all_sequences": sequences, "sequences": first_sequences(sequences, slowest[0])})
        search_rounds(searches, run_all, progress)
        widen(searches, run_all, progress)

        # the rest of each setup table, in the side state that binds at its first point
        firsts = [search for search in searches if search["kind"] == "setup"]
        ranks = [{**search, "kind": "setup_check", "offsets": [search["bracket"][1]],
                  "tag": (search["name"], "rank")} for search in firsts]
        progress.planned += len(ranks)
        rest = []
        for search, answer in zip(firsts, run_all(ranks)):
            binding = max(zip(search["states"], answer), key=lambda entry: entry[1][1])[0]
            first = (search["bracket"][1], data_slews[0], clock_slews[0])
            for row, data_slew in enumerate(data_slews):
                for column, clock_slew in enumerate(clock_slews):
                    if (row, column) != (0, 0):
                        rest.append({key: search[key] for key in ("cell", "corner", "netlist", "work", "kind", "pin",
                                                                  "load")}
                                    | {"states": [binding], "point": (row, column),
                                       "name": f"{search['pin']}_{row}_{column}",
                                       **setup_search(data_slew, clock_slew, first)})
        progress.planned += len(rest) * SEARCH_ROUNDS
        search_rounds(rest, run_all, progress)

        for search in searches + rest:
            entry = results[(search["cell"]["name"], search["corner"]["name"])]
            if search["pin"] == "CLK":
                entry[search["kind"]] = max(entry.get(search["kind"], 0.0), search["bracket"][1])
            else:
                entry.setdefault("constraints", {}).setdefault(search["pin"], {})[search["point"]] = \
                    search["bracket"][1]

    write_costs(work / "runs.tsv", costs)
    for entry in results.values():
        entry["tables"] = {group: {index: joined_loads(parts) for index, parts in by_slew.items()}
                           for group, by_slew in entry["tables"].items()}
        entry["outputs"] = output_tables(entry["cell"], entry["choice"], entry["groups"], entry.pop("tables"),
                                         slews, loads)
    return results, slews, loads


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ocdom.characterise")
    parser.add_argument("--cells", nargs="+")
    parser.add_argument("--costs", help="print the summary of a runs.tsv and stop")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss"])
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--out", default="build/lib")
    parser.add_argument("--extracted", help="folder of the netlists (default build/extracted)")
    parser.add_argument("--work", help="folder of the runs (default build/char)")
    args = parser.parse_args(argv)
    if not args.costs and not args.cells:
        parser.error("--cells is required")
    try:
        if args.costs:
            print_costs(read_costs(args.costs))
            return 0
        results, slews, loads = characterise(args.cells, args.corners, args.workers, args.extracted, args.work)
        for corner in args.corners:
            entries = [results[(name, corner)] for name in args.cells]
            liberty.write(pathlib.Path(args.out) / f"ocdom_{corner}.lib", corner, entries, slews, loads,
                          read_constraint_indices())
    except (CharacterisationError, SpiceError) as error:
        print(f"characterise: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
