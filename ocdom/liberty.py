"""Liberty for the library: the writer of our characterised cells, in the kit's units and
thresholds, and the reader of ours and the kit's, with table lookup and the static chains that
the speed rows and the datasheets set beside our cells.
"""

import math
import pathlib
import re
import tomllib

from ocdom.cell import CellError, evaluate, parse_expression, render
from ocdom.spice import KIT

ROOT = pathlib.Path(__file__).resolve().parents[1]
TEMPLATE = tomllib.loads((ROOT / "tech" / "template.toml").read_text())
KIT_LIB = KIT / "libs.ref" / "sg13g2_stdcell" / "lib"
KIT_LIBERTY = KIT_LIB / "sg13g2_stdcell_typ_1p20V_25C.lib"
KIT_CORNERS = {"tt": "sg13g2_stdcell_typ_1p20V_25C.lib", "ss": "sg13g2_stdcell_slow_1p08V_125C.lib"}

OUTPUT_EDGES = {"positive_unate": {"rise": ("rise",), "fall": ("fall",)},
                "negative_unate": {"rise": ("fall",), "fall": ("rise",)},
                "non_unate": {"rise": ("rise", "fall"), "fall": ("rise", "fall")}}

OPERATOR = {"and": "&", "or": "|", "not": "!"}


def expression(node):
    return render(node, OPERATOR)


def number(value):
    return f"{value:.6g}"


def ns(seconds):
    return number(seconds * 1e9)


def pf(farads):
    return number(farads * 1e12)


def pj(joules):
    return number(joules * 1e12)


def table(name, template, rows, key, scale, indent):
    pad = " " * indent
    lines = [f"{pad}{name} ({template}) {{"]
    values = []
    for index in sorted(rows):
        values.append('"' + ", ".join(scale(row[key]) for row in rows[index]) + '"')
    lines.append(f"{pad}  values ( \\")
    lines.append(",  \\\n".join(f"{pad}    {row}" for row in values) + " \\")
    lines.append(f"{pad}  );")
    lines.append(f"{pad}}}")
    return lines


def when(state, inputs):
    return "&".join(pin if state[pin] else f"!{pin}" for pin in inputs)


def cell_area(cell_toml):
    site = TEMPLATE["site"]
    height = TEMPLATE["double"]["height"] if cell_toml.get("height") == "double" else site["height"]
    return cell_toml["sites"] * site["width"] * height


def cell_group(entry):
    cell = entry["cell"]
    toml = tomllib.loads((ROOT / "cells" / cell["name"] / "cell.toml").read_text())
    leakage = entry["leakage"]
    lines = [f"  cell ({cell['name']}) {{",
             f"    area : {number(cell_area(toml))};",
             f"    cell_leakage_power : {number(sum(power for _, power in leakage) / len(leakage) * 1e12)};"]
    for state, power in leakage:
        lines += ["    leakage_power () {",
                  f"      value : {number(power * 1e12)};",
                  f'      when : "{when(state, cell["inputs"])}";',
                  "    }"]

    # inputs
    for pin in cell["inputs"]:
        rise, fall = entry["capacitance"][pin]
        lines += [f"    pin ({pin}) {{",
                  '      direction : "input";']
        if pin == "CLK":
            lines += ["      clock : true;",
                      f"      min_pulse_width_high : {ns(entry['pulse_high'])};",
                      f"      min_pulse_width_low : {ns(entry['pulse_low'])};"]
        lines += [f"      capacitance : {pf((rise + fall) / 2)};",
                  f"      rise_capacitance : {pf(rise)};",
                  f"      fall_capacitance : {pf(fall)};"]
        if pin != "CLK":
            setup = entry["constraints"][pin]
            if sorted(setup) != [(row, column) for row in range(4) for column in range(4)]:
                raise LibertyError(f"cell {cell['name']}: the setup of {pin} is not a 4 by 4 table")
            rows = {row: [{"setup": setup[(row, column)]} for column in range(4)] for row in range(4)}
            lines += ["      timing () {",
                      '        related_pin : "CLK";',
                      "        timing_type : setup_rising;"]
            lines += table("fall_constraint", "constraint_4x4", rows, "setup", ns, 8)
            lines += ["      }",
                      "      timing () {",
                      '        related_pin : "CLK";',
                      "        timing_type : hold_falling;",
                      "        fall_constraint (scalar) {",
                      '          values ("0");',
                      "        }",
                      "      }"]
        lines.append("    }")

    # outputs
    for output in cell["outputs"]:
        if output not in entry["outputs"]:
            raise LibertyError(f"cell {cell['name']}: no tables for output {output}")
        lines += output_group(output, cell["functions"][output], entry["outputs"][output], stated_arcs(entry, output))
    lines.append("  }")
    return lines


