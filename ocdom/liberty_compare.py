"""Two Liberty files of the library compared value by value against signoff's liberty tolerance.

Every value of the old file is paired with the same value of the new one by its cell, groups,
attribute and table position, and anything in only one file fails. Times pass within 5 % or
2 ps, other numbers within 5 %, and the report gives the largest change per cell, corner and
kind of value. Exit 0 when all pass, 1 when any value is past or the files do not pair, 2 on
a missing or garbled file.
"""

import argparse
import math
import re
import sys
from dataclasses import dataclass

from ocdom.liberty import LibertyError, read, values

RELATIVE = 0.05                 # of the old value
FLOOR = 2e-12                   # s, for the time kinds
SLACK = 1e-9                    # relative, so that a change of exactly 5 % is within
TIME_KINDS = ("delay", "transition", "constraint", "pulse width")
KIND_ORDER = TIME_KINDS + ("energy", "capacitance", "leakage", "area", "other")

TABLE_KINDS = {"cell_rise": "delay", "cell_fall": "delay",
               "rise_transition": "transition", "fall_transition": "transition",
               "rise_constraint": "constraint", "fall_constraint": "constraint",
               "rise_power": "energy", "fall_power": "energy", "power": "energy"}
ATTRIBUTE_KINDS = {"min_pulse_width_high": "pulse width", "min_pulse_width_low": "pulse width",
                   "capacitance": "capacitance", "rise_capacitance": "capacitance",
                   "fall_capacitance": "capacitance", "max_capacitance": "capacitance",
                   "cell_leakage_power": "leakage", "area": "area"}
KEY_ATTRIBUTES = ("related_pin", "timing_type", "when")
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
SECONDS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}


class Unreadable(Exception):
    """A file that cannot be read into values: exit 2."""


def unit_label(text):
    """'1ns' as ns, '10ps' as it is."""
    if not isinstance(text, str) or not text:
        return "?"
    return text[1:] if re.fullmatch(r"1[a-zA-Z]+", text) else text


def number(text):
    text = text.strip()
    return float(text) if NUMBER.fullmatch(text) else None


# one file

@dataclass
class Value:
    kind: str
    number: float


