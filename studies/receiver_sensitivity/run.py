#!/usr/bin/env python3
"""Finds the input voltage at which each domino input trips its own cell while CLK is high.

Every data input of every drawn cell ramps slowly from 0 to VDD during evaluate, with the side
inputs in each legal state that leaves it the only missing link, and the input voltage at which
Z crosses 10 % of VDD is measured on the extracted netlist at tt and ss. A DC sweep along the
held branch gives the limit of an infinitely slow ramp, and a DC sweep of the output inverter
in the same netlist gives each cell's VM. Every deck runs in its own folder under build/studies
with the kit's .spiceinit and one ngspice thread, and a missing figure or an ngspice error stops
the run.
"""

import concurrent.futures
import itertools
import pathlib
import re
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[1]))

from ocdom import spice  # noqa: E402
from ocdom.spice import SpiceError, printed  # noqa: E402

EXTRACTED = HERE.parents[1] / "build" / "extracted"
RUNS = HERE.parents[1] / "build" / "studies" / "receiver_sensitivity"

CORNERS = {"tt": (1.20, 25), "ss": (1.08, 125)}
WORKERS = 3
LOAD = 2e-15
TRIP_SHARE = 0.10

# swept input ramp and the doubled ramp that must give the same trip
# The trip comes from a fold of the keeper loop, so it approaches its DC limit only as the
# ramp rate to the power 2/3. A 20 ns ramp still sat 8 mV above a 40 ns one, hence microseconds.
RAMP = 2e-6
CHECK_RAMP = 4e-6
RAMP_TOLERANCE = 0.001
LIMIT_TOLERANCE = 0.005

# largest time step, and the finer one that must give the same trip on the chosen receivers
MAX_STEP = 100e-12
CHECK_MAX_STEP = 20e-12
STEP_TOLERANCE = 0.0002

# timeline of the trip deck
SIDE_RISE = 0.5e-9
CLK_RISE = 1.0e-9
EDGE = 50e-12
RAMP_START = 2.0e-9
SETTLE = 1.0e-9

FUNCTIONS = {
    "ocd_dbuf_1": lambda pin: pin["A"],
    "ocd_dand2_1": lambda pin: pin["A"] and pin["B"],
    "ocd_dao22_1": lambda pin: (pin["A1"] and pin["A2"]) or (pin["B1"] and pin["B2"]),
    "ocd_dor4_1": lambda pin: pin["A"] or pin["B"] or pin["C"] or pin["D"],
}
NON_DATA_PORTS = ("Z", "CLK", "VDD", "VSS")

TRIP_FIGURES = ("z_before", "x_before", "trip_z", "trip_x", "z_end")
HELD_FIGURES = ("x_start", "z_start", "trip_z")

# ocd_dbuf_1 resized towards ocd_dor4_1, as (device, parameter, value) on a copy of its netlist
VARIANT_CELL = "ocd_dbuf_1"
VARIANTS = {
    "as drawn": (),
    "keeper L 0.24 um": (("keeper", "l", "0.24u"),),
    "tree and foot W 0.64 um": (("tree", "w", "0.64u"), ("foot", "w", "0.64u")),
    "both": (("keeper", "l", "0.24u"), ("tree", "w", "0.64u"), ("foot", "w", "0.64u")),
}


class StudyError(Exception):
    pass


# cells

def read_netlist(cell):
    path = EXTRACTED / f"{cell}.spice"
    if not path.is_file():
        raise StudyError(f"{path}: not found, run make extract at the top first")
    return path.read_text()


def ports_of(cell, netlist):
    match = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", netlist, re.M | re.I)
    if match is None:
        raise StudyError(f"{cell}.spice: no .subckt {cell}")
    ports = match.group(1).split()
    missing = [port for port in NON_DATA_PORTS if port not in ports]
    if missing:
        raise StudyError(f"{cell}.spice: no port {', '.join(missing)}")
    if not any(line.startswith("X") and "x" in line.split()[1:5] for line in netlist.splitlines()):
        raise StudyError(f"{cell}.spice: no device on the internal net x")
    return ports


def side_states(cell, inputs, swept):
    """Every assignment of the other inputs in which the function follows the swept input."""
    others = [pin for pin in inputs if pin != swept]
    states = []
    for values in itertools.product((0, 1), repeat=len(others)):
        state = dict(zip(others, values))
        if not FUNCTIONS[cell]({**state, swept: 0}) and FUNCTIONS[cell]({**state, swept: 1}):
            states.append(state)
    if not states:
        raise StudyError(f"{cell}: no side state sensitises {swept}")
    return states


