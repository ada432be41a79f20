#!/usr/bin/env python3
"""Times CLK to each output after precharges of several lengths, beside the characteriser's own deck.

The decks are the characteriser's CLK decks (ocdom.characterise.deck_text) on the extracted
netlists, one copy per legal state that makes the speed row's output true (for a cell with several
outputs, the state that its Liberty arc names), at the row's point (96.6 ps and 23.4 fF). Each precharge follows one evaluation of the same state, and the characteriser's
deck, which starts from the DC operating point with CLK low, stands as the longest. Prints the
slowest state's delay of every cell and corner as a Markdown table beside the committed Liberty.
"""

import concurrent.futures
import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))

from ocdom import characterise as ch  # noqa: E402
from ocdom import liberty  # noqa: E402
from ocdom.cell import ROW_LOAD, ROW_SLEW, speed_row  # noqa: E402
from ocdom.spice import SpiceError, ramp, run_ngspice  # noqa: E402

EXTRACTED = ROOT / "build" / "extracted"
RUNS = ROOT / "build" / "studies" / "precharge_length"
CELLS = ("ocd_dbuf_1", "ocd_dand2_1", "ocd_dao22_1", "ocd_dor4_1", "ocd_modl4_1")
CORNERS = ("tt", "ss")
PRECHARGES = (1e-9, 10e-9, 100e-9, 1e-6)
HIGH = 4e-9
TAIL = 3e-9
WORKERS = 4


class StudyError(Exception):
    pass


def clock_points(precharge):
    """One evaluation, a precharge of the given length from the end of the fall, then the measured rise."""
    first = ramp(0, 1, 0.5e-9, ROW_SLEW)
    fall = ramp(1, 0, first[-1][0] + HIGH, ROW_SLEW)
    start = fall[-1][0] + precharge
    return [(0, 0)] + first + fall + ramp(0, 1, start, ROW_SLEW), start


def clock_arc(name, corner):
    library = liberty.read(ROOT / "lib" / f"ocdom_{corner}.lib")
    output = speed_row(name).output or ch.load_cell(name)["outputs"][0]
    return library, output, liberty.arc(library.one("cell", name), output, "CLK", "rising_edge")


def run_job(job):
    name, corner_name, precharge = job
    cell = ch.load_cell(name)
    corner = ch.read_corners()[corner_name]
    _, output, arc = clock_arc(name, corner_name)

    # a cell with several outputs was characterised in the state its arc's `when` names
    stated = arc.attributes.get("when")
    if stated:
        states = [{term.lstrip("!"): int(not term.startswith("!")) for term in stated.split("&")}]
    else:
        states = [state for state in ch.clock_candidates(cell) if output in ch.true_outputs(cell, state)]
    copies = []
    for state in states:
        pins, start, fall_start, _ = ch.clock_stimulus(cell, state, ROW_SLEW, HIGH)
        tstop = fall_start
        if precharge is not None:
            pins["CLK"], start = clock_points(precharge)
            tstop = start + ch.ramp_time(ROW_SLEW) + TAIL
        copies.append((pins, ROW_LOAD))
    outputs = cell["outputs"]
    columns = ["v(clk0)"] + ch.output_columns(outputs, len(copies))
    tag = "dc" if precharge is None else f"{precharge * 1e9:g}ns"
    waves = run_ngspice(RUNS / f"{name}_{corner_name}_{tag}",
                        ch.deck_text(f"{name} CLK after a {tag} precharge", cell, corner,
                                     EXTRACTED / f"{name}.spice", copies, tstop, columns))
    delays = [ch.edge_measure(waves["time"], waves["v(clk0)"], waves[f"v({output.lower()}{k})"], True,
                              corner["vdd"], start)[0] for k in range(len(states))]
    return max(delays)


def liberty_delay(name, corner):
    library, _, arc = clock_arc(name, corner)
    table = arc.one("cell_rise")
    index_1, index_2 = liberty.table_grid(library, table)
    return liberty.interpolate(liberty.values(table), index_1, index_2, ROW_SLEW * 1e9, ROW_LOAD * 1e12) * 1e-9


def main():
    for name in CELLS:
        if not (EXTRACTED / f"{name}.spice").is_file():
            raise StudyError(f"{EXTRACTED / name}.spice: not found, run make extract first")
    lengths = PRECHARGES + (None,)
    jobs = [(name, corner, length) for name in CELLS for corner in CORNERS for length in lengths]
    with concurrent.futures.ProcessPoolExecutor(max_workers=WORKERS) as pool:
        results = dict(zip(jobs, pool.map(run_job, jobs)))

    headings = [f"{length * 1e9:g} ns" for length in PRECHARGES] + ["DC start", "Liberty"]
    print("| Cell | Output | Corner | " + " | ".join(headings) + " |")
    print("|---|---|---|" + "---|" * len(headings))
    for name in CELLS:
        for corner in CORNERS:
            _, output, _ = clock_arc(name, corner)
            figures = [results[(name, corner, length)] for length in lengths]
            figures.append(liberty_delay(name, corner))
            print(f"| {name} | {output} | {corner} | " + " | ".join(f"{value * 1e12:.1f}" for value in figures) + " |")


if __name__ == "__main__":
    try:
        main()
    except (StudyError, SpiceError, ch.CharacterisationError, liberty.LibertyError) as error:
        print(f"run.py: {error}", file=sys.stderr)
        sys.exit(1)
