#!/usr/bin/env python3
"""Settling floor of each window of the characteriser's decks.

Each window is run at a long reference, at the characteriser's own choice and at a few rungs
around it, on the characteriser's jobs for ocd_modl4_1 and ocd_dao22_1 at ss, while every other
window sits at its reference. Every value is compared with its value at the reference. Writes
results.csv, or with --tables prints the report's tables from it.
"""

import argparse
import concurrent.futures
import csv
import math
import multiprocessing
import pathlib
import resource
import sys
import threading
import time

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))

from ocdom import characterise as ch  # noqa: E402
from ocdom.spice import SpiceError  # noqa: E402

EXTRACTED = ROOT / "build" / "extracted"
RESULTS = HERE / "results.csv"
GENERATED = "# written by studies/settling_floor/run.py"
CORNER = "ss"
WORKERS = 4
LIMIT = 1.0

# The characteriser's windows when the study was written. An override of a name that it no
# longer reads would be dropped without a word, so any other set stops the run.
EXPECTED = ("clock", "clock_tail", "input", "early", "state", "constraint", "pulse_first", "pulse_high_tail")
NAMES = EXPECTED + ("pulse_low_tail",)
REFERENCE = {name: 32e-9 for name in NAMES}
REFERENCE["constraint"] = 16e-9
REFERENCE["pulse_first"] = 16e-9

# Rungs in ns below the reference, longest first. CHOSEN runs without an override, so the
# window is the one that the characteriser picks for the job.
CHOSEN = None
LADDERS = (
    ("clock", "light", (8, CHOSEN, 2.5)),
    ("clock", "heavy", (16, CHOSEN, 6)),
    ("clock_tail", "light", (8, CHOSEN, 2)),
    ("clock_tail", "heavy", (16, CHOSEN, 6)),
    ("input", "light", (8, CHOSEN, 2.5, 2, 1.5)),
    ("input", "heavy", (16, CHOSEN, 6)),
    ("early", "light", (8, 4, CHOSEN, 1)),
    ("early", "heavy", (16, 8, CHOSEN, 4, 3)),
    ("state", "states", (3, CHOSEN, 1, 0.5)),
    ("constraint", "searches", (3, CHOSEN, 1, 0.5)),
    ("pulse_first", "searches", (8, 6, CHOSEN, 3)),
    ("pulse_high_tail", "searches", (CHOSEN, 0.5, 0.25)),
    ("pulse_low_tail", "searches", (CHOSEN,)),
)

COLUMNS = ("window", "deck", "role", "window_ns", "cell", "kind", "value", "load_ff", "slew_ps", "unit",
           "reference", "result", "change", "change_pct")


class StudyError(Exception):
    pass


# decks

def high_pins(state):
    return "+".join(pin for pin, level in state.items() if level) or "none"


