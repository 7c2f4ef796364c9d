from collections import OrderedDict

import numpy as np

from artsize.interpolation import Axes, Axis
from artsize.lookup import EDGE, FLOOR, ON_NODE, PEAK_SHARE, SPREAD, NearPeakError, OutOfTableError, TableError, forget_tables, table
from artsize.tables import QUANTITIES, folder_key

ITERATIONS = 60
# Table quantities that a device of many fingers shares with one finger; the rest scale with the count.
PER_FINGER = ("VTH", "VDSAT")
# The quantities of a current solve. They lead QUANTITIES, so that their rows are a view of the stack.
CONDUCTION = ("ID", "GM", "GDS", "GMB")


class OperatingError(TableError):
    pass


def solve(residual, low, high, tolerance=1e-7, what="root"):
    """Roots of a function of many independent points at once, by the Illinois method.

    residual maps an array of x to an array of residuals, one per point. Each point's
    bracket must hold a sign change, and each point must settle within a fixed count of steps.
    """
    low = np.array(low, dtype=float)
    high = np.array(high, dtype=float)
    f_low = residual(low)
    f_high = residual(high)
    bad = np.sign(f_low) * np.sign(f_high) > 0
    if np.any(bad):
        raise OperatingError(f"{what}: no sign change between {low[bad][0]:.4g} and {high[bad][0]:.4g}")
    settled = np.zeros(low.shape, dtype=bool)
    for _ in range(ITERATIONS):
        with np.errstate(divide="ignore", invalid="ignore"):
            x = high - f_high * (high - low) / (f_high - f_low)
        x = np.where(np.isfinite(x), x, 0.5 * (low + high))
        f_x = residual(x)
        change = np.sign(f_x) != np.sign(f_high)
        low, f_low = np.where(change, high, low), np.where(change, f_high, f_low / 2)
        high, f_high = x, f_x
        settled |= (np.abs(high - low) < tolerance) | (np.abs(f_x) < 1e-13)
        if np.all(settled):
            return x
    raise OperatingError(f"{what}: did not settle in {ITERATIONS} steps")


