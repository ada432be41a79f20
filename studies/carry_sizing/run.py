#!/usr/bin/env python3
"""Sizes ocd_modl4_1 against four chained sg13g2_a21o_1 at the speed row's point.

Every set of sizes below is applied to the provisional schematic beside this script
(the cell's CDL before it was sized), with 1 fF of wiring on each dynamic node, and run
through carry.sp at tt and ss, each run in its own folder under build/studies with the
kit's .spiceinit and one ngspice thread. The static chain is timed stage by stage from
the kit's Liberty. Prints the results as Markdown tables, and a
missing figure, a failed check or an ngspice error stops the run.
"""

import concurrent.futures
import math
import pathlib
import re
import sys

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))

from ocdom import liberty  # noqa: E402
from ocdom import netlist as nl  # noqa: E402
from ocdom.liberty import KIT_LIB, index_values, interpolate  # noqa: E402
from ocdom.spice import SpiceError, printed, run_deck  # noqa: E402

RUNS = ROOT / "build" / "studies" / "carry_sizing"
CDL = HERE / "ocd_modl4_1_provisional.cdl"
DECK = "carry.sp"
NETLIST = "ocd_modl4_1_sized.spice"
SUBCKT = "ocd_modl4_1_sized"
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")

# corner: model section, supply, temperature, kit Liberty
CORNERS = {
    "tt": ("mos_tt", 1.20, 25, "sg13g2_stdcell_typ_1p20V_25C.lib"),
    "ss": ("mos_ss", 1.08, 125, "sg13g2_stdcell_slow_1p08V_125C.lib"),
}
WORKERS = 3
LOW_OK = 0.1

# row point
SLEW = 0.0966
LOAD_OUT = 0.0234
STAGES = 4
WIRE_NODES = ("X0", "X1", "X2", "X3", "X4", "F")
WIRE_F = 1e-15

# layout limits, um
FINGER_MAX = 0.9
FINGERS_MAX = 4
CHAIN = ("MNF", "MNC", "MNP1", "MNP2", "MNP3", "MNP4")
CHAIN_RANGE = (1.28, 2.56)
OUT_P_MAX = 3.6
KEEPER_L_RANGE = (0.24, 0.40)
PRECHARGE_RANGE = (0.30, 0.60)


def sized(chain=None, out_p=None, out_n=None, keeper_l=None, precharge=None, wire=WIRE_F):
    """Width and length overrides in um over the provisional CDL, and the wiring per node."""
    changes = {}
    if chain is not None:
        changes.update({name: {"w": width} for name, width in zip(CHAIN, chain, strict=True)})
    if out_p is not None:
        changes.update({f"MPO{bit}": {"w": width} for bit, width in enumerate(out_p, start=1)})
    if out_n is not None:
        changes.update({f"MNO{bit}": {"w": width} for bit, width in enumerate(out_n, start=1)})
    if keeper_l is not None:
        changes.update({f"MPK{bit}": {"l": keeper_l} for bit in range(1, 5)})
    if precharge is not None:
        changes.update({f"MPC{node}": {"w": precharge} for node in range(5)})
    return {"devices": changes, "wire": wire}


STUDY = (0.90, 0.90, 0.90, 0.90)
STRONG = (0.90, 0.90, 0.90, 3.60)
BOTTOM = (2.56, 2.56, 1.80, 1.80, 1.80, 1.80)

