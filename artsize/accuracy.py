import argparse
import math
import os
import statistics
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from functools import partial
from pathlib import Path

import numpy as np

from artsize import cli
from artsize.devices import DEVICES, device_type
from artsize.kit import find_kit
from artsize.lookup import AmbiguousLookupError, OutOfTableError, lookup, table
from artsize.ngspice import run_ngspice
from artsize.tables import TableError

MEDIAN_LIMIT = 0.01
WORST_LIMIT = 0.05
VGS_LIMIT = 0.005
RATIOS = ("ID_W", "GM_ID", "GM_GDS", "FT")
SWEEP = 30  # mV either side of the looked-up Vgs, in 1 mV steps
PRINTED = ("id", "gm", "gds", "cgg", "cgso", "cgdo")


class AccuracyError(TableError):
    pass


@dataclass
class Point:
    l: float
    vds: float
    vsb: float
    gm_id: float
    vgs: float = 0.0
    predicted: dict = None


def draw_points(device_name, count, seed, corner="tt", temp=27, folder=None):
    """Random points off every grid axis, each inside the table and inside its gm/ID range."""
    device = device_type(device_name)
    data = table(device_name, corner, temp, folder)
    generator = np.random.default_rng(seed)
    low, high = min(device.table_lengths) / 1000, max(device.table_lengths) / 1000
    points = []
    for _ in range(100 * count):
        if len(points) == count:
            break
        l = float(math.exp(generator.uniform(math.log(low), math.log(high))))
        vds = float(generator.uniform(0.1, 1.5))
        vsb = float(generator.uniform(0.0, 1.4))
        gm_id = float(generator.uniform(5.0, 20.0))
        try:
            _, curve = data.gm_id_range(l, vds, vsb)
        except OutOfTableError as error:
            if error.axis.startswith("L"):
                continue
            raise
        if not curve[-1] < gm_id < curve[0]:
            continue
        point = Point(l, vds, vsb, gm_id)
        try:
            point.vgs = lookup(device_name, "VGS", gm_id=gm_id, l=l, vds=vds, vsb=vsb, corner=corner, temp=temp, folder=folder)
        except (OutOfTableError, AmbiguousLookupError):
            continue
        point.predicted = {
            ratio: lookup(device_name, ratio, gm_id=gm_id, l=l, vds=vds, vsb=vsb, corner=corner, temp=temp, folder=folder)
            for ratio in RATIOS
        }
        points.append(point)
    if len(points) < count:
        raise AccuracyError(f"{device_name}: only {len(points)} of {count} random points fall inside the table")
    return points


def deck(device_name, points, corner, temp, kit):
    """One deck for all points: each device has its own sources, and one source sweeps every gate."""
    device = device_type(device_name)
    sign = -1 if device.polarity == "p" else 1
    width = device.finger_width / 1000
    lines = [
        f"* {device.name} operating points at {corner}, {temp} C, written by artsize.accuracy",
        f".lib {kit.library} {corner}",
        ".option wnflag=1",
        f".temp {temp}",
        "vsweep sweep 0 0",
    ]
    for i, point in enumerate(points):
        lines += [
            f"vg{i} g{i} sweep {sign * point.vgs:.9f}",
            f"vd{i} d{i} 0 {sign * point.vds:.9f}",
            f"vb{i} b{i} 0 {-sign * point.vsb:.9f}",
            f"x{i} d{i} g{i} 0 b{i} {device.model} w={width:g} l={point.l:.6f} nf=1",
        ]
    vectors = [f"@m.x{i}.{device.instance}[{name}]" for i in range(len(points)) for name in PRINTED]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=9"]
    lines += [f"save {vector}" for vector in vectors]
    lines += [f"dc vsweep {-sign * SWEEP / 1000} {sign * SWEEP / 1000} {sign / 1000}", "wrdata operating.txt " + " ".join(vectors)]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), vectors


def read_operating(path, vectors, count):
    """The swept table of every device: an array of shape (rows, vectors). Anything odd fails."""
    path = Path(path)
    if not path.is_file():
        raise AccuracyError(f"{path}: ngspice wrote no operating points")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["v-sweep", *vectors]:
        raise AccuracyError(f"{path}: line 1 is not the expected header")
    if len(lines) - 1 != count:
        raise AccuracyError(f"{path}: {len(lines) - 1} rows where the sweep has {count}")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError:
        raise AccuracyError(f"{path}: a line does not parse as numbers") from None
    if data.ndim != 2 or data.shape[1] != len(vectors) + 1 or not np.all(np.isfinite(data)):
        raise AccuracyError(f"{path}: the rows are not all {len(vectors) + 1} finite numbers")
    return data[:, 1:]


