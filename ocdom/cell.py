"""Cell descriptions (cells/*/cell.toml) and their boolean functions.

A function is parsed into a small tree of ("pin", name), ("not", node), ("and", [nodes]),
("xor", [nodes]) and ("or", [nodes]), with C's precedence. The writers render it in their
own operators, the characteriser evaluates it for side states, and the charge calculator
evaluates the legal rules with it.
"""

import dataclasses
import itertools
import re
import tomllib
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
LIMITS = REPO / "signoff" / "ocdom.limits.toml"
REQUIRED_KEYS = ("name", "function", "inputs", "outputs")
IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")
TOKEN = re.compile(r"([A-Za-z_][A-Za-z0-9_]*)|([|^&!()])|(\S)")

# operator precedence, tightest last
PRECEDENCE = {"or": 1, "xor": 2, "and": 3, "not": 4, "pin": 5}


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
        terms = [self.parse_xor()]
        while self.peek() == "|":
            self.take()
            terms.append(self.parse_xor())
        return terms[0] if len(terms) == 1 else ("or", terms)

    def parse_xor(self):
        terms = [self.parse_and()]
        while self.peek() == "^":
            self.take()
            terms.append(self.parse_and())
        return terms[0] if len(terms) == 1 else ("xor", terms)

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


def render(node, operators, context=0):
    """The function as text, with operators mapping "or", "and" and "not" to symbols."""
    kind, value = node
    if kind == "pin":
        text = value
    elif kind == "not":
        text = operators["not"] + render(value, operators, PRECEDENCE["not"])
    else:
        if kind not in operators:
            raise CellError(f"no {kind} operator to render {node!r}")
        text = operators[kind].join(render(child, operators, PRECEDENCE[kind]) for child in value)
    return f"({text})" if PRECEDENCE[kind] < context else text


def evaluate(node, values):
    kind, value = node
    if kind == "pin":
        return values[value]
    if kind == "not":
        return not evaluate(value, values)
    if kind == "and":
        return all(evaluate(child, values) for child in value)
    if kind == "xor":
        return sum(bool(evaluate(child, values)) for child in value) % 2 == 1
    return any(evaluate(child, values) for child in value)


def states_of(pins):
    """Every assignment of 0 and 1 to the pins, in counting order."""
    for bits in itertools.product((0, 1), repeat=len(pins)):
        yield dict(zip(pins, bits))


def legal_states(pins, rule):
    """The states of the pins that the legal rule allows (every state where there is none)."""
    return [values for values in states_of(pins) if rule is None or evaluate(rule, values)]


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
    """One expression for a single output, or a table of them keyed by output."""
    function = data["function"]
    if isinstance(function, str):
        if len(outputs) != 1:
            raise CellError(f"'function' gives one output but the cell has {len(outputs)}")
        return {outputs[0]: parse_expression(function)}
    if not isinstance(function, dict):
        raise CellError("'function' must be a string or a table of strings")
    if sorted(function) != sorted(outputs):
        raise CellError(f"'function' names {sorted(function)}, but the outputs are {sorted(outputs)}")
    parsed = {}
    for output in outputs:
        if not isinstance(function[output], str):
            raise CellError(f"function of {output} must be a string")
        parsed[output] = parse_expression(function[output])
    return parsed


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


# net that holds an output in the Verilog model
def held_net(output):
    return f"{output}_held"


# legal input rule of the locked limits

def legal_rule(cell_name, limits=LIMITS):
    """The parsed legal rule of a cell ([[cell]] over [library]), or None where any state is legal."""
    try:
        with open(limits, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CellError(f"{limits}: {error}") from None
    rule = data.get("library", {}).get("legal")
    for entry in data.get("cell", []):
        if entry.get("name") == cell_name and "legal" in entry:
            rule = entry["legal"]
    if not rule:
        return None
    try:
        return parse_expression(rule)
    except CellError as error:
        raise CellError(f"legal rule of {cell_name}: {error}") from None


# speed rows

ROW_SLEW = 96.6e-12
ROW_LOAD = 23.4e-15
DRIVE_2_LOAD = 180e-15


@dataclasses.dataclass(frozen=True)
class Row:
    """What a speed row fixes beyond its cell and the cell's static equivalent.

    output and inputs default to the cell's only output and all its data inputs, and state holds
    side inputs at fixed levels. entry and static_state pick the static arc of every stage (None
    for the worst input), and branch names a kit cell whose largest input every intermediate
    static output and every unmeasured domino output also drives.
    """
    output: str | None = None
    inputs: tuple | None = None
    state: dict = dataclasses.field(default_factory=dict)
    entry: str | None = None
    static_state: dict | None = None
    branch: str | None = None
    load: float = ROW_LOAD


CARRY_STATE = {**{f"PROP{bit}": 1 for bit in range(1, 5)}, **{f"GEN{bit}": 0 for bit in range(1, 5)}}

ROWS = {
    "ocd_modl4_1": Row(output="G4", inputs=("CI",), state=CARRY_STATE, entry="A1",
                       static_state={"A2": 1, "B1": 0}, branch="sg13g2_xor2_1"),
    "ocd_dand2_2": Row(load=DRIVE_2_LOAD),
    "ocd_dor4_2": Row(load=DRIVE_2_LOAD),
}


def speed_row(cell_name):
    return ROWS.get(cell_name, Row())