# trials, the provisional sizes and the carry study's wide chain first
TRIALS = {
    "provisional": sized(),
    "study wide chain": sized(out_p=STUDY),
    "G4 PMOS 3.6": sized(out_p=STRONG),
    "chain 1.80": sized(chain=(1.80,) * 6),
    "chain 2.56": sized(chain=(2.56,) * 6),
    "foot and CI 2.56": sized(chain=(2.56, 2.56, 1.28, 1.28, 1.28, 1.28)),
    "taper 2.56 to 1.28, G4 PMOS 3.6": sized(chain=(2.56, 2.56, 2.24, 1.92, 1.60, 1.28), out_p=STRONG),
    "chain 1.80, G4 PMOS 3.6, keeper L 0.40": sized(chain=(1.80,) * 6, out_p=STRONG, keeper_l=0.40),
    "chosen": sized(chain=BOTTOM, out_p=STRONG, keeper_l=0.40),
    "chosen, keeper L 0.24": sized(chain=BOTTOM, out_p=STRONG),
    "chosen, G4 PMOS 1.80": sized(chain=BOTTOM, out_p=(0.90, 0.90, 0.90, 1.80), keeper_l=0.40),
    "chosen, G1..G3 PMOS 0.60": sized(chain=BOTTOM, out_p=(0.60, 0.60, 0.60, 3.60), keeper_l=0.40),
    "chosen, precharge 0.60": sized(chain=BOTTOM, out_p=STRONG, keeper_l=0.40, precharge=0.60),
    "chain 2.56, G4 PMOS 3.6, keeper L 0.40": sized(chain=(2.56,) * 6, out_p=STRONG, keeper_l=0.40),
    "chosen, wiring 3 fF": sized(chain=BOTTOM, out_p=STRONG, keeper_l=0.40, wire=3e-15),
}
CHOSEN = "chosen"

OUTPUTS = ("g1", "g2", "g3", "g4")
FIGURES = (tuple(f"delay_ci_{output}" for output in OUTPUTS) + ("delay_clk_g4", "g4_before_ci", "g4_before_clk")
           + tuple(f"false_{output}" for output in OUTPUTS) + tuple(f"false_x{bit}" for bit in range(1, 5)))


class StudyError(Exception):
    pass


# static side

def static_chain(corner):
    """Worst edge of four sg13g2_a21o_1 entered at A1, with the xor2 input on every carry."""
    library = liberty.read(KIT_LIB / CORNERS[corner][3])
    grid = index_values(library, "TIMING_DELAY_7x7ds1")
    a21o = library.one("cell", "sg13g2_a21o_1")
    xor2 = library.one("cell", "sg13g2_xor2_1")
    sum_pin = max(float(xor2.one("pin", pin).attributes["capacitance"]) for pin in ("A", "B"))
    carry_load = float(a21o.one("pin", "A1").attributes["capacitance"]) + sum_pin
    arcs = [timing for timing in a21o.one("pin", "X").find("timing")
            if timing.attributes.get("related_pin") == "A1" and timing.attributes.get("when") == "!B1"]
    if len(arcs) != 1:
        raise StudyError(f"sg13g2_a21o_1: expected one A1 arc when !B1, found {len(arcs)}")
    arc = arcs[0]
    totals = {}
    for edge in ("rise", "fall"):
        delays = liberty.values(arc.one(f"cell_{edge}"))
        transitions = liberty.values(arc.one(f"{edge}_transition"))
        total, slew = 0.0, SLEW
        for stage in range(STAGES):
            load = carry_load if stage < STAGES - 1 else LOAD_OUT
            total += interpolate(delays, *grid, slew, load)
            slew = interpolate(transitions, *grid, slew, load)
        totals[edge] = total * 1e-9
    return {"sum_pin": sum_pin * 1e-12, "rise": totals["rise"], "fall": totals["fall"],
            "worst": max(totals.values())}


# netlist

def read_devices(cdl_text):
    devices = {}
    for line in cdl_text.splitlines():
        fields = line.split()
        if not fields or fields[0][0] not in "Mm":
            continue
        name = fields[0].upper()
        if len(fields) < 6 or fields[5] not in MODELS:
            raise StudyError(f"{CDL.name}: device {name} has no kit MOS model")
        values = dict(re.findall(r"\b(w|l|ng)=(\S+)", line))
        devices[name] = {"type": fields[5], "w": spice_um(values["w"]), "l": spice_um(values["l"]),
                         "ng": int(values["ng"])}
    return devices


