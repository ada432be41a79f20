import pathlib
import re

import pytest

from ocdom import liberty, speed, timing
from ocdom import netlist as nl
from ocdom.cell import CARRY_STATE
from ocdom.spice import default_header, pwl, read_corner, run_ngspice

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEF = ROOT / "build" / "block" / "6_final.spef"
EXTRACTED = ROOT / "build" / "extracted"

# the block's evaluate path at tt, a 2.0 ns period and a 1.67 ns high phase
PERIOD = 2.0
HIGH = 1.67
PATH = {"u_ci_buf": "ocd_dbuf_1", "u_ci_sel": "ocd_dao22_1", "u_carry_0": "ocd_modl4_1", "u_carry_1": "ocd_modl4_1"}
PINS = ["u_ci_buf/CLK", "u_ci_sel/Z", "u_carry_0/G4", "u_carry_1/G4", "u_g_reg_8/D"]
STATE = {"u_ci_buf": {"A": 1}, "u_ci_sel": {"A2": 1, "B1": 0, "B2": 0},
         "u_carry_0": CARRY_STATE, "u_carry_1": CARRY_STATE}

# largest difference allowed between OpenSTA and ngspice
# The two agreed within 3 % on the first routed block, and doubling every load in the deck made
# ngspice 13.5 % slower, so 8 % catches loads counted twice. Halving them moved it by only 3 %,
# so a lost load can pass.
BOUND = 0.08

SPEF_UNITS = {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9, "UF": 1e-6}
LIBERTY_UNIT = 1e-12


def read_spef(path):
    """Each net's total capacitance in F and its pins (instance, pin, direction, cell)."""
    names, nets, unit, net, section = {}, {}, None, None, None
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "*C_UNIT":
            unit = float(fields[1]) * SPEF_UNITS[fields[2].upper()]
        elif fields[0] in ("*NAME_MAP", "*PORTS", "*CONN", "*CAP", "*RES", "*END"):
            section = fields[0]
        elif fields[0] == "*D_NET":
            if unit is None:
                raise ValueError(f"{path}: *D_NET before *C_UNIT")
            net = names.get(fields[1], fields[1])
            nets[net] = {"total": float(fields[2]) * unit, "pins": []}
            section = None
        elif section == "*NAME_MAP" and re.fullmatch(r"\*\d+", fields[0]):
            names[fields[0]] = fields[1].replace("\\", "")
        elif section == "*CONN" and fields[0] == "*I":
            instance, pin = fields[1].rsplit(":", 1)
            cell = fields[fields.index("*D") + 1] if "*D" in fields else None
            nets[net]["pins"].append((names.get(instance, instance), pin, fields[2], cell))
    return nets


def pin_capacitance(libraries, cell, pin):
    for library in libraries:
        if library.find("cell", cell):
            return liberty.input_capacitance(library, cell, pin) * LIBERTY_UNIT
    raise liberty.LibertyError(f"no cell {cell} in the Liberty")


def path_circuit(nets, libraries):
    """Instance lines of the path's cells as wired in the block, and the load on each net they drive."""
    wiring, driven = {}, []
    for net, data in nets.items():
        for instance, pin, direction, _ in data["pins"]:
            if instance in PATH:
                wiring[instance, pin] = net
                if direction == "O":
                    driven.append(net)

    loads = {}
    for net in driven:
        outside = [(cell, pin) for instance, pin, direction, cell in nets[net]["pins"]
                   if instance not in PATH and direction == "I"]
        loads[net] = nets[net]["total"] + sum(pin_capacitance(libraries, cell, pin) for cell, pin in outside)

    lines = []
    for instance, cell in PATH.items():
        subckt = nl.read_subckt(EXTRACTED / f"{cell}.spice", cell)
        nodes = []
        for port in subckt.ports:
            net = wiring.get((instance, port))
            if port in ("VDD", "VSS", "CLK"):
                nodes.append(port.lower())
            elif net in loads:
                nodes.append(nl.safe_name(net))
            elif port in STATE[instance]:
                nodes.append("vdd" if STATE[instance][port] else "vss")
            else:
                raise AssertionError(f"{instance}/{port} is neither on the path nor held by STATE")
        lines.append(f"X{instance} {' '.join(nodes)} {cell}")
    return lines, loads


