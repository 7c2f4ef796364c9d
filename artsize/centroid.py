import argparse
import math
import os
import sys
from dataclasses import dataclass, field

import klayout.db as db

DEVICE_ATTRIBUTE = 1
ROW_TOLERANCE_UM = 0.001
GDS_HEADER = b"\x00\x06\x00\x02"


class LayoutInputError(Exception):
    pass


@dataclass
class CentroidResult:
    centroids: dict
    difference: tuple
    limits: tuple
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


def placements(layout, top, names, failures):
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
        box = instance.cell.bbox()
        if box.area() == 0:
            failures.append(f"An instance of {name} ({instance.cell.name}) has no area.")
            continue
        for trans in instance.cell_inst.each_cplx_trans():
            placed = box.transformed(trans)
            centre = placed.center()
            found.append((name, centre.x * layout.dbu, centre.y * layout.dbu,
                          placed.width() * placed.height() * layout.dbu ** 2))
    for index in top.called_cells():
        for instance in layout.cell(index).each_inst():
            if str(instance.property(DEVICE_ATTRIBUTE)) in names:
                failures.append(f"An instance tagged {instance.property(DEVICE_ATTRIBUTE)} sits "
                                f"inside cell {layout.cell(index).name}, not in the top cell.")
    return found


def centroid(found, name):
    weight = sum(w for n, x, y, w in found if n == name)
    if weight == 0:
        return None
    return (sum(x * w for n, x, y, w in found if n == name) / weight,
            sum(y * w for n, x, y, w in found if n == name) / weight)


def group_rows(found):
    rows = []
    for item in sorted(found, key=lambda item: item[2]):
        if rows and item[2] - rows[-1][0][2] <= ROW_TOLERANCE_UM:
            rows[-1].append(item)
        else:
            rows.append([item])
    return [(row[0][2], [n for n, x, y, w in sorted(row, key=lambda item: item[1])]) for row in rows]


def check_common_centroid(gds_path, cell, step_x, step_y, first="M1", second="M2", dummy="MD"):
    for step in (step_x, step_y):
        if not (math.isfinite(step) and step > 0):
            raise LayoutInputError(f"The placement step must be positive and finite, not {step}.")
    names = (first, second, dummy)
    if len(set(names)) != 3:
        raise LayoutInputError(f"The device names {', '.join(names)} must differ.")
    layout = read_layout(gds_path)
    top = layout.cell(cell)
    if top is None:
        raise LayoutInputError(f"{gds_path} has no cell {cell}.")

    failures = []
    found = placements(layout, top, names, failures)
    result = CentroidResult({name: centroid(found, name) for name in (first, second)},
                            None, (step_x / 2, step_y / 2), group_rows(found), failures)
    for name in names:
        if not any(n == name for n, x, y, w in found):
            failures.append(f"Cell {cell} has no instance tagged {name}.")
    if not result.rows:
        failures.append(f"Cell {cell} has no row of tagged instances.")
    for y, order in result.rows:
        if order[0] != dummy:
            failures.append(f"The row at y = {y:.4f} um begins with {order[0]} instead of {dummy}.")
        if order[-1] != dummy:
            failures.append(f"The row at y = {y:.4f} um ends with {order[-1]} instead of {dummy}.")

    a, b = result.centroids[first], result.centroids[second]
    if a and b:
        result.difference = (a[0] - b[0], a[1] - b[1])
        for axis, offset, limit in zip("xy", result.difference, result.limits):
            if abs(offset) > limit:
                failures.append(f"The centroids of {first} and {second} differ by {offset:.4f} um "
                                f"in {axis}, more than half a step ({limit:.4f} um).")
    return result


def report(result):
    lines = []
    for name, point in result.centroids.items():
        if point:
            lines.append(f"{name} centroid  x = {point[0]:.4f} um  y = {point[1]:.4f} um")
    if result.difference:
        dx, dy = result.difference
        lines.append(f"difference    dx = {dx:.4f} um  dy = {dy:.4f} um  "
                     f"(limits {result.limits[0]:.4f} um, {result.limits[1]:.4f} um)")
    for y, order in result.rows:
        lines.append(f"row y = {y:.4f} um  {' '.join(order)}")
    lines.append("PASS" if result.passed else "FAIL")
    lines.extend(result.failures)
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m artsize.centroid",
                                     description="Common-centroid check of a device pair in a GDS cell.")
    parser.add_argument("gds")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--step", type=float, nargs=2, required=True, metavar=("X", "Y"))
    parser.add_argument("--first", default="M1")
    parser.add_argument("--second", default="M2")
    parser.add_argument("--dummy", default="MD")
    args = parser.parse_args(argv)
    try:
        result = check_common_centroid(args.gds, args.cell, *args.step,
                                       first=args.first, second=args.second, dummy=args.dummy)
    except LayoutInputError as error:
        print(f"ERROR {error}", file=sys.stderr)
        return 2
    print(report(result))
    return 0 if result.passed else 1


if __name__ == "__main__":
    sys.exit(main())
