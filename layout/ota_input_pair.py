"""OTA input pair M1/M2, common centroid in two rows, ABBA over BAAB."""

import argparse
import sys
from pathlib import Path

import numpy as np
import laygo2.object.database as database
import laygo2.object.physical as physical

from artsize import centroid, cli
from artsize.circuit import load_sizes
from layout import LayoutError
from layout.export import write_gds
from layout.sky130 import grids, templates

CELL = "ota_input_pair"
FIRST, SECOND, DUMMY = "M1", "M2", "MD"

# met2 tracks, in track pitches from row 1's origin
ROW1_TOP_GATE, ROW1_FAR_GATE = 5, 6
CHANNEL = {"row1_outn": -1, "row1_outp": -2, "tail": -3, "row2_outp": -4, "row2_outn": -5}
ROW2_ORIGIN = -6
ROW2_NEAR_GATE, ROW2_FAR_GATE = -11, -12
RING_TOP, RING_BOTTOM = 8, -14
ROW1_STRIP, ROW2_STRIP = 1, -7  # tracks that cross each row's source/drain strips
ROW1_GATE_BAR, ROW2_GATE_BAR = 4, -10


def plan(sizes):
    """Groups of each row as (device, first column, fingers), and the fingers per group."""
    missing = [name for name in (FIRST, SECOND, DUMMY) if name not in sizes]
    if missing:
        raise LayoutError(f"the sizes file has no entry for {', '.join(missing)}")
    first, second, dummy = sizes[FIRST], sizes[SECOND], sizes[DUMMY]
    for name, device in ((FIRST, first), (SECOND, second), (DUMMY, dummy)):
        finger = templates.DEVICES[device.type]["finger_width"]
        if abs(device.finger_width * 1000 - finger) > 0.5:
            raise LayoutError(f"{name}: finger width {device.finger_width} um is not the "
                             f"template's {finger / 1000} um")
        if device.m != 1:
            raise LayoutError(f"{name}: m = {device.m}; the common-centroid layout draws fingers only")
    if (first.type, first.l, first.nf) != (second.type, second.l, second.nf):
        raise LayoutError(f"{FIRST} and {SECOND} differ; a common-centroid pair needs equal devices")
    if dummy.type != first.type or dummy.l != first.l:
        raise LayoutError(f"{DUMMY} must be the pair's device at the pair's length")
    if first.nf % 8:
        raise LayoutError(f"{FIRST}: nf = {first.nf}; two rows of ABBA need groups of an even finger count")
    if dummy.nf != 4:
        raise LayoutError(f"{DUMMY}: nf = {dummy.nf}; one dummy finger at each end of each row makes 4")
    group = first.nf // 4
    rows = []
    for order in ((FIRST, SECOND, SECOND, FIRST), (SECOND, FIRST, FIRST, SECOND)):
        row = [(DUMMY, 0, 1)] + [(name, 1 + i * group, group) for i, name in enumerate(order)]
        rows.append(row + [(DUMMY, 1 + 4 * group, 1)])
    return rows, group