def cases():
    """Every deck of the study as (job, deck, windows that it reads).

    A job is one table or side-state deck, or one search (setup and the pulse widths),
    built as characterise() builds it, without the windows.
    """
    corner = ch.read_corners()[CORNER]
    slews, loads = ch.read_kit_indices()
    carry, dao = ch.load_cell("ocd_modl4_1"), ch.load_cell("ocd_dao22_1")
    for cell in (carry, dao):
        if not (EXTRACTED / f"{cell['name']}.spice").is_file():
            raise StudyError(f"{EXTRACTED / cell['name']}.spice: not found, run make extract first")

    def state(cell, high, without=None):
        return {pin: int(pin in high) for pin in cell["data"] if pin != without}

    def base(cell):
        return {"cell": cell, "corner": corner, "netlist": str(EXTRACTED / f"{cell['name']}.spice")}

    chain = ("CI", "PROP1", "PROP2", "PROP3", "PROP4")
    result = []

    # table decks at the fastest and the slowest slew, light and heavy loads apart
    for part, (deck, members) in enumerate(zip(("light", "heavy"), ch.LOAD_GROUPS)):
        table = {"loads": [loads[member] for member in members], "long": part > 0}
        for index in (0, len(slews) - 1):
            slew = slews[index]
            result.append(({**base(carry), **table, "kind": "clock", "slew": slew, "state": state(carry, chain),
                            "tag": ("clock", index, part)}, deck, {"clock", "clock_tail"}))
            result.append(({**base(dao), **table, "kind": "clock", "slew": slew, "state": state(dao, ("A1", "A2")),
                            "tag": ("clock", index, part)}, deck, {"clock", "clock_tail"}))
            for cell, pin, high, reads in ((carry, "CI", chain, {"input"}),
                                           (carry, "PROP4", chain, {"input", "early"}),
                                           (dao, "A1", ("A2",), {"input"})):
                result.append(({**base(cell), **table, "kind": "input", "slew": slew, "pin": pin,
                                "clock_slew": slews[0], "state": state(cell, high, pin),
                                "tag": (pin, index, part)}, deck, reads))

    # side-state decks at the middle slew and load
    clock_states = [state(carry, chain), state(carry, ("GEN1", "PROP2", "PROP3", "PROP4")),
                    state(carry, ("CI", "PROP1")), state(carry, ("GEN4",))]
    prop_states = [state(carry, chain, "PROP4"), state(carry, ("GEN1", "PROP2", "PROP3"), "PROP4"),
                   state(carry, ("GEN2", "PROP3"), "PROP4"), state(carry, ("GEN3",), "PROP4")]
    side = {**base(carry), "kind": "states", "slew": slews[3], "load": loads[3]}
    result.append(({**side, "pin": None, "states": clock_states, "tag": ("clock",)}, "states", {"state"}))
    result.append(({**side, "pin": "PROP4", "states": prop_states, "tag": ("PROP4",)}, "states", {"state"}))

    # setup at the table's first point, and the two CLK pulse widths
    for pin in ("PROP4", "CI"):
        result.append(({**base(carry), "kind": "setup", "pin": pin, "slew": slews[0], "load": loads[0],
                        "states": [state(carry, chain, pin)], **ch.setup_search(slews[0], slews[0])},
                       "searches", {"constraint"}))
    low = state(carry, ())
    result.append(({**base(carry), "kind": "pulse_low", "pin": "CLK", "slew": slews[0], "load": loads[-1],
                    "sequences": [(state(carry, chain), low)], "bracket": ch.PULSE_RANGE},
                   "searches", {"pulse_first", "pulse_low_tail"}))
    result.append(({**base(carry), "kind": "pulse_high", "pin": "CLK", "slew": slews[0], "load": loads[0],
                    "state": state(carry, chain), "bracket": ch.PULSE_RANGE}, "searches", {"pulse_high_tail"}))
    return result


def values(job, answer):
    """(value name, load, slew, unit, number) of every figure that a job or search gives."""
    cell_loads = job.get("loads", [job.get("load")])
    if job["kind"] in ("clock", "input"):
        trigger = "CLK" if job["kind"] == "clock" else job["pin"]
        for output, rows in answer.items():
            for load, row in zip(cell_loads, rows):
                for key, number in row.items():
                    unit, scale = ("fJ", 1e15) if key.endswith("energy") else ("ps", 1e12)
                    yield f"{trigger} to {output} {key}", load, job["slew"], unit, number * scale
    elif job["kind"] == "states":
        trigger = job["pin"] or "CLK"
        for state, rise, fall in answer:
            for edge, delays in (("rise", rise), ("fall", fall)):
                for output, delay in delays.items():
                    yield (f"{trigger} to {output} {edge}_delay in {high_pins(state)}", job["load"], job["slew"],
                           "ps", delay * 1e12)
    else:
        name = f"{job['kind']} of {job['pin']}"
        yield name, job["load"], job["slew"], "ps", answer * 1e12


# running

class Runner:
    def __init__(self, pool, work):
        self.pool, self.work = pool, pathlib.Path(work)
        self.costs = []
        self.lock = threading.Lock()

    def run_all(self, jobs):
        futures = [self.pool.submit(ch.run_job, job) for job in jobs]
        answers = []
        for future in futures:
            answer, cost = future.result()
            with self.lock:
                self.costs.append(cost["spice"] + cost["python"])
            answers.append(answer)
        return answers

    def run_case(self, case, windows, folder):
        """The case's values at these windows, or the error that stopped it."""
        job = {**case, "windows": windows, "work": self.work / folder}
        try:
            if "bracket" in job:
                search = dict(job)
                ch.search_rounds([search], self.run_all, ch.Progress(0))
                answer = search["bracket"][1]
            else:
                answer = self.run_all([job])[0]
        except (ch.CharacterisationError, SpiceError) as error:
            return str(error)
        return list(values(job, answer))


