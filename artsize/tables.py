import json
import os
import re
import shutil
import subprocess
import time
import zipfile
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import asdict, dataclass
from pathlib import Path

import jinja2
import numpy as np

from artsize.cli import InputError
from artsize.devices import device_type
from artsize.kit import find_kit, ngspice_version

FORMAT = 1
DEFAULT_FOLDER = Path("build/tables")
PRINTED = ("id", "gm", "gds", "gmbs", "vth", "vdsat", "cgg", "cgs", "cgd", "cdd", "cgso", "cgdo")
QUANTITIES = ("ID", "GM", "GDS", "GMB", "VTH", "VDSAT", "CGG", "CGS", "CGD", "CDD")
TEMPERATURES = (0, 27, 85)
RUN_LIMIT = 1800

# A clean sweep prints none of these words, so any of them fails the build, whatever the exit status.
_BAD_LINE = re.compile(r"error|warning|fatal|could not find|interrupted", re.I)


class TableError(InputError, RuntimeError):
    pass


class TableBuildError(TableError):
    pass


@dataclass(frozen=True)
class Sweep:
    """A uniform sweep in mV, both ends included."""

    start: int
    stop: int
    step: int

    def values(self):
        return list(range(self.start, self.stop + 1, self.step))


@dataclass(frozen=True)
class Grid:
    lengths: tuple
    vsb: tuple
    vgs: Sweep
    vds: tuple

    @property
    def vds_values(self):
        return [value for sweep in self.vds for value in sweep.values()]

    @property
    def points(self):
        return len(self.lengths) * len(self.vsb) * len(self.vgs.values()) * len(self.vds_values)

    def record(self):
        return {
            "lengths_nm": list(self.lengths),
            "vsb_mv": list(self.vsb),
            "vgs_mv": asdict(self.vgs),
            "vds_mv": [asdict(sweep) for sweep in self.vds],
        }


def standard_grid(device):
    return Grid(
        lengths=tuple(device.table_lengths),
        vsb=tuple(range(0, 1601, 200)),
        vgs=Sweep(device.vgs_start, 1600, 25),
        vds=(Sweep(0, 90, 10), Sweep(100, 1600, 50)),
    )


# The reference grid of the table benchmark: 3 x 4 x 65 x 33 = 25,740 points.
BENCH_GRID = Grid(
    lengths=(350, 500, 1000),
    vsb=(0, 200, 400, 600),
    vgs=Sweep(0, 1600, 25),
    vds=(Sweep(0, 1600, 50),),
)


def table_path(folder, device, corner, temp):
    return Path(folder) / device / f"{corner}_{temp}.npz"


def record(device, corner, temp, grid, kit):
    return {
        "format": FORMAT,
        "device": device.name,
        "model": device.model,
        "finger_width_nm": device.finger_width,
        "corner": corner,
        "temp": temp,
        "kit": kit.name,
        "library": str(kit.library),
        "kit_hash": kit.model_hash(corner),
        "ngspice": ngspice_version(),
        "grid": grid.record(),
        "points": grid.points,
    }


def _instances(device, grid):
    return [
        {"name": f"x{i}_{j}", "length": f"{length / 1000:g}", "body": j}
        for i, length in enumerate(grid.lengths)
        for j in range(len(grid.vsb))
    ]


def vector(device, instance, quantity):
    return f"@m.{instance}.{device.instance}[{quantity}]"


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


def render_deck(device, corner, temp, grid, kit):
    instances = _instances(device, grid)
    sweeps = [
        {"start": s.start / 1000, "stop": s.stop / 1000, "step": s.step / 1000, "file": f"sweep{k}.txt"}
        for k, s in enumerate(grid.vds)
    ]
    return deck_template("sweep.spice.j2").render(
        device=device,
        corner=corner,
        temp=temp,
        library=kit.library,
        width=f"{device.finger_width / 1000:g}",
        vsbs=[f"{vsb / 1000:g}" for vsb in grid.vsb],
        instances=instances,
        vectors=[vector(device, x["name"], q) for x in instances for q in PRINTED],
        vgs={"start": grid.vgs.start / 1000, "stop": grid.vgs.stop / 1000, "step": grid.vgs.step / 1000},
        sweeps=sweeps,
    )


