"""ngspice for every tool of the library: one run on one thread in its own folder, and what it wrote.

A run gets a fresh folder with the kit's .spiceinit, the deck and any files the deck reads.
A non-zero exit or an error line in ngspice's output stops the caller. Waveforms come back
through wrdata, printed figures through the `name = value` reader, and a command bench gets
its netlist, model header and supply from signoff's variables or from the locked corners.
"""

import os
import pathlib
import re
import shutil
import subprocess
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "ocdom.limits.toml"
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
SPICEINIT = KIT / "libs.tech" / "ngspice" / ".spiceinit"

SLEW_LEVELS = (0.2, 0.8)
PRINTED = re.compile(r"\s*(\S+) = (.*?)\s*")


class SpiceError(Exception):
    pass


# corners and signoff's inputs

def read_corner(name, limits=LIMITS):
    data = tomllib.loads(pathlib.Path(limits).read_text())
    for corner in data.get("corner", []):
        if corner["name"] == name:
            return {"name": name, "process": corner["process"], "vdd": float(corner["vdd"]),
                    "temp": float(corner["temp"])}
    raise SpiceError(f"no corner {name!r} in {limits}")


def default_header(corner):
    return (f".lib cornerMOSlv.lib mos_{corner['process']}\n"
            f".temp {corner['temp']:g}\n"
            f".param vdd={corner['vdd']:g}\n")


def bench_inputs(cell, corner_name=None, netlist=None, work=None):
    """Netlist, model header, supply, corner name and run folder: signoff's, or stand-ins outside it."""
    if "SIGNOFF_NETLIST" in os.environ:
        return (pathlib.Path(os.environ["SIGNOFF_NETLIST"]).resolve(),
                pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text(), float(os.environ["SIGNOFF_VDD"]),
                os.environ.get("SIGNOFF_CORNER", ""), pathlib.Path(os.environ["SIGNOFF_DIR"]))
    corner = read_corner(corner_name or "tt")
    return (pathlib.Path(netlist).resolve() if netlist else ROOT / "build" / "extracted" / f"{cell}.spice",
            default_header(corner), corner["vdd"], corner["name"],
            pathlib.Path(work) if work else ROOT / "build" / "bench" / f"{cell}_{corner['name']}")


# sources

def ramp_time(slew):
    """Full 0-100 % time of a straight ramp whose 20-80 % time is slew."""
    return slew / (SLEW_LEVELS[1] - SLEW_LEVELS[0])


def ramp(level_from, level_to, start, slew):
    return [(start, level_from), (start + ramp_time(slew), level_to)]


def pwl(points, vdd):
    if len(points) == 1:
        points = points + [(1e-3, points[0][1])]
    text = " ".join(f"{time:.6e} {level * vdd:.6g}" for time, level in points)
    return f"PWL({text})"


# waveforms

def crossing(times, values, level, rising, after=0.0):
    for index in range(1, len(times)):
        if times[index] < after:
            continue
        low, high = values[index - 1], values[index]
        if rising and low < level <= high or not rising and low > level >= high:
            fraction = (level - low) / (high - low)
            return times[index - 1] + fraction * (times[index] - times[index - 1])
    return None


def value_at(times, values, time):
    """The waveform's value at a time inside the run, interpolated between points.

    ngspice may end a run a rounding error short of its stop time, so the ends take 1 fs of slack.
    """
    if not times or time < times[0] - 1e-15 or time > times[-1] + 1e-15:
        raise SpiceError(f"{time:.4e} s is outside the run")
    time = min(max(time, times[0]), times[-1])
    index = next((index for index in range(1, len(times)) if times[index] >= time), None)
    if index is None:
        return values[0]
    span = times[index] - times[index - 1]
    if span == 0:
        return values[index]
    return values[index - 1] + (values[index] - values[index - 1]) * (time - times[index - 1]) / span


def integral(times, values, start, stop):
    total = 0.0
    for index in range(1, len(times)):
        left, right = times[index - 1], times[index]
        if right <= start or left >= stop:
            continue
        a, b = max(left, start), min(right, stop)
        span = right - left
        va = values[index - 1] + (values[index] - values[index - 1]) * (a - left) / span
        vb = values[index - 1] + (values[index] - values[index - 1]) * (b - left) / span
        total += 0.5 * (va + vb) * (b - a)
    return total


def mean(times, values, start, stop):
    return integral(times, values, start, stop) / (stop - start)


def read_waves(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise SpiceError(f"{path}: no waveform file")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise SpiceError(f"{path}: waveform file is empty")
    names = lines[0].split()
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise SpiceError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            for name, field in zip(names, fields):
                columns[name].append(float(field))
        except ValueError:
            raise SpiceError(f"{path}:{number}: not a number in {line!r}") from None
    return columns


# running

def run_deck(folder, text, files=None):
    """Runs deck.sp in a new folder beside the given files ({name: text}) and gives back what ngspice printed."""
    folder = pathlib.Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(text)
    for name, content in (files or {}).items():
        (folder / name).write_text(content)
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT), OMP_NUM_THREADS="1")
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env,
                            capture_output=True, text=True)
    (folder / "ngspice.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SpiceError(f"{folder}: ngspice exited {result.returncode}")
    for line in (result.stdout + result.stderr).splitlines():
        if re.search(r"\berror\b", line, re.I) and "warning" not in line.lower():
            raise SpiceError(f"{folder}: ngspice says: {line.strip()}")
    return result.stdout


def run_ngspice(folder, text, files=None):
    run_deck(folder, text, files)
    return read_waves(pathlib.Path(folder) / "waves.txt")


def printed(output, names, where="ngspice"):
    """Values of the `name = value` lines that ngspice prints (print, or echo after meas).

    Each wanted name must appear once with a number. meas's own lines, which pad the equals
    sign and add trig and targ, do not match, so a deck may echo what it measured.
    """
    wanted = {name.lower(): name for name in names}
    values = {}
    for line in output.splitlines():
        match = PRINTED.fullmatch(line)
        if not match or match.group(1).lower() not in wanted:
            continue
        name, text = match.group(1).lower(), match.group(2)
        if name in values:
            raise SpiceError(f"{where} printed {wanted[name]} twice")
        try:
            values[name] = float(text)
        except ValueError:
            raise SpiceError(f"{where} printed {line.strip()!r}") from None
    missing = [name for name in names if name.lower() not in values]
    if missing:
        raise SpiceError(f"{where} printed no {', '.join(missing)}")
    return {name: values[name.lower()] for name in names}
