"""Connection check of the domino cells in a routed block netlist against the structural one.

Place and route may rename a net only by inserting non-inverting kit buffers. We follow every pin
of every ocd_ instance back through such buffers to the driver of its net, a top port or an
instance pin, in both netlists, and the two drivers must be the same. A pin swap by the resizer
(CLK of a domino cell moved onto a data net) fails here, although the routed LVS passes it.

    python3 -m ocdom.connections block/ocdom_block.v build/block/6_final.v
"""

import argparse
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from ocdom import cell

REPO = Path(__file__).resolve().parents[1]
KIT_VERILOG = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" /
               "verilog" / "sg13g2_stdcell.v")
KIT_PREFIX = "sg13g2_"
DOMINO_PREFIX = "ocd_"
TIE_CELLS = {"sg13g2_tielo": "1'b0", "sg13g2_tiehi": "1'b1"}

TOKEN = re.compile(r"""
      (?P<space>\s+)
    | (?P<comment>//[^\n]*|/\*.*?\*/)
    | (?P<directive>`[^\n]*)
    | (?P<escaped>\\\S+)
    | (?P<number>[0-9]*'[bBoOdDhH][0-9a-fA-FxXzZ_]+|[0-9]+)
    | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
    | (?P<symbol>[()\[\];,.:=#{}])
    """, re.VERBOSE | re.DOTALL)
CONSTANT = re.compile(r"[0-9]*'[bBoOdDhH][0-9a-fA-FxXzZ_]+|[0-9]+")
DECLARATIONS = {"input", "output", "inout", "wire", "tri"}


class VerilogError(Exception):
    pass


@dataclass
class Instance:
    name: str
    cell: str
    pins: dict = field(default_factory=dict)


@dataclass
class Module:
    name: str
    ports: dict = field(default_factory=dict)
    buses: dict = field(default_factory=dict)
    instances: dict = field(default_factory=dict)
    assigns: dict = field(default_factory=dict)


# structural Verilog reader

def tokenize(text, source):
    tokens = []
    line = 1
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise VerilogError(f"{source}:{line}: unexpected {text[position]!r}")
        kind = match.lastgroup
        if kind == "escaped":
            tokens.append(("name", match.group()[1:], line))
        elif kind in ("name", "number", "symbol"):
            tokens.append((kind, match.group(), line))
        line += match.group().count("\n")
        position = match.end()
    return tokens


class Reader:
    def __init__(self, text, source):
        self.source = source
        self.tokens = tokenize(text, source)
        self.index = 0

    def error(self, message):
        line = self.tokens[min(self.index, len(self.tokens) - 1)][2] if self.tokens else 1
        return VerilogError(f"{self.source}:{line}: {message}")

    def peek(self):
        return self.tokens[self.index][1] if self.index < len(self.tokens) else None

    def take(self, expected=None):
        if self.index >= len(self.tokens):
            raise self.error("the file ends early" + (f", expected {expected!r}" if expected else ""))
        value = self.tokens[self.index][1]
        if expected is not None and value != expected:
            raise self.error(f"expected {expected!r}, found {value!r}")
        self.index += 1
        return value

    def take_name(self):
        if self.peek() is None:
            raise self.error("the file ends early, expected a name")
        if self.tokens[self.index][0] == "name":
            return self.take()
        raise self.error(f"expected a name, found {self.peek()!r}")

    def take_number(self):
        if self.index < len(self.tokens) and self.tokens[self.index][0] == "number" and self.peek().isdigit():
            return int(self.take())
        raise self.error(f"expected a number, found {self.peek()!r}")

    def modules(self):
        found = {}
        while self.peek() is not None:
            self.take("module")
            module = self.module()
            if module.name in found:
                raise self.error(f"module {module.name} is defined twice")
            found[module.name] = module
        return found

    def module(self):
        module = Module(self.take_name())
        if self.peek() == "(":
            self.take("(")
            while self.peek() != ")":
                if self.peek() in DECLARATIONS:
                    raise self.error("port declarations in the module header are not supported")
                self.take_name()
                if self.peek() != ")":
                    self.take(",")
            self.take(")")
        self.take(";")

        while True:
            word = self.take_name()
            if word == "endmodule":
                return module
            if word in DECLARATIONS:
                self.declaration(module, word)
            elif word == "assign":
                target = self.net(module)
                self.take("=")
                module.assigns[target] = self.net(module)
                self.take(";")
            else:
                self.instance(module, word)

    def declaration(self, module, kind):
        if kind in ("input", "output", "inout") and self.peek() in ("wire", "tri"):
            self.take()
        bits = None
        if self.peek() == "[":
            self.take("[")
            high = self.take_number()
            self.take(":")
            low = self.take_number()
            self.take("]")
            bits = range(min(high, low), max(high, low) + 1)
        while True:
            name = self.take_name()
            if bits is not None:
                module.buses[name] = bits
            if kind in ("input", "output", "inout"):
                for bit in ([name] if bits is None else [f"{name}[{index}]" for index in bits]):
                    module.ports[bit] = kind
            if self.peek() != ",":
                break
            self.take(",")
        self.take(";")

    def net(self, module):
        """One bit: a net name, a bit of a bus, or a constant (kept as its text)."""
        if self.peek() in ("{", None):
            raise self.error(f"expected a net, found {self.peek()!r}")
        if self.tokens[self.index][0] == "number":
            return self.take()
        name = self.take_name()
        if self.peek() == "[":
            self.take("[")
            index = self.take_number()
            if self.peek() == ":":
                raise self.error(f"part select of {name} is not supported")
            self.take("]")
            if name in module.buses and index not in module.buses[name]:
                raise self.error(f"{name}[{index}] is outside the declared bus")
            return f"{name}[{index}]"
        if name in module.buses:
            raise self.error(f"bus {name} is connected as a whole")
        return name

    def instance(self, module, cell_name):
        if self.peek() == "#":
            self.take("#")
            self.skip_parentheses()
        name = self.take_name()
        if name in module.instances:
            raise self.error(f"instance {name} is declared twice")
        instance = Instance(name, cell_name)
        self.take("(")
        while self.peek() != ")":
            if self.peek() is None:
                self.take(")")
            if self.peek() != ".":
                raise self.error(f"expected a named connection in {name}, found {self.peek()!r}")
            self.take(".")
            pin = self.take_name()
            if pin in instance.pins:
                raise self.error(f"pin {pin} of {name} is connected twice")
            self.take("(")
            instance.pins[pin] = None if self.peek() == ")" else self.net(module)
            self.take(")")
            if self.peek() != ")":
                self.take(",")
        self.take(")")
        self.take(";")
        module.instances[name] = instance

    def skip_parentheses(self):
        self.take("(")
        depth = 1
        while depth:
            value = self.take(")" if self.peek() is None else None)
            depth += {"(": 1, ")": -1}.get(value, 0)