class Library:
    """The paired facts of one file: values, table grids, text, and problems of its own shape."""

    def __init__(self, path):
        self.path = path
        try:
            self.top = read(path)
        except LibertyError as error:
            raise Unreadable(self.message(error)) from None
        except (OSError, UnicodeDecodeError, RecursionError) as error:
            raise Unreadable(f"{path}: {type(error).__name__}: {error}") from None
        self.name = self.top.args[0] if self.top.args else "?"
        self.facts = {}         # key -> Value, ("grid", ...) or ("text", ...)
        self.problems = []
        self.cells = []
        self.containers = {("", ())}   # (cell, path) of the library and every cell, group and table
        self.units()
        self.corner = self.corner_name()
        for name, value in self.top.attributes.items():
            self.put(("", (), name, ()), ("text", self.text(value)))
        for group in self.top.groups:
            if group.kind == "cell":
                self.cells.append(self.label(group))
                self.walk(group, self.label(group), ())
            elif not group.kind.endswith("template") and self.enter(("", (self.label(group),))):
                for name, value in group.attributes.items():
                    self.put(("", (self.label(group),), name, ()), ("text", self.text(value)))

    def message(self, error):
        text = str(error)
        return text if text.startswith(str(self.path)) else f"{self.path}: {text}"

    def units(self):
        text = self.top.attributes.get("time_unit")
        match = re.fullmatch(r"\s*(\d+(?:\.\d+)?)\s*(s|ms|us|ns|ps|fs)\s*", text) if isinstance(text, str) else None
        if not match:
            raise Unreadable(f"{self.path}: no time_unit in s, ms, us, ns, ps or fs, found {text!r}")
        self.time_unit = float(match.group(1)) * SECONDS[match.group(2)]

        capacitance = self.top.attributes.get("capacitive_load_unit")
        if isinstance(capacitance, list) and len(capacitance) == 2:
            scale, name = capacitance[0].strip(), capacitance[1].strip().lower()
            capacitance = ("" if scale == "1" else scale) + {"ff": "fF", "pf": "pF", "nf": "nF"}.get(name, name)
        else:
            capacitance = "?"
        if self.top.attributes.get("voltage_unit") == "1V" and capacitance in ("fF", "pF", "nF"):
            energy = capacitance[0] + "J"
        else:
            energy = f"{capacitance}*({self.top.attributes.get('voltage_unit', '?')})^2"
        self.unit = {"capacitance": capacitance, "energy": energy, "area": "um2", "other": "",
                     "leakage": unit_label(self.top.attributes.get("leakage_power_unit"))}
        for kind in TIME_KINDS:
            self.unit[kind] = unit_label(text)

    def corner_name(self):
        stated = self.top.attributes.get("default_operating_conditions")
        if isinstance(stated, str) and stated:
            return stated
        conditions = self.top.find("operating_conditions")
        if len(conditions) == 1 and conditions[0].args:
            return conditions[0].args[0]
        return self.name

    @staticmethod
    def text(value):
        if isinstance(value, list):
            value = ",".join(value)
        parts = [part.strip() for part in value.split(",")]
        numbers = [number(part) for part in parts]
        if all(item is not None for item in numbers):
            return tuple(numbers)
        return tuple(parts)

    @staticmethod
    def label(group):
        if group.kind == "cell":
            return group.args[0] if group.args else ""
        parts = [group.kind] + [arg for arg in group.args if arg]
        for name in KEY_ATTRIBUTES:
            value = group.attributes.get(name)
            if value is None and name == "timing_type" and group.kind == "timing":
                value = "combinational"
            if isinstance(value, list):
                value = ",".join(value)
            if value is not None:
                value = "".join(value.split())
                parts.append({"related_pin": f"from {value}", "when": f"when {value}"}.get(name, value))
        return " ".join(parts)

    def put(self, key, fact):
        if key in self.facts:
            self.problems.append(f"{self.path}: {describe(key)} appears more than once")
        self.facts[key] = fact

    def enter(self, container):
        """Whether container is new; a second one of a cell, group or table is a problem."""
        if container in self.containers:
            self.problems.append(f"{self.path}: {place(container)} appears more than once")
            return False
        self.containers.add(container)
        return True

    def walk(self, group, cell, path):
        if not self.enter((cell, path)):
            return
        for name, value in group.attributes.items():
            if name in KEY_ATTRIBUTES and group.kind != "cell":
                continue
            kind = ATTRIBUTE_KINDS.get(name)
            if name == "value" and group.kind == "leakage_power":
                kind = "leakage"
            key = (cell, path, name, ())
            if isinstance(value, str) and number(value) is not None:
                self.put(key, Value(kind or "other", number(value)))
            elif kind:
                raise Unreadable(f"{self.path}: {describe(key)} is not a number: {value!r}")
            else:
                self.put(key, ("text", self.text(value)))
        for child in group.groups:
            if child.kind in TABLE_KINDS or "values" in child.attributes:
                self.table(child, cell, path)
            else:
                self.walk(child, cell, path + (self.label(child),))

    def table(self, table, cell, path):
        key = (cell, path, table.kind, ())
        if not self.enter((cell, path + (table.kind,))):
            return
        try:
            rows = values(table)
        except LibertyError as error:
            raise Unreadable(f"{self.path}: {describe(key)}: {error}") from None
        variables, indices = self.grid(table, key)
        self.put((cell, path, table.kind, ("grid",)), ("grid", variables, indices))
        sizes = [len(index) for index in indices]
        shape = (math.prod(sizes[:-1]), sizes[-1]) if len(sizes) > 1 else (1, sizes[0] if sizes else 1)
        if len(rows) != shape[0] or any(len(row) != shape[1] for row in rows):
            self.problems.append(f"{self.path}: {describe(key)} has rows of {[len(row) for row in rows]} values, "
                                 f"its indices {shape[0]} rows of {shape[1]}")
        kind = TABLE_KINDS.get(table.kind, "other")
        for i, row in enumerate(rows, 1):
            for j, item in enumerate(row, 1):
                self.put((cell, path, table.kind, (i, j)), Value(kind, item))

    def grid(self, table, key):
        """The table's variables and indices: its own index_n, else its template's."""
        template = table.args[0] if table.args else "scalar"
        found = None
        if template != "scalar":
            preferred = "power_lut_template" if TABLE_KINDS.get(table.kind) == "energy" else "lu_table_template"
            candidates = self.top.find(preferred, template) or \
                [group for group in self.top.groups if group.kind.endswith("template") and group.args[:1] == [template]]
            if len(candidates) > 1:
                raise Unreadable(f"{self.path}: {describe(key)}: {len(candidates)} templates named {template}")
            found = candidates[0] if candidates else None
        variables, indices = [], []
        for n in (1, 2, 3):
            name = f"index_{n}"
            text = table.attributes.get(name) or (found.attributes.get(name) if found else None)
            if text is None:
                break
            index = self.text(text)
            if not all(isinstance(item, float) for item in index):
                raise Unreadable(f"{self.path}: {describe(key)}: {name} is not numbers")
            indices.append(index)
            variables.append(found.attributes.get(f"variable_{n}", "") if found else "")
        if template != "scalar" and not indices:
            raise Unreadable(f"{self.path}: {describe(key)}: no indices and no template {template}")
        return tuple(variables), tuple(indices)


