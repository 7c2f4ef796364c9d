import argparse
import math
import os
import statistics
import time
from pathlib import Path

from artsize import cli
from artsize.devices import device_type
from artsize.kit import find_kit
from artsize.ngspice import run_ngspice
from artsize.tables import BENCH_GRID, build_table

DEVICE = "nfet_01v8_lvt"
CORNER = "tt"
TEMP = 27
TARGET = 1.5
FOLDER = Path("build/bench-tables")

LOAD_DECK = """\
* One {model} operating point, written by artsize benchmark
.lib {library} {corner}
.option wnflag=1
.temp {temp}
vg g 0 0.9
vd d 0 0.9
x1 d g 0 0 {model} w={width:g} l=0.5 nf=1

.control
set num_threads=1
op
.endc
.end
"""


def report(table_seconds, load_seconds):
    """The benchmark's verdict on one pair of times, as printed lines."""
    for name, seconds in (("table build", table_seconds), ("model load", load_seconds)):
        if not math.isfinite(seconds) or seconds <= 0:
            raise ValueError(f"{name} time is {seconds} s; it must be a positive number of seconds")
    ratio = table_seconds / load_seconds
    verdict = "met" if ratio <= TARGET else "not met"
    return [
        f"table build {table_seconds:.2f} s",
        f"model load {load_seconds:.2f} s",
        f"ratio {ratio:.3f} (table build over model load)",
        f"target ratio at most {TARGET}: {verdict}",
    ]


def build_step(folder):
    """Build the reference table. Returns (ngspice seconds, whole step seconds)."""
    start = time.monotonic()
    _, _, ngspice_seconds, _ = build_table(DEVICE, CORNER, TEMP, grid=BENCH_GRID, folder=folder / "table", force=True)
    return ngspice_seconds, time.monotonic() - start


def load_step(folder):
    """Load the same model library and solve one operating point. Returns (ngspice seconds, whole step seconds)."""
    start = time.monotonic()
    device = device_type(DEVICE)
    deck = LOAD_DECK.format(
        model=device.model,
        library=find_kit().library,
        corner=CORNER,
        temp=TEMP,
        width=device.finger_width / 1000,
    )
    ngspice_seconds = run_ngspice(deck, folder / "load")
    return ngspice_seconds, time.monotonic() - start


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m artsize.benchmark", description="Time one table build against one bare model load, on one core.")
    parser.add_argument("--repeat", type=int, default=1, help="pairs of runs; the median is reported")
    parser.add_argument("--folder", type=Path, default=FOLDER)
    arguments = parser.parse_args(argv)
    if arguments.repeat < 1:
        parser.error("--repeat must be at least 1")

    # The ngspice runs inherit this pinning, so both steps run on the same single core.
    core = min(os.sched_getaffinity(0))
    os.sched_setaffinity(0, {core})
    print(f"{DEVICE} {CORNER} {TEMP} C, {BENCH_GRID.points} points, on core {core}")

    tables, loads = [], []
    for count in range(1, arguments.repeat + 1):
        table_ngspice, table_seconds = build_step(arguments.folder)
        load_ngspice, load_seconds = load_step(arguments.folder)
        tables.append(table_seconds)
        loads.append(load_seconds)
        print(
            f"run {count} of {arguments.repeat}: table build {table_seconds:.2f} s (ngspice {table_ngspice:.2f} s, "
            f"outside ngspice {table_seconds - table_ngspice:.2f} s), model load {load_seconds:.2f} s "
            f"(ngspice {load_ngspice:.2f} s), ratio {table_seconds / load_seconds:.3f}"
        )
    if arguments.repeat > 1:
        print(f"median of {arguments.repeat} runs:")
    for line in report(statistics.median(tables), statistics.median(loads)):
        print(line)
    return 0


if __name__ == "__main__":
    raise SystemExit(cli.run(main))