def read_netlist(path):
    """The top module of a structural netlist, the one that no other module of the file instantiates."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise VerilogError(f"{path}: {error.strerror if isinstance(error, OSError) else error}") from None
    modules = Reader(text, path).modules()
    used = {instance.cell for module in modules.values() for instance in module.instances.values()}
    tops = [module for name, module in modules.items() if name not in used]
    if len(tops) != 1:
        found = ", ".join(module.name for module in tops) or "none"
        raise VerilogError(f"{path}: expected one top module, found {found}")
    return tops[0]


# cell pins

class Library:
    """Output pins of the kit's cells (from its Verilog) and of ours (from cells/*/cell.toml)."""

    def __init__(self, kit_verilog=KIT_VERILOG, cells=REPO / "cells"):
        self.kit_verilog = Path(kit_verilog)
        self.cells = Path(cells)
        self.outputs = None

    def load_kit(self):
        try:
            text = self.kit_verilog.read_text()
        except OSError as error:
            raise VerilogError(f"{self.kit_verilog}: {error.strerror}") from None
        text = re.sub(r"//[^\n]*|/\*.*?\*/", "", text, flags=re.DOTALL)
        self.outputs = {}
        for match in re.finditer(r"\bmodule\s+(\w+)(.*?)\bendmodule\b", text, re.DOTALL):
            declared = re.findall(r"\boutput\b([^;]*);", match.group(2))
            self.outputs[match.group(1)] = {name.strip() for names in declared for name in names.split(",")}

    def output_pins(self, cell_name, instance_name):
        if self.outputs is None:
            self.load_kit()
        description = self.cells / cell_name / "cell.toml"
        if cell_name not in self.outputs and cell_name.startswith(DOMINO_PREFIX) and description.exists():
            try:
                self.outputs[cell_name] = set(cell.read_cell(description)["outputs"])
            except cell.CellError as error:
                raise VerilogError(f"{cell.display_path(description)}: {error}") from None
        if cell_name not in self.outputs:
            raise VerilogError(f"cell {cell_name} of {instance_name} is neither in the kit's Verilog nor in cells/")
        return self.outputs[cell_name]


# drivers

@dataclass(frozen=True)
class Driver:
    kind: str
    name: str
    pin: str = ""
    cell: str = field(default="", compare=False)

    def __str__(self):
        if self.kind == "pin":
            role = "inverter " if is_inverter(self.cell) else ""
            return f"{role}{self.name} {self.pin} ({self.cell})"
        return f"{self.kind} {self.name}" if self.name else self.kind


def constant_value(text):
    """A constant as 1'b0 or 1'b1 where it is one bit wide, else as written."""
    match = re.fullmatch(r"([0-9]*)'([bBoOdDhH])([0-9a-fA-F_]+)|([0-9]+)", text)
    if not match:
        return text
    if match.group(4):
        value = int(match.group(4))
    else:
        value = int(match.group(3).replace("_", ""), {"b": 2, "o": 8, "d": 10, "h": 16}[match.group(2).lower()])
    return f"1'b{value}" if value in (0, 1) else text