# pairs

def place(container):
    cell, path = container
    return " ".join([cell or "library"] + list(path))


def describe(key):
    cell, path, name, position = key
    parts = ([cell] if cell else ["library"]) + list(path) + [name]
    if position == ("grid",):
        parts.append("indices")
    elif position:
        parts.append(f"[{position[0]},{position[1]}]")
    return " ".join(parts)


def shown(fact):
    def items(sequence):
        return ", ".join(f"{item:g}" if isinstance(item, float) else str(item) for item in sequence)

    if isinstance(fact, Value):
        return f"{fact.number:g}"
    if fact[0] == "grid":
        return "; ".join(f"{variable or 'index'} ({items(index)})" for variable, index in zip(fact[1], fact[2]))
    return f"'{items(fact[1])}'"


@dataclass
class Change:
    key: tuple
    kind: str
    old: float
    new: float
    allowed: float

    @property
    def change(self):
        return self.new - self.old

    @property
    def ratio(self):
        if self.new == self.old:
            return 0.0
        return abs(self.change) / self.allowed if self.allowed > 0 else math.inf

    @property
    def within(self):
        return self.new == self.old or abs(self.change) <= self.allowed * (1 + SLACK)

    @property
    def percent(self):
        if self.old == 0:
            return 0.0 if self.new == 0 else math.inf
        return 100 * self.change / abs(self.old)


def missing(key, present):
    """The largest part of key that present lacks: a cell, group or table, else key itself."""
    cell, path, name, position = key
    chain = [(cell, path[:n]) for n in range(len(path) + 1)] + ([(cell, path + (name,))] if position else [])
    for container in chain:
        if container not in present:
            return place(container)
    return describe(key)


def compare(old, new, relative=RELATIVE, floor=FLOOR):
    """The changes of all paired values and the problems of pairing."""
    problems = old.problems + new.problems
    changes = []
    for key in list(old.facts) + [key for key in new.facts if key not in old.facts]:
        first, second = old.facts.get(key), new.facts.get(key)
        if first is None or second is None:
            where, other = (old, new) if second is None else (new, old)
            problem = f"{missing(key, other.containers)} is in {where.path} only, not in {other.path}"
            if problem not in problems:
                problems.append(problem)
        elif isinstance(first, Value) and isinstance(second, Value):
            allowed = 0.0 if first.kind == "other" else relative * abs(first.number)
            if first.kind in TIME_KINDS:
                allowed = max(allowed, floor / old.time_unit)
            changes.append(Change(key, first.kind, first.number, second.number, allowed))
        elif first != second:
            problems.append(f"{describe(key)} differ: {shown(first)} in {old.path}, {shown(second)} in {new.path}")
    if not changes:
        problems.append(f"no values to compare in {old.path} and {new.path}")
    return changes, problems


