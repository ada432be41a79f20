#!/usr/bin/env python3
"""Sizes the shared front of ocd_dbuf_1, ocd_dand2_1 and ocd_dao22_1 on their drawn netlists.

The script first draws and extracts the three cells in a Git worktree of REFERENCE, with the
commands of that commit's Makefile. Each trial rewrites one of those extractions: the output
PMOS takes the trial's width, and every NMOS but the output NMOS (foot and n-tree) takes the
trial's tree width. The diffusion areas scale with the width, while perimeters and the extracted
wiring capacitors stay as drawn. The project's speed bench runs every trial at tt and ss in its
own folder, and the output inverter's VM comes from the share bench's DC sweep. Prints the
results as Markdown tables, and a failed step, a failed bench or a missing figure stops the run.
"""

import concurrent.futures
import pathlib
import re
import shutil
import subprocess
import sys

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))

from ocdom import bench, charge  # noqa: E402
from ocdom import netlist as nl  # noqa: E402
from ocdom.cell import CellError  # noqa: E402
from ocdom.spice import SpiceError, printed  # noqa: E402

WORK = ROOT / "build" / "front_sizing"
TRIALS = WORK / "trials"
CELLS = ("ocd_dbuf_1", "ocd_dand2_1", "ocd_dao22_1")
CORNERS = ("tt", "ss")
WORKERS = 6

# last commit before the front was redrawn
REFERENCE = "ecf035d"
CHECKOUT = WORK / "reference"

# sweep, um
OUT_P = (0.90, 1.36, 1.80, 2.24)
TREE = (0.64, 0.80, 0.94)
VM_OUT_P = (0.90, 1.36, 1.80)
VM_TREE = 0.94

# output inverter nets in the extraction
GATE = "x"
OUTPUT = "Z"
PMOS = "sg13_lv_pmos"
NMOS = "sg13_lv_nmos"

SPEED_FIGURES = ("ratio_pct", "domino_ps", "static_ps")


class StudyError(Exception):
    pass


# reference extractions

def git(*arguments, cwd=ROOT):
    result = subprocess.run(["git", *arguments], cwd=cwd, capture_output=True, text=True)
    if result.returncode != 0:
        raise StudyError(f"git {' '.join(arguments)} exited {result.returncode}: {result.stderr.strip()}")
    return result.stdout.strip()


def worktrees():
    """The repository's worktrees, as {path: commit}."""
    found, path = {}, None
    for line in git("worktree", "list", "--porcelain").splitlines():
        key, _, value = line.partition(" ")
        if key == "worktree":
            path = pathlib.Path(value).resolve()
        elif key == "HEAD":
            found[path] = value
    return found


def add_checkout():
    """The worktree of REFERENCE, added unless it is there already."""
    commit = git("rev-parse", "--verify", f"{REFERENCE}^{{commit}}")
    present = worktrees().get(CHECKOUT.resolve())
    if present is None:
        if CHECKOUT.exists():
            raise StudyError(f"{CHECKOUT} exists but is no worktree of this repository")
        CHECKOUT.parent.mkdir(parents=True, exist_ok=True)
        git("worktree", "add", "--detach", str(CHECKOUT), commit)
    elif present != commit:
        raise StudyError(f"{CHECKOUT} is at {present[:7]}, not {REFERENCE}; remove it with git worktree remove")
    changed = git("status", "--porcelain", "--untracked-files=no", cwd=CHECKOUT)
    if changed:
        raise StudyError(f"{CHECKOUT} has changed files:\n{changed}")


def build_step(command, what):
    result = subprocess.run(command, cwd=CHECKOUT, capture_output=True, text=True)
    if result.returncode != 0:
        output = "\n".join(part.strip() for part in (result.stdout, result.stderr) if part.strip())
        raise StudyError(f"{what} exited {result.returncode}:\n{output}")


def extract_reference():
    """Draws and extracts the cells in the worktree, as the reference commit's Makefile does."""
    add_checkout()
    for cell in CELLS:
        gds = CHECKOUT / "build" / "gds" / f"{cell}.gds"
        gds.unlink(missing_ok=True)
        build_step([sys.executable, f"cells/{cell}/layout.py", str(gds.relative_to(CHECKOUT))], f"{cell} layout")
        if not gds.is_file():
            raise StudyError(f"{cell} layout wrote no {gds}")
    for cell in CELLS:
        drawn(cell).unlink(missing_ok=True)
        build_step(["signoff", "extract", "signoff/ocdom.toml", cell], f"{cell} extraction")
        if not drawn(cell).is_file():
            raise StudyError(f"{cell} extraction wrote no {drawn(cell)}")


# netlist

def drawn(cell):
    return CHECKOUT / "build" / "extracted" / f"{cell}.spice"


def resized(cell, out_p, tree):
    """The drawn netlist with the output PMOS at out_p um and every other NMOS but the output NMOS at tree um."""
    path = drawn(cell)
    lines, output_p, output_n, others = [], 0, 0, 0
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields or fields[0][0] not in "Xx" or len(fields) < 6 or fields[5] not in (PMOS, NMOS):
            lines.append(line)
            continue
        drain, gate, source, model = fields[1], fields[2], fields[3], fields[5]
        inverter = gate == GATE and OUTPUT in (drain, source)
        if model == PMOS and inverter:
            width = out_p
            output_p += 1
        elif model == NMOS and inverter:
            width = None
            output_n += 1
        elif model == NMOS:
            width = tree
            others += 1
        else:
            width = None
        if width is not None:
            line = scaled(line, width * 1e-6, f"{path.name} {fields[0]}")
        lines.append(line)
    if output_p != 1 or output_n != 1 or others == 0:
        raise StudyError(f"{path.name}: found {output_p} output PMOS, {output_n} output NMOS and {others} "
                         f"other NMOS, expected one, one and some")
    return "\n".join(lines) + "\n"


