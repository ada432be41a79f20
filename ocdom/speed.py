"""Evaluate delays of our cells beside the worst edge of their static equivalents.

Both Liberty files use the kit's 7 by 7 indices, so a point is a pair of table indices.
A static equivalent of two cells (an AND-OR-invert and an inverter) is timed stage by
stage, with the second stage's input as the first one's load and the first stage's
output slew as the second one's input, interpolated in the kit's tables. Prints a
Markdown table.
"""

import argparse
import pathlib
import sys
import tomllib

from ocdom import liberty
from ocdom.characterise import KIT_LIBERTY

ROOT = pathlib.Path(__file__).resolve().parents[1]
KIT_LIB = KIT_LIBERTY.parent
KIT_CORNERS = {"tt": "sg13g2_stdcell_typ_1p20V_25C.lib", "ss": "sg13g2_stdcell_slow_1p08V_125C.lib"}


def index_values(library, template):
    group = library.one("lu_table_template", template)
    return [[float(value) for value in group.attributes[key][0].split(",")] for key in ("index_1", "index_2")]


def interpolate(table, index_1, index_2, x, y):
    """Bilinear within the grid, linear beyond its last interval."""
    def locate(index, value):
        for k in range(len(index) - 2):
            if value <= index[k + 1]:
                return k
        return len(index) - 2

    i, j = locate(index_1, x), locate(index_2, y)
    tx = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    ty = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    low = table[i][j] + (table[i][j + 1] - table[i][j]) * ty
    high = table[i + 1][j] + (table[i + 1][j + 1] - table[i + 1][j]) * ty
    return low + (high - low) * tx


def arcs(library, name):
    """Every combinational arc of a static cell: (sense, {edge: (delay, transition)} tables)."""
    cell = library.one("cell", name)
    found = []
    for pin in cell.find("pin"):
        for timing in pin.find("timing"):
            if timing.attributes.get("timing_type", "combinational") != "combinational":
                continue
            tables = {}
            for edge in ("rise", "fall"):
                if timing.find(f"cell_{edge}"):
                    tables[edge] = (liberty.values(timing.one(f"cell_{edge}")),
                                    liberty.values(timing.one(f"{edge}_transition")))
            found.append((timing.attributes.get("timing_sense", "positive_unate"), tables))
    if not found:
        raise liberty.LibertyError(f"cell {name}: no combinational arc")
    return found


def input_capacitance(library, name):
    cell = library.one("cell", name)
    values = [float(pin.attributes["capacitance"]) for pin in cell.find("pin")
              if pin.attributes.get("direction") == "input"]
    if not values:
        raise liberty.LibertyError(f"cell {name}: no input capacitance")
    return max(values)


def static_worst(library, names, slew, load, grid):
    """Largest rise or fall delay through a chain of static cells, each driving the next."""
    if isinstance(names, str):
        names = [names]
    index_1, index_2 = grid
    paths = [(0.0, slew, edge) for edge in ("rise", "fall")]
    for position, name in enumerate(names):
        stage_load = load if position == len(names) - 1 else input_capacitance(library, names[position + 1])
        following = []
        for delay, transition, edge in paths:
            for sense, tables in arcs(library, name):
                out_edge = edge if sense == "positive_unate" else ("fall" if edge == "rise" else "rise")
                if out_edge not in tables:
                    continue
                delays, transitions = tables[out_edge]
                following.append((delay + interpolate(delays, index_1, index_2, transition, stage_load),
                                  interpolate(transitions, index_1, index_2, transition, stage_load),
                                  out_edge))
        paths = following
    return max(delay for delay, _, _ in paths)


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


def main(argv=None):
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