def is_buffer(instance):
    return (instance.cell.startswith(KIT_PREFIX) and "buf" in instance.cell
            and set(instance.pins) == {"A", "X"})


def is_inverter(cell_name):
    return cell_name.startswith(KIT_PREFIX) and "inv" in cell_name


def net_drivers(module, library):
    drivers = {}
    for port, direction in module.ports.items():
        if direction != "output":
            drivers.setdefault(port, []).append(Driver("port", port))
    for target, source in module.assigns.items():
        drivers.setdefault(target, []).append(Driver("assign", source))
    for instance in module.instances.values():
        outputs = library.output_pins(instance.cell, instance.name)
        for pin, net in instance.pins.items():
            if pin in outputs and net is not None:
                drivers.setdefault(net, []).append(Driver("pin", instance.name, pin, instance.cell))
    return drivers


def trace(module, drivers, net):
    """The driver of a net behind any kit buffers and assigns, and the buffers passed."""
    buffers = []
    seen = set()
    while True:
        if CONSTANT.fullmatch(net):
            return Driver("constant", constant_value(net)), buffers
        if net in seen:
            return Driver("loop", net), buffers
        seen.add(net)
        found = drivers.get(net, [])
        if not found:
            return Driver("no driver", ""), buffers
        if len(found) > 1:
            return Driver("several drivers", ""), buffers
        driver = found[0]
        if driver.kind == "assign":
            net = driver.name
        elif driver.kind == "pin" and driver.cell in TIE_CELLS:
            return Driver("constant", TIE_CELLS[driver.cell]), buffers
        elif driver.kind == "pin" and driver.pin == "X" and is_buffer(module.instances[driver.name]):
            buffers.append(driver.name)
            net = module.instances[driver.name].pins["A"]
            if net is None:
                return Driver("no driver", ""), buffers
        else:
            return driver, buffers


# comparison

def domino_instances(module):
    return {name: instance for name, instance in module.instances.items() if instance.cell.startswith(DOMINO_PREFIX)}


def describe(net, driver, buffers):
    route = f" through {', '.join(buffers)}" if buffers else ""
    if driver.kind in ("no driver", "several drivers"):
        return f"{net}{route} with {driver}"
    if driver.kind == "loop":
        return f"{net}{route} in a buffer loop"
    return f"{net}{route} from {driver}"


def compare(structural, routed, library):
    """Problems found, one line each, and the number of pins compared."""
    problems = []
    reference = domino_instances(structural)
    placed = domino_instances(routed)
    if not reference:
        return [f"no {DOMINO_PREFIX} instance in the structural netlist {structural.name}"], 0
    if routed.name != structural.name:
        problems.append(f"the top module is {structural.name} in the structural netlist and {routed.name} in the routed")
    for name in sorted(set(reference) - set(placed)):
        problems.append(f"{name} ({reference[name].cell}) is missing from the routed netlist")
    for name in sorted(set(placed) - set(reference)):
        problems.append(f"{name} ({placed[name].cell}) is in the routed netlist only")

    structural_drivers = net_drivers(structural, library)
    routed_drivers = net_drivers(routed, library)
    pins = 0
    for name in sorted(set(reference) & set(placed)):
        expected, found = reference[name], placed[name]
        if expected.cell != found.cell:
            problems.append(f"{name} is {expected.cell} in the structural netlist and {found.cell} in the routed")
            continue
        for pin in sorted(set(expected.pins) | set(found.pins)):
            pins += 1
            expected_net, found_net = expected.pins.get(pin), found.pins.get(pin)
            if expected_net is None or found_net is None:
                if expected_net != found_net:
                    side = "routed" if found_net is None else "structural"
                    problems.append(f"{name} {pin} is unconnected in the {side} netlist only")
                continue
            expected_driver, expected_buffers = trace(structural, structural_drivers, expected_net)
            found_driver, found_buffers = trace(routed, routed_drivers, found_net)
            if found_driver != expected_driver or found_driver.kind in ("no driver", "several drivers", "loop"):
                problems.append(f"{name} ({expected.cell}) {pin}: routed net "
                                f"{describe(found_net, found_driver, found_buffers)}, structural net "
                                f"{describe(expected_net, expected_driver, expected_buffers)}")
    return problems, pins


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ocdom.connections",
                                     description="compare the pins of every ocd_ instance in a routed netlist "
                                                 "with the structural netlist")
    parser.add_argument("structural", type=Path)
    parser.add_argument("routed", type=Path)
    args = parser.parse_args(argv)

    try:
        structural = read_netlist(args.structural)
        routed = read_netlist(args.routed)
        problems, pins = compare(structural, routed, Library())
    except VerilogError as error:
        print(f"connections: {error}", file=sys.stderr)
        return 2

    count = len(domino_instances(structural))
    if problems:
        for problem in problems:
            print(problem, file=sys.stderr)
        print(f"connections differ between {args.routed} and {args.structural}", file=sys.stderr)
        return 1
    print(f"connections match: {count} {DOMINO_PREFIX} instances, {pins} pins of {args.routed} "
          f"as in {args.structural}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