def spice_um(text):
    try:
        return nl.spice_number(text) * 1e6
    except nl.NetlistError as error:
        raise StudyError(f"{CDL.name}: {error}") from None


def apply(devices, changes):
    """New sizes with the fewest fingers of at most FINGER_MAX, checked against the layout."""
    result = {name: dict(device) for name, device in devices.items()}
    for name, change in changes.items():
        if name not in result:
            raise StudyError(f"{CDL.name}: no device {name}")
        result[name].update(change)
        result[name]["ng"] = math.ceil(round(result[name]["w"] / FINGER_MAX, 6))
    for name, device in result.items():
        if device["w"] / device["ng"] > FINGER_MAX + 1e-9 or device["ng"] > FINGERS_MAX:
            raise StudyError(f"{name}: {device['w']} um in {device['ng']} fingers does not fit")
        if name.startswith("MNG") and device["ng"] != 1:
            raise StudyError(f"{name}: GEN devices are one finger")
    for name in CHAIN:
        if not CHAIN_RANGE[0] <= result[name]["w"] <= CHAIN_RANGE[1]:
            raise StudyError(f"{name}: {result[name]['w']} um is outside the chain range")
    for name, device in result.items():
        if name.startswith("MPO") and device["w"] > OUT_P_MAX:
            raise StudyError(f"{name}: wider than {OUT_P_MAX} um")
        if name.startswith("MPK") and not KEEPER_L_RANGE[0] <= device["l"] <= KEEPER_L_RANGE[1]:
            raise StudyError(f"{name}: keeper length outside the range")
        if name.startswith("MPC") and not PRECHARGE_RANGE[0] <= device["w"] <= PRECHARGE_RANGE[1]:
            raise StudyError(f"{name}: precharge width outside the range")
    return result


def spice_netlist(cdl_text, devices, wire):
    """The CDL with every M device as an X instance and the wiring allowance added."""
    lines = []
    for line in cdl_text.splitlines():
        fields = line.split()
        if fields and fields[0].upper() == ".SUBCKT":
            line = line.replace(fields[1], SUBCKT, 1)
        elif fields and fields[0].upper() == ".ENDS":
            lines.append("* wiring allowance")
            lines += [f"CWIRE{node} {node} VSS {wire * 1e15:g}f" for node in WIRE_NODES]
        elif fields and fields[0][0] in "Mm":
            device = devices[fields[0].upper()]
            line = re.sub(r"\bw=\S+", f"w={device['w'] * 1000:.2f}n", line)
            line = re.sub(r"\bl=\S+", f"l={device['l'] * 1000:.2f}n", line)
            line = re.sub(r"\bng=\S+", f"ng={device['ng']}", line)
            line = "X" + line
        lines.append(line)
    return "\n".join(lines) + "\n"


def corner_include(corner, sum_pin):
    section, supply, temperature, _ = CORNERS[corner]
    return (f".lib cornerMOSlv.lib {section}\n.temp {temperature}\n.param vdd={supply:.2f}\n"
            f".param load_sum={sum_pin:.4e}\n.param load_out={LOAD_OUT * 1e-12:.4e}\n")


# ngspice

# jobs

def run_trial(trial, corner, sizes, static):
    devices = apply(read_devices(CDL.read_text()), sizes["devices"])
    netlist = spice_netlist(CDL.read_text(), devices, sizes["wire"])
    files = {"corner.inc": corner_include(corner, static["sum_pin"]), NETLIST: netlist}
    output = run_deck(RUNS / f"{re.sub(r'[^a-z0-9.]+', '_', trial.lower())}_{corner}", (HERE / DECK).read_text(), files)
    values = printed(output, FIGURES, f"{DECK} of {trial} at {corner}")
    supply = CORNERS[corner][1]
    for name, value in values.items():
        if name.startswith("delay_") and value <= 0:
            raise StudyError(f"{trial} {corner}: {name} = {value}, not a positive delay")
        if (name.startswith("g4_before") or re.fullmatch(r"false_g\d", name)) and value > LOW_OK * supply:
            raise StudyError(f"{trial} {corner}: {name} = {value:.3f} V, above {LOW_OK:.0%} of VDD")
    values["worst"] = max(values["delay_ci_g4"], values["delay_clk_g4"])
    values["ratio"] = values["worst"] / static["worst"]
    return values