def stated_arcs(entry, output):
    """The `when` of each arc of a cell with several outputs: the side state its tables were taken in.

    Such a cell's outputs load one another through the chain, so a table holds only in its
    own state. A cell with one output keeps arcs without `when`.
    """
    cell = entry["cell"]
    if len(cell["outputs"]) == 1:
        return None
    choice = entry["choice"]
    data = cell["inputs"][1:]
    arcs = {"rise": when(choice["rise"][output], data), "fall": when(choice["fall"][output], data)}
    for pin in data:
        if output in choice["arcs"][pin]:
            arcs[pin] = when(choice["arcs"][pin][output], [other for other in data if other != pin])
    return arcs


def output_group(output, function, tables, stated=None):
    clock, inputs = tables["clock"], tables["inputs"]

    def condition(key):
        return [f'        when : "{stated[key]}";'] if stated else []

    lines = [f"    pin ({output}) {{",
             '      direction : "output";',
             f'      function : "{expression(("and", [("pin", "CLK"), function]))}";',
             "      max_capacitance : 0.3;",
             "      timing () {",
             '        related_pin : "CLK";',
             "        timing_type : rising_edge;"] + condition("rise")
    lines += table("cell_rise", "delay_7x7", clock, "rise_delay", ns, 8)
    lines += table("rise_transition", "delay_7x7", clock, "rise_slew", ns, 8)
    lines += ["      }",
              "      timing () {",
              '        related_pin : "CLK";',
              "        timing_type : falling_edge;"] + condition("fall")
    lines += table("cell_fall", "delay_7x7", clock, "fall_delay", ns, 8)
    lines += table("fall_transition", "delay_7x7", clock, "fall_slew", ns, 8)
    lines.append("      }")
    for pin, rows in inputs.items():
        lines += ["      timing () {",
                  f'        related_pin : "{pin}";',
                  "        timing_sense : positive_unate;",
                  "        timing_type : combinational;"] + condition(pin)
        lines += table("cell_rise", "delay_7x7", rows, "rise_delay", ns, 8)
        lines += table("rise_transition", "delay_7x7", rows, "rise_slew", ns, 8)
        lines.append("      }")
    lines += ["      internal_power () {",
              '        related_pin : "CLK";'] + condition("rise")
    energy = ("clock_rise_energy", "clock_fall_energy") if stated else ("rise_energy", "fall_energy")
    lines += table("rise_power", "energy_7x7", clock, energy[0], pj, 8)
    lines += table("fall_power", "energy_7x7", clock, energy[1], pj, 8)
    lines.append("      }")
    for pin, rows in inputs.items():
        lines += ["      internal_power () {",
                  f'        related_pin : "{pin}";'] + condition(pin)
        lines += table("rise_power", "energy_7x7", rows, "rise_energy", pj, 8)
        lines.append("      }")
    lines.append("    }")
    return lines