def rung_windows(name, rung):
    windows = dict(REFERENCE)
    if rung is CHOSEN:
        del windows[name]
    else:
        windows[name] = rung * 1e-9
    return windows


def change(reference, result):
    if result == reference:
        return 0.0
    if reference == 0:
        return math.inf
    return 100 * (result - reference) / abs(reference)


def compare(head, reference, outcome):
    """CSV rows of one case at one rung, and its largest change in per cent (infinite when it failed)."""
    if isinstance(outcome, str):
        return [{**head, "value": f"failed: {outcome}"}], math.inf
    rows, worst = [], 0.0
    for (value, load, slew, unit, number), (_, _, _, _, base) in zip(outcome, reference):
        percent = change(base, number)
        worst = max(worst, abs(percent))
        rows.append({**head, "value": value, "load_ff": f"{load * 1e15:g}", "slew_ps": f"{slew * 1e12:g}",
                     "unit": unit, "reference": f"{base:.4f}", "result": f"{number:.4f}",
                     "change": f"{number - base:.4f}", "change_pct": f"{percent:.3f}"})
    return rows, worst


def simulate(work):
    if set(ch.WINDOWS) != set(EXPECTED):
        raise StudyError(f"ocdom.characterise has the windows {', '.join(ch.WINDOWS)}, "
                         f"and this study was written for {', '.join(EXPECTED)}")
    started = time.monotonic()
    study = cases()

    # Every run at once, searches first because their rounds follow one another
    runs = [(None, None, case) for case in study]
    for number, (name, deck, rungs) in enumerate(LADDERS):
        for rung in rungs:
            runs += [(number, rung, case) for case in study if case[1] == deck and name in case[2]]
    runs.sort(key=lambda run: "bracket" not in run[2][0])

    def run(item):
        number, rung, (job, _, _) = item
        if number is None:
            return runner.run_case(job, dict(REFERENCE), "reference")
        name, deck, _ = LADDERS[number]
        label = "chosen" if rung is CHOSEN else f"{rung:g}ns"
        return runner.run_case(job, rung_windows(name, rung), f"{name}_{deck}_{label}")

    # spawned workers, because the pool starts them from the runs' threads
    context = multiprocessing.get_context("spawn")
    with concurrent.futures.ProcessPoolExecutor(max_workers=WORKERS, mp_context=context) as pool:
        runner = Runner(pool, work)
        with concurrent.futures.ThreadPoolExecutor(max_workers=len(runs)) as threads:
            outcomes = dict(zip([(number, rung, id(case[0])) for number, rung, case in runs],
                                threads.map(run, runs)))

    references = {}
    for job, _, _ in study:
        outcome = outcomes[(None, None, id(job))]
        if isinstance(outcome, str):
            raise StudyError(f"reference run failed: {outcome}")
        references[id(job)] = outcome

    # one ladder after another, reference first
    rows = []
    for number, (name, deck, rungs) in enumerate(LADDERS):
        chosen = [(job, reads) for job, case_deck, reads in study if case_deck == deck and name in reads]
        for role, rung in [("reference", None)] + [("chosen" if rung is CHOSEN else "rung", rung) for rung in rungs]:
            worst = 0.0
            for job, _ in chosen:
                windows = dict(REFERENCE) if role == "reference" else rung_windows(name, rung)
                seconds = ch.window({**job, "windows": windows}, name)
                outcome = references[id(job)] if role == "reference" else outcomes[(number, rung, id(job))]
                head = {"window": name, "deck": deck, "role": role, "window_ns": f"{seconds * 1e9:g}",
                        "cell": job["cell"]["name"], "kind": job["kind"]}
                case_rows, case_worst = compare(head, references[id(job)], outcome)
                rows += case_rows
                worst = max(worst, case_worst)
            print(f"largest_change_{name}_{deck}_{role}_{seconds * 1e9:g}ns_pct = {worst:.3f}")

    with RESULTS.open("w", newline="") as handle:
        handle.write(f"{GENERATED}\n")
        writer = csv.DictWriter(handle, COLUMNS)
        writer.writeheader()
        writer.writerows(rows)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"runs = {len(runner.costs)}")
    print(f"core_minutes = {(children.ru_utime + children.ru_stime) / 60:.1f}")
    print(f"job_core_minutes = {sum(runner.costs) / 60:.1f}")
    print(f"wall_minutes = {(time.monotonic() - started) / 60:.1f}")