def check_log(log, allowed=()):
    """Every line of ngspice's output that names an error or a warning, such as a missing model bin,
    but for lines that match one of the allowed patterns in full."""
    return [
        line.strip() for line in log.splitlines()
        if _BAD_LINE.search(line) and not any(re.fullmatch(pattern, line.strip()) for pattern in allowed)
    ]


def parse_sweep(path, names, vgs, vds, sign):
    """Read one wrdata file into an array of shape (names, vgs, vds), refusing anything short or odd.

    Rows run with Vgs fastest. Each row holds the scale, then v(g), v(d) and the named vectors.
    """
    path = Path(path)
    if not path.is_file():
        raise TableBuildError(f"{path}: ngspice wrote no output file")
    lines = path.read_text().splitlines()
    expected_header = ["v-sweep", "v(g)", "v(d)", *names]
    if not lines or lines[0].split() != expected_header:
        raise TableBuildError(f"{path}: line 1 is not the expected header of {len(expected_header)} names")
    rows = lines[1:]
    if len(rows) != len(vgs) * len(vds):
        raise TableBuildError(f"{path}: {len(rows)} rows where the grid has {len(vgs) * len(vds)}")
    data = np.empty((len(rows), len(expected_header)))
    for number, line in enumerate(rows, start=2):
        words = line.split()
        if len(words) != len(expected_header):
            raise TableBuildError(f"{path}: line {number} has {len(words)} numbers, not {len(expected_header)}")
        try:
            data[number - 2] = [float(word) for word in words]
        except ValueError:
            raise TableBuildError(f"{path}: line {number} does not parse as numbers") from None
    if not np.all(np.isfinite(data)):
        raise TableBuildError(f"{path}: a value is not finite")
    gate = sign * data[:, 1].reshape(len(vds), len(vgs))
    drain = sign * data[:, 2].reshape(len(vds), len(vgs))
    if np.max(np.abs(gate - np.array(vgs)[None, :] / 1000)) > 1e-6:
        raise TableBuildError(f"{path}: the gate voltages are not the grid's")
    if np.max(np.abs(drain - np.array(vds)[:, None] / 1000)) > 1e-6:
        raise TableBuildError(f"{path}: the drain voltages are not the grid's")
    values = data[:, 3:].reshape(len(vds), len(vgs), len(names))
    return np.transpose(values, (2, 1, 0))


def quantities(printed):
    """Table quantities from the printed ones. Capacitances include the overlap of each side."""
    return {
        "ID": printed["id"],
        "GM": printed["gm"],
        "GDS": printed["gds"],
        "GMB": printed["gmbs"],
        "VTH": printed["vth"],
        "VDSAT": printed["vdsat"],
        "CGG": printed["cgg"] + printed["cgso"] + printed["cgdo"],
        "CGS": -printed["cgs"] + printed["cgso"],
        "CGD": -printed["cgd"] + printed["cgdo"],
        "CDD": printed["cdd"] + printed["cgdo"],
    }


def collect(folder, device, grid):
    """All printed vectors of a finished run, as arrays of shape (L, Vsb, Vgs, Vds)."""
    instances = _instances(device, grid)
    names = [vector(device, x["name"], q) for x in instances for q in PRINTED]
    sign = -1 if device.polarity == "p" else 1
    vgs = grid.vgs.values()
    parts = [
        parse_sweep(Path(folder) / f"sweep{k}.txt", names, vgs, sweep.values(), sign)
        for k, sweep in enumerate(grid.vds)
    ]
    values = np.concatenate(parts, axis=2)
    shape = (len(grid.lengths), len(grid.vsb), len(PRINTED), len(vgs), len(grid.vds_values))
    values = values.reshape(shape)
    printed = {name: values[:, :, k] for k, name in enumerate(PRINTED)}
    # A vector that ngspice did not save is written as one frozen value on every row.
    current = printed["id"][:, :, :, grid.vds_values.index(max(grid.vds_values))]
    if not np.all(current[:, :, -1] > 100 * np.abs(current[:, :, 0])):
        raise TableBuildError(f"{folder}: the drain current does not rise with Vgs at every length and Vsb")
    return printed