def worst(changes):
    """The change with the largest share of its allowed change, per cell and kind; ties go to the first key."""
    found = {}
    for change in sorted(changes, key=lambda item: (item.key[0], item.kind, item.key[1], item.key[2], item.key[3])):
        group = (change.key[0], change.kind)
        if group not in found or change.ratio > found[group].ratio:
            found[group] = change
    return found


# report

def rows(old, new, found):
    corner = old.corner if old.corner == new.corner else f"{old.corner}/{new.corner}"
    order = {cell: n for n, cell in enumerate(old.cells + [cell for cell in new.cells if cell not in old.cells])}
    table = []
    for (cell, kind), change in sorted(found.items(), key=lambda item: (order.get(item[0][0], len(order)),
                                                                        KIND_ORDER.index(item[0][1]))):
        _, path, name, position = change.key
        key = " ".join(list(path) + [name] + ([f"[{position[0]},{position[1]}]"] if position else []))
        share = "inf" if math.isinf(change.ratio) else f"{100 * change.ratio:.0f} %"
        percent = "inf" if math.isinf(change.percent) else f"{change.percent:+.2f} %"
        table.append([cell, corner, kind, key, f"{change.old:g}", f"{change.new:g}",
                      f"{change.change:+.4g} {old.unit[kind]}".rstrip(), percent, share,
                      "yes" if change.within else "PAST"])
    return table


HEADINGS = ["cell", "corner", "kind", "worst value", "old", "new", "change", "change %", "of allowed", "within"]


def plain(table):
    widths = [max(len(row[n]) for row in [HEADINGS] + table) for n in range(len(HEADINGS))]
    return "\n".join("  ".join(item.ljust(width) for item, width in zip(row, widths)).rstrip()
                     for row in [HEADINGS] + table)


def markdown(table):
    def line(row):
        return "| " + " | ".join(item.replace("|", "\\|") for item in row) + " |"
    return "\n".join([line(HEADINGS), "|" + "---|" * len(HEADINGS)] + [line(row) for row in table])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ocdom.liberty_compare", description=__doc__.splitlines()[0])
    parser.add_argument("old", help="the Liberty file compared against")
    parser.add_argument("new", help="the rebuilt Liberty file")
    parser.add_argument("--markdown", action="store_true", help="a Markdown table instead of plain columns")
    parser.add_argument("--relative", type=float, default=RELATIVE, help="allowed change as a fraction of the old value")
    parser.add_argument("--floor-ps", type=float, default=FLOOR * 1e12, help="least allowed change of a time, in ps")
    args = parser.parse_args(argv)
    if not 0 <= args.relative < 1 or args.floor_ps < 0:
        parser.error("--relative must lie in [0, 1) and --floor-ps must not be negative")
    try:
        old, new = Library(args.old), Library(args.new)
    except Unreadable as error:
        print(f"ocdom.liberty_compare: {error}", file=sys.stderr)
        return 2
    changes, problems = compare(old, new, args.relative, args.floor_ps * 1e-12)
    table = rows(old, new, worst(changes))
    print(markdown(table) if args.markdown else plain(table))
    past = [change for change in changes if not change.within]
    for problem in problems:
        print(f"ocdom.liberty_compare: {problem}", file=sys.stderr)
    verdict = "FAIL" if past or problems else "PASS"
    summary = f"{verdict}: {len(changes)} values paired, {len(past)} past the tolerance, {len(problems)} pairing errors"
    print(("\n" if args.markdown else "") + summary)
    return 1 if past or problems else 0


if __name__ == "__main__":
    sys.exit(main())
