#!/usr/bin/env python3
"""Second simulation of one setup and one energy value of ocd_dbuf_1 at tt.

Each deck in this folder holds a single copy of the cell and is run by ngspice in its
own temporary folder. The setup is found by bisection over the offset of A's fall from
the CLK rise for a fixed number of steps, and the energy comes from the deck's own INTEG
measure of the supply current.
"""

import os
import re
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

SECOND = Path(__file__).resolve().parent
REPO = SECOND.parents[1]
NETLIST = REPO / "build" / "extracted" / "ocd_dbuf_1.spice"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = "ihp-sg13g2"

# search
OFFSET_LOW = -0.3
OFFSET_HIGH = 0.3
STEPS = 12

# pass criteria, as fractions of VDD
SETUP_Z_LIMIT = 0.1
RISE_Z_LIMIT = 0.9

FIGURE = re.compile(r"^(\w+) = (\S+)$")


class SimulationError(RuntimeError):
    pass


def ngspice():
    path = shutil.which("ngspice")
    if path is None:
        raise SimulationError("ngspice is not on PATH")
    return path


def spiceinit():
    path = PDK_ROOT / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise SimulationError(f"kit .spiceinit not found at {path}")
    return path


def deck_text(deck, parameters):
    text = Path(deck).read_text()
    for name, value in parameters.items():
        text, count = re.subn(rf"^\.param {name} = \S+$", f".param {name} = {value:.9f}n",
                              text, flags=re.MULTILINE)
        if count != 1:
            raise SimulationError(f"{deck} has {count} lines '.param {name} = ...', expected 1")
    return text


def run_deck(deck, netlist, parameters=None):
    """Run one deck in a fresh folder and return its printed figures."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise FileNotFoundError(f"extracted netlist {netlist} is missing "
                                f"(run 'signoff extract signoff/ocdom.toml {netlist.stem}')")
    program = ngspice()
    environment = dict(os.environ, PDK=KIT, PDK_ROOT=str(PDK_ROOT), OMP_NUM_THREADS="1")

    with tempfile.TemporaryDirectory(prefix="second_") as folder:
        folder = Path(folder)
        shutil.copy(spiceinit(), folder / ".spiceinit")
        shutil.copy(netlist, folder / netlist.name)
        (folder / "deck.sp").write_text(deck_text(deck, parameters or {}))
        result = subprocess.run([program, "-b", "deck.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True)

    output = result.stdout + result.stderr
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode} on {deck}\n{output}")
    errors = [line for line in output.splitlines() if line.lower().startswith("error")]
    if errors:
        raise SimulationError(f"ngspice reported errors on {deck}\n" + "\n".join(errors))

    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                raise SimulationError(f"unparsable figure in {deck}: {line}") from None
    return figures


def figure(figures, name, deck):
    if name not in figures:
        raise SimulationError(f"{deck} printed no {name}")
    return figures[name]


def least_passing(passes, low, high, steps):
    """Least value in [low, high] for which passes() holds, to (high - low) / 2**steps.

    passes() must fail at low and hold at high, and is taken to switch once between them.
    """
    if passes(low):
        raise SimulationError(f"search range starts passing at {low}")
    if not passes(high):
        raise SimulationError(f"search range never passes, up to {high}")
    for _ in range(steps):
        middle = (low + high) / 2
        if passes(middle):
            high = middle
        else:
            low = middle
    return high


# pass criteria
def setup_works(z_peak):
    return z_peak < SETUP_Z_LIMIT


def rose(z_end):
    return z_end > RISE_Z_LIMIT


# measurements
def setup(netlist=NETLIST):
    deck = SECOND / "setup.sp"

    def passes(offset):
        figures = run_deck(deck, netlist, {"setup": offset})
        return setup_works(figure(figures, "z_peak", deck))

    return least_passing(passes, OFFSET_LOW, OFFSET_HIGH, STEPS)


def rise_energy(netlist=NETLIST):
    """Internal energy of the CLK rise with Z rising, in pJ."""
    deck = SECOND / "energy.sp"
    figures = run_deck(deck, netlist)
    if not rose(figure(figures, "z_end", deck)):
        raise SimulationError(f"Z did not rise in {deck}")
    return figure(figures, "rise_energy", deck) * 1e12


def heavy_rise_energy(netlist=REPO / "build" / "extracted" / "ocd_dor4_1.spice"):
    """Internal energy of ocd_dor4_1's CLK rise into 300 fF at ss after 29 ns, in pJ."""
    deck = SECOND / "energy_heavy.sp"
    figures = run_deck(deck, netlist)
    if not rose(figure(figures, "z_end", deck)):
        raise SimulationError(f"Z did not rise in {deck}")
    return figure(figures, "rise_energy", deck) * 1e12


def simulate(netlist=NETLIST):
    """Setup in ns and rise energy in pJ, the two run side by side."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {name: pool.submit(function, netlist)
                for name, function in (("setup", setup),
                                       ("rise_energy", rise_energy))}
        return {name: job.result() for name, job in jobs.items()}


if __name__ == "__main__":
    values = simulate(Path(sys.argv[1]) if len(sys.argv) > 1 else NETLIST)
    print(f"setup_ns = {values['setup']:.5f}")
    print(f"rise_energy_pj = {values['rise_energy']:.6g}")