def path_deck(corner, slew, nets, libraries, load_scale=1.0):
    vdd = corner["vdd"]
    clock = speed.clock_points(slew)
    instances, loads = path_circuit(nets, libraries)
    lines = ["* u_ci_buf, u_ci_sel, u_carry_0 and u_carry_1 of the routed block with their routed loads",
             default_header(corner).rstrip()]
    lines += [f".include {EXTRACTED / cell}.spice" for cell in sorted(set(PATH.values()))]
    lines += instances
    lines += [f"C{nl.safe_name(net)} {nl.safe_name(net)} 0 {load * load_scale:.6e}" for net, load in loads.items()]
    lines += [f"Vdd vdd 0 {vdd:g}", "Vss vss 0 0", f"Vclk clk 0 {pwl(clock, vdd)}",
              ".option rshunt=1e13", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran {speed.STEP:.1e} {speed.STOP:.3e} 0 {speed.STEP:.1e}",
              f"wrdata waves.txt v(clk) {' '.join(f'v({nl.safe_name(net)})' for net in loads)}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def node_of(nets, instance, pin):
    found = [net for net, data in nets.items() if any(entry[:2] == (instance, pin) for entry in data["pins"])]
    assert len(found) == 1, f"{instance}/{pin} is on {len(found)} nets of the SPEF"
    return nl.safe_name(found[0])


def test_spef_total_is_read_in_farads(tmp_path):
    path = tmp_path / "case.spef"
    path.write_text("*C_UNIT 1 FF\n*NAME_MAP\n*3 g_dom\\[4\\]\n*7 u_carry_1\n"
                    "*D_NET *3 5.5\n*CONN\n*I *7:CI I *D ocd_modl4_1\n*CAP\n1 *7:CI 5.5\n*END\n")
    nets = read_spef(path)
    assert nets["g_dom[4]"]["total"] == pytest.approx(5.5e-15)
    assert nets["g_dom[4]"]["pins"] == [("u_carry_1", "CI", "I", "ocd_modl4_1")]


def test_routed_evaluate_path_against_ngspice(tmp_path):
    """CLK to G4 of u_carry_1 in OpenSTA on the routed block, and in ngspice on the four extracted cells.

    OpenSTA times the path with propagated clocks and the routed parasitics. The deck drives the
    CLK of all four cells from one ramp at the slew OpenSTA gives at u_ci_buf/CLK, so the clock
    skew between them (under 5 ps in this block) is left out. Each net that the cells drive carries
    one lumped capacitor at its driver: the net's total from the SPEF, coupling included as ground
    capacitance, plus the Liberty pin capacitance of every load that the deck does not instantiate
    (the result registers' D). Wire resistance is left out, which OpenSTA puts at under 2 ps along
    the path. The side inputs sit at the rails rather than coming from their drivers, and the
    measured evaluation follows a 10 ns precharge rather than the block's 0.33 ns.

    Stopping the measure at u_carry_0/G4, half a carry chain short, must fail the same bound.
    """
    assert SPEF.is_file(), f"{SPEF} is missing: run make block first"
    assert EXTRACTED.is_dir(), f"{EXTRACTED} is missing: run make extract first"
    corner = read_corner("tt")
    vdd = corner["vdd"]

    sta = timing.through("routed", "tt", PERIOD, HIGH, PINS, tmp_path / "sta")
    times = {pin: time for pin, _, _, time in sta["points"]}
    sta_delay = (times["u_carry_1/G4"] - times["u_ci_buf/CLK"]) * 1e-9
    slew = sta["slews"]["u_ci_buf/CLK"] * 1e-9

    nets = read_spef(SPEF)
    libraries = [liberty.read(path) for path in timing.libraries("tt")]
    waves = run_ngspice(tmp_path / "spice", path_deck(corner, slew, nets, libraries))
    second = speed.CLOCK_RISES[1]
    full = speed.path_delay(waves["time"], waves["v(clk)"], waves[f"v({node_of(nets, 'u_carry_1', 'G4')})"],
                            vdd, second, "CLK to u_carry_1/G4")
    short = speed.path_delay(waves["time"], waves["v(clk)"], waves[f"v({node_of(nets, 'u_carry_0', 'G4')})"],
                             vdd, second, "CLK to u_carry_0/G4")

    assert full == pytest.approx(sta_delay, rel=BOUND)
    assert short != pytest.approx(sta_delay, rel=BOUND)
