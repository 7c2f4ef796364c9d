"""Writes good.spice, good.raw, si_diffusion.spice and the garbled sweep files of this folder:
python3 write_cases.py [FOLDER].

good.raw is what ngspice writes from good.spice, so this needs ngspice and the kit."""
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

from artsize.devices import DEVICES
from artsize.kit import find_kit
from artsize.tables import Grid, Sweep, render_deck

GRID = Grid(lengths=(500,), vsb=(0,), vgs=Sweep(0, 500, 500), vds=(Sweep(0, 500, 500),))
MARKER = b"Binary:\n"


def good_files():
    deck = render_deck(DEVICES["nfet_01v8_lvt"], "tt", 27, GRID, find_kit())
    with tempfile.TemporaryDirectory() as folder:
        (Path(folder) / "good.spice").write_text(deck)
        subprocess.run(["ngspice", "-b", "good.spice"], cwd=folder, check=True, capture_output=True, timeout=300)
        raw = (Path(folder) / "sweep0.raw").read_bytes()
    return deck, raw


def split(raw):
    marker = raw.index(MARKER)
    header = raw[:marker].decode("ascii").split("\n")[:-1]
    count = int(next(line for line in header if line.startswith("No. Variables:")).split(":")[1])
    return header, np.frombuffer(raw[marker + len(MARKER):], dtype="<f8").reshape(-1, count).copy()


def join(header, data):
    return ("\n".join(header) + "\n").encode("ascii") + MARKER + data.astype("<f8").tobytes()


def column(header, name):
    return next(int(line.split("\t")[1]) for line in header if line.startswith("\t") and name in line.split("\t")[2])


def replaced(header, old, new):
    return [line.replace(old, new) for line in header]


def garbled(raw):
    header, data = split(raw)
    current, gm = column(header, "[id]"), column(header, "[gm]")
    gate = column(header, "v(g)")
    nan = data.copy()
    nan[3, current] = np.nan
    wrong_gate = data.copy()
    wrong_gate[1::2, gate] = 0.45
    frozen = data.copy()
    frozen[:, current] = data[-1, current]
    renamed = [line.replace("[gm]", "[gx]") if line.startswith(f"\t{gm}\t") else line for line in header]
    shifted = [line.replace(f"\t{gm}\t", "\t7\t") if line.startswith(f"\t{gm}\t") else line for line in header]
    return {
        "cut_short.raw": raw[:-100],
        "row_missing.raw": join(replaced(header, "No. Points: 4", "No. Points: 3"), data[:3]),
        "complex.raw": join(replaced(header, "Flags: real", "Flags: complex"), data),
        "missing_vector.raw": join(renamed, data),
        "variables_garbled.raw": join(shifted, data),
        "nan.raw": join(header, nan),
        "wrong_gate.raw": join(header, wrong_gate),
        "frozen_id.raw": join(header, frozen),
    }


def write(folder):
    folder = Path(folder)
    deck, raw = good_files()
    (folder / "good.spice").write_text(deck)
    (folder / "si_diffusion.spice").write_text(deck.replace("ad=0.375 as=0.375 pd=2 ps=2", "ad=0.375p as=0.375p pd=2u ps=2u"))
    (folder / "good.raw").write_bytes(raw)
    for name, content in garbled(raw).items():
        (folder / name).write_bytes(content)


if __name__ == "__main__":
    write(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parent)