class Fingers:
    """One finger of a device type at one table length, at several corners and temperatures.

    Every method takes arrays with one entry per point and works on all points at once,
    which is what keeps a 20-point operating-point solve well under a second. The arithmetic
    is lookup.Table.at's. Voltages are magnitudes, as in the tables.
    """

    def __init__(self, device, l, points, folder=None):
        unique = list(dict.fromkeys(points))
        tables = [table(device, corner, temp, folder) for corner, temp in unique]
        self.device = tables[0].device
        self.points = list(points)
        lengths = tables[0].axes["L"]
        hits = np.flatnonzero(np.abs(lengths - l) <= ON_NODE * max(1.0, l))
        if not hits.size:
            listed = ", ".join(f"{value:g}" for value in lengths)
            raise OperatingError(f"{self.device.name}: L = {l:g} um is not a table length; use one of {listed} um")
        self.l = float(lengths[hits[0]])
        self.tables = tables
        self.axes = {axis: tables[0].axes[axis] for axis in ("VSB", "VGS", "VDS")}
        self.axis = {axis: Axis(values) for axis, values in self.axes.items()}
        self.grid = Axes([self.axes["VSB"], self.axes["VGS"], self.axes["VDS"]])
        self.lows = np.array([self.axes[axis][0] for axis in ("VSB", "VGS", "VDS")])
        self.highs = np.array([self.axes[axis][-1] for axis in ("VSB", "VGS", "VDS")])
        for other in tables[1:]:
            if any(not np.array_equal(other.axes[axis], values) for axis, values in self.axes.items()):
                raise OperatingError(f"{self.device.name}: the tables of {self.points} do not share one grid")
        # (point, VSB, VGS, VDS, quantity), filled from one length of each table's files.
        self.stack = np.empty((len(tables), *(len(self.axes[axis]) for axis in ("VSB", "VGS", "VDS")), len(QUANTITIES)))
        for k, data in enumerate(tables):
            for q, name in enumerate(QUANTITIES):
                self.stack[k, ..., q] = data.read_layer(name, hits[0])
        self.spread = np.array([name in SPREAD for name in QUANTITIES])
        self.logarithmic = np.array([[data.logarithmic[name] for name in QUANTITIES] for data in tables])
        self.rows = np.array([unique.index(pair) for pair in points])
        self.logarithmic = self.logarithmic[self.rows]
        self.every = np.arange(len(QUANTITIES))
        self.conduction = np.array([QUANTITIES.index(name) for name in CONDUCTION])
        count = len(self.points)
        self.which = np.repeat(np.arange(3), count)
        shape = self.stack.shape
        self.strides = np.array([shape[1] * shape[2] * shape[3], shape[2] * shape[3], shape[3]])
        self.row_offset = (self.rows * self.strides[0])[:, None, None, None]
        # One row of quantities per grid point, so that a gather takes whole rows. Both are views
        # of the stack, since the conduction quantities are neighbours in it.
        rows = self.stack.reshape(-1, len(QUANTITIES))
        self.row_tables = {
            tuple(self.every): rows,
            tuple(self.conduction): rows[:, self.conduction[0] : self.conduction[-1] + 1],
        }
        self.slopes = None
        self.masks = {}

    def _where(self, p, vds, vsb, vgs=None):
        corner, temp = self.points[p]
        point = f"L = {self.l:g} um, Vds = {vds:g} V, Vsb = {vsb:g} V" + ("" if vgs is None else f", Vgs = {vgs:g} V")
        return f"{self.device.name} at {corner}, {temp} C, {point}"

    def _inside(self, axis, values, vds, vsb, vgs=None):
        nodes = self.axes[axis]
        low, high = float(nodes[0]), float(nodes[-1])
        outside = (values < low - EDGE) | (values > high + EDGE)
        if np.any(outside):
            p = int(np.argmax(outside))
            name = {"VSB": "Vsb (V)", "VGS": "Vgs (V)", "VDS": "Vds (V)"}[axis]
            raise OutOfTableError(
                self._where(p, vds[p], vsb[p], None if vgs is None else vgs[p]), name, float(values[p]), low, high
            )
        return np.minimum(np.maximum(values, low), high)

    def _arrays(self, *values):
        count = len(self.points)
        return [
            np.full(count, float(value)) if np.ndim(value) == 0 else np.asarray(value, dtype=float)
            for value in values
        ]

    def _sides(self, vds, vsb):
        vds_inside = self._inside("VDS", vds, vds, vsb)
        vsb_inside = self._inside("VSB", vsb, vds, vsb)
        return self.axis["VSB"].weights(vsb_inside), self.axis["VDS"].weights(vds_inside)

    def _finish(self, rows, vds_weights, which):
        """From spread values on the Vds nodes (point, quantity, node) to one value each."""
        key = tuple(which)
        if key not in self.masks:
            spread = self.spread[which]
            logarithmic = self.logarithmic[:, which]
            self.masks[key] = (bool(spread.all()), spread[None, :, None], bool(logarithmic.any()), logarithmic)
        every_spread, spread, any_logarithmic, logarithmic = self.masks[key]
        values = FLOOR * np.sinh(rows) if every_spread else np.where(spread, FLOOR * np.sinh(rows), rows)
        weights = vds_weights[:, :, None]
        result = np.matmul(values, weights)[..., 0]
        if any_logarithmic:
            # Logarithmic quantities are positive everywhere in the table, so the floor never acts on them.
            logs = np.exp(np.matmul(np.log(np.maximum(values, 1e-300)), weights)[..., 0])
            result = np.where(logarithmic, logs, result)
        return result

    def _evaluate(self, vgs, vds, vsb, which):
        values = np.concatenate((vsb, vgs, vds))
        if not np.all(np.isfinite(values)):
            k = int(np.argmax(~np.isfinite(values)))
            axis = ("Vsb", "Vgs", "Vds")[k // len(vgs)]
            raise OperatingError(f"{self._where(k % len(vgs), vds[k % len(vgs)], vsb[k % len(vgs)])}: {axis} is not a number")
        outside = (values < self.lows[self.which] - EDGE) | (values > self.highs[self.which] + EDGE)
        if np.any(outside):
            self._outside(outside, vgs, vds, vsb)
        values = np.minimum(np.maximum(values, self.lows[self.which]), self.highs[self.which])
        index, weights = self.grid.weights(values, self.which)
        count = len(vgs)
        b, g, d = index[:count], index[count : 2 * count], index[2 * count :]
        bw, gw, dw = weights[:count], weights[count : 2 * count], weights[2 * count :]
        sides = (self.row_offset + (b * self.strides[1])[:, :, None, None] + d[:, None, None, :], bw, dw)
        return self._combine(sides, g, gw, which)

    def _combine(self, sides, g, gw, which):
        partial, bw, dw = sides
        count = len(g)
        flat = partial + (g * self.strides[2])[:, None, :, None]
        block = self.row_tables[tuple(which)][flat]
        product = (bw[:, :, None] * gw[:, None, :]).reshape(count, 1, 16)
        rows = np.matmul(product, block.reshape(count, 16, -1)).reshape(count, 4, len(which)).transpose(0, 2, 1)
        return self._finish(rows, dw, which)

    def _fixed_sides(self, vds, vsb):
        """The Vds and Vsb half of an evaluation, kept while only Vgs moves."""
        (b, bw), (d, dw) = self._sides(vds, vsb)
        return self.row_offset + (b * self.strides[1])[:, :, None, None] + d[:, None, None, :], bw, dw

    def _at_gate(self, sides, vgs, which):
        inside = np.minimum(np.maximum(vgs, self.lows[1]), self.highs[1])
        g, gw = self.axis["VGS"].weights(inside)
        return self._combine(sides, g, gw, which)

    def _outside(self, outside, vgs, vds, vsb):
        count = len(vgs)
        k = int(np.argmax(outside))
        axis, p = ("VSB", "VGS", "VDS")[k // count], k % count
        value = (vsb, vgs, vds)[k // count][p]
        name = {"VSB": "Vsb (V)", "VGS": "Vgs (V)", "VDS": "Vds (V)"}[axis]
        nodes = self.axes[axis]
        raise OutOfTableError(self._where(p, vds[p], vsb[p], vgs[p]), name, float(value), float(nodes[0]), float(nodes[-1]))

    def at(self, vgs, vds, vsb):
        """Every quantity of one finger, as a dict of arrays with one entry per point."""
        vgs, vds, vsb = self._arrays(vgs, vds, vsb)
        values = self._evaluate(vgs, vds, vsb, self.every)
        return {name: values[:, k] for k, name in enumerate(QUANTITIES)}

    def current(self, vgs, vds, vsb):
        """Drain current, gm, gds and gmb of one finger at each point."""
        vgs, vds, vsb = self._arrays(vgs, vds, vsb)
        values = self._evaluate(vgs, vds, vsb, self.conduction)
        return values[:, 0], values[:, 1], values[:, 2], values[:, 3]

    def vgs(self, current, vds, vsb, diode=False, guess=None):
        """The Vgs at which one finger carries the current at each point.

        Newton steps on the logarithm of the current, whose slope is the table's gm/ID,
        from the guess or from mid-axis. With diode set, Vds follows Vgs. A point that does
        not settle in a fixed count of steps is an error.
        """
        current, vds, vsb = self._arrays(current, vds, vsb)
        if np.any(~np.isfinite(current) | (current <= 0)):
            p = int(np.argmax(~np.isfinite(current) | (current <= 0)))
            raise OperatingError(f"{self._where(p, vds[p], vsb[p])}: a finger current of {current[p]!r} A has no Vgs")
        nodes = self.axes["VGS"]
        low, high = float(nodes[0]), float(nodes[-1])
        vgs = np.full(len(self.points), 0.5 * (low + high)) if guess is None else self._arrays(guess)[0]
        vgs = np.clip(vgs, low, high)
        sides = None if diode else self._fixed_sides(vds, vsb)
        for _ in range(ITERATIONS):
            drain = vgs if diode else vds
            if diode:
                found, gm, gds, gmb = self.current(vgs, drain, vsb)
            else:
                found, gm, gds, gmb = self._at_gate(sides, vgs, self.conduction).T
            self.slopes = {"GM": gm, "GDS": gds, "GMB": gmb}
            with np.errstate(divide="ignore", invalid="ignore"):
                slope = (gm + gds) / found if diode else gm / found
                step = np.log(current / found) / slope
            step = np.where(np.isfinite(step) & (found > 0), np.clip(step, -0.1, 0.1), -0.05)
            stuck = ((vgs <= low) & (step < 0)) | ((vgs >= high) & (step > 0))
            if np.any(stuck):
                p = int(np.argmax(stuck))
                raise OutOfTableError(
                    f"{self._where(p, drain[p], vsb[p])}, finger current", "ID (A)", float(current[p]),
                    float(self.current(np.full(len(self.points), low), drain, vsb)[0][p]),
                    float(self.current(np.full(len(self.points), high), drain, vsb)[0][p]),
                )
            vgs = np.clip(vgs + step, low, high)
            # Newton converges quadratically here, so a step this small leaves an error far below
            # it. The current must match too: near Vds = 0 a diode's current vanishes faster than
            # its slope, and a tiny step there says nothing.
            if np.all(np.abs(step) < 2e-6) and np.all(np.abs(np.log(current / found)) < 1e-4):
                return vgs
        raise OperatingError(f"{self.device.name}: the Vgs for a current did not settle in {ITERATIONS} steps")

    def curves(self, vds, vsb):
        """ID and GM of one finger on every Vgs node, shaped (point, node)."""
        vds, vsb = self._arrays(vds, vsb)
        (b, bw), (d, dw) = self._sides(vds, vsb)
        p = self.rows[:, None, None, None]
        nodes = np.arange(len(self.axes["VGS"]))
        block = self.stack[p, b[:, :, None, None], nodes[None, None, :, None], d[:, None, None, :]][..., self.conduction[:2]]
        rows = np.einsum("pj,pjklq->pkql", bw, block)
        count, length = rows.shape[:2]
        values = self._finish(rows.reshape(count * length, 2, -1), np.repeat(dw, length, axis=0), self.conduction[:2])
        values = values.reshape(count, length, 2)
        return values[..., 0], values[..., 1]

    def density(self, gm_id, vds, vsb):
        """Vgs and finger current at which gm/ID is the asked value, past the gm/ID peak."""
        gm_id, vds, vsb = self._arrays(gm_id, vds, vsb)
        nodes = self.axes["VGS"]
        current, gm = self.curves(vds, vsb)
        with np.errstate(divide="ignore", invalid="ignore"):
            ratio = np.where(current > 0, gm / current, 0.0)
        low = np.empty(len(self.points))
        high = np.empty(len(self.points))
        for p, row in enumerate(ratio):
            start = int(np.argmax(row))
            after = row[start:]
            crossings = np.flatnonzero(np.diff(np.sign(after - gm_id[p])) != 0)
            if gm_id[p] > row[start] or gm_id[p] < after.min() or len(crossings) != 1:
                raise OutOfTableError(
                    self._where(p, vds[p], vsb[p]), "gm/ID (1/V)", float(gm_id[p]), float(after.min()), float(row[start])
                )
            if gm_id[p] > PEAK_SHARE * row[start]:
                raise NearPeakError(self._where(p, vds[p], vsb[p]), float(gm_id[p]), float(row[start]))
            low[p], high[p] = nodes[start + crossings[0]], nodes[start + crossings[0] + 1]

        def residual(vgs):
            found, slope, _, _ = self.current(vgs, vds, vsb)
            return slope / found - gm_id

        vgs = solve(residual, low, high, what=f"{self.device.name} Vgs for a gm/ID")
        return vgs, self.current(vgs, vds, vsb)[0]


# Fingers kept for reuse, the least recently used first. A sizing pass of the OTA reads about
# 600 MiB of them. Past this many bytes of stacks we drop the oldest, so that a process that
# sizes several designs or from several table folders stays within a laptop's memory.
BUDGET = 768 * 2**20
_fingers = OrderedDict()


def fingers(device, l, points, folder=None):
    key = (device, round(l, 6), tuple(points), folder_key(folder))
    if key in _fingers:
        _fingers.move_to_end(key)
        return _fingers[key]
    built = Fingers(device, l, points, folder)
    _fingers[key] = built
    while len(_fingers) > 1 and sum(item.stack.nbytes for item in _fingers.values()) > BUDGET:
        _fingers.popitem(last=False)
    return built


def forget_fingers():
    """Drop every batch of fingers and every table this process holds."""
    _fingers.clear()
    forget_tables()
