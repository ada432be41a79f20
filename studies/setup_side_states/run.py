"""Every legal side state of each carry-chain pin at the corners of its setup table.

The characteriser searches every side state of a pin at the setup table's first point and
the other fifteen points in the state that binds there. This study runs every side state of
each pin of ocd_modl4_1 at the three other corners of the table, at the committed Liberty's
value, with the characteriser's own check decks, and reports each state that fails there.

    python3 studies/setup_side_states/run.py [--workers N] [--corners tt ss]
"""

import argparse
import concurrent.futures
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from ocdom import characterise as ch  # noqa: E402
from ocdom import liberty  # noqa: E402

CELL = "ocd_modl4_1"
POINTS = ((0, 3), (3, 0), (3, 3))
WORK = ROOT / "build" / "studies" / "setup_side_states"


def jobs(corner_name):
    cell, corner = ch.load_cell(CELL), ch.read_corners()[corner_name]
    data_slews, clock_slews = ch.read_constraint_indices()
    _, loads = ch.read_kit_indices()
    group = liberty.read(ROOT / "lib" / f"ocdom_{corner_name}.lib").one("cell", CELL)
    for pin in cell["data"]:
        try:
            table = liberty.values(liberty.constraint(group.one("pin", pin), "setup_rising"))
        except liberty.LibertyError as error:
            raise SystemExit(f"{CELL} {pin} at {corner_name}: {error}") from None
        states = ch.input_candidates(cell, pin)
        for row, column in POINTS:
            for number, part in enumerate(ch.in_decks(states)):
                yield {"cell": cell, "corner": corner, "kind": "setup_check", "pin": pin, "load": loads[0],
                       "netlist": str(ROOT / "build" / "extracted" / f"{CELL}.spice"), "work": WORK,
                       "data_slew": data_slews[row], "clock_slew": clock_slews[column], "states": part,
                       "offsets": [table[row][column] * 1e-9], "tag": (pin, row, column, number),
                       "point": (row, column)}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--corners", nargs="+", default=["tt", "ss"])
    args = parser.parse_args(argv)
    if not (ROOT / "build" / "extracted" / f"{CELL}.spice").is_file():
        raise SystemExit("build/extracted/ocd_modl4_1.spice: not found, run make extract first")
    todo = [job for corner in args.corners for job in jobs(corner)]
    print("corner\tpin\tpoint\tstates\tfailing\thighest_level\tworst_state")
    results = {}
    with concurrent.futures.ProcessPoolExecutor(max_workers=args.workers) as pool:
        for job, (answer, _) in zip(todo, pool.map(ch.run_job, todo)):
            key = (job["corner"]["name"], job["pin"], job["point"])
            entry = results.setdefault(key, [0, [], 0.0, None])
            entry[0] += len(job["states"])
            for state, (good, level) in zip(job["states"], answer):
                if not good:
                    entry[1].append(state)
                if level > entry[2]:
                    entry[2], entry[3] = level, state
    for (corner, pin, point), (count, failing, level, worst) in results.items():
        print(f"{corner}\t{pin}\t{point[0]},{point[1]}\t{count}\t{len(failing)}\t{level:.3f}\t{ch.state_text(worst)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
