"""The flat cell subcircuits that `signoff extract` writes, read and edited for benches.

A subcircuit is kept as its ports, its MOS devices (drain, gate, source, bulk) and its
other lines. The domino structure (dynamic nodes, precharge, keepers, foot, n-tree and
output inverters) is read from the devices alone, so a bench finds the keeper of a
patched or redrawn cell the same way as of the cell it was written for.
"""

import pathlib
import re
from dataclasses import dataclass, field

MOS_MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
SCALE_SUFFIXES = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class NetlistError(Exception):
    pass


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    params: str

    @property
    def polarity(self):
        return MOS_MODELS[self.model]

    def joins(self, a, b):
        return {self.drain, self.source} == {a, b}

    def other_end(self, node):
        if node == self.drain:
            return self.source
        if node == self.source:
            return self.drain
        return None

    def line(self):
        return f"{self.name} {self.drain} {self.gate} {self.source} {self.bulk} {self.model} {self.params}".rstrip()


@dataclass
class Subckt:
    name: str
    ports: list
    devices: list
    others: list = field(default_factory=list)

    def nets(self):
        found = set(self.ports)
        for device in self.devices:
            found |= {device.drain, device.gate, device.source, device.bulk}
        for line in self.others:
            fields = line.split()
            if fields[0][0] in "CcRr" and len(fields) >= 4:
                found |= {fields[1], fields[2]}
        return found

    def text(self, name=None, ports=None):
        lines = [f".subckt {name or self.name} {' '.join(ports or self.ports)}"]
        lines += [device.line() for device in self.devices]
        lines += self.others
        lines.append(f".ends {name or self.name}")
        return "\n".join(lines) + "\n"


def spice_number(text):
    """A SPICE value with its scale suffix (2.70u, 96.09999f, 1e-6), in SI units."""
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?[0-9]+)?)([a-z]?)", text.strip().lower())
    if not match or match.group(2) not in SCALE_SUFFIXES:
        raise NetlistError(f"cannot read the SPICE value {text!r}")
    try:
        return float(match.group(1)) * SCALE_SUFFIXES[match.group(2)]
    except ValueError:
        raise NetlistError(f"cannot read the SPICE value {text!r}") from None


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError("continuation line before any statement")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def read_subckt(source, name):
    """The subcircuit name from a file path or netlist text."""
    if isinstance(source, pathlib.Path):
        if not source.is_file():
            raise NetlistError(f"{source}: no such netlist")
        text, where = source.read_text(), str(source)
    else:
        text, where = source, "netlist"

    subckt, body = None, []
    for line in logical_lines(text):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if len(fields) < 3:
                raise NetlistError(f"{where}: .subckt line without ports: {line!r}")
            if fields[1] == name:
                if subckt is not None:
                    raise NetlistError(f"{where}: {name} is defined twice")
                subckt = Subckt(name, fields[2:], [])
                body = []
                continue
        if subckt is not None and body is not None and keyword == ".ends":
            subckt.devices, subckt.others = parse_body(body, where)
            body = None
            continue
        if subckt is not None and body is not None:
            body.append(line)
    if subckt is None:
        raise NetlistError(f"{where}: no .subckt {name}")
    if body is not None:
        raise NetlistError(f"{where}: .subckt {name} has no .ends")
    return subckt


def parse_body(body, where):
    devices, others = [], []
    for line in body:
        fields = line.split()
        letter = fields[0][0].upper()
        if letter in "XM" and len(fields) >= 6 and fields[5] in MOS_MODELS:
            drain, gate, source, bulk = fields[1:5]
            devices.append(Device(fields[0], drain, gate, source, bulk, fields[5], " ".join(fields[6:])))
        elif letter == "C":
            if len(fields) < 4:
                raise NetlistError(f"{where}: capacitor without a value: {line!r}")
            try:
                value = float(fields[3])
            except ValueError:
                raise NetlistError(f"{where}: capacitor value is not a number: {line!r}") from None
            if value < 0:
                raise NetlistError(f"{where}: negative capacitance: {line!r}")
            others.append(line)
        elif letter in "XM":
            raise NetlistError(f"{where}: device with no kit MOS model: {line!r}")
        else:
            others.append(line)
    if not devices:
        raise NetlistError(f"{where}: subcircuit has no MOS device")
    return devices, others


