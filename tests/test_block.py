# Tests of the block netlists against the reference model in Icarus

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases" / "block"
STRUCTURAL = REPO / "block" / "ocdom_block.v"
REFERENCE = REPO / "block" / "ocdom_block_ref.v"
ROUTED = REPO / "build" / "block" / "6_final.v"
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"

# reset, directed and random cycles of tb_ocdom_block.v, one comparison each
CASE_COUNT = 328
FLAGS = ["-gno-specify", "-Wall", "-Wno-timescale", "-Wno-implicit"]
IFNONE_PATH = re.compile(r"\bifnone\b[^;]*;")
CLOSING = re.compile(r"^(\d+) passed, (\d+) failed$", re.MULTILINE)


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH"
    return path


@pytest.fixture(scope="module")
def kit_models(tmp_path_factory):
    # Icarus rejects the kit's ifnone edge paths with a "sorry" line whatever the flags, so we
    # simulate a copy without them. They carry zero delays, and the specify blocks are ignored anyway.
    folder = tmp_path_factory.mktemp("kit")
    text = (KIT_VERILOG / "sg13g2_stdcell.v").read_text()
    stripped, count = IFNONE_PATH.subn(lambda match: "\n" * match.group().count("\n"), text)
    assert count > 0, "no ifnone path left to drop in the kit's Verilog"
    (folder / "sg13g2_stdcell.v").write_text(stripped)
    shutil.copy(KIT_VERILOG / "sg13g2_udp.v", folder)
    return [folder / "sg13g2_stdcell.v", folder / "sg13g2_udp.v"]


def simulate(netlist, kit_models, workdir):
    build = workdir / "tb_ocdom_block.vvp"
    sources = [CASES / "tb_ocdom_block.v", netlist, REFERENCE, *sorted((REPO / "verilog").glob("*.v")), *kit_models]
    compiled = subprocess.run([tool("iverilog"), *FLAGS, "-o", str(build), *map(str, sources)],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    assert compiled.stderr == "", compiled.stderr

    result = subprocess.run([tool("vvp"), "-n", str(build)], capture_output=True, text=True)
    closing = CLOSING.findall(result.stdout)
    assert len(closing) == 1, result.stdout + result.stderr
    passed, failed = map(int, closing[0])
    return result.returncode, passed, failed, result.stdout + result.stderr


def test_structural_netlist_matches_reference(kit_models, tmp_path):
    returncode, passed, failed, output = simulate(STRUCTURAL, kit_models, tmp_path)
    assert returncode == 0 and failed == 0, output
    assert passed == CASE_COUNT, output
    assert "mismatch" not in output


@pytest.mark.parametrize("old, new", [
    # GEN3 and PROP3 of the low carry cell exchanged
    (".GEN3(gen[2]), .GEN4(gen[3]), .PROP1(prop[0]), .PROP2(prop[1]), .PROP3(prop[2])",
     ".GEN3(prop[2]), .GEN4(gen[3]), .PROP1(prop[0]), .PROP2(prop[1]), .PROP3(gen[2])"),
    # PROP5 taken from bit 6
    (".PROP1(prop[4])", ".PROP1(prop[5])"),
    # CLK and A of a generate cell swapped, the resizer's pin swap
    ("u_gen_3 (.CLK(dclk), .A(a_q[3])", "u_gen_3 (.CLK(a_q[3]), .A(dclk)"),
], ids=["gen3_prop3_exchanged", "prop5_from_bit_6", "gen3_clk_a_swapped"])
def test_testbench_catches_a_wrong_wire(kit_models, tmp_path, old, new):
    text = STRUCTURAL.read_text()
    assert text.count(old) == 1
    netlist = tmp_path / "ocdom_block.v"
    netlist.write_text(text.replace(old, new))
    returncode, passed, failed, output = simulate(netlist, kit_models, tmp_path)
    assert returncode != 0, output
    assert failed > 0 and passed + failed == CASE_COUNT, output
    assert "mismatch" in output


def test_routed_netlist_matches_reference(kit_models, tmp_path):
    assert ROUTED.exists(), f"{ROUTED.relative_to(REPO)} is missing, make block writes it"
    returncode, passed, failed, output = simulate(ROUTED, kit_models, tmp_path)
    assert returncode == 0 and failed == 0, output
    assert passed == CASE_COUNT, output
