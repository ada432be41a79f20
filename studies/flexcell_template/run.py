"""Builds c4m-flexcell cells on the OCDOM template for IHP SG13G2, runs the kit's DRC
and LVS extraction on them, and counts what fails.

The same cells are also built on flexcell's own IHP canvas (5.31 um) as a control,
so a failure on our template can be told apart from a fault in the cell description.
Runs in the flexcell venv; the DRC and extraction run under $PYTHON_EXE.
"""
import json
import os
import subprocess
import sys
import traceback
from pathlib import Path

from c4m.flexcell import StdCellCanvas, StdCellFactory
from c4m.flexcell import activecolumnscell as acc
from c4m.pdk.ihpsg13g2 import pdkmaster as ihp
from c4m.pdk.ihpsg13g2 import stdcell as ihp_stdcell
from pdkmaster.design import library as lbry
from pdkmaster.io.klayout import export2db

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build" / "flexcell_template"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"
KLAYOUT_PYTHON = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")

prims = ihp.tech.primitives

# OCDOM template
template_canvas = StdCellCanvas(
    tech=ihp.tech,
    nmos=prims["sg13g2_lv_nmos"], nmos_min_w=0.78,
    pmos=prims["sg13g2_lv_pmos"], pmos_min_w=0.78,
    cell_height=3.78, cell_horplacement_grid=0.48,
    m1_vssrail_width=0.44, m1_vddrail_width=0.44,
    well_edge_height=1.75,
)

canvases = {
    "template": template_canvas,
    "flexcell": ihp_stdcell.stdcellcanvas,
}


class DominoBuffer(acc.ActiveColumnsCell):
    """Footed domino buffer: precharge PMOS and foot NMOS on clk, NMOS tree on a,
    output inverter from x to z and a keeper PMOS from vdd to x with its gate on z.

    Columns, left to right: vss/vdd, foot/precharge, f/x, tree/keeper, x/vdd,
    output inverter, z/z. The keeper gate is taken on poly over the x/vdd column
    to its own pad, so its Metal1 to z stays clear of the x strap.

    Note that this arrangement puts the output NMOS between x and z instead of
    vss and z, because the NMOS diffusion runs unbroken from the tree to the
    output. The cell is a probe of the generator on our template, not a usable
    domino buffer.
    """
    def build_generator(self) -> acc.ConstraintsT:
        ckt = self.circuit
        clk = ckt.new_net(name="clk", external=True)
        a = ckt.new_net(name="a", external=True)
        z = ckt.new_net(name="z", external=True)
        x = ckt.new_net(name="x", external=False)
        f = ckt.new_net(name="f", external=False)

        # diffusion
        vss_sd = self.vss_sd(name="vss_sd")
        vdd_sd0 = self.vdd_sd(name="vdd_sd0")
        vdd_sd1 = self.vdd_sd(name="vdd_sd1")
        f_nsd = self.signal_nsd(name="f_nsd", net=f, with_contact=False)
        x_psd = self.signal_psd(name="x_psd", net=x, with_contact=True)
        x_nsd = self.signal_nsd(name="x_nsd", net=x, with_contact=True)
        z_nsd = self.signal_nsd(name="z_nsd", net=z, with_contact=True)
        z_psd = self.signal_psd(name="z_psd", net=z, with_contact=True)

        # devices
        foot = self.nmos(name="foot", net=clk, w_size="max")
        precharge = self.pmos(name="precharge", net=clk, w_size="max")
        tree = self.nmos(name="tree", net=a, w_size="max")
        keeper = self.pmos(name="keeper", net=z, w_size="min")
        out_n = self.nmos(name="out_n", net=x, w_size="max")
        out_p = self.pmos(name="out_p", net=x, w_size="max")

        # poly and metal knots
        clk_knot = self.polyknot(name="clk_knot", net=clk)
        clk_pad = self.polypad(name="clk_pad", net=clk)
        x_knot = self.polyknot(name="x_knot", net=x)
        x_pad = self.polypad(name="x_pad", net=x)
        x_m1knot = self.m1knot(name="x_m1knot", net=x)
        keeper_pad = self.polypad(name="keeper_pad", net=z, left=x_pad)
        z_m1knot = self.m1knot(name="z_m1knot", net=z)

        # a pad right of the clk gate
        col0 = self.activecolumn(name="col0", connect=False, elements=(vss_sd, vdd_sd0))
        col1 = self.activecolumn(
            name="col1", connect=True, elements=(foot, clk_knot, precharge),
        )
        a_pad = self.polypad(name="a_pad", net=a, left=col1)

        # metal1 columns
        clk_pin = self.m1pin(name="clk_pin", elements=clk_pad).multim1column
        a_pin = self.m1pin(name="a_pin", elements=a_pad, top=x_psd).multim1column
        x_column = self.m1column(
            name="x_column", elements=(x_nsd, x_pad, x_m1knot),
        ).multim1column
        keeper_column = self.m1column(
            name="keeper_column", elements=(keeper_pad, z_m1knot),
        ).multim1column
        z_pin = self.m1pin(name="z_pin", elements=(z_nsd, z_psd)).multim1column

        columns = (
            col0,
            col1,
            self.activecolumn(name="col2", connect=False, elements=(f_nsd, x_psd)),
            self.activecolumn(name="col3", connect=False, elements=(tree, keeper), left=a_pin),
            self.activecolumn(name="col4", connect=False, elements=(x_nsd, vdd_sd1)),
            self.activecolumn(
                name="col5", connect=True, elements=(out_n, x_knot, out_p), left=keeper_column,
            ),
            self.activecolumn(
                name="col6", connect=False, elements=(z_nsd, z_psd), left=keeper_column,
            ),
        )
        polyrows = (
            self.polyrow(name="a_polyrow", elements=(a_pad, tree)).multipolyrow,
            self.polyrow(name="clk_polyrow", elements=(clk_pad, clk_knot)).multipolyrow,
            self.polyrow(name="x_polyrow", elements=(x_pad, x_knot)).multipolyrow,
            self.polyrow(name="keeper_polyrow", elements=(keeper, keeper_pad)).multipolyrow,
        )
        m1rows = (
            self.m1row(name="x_m1row", elements=(x_psd, x_m1knot)).multim1row,
            self.m1row(name="z_m1row", elements=(z_m1knot, z_psd)).multim1row,
        )
        return self.constraints(
            activecolumns=columns, polyrows=polyrows, m1rows=m1rows,
            m1columns=(clk_pin, a_pin, x_column, keeper_column, z_pin),
        )


