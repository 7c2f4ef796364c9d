import math
import os
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import numpy as np
from matplotlib import colormaps
from matplotlib.figure import Figure

from artsize.lookup import Table

DEFAULT_FOLDER = Path("build/plots")
DECADES = 6


def default_path(device, corner, temp):
    return DEFAULT_FOLDER / f"{device}_{corner}_{temp}.png"


def charts(table, l, vds, vsb):
    """The design figures of one length along the Vgs nodes where gm/ID falls monotonically."""
    nodes, gm_id = table.gm_id_range(l, vds, vsb)
    start = int(np.flatnonzero(table.axes["VGS"] == nodes[0])[0])
    part = slice(start, start + len(nodes))
    curve = {name: values[part] for name, values in table.curves(("ID", "GM", "GDS", "CGG"), l, vds, vsb).items()}
    return {
        "VGS": nodes,
        "GM_ID": gm_id,
        "GM_GDS": curve["GM"] / curve["GDS"],
        "FT": curve["GM"] / (2 * math.pi * curve["CGG"]),
        "ID_W": curve["ID"] / table.width,
    }


def plot_device(device, corner, temp, vds, vsb, folder, out=None):
    """Draw gm/gds, fT and ID/W against gm/ID and gm/ID against Vgs at every table length. Returns the PNG's path."""
    table = Table(device, corner, temp, folder)
    out = Path(out) if out else default_path(table.device.name, corner, temp)
    sign = "|" if table.device.polarity == "p" else ""
    lengths = table.axes["L"]
    colors = colormaps["viridis"](np.linspace(0, 0.9, len(lengths)))

    figure = Figure(figsize=(11, 8.5), layout="constrained")
    axes = figure.subplots(2, 2)
    (by_vgs, gain), (speed, density) = axes
    for l, color in zip(lengths, colors):
        chart = charts(table, float(l), vds, vsb)
        label = f"{l:g} um"
        by_vgs.plot(chart["VGS"], chart["GM_ID"], color=color, label=label)
        gain.plot(chart["GM_ID"], chart["GM_GDS"], color=color, label=label)
        speed.plot(chart["GM_ID"], chart["FT"] / 1e9, color=color, label=label)
        density.plot(chart["GM_ID"], chart["ID_W"], color=color, label=label)

    by_vgs.set_xlabel(f"{sign}Vgs{sign} (V)")
    by_vgs.set_ylabel("gm/ID (1/V)")
    by_vgs.set_title("gm/ID against Vgs")
    gain.set_ylabel("gm/gds (V/V)")
    gain.set_yscale("log")
    gain.set_title("Intrinsic gain")
    speed.set_ylabel("fT = gm / (2 pi Cgg) (GHz)")
    speed.set_yscale("log")
    speed.set_title("Transit frequency")
    density.set_ylabel("ID/W (A/um)")
    density.set_yscale("log")
    density.set_title("Current density")
    for chart in (gain, speed, density):
        chart.set_xlabel("gm/ID (1/V)")
    # Near the peak of gm/ID the current falls by many decades for a small step in gm/ID,
    # so the current and speed axes stop a fixed number of decades below their top.
    for chart in (speed, density):
        top = max(line.get_ydata().max() for line in chart.get_lines())
        chart.set_ylim(top * 10 ** -DECADES, top * 2)
    for chart in axes.flat:
        chart.grid(True, which="major", alpha=0.5)
        chart.grid(True, which="minor", alpha=0.15)
    handles, labels = by_vgs.get_legend_handles_labels()
    figure.legend(handles, labels, title="L", loc="outside right center")
    figure.suptitle(
        f"{table.device.name} at {corner}, {temp} C, {sign}Vds{sign} = {vds:g} V, {sign}Vsb{sign} = {vsb:g} V, "
        f"W = {table.width:g} um per finger, kit {table.record['kit']}"
    )

    out.parent.mkdir(parents=True, exist_ok=True)
    temporary = out.with_name(f".{out.stem}.{os.getpid()}.tmp.png")
    try:
        with open(temporary, "wb") as handle:
            figure.savefig(handle, format="png", dpi=110)
        os.replace(temporary, out)
    finally:
        temporary.unlink(missing_ok=True)
    return out