def state_label(state):
    return " ".join(f"{pin}={value}" for pin, value in state.items()) or "none"


def cases():
    found = []
    for cell in FUNCTIONS:
        ports = ports_of(cell, read_netlist(cell))
        inputs = [port for port in ports if port not in NON_DATA_PORTS]
        for swept in inputs:
            for state in side_states(cell, inputs, swept):
                found.append((cell, swept, state))
    return found


def device_role(fields):
    drain, gate, source, _ = fields[1:5]
    model = fields[5]
    if model == "sg13_lv_pmos" and gate == "Z" and "x" in (drain, source):
        return "keeper"
    if model == "sg13_lv_nmos" and gate == "CLK":
        return "foot"
    if model == "sg13_lv_nmos" and gate not in ("x", "CLK"):
        return "tree"
    return None


def resized(cell, netlist, changes):
    """The netlist with W or L of the named devices replaced, junction areas as drawn."""
    lines = netlist.splitlines()
    for role, parameter, value in changes:
        hits = 0
        for index, line in enumerate(lines):
            fields = line.split()
            if len(fields) > 5 and fields[0].startswith("X") and device_role(fields) == role:
                lines[index], count = re.subn(rf"\b{parameter}=\S+", f"{parameter}={value}", line)
                hits += count
        if hits != 1:
            raise StudyError(f"{cell}.spice: {hits} {role} devices to resize, expected one")
    return "\n".join(lines) + "\n"


# decks

def header(title, corner, netlist_name):
    vdd, temperature = CORNERS[corner]
    return (f"* {title}, {corner} {vdd:.2f} V {temperature} C\n"
            f".lib cornerMOSlv.lib mos_{corner}\n"
            f".include {netlist_name}\n"
            f".temp {temperature}\n"
            f".option rshunt=1e13\n"
            f".param vdd={vdd:.2f}\n\n"
            f"* supplies\n"
            f"VVDD vdd 0 {{vdd}}\n"
            f"VVSS vss 0 0\n\n")


def vm_netlist(cell, netlist):
    """The extracted netlist under another name, with x as its last port."""
    text, subckts = re.subn(rf"^(\.subckt\s+){cell}(\s.*)$", rf"\g<1>{cell}_vm\2 x", netlist, flags=re.M | re.I)
    text, ends = re.subn(rf"^(\.ends\s+){cell}\s*$", rf"\g<1>{cell}_vm", text, flags=re.M | re.I)
    if subckts != 1 or ends != 1:
        raise StudyError(f"{cell}.spice: cannot expose x")
    return text


def vm_deck(cell, corner, ports):
    nodes = {"Z": "z", "CLK": "vdd", "VDD": "vdd", "VSS": "vss"}
    pins = " ".join(nodes.get(port, "0") for port in ports)
    return (header(f"{cell} output inverter VM, X swept with CLK high and the inputs low", corner, f"{cell}_vm.spice")
            + f"XV {pins} x {cell}_vm\n"
            + f"CZ z 0 {LOAD:.3g}\n"
            + "VX x 0 0\n\n"
            + ".control\n"
            + "set num_threads=1\n"
            + "dc VX 0 {:.2f} 1m\n".format(CORNERS[corner][0])
            + "meas dc vm FIND v(x) WHEN v(z)=v(x)\n"
            + 'echo "vm = $&vm"\n'
            + ".endc\n"
            + ".end\n")


