import math
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from artsize import accuracy
from artsize.accuracy import SWEEP, AccuracyError, Point, errors, read_operating, verdict
from artsize.devices import DEVICES
from artsize.lookup import PEAK_SHARE, NearPeakError, lookup, table
from spice import MODELS, simulate


def rows(values, key="ID_W"):
    base = {"ID_W": 0.0, "gm_id_error": 0.0, "GM_GDS": 0.0, "FT": 0.0, "vgs_error": 0.0}
    return [{**base, key: value} for value in values]


@pytest.mark.parametrize("key", ["ID_W", "gm_id_error", "GM_GDS", "FT"])
def test_median_limit(key):
    assert verdict(rows([0.0099, 0.0099, 0.0099], key)) == []
    misses = verdict(rows([0.0101, 0.0101, 0.0101], key))
    assert len(misses) == 1 and "median" in misses[0]


@pytest.mark.parametrize("key", ["ID_W", "gm_id_error", "GM_GDS", "FT"])
def test_worst_limit_in_both_orders(key):
    assert verdict(rows([0.0, 0.0, -0.049], key)) == []
    for values in ([0.0, 0.0, -0.051], [-0.051, 0.0, 0.0], [0.051, 0.002, 0.0], [0.0, 0.002, 0.051]):
        misses = verdict(rows(values, key))
        assert len(misses) == 1 and "worst" in misses[0], values


def test_vgs_limit_in_both_orders():
    assert verdict(rows([0.0049, -0.0049], "vgs_error")) == []
    assert verdict(rows([0.0051, 0.001], "vgs_error")) != []
    assert verdict(rows([0.001, -0.0051], "vgs_error")) != []


def test_undecided_points_fail():
    with pytest.raises(AccuracyError):
        verdict([])
    with pytest.raises(AccuracyError):
        verdict(rows([math.nan, 0.0]))
    assert verdict(rows([math.inf, 0.0], "vgs_error")) != []


def sweep_file(path, vectors, rows_count):
    lines = [" ".join(["v-sweep", *vectors])]
    for row in range(rows_count):
        lines.append(" ".join(f"{value:.6e}" for value in [row * 1e-3] + [1e-6 * (row + 1)] * len(vectors)))
    path.write_text("\n".join(lines) + "\n")


def test_operating_output_read(tmp_path):
    vectors = ["@m.x0.mdevice[id]", "@m.x0.mdevice[gm]"]
    path = tmp_path / "operating.txt"
    sweep_file(path, vectors, 5)
    assert read_operating(path, vectors, 5).shape == (5, 2)


@pytest.mark.parametrize("damage", ["missing", "short", "token", "header", "row"])
def test_damaged_operating_output_fails(tmp_path, damage):
    vectors = ["@m.x0.mdevice[id]", "@m.x0.mdevice[gm]"]
    path = tmp_path / "operating.txt"
    sweep_file(path, vectors, 5)
    lines = path.read_text().splitlines()
    if damage == "missing":
        path.unlink()
    elif damage == "short":
        path.write_text("\n".join(lines[:-1]) + "\n")
    elif damage == "token":
        path.write_text("\n".join(lines[:3] + [lines[3].replace("e-06", "x-06", 1)] + lines[4:]) + "\n")
    elif damage == "header":
        path.write_text("\n".join(["v-sweep @m.x0.mdevice[gm] @m.x0.mdevice[id]"] + lines[1:]) + "\n")
    elif damage == "row":
        path.write_text("\n".join(lines[:3] + [lines[3].rsplit(" ", 1)[0]] + lines[4:]) + "\n")
    with pytest.raises(AccuracyError):
        read_operating(path, vectors, 5)


def test_vgs_error_sense():
    """gm/ID falling linearly from 20 to 10 over the sweep reaches 16 six steps before the centre."""
    rows_count = 2 * SWEEP + 1
    gm_id = np.linspace(20, 10, rows_count)
    current = np.full(rows_count, 1e-6)
    columns = {"id": current, "gm": gm_id * current, "gds": current, "cgg": np.full(rows_count, 1e-15)}
    columns.update(cgso=np.zeros(rows_count), cgdo=np.zeros(rows_count))
    data = np.stack([columns[name] for name in accuracy.PRINTED], axis=1)
    point = Point(l=0.5, vds=0.6, vsb=0.0, gm_id=16.0, vgs=0.6)
    point.predicted = {"ID_W": 1e-6 / 1.5, "GM_ID": 16.0, "GM_GDS": 16.0, "FT": 16e-6 / (2 * math.pi * 1e-15)}
    (row,) = errors([point], data, 1.5)
    steps = 30 / SWEEP
    assert row["vgs_error"] == pytest.approx(-6e-3 * steps)
    assert row["gm_id_error"] == pytest.approx(15 / 16 - 1)
    assert row["ID_W"] == pytest.approx(0, abs=1e-12)
    assert row["GM_GDS"] == pytest.approx(0, abs=1e-12)
    assert row["FT"] == pytest.approx(0, abs=1e-12)


