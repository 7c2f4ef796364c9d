import json
import math
import shutil

import numpy as np
import pytest

from artsize import cli
from artsize.devices import DEVICES
from artsize.kit import find_kit
from artsize.lookup import (
    FLOOR, PEAK_SHARE, SPREAD, AmbiguousLookupError, NearPeakError, NotANumberError, OutOfTableError, Table,
    TableFormatError, TableMissingError, TableRecordError, UnknownCornerError, UnknownTemperatureError, crossings,
    lookup, lookup_vgs, table,
)
from artsize.operating import fingers
from artsize.tables import (
    AXES as TABLE_AXES, DEFAULT_FOLDER, QUANTITIES, Grid, Sweep, TableError, old_table_path, record, table_path, write_table,
)
from spice import simulate

LVT = ("nfet_01v8_lvt", "pfet_01v8_lvt")
OTA_DEVICES = (*LVT, "nfet_03v3_nvt")

# One grid point with unequal indices along L, Vsb, Vgs and Vds.
INDEX = (2, 1, 30, 20)
POINT = {"l": 0.5, "vsb": 0.2, "vgs": 0.75, "vds": 0.6}

# Inside every axis of every OTA device's table, and off its grid.
OFF_GRID = {"l": 0.83, "vds": 0.57, "vsb": 0.33, "vgs": 0.71}


def stored(name, corner="tt", temp=27):
    """Every array of a table as its file holds it, read without the lookup's code."""
    path = table_path(DEFAULT_FOLDER, name, corner, temp)
    return {key: np.load(path / f"{key}.npy", mmap_mode="r") for key in (*TABLE_AXES, *QUANTITIES)}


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
    """A copy of the tt, 27 C table. Its files are copied, not linked, so that a test that
    garbles one cannot reach build/tables."""
    source = table_path(DEFAULT_FOLDER, name, "tt", 27)
    table_record = json.loads((source / "record.json").read_text())
    for key, value in changes.items():
        table_record[key] = value(table_record[key]) if callable(value) else value
    path = table_path(folder, name, "tt", 27)
    path.mkdir(parents=True)
    (path / "record.json").write_text(json.dumps(table_record))
    for key in (*TABLE_AXES, *QUANTITIES):
        if key in (arrays_changed or {}):
            np.save(path / f"{key}.npy", arrays_changed[key])
        else:
            shutil.copyfile(source / f"{key}.npy", path / f"{key}.npy")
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
    scaled = np.array(stored("nfet_01v8_lvt")[axis]) * 1e6
    copy_table(tmp_path, arrays_changed={axis: scaled})
    with pytest.raises(TableError, match=f"its {axis} axis is not the grid's"):
        Table("nfet_01v8_lvt", folder=tmp_path)


def cut_short(path):
    (path / "GDS.npy").write_bytes((path / "GDS.npy").read_bytes()[:100_000])


def not_an_array(path):
    (path / "GDS.npy").write_bytes(b"not an array\n" * 100)


def cut_record(path):
    (path / "record.json").write_text((path / "record.json").read_text()[:100])


@pytest.mark.parametrize("garble, words", [
    (cut_short, "GDS.npy: not an array file"),
    (not_an_array, "GDS.npy: not an array file"),
    (lambda path: (path / "GDS.npy").unlink(), "GDS.npy: not an array file"),
    (lambda path: np.save(path / "CGG.npy", np.zeros((2, 3))), "CGG.npy: not of the grid's shape"),
    (lambda path: np.save(path / "VSB.npy", np.zeros((9, 1))), "VSB.npy: an axis of shape"),
    (lambda path: np.save(path / "VTH.npy", np.zeros((12, 9, 65, 41), dtype=np.float32)), "VTH.npy: its values are float32"),
    (cut_record, "not a table folder"),
    (lambda path: (path / "record.json").write_text("[3]"), "holds no record"),
], ids=["cut_short", "not_an_array", "array_missing", "wrong_shape", "axis_wrong_shape", "single_precision",
        "record_cut_short", "record_not_a_dict"])
def test_garbled_table_is_refused(tmp_path, garble, words):
    path = copy_table(tmp_path)
    garble(path)
    with pytest.raises(TableError, match=words):
        Table("nfet_01v8_lvt", folder=tmp_path)


@pytest.mark.parametrize("positive", [None, "ID", ["ID", "XY"]], ids=["missing", "not_a_list", "unknown_name"])
def test_record_without_the_positive_quantities_is_refused(tmp_path, positive):
    copy_table(tmp_path, positive=positive)
    with pytest.raises(TableError, match="lists no quantities positive at every point"):
        Table("nfet_01v8_lvt", folder=tmp_path)


