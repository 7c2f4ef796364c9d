import json
import math

import numpy as np
import pytest

from artsize import cli
from artsize.devices import DEVICES
from artsize.kit import find_kit
from artsize.lookup import (
    PEAK_SHARE, AmbiguousLookupError, NearPeakError, NotANumberError, OutOfTableError, Table, TableMissingError,
    TableRecordError, UnknownCornerError, UnknownTemperatureError, crossings, lookup, lookup_vgs, table,
)
from artsize.operating import fingers
from artsize.tables import DEFAULT_FOLDER, QUANTITIES, Grid, Sweep, TableError, record, table_path, write_table
from spice import simulate

LVT = ("nfet_01v8_lvt", "pfet_01v8_lvt")
OTA_DEVICES = (*LVT, "nfet_03v3_nvt")

# One grid point with unequal indices along L, Vsb, Vgs and Vds.
INDEX = (2, 1, 30, 20)
POINT = {"l": 0.5, "vsb": 0.2, "vgs": 0.75, "vds": 0.6}

# Inside every axis of every OTA device's table, and off its grid.
OFF_GRID = {"l": 0.83, "vds": 0.57, "vsb": 0.33, "vgs": 0.71}


def stored(name):
    with np.load(table_path(DEFAULT_FOLDER, name, "tt", 27)) as data:
        return {key: np.array(data[key]) for key in data.files if key != "record"}


# Grid points against ngspice

@pytest.fixture(scope="module")
def operating_points(tmp_path_factory):
    """Both lvt devices at POINT, each on its own sources, in one .op run."""
    lines = [
        "* nfet_01v8_lvt and pfet_01v8_lvt at one table grid point",
        f".lib {find_kit().library} tt",
        ".option wnflag=1",
        ".temp 27",
    ]
    for name in LVT:
        device = DEVICES[name]
        gate, drain, body = f"g_{name}", f"d_{name}", f"b_{name}"
        if device.polarity == "n":
            lines += [f"vg_{name} {gate} 0 {POINT['vgs']}", f"vd_{name} {drain} 0 {POINT['vds']}", f"vb_{name} 0 {body} {POINT['vsb']}"]
        else:
            lines += [f"vg_{name} 0 {gate} {POINT['vgs']}", f"vd_{name} 0 {drain} {POINT['vds']}", f"vb_{name} {body} 0 {POINT['vsb']}"]
        lines.append(f"x_{name} {drain} {gate} 0 {body} {device.model} w={device.finger_width / 1000:g} l={POINT['l']:g} nf=1")
    lines += [".control", "set num_threads=1", "option numdgt=10", "op"]
    for name in LVT:
        for quantity in ("id", "gm", "cgg", "cgso", "cgdo"):
            lines.append(f"let {quantity}_{name} = @m.x_{name}.{DEVICES[name].instance}[{quantity}]")
            lines.append(f"print {quantity}_{name}")
    lines += [".endc", ".end"]
    figures, _ = simulate("\n".join(lines) + "\n", tmp_path_factory.mktemp("operating_points"))
    return figures


@pytest.mark.parametrize("name", LVT)
def test_grid_point_returns_the_stored_numbers(name):
    data = stored(name)
    assert (data["L"][INDEX[0]], data["VSB"][INDEX[1]], data["VGS"][INDEX[2]], data["VDS"][INDEX[3]]) == (
        POINT["l"], POINT["vsb"], POINT["vgs"], POINT["vds"])
    for quantity in ("ID", "GM", "GDS"):
        assert lookup(name, quantity, **POINT) == data[quantity][INDEX]


@pytest.mark.parametrize("name", LVT)
def test_table_run_used_the_same_instance(name):
    device = DEVICES[name]
    deck = (DEFAULT_FOLDER / "runs" / f"{name}_tt_27" / "deck.spice").read_text().splitlines()
    assert f"x{INDEX[0]}_{INDEX[1]} d g 0 b{INDEX[1]} {device.model} w=1.5 l=0.5 nf=1 ad=0.375 as=0.375 pd=2 ps=2" in deck
    body = "b1 0" if device.polarity == "p" else "0 b1"
    assert f"vb{INDEX[1]} {body} 0.2" in deck


@pytest.mark.parametrize("name", LVT)
def test_grid_point_matches_ngspice(name, operating_points):
    figures = {quantity: operating_points[f"{quantity}_{name}"] for quantity in ("id", "gm", "cgg", "cgso", "cgdo")}
    assert figures["id"] > 0
    assert lookup(name, "ID", **POINT) == pytest.approx(figures["id"], rel=1e-5)
    assert lookup(name, "GM", **POINT) == pytest.approx(figures["gm"], rel=1e-5)
    gate = figures["cgg"] + figures["cgso"] + figures["cgdo"]
    assert lookup(name, "CGG", **POINT) == pytest.approx(gate, rel=1e-5)