def generate(canvas_name: str, canvas: StdCellCanvas, outdir: Path) -> dict:
    lib = lbry.RoutingGaugeLibrary(
        name=f"flexcell_{canvas_name}", tech=ihp.tech, routinggauge=canvas.routinggauge,
    )
    fab = StdCellFactory(
        lib=lib, cktfab=ihp.cktfab, layoutfab=ihp.layoutfab, canvas=canvas,
    )
    builders = {
        "inv": lambda: fab.inv(drive=1),
        "domino_buf": lambda: DominoBuffer(name="domino_buf", fab=fab),
    }

    results = {}
    for label, build in builders.items():
        try:
            cell = build()
            cell.layout
        except Exception as error:
            results[label] = {
                "generated": False,
                "error": f"{type(error).__name__}: {error}",
                "traceback": traceback.format_exc(),
            }
            continue

        # export one cell per GDS, labels on the kit's pin text layer
        layout = export2db(
            cell, gds_layers=ihp.gds_layers, textgds_layers=ihp.textgds_layers,
            add_pin_label=True,
        )
        gds = outdir / f"{cell.name}.gds"
        layout.write(str(gds))
        box = cell.layout.boundary
        results[label] = {
            "generated": True,
            "cell": cell.name,
            "gds": str(gds),
            "boundary_um": [box.left, box.bottom, box.right, box.top],
        }
    return results


def run_kit(command: list[str], log: Path) -> int:
    env = dict(os.environ, PDK="ihp-sg13g2")
    with log.open("w") as stream:
        return subprocess.run(command, env=env, stdout=stream, stderr=subprocess.STDOUT).returncode


