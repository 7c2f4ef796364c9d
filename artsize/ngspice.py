import math
import re
import shutil
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

import jinja2
import numpy as np

from artsize.cli import InputError
from artsize.devices import DEVICES
from artsize.kit import find_kit
from artsize.netlist import NetlistError, cells

RUN_LIMIT = 1800
FIGURE_LINE = re.compile(r"^(\w+) = (.*)$")
# A clean sweep prints none of these words, so any of them fails the build, whatever the exit status.
_BAD_LINE = re.compile(r"error|warning|fatal|could not find|interrupted", re.I)
# ngspice reaches some operating points only through its own gmin stepping, and says so on the way.
# A run that may need it allows these lines; an operating point that ngspice cannot reach still
# ends in an error line, which fails.
GMIN_STEPPING = (r"Warning: singular matrix:\s+check node \S+", r"Warning: Dynamic gmin stepping failed")


class NgspiceError(InputError, RuntimeError):
    pass


def run_ngspice(deck, folder, allowed=()):
    """Run one deck in its own folder. Returns the seconds it took."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "deck.spice").write_text(deck)
    if not shutil.which("ngspice"):
        raise NgspiceError("ngspice is not on PATH")
    start = time.monotonic()
    try:
        result = subprocess.run(
            ["ngspice", "-b", "deck.spice"],
            cwd=folder,
            capture_output=True,
            text=True,
            timeout=RUN_LIMIT,
        )
    except subprocess.TimeoutExpired:
        raise NgspiceError(f"{folder}: ngspice ran past {RUN_LIMIT} s and was stopped") from None
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    if result.returncode != 0:
        raise NgspiceError(f"{folder}: ngspice exited with status {result.returncode}; see ngspice.log")
    bad = check_log(log, allowed)
    if bad:
        raise NgspiceError(f"{folder}: ngspice printed {len(bad)} error or warning lines, first: {bad[0]}")
    return time.monotonic() - start


def check_log(log, allowed=()):
    """Every line of ngspice's output that names an error or a warning, such as a missing model bin,
    but for lines that match one of the allowed patterns in full."""
    return [
        line.strip() for line in log.splitlines()
        if _BAD_LINE.search(line) and not any(re.fullmatch(pattern, line.strip()) for pattern in allowed)
    ]


def deck_template(name):
    """One of the package's jinja2 ngspice decks."""
    environment = jinja2.Environment(
        loader=jinja2.PackageLoader("artsize", "decks"),
        trim_blocks=True,
        lstrip_blocks=True,
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )
    return environment.get_template(name)


def library(point):
    """The model lines of a point's process and resistor and capacitor corner."""
    kit = find_kit()
    if point.rc == "nominal":
        return f".lib {kit.library} {point.process}"
    return kit.corner_text(point.process, point.rc)


def printed_numbers(text, pattern=FIGURE_LINE, error=NgspiceError):
    """Every value that a deck printed on a line that pattern matches as name and number, each once."""
    values = {}
    for line in text.splitlines():
        match = pattern.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise error(f"simulation: {name} is printed as {value!r}, not a number") from None
        if not math.isfinite(number):
            raise error(f"simulation: {name} is {value}")
        if name in values:
            raise error(f"simulation: {name} is printed twice")
        values[name] = number
    return values


@dataclass(frozen=True)
class Transistor:
    name: str
    path: str


def transistors(text, cell):
    """Every MOS device of the cell, by its name in the schematic and its instance path in ngspice."""
    blocks = cells(text)
    if cell not in blocks:
        raise NetlistError(f"netlist: no .subckt named {cell}")
    found = []

    def walk(name, prefix, depth):
        if depth > 8:
            raise NetlistError(f"netlist: {name} nests too deep")
        for words in blocks[name]["lines"]:
            instance = words[0].lower()
            models = [word for word in words if word.startswith("sky130_fd_pr__")]
            if models and models[0].removeprefix("sky130_fd_pr__") in DEVICES:
                found.append(Transistor(words[0][1:], f"{prefix}{instance}.m{models[0]}"))
                continue
            names = [word for word in words[1:] if "=" not in word]
            if instance.startswith("x") and names and names[-1] in blocks:
                walk(names[-1], f"{prefix}{instance}.", depth + 1)
    walk(cell, "", 0)
    names = [device.name for device in found]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise NetlistError(f"netlist: transistor names {', '.join(twice)} stand more than once")
    if not found:
        raise NetlistError(f"netlist: {cell} holds no transistor")
    return found


def read_wrdata(path, expected, names, error, zero_may_hold=False):
    """A transient as wrdata writes it with wr_singlescale and wr_vecnames, a header of the
    expected vector names and rows of numbers, as arrays by names. Anything missing, short or
    odd is refused. ngspice writes a vector that it did not save as one value on every row, so
    such a column is refused too, or only when it is not zero with zero_may_hold."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as failure:
        raise error(f"{path}: cannot read the waveform ({failure.strerror})") from None
    if not lines:
        raise error(f"{path}: the waveform file is empty")
    header = lines[0].split()
    if [name.lower() for name in header] != list(expected):
        raise error(f"{path}: the header names {' '.join(header)[:120]}, not the transient's time and vectors")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(expected):
            raise error(f"{path}: line {number} has {len(words)} columns, not {len(expected)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise error(f"{path}: line {number} is not all numbers") from None
    data = np.array(rows)
    if len(data) < 10:
        raise error(f"{path}: only {len(data)} rows")
    if not np.all(np.isfinite(data)):
        raise error(f"{path}: the waveform holds a value that is not finite")
    if not np.all(np.diff(data[:, 0]) > 0):
        raise error(f"{path}: time does not rise on every row")
    for k, name in enumerate(names[1:], start=1):
        if np.all(data[:, k] == data[0, k]) and not (zero_may_hold and data[0, k] == 0):
            raise error(f"{path}: {name} holds {data[0, k]:g} on every row, so ngspice did not save it")
    return {name: data[:, k] for k, name in enumerate(names)}


def settle_time(time, values, target, band):
    """The time of the first sample from which every sample to the end lies within band of target,
    or None when the last sample lies outside it."""
    outside = np.abs(np.asarray(values) - target) > band
    if outside[-1]:
        return None
    if not outside.any():
        return float(time[0])
    return float(time[np.flatnonzero(outside)[-1] + 1])
