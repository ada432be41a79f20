#!/usr/bin/env python3
"""Runs the carry-path decks at tt and ss and prints the comparison as Markdown tables.

Every deck runs in its own folder under build/studies with the kit's .spiceinit and one ngspice
thread. The domino deck runs once for each set of sizes below, on a netlist written here
from the trial CDL, and once each on the drawn cell's schematic and on its extracted
netlist (build/extracted, from `make extract` at the top). A missing figure, a figure that
is not a number, or an ngspice error stops the run.
"""

import concurrent.futures
import pathlib
import re
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[1]))

from ocdom import spice  # noqa: E402

RUNS = HERE.parents[1] / "build" / "studies" / "carry_speed"
CDL = HERE / "ocd_modl4_1_trial.cdl"
DRAWN_CDL = HERE.parents[1] / "cells" / "ocd_modl4_1" / "ocd_modl4_1.cdl"
EXTRACTED = HERE.parents[1] / "build" / "extracted" / "ocd_modl4_1.spice"
DRAWN = ("drawn, schematic", "drawn, extracted")
NETLIST = "ocd_modl4_1_trial.spice"
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")

CORNERS = {"tt": 1.20, "ss": 1.08}
WORKERS = 3
LOW_OK = 0.1

# domino sizes, width in um and fingers, over the trial CDL
SIZES = {
    "trial": {},
    "foot 1.28": {"MFOOT": (1.28, 2)},
    "wide chain": {name: (1.28, 2) for name in ("MFOOT", "MCI", "MPROP1", "MPROP2", "MPROP3", "MPROP4")},
    "tapered": {"MFOOT": (1.28, 2), "MCI": (1.28, 2), "MPROP1": (1.12, 2),
                "MPROP2": (0.96, 1), "MPROP3": (0.80, 1)},
}

OUTPUTS = ("g1", "g2", "g3", "g4")
DOMINO_FIGURES = tuple(f"delay_ci_{output}" for output in OUTPUTS) + ("delay_clk_g4", "g4_before_ci", "g4_before_clk")
ENTRIES = ("a1", "a2", "b1")
STATIC_FIGURES = tuple(f"delay_{entry}_{edge}" for entry in ENTRIES for edge in ("rise", "fall"))


class StudyError(Exception):
    pass


# netlist

def spice_netlist(cdl_text, sizes):
    """The CDL with every M device as an X instance, since the kit's MOS models are subcircuits."""
    lines, resized = [], set()
    for number, line in enumerate(cdl_text.splitlines(), start=1):
        fields = line.split()
        if fields and fields[0][0] in "Mm":
            name = fields[0].upper()
            if len(fields) < 6 or fields[5] not in MODELS:
                raise StudyError(f"{CDL.name}:{number}: device {name} has no kit MOS model")
            if name in sizes:
                width, fingers = sizes[name]
                line, widths = re.subn(r"\bw=\S+", f"w={width * 1000:.2f}n", line)
                line, counts = re.subn(r"\bng=\S+", f"ng={fingers}", line)
                if widths != 1 or counts != 1:
                    raise StudyError(f"{CDL.name}:{number}: cannot resize {name}")
                resized.add(name)
            line = "X" + line
        lines.append(line)
    missing = set(sizes) - resized
    if missing:
        raise StudyError(f"{CDL.name}: no device {', '.join(sorted(missing))}")
    return "\n".join(lines) + "\n"


# ngspice

def run_deck(deck, figures, netlist=None, folder=None):
    files = {NETLIST: netlist} if netlist is not None else {}
    output = spice.run_deck(RUNS / (folder or pathlib.Path(deck).stem), (HERE / deck).read_text(), files)
    return spice.printed(output, figures, deck)


# jobs

