import argparse
import math
import os
import sys
from collections import Counter
from dataclasses import dataclass, field
from fractions import Fraction

import klayout.db as db

from artsize import cli

DEVICE_ATTRIBUTE = 1
DIFF_LAYER = (65, 20)
POLY_LAYER = (66, 20)
# The limit in both axes is one step of the SKY130 manufacturing grid, the least
# offset that a drawn layout can have.
GRID_UM = Fraction(5, 1000)
GDS_HEADER = b"\x00\x06\x00\x02"


class LayoutInputError(cli.InputError):
    pass


@dataclass(frozen=True)
class Gate:
    name: str
    x: Fraction
    y: Fraction
    area: Fraction
    bottom: Fraction
    top: Fraction


@dataclass
class CentroidResult:
    centroids: dict
    difference: tuple
    limit: Fraction
    pitch: Fraction
    rows: list
    failures: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.failures


def read_layout(gds_path):
    if not os.path.isfile(gds_path):
        raise LayoutInputError(f"{gds_path} does not exist.")
    with open(gds_path, "rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise LayoutInputError(f"{gds_path} is not a GDS file.")
    layout = db.Layout()
    try:
        layout.read(gds_path)
    except RuntimeError as error:
        raise LayoutInputError(f"{gds_path} could not be read: {error}")
    return layout


def contour_moments(points):
    """Twice the signed area, and six times the signed first moments, of a closed contour."""
    area2 = mx = my = 0
    for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]):
        cross = x0 * y1 - x1 * y0
        area2 += cross
        mx += (x0 + x1) * cross
        my += (y0 + y1) * cross
    return area2, mx, my


def gate_of(polygon, name, dbu):
    """The exact area and centroid of one gate polygon, holes taken out."""
    total = [0, 0, 0]
    contours = [list(polygon.each_point_hull())]
    contours += [list(polygon.each_point_hole(n)) for n in range(polygon.holes())]
    for index, contour in enumerate(contours):
        area2, mx, my = contour_moments([(p.x, p.y) for p in contour])
        sign = 1 if (area2 > 0) == (index == 0) else -1
        total = [t + sign * v for t, v in zip(total, (area2, mx, my))]
    area2, mx, my = total
    box = polygon.bbox()
    return Gate(name, Fraction(mx, 3 * area2) * dbu, Fraction(my, 3 * area2) * dbu,
                Fraction(area2, 2) * dbu * dbu, box.bottom * dbu, box.top * dbu)


def gates(layout, top, names, failures):
    dbu = Fraction(str(layout.dbu))
    poly, diff = layout.layer(*POLY_LAYER), layout.layer(*DIFF_LAYER)
    found = []
    for instance in top.each_inst():
        name = instance.property(DEVICE_ATTRIBUTE)
        if name is None:
            continue
        name = str(name)
        if name not in names:
            failures.append(f"An instance of {instance.cell.name} is tagged {name!r}, "
                            f"which is not one of {', '.join(names)}.")
            continue
        cell = instance.cell
        region = db.Region(cell.begin_shapes_rec(poly)) & db.Region(cell.begin_shapes_rec(diff))
        if region.is_empty():
            failures.append(f"An instance of {name} ({cell.name}) has no gate, where poly crosses diff.")
            continue
        for trans in instance.cell_inst.each_cplx_trans():
            found.extend(gate_of(polygon, name, dbu) for polygon in region.transformed(trans).each())
    for index in top.called_cells():
        for instance in layout.cell(index).each_inst():
            if str(instance.property(DEVICE_ATTRIBUTE)) in names:
                failures.append(f"An instance tagged {instance.property(DEVICE_ATTRIBUTE)} sits "
                                f"inside cell {layout.cell(index).name}, not in the top cell.")
    return found


def centroid(found, name):
    weight = sum(gate.area for gate in found if gate.name == name)
    if weight == 0:
        return None
    return (sum(gate.x * gate.area for gate in found if gate.name == name) / weight,
            sum(gate.y * gate.area for gate in found if gate.name == name) / weight)


def group_rows(found):
    """Gates by rows. A gate joins the row below it when its centre lies in the span of that row's first gate."""
    rows = []
    for gate in sorted(found, key=lambda gate: gate.y):
        if rows and rows[-1][0].bottom <= gate.y <= rows[-1][0].top:
            rows[-1].append(gate)
        else:
            rows.append([gate])
    return [sorted(row, key=lambda gate: gate.x) for row in rows]