def run_trials(trials):
    statics = {corner: static_chain(corner) for corner in CORNERS}
    jobs = [(trial, corner) for trial in trials for corner in CORNERS]
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(run_trial, trial, corner, trials[trial], statics[corner]) for trial, corner in jobs]
        results = dict(zip(jobs, (future.result() for future in futures)))
    return statics, results


# tables

def ps(seconds):
    return f"{seconds * 1e12:.1f}"


def print_tables(statics, results, trials):
    print("| Corner | xor2 pin (fF) | Static rise (ps) | Static fall (ps) | Static worst (ps) |")
    print("|---|---|---|---|---|")
    for corner, static in statics.items():
        print(f"| {corner} | {static['sum_pin'] * 1e15:.2f} | {ps(static['rise'])} | {ps(static['fall'])} "
              f"| {ps(static['worst'])} |")

    print()
    print("| Sizes | Chain fingers | Wiring (fF) | tt CI to G4 (ps) | tt CLK to G4 (ps) | tt ratio "
          "| ss CI to G4 (ps) | ss CLK to G4 (ps) | ss ratio |")
    print("|---|---|---|---|---|---|---|---|---|")
    for trial in trials:
        devices = apply(read_devices(CDL.read_text()), trials[trial]["devices"])
        cells = [str(sum(devices[name]["ng"] for name in CHAIN)), f"{trials[trial]['wire'] * 1e15:g}"]
        for corner in CORNERS:
            values = results[(trial, corner)]
            cells += [ps(values["delay_ci_g4"]), ps(values["delay_clk_g4"]), f"{values['ratio']:.0%}"]
        print(f"| {trial} | " + " | ".join(cells) + " |")

    print()
    print("| Corner | Sizes | " + " | ".join(f"CI to {output.upper()} (ps)" for output in OUTPUTS) + " |")
    print("|---|---|" + "---|" * len(OUTPUTS))
    for corner in CORNERS:
        for trial in trials:
            values = results[(trial, corner)]
            delays = " | ".join(ps(values[f"delay_ci_{output}"]) for output in OUTPUTS)
            print(f"| {corner} | {trial} | {delays} |")

    print()
    print("| Corner | Sizes | G4 before CI (mV) | G4 before CLK (mV) | False eval, highest G (mV) "
          "| False eval, lowest X (V) |")
    print("|---|---|---|---|---|---|")
    for corner in CORNERS:
        for trial in trials:
            values = results[(trial, corner)]
            highest = max(values[f"false_{output}"] for output in OUTPUTS)
            lowest = min(values[f"false_x{bit}"] for bit in range(1, 5))
            print(f"| {corner} | {trial} | {values['g4_before_ci'] * 1e3:.1f} | {values['g4_before_clk'] * 1e3:.1f} "
                  f"| {highest * 1e3:.1f} | {lowest:.3f} |")

    print()
    print("| Device | Type | W (um) | Fingers | L (um) |")
    print("|---|---|---|---|---|")
    for name, device in apply(read_devices(CDL.read_text()), trials[CHOSEN]["devices"]).items():
        print(f"| {name} | {device['type']} | {device['w']:.2f} | {device['ng']} | {device['l']:.2f} |")


def main():
    statics, results = run_trials(TRIALS)
    print_tables(statics, results, TRIALS)


if __name__ == "__main__":
    try:
        main()
    except (StudyError, SpiceError, liberty.LibertyError) as error:
        print(f"run.py: {error}", file=sys.stderr)
        sys.exit(1)
