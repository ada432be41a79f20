"""Small Liberty reader for the values that the second simulation checks.

Groups are found by a regular expression on their header and closed by counting braces,
and every lookup must find exactly one group, so a missing or doubled group is an error.
"""

import re
from pathlib import Path

NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


class LibertyError(ValueError):
    pass


def read(path):
    text = Path(path).read_text()
    return re.sub(r"/\*.*?\*/", "", text, flags=re.DOTALL).replace("\\\n", " ")


def groups(text, kind, name=None):
    """Name and body of every group of this kind (and name, if given) in text."""
    header = re.compile(rf"\b{kind}\s*\(\s*\"?([^\")]*?)\"?\s*\)\s*\{{")
    found = []
    for match in header.finditer(text):
        if name is not None and match[1] != name:
            continue
        depth = 1
        position = match.end()
        while depth:
            if position >= len(text):
                raise LibertyError(f"group {kind} ({match[1]}) is not closed")
            depth += {"{": 1, "}": -1}.get(text[position], 0)
            position += 1
        found.append((match[1], text[match.end():position - 1]))
    return found


def one(items, description):
    if len(items) != 1:
        raise LibertyError(f"{len(items)} groups {description}, expected 1")
    return items[0]


def top_level(body):
    """The body with its nested groups removed."""
    while True:
        stripped = re.sub(r"\{[^{}]*\}", "", body)
        if stripped == body:
            return body
        body = stripped


def attribute(body, name):
    values = re.findall(rf"\b{name}\s*:\s*\"?([^\";]*?)\"?\s*;", top_level(body))
    return values[0] if len(values) == 1 else None


def number(text):
    text = text.strip()
    if not NUMBER.fullmatch(text):
        raise LibertyError(f"unparsable number '{text}'")
    return float(text)


def numbers(body, name):
    """Rows of the complex attribute name ("a, b", "c, d") in body."""
    found = re.findall(rf"\b{name}\s*\(([^)]*)\)\s*;", body)
    if len(found) != 1:
        raise LibertyError(f"{len(found)} attributes {name}, expected 1")
    rows = re.findall(r"\"([^\"]*)\"", found[0])
    if not rows:
        raise LibertyError(f"{name} holds no quoted values")
    return [[number(item) for item in row.split(",")] for row in rows]


def pin(path, cell, pin_name):
    _, cell_body = one(groups(read(path), "cell", cell), f"cell ({cell})")
    _, body = one(groups(cell_body, "pin", pin_name), f"pin ({pin_name}) in cell ({cell})")
    return body


def min_pulse_width(path, cell, pin_name, sense):
    """min_pulse_width_low or _high of one pin, in the library's time unit."""
    if sense not in ("low", "high"):
        raise ValueError(f"sense must be low or high, not {sense}")
    name = f"min_pulse_width_{sense}"
    value = attribute(pin(path, cell, pin_name), name)
    if value is None:
        raise LibertyError(f"{cell}/{pin_name} has no single {name}")
    return number(value)


def index(table, template, name):
    """Index name of a table, from the table itself or else from its template."""
    own = re.findall(rf"\b{name}\s*\(", table)
    values = numbers(table if own else template, name)
    if len(values) != 1:
        raise LibertyError(f"{name} has {len(values)} rows, expected 1")
    return values[0]


# tables of energy, constraints and transitions
CONSTRAINT_VARIABLES = ("constrained_pin_transition", "related_pin_transition")
DELAY_VARIABLES = ("input_net_transition", "total_output_net_capacitance")
ENERGY_VARIABLES = ("input_transition_time", "total_output_net_capacitance")


def timings(path, cell, pin_name, related, timing_type):
    """Bodies of the timing groups of one pin with this related pin and timing type."""
    return [body for _, body in groups(pin(path, cell, pin_name), "timing")
            if attribute(body, "related_pin") == related
            and attribute(body, "timing_type") == timing_type]


def only_timing_type(path, cell, pin_name, related, timing_types):
    """The timing type of the list that exactly one timing group of the pin has towards related."""
    found = [kind for kind in timing_types for _ in timings(path, cell, pin_name, related, kind)]
    if len(found) != 1:
        raise LibertyError(f"{len(found)} timing groups of {' or '.join(timing_types)} related to "
                           f"{related} in {cell}/{pin_name}, expected 1")
    return found[0]