def generate(sizes):
    rows, group = plan(sizes)
    device = sizes[FIRST]
    length = int(round(device.l * 1000))
    last = 2 + 4 * group  # last source/drain column
    place = grids.mos_placement(length)
    m1m2 = grids.met1_met2(length)
    m3m2 = grids.met3_met2(length)
    pitch = templates.gate_pitch(length)
    track = grids.TRACK
    dsn = database.Design(name=CELL, libname="artsize")

    # devices
    # We mirror row 2 below row 1 so that both rows share one met2 channel for sources and drains.
    for index, (row, transform, origin) in enumerate(((rows[0], "R0", 0), (rows[1], "MX", ROW2_ORIGIN))):
        for name, column, fingers in row:
            tile = templates.mos.generate(
                name=f"row{index + 1}_{name}_{column}", transform=transform,
                params={"device_type": device.type, "nf": fingers, "l": length, "device": name})
            dsn.place(inst=tile, grid=place, mn=[column, origin])

    # sources to the tail track, through both rows
    sources = sorted({column for row in rows for name, start, fingers in row if name != DUMMY
                      for column in range(start, start + fingers + 1, 2)}
                     | {0, 1, last - 1, last})
    for column in sources:
        dsn.route(grid=m1m2, mn=[[column, ROW1_STRIP], [column, CHANNEL["tail"]], [column, ROW2_STRIP]],
                  via_tag=[False, True, False])
    dsn.route(grid=m1m2, mn=[[0, CHANNEL["tail"]], [last, CHANNEL["tail"]]])

    # drains, M1 to outn and M2 to outp
    output = {FIRST: "outn", SECOND: "outp"}
    spans = {}
    for index, (row, strip) in enumerate(((rows[0], ROW1_STRIP), (rows[1], ROW2_STRIP))):
        for name, start, fingers in row:
            if name == DUMMY:
                continue
            key = f"row{index + 1}_{output[name]}"
            for column in range(start + 1, start + fingers, 2):
                dsn.route(grid=m1m2, mn=[[column, strip], [column, CHANNEL[key]]], via_tag=[False, True])
                spans.setdefault(key, []).append(column)
    strap = {"outn": -1, "outp": last + 1}
    for key, columns in spans.items():
        net = key.split("_")[1]
        ends = sorted(columns + [strap[net]])
        dsn.route(grid=m1m2, mn=[[ends[0], CHANNEL[key]], [ends[-1], CHANNEL[key]]])
    for net, column in strap.items():
        dsn.route(grid=m1m2, mn=[[column, CHANNEL[f"row1_{net}"]], [column, CHANNEL[f"row2_{net}"]]],
                  via_tag=[True, True])

    # gates, M1 on inp and M2 on inn
    gate_net = {FIRST: "inp", SECOND: "inn"}
    tracks = {("inp", 1): ROW1_TOP_GATE, ("inn", 1): ROW1_FAR_GATE,
              ("inp", 2): ROW2_NEAR_GATE, ("inn", 2): ROW2_FAR_GATE}
    bars = {1: ROW1_GATE_BAR, 2: ROW2_GATE_BAR}
    gate_strap = {"inp": -2, "inn": last + 2}
    for index, row in enumerate(rows, start=1):
        for name, start, fingers in row:
            if name == DUMMY:
                continue
            centre = start + fingers // 2
            gate_track = tracks[(gate_net[name], index)]
            dsn.route(grid=m1m2, mn=[[centre, bars[index]], [centre, gate_track]], via_tag=[False, True])

    # gate tracks, met3 straps at the sides
    for net, column in gate_strap.items():
        for index in (1, 2):
            gate_track = tracks[(net, index)]
            centres = [start + fingers // 2 for name, start, fingers in rows[index - 1] if gate_net.get(name) == net]
            ends = sorted(centres + [column])
            dsn.route(grid=m1m2, mn=[[ends[0], gate_track], [ends[-1], gate_track]])
        dsn.route(grid=m3m2, mn=[[column, tracks[(net, 1)]], [column, tracks[(net, 2)]]],
                  via_tag=[True, True])

    # guard ring, p+ tied to vss
    ring = guard_ring(dsn, place, -3, last + 3, RING_BOTTOM, RING_TOP, pitch, track)

    # dummy gates to the ring
    for vinst in dsn.virtual_instances.values():
        if (vinst.params or {}).get("device") != DUMMY:
            continue
        (x0, y0), (x1, y1) = np.sort(np.asarray(vinst.pins["G"].xy), axis=0)
        if x0 < last * pitch / 2:
            x0 = ring["left"]
        else:
            x1 = ring["right"]
        dsn.append(physical.Rect(xy=[[x0, y0], [x1, y1]], layer=["met1", "drawing"]))

    # ports
    grids.port(dsn, "tail", "met2", [[0, CHANNEL["tail"] * track], [last * pitch, CHANNEL["tail"] * track]])
    grids.port(dsn, "outn", "met1", [[-pitch, CHANNEL["row2_outn"] * track], [-pitch, CHANNEL["row1_outn"] * track]])
    grids.port(dsn, "outp", "met1", [[strap["outp"] * pitch, CHANNEL["row2_outp"] * track],
                               [strap["outp"] * pitch, CHANNEL["row1_outp"] * track]])
    for net, column in gate_strap.items():
        grids.port(dsn, net, "met3", [[column * pitch, tracks[(net, 2)] * track], [column * pitch, tracks[(net, 1)] * track]])
    grids.port(dsn, "vss", "met1", ring["top"])
    return dsn


def guard_ring(dsn, place, left, right, bottom, top, pitch, track):
    """Four tap segments around the block; corners overlap on bare tap and metal only."""
    half = templates.TAP_WIDTH // 2
    corner = half + 200
    width, height = (right - left) * pitch, (top - bottom) * track
    for name, row in (("ring_bottom", bottom), ("ring_top", top)):
        dsn.place(inst=templates.tap.generate(name=name, params={"length": width, "extension": half}),
                  grid=place, mn=[left, row])
    for name, column in (("ring_left", left), ("ring_right", right)):
        segment = templates.tap.generate(
            name=name, params={"length": height - 2 * corner, "extension": corner, "vertical": True})
        segment.xy = np.array([column * pitch, bottom * track + corner])
        dsn.append(segment)
    return {"left": left * pitch, "right": right * pitch,
            "top": [[left * pitch, top * track], [right * pitch, top * track]]}


def finger_pitch(sizes):
    """The gate pitch in um that the fingers are drawn on."""
    return templates.gate_pitch(int(round(sizes[FIRST].l * 1000))) / 1000


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--sizes", default="design/ota/sizes.json")
    parser.add_argument("--out", default=f"build/gds/{CELL}.gds")
    parser.add_argument("--check", metavar="GDS", help="run the common-centroid check on GDS instead of drawing")
    args = parser.parse_args(argv)
    sizes = load_sizes(args.sizes)
    if args.check:
        return centroid.main([args.check, "--cell", CELL, "--pitch", str(finger_pitch(sizes)),
                              "--first", FIRST, "--second", SECOND, "--dummy", DUMMY])
    Path(args.out).unlink(missing_ok=True)
    write_gds(generate(sizes), args.out)
    return 0


if __name__ == "__main__":
    sys.exit(cli.run(main))