def drawn_netlist(size):
    """The drawn cell under the trial's subcircuit name, whose ports come in the same order."""
    if size == DRAWN[0]:
        text = spice_netlist(DRAWN_CDL.read_text(), {})
    else:
        if not EXTRACTED.is_file():
            raise StudyError(f"{EXTRACTED}: not found, run make extract first")
        text = EXTRACTED.read_text()
    text, count = re.subn(r"^\.subckt\s+ocd_modl4_1\b", ".subckt ocd_modl4_1_trial", text, flags=re.M | re.I)
    text = re.sub(r"^\.ends\s+ocd_modl4_1\b", ".ends ocd_modl4_1_trial", text, flags=re.M | re.I)
    if count != 1:
        raise StudyError(f"{size}: no single .subckt ocd_modl4_1")
    return text


def run_job(job):
    kind, corner, size = job
    if kind == "static":
        return run_deck(f"static_{corner}.sp", STATIC_FIGURES)
    netlist = drawn_netlist(size) if size in DRAWN else spice_netlist(CDL.read_text(), SIZES[size])
    values = run_deck(f"domino_{corner}.sp", DOMINO_FIGURES, netlist, f"domino_{corner}_{re.sub(r'[^a-z0-9.]+', '_', size)}")
    for name in ("g4_before_ci", "g4_before_clk"):
        if values[name] > LOW_OK * CORNERS[corner]:
            raise StudyError(f"domino {corner} {size}: {name} = {values[name]:.3f} V, G4 did not start low")
    return values


def main():
    jobs = [("static", corner, None) for corner in CORNERS]
    jobs += [("domino", corner, size) for corner in CORNERS for size in list(SIZES) + list(DRAWN)]
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = dict(zip(jobs, pool.map(run_job, jobs)))
    for values in results.values():
        for name, value in values.items():
            if name.startswith("delay_") and value <= 0:
                raise StudyError(f"{name} = {value}, not a positive delay")

    print("| Corner | Domino sizes | Domino CI to G4 (ps) | Domino CLK to G4 (ps) | Static entry "
          "| Static rise (ps) | Static fall (ps) | Static worst (ps) | Domino faster |")
    print("|---|---|---|---|---|---|---|---|---|")
    for corner in CORNERS:
        static = results[("static", corner, None)]
        entry = max(ENTRIES, key=lambda pin: max(static[f"delay_{pin}_rise"], static[f"delay_{pin}_fall"]))
        rise, fall = static[f"delay_{entry}_rise"], static[f"delay_{entry}_fall"]
        worst = max(rise, fall)
        for size in list(SIZES) + list(DRAWN):
            domino = results[("domino", corner, size)]
            faster = "yes" if domino["delay_ci_g4"] < worst else "no"
            print(f"| {corner} | {size} | {domino['delay_ci_g4'] * 1e12:.1f} | {domino['delay_clk_g4'] * 1e12:.1f} "
                  f"| {entry.upper()} | {rise * 1e12:.1f} | {fall * 1e12:.1f} | {worst * 1e12:.1f} | {faster} |")

    print()
    print("| Corner | Static entry | Rise (ps) | Fall (ps) |")
    print("|---|---|---|---|")
    for corner in CORNERS:
        static = results[("static", corner, None)]
        for entry in ENTRIES:
            print(f"| {corner} | {entry.upper()} | {static[f'delay_{entry}_rise'] * 1e12:.1f} "
                  f"| {static[f'delay_{entry}_fall'] * 1e12:.1f} |")

    print()
    print("| Corner | Domino sizes | " + " | ".join(f"CI to {output.upper()} (ps)" for output in OUTPUTS) + " |")
    print("|---|---|" + "---|" * len(OUTPUTS))
    for corner in CORNERS:
        for size in list(SIZES) + list(DRAWN):
            domino = results[("domino", corner, size)]
            delays = " | ".join(f"{domino[f'delay_ci_{output}'] * 1e12:.1f}" for output in OUTPUTS)
            print(f"| {corner} | {size} | {delays} |")


if __name__ == "__main__":
    try:
        main()
    except (StudyError, spice.SpiceError) as error:
        print(f"run.py: {error}", file=sys.stderr)
        sys.exit(1)