def lookup_table(path, body, edge, variables, description, kind="lu_table_template"):
    """Indices and rows of the table edge in body, read against its template of this kind.

    A scalar gives empty indices and one row of one value. A table's template must have
    the given variables in that order.
    """
    template_name, table = one(groups(body, edge), f"{edge} in {description}")
    rows = numbers(table, "values")
    if template_name == "scalar":
        if len(rows) != 1 or len(rows[0]) != 1:
            raise LibertyError(f"{edge} of {description} is not scalar")
        return [], [], rows

    template = one([found for _, found in groups(read(path), kind, template_name)], f"{kind} ({template_name})")
    if (attribute(template, "variable_1"), attribute(template, "variable_2")) != variables:
        raise LibertyError(f"{kind} ({template_name}) is not {variables[0]} by {variables[1]}")
    first = index(table, template, "index_1")
    second = index(table, template, "index_2")
    if len(rows) != len(first) or any(len(row) != len(second) for row in rows):
        raise LibertyError(f"{edge} of {description} does not match its indices")
    return first, second, rows


def point_value(first, second, rows, at_first, at_second, description):
    """The entry of a table at exactly one point of each index."""
    row = [number for number, value in enumerate(first) if abs(value - at_first) <= 1e-9]
    column = [number for number, value in enumerate(second) if abs(value - at_second) <= 1e-9]
    if len(row) != 1 or len(column) != 1:
        raise LibertyError(f"{description} has no point at {at_first}, {at_second}")
    return rows[row[0]][column[0]]


def constraint_table(path, cell, pin_name, related, timing_type, edge="fall_constraint"):
    """Indices (constrained slew, related slew) and rows of one constraint, scalar or table."""
    description = f"{timing_type} related to {related} in {cell}/{pin_name}"
    timing = one(timings(path, cell, pin_name, related, timing_type), f"timing {description}")
    return lookup_table(path, timing, edge, CONSTRAINT_VARIABLES, description)


def largest_constraint(path, cell, pin_name, related, timing_type, edge="fall_constraint"):
    """The largest value of one constraint, scalar or table."""
    _, _, rows = constraint_table(path, cell, pin_name, related, timing_type, edge)
    return max(max(row) for row in rows)


def constraint_at(path, cell, pin_name, related, timing_type, constrained_slew, related_slew,
                  edge="fall_constraint"):
    """One constraint at a constrained and a related slew. A scalar holds at every slew."""
    first, second, rows = constraint_table(path, cell, pin_name, related, timing_type, edge)
    if not first:
        return rows[0][0]
    return point_value(first, second, rows, constrained_slew, related_slew,
                       f"{edge} of {timing_type} related to {related} in {cell}/{pin_name}")


def delay_at(path, cell, pin_name, related, timing_type, slew, load, edge):
    """One delay or transition table of a timing group at an input slew and a load."""
    description = f"{timing_type} related to {related} in {cell}/{pin_name}"
    timing = one(timings(path, cell, pin_name, related, timing_type), f"timing {description}")
    first, second, rows = lookup_table(path, timing, edge, DELAY_VARIABLES, description)
    if not first:
        raise LibertyError(f"{edge} of {description} is scalar, expected a table")
    return point_value(first, second, rows, slew, load, f"{edge} of {description}")


def energy(path, cell, pin_name, related, slew, load, edge="rise_power"):
    """Internal energy at one table point, in the library's energy unit."""
    powers = [body for _, body in groups(pin(path, cell, pin_name), "internal_power")
              if attribute(body, "related_pin") == related]
    description = f"internal_power related to {related} in {cell}/{pin_name}"
    power = one(powers, description)
    first, second, rows = lookup_table(path, power, edge, ENERGY_VARIABLES, description, "power_lut_template")
    if not first:
        raise LibertyError(f"{edge} of {description} is scalar, expected a table")
    return point_value(first, second, rows, slew, load, f"{edge} of {description}")