def header(name, corner, slews, loads, constraint_slews):
    index_1 = ", ".join(ns(value) for value in slews)
    index_2 = ", ".join(pf(value) for value in loads)
    data, clock = (", ".join(ns(value) for value in values) for values in constraint_slews)
    return [f"/* Generated by ocdom/characterise.py from build/extracted netlists, corner {corner['name']} */",
            f"library ({name}) {{",
            "  delay_model : table_lookup;",
            "  capacitive_load_unit (1,pf);",
            '  current_unit : "1uA";',
            '  leakage_power_unit : "1pW";',
            '  pulling_resistance_unit : "1kohm";',
            '  time_unit : "1ns";',
            '  voltage_unit : "1V";',
            "  default_cell_leakage_power : 0;",
            "  default_fanout_load : 1;",
            "  default_inout_pin_cap : 0.006;",
            "  default_input_pin_cap : 0.006;",
            "  default_leakage_power_density : 0;",
            "  default_max_capacitance : 0.3;",
            "  default_max_fanout : 8;",
            f"  default_max_transition : {ns(slews[-1])};",
            "  default_output_pin_cap : 0;",
            "  input_threshold_pct_fall : 50;",
            "  input_threshold_pct_rise : 50;",
            "  nom_process : 1;",
            f"  nom_temperature : {number(corner['temp'])};",
            f"  nom_voltage : {number(corner['vdd'])};",
            "  output_threshold_pct_fall : 50;",
            "  output_threshold_pct_rise : 50;",
            "  slew_derate_from_library : 1;",
            "  slew_lower_threshold_pct_fall : 20;",
            "  slew_lower_threshold_pct_rise : 20;",
            "  slew_upper_threshold_pct_fall : 80;",
            "  slew_upper_threshold_pct_rise : 80;",
            f"  operating_conditions ({name}) {{",
            "    process : 1;",
            f"    temperature : {number(corner['temp'])};",
            f"    voltage : {number(corner['vdd'])};",
            "  }",
            f"  default_operating_conditions : {name};",
            "  lu_table_template (delay_7x7) {",
            "    variable_1 : input_net_transition;",
            "    variable_2 : total_output_net_capacitance;",
            f'    index_1 ("{index_1}");',
            f'    index_2 ("{index_2}");',
            "  }",
            "  power_lut_template (energy_7x7) {",
            "    variable_1 : input_transition_time;",
            "    variable_2 : total_output_net_capacitance;",
            f'    index_1 ("{index_1}");',
            f'    index_2 ("{index_2}");',
            "  }",
            "  lu_table_template (constraint_4x4) {",
            "    variable_1 : constrained_pin_transition;",
            "    variable_2 : related_pin_transition;",
            f'    index_1 ("{data}");',
            f'    index_2 ("{clock}");',
            "  }"]


def write(path, corner_name, entries, slews, loads, constraint_slews):
    corner = entries[0]["corner"]
    name = f"ocdom_{corner_name}"
    lines = header(name, corner, slews, loads, constraint_slews)
    for entry in entries:
        lines += cell_group(entry)
    lines.append("}")
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(".tmp")
    temporary.write_text("\n".join(lines) + "\n")
    temporary.replace(path)
    print(f"wrote {path}")


# reading

class LibertyError(Exception):
    pass


TOKEN = re.compile(r'\s+|/\*.*?\*/|//[^\n]*|\\\n|"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+', re.S)


def tokens(text, where="liberty"):
    end = 0
    for match in TOKEN.finditer(text):
        if match.start() != end:
            line = text.count("\n", 0, end) + 1
            raise LibertyError(f"{where}:{line}: unreadable text {text[end:match.start()][:20]!r}")
        end = match.end()
        token = match.group(0)
        if token.isspace() or token.startswith("/*") or token.startswith("//") or token == "\\\n":
            continue
        yield token
    if end != len(text):
        line = text.count("\n", 0, end) + 1
        raise LibertyError(f"{where}:{line}: unreadable text {text[end:][:20]!r}")
    yield None


class Group:
    def __init__(self, kind, args):
        self.kind = kind
        self.args = args
        self.attributes = {}
        self.groups = []

    def find(self, kind, name=None):
        return [group for group in self.groups
                if group.kind == kind and (name is None or group.args[:1] == [name])]

    def one(self, kind, name=None):
        found = self.find(kind, name)
        if len(found) != 1:
            label = f"{kind} ({name})" if name else kind
            raise LibertyError(f"{self.kind} ({', '.join(self.args)}): expected one {label}, found {len(found)}")
        return found[0]


def parse(text, where="liberty"):
    stream = tokens(text, where)
    current = [next(stream)]

    def take():
        token = current[0]
        current[0] = next(stream)
        return token

    def expect(value):
        token = take()
        if token != value:
            raise LibertyError(f"{where}: expected {value!r}, found {token!r}")

    def arguments():
        expect("(")
        values = []
        while current[0] != ")":
            if current[0] is None:
                raise LibertyError(f"{where}: unclosed argument list")
            token = take()
            if token != ",":
                values.append(token.strip('"'))
        expect(")")
        return values

    def group(kind, args):
        node = Group(kind, args)
        expect("{")
        while current[0] != "}":
            if current[0] is None:
                raise LibertyError(f"{where}: group {kind} is not closed")
            name = take()
            if current[0] == ":":
                take()
                value = take()
                if value is None:
                    raise LibertyError(f"{where}: attribute {name} has no value")
                node.attributes[name] = value.strip('"')
                if current[0] == ";":
                    take()
            elif current[0] == "(":
                args = arguments()
                if current[0] == "{":
                    node.groups.append(group(name, args))
                else:
                    node.attributes.setdefault(name, args)
                    if current[0] == ";":
                        take()
            else:
                raise LibertyError(f"{where}: unexpected {current[0]!r} after {name!r}")
        expect("}")
        return node

    kind = take()
    if kind != "library":
        raise LibertyError(f"{where}: does not start with a library group")
    library = group(kind, arguments())
    if current[0] is not None:
        raise LibertyError(f"{where}: text after the library group")
    return library