# Ends of every axis

MIDDLE = {"l": 0.75, "vds": 0.6, "vsb": 0.2, "vgs": 0.7}
AXES = [("l", "L", "L (um)", "L = {:g} um"), ("vds", "VDS", "Vds (V)", "Vds = {:g} V"),
        ("vsb", "VSB", "Vsb (V)", "Vsb = {:g} V"), ("vgs", "VGS", "Vgs (V)", "Vgs = {:g} V")]
SIDES = [(0, -1), (-1, 1)]


@pytest.mark.parametrize("name", OTA_DEVICES)
@pytest.mark.parametrize("argument, axis, label, shown", AXES)
@pytest.mark.parametrize("end, outward", SIDES)
def test_axis_ends(name, argument, axis, label, shown, end, outward):
    edge = float(table(name).axes[axis][end])
    inside = {**MIDDLE, argument: edge - 0.001 * outward}
    outside = {**MIDDLE, argument: edge + 0.001 * outward}
    lookup(name, "ID", **inside)
    with pytest.raises(OutOfTableError) as error:
        lookup(name, "ID", **outside)
    assert error.value.axis == label
    assert error.value.excess == pytest.approx(0.001, abs=1e-9)
    message = str(error.value)
    assert message.startswith(f"{name} at tt, 27 C, ")
    assert shown.format(outside[argument]) in message
    assert "L = {l:g} um, Vds = {vds:g} V, Vsb = {vsb:g} V".format(**outside) in message


@pytest.mark.parametrize("name", OTA_DEVICES)
@pytest.mark.parametrize("end, outward", [("greatest", 1), ("least", -1)])
def test_gm_id_ends(name, end, outward):
    """The least gm/ID is the curve's end, and the greatest is PEAK_SHARE of its peak."""
    bias = {key: MIDDLE[key] for key in ("l", "vds", "vsb")}
    _, curve = table(name).gm_id_range(**bias)
    assert curve[0] > curve[-1]
    edge = float(PEAK_SHARE * curve[0] if end == "greatest" else curve[-1])
    lookup(name, "ID", gm_id=edge - 0.001 * outward, **bias)
    with pytest.raises(NearPeakError if end == "greatest" else OutOfTableError) as error:
        lookup(name, "ID", gm_id=edge + 0.001 * outward, **bias)
    assert error.value.axis == "gm/ID (1/V)"
    assert error.value.excess == pytest.approx(0.001, abs=1e-9)
    message = str(error.value)
    where = f"{name} at tt, 27 C, L = 0.75 um, Vds = 0.6 V, Vsb = 0.2 V: gm/ID"
    if end == "greatest":
        assert message.startswith(f"{where} = {edge + 0.001:g} is above {PEAK_SHARE:g} of its peak {curve[0]:.4g}")
    else:
        assert message.startswith(f"{where} (1/V) = {edge - 0.001:g} ")


# The native device's step between model bins

@pytest.mark.parametrize("length", [0.6, 0.61])
def test_native_lengths_next_to_the_bin_edge(length):
    assert lookup("nfet_03v3_nvt", "ID", l=length, vds=0.6, vsb=0.2, vgs=0.3) > 0


def test_native_gap_between_bins():
    with pytest.raises(OutOfTableError) as error:
        lookup("nfet_03v3_nvt", "ID", l=0.605, vds=0.6, vsb=0.2, vgs=0.3)
    assert error.value.axis == "L (um)"
    assert error.value.excess == pytest.approx(0.005, abs=1e-9)
    assert "nfet_03v3_nvt at tt, 27 C, L = 0.605 um" in str(error.value)


# Table records

def copy_table(folder, name="nfet_01v8_lvt", arrays_changed=None, **changes):
    with np.load(table_path(DEFAULT_FOLDER, name, "tt", 27)) as data:
        arrays = {key: np.array(data[key]) for key in data.files}
    arrays.update(arrays_changed or {})
    table_record = json.loads(str(arrays.pop("record")))
    for key, value in changes.items():
        table_record[key] = value(table_record[key]) if callable(value) else value
    path = table_path(folder, name, "tt", 27)
    path.parent.mkdir(parents=True)
    np.savez(path, record=json.dumps(table_record, sort_keys=True), **arrays)
    return path


def test_unchanged_copy_opens(tmp_path):
    copy_table(tmp_path)
    assert Table("nfet_01v8_lvt", folder=tmp_path).record["kit_hash"] == find_kit().model_hash("tt")


