import json
import os
import re
import shutil
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from artsize.cli import InputError
from artsize.devices import check_diffusions, device_type
from artsize.kit import find_kit, ngspice_version
from artsize.ngspice import NgspiceError, deck_template, run_ngspice

FORMAT = 3
DEFAULT_FOLDER = Path("build/tables")
PRINTED = (
    "id", "gm", "gds", "gmbs", "vth", "vdsat",
    "cgg", "cgs", "cgd", "cgb", "cdg", "cdd", "cds", "cdb", "csg", "csd", "css", "csb", "cbg", "cbd", "cbs", "cbb",
    "cgso", "cgdo", "cgbo", "capbd", "capbs",
)
MATRIX = ("CGG", "CGS", "CGD", "CGB", "CDG", "CDD", "CDS", "CDB", "CSG", "CSD", "CSS", "CSB", "CBG", "CBD", "CBS", "CBB")
QUANTITIES = ("ID", "GM", "GDS", "GMB", "VTH", "VDSAT", *MATRIX, "CAPBD", "CAPBS")
# A row or column of the capacitance matrix must sum to zero within this part of its largest entry.
CONSERVATION = 1e-5
TEMPERATURES = (0, 27, 85)
AXES = ("L", "VSB", "VGS", "VDS")
RECORD = "record.json"
# What the build finds in the values and writes into the record, which the present kit and grid
# do not give: the quantities that are positive at every point.
FOUND = ("positive",)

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
    return Path(folder) / device / f"{corner}_{temp}"


def old_table_path(path):
    """Where the single-file tables of format 2 and before stood."""
    return Path(path).with_name(f"{Path(path).name}.npz")


def folder_key(folder):
    """A table folder as the caches of tables and of values read from them name it, the same
    whether it is given as a relative path, an absolute one or not at all."""
    return str(Path(folder or DEFAULT_FOLDER).resolve())


def rebuild_command(device, corner, temp, folder=DEFAULT_FOLDER):
    command = f"artsize tables --device {device} --corner {corner} --temp {temp}"
    if Path(folder) != DEFAULT_FOLDER:
        command += f" --folder {folder}"
    return command