def trip_deck(cell, corner, ports, swept, state, ramp, max_step, vm):
    vdd = CORNERS[corner][0]
    stop = RAMP_START + ramp + SETTLE
    pins = " ".join(port.lower() for port in ports)
    sources = []
    for pin, value in state.items():
        if value:
            sources.append(f"V{pin} {pin.lower()} 0 PWL(0 0 {SIDE_RISE:.6g} 0 {SIDE_RISE + EDGE:.6g} {{vdd}})")
        else:
            sources.append(f"V{pin} {pin.lower()} 0 0")
    title = (f"{cell} receiver, {swept} ramps from 0 to VDD in {ramp * 1e9:.0f} ns "
             f"during evaluate with {state_label(state)}")
    return (header(title, corner, f"{cell}.spice")
            + f"XR {pins} {cell}\n"
            + f"CZ z 0 {LOAD:.3g}\n\n"
            + "* precharge with every input low, side inputs rise, CLK rises, then the swept input ramps\n"
            + f"VCLK clk 0 PWL(0 0 {CLK_RISE:.6g} 0 {CLK_RISE + EDGE:.6g} {{vdd}})\n"
            + f"V{swept} {swept.lower()} 0 PWL(0 0 {RAMP_START:.6g} 0 {RAMP_START + ramp:.6g} {{vdd}})\n"
            + "\n".join(sources) + ("\n" if sources else "")
            + "\n.control\n"
            + "set num_threads=1\n"
            + f"tran 10p {stop:.6g} 0 {max_step:.6g}\n"
            + f"meas tran z_before FIND v(z) AT={RAMP_START - 0.05e-9:.6g}\n"
            + f"meas tran x_before FIND v(xr.x) AT={RAMP_START - 0.05e-9:.6g}\n"
            + f"meas tran trip_z FIND v({swept.lower()}) WHEN v(z)={TRIP_SHARE * vdd:.4f} RISE=1\n"
            + f"meas tran trip_x FIND v({swept.lower()}) WHEN v(xr.x)={vm:.4f} FALL=1\n"
            + f"meas tran z_end FIND v(z) AT={stop - 0.05e-9:.6g}\n"
            + "".join(f'echo "{name} = $&{name}"\n' for name in TRIP_FIGURES)
            + ".endc\n"
            + ".end\n")


def held_deck(cell, corner, ports, swept, state):
    vdd = CORNERS[corner][0]
    pins = " ".join(port.lower() for port in ports)
    sources = [f"V{pin} {pin.lower()} 0 {'{vdd}' if value else 0}" for pin, value in state.items()]
    title = f"{cell} receiver, {swept} swept in DC along the held branch with CLK high and {state_label(state)}"
    return (header(title, corner, f"{cell}.spice")
            + f"XR {pins} {cell}\n"
            + f"CZ z 0 {LOAD:.3g}\n"
            + "VCLK clk 0 {vdd}\n"
            + f"V{swept} {swept.lower()} 0 0\n"
            + "\n".join(sources) + ("\n" if sources else "")
            + "\n* start on the evaluated-false state, since CLK high with the inputs low is bistable\n"
            + f".nodeset v(xr.x)={vdd:.2f} v(z)=0\n\n"
            + ".control\n"
            + "set num_threads=1\n"
            + f"dc V{swept} 0 {vdd:.2f} 0.1m\n"
            + "meas dc x_start FIND v(xr.x) AT=0\n"
            + "meas dc z_start FIND v(z) AT=0\n"
            + f"meas dc trip_z FIND v({swept.lower()}) WHEN v(z)={TRIP_SHARE * vdd:.4f} RISE=1\n"
            + "".join(f'echo "{name} = $&{name}"\n' for name in HELD_FIGURES)
            + ".endc\n"
            + ".end\n")


# ngspice

def run_deck(deck, text, files):
    return spice.run_deck(RUNS / pathlib.Path(deck).stem, text, files)


# jobs

def run_vm(job):
    cell, corner = job
    netlist = read_netlist(cell)
    deck = f"vm_{cell}_{corner}.sp"
    text = vm_deck(cell, corner, ports_of(cell, netlist))
    vm = printed(run_deck(deck, text, {f"{cell}_vm.spice": vm_netlist(cell, netlist)}), ("vm",), deck)["vm"]
    vdd = CORNERS[corner][0]
    if not 0.2 * vdd < vm < 0.8 * vdd:
        raise StudyError(f"{deck}: VM = {vm:.3f} V is not an inverter's switching point")
    return vm


