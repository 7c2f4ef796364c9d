import math
from collections.abc import Mapping
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from artsize.devices import device_type
from artsize.interpolation import point_weights
from artsize.kit import CORNERS, find_kit
from artsize.tables import (
    DEFAULT_FOLDER, FORMAT, QUANTITIES, TEMPERATURES, TableError, folder_key, old_table_path, open_array, positive, read_axes, read_record,
    rebuild_command, record, standard_grid, table_path,
)

# Currents and conductances span twelve decades, so they are interpolated as asinh(x / FLOOR),
# which is their logarithm above FLOOR and stays finite through the zeros at Vds = 0.
FLOOR = 1e-18
SPREAD = ("ID", "GM", "GDS", "GMB")
BASES = (*QUANTITIES, "W")
VOLTAGES = ("VGS", "VTH", "VDSAT")
ARGUMENTS = {"L": "l", "VDS": "vds", "VSB": "vsb", "VGS": "vgs"}
ON_NODE = 1e-12
EDGE = 1e-9
# A lookup by gm/ID above this share of the curve's peak is refused. gm/ID flattens towards its
# peak, so a small error in it moves Vgs by millivolts and the weak-inversion current by up to
# 19% against ngspice at 0.96 of the peak, where at 0.85 the worst of our cases was 2.6%.
PEAK_SHARE = 0.85


class TableMissingError(TableError):
    pass


class TableRecordError(TableError):
    pass


class TableFormatError(TableRecordError):
    pass


class AmbiguousLookupError(TableError):
    pass


class NotANumberError(TableError):
    pass


class UnknownCornerError(TableError):
    pass


class UnknownTemperatureError(TableError):
    pass


class OutOfTableError(TableError):
    def __init__(self, where, axis, value, low, high):
        self.axis = axis
        self.value = value
        self.low = low
        self.high = high
        self.excess = low - value if value < low else value - high
        side = f"below the table's start at {low:g}" if value < low else f"past the table's end at {high:g}"
        super().__init__(f"{where}: {axis} = {value:g} is {self.excess:.3g} {side}")


class NearPeakError(OutOfTableError):
    def __init__(self, where, value, peak):
        TableError.__init__(
            self, f"{where}: gm/ID = {value:g} is above {PEAK_SHARE:g} of its peak {peak:.4g}, too near the peak to look up"
        )
        self.axis = "gm/ID (1/V)"
        self.value = value
        self.low = None
        self.high = PEAK_SHARE * peak
        self.excess = value - self.high


def _weights(nodes, x, raw_nodes, raw_x):
    return point_weights(nodes, x, raw_nodes, raw_x, ON_NODE)


def _finite(where, name, value):
    try:
        finite = math.isfinite(value)
    except TypeError:
        finite = False
    if not finite:
        raise NotANumberError(f"{where}: {name} = {value} is not a finite number")


def crossings(difference, tolerance=0.0):
    """The indices where a curve, given as its difference from a target, meets or crosses it.

    A node within the tolerance is on the target, and a run of such nodes counts once, at its
    first node. A change of sign between two nodes off the target counts at the later one.
    """
    found = []
    last_on = None
    for k, value in enumerate(difference):
        if abs(value) <= tolerance:
            if last_on != k - 1:
                found.append(k)
            last_on = k
        elif k > 0 and last_on != k - 1 and (difference[k - 1] > 0) != (value > 0):
            found.append(k)
    return found


class Arrays(Mapping):
    """A table's quantities by name, each memory-mapped from its file when asked for."""

    def __init__(self, path):
        self.path = path

    def __getitem__(self, name):
        if name not in QUANTITIES:
            raise KeyError(name)
        return open_array(self.path, name)

    def __iter__(self):
        return iter(QUANTITIES)

    def __len__(self):
        return len(QUANTITIES)