def test_positive_quantities_are_read_on_a_logarithmic_scale(tmp_path):
    """The record, not the values, says which quantities are interpolated on a logarithmic scale."""
    path = copy_table(tmp_path)
    assert "CGG" in json.loads((path / "record.json").read_text())["positive"]
    shutil.rmtree(path)
    copy_table(tmp_path, positive=lambda names: [name for name in names if name != "CGG"])
    linear = Table("nfet_01v8_lvt", folder=tmp_path)
    logarithmic = table("nfet_01v8_lvt")
    assert logarithmic.logarithmic["CGG"] and not linear.logarithmic["CGG"]
    off_vds = (0.5, 0.57, 0.2, 0.75)
    assert linear.at(("CGG",), *off_vds)["CGG"] != logarithmic.at(("CGG",), *off_vds)["CGG"]
    assert linear.at(("CGG",), *off_vds)["CGG"] == pytest.approx(logarithmic.at(("CGG",), *off_vds)["CGG"], rel=1e-3)


def test_value_not_finite_is_refused_where_it_is_read(tmp_path):
    """A NaN at L = 0.35 um fails a lookup that reads that length, and only such a lookup,
    since a table is read one length at a time."""
    current = np.array(stored("nfet_01v8_lvt")["ID"])
    current[0, 1, 30, 20] = np.nan
    copy_table(tmp_path, arrays_changed={"ID": current})
    assert lookup("nfet_01v8_lvt", "ID", folder=tmp_path, **{**POINT, "l": 3.0}) > 0
    with pytest.raises(TableError, match=r"ID.npy: a value at L = 0.35 um is not finite"):
        lookup("nfet_01v8_lvt", "ID", folder=tmp_path, **{**POINT, "l": 0.37})
    with pytest.raises(TableError, match=r"ID.npy: a value at L = 0.35 um is not finite"):
        fingers("nfet_01v8_lvt", 0.35, [("tt", 27)], tmp_path)


def test_value_not_finite_on_a_node_is_refused(tmp_path):
    gate = np.array(stored("nfet_01v8_lvt")["CGG"])
    gate[INDEX] = np.inf
    copy_table(tmp_path, arrays_changed={"CGG": gate})
    with pytest.raises(TableError, match=r"CGG.npy: a value at L = 0.5 um is not finite"):
        Table("nfet_01v8_lvt", folder=tmp_path).at(("CGG",), **POINT)


# Tables of the old format

def test_old_single_file_table_names_the_rebuild(tmp_path):
    path = table_path(tmp_path, "pfet_01v8_lvt", "ss", 0)
    path.parent.mkdir(parents=True)
    old_table_path(path).write_bytes(b"PK\x03\x04 a table of format 2")
    command = f"artsize tables --device pfet_01v8_lvt --corner ss --temp 0 --folder {tmp_path}"
    with pytest.raises(TableFormatError) as error:
        lookup("pfet_01v8_lvt", "ID", corner="ss", temp=0, folder=tmp_path, **POINT)
    message = str(error.value)
    assert message.startswith(f"{old_table_path(path)}: a table in the old single-file format")
    assert message.endswith(f"rebuild it with: {command}")


def test_folder_of_an_old_format_names_the_rebuild(tmp_path):
    copy_table(tmp_path, format=2)
    with pytest.raises(TableFormatError) as error:
        Table("nfet_01v8_lvt", folder=tmp_path)
    assert "a table in format 2, where the present format is 3" in str(error.value)
    assert str(error.value).endswith(f"rebuild it with: artsize tables --device nfet_01v8_lvt --corner tt --temp 27 --folder {tmp_path}")


def test_rebuild_command_of_the_default_folder_names_no_folder(monkeypatch, tmp_path):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "build/tables/nfet_01v8_lvt").mkdir(parents=True)
    (tmp_path / "build/tables/nfet_01v8_lvt/tt_27.npz").write_bytes(b"PK\x03\x04 a table of format 2")
    with pytest.raises(TableFormatError) as error:
        Table("nfet_01v8_lvt")
    assert str(error.value).endswith("rebuild it with: artsize tables --device nfet_01v8_lvt --corner tt --temp 27")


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
    with pytest.raises(TableMissingError, match=f"artsize tables --device nfet_01v8_lvt --corner ss --temp 0 --folder {tmp_path}$"):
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


# Reads of the table files against the same arithmetic by hand

# Unequal indices on every axis of every OTA device's table.
NODE_POINT = {"l": 0.6, "vsb": 0.8, "vgs": 0.7, "vds": 0.45}
# Off the grid on Vsb, Vgs and Vds, at the table length of NODE_POINT or between lengths.
OFF_POINTS = [{"l": 0.6, "vsb": 0.33, "vgs": 0.71, "vds": 0.57}, {"l": 0.553, "vsb": 1.07, "vgs": 0.94, "vds": 0.083}]
READ_POINTS = [("tt", 27), ("ss", 0), ("fs", 85)]


def node_index(axis, value):
    hits = np.flatnonzero(np.abs(axis - value) < 1e-9)
    assert len(hits) == 1, (value, axis)
    return int(hits[0])