def run_trip(job, vms):
    cell, swept, state, corner, ramp, max_step = job
    netlist = read_netlist(cell)
    vdd = CORNERS[corner][0]
    deck = (f"trip_{cell}_{swept}_{''.join(str(value) for value in state.values())}_{corner}"
            f"_{ramp * 1e9:.0f}ns_{max_step * 1e12:.0f}ps.sp")
    text = trip_deck(cell, corner, ports_of(cell, netlist), swept, state, ramp, max_step, vms[(cell, corner)])
    values = printed(run_deck(deck, text, {f"{cell}.spice": netlist}), TRIP_FIGURES, deck)
    if values["z_before"] > TRIP_SHARE * vdd or values["x_before"] < 0.9 * vdd:
        raise StudyError(f"{deck}: Z = {values['z_before']:.3f} V and X = {values['x_before']:.3f} V "
                         "before the ramp, the cell did not hold its precharge")
    if values["z_end"] < 0.9 * vdd:
        raise StudyError(f"{deck}: Z = {values['z_end']:.3f} V after the ramp, the cell did not evaluate")
    for name in ("trip_z", "trip_x"):
        if not 0 < values[name] < vdd:
            raise StudyError(f"{deck}: {name} = {values[name]:.4f} V is outside the ramp")
    return values


def run_held(job, changes=()):
    cell, swept, state, corner = job
    netlist = resized(cell, read_netlist(cell), changes)
    vdd = CORNERS[corner][0]
    variant = "".join(f"_{part}_{key}_{value}" for part, key, value in changes)
    deck = f"held_{cell}_{swept}_{''.join(str(value) for value in state.values())}_{corner}{variant}.sp"
    text = held_deck(cell, corner, ports_of(cell, netlist), swept, state)
    values = printed(run_deck(deck, text, {f"{cell}.spice": netlist}), HELD_FIGURES, deck)
    if values["z_start"] > TRIP_SHARE * vdd or values["x_start"] < 0.9 * vdd:
        raise StudyError(f"{deck}: the sweep did not start on the held branch")
    if not 0 < values["trip_z"] < vdd:
        raise StudyError(f"{deck}: trip_z = {values['trip_z']:.4f} V is outside the sweep")
    return values["trip_z"]