def read(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: no such Liberty file")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"{path}: {error}") from None
    return parse(text, str(path))


def values(table):
    rows = table.attributes.get("values")
    if not rows or not isinstance(rows, list):
        raise LibertyError(f"{table.kind}: no values")
    try:
        numbers = [[float(value) for value in row.split(",")] for row in rows]
    except ValueError:
        raise LibertyError(f"{table.kind}: values are not numbers") from None
    if any(not math.isfinite(value) for row in numbers for value in row):
        raise LibertyError(f"{table.kind}: values are not finite")
    if len({len(row) for row in numbers}) != 1:
        raise LibertyError(f"{table.kind}: rows of unequal length")
    return numbers


def arc(cell, output, related, timing_type):
    pin = cell.one("pin", output)
    found = [timing for timing in pin.find("timing")
             if timing.attributes.get("related_pin") == related
             and timing.attributes.get("timing_type", "combinational") == timing_type]
    if len(found) != 1:
        raise LibertyError(f"cell {cell.args[0]}: expected one {timing_type} arc from {related} to {output}, "
                           f"found {len(found)}")
    return found[0]


def constraint(pin, timing_type, related="CLK"):
    """The fall constraint of the pin's one timing group of this type against related."""
    found = [timing for timing in pin.find("timing")
             if timing.attributes.get("related_pin") == related and timing.attributes.get("timing_type") == timing_type]
    if len(found) != 1:
        raise LibertyError(f"pin {pin.args[0]}: expected one {timing_type} against {related}, found {len(found)}")
    return found[0].one("fall_constraint")


# tables

def value_at_slews(library, table, first, second):
    """A table read at one value of each index, between or beyond its own grid points."""
    return interpolate(values(table), *table_grid(library, table), first, second)


def index_values(library, template, kind="lu_table_template"):
    group = library.one(kind, template)
    return [[float(value) for value in group.attributes[key][0].split(",")] for key in ("index_1", "index_2")]


def table_grid(library, table, grid=None):
    """A table's own indices, else the given grid, else its template's."""
    if "index_1" in table.attributes and "index_2" in table.attributes:
        try:
            return [[float(value) for value in table.attributes[key][0].split(",")] for key in ("index_1", "index_2")]
        except ValueError:
            raise LibertyError(f"{table.kind}: indices are not numbers") from None
    if grid is not None:
        return grid
    return index_values(library, table.args[0])


def interpolate(table, index_1, index_2, x, y):
    """Bilinear within the grid, linear beyond its last interval."""
    def locate(index, value):
        for k in range(len(index) - 2):
            if value <= index[k + 1]:
                return k
        return len(index) - 2

    if len(index_1) < 2 or len(index_2) < 2 or len(table) != len(index_1) or \
            any(len(row) != len(index_2) for row in table):
        raise LibertyError(f"a {len(table)}-row table does not fit its "
                           f"{len(index_1)} by {len(index_2)} indices")
    i, j = locate(index_1, x), locate(index_2, y)
    tx = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    ty = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    low = table[i][j] + (table[i][j + 1] - table[i][j]) * ty
    high = table[i + 1][j] + (table[i + 1][j + 1] - table[i + 1][j]) * ty
    return low + (high - low) * tx


# arcs and pins of the kit's cells

def when_holds(timing, state):
    """False only where the arc's `when` contradicts the side state; a pin it leaves out may be either."""
    text = timing.attributes.get("when")
    if not text or not state:
        return True
    try:
        return bool(evaluate(parse_expression(text.replace("*", "&").replace("+", "|")), state))
    except CellError as error:
        raise LibertyError(f"when {text!r}: {error}") from None
    except KeyError:
        return True


def combinational_arcs(library, name, pin=None, state=None):
    """Combinational arcs of a static cell, from one input or all: (sense, {edge: (delay, transition)} tables)."""
    cell = library.one("cell", name)
    found = []
    for output in cell.find("pin"):
        for timing in output.find("timing"):
            if timing.attributes.get("timing_type", "combinational") != "combinational":
                continue
            if pin is not None and timing.attributes.get("related_pin") != pin:
                continue
            if not when_holds(timing, state):
                continue
            tables = {}
            for edge in ("rise", "fall"):
                if timing.find(f"cell_{edge}"):
                    tables[edge] = (timing.one(f"cell_{edge}"), timing.one(f"{edge}_transition"))
            found.append((timing.attributes.get("timing_sense", "positive_unate"), tables))
    if not found:
        raise LibertyError(f"cell {name}: no combinational arc" + (f" from {pin}" if pin else ""))
    return found


def input_capacitance(library, name, pin=None):
    """One input's capacitance, or the largest of the cell's inputs, in the Liberty's unit."""
    cell = library.one("cell", name)
    pins = [cell.one("pin", pin)] if pin is not None else \
        [group for group in cell.find("pin") if group.attributes.get("direction") == "input"]
    try:
        capacitances = [float(group.attributes["capacitance"]) for group in pins]
    except (KeyError, ValueError):
        raise LibertyError(f"cell {name}: an input without a capacitance") from None
    if not capacitances:
        raise LibertyError(f"cell {name}: no input capacitance")
    return max(capacitances)


def largest_input(library, name):
    cell = library.one("cell", name)
    pins = [group.args[0] for group in cell.find("pin") if group.attributes.get("direction") == "input"]
    if not pins:
        raise LibertyError(f"cell {name}: no input")
    return max(pins, key=lambda pin: input_capacitance(library, name, pin))


# static chains

def static_edges(library, stages, slew, load, grid=None, branch=0.0):
    """Largest rise and fall delay at the end of a chain of (cell, entry pin, side state) stages.

    An entry of None takes every input's arcs. Each intermediate output carries the next stage's
    entry pin (its largest input for None) plus branch. Units are the Liberty's.
    """
    paths = [(0.0, slew, edge) for edge in ("rise", "fall")]
    for position, (name, pin, state) in enumerate(stages):
        if position == len(stages) - 1:
            stage_load = load
        else:
            following, following_pin, _ = stages[position + 1]
            stage_load = input_capacitance(library, following, following_pin) + branch
        following_paths = []
        for delay, transition, edge in paths:
            for sense, tables in combinational_arcs(library, name, pin, state):
                if sense not in OUTPUT_EDGES:
                    raise LibertyError(f"cell {name}: timing_sense {sense!r}")
                for out_edge in OUTPUT_EDGES[sense][edge]:
                    if out_edge not in tables:
                        continue
                    delays, transitions = tables[out_edge]
                    try:
                        stage_delay = interpolate(values(delays), *table_grid(library, delays, grid),
                                                  transition, stage_load)
                        stage_slew = interpolate(values(transitions), *table_grid(library, transitions, grid),
                                                 transition, stage_load)
                    except LibertyError as error:
                        where = f"cell {name}, {out_edge} from {pin or 'any input'}"
                        raise LibertyError(f"{where}: {error}") from None
                    following_paths.append((delay + stage_delay, stage_slew, out_edge))
        if not following_paths:
            raise LibertyError(f"cell {name}: no arc carries the chain on")
        paths = following_paths
    edges = {}
    for delay, _, edge in paths:
        edges[edge] = max(edges.get(edge, delay), delay)
    return edges


def static_worst(library, names, slew, load, grid):
    """Largest rise or fall delay through a chain of static cells, each driving the next at its worst input."""
    if isinstance(names, str):
        names = [names]
    return max(static_edges(library, [(name, None, None) for name in names], slew, load, grid).values())


def row_stages(equivalent, row):
    names = [equivalent] if isinstance(equivalent, str) else list(equivalent)
    return [(name, row.entry, row.static_state) for name in names]


def static_chain(library, equivalent, row, slew, load, grid=None):
    """Rise and fall of a speed row's static chain in s at a slew in s and a load in F, and the branch load in F."""
    branch = input_capacitance(library, row.branch, largest_input(library, row.branch)) if row.branch else 0.0
    edges = static_edges(library, row_stages(equivalent, row), slew * 1e9, load * 1e12, grid, branch)
    if set(edges) != {"rise", "fall"}:
        raise LibertyError(f"the static chain has no {'rise' if 'rise' not in edges else 'fall'} edge")
    return {edge: value * 1e-9 for edge, value in edges.items()}, branch * 1e-12