def drc(gds: Path, cell: str, rundir: Path) -> dict:
    # Density rules are left out because a lone cell has no fill.
    command = [
        KLAYOUT_PYTHON, str(KIT / "drc" / "run_drc.py"),
        f"--path={gds}", f"--topcell={cell}", f"--run_dir={rundir}",
        "--mp=8", "--no_density",
    ]
    rundir.mkdir(parents=True, exist_ok=True)
    returncode = run_kit(command, rundir / "run.log")
    databases = sorted(rundir.glob("*_full.lyrdb"))
    if len(databases) != 1:
        raise RuntimeError(f"DRC gave {len(databases)} result databases in {rundir} (rc {returncode})")
    counts = count_lyrdb(databases[0])
    if returncode != 0 and not counts:
        raise RuntimeError(f"DRC failed with rc {returncode} and no violations, see {rundir}/run.log")
    return {"command": " ".join(command), "returncode": returncode, "counts": counts}


def count_lyrdb(path: Path) -> dict:
    script = (
        "import json, sys, klayout.rdb as rdb\n"
        "db = rdb.ReportDatabase('')\n"
        "db.load(sys.argv[1])\n"
        "counts = {}\n"
        "for item in db.each_item():\n"
        "    name = db.category_by_id(item.category_id()).name()\n"
        "    counts[name] = counts.get(name, 0) + 1\n"
        "print(json.dumps(counts, sort_keys=True))\n"
    )
    output = subprocess.run(
        [KLAYOUT_PYTHON, "-c", script, str(path)], check=True, capture_output=True, text=True,
    ).stdout
    return json.loads(output)


def extract(gds: Path, cell: str, rundir: Path) -> dict:
    command = [
        KLAYOUT_PYTHON, str(KIT / "lvs" / "run_lvs.py"),
        f"--layout={gds}", f"--topcell={cell}", f"--run_dir={rundir}",
        "--net_only", "--top_lvl_pins",
    ]
    rundir.mkdir(parents=True, exist_ok=True)
    returncode = run_kit(command, rundir / "run.log")
    netlists = sorted(rundir.glob("*_extracted.cir"))
    if returncode != 0 or len(netlists) != 1:
        raise RuntimeError(f"extraction failed (rc {returncode}), see {rundir}/run.log")

    # KLayout joins the labels of a shorted net with '|'
    text = netlists[0].read_text()
    header = next(line for line in text.splitlines() if line.upper().startswith(".SUBCKT"))
    pins = header.split()[2:]
    shorted = [pin for pin in pins if {"vdd", "vss"} <= set(pin.lower().split("|"))]
    return {
        "command": " ".join(command),
        "pins": pins,
        "vdd_vss_shorted": bool(shorted),
        "netlist": text,
    }


def main() -> int:
    BUILD.mkdir(parents=True, exist_ok=True)
    summary = {}
    for canvas_name, canvas in canvases.items():
        outdir = BUILD / canvas_name
        outdir.mkdir(parents=True, exist_ok=True)
        cells = generate(canvas_name, canvas, outdir)
        for label, result in cells.items():
            if not result["generated"]:
                continue
            gds = Path(result["gds"])
            result["drc"] = drc(gds, result["cell"], outdir / f"drc_{label}")
            result["extraction"] = extract(gds, result["cell"], outdir / f"lvs_{label}")
        summary[canvas_name] = cells

    (BUILD / "results.json").write_text(json.dumps(summary, indent=2) + "\n")

    # summary
    for canvas_name, cells in summary.items():
        for label, result in cells.items():
            prefix = f"{canvas_name}.{label}"
            if not result["generated"]:
                print(f"{prefix}.error = {result['error']}")
                continue
            print(f"{prefix}.boundary_um = {result['boundary_um']}")
            print(f"{prefix}.drc_total = {sum(result['drc']['counts'].values())}")
            for rule, count in sorted(result["drc"]["counts"].items()):
                print(f"{prefix}.drc.{rule} = {count}")
            print(f"{prefix}.pins = {' '.join(result['extraction']['pins'])}")
            print(f"{prefix}.vdd_vss_shorted = {result['extraction']['vdd_vss_shorted']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