def shorter_grid(grid):
    return {**grid, "vsb_mv": grid["vsb_mv"][:-1]}


@pytest.mark.parametrize("key, change", [
    ("kit_hash", "0" * 64),
    ("grid", shorter_grid),
    ("finger_width_nm", 1000),
    ("diffusion", {"ad": 0.2175, "as": 0.2175, "pd": 1.79, "ps": 1.79}),
])
def test_changed_record_is_refused(tmp_path, key, change):
    copy_table(tmp_path, **{key: change})
    with pytest.raises(TableRecordError, match=f"its {key} is "):
        Table("nfet_01v8_lvt", folder=tmp_path)


@pytest.mark.parametrize("axis", ["L", "VSB", "VGS", "VDS"])
def test_axis_unlike_the_grid_is_refused(tmp_path, axis):
    """A table whose stored axis is scaled as a build with * 1000 in place of / 1000 would store
    it, while its record still gives the grid, is refused rather than read without its body effect."""
    with np.load(table_path(DEFAULT_FOLDER, "nfet_01v8_lvt", "tt", 27)) as data:
        scaled = np.array(data[axis]) * 1e6
    copy_table(tmp_path, arrays_changed={axis: scaled})
    with pytest.raises(TableError, match=f"its {axis} axis is not the grid's"):
        Table("nfet_01v8_lvt", folder=tmp_path)


def test_table_cut_short_is_refused(tmp_path):
    path = table_path(tmp_path, "nfet_01v8_lvt", "tt", 27)
    path.parent.mkdir(parents=True)
    path.write_bytes(table_path(DEFAULT_FOLDER, "nfet_01v8_lvt", "tt", 27).read_bytes()[:100_000])
    with pytest.raises(TableError):
        Table("nfet_01v8_lvt", folder=tmp_path)


# Wrong requests

def test_missing_table_names_the_build_command(tmp_path):
    command = "artsize tables --device nfet_01v8_lvt --corner tt --temp 27"
    with pytest.raises(TableMissingError, match=command):
        Table("nfet_01v8_lvt", folder=tmp_path)
    with pytest.raises(TableMissingError, match=command):
        lookup("nfet_01v8_lvt", "ID", folder=tmp_path, **POINT)


@pytest.mark.parametrize("argument, value", [("gm_id", math.nan), ("vds", math.inf), ("l", math.nan), ("vgs", math.nan)])
def test_not_a_number_is_refused_by_name(argument, value):
    arguments = {**{key: POINT[key] for key in ("l", "vds", "vsb")}, "gm_id": 12.0, argument: value}
    if argument == "vgs":
        del arguments["gm_id"]
    with pytest.raises(NotANumberError) as error:
        lookup("pfet_01v8_lvt", "ID_W", **arguments)
    message = str(error.value)
    assert f"{argument} = {value}" in message and "\n" not in message
    assert message.startswith("pfet_01v8_lvt at tt, 27 C: ")


def test_not_a_number_is_refused_where_the_output_is_the_argument():
    with pytest.raises(NotANumberError, match="vgs = nan"):
        lookup("nfet_01v8_lvt", "VGS", l=0.5, vds=0.6, vsb=0.2, vgs=math.nan)
    with pytest.raises(NotANumberError, match="gm_id = nan"):
        lookup_vgs("nfet_01v8_lvt", gm_id=math.nan, l=0.5, vds=0.6, vsb=0.2)


@pytest.mark.parametrize("call, shown", [
    (lambda data: data.vgs_at(math.nan, 0.5, 0.6, 0.2), "gm_id = nan"),
    (lambda data: data.vgs_at(12.0, 0.5, 0.6, math.inf), "vsb = inf"),
    (lambda data: data.gm_id_range(math.nan, 0.6, 0.2), "l = nan"),
    (lambda data: data.curves(("ID",), 0.5, -math.inf, 0.2), "vds = -inf"),
    (lambda data: data.at(("ID",), 0.5, 0.6, 0.2, math.nan), "vgs = nan"),
])
def test_table_methods_refuse_not_a_number(call, shown):
    with pytest.raises(NotANumberError, match=shown):
        call(table("nfet_01v8_lvt"))


def test_unknown_corner_lists_the_kit_corners():
    with pytest.raises(UnknownCornerError) as error:
        lookup("nfet_01v8_lvt", "ID", corner="xx", **POINT)
    message = str(error.value)
    assert "corner 'xx' is unknown" in message and "tt, ss, ff, sf, fs" in message
    assert "artsize tables" not in message and "\n" not in message