def test_no_crossing_is_a_miss():
    rows_count = 2 * SWEEP + 1
    current = np.full(rows_count, 1e-6)
    columns = {"id": current, "gm": 30 * current, "gds": current, "cgg": np.full(rows_count, 1e-15)}
    columns.update(cgso=np.zeros(rows_count), cgdo=np.zeros(rows_count))
    data = np.stack([columns[name] for name in accuracy.PRINTED], axis=1)
    point = Point(l=0.5, vds=0.6, vsb=0.0, gm_id=16.0, vgs=0.6)
    point.predicted = {"ID_W": 1.0, "GM_ID": 16.0, "GM_GDS": 1.0, "FT": 1.0}
    (row,) = errors([point], data, 1.5)
    assert verdict([row]) != []


def operating_point(folder, device, l, vgs, vds, vsb):
    """One device at one point by its own ngspice run: printed id, gm, cgg, cgso, cgdo, cgbo and the AC gate capacitance."""
    sign = -1 if device.polarity == "p" else 1
    instance = f"@m.x1.{device.instance}"
    printed = ("id", "gm", "cgg", "cgso", "cgdo", "cgbo")
    figures, _ = simulate(f"""* {device.name} at one point
.lib {MODELS} tt
.option wnflag=1
.temp 27
vg g 0 dc {sign * vgs} ac 1
vd d 0 {sign * vds}
vb b 0 {-sign * vsb}
x1 d g 0 b {device.model} w={device.finger_width / 1000} l={l} nf=1
.control
set num_threads=1
op
{"".join(f"let {name} = {instance}[{name}]{chr(10)}print {name}{chr(10)}" for name in printed)}ac lin 1 1e6 1e6
let gate_capacitance = abs(imag(vg#branch)) / (2 * pi * 1e6)
print gate_capacitance
.endc
.end
""", folder)
    assert set(figures) >= {*printed, "gate_capacitance"}, figures
    return figures


@pytest.mark.parametrize("name", list(DEVICES))
def test_hand_calculation_at_a_grid_point(tmp_path, name):
    """fT and gm/ID from ngspice's printed gm, id and capacitances, worked out here, against the lookup.

    The AC gate capacitance of the same device is a second simulation of CGG: leaving out the
    overlap capacitances would put the table 15 to 30% low.
    """
    device = DEVICES[name]
    l, vgs, vds, vsb = 0.5, 0.8, 0.6, 0.2
    if name == "nfet_03v3_nvt":
        vgs = 0.1
    if name == "pfet_01v8":
        vgs = 1.2
    printed = operating_point(tmp_path, device, l, vgs, vds, vsb)
    gate = printed["cgg"] + printed["cgso"] + printed["cgdo"] + printed["cgbo"]
    transit = printed["gm"] / (2 * math.pi * gate)
    ratio = printed["gm"] / printed["id"]
    assert lookup(name, "FT", vgs=vgs, l=l, vds=vds, vsb=vsb) == pytest.approx(transit, rel=1e-5)
    assert lookup(name, "GM_ID", vgs=vgs, l=l, vds=vds, vsb=vsb) == pytest.approx(ratio, rel=1e-5)
    assert lookup(name, "CGG", vgs=vgs, l=l, vds=vds, vsb=vsb) == pytest.approx(printed["gate_capacitance"], rel=0.03)


STEEP_OUTPUT_CONDUCTANCE = (
    "pfet_01v8: gm/gds is 7.0% off at L = 0.553 um, Vds = 0.65 V, Vsb = 0.33 V, gm/ID = 17.6, "
    "where the model's gds halves from 0.5 to 0.6 um, flat at first and then steeply"
)


@pytest.mark.parametrize(
    "name",
    [pytest.param(name, marks=pytest.mark.xfail(strict=True, reason=STEEP_OUTPUT_CONDUCTANCE)) if name == "pfet_01v8" else name for name in DEVICES],
)
def test_lookup_agrees_with_ngspice_between_grid_points(name, capsys, tmp_path):
    """20 fixed-seed points off every grid axis per device; `make accuracy` runs more."""
    points, rows_found, misses = accuracy.check(name, 20, seed=1, run_folder=tmp_path)
    with capsys.disabled():
        print()
        print(accuracy.report(name, points, rows_found))
    assert misses == []


# the seven points that missed the limits

MISSED = tomllib.loads((Path(__file__).parent / "cases/accuracy/missed_points.toml").read_text())["point"]
REFUSED = [point for point in MISSED if point["held"] == "refused"]
AGREES_BY_VGS = [point for point in MISSED if point["held"] == "agrees"]
STILL_MISSED = [point for point in MISSED if point["held"] == "missed"]
BODY_BIAS_BETWEEN_NODES = (
    "pfet_01v8_lvt at ss, 0 C: ID/W is 5.17% and fT 4.95% off at L = 2.581 um, Vds = 0.6527 V, Vsb = 0.1412 V, "
    "gm/ID = 19.15, where gm/ID interpolated at a fixed Vgs between the Vsb = 0, 0.2 and 0.4 V nodes reads "
    "0.33% low, which in weak inversion moves the solved Vgs by 2.8 mV"
)