class Table:
    """One device's table at one corner and temperature, checked against the present kit and grid."""

    def __init__(self, device, corner="tt", temp=27, folder=None, kit="sky130A", grid=None):
        self.device = device_type(device)
        if corner not in CORNERS:
            raise UnknownCornerError(
                f"{self.device.name}: corner {corner!r} is unknown; the kit's corners are {', '.join(CORNERS)}"
            )
        if temp not in TEMPERATURES:
            raise UnknownTemperatureError(
                f"{self.device.name}: temperature {temp!r} C is unknown; tables are built at "
                f"{', '.join(str(value) for value in TEMPERATURES)} C"
            )
        # A temperature of 27.0 is the table of 27 C, whose file name and build command say 27.
        temp = int(temp)
        self.corner = corner
        self.temp = temp
        folder = Path(folder or DEFAULT_FOLDER)
        self.path = table_path(folder, self.device.name, corner, temp)
        command = rebuild_command(self.device.name, corner, temp, folder)
        if not self.path.is_dir():
            if old_table_path(self.path).exists():
                raise TableFormatError(
                    f"{old_table_path(self.path)}: a table in the old single-file format, where the present "
                    f"format {FORMAT} is a folder of arrays; rebuild it with: {command}"
                )
            raise TableMissingError(
                f"no table for {self.device.name} at {corner}, {temp} C in {folder}; build it with: {command}"
            )
        present = record(self.device, corner, temp, grid or standard_grid(self.device), find_kit(kit))
        stored = read_record(self.path)
        if stored.get("format") != FORMAT:
            raise TableFormatError(
                f"{self.path}: a table in format {stored.get('format')!r}, where the present format is {FORMAT}; "
                f"rebuild it with: {command}"
            )
        for key in ("device", "finger_width_nm", "diffusion", "corner", "temp", "kit", "library", "kit_hash", "grid", "points"):
            if stored.get(key) != present[key]:
                raise TableRecordError(
                    f"{self.path}: its {key} is {stored.get(key)!r} but the present one is {present[key]!r}; "
                    "rebuild it with artsize tables"
                )
        self.record = stored
        self.axes = read_axes(self.path)
        grid = grid or standard_grid(self.device)
        expected = {"L": grid.lengths, "VSB": grid.vsb, "VGS": grid.vgs.values(), "VDS": grid.vds_values}
        for axis, values in expected.items():
            if self.axes[axis].shape != (len(values),) or not np.allclose(self.axes[axis], np.array(values) / 1000, rtol=0, atol=1e-9):
                raise TableError(f"{self.path}: its {axis} axis is not the grid's of its record")
        self.width = self.device.finger_width / 1000
        self.log_length = np.log(self.axes["L"])
        # The build knows which quantities are positive at every point, and those are
        # interpolated on a logarithmic scale.
        found = positive(stored)
        self.logarithmic = {name: name in found for name in QUANTITIES}
        self.data = Arrays(self.path)
        self.layers = {}

    def read_layer(self, name, index):
        """One quantity at one table length, spread as the interpolation reads it, and checked
        to be finite. Not kept: Fingers stacks its own copy."""
        values = np.array(self.data[name][index])
        if not np.all(np.isfinite(values)):
            raise TableError(f"{self.path / name}.npy: a value at L = {self.axes['L'][index]:g} um is not finite")
        return np.arcsinh(values / FLOOR) if name in SPREAD else values

    def layer(self, name, index):
        """read_layer's values, read once for each quantity and length that a lookup reads."""
        key = (name, int(index))
        if key not in self.layers:
            self.layers[key] = self.read_layer(name, key[1])
        return self.layers[key]

    def value(self, name, index):
        """One stored value, as the table holds it. A lookup reads its layer first, which checks it."""
        return float(self.data[name][index])

    def where(self, l, vds, vsb, vgs=None):
        point = f"L = {l:g} um, Vds = {vds:g} V, Vsb = {vsb:g} V" + ("" if vgs is None else f", Vgs = {vgs:g} V")
        return f"{self.device.name} at {self.corner}, {self.temp} C, {point}"

    def _check(self, axis, value, where):
        _finite(where, ARGUMENTS[axis], value)
        nodes = self.axes[axis]
        low, high = float(nodes[0]), float(nodes[-1])
        if value < low - EDGE or value > high + EDGE:
            name = {"L": "L (um)", "VSB": "Vsb (V)", "VGS": "Vgs (V)", "VDS": "Vds (V)"}[axis]
            raise OutOfTableError(where, name, value, low, high)
        return min(max(value, low), high)

    def _length_weights(self, l, where):
        """Weights along L from the nodes of the model bin that holds l.

        A bin edge where the model is continuous belongs to both bins. A break, where it
        steps, belongs to the bin below it, as in ngspice's choice of bin.
        """
        l = self._check("L", l, where)
        lengths = self.axes["L"]
        inside = np.ones(len(lengths), dtype=bool)
        for edge in (e / 1000 for e in self.device.bin_edges):
            if l < edge - ON_NODE:
                inside &= lengths <= edge + ON_NODE
            elif l > edge + ON_NODE:
                inside &= lengths >= edge - ON_NODE
        for edge in (b / 1000 for b in self.device.length_breaks):
            inside &= lengths <= edge + ON_NODE if l <= edge + ON_NODE else lengths > edge + ON_NODE
        index = np.flatnonzero(inside)
        low, high = float(lengths[index[0]]), float(lengths[index[-1]])
        if l < low - EDGE or l > high + EDGE:
            raise OutOfTableError(f"{where} (the model steps between bins there)", "L (um)", l, low, high)
        l = min(max(l, low), high)
        if len(index) == 1:
            return index, np.array([1.0])
        nodes, weights = _weights(self.log_length[index], math.log(l), lengths[index], l)
        return index[nodes], weights

    def _point_weights(self, l, vds, vsb):
        where = self.where(l, vds, vsb)
        l = self._check("L", l, where)
        vds = self._check("VDS", vds, where)
        vsb = self._check("VSB", vsb, where)
        return (
            self._length_weights(l, where),
            _weights(self.axes["VSB"], vsb, self.axes["VSB"], vsb),
            _weights(self.axes["VDS"], vds, self.axes["VDS"], vds),
        )

    def _finish(self, name, block, vds_weights):
        """From spread values on the Vds nodes to one value, interpolating along Vds last."""
        values = FLOOR * np.sinh(block) if name in SPREAD else block
        if self.logarithmic[name]:
            return np.exp(np.log(values) @ vds_weights)
        return values @ vds_weights

    def _slice(self, name, l, vds, vsb):
        """Spread values on every Vgs node and the nearby Vds nodes, at one L and Vsb."""
        (li, lw), (bi, bw), (di, dw) = self._point_weights(l, vds, vsb)
        nodes = np.ix_(bi, np.arange(len(self.axes["VGS"])), di)
        block = np.stack([self.layer(name, index)[nodes] for index in li])
        return np.einsum("i,j,ijkl->kl", lw, bw, block), dw, (li, bi, di)

    def curves(self, names, l, vds, vsb):
        """Each quantity along the whole Vgs axis at one L, Vds and Vsb."""
        result = {}
        for name in names:
            block, dw, _ = self._slice(name, l, vds, vsb)
            result[name] = self._finish(name, block, dw)
        return result

    def at(self, names, l, vds, vsb, vgs):
        """Each quantity at one point."""
        return self._at_slices({name: self._slice(name, l, vds, vsb) for name in names if name != "W"}, names, l, vds, vsb, vgs)

    def _at_slices(self, slices, names, l, vds, vsb, vgs):
        vgs = self._check("VGS", vgs, self.where(l, vds, vsb, vgs))
        gi, gw = _weights(self.axes["VGS"], vgs, self.axes["VGS"], vgs)
        result = {}
        for name in names:
            if name == "W":
                result[name] = self.width
                continue
            block, dw, (li, bi, di) = slices[name]
            if len(li) == len(bi) == len(di) == len(gi) == 1:
                result[name] = self.value(name, (li[0], bi[0], gi[0], di[0]))
            else:
                result[name] = float(self._finish(name, gw @ block[gi], dw))
        return result

    def gm_id_range(self, l, vds, vsb):
        """Vgs nodes and gm/ID along the part of the curve where gm/ID falls monotonically with Vgs."""
        curve = self.curves(("GM", "ID"), l, vds, vsb)
        if np.any(curve["ID"] <= 0):
            raise TableError(f"{self.where(l, vds, vsb)}: the drain current is not positive along Vgs, so gm/ID is undefined")
        gm_id = curve["GM"] / curve["ID"]
        start = int(np.argmax(gm_id))
        stop = start
        while stop + 1 < len(gm_id) and gm_id[stop + 1] < gm_id[stop]:
            stop += 1
        return self.axes["VGS"][start : stop + 1], gm_id[start : stop + 1]

    def vgs_at(self, gm_id, l, vds, vsb):
        """The Vgs at which gm/ID is the asked value, past the peak of gm/ID.

        Where the model's gm/ID rises again with Vgs, a value it passes more than once
        has no single answer, and the lookup refuses it.
        """
        where = self.where(l, vds, vsb)
        _finite(where, "gm_id", gm_id)
        curve = self.curves(("GM", "ID"), l, vds, vsb)
        if np.any(curve["ID"] <= 0):
            raise TableError(f"{where}: the drain current is not positive along Vgs, so gm/ID is undefined")
        start = int(np.argmax(curve["GM"] / curve["ID"]))
        nodes = self.axes["VGS"][start:]
        curve = (curve["GM"] / curve["ID"])[start:]
        low, high = float(np.min(curve)), float(curve[0])
        if gm_id < low - EDGE or gm_id > high + EDGE:
            raise OutOfTableError(where, "gm/ID (1/V)", gm_id, low, high)
        if gm_id > PEAK_SHARE * high:
            raise NearPeakError(where, gm_id, high)
        difference = curve - gm_id
        tolerance = ON_NODE * gm_id
        found = crossings(difference, tolerance)
        if len(found) != 1:
            near = ", ".join(f"{nodes[k]:g}" for k in found)
            raise AmbiguousLookupError(
                f"{where}: gm/ID = {gm_id:g} is reached near Vgs = {near} V, where the model's gm/ID rises again with Vgs"
            )
        k = found[0]
        if abs(difference[k]) <= tolerance:
            return float(nodes[k])
        slices = {name: self._slice(name, l, vds, vsb) for name in ("GM", "ID")}

        def miss(vgs):
            point = self._at_slices(slices, ("GM", "ID"), l, vds, vsb, vgs)
            return point["GM"] / point["ID"] - gm_id

        return float(brentq(miss, nodes[k - 1], nodes[k], xtol=1e-7, rtol=1e-12))