def test_unknown_temperature_lists_the_table_temperatures():
    with pytest.raises(UnknownTemperatureError) as error:
        lookup("nfet_01v8_lvt", "ID", temp=26, **POINT)
    message = str(error.value)
    assert "temperature 26 C is unknown" in message and "0, 27, 85 C" in message
    assert "artsize tables" not in message and "\n" not in message


def test_known_corner_without_a_table_names_the_build_command(tmp_path):
    with pytest.raises(TableMissingError, match="artsize tables --device nfet_01v8_lvt --corner ss --temp 0$"):
        lookup("nfet_01v8_lvt", "ID", corner="ss", temp=0, folder=tmp_path, **POINT)


def test_fingers_check_the_corner():
    with pytest.raises(UnknownCornerError, match="'xx'"):
        fingers("nfet_01v8_lvt", 0.5, [("tt", 27), ("xx", 27)])


def test_command_reports_a_bad_lookup_in_one_line(capsys):
    def main(argv):
        lookup("nfet_01v8_lvt", "ID", corner="xx", **POINT)

    assert cli.run(main, []) == 2
    error = capsys.readouterr().err
    assert error.startswith("error: nfet_01v8_lvt: corner 'xx' is unknown") and error.count("\n") == 1


def test_unknown_output_fails():
    with pytest.raises(TableError, match="GM_XYZ"):
        lookup("nfet_01v8_lvt", "GM_XYZ", **POINT)


def test_both_vgs_and_gm_id_fail():
    with pytest.raises(TableError, match="exactly one of vgs and gm_id"):
        lookup("nfet_01v8_lvt", "ID", gm_id=10.0, **POINT)


def test_neither_vgs_nor_gm_id_fails():
    bias = {key: POINT[key] for key in ("l", "vds", "vsb")}
    with pytest.raises(TableError, match="exactly one of vgs and gm_id"):
        lookup("nfet_01v8_lvt", "ID", **bias)


# Ratio outputs

@pytest.mark.parametrize("name", OTA_DEVICES)
def test_ratios_agree_with_their_parts(name):
    current = lookup(name, "ID", **OFF_GRID)
    gm = lookup(name, "GM", **OFF_GRID)
    gate = lookup(name, "CGG", **OFF_GRID)
    assert current > 0 and gm > 0 and gate > 0
    assert lookup(name, "W", **OFF_GRID) == 1.5
    assert lookup(name, "GM_ID", **OFF_GRID) == pytest.approx(gm / current, rel=1e-12)
    assert lookup(name, "FT", **OFF_GRID) == pytest.approx(gm / (2 * math.pi * gate), rel=1e-12)
    assert lookup(name, "ID_W", **OFF_GRID) == pytest.approx(current / 1.5, rel=1e-12)


# gm/ID range on a small table of our own

SMALL_GRID = Grid(lengths=(500,), vsb=(0,), vgs=Sweep(0, 400, 100), vds=(Sweep(0, 500, 500),))
SMALL_BIAS = {"l": 0.5, "vds": 0.5, "vsb": 0.0}


def small_table(folder, gm_id):
    device = DEVICES["nfet_01v8_lvt"]
    current = np.array([1e-9, 1e-8, 1e-7, 1e-6, 1e-5])
    shape = (1, 1, len(current), 2)
    arrays = {quantity: np.full(shape, 1e-15) for quantity in QUANTITIES}
    arrays["ID"] = np.broadcast_to(current[:, None], shape).copy()
    arrays["GM"] = np.broadcast_to((np.array(gm_id) * current)[:, None], shape).copy()
    axes = {"L": np.array([0.5]), "VSB": np.array([0.0]), "VGS": np.arange(5) / 10, "VDS": np.array([0.0, 0.5])}
    write_table(table_path(folder, device.name, "tt", 27), {**axes, **arrays},
                record(device, "tt", 27, SMALL_GRID, find_kit()))
    return Table(device.name, folder=folder, grid=SMALL_GRID)