def record(device, corner, temp, grid, kit):
    return {
        "format": FORMAT,
        "device": device.name,
        "model": device.model,
        "finger_width_nm": device.finger_width,
        "diffusion": device.diffusion(1),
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


def render_deck(device, corner, temp, grid, kit):
    instances = _instances(device, grid)
    sweeps = [
        {"start": s.start / 1000, "stop": s.stop / 1000, "step": s.step / 1000, "file": f"sweep{k}.raw"}
        for k, s in enumerate(grid.vds)
    ]
    return deck_template("sweep.spice.j2").render(
        device=device,
        corner=corner,
        temp=temp,
        library=kit.library,
        width=f"{device.finger_width / 1000:g}",
        diffusion=device.diffusion_words(1),
        vsbs=[f"{vsb / 1000:g}" for vsb in grid.vsb],
        instances=instances,
        vectors=[vector(device, x["name"], q) for x in instances for q in PRINTED],
        vgs={"start": grid.vgs.start / 1000, "stop": grid.vgs.stop / 1000, "step": grid.vgs.step / 1000},
        sweeps=sweeps,
    )


def _raw_name(name):
    """A vector's name as we saved it: ngspice's raw file writes some device vectors as i(@m...) or v(@m...)."""
    match = re.fullmatch(r"[iv]\((@.*)\)", name)
    return match.group(1) if match else name


def parse_sweep(path, names, vgs, vds, sign):
    """Read one binary raw file of a dc sweep into an array of shape (names, vgs, vds), refusing
    anything short or odd. Points run with Vgs fastest."""
    path = Path(path)
    if not path.is_file():
        raise TableBuildError(f"{path}: ngspice wrote no output file")
    content = path.read_bytes()
    marker = content.find(b"Binary:\n")
    if marker < 0:
        raise TableBuildError(f"{path}: no binary data after the header")
    header = content[:marker].decode("ascii", errors="replace").splitlines()
    fields = dict(line.split(": ", 1) for line in header if ": " in line and not line.startswith("\t"))
    if fields.get("Flags", "").strip() != "real":
        raise TableBuildError(f"{path}: the header gives flags {fields.get('Flags')!r}, not real")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise TableBuildError(f"{path}: the header gives no whole numbers of variables and points") from None
    listed = [line.split("\t") for line in header[header.index("Variables:") + 1:]] if "Variables:" in header else []
    columns = {}
    for number, entry in enumerate(listed):
        if len(entry) != 4 or entry[1] != str(number):
            raise TableBuildError(f"{path}: variable line {number} reads {entry!r}")
        columns[_raw_name(entry[2])] = number
    if len(columns) != count or len(listed) != count:
        raise TableBuildError(f"{path}: {len(columns)} distinct variables listed where the header gives {count}")
    missing = [name for name in ("v(g)", "v(d)", *names) if name not in columns]
    if missing:
        raise TableBuildError(f"{path}: no vector {missing[0]}" + (f" and {len(missing) - 1} more" if len(missing) > 1 else ""))
    if points != len(vgs) * len(vds):
        raise TableBuildError(f"{path}: {points} points where the grid has {len(vgs) * len(vds)}")
    body = content[marker + len(b"Binary:\n"):]
    if len(body) != 8 * points * count:
        raise TableBuildError(f"{path}: {len(body)} bytes of data where {points} points of {count} variables need {8 * points * count}")
    data = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise TableBuildError(f"{path}: a value is not finite")
    gate = sign * data[:, columns["v(g)"]].reshape(len(vds), len(vgs))
    drain = sign * data[:, columns["v(d)"]].reshape(len(vds), len(vgs))
    if np.max(np.abs(gate - np.array(vgs)[None, :] / 1000)) > 1e-6:
        raise TableBuildError(f"{path}: the gate voltages are not the grid's")
    if np.max(np.abs(drain - np.array(vds)[:, None] / 1000)) > 1e-6:
        raise TableBuildError(f"{path}: the drain voltages are not the grid's")
    values = data[:, [columns[name] for name in names]].reshape(len(vds), len(vgs), len(names))
    return np.transpose(values, (2, 1, 0))


def quantities(printed):
    """Table quantities from the printed ones.

    The capacitance matrix is BSIM4's intrinsic one as ngspice prints it, CXY = dQX/dVY, with
    the overlap capacitances added where they belong. CGS and CGD alone are stored with the
    opposite sign, as positive capacitances, as the sizing has always read them. CAPBD and
    CAPBS are the junctions of one finger at the layout template's diffusion geometry."""
    gso, gdo, gbo = printed["cgso"], printed["cgdo"], printed["cgbo"]
    return {
        "ID": printed["id"],
        "GM": printed["gm"],
        "GDS": printed["gds"],
        "GMB": printed["gmbs"],
        "VTH": printed["vth"],
        "VDSAT": printed["vdsat"],
        "CGG": printed["cgg"] + gso + gdo + gbo,
        "CGS": -printed["cgs"] + gso,
        "CGD": -printed["cgd"] + gdo,
        "CGB": printed["cgb"] - gbo,
        "CDG": printed["cdg"] - gdo,
        "CDD": printed["cdd"] + gdo,
        "CDS": printed["cds"],
        "CDB": printed["cdb"],
        "CSG": printed["csg"] - gso,
        "CSD": printed["csd"],
        "CSS": printed["css"] + gso,
        "CSB": printed["csb"],
        "CBG": printed["cbg"] - gbo,
        "CBD": printed["cbd"],
        "CBS": printed["cbs"],
        "CBB": printed["cbb"] + gbo,
        "CAPBD": printed["capbd"],
        "CAPBS": printed["capbs"],
    }


def matrix(arrays):
    """The capacitance matrix of every point as dQX/dVY, terminals in the order g, d, s, b."""
    entry = {name: arrays[name] for name in MATRIX}
    entry["CGS"], entry["CGD"] = -arrays["CGS"], -arrays["CGD"]
    return np.stack([np.stack([entry[f"C{row}{column}"] for column in "GDSB"], axis=-1) for row in "GDSB"], axis=-2)


def check_matrix(arrays, source):
    """Refuse a table whose capacitance matrix does not sum to zero along every row and column.
    The rows sum to zero since only voltage differences count, and the columns since charge
    is conserved."""
    full = matrix(arrays)
    for axis, kind in ((-1, "row"), (-2, "column")):
        sums = np.abs(full.sum(axis=axis))
        scale = np.abs(full).max(axis=axis)
        bad = sums > CONSERVATION * scale
        if bad.any():
            where = np.argwhere(bad)[0]
            raise TableBuildError(f"{source}: the capacitance matrix's {kind} {'GDSB'[where[-1]]} sums to "
                                  f"{sums[tuple(where)]:.3g} F against entries up to {scale[tuple(where)]:.3g} F")


def collect(folder, device, grid):
    """All printed vectors of a finished run, as arrays of shape (L, Vsb, Vgs, Vds)."""
    instances = _instances(device, grid)
    names = [vector(device, x["name"], q) for x in instances for q in PRINTED]
    sign = -1 if device.polarity == "p" else 1
    vgs = grid.vgs.values()
    parts = [
        parse_sweep(Path(folder) / f"sweep{k}.raw", names, vgs, sweep.values(), sign)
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


def remove_table(path):
    path = Path(path)
    if path.is_dir() and not path.is_symlink():
        shutil.rmtree(path)
    elif path.exists() or path.is_symlink():
        path.unlink()


def write_table(path, arrays, table_record):
    """Write one table as a folder of one .npy file per array and its record, to which we add
    the quantities that are positive at every point.

    The folder is written under a temporary name and renamed into place, so that a failed
    build never leaves a table behind. The record is written last."""
    path = Path(path)
    table_record = {**table_record, "positive": [name for name in QUANTITIES if name in arrays and np.all(arrays[name] > 0)]}
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{path.name}.{os.getpid()}.tmp")
    remove_table(temporary)
    try:
        temporary.mkdir()
        for name, values in arrays.items():
            np.save(temporary / f"{name}.npy", np.ascontiguousarray(values, dtype=np.float64), allow_pickle=False)
        (temporary / RECORD).write_text(json.dumps(table_record, sort_keys=True, indent=1) + "\n")
        remove_table(path)
        os.rename(temporary, path)
    finally:
        remove_table(temporary)


def read_record(path):
    path = Path(path)
    try:
        stored = json.loads((path / RECORD).read_text())
    except (OSError, ValueError) as error:
        raise TableError(f"{path}: not a table folder ({error})") from None
    if not isinstance(stored, dict):
        raise TableError(f"{path}: its {RECORD} holds no record")
    return stored


def open_array(path, name):
    """One array of a table, memory-mapped, so that only the values read are loaded."""
    file = Path(path) / f"{name}.npy"
    try:
        values = np.load(file, mmap_mode="r", allow_pickle=False)
    except (OSError, ValueError, EOFError) as error:
        raise TableError(f"{file}: not an array file ({error})") from None
    if values.dtype != np.float64:
        raise TableError(f"{file}: its values are {values.dtype}, not float64")
    return values


def read_axes(path):
    """The axes of a table, with every quantity's file checked for the grid's shape.

    Only the headers of the quantities' files are read. A file cut short fails, since numpy
    cannot map more than the file holds."""
    axes = {}
    for axis in AXES:
        values = open_array(path, axis)
        if values.ndim != 1:
            raise TableError(f"{Path(path) / axis}.npy: an axis of shape {values.shape}")
        axes[axis] = np.array(values)
    shape = tuple(len(axes[axis]) for axis in AXES)
    for name in QUANTITIES:
        if open_array(path, name).shape != shape:
            raise TableError(f"{Path(path) / name}.npy: not of the grid's shape {shape}")
    return axes


def positive(stored):
    """The quantities that the record says are positive at every point."""
    names = stored.get("positive")
    if not isinstance(names, list) or not set(names) <= set(QUANTITIES):
        raise TableError(f"{stored.get('device')} at {stored.get('corner')}, {stored.get('temp')} C: "
                         "its record lists no quantities positive at every point")
    return set(names)


def _up_to_date(path, expected):
    try:
        stored = read_record(path)
        read_axes(path)
        positive(stored)
    except TableError:
        return False
    return {key: value for key, value in stored.items() if key not in FOUND} == expected


def build_table(device_name, corner, temp, grid=None, folder=DEFAULT_FOLDER, kit_name="sky130A", force=False):
    """Build one table. Returns (path, points, seconds, built)."""
    device = device_type(device_name)
    kit = find_kit(kit_name)
    grid = grid or standard_grid(device)
    for length in grid.lengths:
        device.check_length(length)
    path = table_path(folder, device.name, corner, temp)
    expected = record(device, corner, temp, grid, kit)
    remove_table(old_table_path(path))
    if path.exists() or path.is_symlink():
        if not force and _up_to_date(path, expected):
            return path, grid.points, 0.0, False
        remove_table(path)
    run_folder = Path(folder) / "runs" / f"{device.name}_{corner}_{temp}"
    deck = render_deck(device, corner, temp, grid, kit)
    check_diffusions(deck, f"the {device.name} sweep deck")
    seconds = run_ngspice(deck, run_folder)
    arrays = quantities(collect(run_folder, device, grid))
    check_matrix(arrays, run_folder)
    axes = {
        "L": np.array(grid.lengths) / 1000,
        "VSB": np.array(grid.vsb) / 1000,
        "VGS": np.array(grid.vgs.values()) / 1000,
        "VDS": np.array(grid.vds_values) / 1000,
    }
    write_table(path, {**axes, **arrays}, expected)
    for data in run_folder.glob("sweep*.raw"):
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
            except (TableError, NgspiceError) as error:
                failures.append(str(error))
                out(f"tables {count}/{len(work)} {device} {corner} {temp} C failed: {error}")
                continue
            paths.append(path)
            state = f"{seconds:.1f} s" if built else "up to date"
            out(f"tables {count}/{len(work)} {device} {corner} {temp} C {points} points {state}")
    if failures:
        raise TableBuildError(f"{len(failures)} of {len(work)} tables failed; first: {failures[0]}")
    return sorted(paths)