def finger_pitch(rows):
    """The most common spacing of neighbouring fingers in a row, the least one on a tie."""
    spacings = Counter(b.x - a.x for row in rows for a, b in zip(row, row[1:]))
    if not spacings:
        return None
    return min(spacings, key=lambda spacing: (-spacings[spacing], spacing))


def check_common_centroid(gds_path, cell, pitch=None, first="M1", second="M2", dummy="MD"):
    if pitch is not None and not (math.isfinite(pitch) and pitch > 0):
        raise LayoutInputError(f"The step must be positive and finite, not {pitch}.")
    names = (first, second, dummy)
    if len(set(names)) != 3:
        raise LayoutInputError(f"The device names {', '.join(names)} must differ.")
    layout = read_layout(str(gds_path))
    top = layout.cell(cell)
    if top is None:
        raise LayoutInputError(f"{gds_path} has no cell {cell}.")

    failures = []
    found = gates(layout, top, names, failures)
    rows = group_rows(found)
    result = CentroidResult({name: centroid(found, name) for name in (first, second)}, None, GRID_UM,
                            finger_pitch(rows), [(row[0].y, [gate.name for gate in row]) for row in rows],
                            failures)
    if pitch is not None:
        given = Fraction(str(pitch))
        if result.pitch is not None and abs(given - result.pitch) * 2 >= Fraction(str(layout.dbu)):
            raise LayoutInputError(f"The step {pitch} um differs from the finger pitch "
                                   f"{float(result.pitch):.4f} um that {gds_path} is drawn on.")
    for name in names:
        if not any(gate.name == name for gate in found):
            failures.append(f"Cell {cell} has no gate tagged {name}.")
    if not rows:
        failures.append(f"Cell {cell} has no row of tagged gates.")
    elif result.pitch is None:
        failures.append(f"No row of cell {cell} has two fingers, so the finger pitch cannot be read.")
    for y, order in result.rows:
        if order[0] != dummy:
            failures.append(f"The row at y = {float(y):.4f} um begins with {order[0]} instead of {dummy}.")
        if order[-1] != dummy:
            failures.append(f"The row at y = {float(y):.4f} um ends with {order[-1]} instead of {dummy}.")
        if order.count(first) != order.count(second):
            failures.append(f"The row at y = {float(y):.4f} um gives {first} {order.count(first)} fingers "
                            f"and {second} {order.count(second)}.")

    a, b = result.centroids[first], result.centroids[second]
    if a and b:
        result.difference = (a[0] - b[0], a[1] - b[1])
        for axis, offset in zip("xy", result.difference):
            if abs(offset) > result.limit:
                failures.append(f"The centroids of {first} and {second} differ by {float(offset) * 1000:.1f} nm "
                                f"in {axis}, more than the {float(result.limit) * 1000:.0f} nm grid.")
    return result


def runs(order):
    groups = []
    for name in order:
        if groups and groups[-1][0] == name:
            groups[-1][1] += 1
        else:
            groups.append([name, 1])
    return " ".join(name if count == 1 else f"{name}x{count}" for name, count in groups)


def report(result):
    lines = []
    for name, point in result.centroids.items():
        if point:
            lines.append(f"{name} centroid  x = {float(point[0]):.4f} um  y = {float(point[1]):.4f} um")
    if result.difference:
        dx, dy = (float(offset) * 1000 for offset in result.difference)
        lines.append(f"difference    dx = {dx:.1f} nm  dy = {dy:.1f} nm  (limit {float(result.limit) * 1000:.0f} nm)")
    if result.pitch is not None:
        lines.append(f"finger pitch  {float(result.pitch):.4f} um")
    for y, order in result.rows:
        lines.append(f"row y = {float(y):.4f} um  {runs(order)}")
    lines.append("PASS" if result.passed else "FAIL")
    lines.extend(result.failures)
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m artsize.centroid",
                                     description="Common-centroid check of a device pair in a GDS cell.")
    parser.add_argument("gds")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--pitch", type=float, help="finger pitch in um that the layout must be drawn on")
    parser.add_argument("--first", default="M1")
    parser.add_argument("--second", default="M2")
    parser.add_argument("--dummy", default="MD")
    args = parser.parse_args(argv)
    result = check_common_centroid(args.gds, args.cell, args.pitch,
                                   first=args.first, second=args.second, dummy=args.dummy)
    print(report(result))
    return 0 if result.passed else 1


if __name__ == "__main__":
    sys.exit(cli.run(main))
