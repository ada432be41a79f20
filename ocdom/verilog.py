"""Verilog models of the domino cells, written from cells/*/cell.toml.

Each output is modelled as a net that is forced to 0 while CLK is 0 and, while
CLK is 1, rises when its function is true and then feeds back on itself until
CLK falls. Every cell is read and rendered before any file is written, and
each file is written under a temporary name and renamed, so a bad cell.toml
leaves no partial output.

Usage: python3 -m ocdom.verilog [--cells DIR] OUTDIR
"""

import argparse
import os
import re
import sys
import tomllib
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
REQUIRED_KEYS = ("name", "function", "inputs", "outputs")
IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")
TOKEN = re.compile(r"([A-Za-z_][A-Za-z0-9_]*)|([|&!()])|(\S)")

# operator precedence, tightest last
PRECEDENCE = {"or": 1, "and": 2, "not": 3, "pin": 4}
VERILOG_OPERATOR = {"or": " | ", "and": " & ", "not": "~"}


class CellError(Exception):
    pass


# expression parser

def tokenize(text):
    tokens = []
    for match in TOKEN.finditer(text):
        if match.group(3):
            raise CellError(f"unexpected {match.group(3)!r} at column {match.start() + 1} of {text!r}")
        tokens.append(match.group(1) or match.group(2))
    return tokens


class Parser:
    def __init__(self, text):
        self.text = text
        self.tokens = tokenize(text)
        self.index = 0

    def peek(self):
        return self.tokens[self.index] if self.index < len(self.tokens) else None

    def take(self):
        token = self.peek()
        if token is None:
            raise CellError(f"expression {self.text!r} ends early")
        self.index += 1
        return token

    def parse(self):
        if not self.tokens:
            raise CellError("empty expression")
        node = self.parse_or()
        if self.peek() is not None:
            raise CellError(f"unexpected {self.peek()!r} in {self.text!r}")
        return node

    def parse_or(self):
        terms = [self.parse_and()]
        while self.peek() == "|":
            self.take()
            terms.append(self.parse_and())
        return terms[0] if len(terms) == 1 else ("or", terms)

    def parse_and(self):
        factors = [self.parse_not()]
        while self.peek() == "&":
            self.take()
            factors.append(self.parse_not())
        return factors[0] if len(factors) == 1 else ("and", factors)

    def parse_not(self):
        token = self.take()
        if token == "!":
            return ("not", self.parse_not())
        if token == "(":
            node = self.parse_or()
            if self.take() != ")":
                raise CellError(f"missing ')' in {self.text!r}")
            return node
        if IDENTIFIER.match(token):
            return ("pin", token)
        raise CellError(f"unexpected {token!r} in {self.text!r}")


def parse_expression(text):
    return Parser(text).parse()


def pins_of(node):
    kind, value = node
    if kind == "pin":
        return {value}
    if kind == "not":
        return pins_of(value)
    return set().union(*(pins_of(child) for child in value))


def render(node, context=0, operators=VERILOG_OPERATOR):
    kind, value = node
    if kind == "pin":
        text = value
    elif kind == "not":
        text = operators["not"] + render(value, PRECEDENCE["not"], operators)
    else:
        text = operators[kind].join(render(child, PRECEDENCE[kind], operators) for child in value)
    return f"({text})" if PRECEDENCE[kind] < context else text


# cell description

def display_path(path):
    path = Path(path)
    try:
        return path.resolve().relative_to(REPO).as_posix()
    except ValueError:
        return path.as_posix()


def pin_list(data, key):
    pins = data[key]
    if not isinstance(pins, list) or not pins or not all(isinstance(pin, str) for pin in pins):
        raise CellError(f"'{key}' must be a non-empty list of pin names")
    for pin in pins:
        if not IDENTIFIER.match(pin):
            raise CellError(f"pin name {pin!r} is not a Verilog identifier")
    return pins


def output_functions(data, outputs):
    # parsed function per output
    if not isinstance(data["function"], str):
        raise CellError("'function' must be a string")
    if len(outputs) != 1:
        raise CellError(f"'function' gives one output but the cell has {len(outputs)}")
    return {outputs[0]: parse_expression(data["function"])}


def read_cell(path):
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CellError(str(error)) from error

    missing = [key for key in REQUIRED_KEYS if key not in data]
    if missing:
        raise CellError("missing key " + ", ".join(repr(key) for key in missing))

    name = data["name"]
    if name != Path(path).parent.name:
        raise CellError(f"name {name!r} differs from its folder {Path(path).parent.name!r}")
    inputs = pin_list(data, "inputs")
    outputs = pin_list(data, "outputs")
    if inputs[0] != "CLK":
        raise CellError("the first input must be CLK")
    ports = outputs + inputs
    if len(set(ports)) != len(ports):
        raise CellError("a pin name is used twice")

    functions = output_functions(data, outputs)
    for output, function in functions.items():
        unknown = pins_of(function) - set(inputs[1:])
        if unknown:
            raise CellError(f"function of {output} uses {', '.join(sorted(unknown))}, not a data input")
        if held_net(output) in ports:
            raise CellError(f"pin name {held_net(output)} clashes with an internal net")

    return {"name": name, "inputs": inputs, "outputs": outputs, "functions": functions,
            "source": display_path(path)}