def where(point):
    return f"{point['device']} at {point['corner']}, {point['temp']} C"


def test_missed_points_are_seven():
    assert len(MISSED) == 7
    assert len(REFUSED) == 5 and all("gm_id" in point for point in REFUSED)
    assert len(AGREES_BY_VGS) == 1 and all("vgs" in point for point in AGREES_BY_VGS)
    assert len(STILL_MISSED) == 1 and all("gm_id" in point for point in STILL_MISSED)


def peaks(point):
    """The peak gm/ID at each table length that a lookup at the point's length reads. A lookup by
    gm/ID solves for Vgs at each of those lengths, so the band holds at each."""
    data = table(point["device"], point["corner"], point["temp"])
    index, _ = data._length_weights(point["l"], "test")
    return [float(data.gm_id_range(float(length), point["vds"], point["vsb"])[1][0]) for length in data.axes["L"][index]]


def agreement(device, corner, temp, bias, gm_id, folder):
    """The errors of a lookup by gm/ID against ngspice at the looked-up point."""
    looked = {"corner": corner, "temp": temp, "gm_id": gm_id, **bias}
    point = Point(bias["l"], bias["vds"], bias["vsb"], gm_id, lookup(device, "VGS", **looked),
                  {ratio: lookup(device, ratio, **looked) for ratio in accuracy.RATIOS})
    data = accuracy.simulate(device, [point], corner, temp, folder)
    return errors([point], data, DEVICES[device].finger_width / 1000)[0]


def meets_the_limits(found):
    # One point meets the worst-case limits, since a median of one is that point.
    return all(abs(found[key]) < accuracy.WORST_LIMIT for key in ("ID_W", "gm_id_error", "GM_GDS", "FT")) and (
        abs(found["vgs_error"]) < accuracy.VGS_LIMIT)


@pytest.mark.parametrize("point", REFUSED, ids=where)
def test_lookup_near_the_gm_id_peak_is_refused(point):
    bias = {key: point[key] for key in ("l", "vds", "vsb")}
    assert PEAK_SHARE * min(peaks(point)) < point["gm_id"] <= max(peaks(point)) * 1.05
    shown = re.escape(f"Vds = {point['vds']:g} V, Vsb = {point['vsb']:g} V: gm/ID = {point['gm_id']:g} is above {PEAK_SHARE:g}")
    with pytest.raises(NearPeakError, match=f"^{re.escape(where(point))}, L = .* um, {shown}"):
        lookup(point["device"], "ID_W", gm_id=point["gm_id"], corner=point["corner"], temp=point["temp"], **bias)


@pytest.mark.parametrize("point", REFUSED, ids=where)
def test_lookup_just_inside_the_peak_band_meets_the_limits(point, tmp_path):
    """At the same device, corner and bias, gm/ID just under PEAK_SHARE of the least of those
    peaks is looked up, and ngspice at that point agrees within the accuracy check's limits."""
    bias = {key: point[key] for key in ("l", "vds", "vsb")}
    found = agreement(point["device"], point["corner"], point["temp"], bias, 0.999 * PEAK_SHARE * min(peaks(point)), tmp_path)
    assert meets_the_limits(found), found


@pytest.mark.parametrize("point", STILL_MISSED, ids=where)
def test_missed_point_is_looked_up_below_the_peak_band(point):
    bias = {key: point[key] for key in ("l", "vds", "vsb")}
    assert point["gm_id"] < PEAK_SHARE * min(peaks(point))
    assert math.isfinite(lookup(point["device"], "ID_W", gm_id=point["gm_id"], corner=point["corner"], temp=point["temp"], **bias))


@pytest.mark.parametrize(
    "point",
    [pytest.param(point, marks=pytest.mark.xfail(strict=True, raises=AssertionError, reason=BODY_BIAS_BETWEEN_NODES))
     for point in STILL_MISSED],
    ids=where,
)
def test_lookup_by_gm_id_between_body_bias_nodes_meets_the_limits(point, tmp_path):
    bias = {key: point[key] for key in ("l", "vds", "vsb")}
    found = agreement(point["device"], point["corner"], point["temp"], bias, point["gm_id"], tmp_path)
    assert meets_the_limits(found), found


@pytest.mark.parametrize("point", AGREES_BY_VGS, ids=where)
def test_gds_between_the_long_tables_meets_the_limit(point, tmp_path):
    bias = {key: point[key] for key in ("l", "vds", "vsb")}
    device, corner, temp = point["device"], point["corner"], point["temp"]
    predicted = lookup(device, "GDS", vgs=point["vgs"], corner=corner, temp=temp, **bias)
    data = accuracy.simulate(device, [Point(bias["l"], bias["vds"], bias["vsb"], 10.0, point["vgs"])], corner, temp, tmp_path)
    simulated = abs(data[SWEEP, accuracy.PRINTED.index("gds")])
    assert abs(predicted / simulated - 1) < accuracy.WORST_LIMIT, f"{predicted / simulated - 1:+.2%}"