def errors(points, data, width):
    """Relative errors of each ratio and the Vgs error, per point.

    gm/ID is compared at the looked-up Vgs. ID/W, gm/gds and fT are compared where the simulated
    gm/ID equals the asked one, which is also where the Vgs error is measured.
    """
    offsets = np.arange(-SWEEP, SWEEP + 1) / 1000
    rows = []
    for i, point in enumerate(points):
        column = {name: np.abs(data[:, i * len(PRINTED) + k]) for k, name in enumerate(PRINTED)}
        gm_id = column["gm"] / column["id"]
        centre = SWEEP
        row = {"gm_id_error": gm_id[centre] / point.gm_id - 1}
        above = gm_id > point.gm_id
        crossing = np.flatnonzero(above[:-1] != above[1:])
        if crossing.size != 1:
            row.update({"vgs_error": math.inf, "ID_W": math.inf, "GM_GDS": math.inf, "FT": math.inf})
            rows.append(row)
            continue
        k = int(crossing[0])
        share = (point.gm_id - gm_id[k]) / (gm_id[k + 1] - gm_id[k])
        at = {name: values[k] + share * (values[k + 1] - values[k]) for name, values in column.items()}
        simulated = {
            "ID_W": at["id"] / width,
            "GM_GDS": at["gm"] / at["gds"],
            "FT": at["gm"] / (2 * math.pi * (at["cgg"] + at["cgso"] + at["cgdo"])),
        }
        row["vgs_error"] = offsets[k] + share * (offsets[k + 1] - offsets[k])
        for ratio, value in simulated.items():
            row[ratio] = point.predicted[ratio] / value - 1
        rows.append(row)
    return rows


def verdict(rows):
    """Misses against the limits: 1% median and 5% worst for each ratio, and 5 mV for Vgs."""
    if not rows:
        raise AccuracyError("no points to judge")
    misses = []
    columns = {"ID_W": "ID_W", "GM_ID": "gm_id_error", "GM_GDS": "GM_GDS", "FT": "FT"}
    for ratio, key in columns.items():
        values = [abs(row[key]) for row in rows]
        if any(math.isnan(value) for value in values):
            raise AccuracyError(f"{ratio}: an error is not a number")
        median, worst = statistics.median(values), max(values)
        if median > MEDIAN_LIMIT:
            misses.append(f"{ratio} median error {median:.2%} is over {MEDIAN_LIMIT:.0%}")
        if worst > WORST_LIMIT:
            misses.append(f"{ratio} worst error {worst:.2%} is over {WORST_LIMIT:.0%}")
    vgs = [abs(row["vgs_error"]) for row in rows]
    if any(math.isnan(value) for value in vgs):
        raise AccuracyError("Vgs: an error is not a number")
    if max(vgs) > VGS_LIMIT:
        misses.append(f"Vgs worst error {max(vgs) * 1000:.2f} mV is over {VGS_LIMIT * 1000:.0f} mV")
    return misses


def simulate(device_name, points, corner, temp, folder):
    text, vectors = deck(device_name, points, corner, temp, find_kit())
    run_ngspice(text, folder)
    return read_operating(Path(folder) / "operating.txt", vectors, 2 * SWEEP + 1)


def report(device_name, points, rows):
    lines = [f"{device_name}: {len(points)} points, errors of the lookup against ngspice"]
    lines.append(f"{'L um':>7} {'Vds V':>6} {'Vsb V':>6} {'gm/ID':>6} {'ID/W %':>8} {'gm/ID %':>8} {'gm/gds %':>9} {'fT %':>7} {'Vgs mV':>7}")
    for point, row in zip(points, rows):
        lines.append(
            f"{point.l:7.3f} {point.vds:6.3f} {point.vsb:6.3f} {point.gm_id:6.2f} {100 * row['ID_W']:8.3f} "
            f"{100 * row['gm_id_error']:8.3f} {100 * row['GM_GDS']:9.3f} {100 * row['FT']:7.3f} {1000 * row['vgs_error']:7.3f}"
        )
    for ratio, key in {"ID_W": "ID_W", "GM_ID": "gm_id_error", "GM_GDS": "GM_GDS", "FT": "FT"}.items():
        values = [abs(row[key]) for row in rows]
        lines.append(f"{ratio}: median {statistics.median(values):.3%}, worst {max(values):.3%}")
    lines.append(f"Vgs: worst {1000 * max(abs(row['vgs_error']) for row in rows):.3f} mV")
    return "\n".join(lines)


def check(device_name, count, seed, corner="tt", temp=27, folder=None, run_folder="build/accuracy"):
    points = draw_points(device_name, count, seed, corner, temp, folder)
    data = simulate(device_name, points, corner, temp, Path(run_folder) / f"{device_name}_{corner}_{temp}")
    rows = errors(points, data, device_type(device_name).finger_width / 1000)
    return points, rows, verdict(rows)


def _check_device(arguments, name):
    points, rows, misses = check(name, arguments.points, arguments.seed, arguments.corner, arguments.temp, arguments.folder)
    text = report(name, points, rows) + "".join(f"\nMISS {name}: {miss}" for miss in misses)
    return text, bool(misses)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="artsize accuracy", description="Table lookups against direct ngspice operating points.")
    parser.add_argument("--device", nargs="+", default=list(DEVICES))
    parser.add_argument("--points", type=int, default=20)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=int, default=27)
    parser.add_argument("--folder", default=None)
    parser.add_argument("--jobs", type=int, default=None, help="devices checked at once; the cores present by default")
    arguments = parser.parse_args(argv)
    for name in arguments.device:
        device_type(name)
    jobs = min(arguments.jobs or len(os.sched_getaffinity(0)), len(arguments.device))
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(partial(_check_device, arguments), arguments.device))
    for text, _ in results:
        print(text)
    return 1 if any(failed for _, failed in results) else 0


if __name__ == "__main__":
    raise SystemExit(cli.run(main))