# Verilog text

def held_net(output):
    return f"{output}_held"


def render_module(cell, specify=()):
    """Return the model as text. specify holds the lines of a specify block, if any."""
    lines = [
        f"// Generated by ocdom/verilog.py from {cell['source']}",
        "`timescale 1ns/10ps",
        "`celldefine",
        f"module {cell['name']} ({', '.join(cell['outputs'] + cell['inputs'])});",
        "",
    ]
    lines += [f"\toutput {pin};" for pin in cell["outputs"]]
    lines += [f"\tinput {pin};" for pin in cell["inputs"]]

    # The feedback stays on the held net and Z is driven by a buf, so a path
    # delay on the output never delays the hold.
    lines += [
        "",
        "\t// Function",
        "",
        "\t// The held net feeds back on itself, so an output stays 1 until CLK falls even if an",
        "\t// input falls. An unknown input leaves it unknown until CLK falls, unless it is already 1.",
    ]
    for output, function in cell["functions"].items():
        held = ("pin", held_net(output))
        expression = ("and", [("pin", "CLK"), ("or", [function, held])])
        lines += [
            f"\twire {held_net(output)};",
            f"\tassign {held_net(output)} = {render(expression)};",
            f"\tbuf ({output}, {held_net(output)});",
        ]

    if specify:
        lines += ["", "\t// Timing", ""] + [f"\t{line}" for line in specify]

    lines += ["", "endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


def specify_lines(cell, library):
    """Path delays at the second slew and load of the typical tables, constraints as written."""
    from ocdom import liberty

    group = library.one("cell", cell["name"])
    lines = ["specify"]
    for output in cell["outputs"]:
        rise = liberty.values(liberty.arc(group, output, "CLK", "rising_edge").one("cell_rise"))[1][1]
        fall = liberty.values(liberty.arc(group, output, "CLK", "falling_edge").one("cell_fall"))[1][1]
        lines.append(f"\t(CLK => {output}) = ({rise:.3f}, {fall:.3f});")
        for pin in cell["inputs"][1:]:
            delay = liberty.values(liberty.arc(group, output, pin, "combinational").one("cell_rise"))[1][1]
            lines.append(f"\t({pin} => {output}) = ({delay:.3f}, {delay:.3f});")
    for pin in cell["inputs"][1:]:
        limits = {}
        for kind in ("setup", "hold"):
            found = [timing for timing in group.one("pin", pin).find("timing")
                     if timing.attributes.get("related_pin") == "CLK"
                     and timing.attributes.get("timing_type") == f"{kind}_rising"]
            if len(found) != 1:
                raise liberty.LibertyError(f"cell {cell['name']}: expected one {kind}_rising on {pin}")
            limits[kind] = found[0].one("fall_constraint").attributes["values"][0].strip()
        lines.append(f"\t$setuphold(posedge CLK, negedge {pin}, {limits['setup']}, {limits['hold']});")
    clock = group.one("pin", "CLK").attributes
    for edge, key in (("posedge", "min_pulse_width_high"), ("negedge", "min_pulse_width_low")):
        if key not in clock:
            raise liberty.LibertyError(f"cell {cell['name']}: CLK has no {key}")
        lines.append(f"\t$width({edge} CLK, {clock[key]});")
    lines.append("endspecify")
    return lines


def write_atomic(path, text):
    temporary = path.with_name(f".{path.name}.tmp")
    temporary.write_text(text)
    os.replace(temporary, path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ocdom.verilog")
    parser.add_argument("outdir", type=Path)
    parser.add_argument("--cells", type=Path, default=REPO / "cells")
    parser.add_argument("--liberty", type=Path, help="typical Liberty for the specify blocks")
    args = parser.parse_args(argv)

    library = None
    if args.liberty:
        from ocdom import liberty
        try:
            library = liberty.read(args.liberty)
        except liberty.LibertyError as error:
            sys.exit(f"ocdom.verilog: {error}")

    sources = sorted(args.cells.glob("*/cell.toml"))
    if not sources:
        sys.exit(f"ocdom.verilog: no */cell.toml under {display_path(args.cells)}")

    texts = {}
    for source in sources:
        try:
            cell = read_cell(source)
        except CellError as error:
            sys.exit(f"ocdom.verilog: {display_path(source)}: {error}")
        specify = ()
        if library is not None:
            from ocdom import liberty
            try:
                specify = specify_lines(cell, library)
            except liberty.LibertyError as error:
                sys.exit(f"ocdom.verilog: {display_path(source)}: {error}")
        texts[cell["name"]] = render_module(cell, specify)

    args.outdir.mkdir(parents=True, exist_ok=True)
    for name, text in texts.items():
        write_atomic(args.outdir / f"{name}.v", text)
    print(f"ocdom.verilog: wrote {len(texts)} models to {args.outdir}")


if __name__ == "__main__":
    main()