def run_ngspice(deck, folder, allowed=()):
    """Run one deck in its own folder. Returns the seconds it took."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "deck.spice").write_text(deck)
    if not shutil.which("ngspice"):
        raise TableBuildError("ngspice is not on PATH")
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
        raise TableBuildError(f"{folder}: ngspice ran past {RUN_LIMIT} s and was stopped") from None
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    if result.returncode != 0:
        raise TableBuildError(f"{folder}: ngspice exited with status {result.returncode}; see ngspice.log")
    bad = check_log(log, allowed)
    if bad:
        raise TableBuildError(f"{folder}: ngspice printed {len(bad)} error or warning lines, first: {bad[0]}")
    return time.monotonic() - start


def write_table(path, arrays, table_record):
    """Write through a temporary name, so that a failed build never leaves a table behind."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{path.stem}.{os.getpid()}.tmp.npz")
    try:
        with open(temporary, "wb") as handle:
            np.savez(handle, record=json.dumps(table_record, sort_keys=True), **arrays)
        os.replace(temporary, path)
    finally:
        temporary.unlink(missing_ok=True)


def read_record(path):
    try:
        with np.load(path) as data:
            return json.loads(str(data["record"]))
    except (OSError, ValueError, KeyError, EOFError, zipfile.BadZipFile) as error:
        raise TableError(f"{path}: not a table file ({error})") from None


def _up_to_date(path, expected):
    try:
        return read_record(path) == expected
    except TableError:
        return False


def build_table(device_name, corner, temp, grid=None, folder=DEFAULT_FOLDER, kit_name="sky130A", force=False):
    """Build one table. Returns (path, points, seconds, built)."""
    device = device_type(device_name)
    kit = find_kit(kit_name)
    grid = grid or standard_grid(device)
    for length in grid.lengths:
        device.check_length(length)
    path = table_path(folder, device.name, corner, temp)
    expected = record(device, corner, temp, grid, kit)
    if path.exists():
        if not force and _up_to_date(path, expected):
            return path, grid.points, 0.0, False
        path.unlink()
    run_folder = Path(folder) / "runs" / f"{device.name}_{corner}_{temp}"
    seconds = run_ngspice(render_deck(device, corner, temp, grid, kit), run_folder)
    arrays = quantities(collect(run_folder, device, grid))
    axes = {
        "L": np.array(grid.lengths) / 1000,
        "VSB": np.array(grid.vsb) / 1000,
        "VGS": np.array(grid.vgs.values()) / 1000,
        "VDS": np.array(grid.vds_values) / 1000,
    }
    write_table(path, {**axes, **arrays}, expected)
    for data in run_folder.glob("sweep*.txt"):
        data.unlink()
    return path, grid.points, seconds, True


def _job(arguments):
    return build_table(*arguments)


def build_tables(devices, corners, temps, folder=DEFAULT_FOLDER, kit_name="sky130A", jobs=None, force=False, grid=None, out=print):
    jobs = jobs or len(os.sched_getaffinity(0))
    find_kit(kit_name)
    for name in devices:
        device = device_type(name)
        for length in (grid or standard_grid(device)).lengths:
            device.check_length(length)
    work = [(d, c, t, grid, folder, kit_name, force) for d in devices for c in corners for t in temps]
    failures = []
    paths = []
    with ProcessPoolExecutor(max_workers=min(jobs, len(work))) as pool:
        futures = {pool.submit(_job, item): item for item in work}
        for count, future in enumerate(as_completed(futures), start=1):
            device, corner, temp = futures[future][:3]
            try:
                path, points, seconds, built = future.result()
            except TableError as error:
                failures.append(str(error))
                out(f"tables {count}/{len(work)} {device} {corner} {temp} C failed: {error}")
                continue
            paths.append(path)
            state = f"{seconds:.1f} s" if built else "up to date"
            out(f"tables {count}/{len(work)} {device} {corner} {temp} C {points} points {state}")
    if failures:
        raise TableBuildError(f"{len(failures)} of {len(work)} tables failed; first: {failures[0]}")
    return sorted(paths)