@pytest.mark.parametrize("gm_id, nodes, curve", [
    ([30, 25, 20, 10, 5], [0.0, 0.1, 0.2, 0.3, 0.4], [30, 25, 20, 10, 5]),
    ([10, 20, 30, 15, 5], [0.2, 0.3, 0.4], [30, 15, 5]),
    ([30, 20, 10, 15, 12], [0.0, 0.1, 0.2], [30, 20, 10]),
    ([5, 10, 15, 20, 30], [0.4], [30]),
])
def test_gm_id_range_starts_at_the_greatest(tmp_path, gm_id, nodes, curve):
    data = small_table(tmp_path, gm_id)
    found_nodes, found_curve = data.gm_id_range(**SMALL_BIAS)
    assert found_nodes.tolist() == pytest.approx(nodes)
    assert found_curve.tolist() == pytest.approx(curve, rel=1e-12)
    with pytest.raises(NearPeakError):
        data.vgs_at(30.0, **SMALL_BIAS)
    with pytest.raises(OutOfTableError) as error:
        data.vgs_at(30.001, **SMALL_BIAS)
    assert not isinstance(error.value, NearPeakError)
    assert error.value.high == pytest.approx(30.0, rel=1e-12)
    assert error.value.low == pytest.approx(curve[-1], rel=1e-12)


def test_gm_id_reached_twice_is_refused(tmp_path):
    """Past its peak this gm/ID falls to 10, rises to 15 and falls to 12, so 13 has three answers."""
    data = small_table(tmp_path, [30, 20, 10, 15, 12])
    with pytest.raises(AmbiguousLookupError, match="rises again"):
        data.vgs_at(13.0, **SMALL_BIAS)
    assert 0.0 < data.vgs_at(25.0, **SMALL_BIAS) < 0.1
    assert 0.1 < data.vgs_at(16.0, **SMALL_BIAS) < 0.2
    assert data.vgs_at(20.0, **SMALL_BIAS) == pytest.approx(0.1)


@pytest.mark.parametrize("gm_id", [[30, 20, 20, 10, 5], [30, 20, 20, 20, 5]], ids=["two", "three"])
def test_gm_id_on_adjacent_nodes_has_one_answer(tmp_path, gm_id):
    assert small_table(tmp_path, gm_id).vgs_at(20.0, **SMALL_BIAS) == pytest.approx(0.1)


# Crossings of the asked gm/ID

@pytest.mark.parametrize("difference, found", [
    ([3.0, 1.0, -1.0, -2.0], [2]),
    ([3.0, 0.0, 0.0, -2.0], [1]),
    ([3.0, 0.0, 0.0, 0.0, -2.0], [1]),
    ([3.0, -1.0, -2.0, 1.0, 2.0], [1, 3]),
    ([3.0, 2.0, 1.0, 0.0], [3]),
    ([3.0, 2.0, 0.0, 0.0], [2]),
    ([3.0, 0.0, 2.0, -1.0], [1, 3]),
], ids=["one sign change", "two on the target", "three on the target", "down and up through", "ends on the target",
        "ends on two", "touches then crosses"])
def test_crossings(difference, found):
    assert crossings(np.array(difference)) == found


def test_crossings_within_the_tolerance():
    assert crossings(np.array([3.0, 4e-13, -4e-13, -2.0]), tolerance=1e-12) == [1]
    assert crossings(np.array([3.0, 4e-13, -4e-13, -2.0])) == [2]


# Interpolation in L

@pytest.mark.parametrize("name, length, nodes", [
    ("nfet_01v8_lvt", 0.553, [0.5, 0.6, 0.75]),
    ("nfet_01v8_lvt", 0.7, [0.5, 0.6, 0.75, 1.0]),
    ("nfet_01v8_lvt", 0.45, [0.35, 0.4, 0.5]),
    ("nfet_01v8_lvt", 2.1, [2.0, 2.25, 2.5]),
    ("pfet_01v8_lvt", 1.2, [1.0, 1.5]),
    ("nfet_03v3_nvt", 0.57, [0.5, 0.55, 0.6]),
    ("nfet_03v3_nvt", 0.7, [0.61, 0.75, 0.9]),
])
def test_length_nodes_stay_in_one_model_bin(name, length, nodes):
    index, weights = table(name)._length_weights(length, "test")
    assert table(name).axes["L"][index].tolist() == pytest.approx(nodes)
    assert weights.sum() == pytest.approx(1.0)


def test_vgs_is_interpolated_in_length_as_a_voltage():
    """Vgs at a gm/ID, between lengths, is the weighted sum of the lengths' own Vgs, not a geometric mean."""
    bias = {"gm_id": 16.32, "vds": 0.232, "vsb": 1.272}
    data = table("nfet_03v3_nvt")
    index, weights = data._length_weights(0.571, "test")
    at_nodes = [lookup("nfet_03v3_nvt", "VGS", l=float(l), **bias) for l in data.axes["L"][index]]
    assert lookup("nfet_03v3_nvt", "VGS", l=0.571, **bias) == pytest.approx(float(np.dot(weights, at_nodes)), abs=1e-12)
    assert float(np.exp(np.dot(weights, np.log(at_nodes)))) - float(np.dot(weights, at_nodes)) > 5e-3
