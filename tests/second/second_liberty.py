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


def constraint(path, cell, pin_name, related, timing_type, edge="fall_constraint"):
    """Scalar constraint of one timing group, in the library's time unit."""
    timings = [body for _, body in groups(pin(path, cell, pin_name), "timing")
               if attribute(body, "related_pin") == related
               and attribute(body, "timing_type") == timing_type]
    timing = one(timings, f"timing {timing_type} related to {related} in {cell}/{pin_name}")
    _, table = one(groups(timing, edge), f"{edge} in {timing_type} of {cell}/{pin_name}")
    values = numbers(table, "values")
    if len(values) != 1 or len(values[0]) != 1:
        raise LibertyError(f"{edge} of {cell}/{pin_name} {timing_type} is not scalar")
    return values[0][0]


def index(table, template, name):
    """Index name of a table, from the table itself or else from its template."""
    own = re.findall(rf"\b{name}\s*\(", table)
    values = numbers(table if own else template, name)
    if len(values) != 1:
        raise LibertyError(f"{name} has {len(values)} rows, expected 1")
    return values[0]


def energy(path, cell, pin_name, related, slew, load, edge="rise_power"):
    """Internal energy at one table point, in the library's energy unit."""
    powers = [body for _, body in groups(pin(path, cell, pin_name), "internal_power")
              if attribute(body, "related_pin") == related]
    power = one(powers, f"internal_power related to {related} in {cell}/{pin_name}")
    template_name, table = one(groups(power, edge), f"{edge} in {cell}/{pin_name}")

    # the template's variables say which index is the slew
    template = one([body for _, body in groups(read(path), "power_lut_template", template_name)],
                   f"power_lut_template ({template_name})")
    if (attribute(template, "variable_1") != "input_transition_time"
            or attribute(template, "variable_2") != "total_output_net_capacitance"):
        raise LibertyError(f"power_lut_template ({template_name}) is not slew by load")

    slews = index(table, template, "index_1")
    loads = index(table, template, "index_2")
    values = numbers(table, "values")
    if len(values) != len(slews) or any(len(row) != len(loads) for row in values):
        raise LibertyError(f"{edge} of {cell}/{pin_name} does not match its indices")

    rows = [number for number, value in enumerate(slews) if abs(value - slew) <= 1e-9]
    columns = [number for number, value in enumerate(loads) if abs(value - load) <= 1e-9]
    if len(rows) != 1 or len(columns) != 1:
        raise LibertyError(f"{edge} of {cell}/{pin_name} has no point at {slew} ns, {load} pF")
    return values[rows[0]][columns[0]]