# domino structure

@dataclass
class Domino:
    clock: str
    vdd: str
    vss: str
    dynamic: list
    precharge: dict
    keepers: dict
    outputs: dict
    feet: list
    foot_node: str
    tree: list


def find_net(subckt, name):
    """The net called name, matched without case, as extraction lowercases internal nets."""
    matches = [net for net in subckt.nets() if net.lower() == name.lower()]
    if len(matches) != 1:
        raise NetlistError(f"{subckt.name}: {'no' if not matches else 'more than one'} net named {name}")
    return matches[0]


def domino(subckt, clock="CLK", vdd="VDD", vss="VSS"):
    for port in (clock, vdd, vss):
        if port not in subckt.ports:
            raise NetlistError(f"{subckt.name}: no port {port}")

    precharge = {}
    for device in subckt.devices:
        if device.polarity == "p" and device.gate == clock and vdd in (device.drain, device.source):
            precharge.setdefault(device.other_end(vdd), []).append(device)
    if not precharge:
        raise NetlistError(f"{subckt.name}: no clocked precharge PMOS")
    dynamic = sorted(precharge)

    # an output inverter has its gate on an internal node and drives a port; a node keeps its
    # output when it has lost its precharge device, so that a bench still watches it
    outputs = {}
    for node in sorted(subckt.nets() - set(subckt.ports)):
        driven = {device.other_end(vdd) for device in subckt.devices
                  if device.polarity == "p" and device.gate == node and vdd in (device.drain, device.source)}
        driven &= set(subckt.ports)
        if len(driven) > 1:
            raise NetlistError(f"{subckt.name}: node {node} drives {sorted(driven)}")
        if driven:
            outputs[node] = driven.pop()

    keepers = {}
    for device in subckt.devices:
        if device.polarity == "p" and device.gate != clock and vdd in (device.drain, device.source):
            node = device.other_end(vdd)
            if node in precharge or node in outputs:
                keepers.setdefault(node, []).append(device)

    # a foot drawn in fingers is several devices on the same nodes
    feet = [device for device in subckt.devices
            if device.polarity == "n" and device.gate == clock and vss in (device.drain, device.source)]
    nodes = {device.other_end(vss) for device in feet}
    if len(nodes) != 1:
        raise NetlistError(f"{subckt.name}: clocked foot devices on {len(nodes)} nodes, expected one foot node")

    tree = [device for device in subckt.devices
            if device.polarity == "n" and device.gate != clock and device.gate in subckt.ports
            and vss not in (device.drain, device.source)]
    if not tree:
        raise NetlistError(f"{subckt.name}: no n-tree device")
    return Domino(clock, vdd, vss, dynamic, precharge, keepers, outputs, feet, nodes.pop(), tree)


# edited copies

def without_keepers(subckt, structure):
    """A copy whose keeper drains end on nodes of their own, so the keepers hold nothing."""
    keeper_names = {device.name for devices in structure.keepers.values() for device in devices}
    if not keeper_names:
        raise NetlistError(f"{subckt.name}: no keeper to disconnect")
    devices = []
    for device in subckt.devices:
        if device.name in keeper_names:
            node = device.other_end(structure.vdd)
            loose = open_keeper_net(device)
            drain, source = (loose, device.source) if device.drain == node else (device.drain, loose)
            device = Device(device.name, drain, device.gate, source, device.bulk, device.model, device.params)
        devices.append(device)
    return Subckt(subckt.name, list(subckt.ports), devices, list(subckt.others))


def open_keeper_net(device):
    """The net that a keeper's drain ends on in the keeperless copy."""
    return f"keeper_open_{device.name.lower()}"


def with_ports(subckt, nets):
    """The same subcircuit with internal nets brought out as extra ports, in the given order."""
    extra = [net for net in nets if net not in subckt.ports]
    missing = [net for net in extra if net not in subckt.nets()]
    if missing:
        raise NetlistError(f"{subckt.name}: no net {', '.join(missing)}")
    return Subckt(subckt.name, subckt.ports + extra, list(subckt.devices), list(subckt.others))


def safe_name(text):
    return re.sub(r"[^A-Za-z0-9_]", "_", text)