def _output(out):
    out = out.upper()
    if out in ("FT", "VGS", *BASES):
        return out, None
    parts = out.split("_")
    if len(parts) == 2 and all(part in BASES for part in parts):
        return parts[0], parts[1]
    raise TableError(f"unknown lookup output {out!r}; use a quantity of {', '.join(BASES)}, a ratio such as GM_ID, FT or VGS")


_tables = {}


def table(device, corner="tt", temp=27, folder=None, kit="sky130A"):
    key = (device, corner, temp, folder_key(folder), kit)
    if key not in _tables:
        _tables[key] = Table(device, corner, temp, folder, kit)
    return _tables[key]


def forget_tables():
    """Close every table this process holds open, and the lengths read from them."""
    _tables.clear()


def _figure(data, numerator, denominator, l, vds, vsb, vgs):
    if numerator == "VGS":
        return vgs
    if numerator == "FT":
        point = data.at(("GM", "CGG"), l, vds, vsb, vgs)
        return point["GM"] / (2 * math.pi * point["CGG"])
    names = (numerator,) if denominator is None else (numerator, denominator)
    point = data.at(names, l, vds, vsb, vgs)
    return point[numerator] if denominator is None else point[numerator] / point[denominator]


def _by_gm_id(data, numerator, denominator, gm_id, l, vds, vsb):
    """A figure at a gm/ID, interpolated in L between the table lengths at that same gm/ID.

    At a fixed gm/ID the figures change gently with L, where at a fixed Vgs the threshold's
    shift with L moves the current exponentially in weak inversion.
    """
    index, weights = data._length_weights(l, data.where(l, vds, vsb))
    lengths = data.axes["L"][index]
    values = np.array([
        _figure(data, numerator, denominator, float(node), vds, vsb, data.vgs_at(gm_id, float(node), vds, vsb))
        for node in lengths
    ])
    if len(values) == 1:
        return float(values[0])
    if numerator not in VOLTAGES and np.all(values > 0):
        return float(np.exp(np.log(values) @ weights))
    return float(values @ weights)


def lookup(device, out, *, l, vds, vsb=0.0, vgs=None, gm_id=None, corner="tt", temp=27, folder=None):
    """One figure of a device at a length, Vds, Vsb and either Vgs or gm/ID.

    PMOS tables hold magnitudes, so every voltage is given as a positive number for both polarities.
    Lengths are in um, voltages in V, currents in A, capacitances in F and widths in um.
    """
    if (vgs is None) == (gm_id is None):
        raise TableError("give exactly one of vgs and gm_id")
    for name, value in (("l", l), ("vds", vds), ("vsb", vsb), ("vgs", vgs), ("gm_id", gm_id)):
        if value is not None:
            _finite(f"{device} at {corner}, {temp} C", name, value)
    numerator, denominator = _output(out)
    data = table(device, corner, temp, folder)
    if gm_id is not None:
        return _by_gm_id(data, numerator, denominator, gm_id, l, vds, vsb)
    return _figure(data, numerator, denominator, l, vds, vsb, vgs)


def lookup_vgs(device, *, gm_id, l, vds, vsb=0.0, corner="tt", temp=27, folder=None):
    return lookup(device, "VGS", gm_id=gm_id, l=l, vds=vds, vsb=vsb, corner=corner, temp=temp, folder=folder)
