# Tests of ocdom/connections.py, the domino pins of a routed netlist against the structural one

import subprocess
import sys
from pathlib import Path

import pytest

from ocdom import connections

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases" / "block" / "connections"
STRUCTURAL = CASES / "structural.v"
BUFFERED = CASES / "buffered.v"


def check(structural, routed):
    return subprocess.run([sys.executable, "-m", "ocdom.connections", str(structural), str(routed)],
                          cwd=REPO, capture_output=True, text=True)


def variant(tmp_path, old, new, *more):
    text = BUFFERED.read_text()
    changes = [(old, new), *zip(more[::2], more[1::2])]
    for before, after in changes:
        assert text.count(before) == 1
        text = text.replace(before, after)
    path = tmp_path / "routed.v"
    path.write_text(text)
    return path


# matching netlists

def test_identical_netlists_pass():
    result = check(STRUCTURAL, STRUCTURAL)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        f"connections match: 4 ocd_ instances, 17 pins of {STRUCTURAL} as in {STRUCTURAL}"]


def test_buffers_on_dclk_and_gen_pass():
    result = check(STRUCTURAL, BUFFERED)
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith("connections match: 4 ocd_ instances, 17 pins")


def test_removed_clock_driver_passes(tmp_path):
    # the resizer removed the domino CLK driver in the trial block, and CTS drove the pins from CLK
    routed = variant(tmp_path, " sg13g2_buf_8 u_dclk (.A(CLK),\n    .X(dclk));\n", "",
                     "clkbuf_0_dclk (.A(dclk),", "clkbuf_0_dclk (.A(CLK),")
    result = check(STRUCTURAL, routed)
    assert result.returncode == 0, result.stderr


def test_block_netlist_against_itself_passes():
    block = REPO / "block" / "ocdom_block.v"
    result = check(block, block)
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith("connections match: 17 ocd_ instances, 99 pins")


# wrong connections

@pytest.mark.parametrize("old, new, messages", [
    # the resizer's pin swap
    (".A(\\a_q[0] ),\n    .B(\\b_q[0] ),\n    .CLK(clknet_1_0__leaf_dclk)",
     ".A(clknet_1_0__leaf_dclk),\n    .B(\\b_q[0] ),\n    .CLK(\\a_q[0] )",
     ["u_gen_0 (ocd_dand2_1) A: routed net clknet_1_0__leaf_dclk through clkbuf_1_0__f_dclk, clkbuf_0_dclk, "
      "u_dclk from port CLK, structural net a_q[0] from u_a_reg_0 Q (sg13g2_dfrbp_1)",
      "u_gen_0 (ocd_dand2_1) CLK: routed net a_q[0] from u_a_reg_0 Q"]),
    (" ocd_dbuf_1 u_ci_buf (.A(ci_q),\n    .CLK(clknet_1_0__leaf_dclk),\n    .Z(ci_dom));\n", "",
     ["u_ci_buf (ocd_dbuf_1) is missing from the routed netlist"]),
    (" sg13g2_antennanp", " ocd_dbuf_1 u_spare (.A(ci_q), .CLK(dclk), .Z());\n sg13g2_antennanp",
     ["u_spare (ocd_dbuf_1) is in the routed netlist only"]),
    ("sg13g2_buf_2 rebuffer1 (.A(\\gen[0] ),\n    .X(net1));", "sg13g2_inv_2 rebuffer1 (.A(\\gen[0] ),\n    .Y(net1));",
     ["u_any (ocd_dor4_1) A: routed net net1 from inverter rebuffer1 Y (sg13g2_inv_2)"]),
    (".B(\\b_q[1] ),", ".B(\\b_q[0] ),",
     ["u_gen_1 (ocd_dand2_1) B: routed net b_q[0] from u_b_reg_0 Q"]),
    (".Z(ci_dom));", ".Z());",
     ["u_ci_buf Z is unconnected in the routed netlist only"]),
    ("ocd_dand2_1 u_gen_1", "ocd_dor4_1 u_gen_1",
     ["u_gen_1 is ocd_dand2_1 in the structural netlist and ocd_dor4_1 in the routed"]),
], ids=["clk_a_swapped", "missing_instance", "extra_instance", "through_inverter", "wrong_net", "unconnected",
        "other_cell"])
def test_wrong_connection_fails(tmp_path, old, new, messages):
    result = check(STRUCTURAL, variant(tmp_path, old, new))
    assert result.returncode == 1, result.stdout + result.stderr
    assert result.stdout == ""
    for message in messages:
        assert message in result.stderr
    assert result.stderr.splitlines()[-1].startswith("connections differ between")


# unreadable input

@pytest.mark.parametrize("structural, routed, message", [
    (STRUCTURAL, CASES / "garbled.v", "garbled.v:18: the file ends early, expected ','"),
    (CASES / "garbled.v", BUFFERED, "garbled.v:18: the file ends early"),
    (STRUCTURAL, CASES / "absent.v", "absent.v: No such file or directory"),
    (CASES / "absent.v", BUFFERED, "absent.v: No such file or directory"),
])
def test_unreadable_netlist_fails(structural, routed, message):
    result = check(structural, routed)
    assert result.returncode == 2
    assert result.stdout == ""
    assert message in result.stderr


def test_positional_connection_fails(tmp_path):
    routed = variant(tmp_path, "sg13g2_tielo u_any_D_tielo (.L_LO(zero_));", "sg13g2_tielo u_any_D_tielo (zero_);")
    result = check(STRUCTURAL, routed)
    assert result.returncode == 2
    assert "routed.v:86: expected a named connection in u_any_D_tielo, found 'zero_'" in result.stderr


@pytest.mark.parametrize("old, new, cell, instance", [
    ("sg13g2_tielo u_any_D_tielo", "sg13g2_tielo_9 u_any_D_tielo", "sg13g2_tielo_9", "u_any_D_tielo"),
    ("ocd_dor4_1 u_any", "ocd_dor4_2 u_any", "ocd_dor4_2", "u_any"),
])
def test_unknown_cell_fails(tmp_path, old, new, cell, instance):
    result = check(STRUCTURAL, variant(tmp_path, old, new))
    assert result.returncode == 2
    assert f"cell {cell} of {instance} is neither in the kit's Verilog nor in cells/" in result.stderr


# the routed block

def test_routed_block_keeps_every_domino_pin():
    routed = REPO / "build" / "block" / "6_final.v"
    assert routed.exists(), "build/block/6_final.v is missing, make block writes it"
    result = check(REPO / "block" / "ocdom_block.v", routed)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.startswith("connections match: 17 ocd_ instances, 99 pins")


def test_result_registers_take_the_domino_outputs_without_a_buffer():
    routed = REPO / "build" / "block" / "6_final.v"
    assert routed.exists(), "build/block/6_final.v is missing, make block writes it"
    module = connections.read_netlist(routed)
    drivers = connections.net_drivers(module, connections.Library())
    for name in [f"u_g_reg_{bit}" for bit in range(1, 9)] + ["u_zero_reg"]:
        driver, buffers = connections.trace(module, drivers, module.instances[name].pins["D"])
        assert driver.cell.startswith("ocd_") and buffers == [], (name, str(driver), buffers)