def spice_value(text, where):
    try:
        return nl.spice_number(text)
    except nl.NetlistError as error:
        raise StudyError(f"{where}: {error}") from None


def scaled(line, width, where):
    values = dict(re.findall(r"\b(w|ad|as)=(\S+)", line))
    if set(values) != {"w", "ad", "as"}:
        raise StudyError(f"{where}: expected w, ad and as")
    factor = width / spice_value(values["w"], where)
    line = re.sub(r"\bw=\S+", f"w={width * 1e6:.2f}u", line)
    for name in ("ad", "as"):
        area = spice_value(values[name], where) * factor
        line = re.sub(rf"\b{name}=\S+", f"{name}={area * 1e12:.6g}p", line)
    return line


def tag(cell, out_p, tree):
    return f"{cell}_p{out_p:.2f}_n{tree:.2f}"


def write_netlists():
    if TRIALS.exists():
        shutil.rmtree(TRIALS)
    netlists = TRIALS / "netlists"
    netlists.mkdir(parents=True)
    paths = {}
    for cell in CELLS:
        for out_p in OUT_P:
            for tree in TREE:
                path = netlists / f"{tag(cell, out_p, tree)}.spice"
                path.write_text(resized(cell, out_p, tree))
                paths[(cell, out_p, tree)] = path
    return paths


# benches

def speed(cell, corner, netlist, folder):
    command = [sys.executable, "-m", "ocdom.speed", "bench", cell, "--corner", corner,
               "--netlist", str(netlist), "--work", str(folder)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise StudyError(f"speed bench {folder.name} exited {result.returncode}: {result.stderr.strip()}")
    return printed(result.stdout, SPEED_FIGURES, f"speed bench {folder.name}")


def switching_point(cell, corner, netlist, folder):
    """The share bench's vm_mv, from its own DC sweep of the output inverter."""
    context = bench.Context(cell, corner, netlist, folder)
    points = bench.switching_points(context)
    if len(points) != 1:
        raise StudyError(f"{netlist.name}: {len(points)} output inverters, expected one")
    return next(iter(points.values())) * 1e3


def run_jobs(jobs):
    """Runs (function, arguments) jobs, WORKERS at a time, and gives their results in order."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(function, *arguments) for function, arguments in jobs]
        results = []
        for future in futures:
            try:
                results.append(future.result())
            except BaseException:
                pool.shutdown(wait=True, cancel_futures=True)
                raise
    return results


def run_study():
    netlists = write_netlists()
    keys = [(cell, out_p, tree, corner) for cell in CELLS for out_p in OUT_P for tree in TREE for corner in CORNERS]
    jobs = [(speed, (cell, corner, netlists[(cell, out_p, tree)],
                     TRIALS / f"{tag(cell, out_p, tree)}_{corner}" / "speed"))
            for cell, out_p, tree, corner in keys]
    vm_keys = [(cell, out_p, corner) for cell in CELLS for out_p in VM_OUT_P for corner in CORNERS]
    jobs += [(switching_point, (cell, corner, netlists[(cell, out_p, VM_TREE)],
                                TRIALS / f"{tag(cell, out_p, VM_TREE)}_{corner}" / "share"))
             for cell, out_p, corner in vm_keys]
    results = run_jobs(jobs)
    speeds = dict(zip(keys, results[:len(keys)]))
    points = dict(zip(vm_keys, results[len(keys):]))

    statics = {}
    for (cell, _, _, corner), values in speeds.items():
        known = statics.setdefault((cell, corner), values["static_ps"])
        if abs(known - values["static_ps"]) > 1e-3:
            raise StudyError(f"{cell} {corner}: static worst edge differs between runs")
    return statics, speeds, points


# tables

def print_tables(statics, speeds, points):
    print("| Cell | Static worst edge tt (ps) | Static worst edge ss (ps) |")
    print("|---|---|---|")
    for cell in CELLS:
        print(f"| {cell} | {statics[(cell, 'tt')]:.1f} | {statics[(cell, 'ss')]:.1f} |")

    print()
    print("| Cell | Output PMOS (um) | Tree and foot (um) | Ratio tt (%) | Ratio ss (%) "
          "| Domino tt (ps) | Domino ss (ps) |")
    print("|---|---|---|---|---|---|---|")
    for cell in CELLS:
        for out_p in OUT_P:
            for tree in TREE:
                tt, ss = speeds[(cell, out_p, tree, "tt")], speeds[(cell, out_p, tree, "ss")]
                print(f"| {cell} | {out_p:.2f} | {tree:.2f} | {tt['ratio_pct']:.1f} | {ss['ratio_pct']:.1f} "
                      f"| {tt['domino_ps']:.1f} | {ss['domino_ps']:.1f} |")

    print()
    print("| Cell | Output PMOS (um) | Tree and foot (um) | VM tt (mV) | VM ss (mV) |")
    print("|---|---|---|---|---|")
    for cell in CELLS:
        for out_p in VM_OUT_P:
            print(f"| {cell} | {out_p:.2f} | {VM_TREE:.2f} | {points[(cell, out_p, 'tt')]:.1f} "
                  f"| {points[(cell, out_p, 'ss')]:.1f} |")


def main():
    extract_reference()
    print_tables(*run_study())


if __name__ == "__main__":
    try:
        main()
    except (StudyError, bench.BenchError, charge.ChargeError, nl.NetlistError, CellError, SpiceError,
            OSError) as error:
        print(f"run.py: {error}", file=sys.stderr)
        sys.exit(1)
