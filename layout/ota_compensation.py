"""One side's Miller branch, Cc as a 2 x 2 array of MIM units in series with the nulling resistor Rz."""

import argparse
import sys
from pathlib import Path

import numpy as np
import laygo2.object.database as database
import laygo2.object.physical as physical

from artsize import cli
from artsize.circuit import load_sizes
from layout import LayoutError
from layout.export import write_gds
from layout.sky130 import grids, rules, templates

CELL = "ota_compensation"
CAPACITOR, RESISTOR = "Cc", "Rz"
UNIT_SPACE = 1500
STACK_CLEARANCE = 1400  # via stack met3 to the bottom plate, past capm.2b and the 1.34 um capm rule
TIE_GAP = 1000
MET4_STRAP = 800


def check(sizes):
    missing = [name for name in (CAPACITOR, RESISTOR) if name not in sizes]
    if missing:
        raise LayoutError(f"the sizes file has no entry for {', '.join(missing)}")
    cap, res = sizes[CAPACITOR], sizes[RESISTOR]
    if cap.type != "cap_mim_m3_1" or cap.m != 4:
        raise LayoutError(f"{CAPACITOR}: the layout draws four cap_mim_m3_1 units, not {cap.m} of {cap.type}")
    if not res.type.startswith("res_high_po_") or res.m != 1:
        raise LayoutError(f"{RESISTOR}: the layout draws one res_high_po, not {res.m} of {res.type}")
    return cap, res


def nm(um):
    return templates.snap(um * 1000)


def generate(sizes):
    cap, res = check(sizes)
    unit_width, unit_length = nm(cap.w), nm(cap.l)
    dsn = database.Design(name=CELL, libname="artsize")

    # capacitor array on one bottom plate
    step_x, step_y = unit_width + UNIT_SPACE, unit_length + UNIT_SPACE
    units = []
    for i in range(2):
        for j in range(2):
            unit = templates.mim.generate(name=f"cc_{i}{j}", params={"w": unit_width, "l": unit_length})
            unit.xy = np.array([i * step_x, j * step_y])
            dsn.append(unit)
            units.append(unit)
    enclosure = rules.CAPM_MET3_ENCLOSURE
    right, top = step_x + unit_width + enclosure, step_y + unit_length + enclosure
    dsn.append(physical.Rect(xy=[[-enclosure, -enclosure], [right, top]], layer=["met3", "drawing"]))
    pads = np.array([np.sort(np.asarray(unit.pins["TOP"].xy), axis=0) for unit in units])
    top_plate = [pads[:, 0].min(axis=0), pads[:, 1].max(axis=0)]
    dsn.append(physical.Rect(xy=top_plate, layer=["met4", "drawing"]))

    # nulling resistor beside the array
    width = res.type.rsplit("_", 1)[1]
    length = nm(res.l)
    params = {"width": width, "l": length}
    x0, _, x1, _ = templates.resistor_extent(params)
    stack_half = rules.VIA3 // 2 + rules.MET3_VIA3_ENCLOSURE
    rz_x = templates.snap(right + STACK_CLEARANCE + max(stack_half, -x0))
    rz_y = templates.snap(top / 2 - length)
    rz = templates.resistor.generate(name="rz", params=params)
    rz.xy = np.array([rz_x, rz_y])
    dsn.append(rz)

    # net mid, top plate to Rz
    plus = np.sort(np.asarray(rz.pins["PLUS"].xy), axis=0)
    stack_x, stack_y = int(plus.mean(axis=0)[0]), int(plus.mean(axis=0)[1])
    templates.via_stack(dsn, stack_x, stack_y, "met1", "met4")
    half = MET4_STRAP // 2
    dsn.append(physical.Rect(xy=[[int(top_plate[1][0]) - MET4_STRAP, stack_y - half],
                                 [stack_x + half, stack_y + half]], layer=["met4", "drawing"]))

    # body tie
    _, y_low, _, y_high = templates.resistor_extent(params)
    tie = templates.tap.generate(name="rz_tie", params={"length": y_high - y_low, "vertical": True})
    tie_x = rz_x + x1 + TIE_GAP + templates.TAP_WIDTH // 2
    tie.xy = np.array([tie_x, rz_y + y_low])
    dsn.append(tie)

    # ports
    grids.port(dsn, "a", "met3", [[-enclosure, top // 2], [0, top // 2]])
    minus = np.sort(np.asarray(rz.pins["MINUS"].xy), axis=0)
    grids.port(dsn, "b", "met1", [[stack_x, int(minus[0][1])], [stack_x, int(minus[1][1])]])
    grids.port(dsn, "vss", "met1", [[tie_x, rz_y + y_low], [tie_x, rz_y + y_high]])
    return dsn


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--sizes", default="design/ota/sizes.json")
    parser.add_argument("--out", default=f"build/gds/{CELL}.gds")
    args = parser.parse_args(argv)
    Path(args.out).unlink(missing_ok=True)
    write_gds(generate(load_sizes(args.sizes)), args.out)
    return 0


if __name__ == "__main__":
    sys.exit(cli.run(main))