# report tables

def where(row):
    text = f"{row['cell']} {row['value']}"
    if row["kind"] in ("clock", "input"):
        text += f" at {row['load_ff']} fF, {row['slew_ps']} ps"
    return text


def largest(rows):
    """The largest change of a rung in words, and whether it reaches LIMIT."""
    failed = [row for row in rows if row["value"].startswith("failed")]
    if failed:
        return f"fails ({failed[0]['cell']}: {failed[0]['value'].rsplit(': ', 1)[-1]})", True
    row = max(rows, key=lambda row: abs(float(row["change_pct"])))
    percent = float(row["change_pct"])
    return f"{percent:+.2f} % ({float(row['change']):+.2f} {row['unit']}), {where(row)}", abs(percent) >= LIMIT


def read_results():
    if not RESULTS.is_file():
        raise StudyError(f"{RESULTS}: not found, run the study first")
    ladders = {}
    with RESULTS.open(newline="") as handle:
        if handle.readline().rstrip("\n") != GENERATED:
            raise StudyError(f"{RESULTS}: not written by this study")
        for row in csv.DictReader(handle):
            rungs = ladders.setdefault((row["window"], row["deck"]), {})
            rungs.setdefault((float(row["window_ns"]), row["role"]), []).append(row)
    return ladders


def tables():
    """The floor table and one table per ladder from results.csv."""
    ladders = read_results()
    print("| Window | Deck | Reference (ns) | Chosen (ns) | Largest change at the chosen window "
          "| Next shorter rung (ns) | Largest change there | First rung at 1 % or more (ns) |")
    print("|---|---|---|---|---|---|---|---|")
    for (name, deck), rungs in ladders.items():
        reference = next(seconds for seconds, role in rungs if role == "reference")
        chosen = next(seconds for seconds, role in rungs if role == "chosen")
        text, moved = largest(rungs[(chosen, "chosen")])
        between = [largest(rows)[1] for (seconds, role), rows in rungs.items() if chosen < seconds < reference]
        if moved or any(between):
            text += " (does not hold)"
        shorter = sorted((seconds for seconds, _ in rungs if seconds < chosen), reverse=True)
        if not shorter:
            print(f"| `{name}` | {deck} | {reference:g} | {chosen:g} | {text} | not run | | |")
            continue
        below = largest(rungs[(shorter[0], "rung")])[0]
        first = next((f"{seconds:g}" for seconds in shorter if largest(rungs[(seconds, "rung")])[1]), "none run")
        print(f"| `{name}` | {deck} | {reference:g} | {chosen:g} | {text} | {shorter[0]:g} | {below} | {first} |")
    print()

    for (name, deck), rungs in ladders.items():
        print(f"### `{name}`, {deck}\n")
        print("| Window (ns) | Run | Largest change |")
        print("|---|---|---|")
        for (seconds, role), rows in sorted(rungs.items(), reverse=True):
            print(f"| {seconds:g} | {role} | {'' if role == 'reference' else largest(rows)[0]} |")
        print()


def main():
    parser = argparse.ArgumentParser(prog="run.py")
    parser.add_argument("--work", default=str(ROOT / "build" / "studies" / "settling_floor"))
    parser.add_argument("--tables", action="store_true", help="print the floor and ladder tables from results.csv")
    args = parser.parse_args()
    if args.tables:
        tables()
    else:
        simulate(args.work)


if __name__ == "__main__":
    try:
        main()
    except (StudyError, SpiceError, ch.CharacterisationError) as error:
        print(f"run.py: {error}", file=sys.stderr)
        sys.exit(1)