def main():
    vm_jobs = [(cell, corner) for cell in FUNCTIONS for corner in CORNERS]
    trip_cases = cases()
    trip_jobs = [(cell, swept, state, corner, ramp, MAX_STEP) for cell, swept, state in trip_cases
                 for corner in CORNERS for ramp in (RAMP, CHECK_RAMP)]
    held_jobs = [(cell, swept, state, corner) for cell, swept, state in trip_cases for corner in CORNERS]
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        vms = dict(zip(vm_jobs, pool.map(run_vm, vm_jobs)))
        trips = list(pool.map(lambda job: run_trip(job, vms), trip_jobs))
        helds = list(pool.map(run_held, held_jobs))
    results = {(cell, swept, state_label(state), corner, ramp): values
               for (cell, swept, state, corner, ramp, _), values in zip(trip_jobs, trips)}
    held = {(cell, swept, state_label(state), corner): value
            for (cell, swept, state, corner), value in zip(held_jobs, helds)}

    # ramp and limit checks
    checks = {corner: {"ramp": 0.0, "limit": 0.0, "vm": 0.0} for corner in CORNERS}
    for cell, swept, state in trip_cases:
        for corner in CORNERS:
            key = (cell, swept, state_label(state), corner)
            trip, check = results[key + (RAMP,)], results[key + (CHECK_RAMP,)]
            change = max(abs(check[name] - trip[name]) for name in ("trip_z", "trip_x"))
            if change > RAMP_TOLERANCE:
                raise StudyError(f"{cell} {swept} {state_label(state)} {corner}: the trip moved by "
                                 f"{change * 1e3:.1f} mV when the ramp was doubled")
            limit = trip["trip_z"] - held[key]
            if not 0 <= limit < LIMIT_TOLERANCE:
                raise StudyError(f"{cell} {swept} {state_label(state)} {corner}: the trip is "
                                 f"{limit * 1e3:.1f} mV from its DC limit")
            checks[corner]["ramp"] = max(checks[corner]["ramp"], change)
            checks[corner]["limit"] = max(checks[corner]["limit"], limit)
            checks[corner]["vm"] = max(checks[corner]["vm"], abs(trip["trip_x"] - trip["trip_z"]))

    # most sensitive input, and its trip with the finer time step
    ranked = {corner: sorted(trip_cases, key=lambda case: results[(case[0], case[1], state_label(case[2]),
                                                                   corner, RAMP)]["trip_z"])
              for corner in CORNERS}
    step_jobs = [ranked[corner][0] + (corner, RAMP, CHECK_MAX_STEP) for corner in CORNERS]
    variant_jobs = [(variant, corner) for variant in VARIANTS for corner in CORNERS]
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        fine = list(pool.map(lambda job: run_trip(job, vms), step_jobs))
        variants = dict(zip(variant_jobs, pool.map(
            lambda job: run_held((VARIANT_CELL, "A", {}, job[1]), VARIANTS[job[0]]), variant_jobs)))
    for corner in CORNERS:
        if variants[("as drawn", corner)] != held[(VARIANT_CELL, "A", "none", corner)]:
            raise StudyError(f"{VARIANT_CELL} {corner}: the unchanged copy differs from the extracted netlist")
    for (cell, swept, state, corner, _, _), values in zip(step_jobs, fine):
        change = abs(values["trip_z"] - results[(cell, swept, state_label(state), corner, RAMP)]["trip_z"])
        if change > STEP_TOLERANCE:
            raise StudyError(f"{cell} {swept} {state_label(state)} {corner}: the trip moved by "
                             f"{change * 1e3:.2f} mV with a {CHECK_MAX_STEP * 1e12:.0f} ps step")
        checks[corner]["step"] = change

    print("| Cell | VM tt (V) | VM tt (% VDD) | VM ss (V) | VM ss (% VDD) |")
    print("|---|---|---|---|---|")
    for cell in FUNCTIONS:
        row = []
        for corner, (vdd, _) in CORNERS.items():
            vm = vms[(cell, corner)]
            row += [f"{vm:.3f}", f"{100 * vm / vdd:.1f}"]
        print(f"| {cell} | " + " | ".join(row) + " |")

    print()
    print("| Cell | Input | Side state | Trip tt (V) | Trip tt (% VDD) | Trip ss (V) | Trip ss (% VDD) "
          "| DC limit tt (V) | DC limit ss (V) |")
    print("|---|---|---|---|---|---|---|---|---|")
    for cell, swept, state in trip_cases:
        label = state_label(state)
        row = []
        for corner, (vdd, _) in CORNERS.items():
            trip = results[(cell, swept, label, corner, RAMP)]["trip_z"]
            row += [f"{trip:.4f}", f"{100 * trip / vdd:.1f}"]
        row += [f"{held[(cell, swept, label, corner)]:.4f}" for corner in CORNERS]
        print(f"| {cell} | {swept} | {label} | " + " | ".join(row) + " |")

    print()
    print("| Corner | Cell | Input | Side state | Trip (V) | Trip (% VDD) | Lowest trip of another cell (V) |")
    print("|---|---|---|---|---|---|---|")
    for corner, (vdd, _) in CORNERS.items():
        cell, swept, state = ranked[corner][0]
        trip = results[(cell, swept, state_label(state), corner, RAMP)]["trip_z"]
        other = next(case for case in ranked[corner] if case[0] != cell)
        other_trip = results[(other[0], other[1], state_label(other[2]), corner, RAMP)]["trip_z"]
        print(f"| {corner} | {cell} | {swept} | {state_label(state)} | {trip:.4f} | {100 * trip / vdd:.1f} "
              f"| {other_trip:.4f} ({other[0]} {other[1]}, {state_label(other[2])}) |")

    print()
    print(f"| {VARIANT_CELL} A | DC limit tt (V) | DC limit ss (V) |")
    print("|---|---|---|")
    for variant in VARIANTS:
        print(f"| {variant} | " + " | ".join(f"{variants[(variant, corner)]:.4f}" for corner in CORNERS) + " |")

    print()
    print(f"| Corner | Largest change with a {CHECK_RAMP * 1e6:.0f} us ramp (mV) "
          f"| Largest trip above its DC limit (mV) | Largest gap between X = VM and the trip (mV) "
          f"| Change of the chosen trip with a {CHECK_MAX_STEP * 1e12:.0f} ps step (mV) |")
    print("|---|---|---|---|---|")
    for corner in CORNERS:
        print(f"| {corner} | {checks[corner]['ramp'] * 1e3:.2f} | {checks[corner]['limit'] * 1e3:.2f} "
              f"| {checks[corner]['vm'] * 1e3:.2f} | {checks[corner]['step'] * 1e3:.3f} |")


if __name__ == "__main__":
    try:
        main()
    except (StudyError, SpiceError) as error:
        print(f"run.py: {error}", file=sys.stderr)
        sys.exit(1)