def cubic(nodes, x):
    """Indices and weights of the local cubic through the four nodes round x, three at an end."""
    interval = min(max(int(np.searchsorted(nodes, x, side="right")) - 1, 0), len(nodes) - 2)
    index = [k for k in range(interval - 1, interval + 3) if 0 <= k < len(nodes)]
    weights = [math.prod((x - nodes[m]) / (nodes[k] - nodes[m]) for m in index if m != k) for k in index]
    return index, np.array(weights)


def by_hand(arrays, name, lengths, point):
    """One quantity at a point: weights on L, Vsb and Vgs summed with currents and conductances
    as asinh(x / FLOOR), then along Vds, on a log scale where the quantity is positive everywhere."""
    length_index, length_weights = lengths
    (b, bw), (g, gw), (d, dw) = (cubic(np.asarray(arrays[axis]), point[key]) for axis, key in (("VSB", "vsb"), ("VGS", "vgs"), ("VDS", "vds")))
    values = np.asarray(arrays[name])[np.ix_(length_index, b, g, d)]
    if name in SPREAD:
        values = np.arcsinh(values / FLOOR)
    on_vds = np.einsum("i,j,k,ijkl->l", length_weights, bw, gw, values)
    if name in SPREAD:
        on_vds = FLOOR * np.sinh(on_vds)
    if np.all(np.asarray(arrays[name]) > 0):
        return float(np.exp(np.log(on_vds) @ dw))
    return float(on_vds @ dw)


@pytest.mark.parametrize("name", OTA_DEVICES)
@pytest.mark.parametrize("corner, temp", READ_POINTS)
def test_grid_node_returns_the_stored_value(name, corner, temp):
    arrays = stored(name, corner, temp)
    index = tuple(node_index(arrays[axis], NODE_POINT[key]) for axis, key in (("L", "l"), ("VSB", "vsb"), ("VGS", "vgs"), ("VDS", "vds")))
    assert len(set(index)) == 4
    found = table(name, corner, temp).at(QUANTITIES, **NODE_POINT)
    for quantity in QUANTITIES:
        assert found[quantity] == arrays[quantity][index], quantity
    assert lookup(name, "GM_ID", corner=corner, temp=temp, **NODE_POINT) == arrays["GM"][index] / arrays["ID"][index]


@pytest.mark.parametrize("name", OTA_DEVICES)
@pytest.mark.parametrize("corner, temp", READ_POINTS)
@pytest.mark.parametrize("point", OFF_POINTS, ids=["on_a_length", "between_lengths"])
def test_point_off_the_grid_is_the_arithmetic_on_the_stored_values(name, corner, temp, point):
    arrays = stored(name, corner, temp)
    data = table(name, corner, temp)
    lengths = data._length_weights(point["l"], "test")
    assert (len(lengths[0]) == 1) == (point["l"] == 0.6)
    found = data.at(QUANTITIES, **point)
    for quantity in QUANTITIES:
        assert found[quantity] == pytest.approx(by_hand(arrays, quantity, lengths, point), rel=1e-12, abs=0), quantity


@pytest.mark.parametrize("name", OTA_DEVICES)
def test_fingers_read_the_stored_values(name):
    """A batch at one table length, at points of three tables, reads as the arithmetic by hand."""
    point = OFF_POINTS[0]
    batch = fingers(name, point["l"], READ_POINTS)
    count = len(READ_POINTS)
    found = batch.at(np.full(count, point["vgs"]), np.full(count, point["vds"]), np.full(count, point["vsb"]))
    for p, (corner, temp) in enumerate(READ_POINTS):
        arrays = stored(name, corner, temp)
        lengths = ([node_index(arrays["L"], point["l"])], np.array([1.0]))
        for quantity in QUANTITIES:
            expected = by_hand(arrays, quantity, lengths, point)
            assert found[quantity][p] == pytest.approx(expected, rel=1e-12, abs=0), (quantity, corner, temp)


def test_record_lists_the_quantities_positive_everywhere():
    for name in OTA_DEVICES:
        arrays = stored(name)
        assert table(name).record["positive"] == [quantity for quantity in QUANTITIES if np.all(arrays[quantity] > 0)]


def test_a_lookup_reads_only_its_lengths(tmp_path):
    copy_table(tmp_path)
    data = Table("nfet_01v8_lvt", folder=tmp_path)
    assert data.layers == {}
    data.at(("ID", "CGG"), **POINT)
    assert sorted(data.layers) == [("CGG", INDEX[0]), ("ID", INDEX[0])]
    data.at(("GM",), 0.553, 0.6, 0.2, 0.75)
    assert sorted(key for key in data.layers if key[0] == "GM") == [("GM", 2), ("GM", 3), ("GM", 4)]
    assert all(values.shape == (9, 65, 41) for values in data.layers.values())
