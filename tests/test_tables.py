import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from artsize import tables
from artsize.cli import run
from artsize.command import main
from artsize.devices import DEVICES, LVT_LENGTHS, DeviceError, DeviceType, check_diffusions
from artsize.kit import KitError, find_kit
from artsize.lookup import Table
from artsize.ngspice import NgspiceError, check_log, run_ngspice
from artsize.tables import (
    AXES,
    FORMAT,
    PRINTED,
    QUANTITIES,
    Grid,
    Sweep,
    TableBuildError,
    TableError,
    build_table,
    old_table_path,
    check_matrix,
    collect,
    parse_sweep,
    record,
    render_deck,
    standard_grid,
    table_path,
    vector,
    write_table,
)

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/tables"

# The grid of the sweep case files: one length, one Vsb, Vgs and Vds at 0 and 0.5 V.
CASE_GRID = Grid(lengths=(500,), vsb=(0,), vgs=Sweep(0, 500, 500), vds=(Sweep(0, 500, 500),))
CASE_DEVICE = DEVICES["nfet_01v8_lvt"]
CASE_NAMES = [vector(CASE_DEVICE, "x0_0", quantity) for quantity in PRINTED]

# The native device at 1 um, past its last model bin at 0.908 um.
NATIVE_LONG = Grid(lengths=(1000,), vsb=(0,), vgs=Sweep(0, 500, 250), vds=(Sweep(0, 500, 500),))


def parse_case(path):
    return parse_sweep(path, CASE_NAMES, [0, 500], [0, 500], 1)


def no_run(deck, folder):
    raise AssertionError("ngspice was started")


def failed_run(deck, folder):
    raise NgspiceError(f"{folder}: ngspice exited with status 1; see ngspice.log")


# Native device outside its model bins

def test_native_at_one_micron_is_refused_before_ngspice(tmp_path, monkeypatch):
    monkeypatch.setattr(tables, "run_ngspice", no_run)
    with pytest.raises(DeviceError, match=r"nfet_03v3_nvt: L = 1000 nm is outside its allowed lengths 500 to 908 nm"):
        build_table("nfet_03v3_nvt", "tt", 27, grid=NATIVE_LONG, folder=tmp_path)
    assert list(tmp_path.iterdir()) == []


def test_native_at_one_micron_fails_in_ngspice(tmp_path):
    deck = render_deck(DEVICES["nfet_03v3_nvt"], "tt", 27, NATIVE_LONG, find_kit())
    assert " l=1 nf=1" in deck
    with pytest.raises(NgspiceError, match="ngspice exited with status"):
        run_ngspice(deck, tmp_path / "run")
    assert "could not find a valid modelname" in (tmp_path / "run/ngspice.log").read_text()



def test_model_warning_fails_the_build(tmp_path):
    """At ss the kit's nfet_01v8 model gives a negative Eta0 at L = 1 um. ngspice runs on and exits 0, but warns."""
    grid = Grid(lengths=(1000,), vsb=(0,), vgs=Sweep(0, 500, 250), vds=(Sweep(0, 500, 500),))
    with pytest.raises(NgspiceError, match="Eta0"):
        build_table("nfet_01v8", "ss", 27, grid=grid, folder=tmp_path)
    assert not table_path(tmp_path, "nfet_01v8", "ss", 27).exists()

# Sweep files that ngspice wrote short or garbled

@pytest.fixture(scope="module")
def sweeps(tmp_path_factory):
    """good.raw from ngspice on good.spice, and the garbled files made from it. Raw files are
    waveforms, which the repository never holds, so write_cases.py writes them for each run."""
    folder = tmp_path_factory.mktemp("sweeps")
    subprocess.run([sys.executable, str(CASES / "write_cases.py"), str(folder)], check=True, timeout=300, cwd=ROOT)
    return folder


def test_good_sweep_file_parses_with_vgs_fastest(sweeps):
    values = parse_case(sweeps / "good.raw")
    assert values.shape == (len(PRINTED), 2, 2)
    current = values[PRINTED.index("id")]
    assert current[0, 0] == 0.0
    assert current[1, 0] == 0.0
    assert current[0, 1] == pytest.approx(8.9061998e-13, rel=1e-7)
    assert current[1, 1] == pytest.approx(5.2705992e-07, rel=1e-7)
    assert values[PRINTED.index("gm"), 1, 1] == pytest.approx(1.1587947e-05, rel=1e-7)
    assert values[PRINTED.index("cgdo"), 0, 1] == pytest.approx(3.6357325e-16, rel=1e-7)


@pytest.mark.parametrize("case, words", [
    ("cut_short", "bytes of data where 4 points of 30 variables need 960"),
    ("row_missing", "3 points where the grid has 4"),
    ("complex", "flags 'complex', not real"),
    ("missing_vector", "no vector @m.x0_0.msky130_fd_pr__nfet_01v8_lvt[gm]"),
    ("variables_garbled", "variable line"),
    ("nan", "a value is not finite"),
    ("wrong_gate", "the gate voltages are not the grid's"),
])
def test_garbled_sweep_file_fails(sweeps, case, words):
    with pytest.raises(TableBuildError, match=re.escape(words)):
        parse_case(sweeps / f"{case}.raw")


def test_missing_sweep_file_fails(tmp_path):
    with pytest.raises(TableBuildError, match="ngspice wrote no output file"):
        parse_case(tmp_path / "sweep0.raw")


def test_good_run_folder_collects(sweeps, tmp_path):
    shutil.copyfile(sweeps / "good.raw", tmp_path / "sweep0.raw")
    printed = collect(tmp_path, CASE_DEVICE, CASE_GRID)
    assert printed["id"].shape == (1, 1, 2, 2)
    assert printed["id"][0, 0, 1, 1] == pytest.approx(5.2705992e-07, rel=1e-7)


def test_frozen_drain_current_fails(sweeps, tmp_path):
    parse_case(sweeps / "frozen_id.raw")
    shutil.copyfile(sweeps / "frozen_id.raw", tmp_path / "sweep0.raw")
    with pytest.raises(TableBuildError, match="the drain current does not rise with Vgs"):
        collect(tmp_path, CASE_DEVICE, CASE_GRID)


# ngspice's log

def test_clean_log_passes():
    assert check_log((CASES / "clean.log").read_text()) == []


@pytest.mark.parametrize("case, line", [
    ("error", "Error on line 709 or its substitute:"),
    ("warning", "Warning: Pd = 0 is less than W."),
])
def test_log_with_bad_line_fails(case, line):
    assert check_log((CASES / f"{case}.log").read_text()) == [line]


def test_warning_fails_a_run_that_exits_cleanly(tmp_path):
    deck = "* resistor run with one planted line\nr1 a 0 1k\nv1 a 0 1\n.control\nset num_threads=1\nop\necho Warning: planted line\n.endc\n.end\n"
    with pytest.raises(NgspiceError, match="first: Warning: planted line"):
        run_ngspice(deck, tmp_path / "run")


# No table left behind by a failed build

def older_table(folder, device, grid, **changes):
    path = table_path(folder, device.name, "tt", 27)
    write_table(path, {"L": np.array(grid.lengths) / 1000}, {**record(device, "tt", 27, grid, find_kit()), **changes})
    return path


def test_failed_ngspice_run_removes_older_table(tmp_path, monkeypatch):
    device = DEVICES["nfet_03v3_nvt"]
    path = older_table(tmp_path, device, NATIVE_LONG, kit_hash="0" * 64)
    monkeypatch.setattr(DeviceType, "check_length", lambda self, length: None)
    with pytest.raises(NgspiceError, match="ngspice exited with status"):
        build_table(device.name, "tt", 27, grid=NATIVE_LONG, folder=tmp_path)
    assert list(path.parent.iterdir()) == []


def test_failed_forced_rebuild_removes_table(tmp_path, monkeypatch):
    path = older_table(tmp_path, CASE_DEVICE, CASE_GRID)
    monkeypatch.setattr(tables, "run_ngspice", failed_run)
    with pytest.raises(NgspiceError):
        build_table(CASE_DEVICE.name, "tt", 27, grid=CASE_GRID, folder=tmp_path, force=True)
    assert list(path.parent.iterdir()) == []


def garble(path, kind):
    if kind == "record_cut_short":
        (path / "record.json").write_bytes((path / "record.json").read_bytes()[:200])
    elif kind == "array_cut_short":
        (path / "L.npy").write_bytes((path / "L.npy").read_bytes()[:100])
    elif kind == "not_a_table":
        (path / "record.json").write_bytes(b"not a table\n" * 20)
    else:
        shutil.rmtree(path)
        path.write_bytes(b"not a table\n" * 20)


@pytest.mark.parametrize("kind", ["record_cut_short", "array_cut_short", "not_a_table", "file_in_its_place"])
def test_failed_build_removes_garbled_table(tmp_path, monkeypatch, kind):
    path = older_table(tmp_path, CASE_DEVICE, CASE_GRID, kit_hash="0" * 64)
    garble(path, kind)
    monkeypatch.setattr(tables, "run_ngspice", failed_run)
    with pytest.raises(NgspiceError):
        build_table(CASE_DEVICE.name, "tt", 27, grid=CASE_GRID, folder=tmp_path)
    assert list(path.parent.iterdir()) == []


def test_failed_build_removes_a_table_of_the_old_format(tmp_path, monkeypatch):
    path = table_path(tmp_path, CASE_DEVICE.name, "tt", 27)
    path.parent.mkdir(parents=True)
    old_table_path(path).write_bytes(b"PK\x03\x04 a table of format 2")
    assert old_table_path(path).name == "tt_27.npz"
    monkeypatch.setattr(tables, "run_ngspice", failed_run)
    with pytest.raises(NgspiceError):
        build_table(CASE_DEVICE.name, "tt", 27, grid=CASE_GRID, folder=tmp_path)
    assert list(path.parent.iterdir()) == []


def test_failed_write_leaves_no_file(tmp_path, monkeypatch):
    def save(file, values, allow_pickle=False):
        Path(file).write_bytes(b"\x93NUMPY")
        raise OSError("no space left on device")

    monkeypatch.setattr(tables.np, "save", save)
    path = tmp_path / "nfet_01v8_lvt/tt_27"
    with pytest.raises(OSError, match="no space left"):
        write_table(path, {"L": np.array([0.5])}, {"format": FORMAT})
    assert list(path.parent.iterdir()) == []


def test_failed_write_of_the_record_leaves_no_file(tmp_path, monkeypatch):
    """The record is written last, so a folder with a record holds every array."""
    def write_text(self, text):
        raise OSError("no space left on device")

    path = older_table(tmp_path, CASE_DEVICE, CASE_GRID)
    monkeypatch.setattr(Path, "write_text", write_text)
    with pytest.raises(OSError, match="no space left"):
        write_table(path, {"L": np.array([0.5])}, {"format": FORMAT})
    assert list(path.parent.iterdir()) == [path]
    assert sorted(file.name for file in path.iterdir()) == ["L.npy", "record.json"]


# Kit that does not exist

def test_unknown_kit_is_named():
    with pytest.raises(KitError, match="nokit"):
        find_kit("nokit")


def test_build_with_unknown_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(tables, "run_ngspice", no_run)
    with pytest.raises(KitError, match="nokit"):
        build_table("nfet_01v8_lvt", "tt", 27, grid=CASE_GRID, folder=tmp_path, kit_name="nokit")


def test_unknown_kit_gives_one_error_line(tmp_path, capsys):
    argv = ["tables", "--kit", "nokit", "--device", "nfet_01v8_lvt", "--corner", "tt", "--temp", "27", "--folder", str(tmp_path)]
    assert run(main, argv) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    lines = captured.err.splitlines()
    assert len(lines) == 1
    assert lines[0].startswith("error: ")
    assert "nokit" in lines[0]
    assert list(tmp_path.iterdir()) == []


def test_unset_pdk_root_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        find_kit()
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        build_table("nfet_01v8_lvt", "tt", 27, grid=CASE_GRID, folder=tmp_path)


# Model hash

def copy_kit(root):
    kit = find_kit()
    top = kit.library.parents[2]
    for path in kit.section_files("tt"):
        target = root / "sky130A" / path.relative_to(top)
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(path, target)
    return root / "sky130A" / "libs.tech/combined/continuous/models_fet.spice"


def test_model_hash_follows_one_byte(tmp_path, monkeypatch):
    present = find_kit().model_hash("tt")
    copy_kit(tmp_path / "same")
    models = copy_kit(tmp_path / "changed")
    text = bytearray(models.read_bytes())
    middle = len(text) // 2
    digit = middle + re.search(rb"[0-8]", bytes(text[middle:])).start()
    text[digit] += 1
    models.write_bytes(bytes(text))

    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "same"))
    assert find_kit().model_hash("tt") == present
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "changed"))
    assert find_kit().model_hash("tt") != present


# Standard grid and its decks

@pytest.mark.parametrize("name", ["nfet_01v8_lvt", "pfet_01v8_lvt"])
def test_lvt_grid_counts(name):
    grid = standard_grid(DEVICES[name])
    assert grid.lengths == LVT_LENGTHS
    assert set(grid.lengths) >= {350, 400, 500, 600, 750, 1000, 1500, 2000, 2250, 3000, 4000}
    assert len(grid.lengths) == 12
    assert len(grid.vsb) == 9
    assert grid.vgs.values() == list(range(0, 1601, 25))
    assert len(grid.vgs.values()) == 65
    assert len(grid.vds_values) == 41
    assert grid.points == 12 * 9 * 65 * 41 == 287_820


def test_native_grid_counts():
    grid = standard_grid(DEVICES["nfet_03v3_nvt"])
    assert grid.lengths == (500, 550, 600, 610, 750, 900)
    assert grid.vgs.values() == list(range(-600, 1601, 25))
    assert len(grid.vgs.values()) == 89
    assert grid.points == 6 * 9 * 89 * 41 == 197_046


@pytest.mark.parametrize("name", list(DEVICES))
def test_grid_bias_axes(name):
    grid = standard_grid(DEVICES[name])
    assert grid.vds_values[:11] == list(range(0, 101, 10))
    assert grid.vds_values[10:] == list(range(100, 1601, 50))
    assert grid.vsb == tuple(range(0, 1601, 200))


@pytest.mark.parametrize("name", list(DEVICES))
def test_standard_deck(name):
    device = DEVICES[name]
    grid = standard_grid(device)
    kit = find_kit()
    lines = render_deck(device, "tt", 27, grid, kit).splitlines()

    assert [line for line in lines if line.lower().startswith(".lib")] == [f".lib {kit.library} tt"]
    assert str(kit.library).endswith("sky130A/libs.tech/combined/sky130.lib.spice")
    assert ".option wnflag=1" in lines
    assert lines.count("set num_threads=1") == 1

    instance = re.compile(rf"x(\d+)_(\d+) d g 0 b(\d+) {device.model} w=(\S+) l=(\S+) nf=1 {device.diffusion_words(1)}")
    found = [instance.fullmatch(line) for line in lines if line.startswith("x")]
    assert all(found)
    assert len(found) == len(grid.lengths) * len(grid.vsb)
    assert {(int(m[1]), int(m[2])) for m in found} == {(i, j) for i in range(len(grid.lengths)) for j in range(len(grid.vsb))}
    for match in found:
        assert int(match[2]) == int(match[3])
        assert float(match[4]) == device.finger_width / 1000
        assert float(match[5]) == grid.lengths[int(match[1])] / 1000

    sources = [line for line in lines if re.match(r"v[gdb]\d* ", line)]
    if device.polarity == "p":
        expected = ["vg 0 g 0", "vd 0 d 0", *(f"vb{j} b{j} 0 {vsb / 1000:g}" for j, vsb in enumerate(grid.vsb))]
    else:
        expected = ["vg g 0 0", "vd d 0 0", *(f"vb{j} 0 b{j} {vsb / 1000:g}" for j, vsb in enumerate(grid.vsb))]
    assert sources == expected


# Device table shared with the layout

def test_layout_finger_widths_are_the_tables():
    from layout.sky130 import templates

    assert templates.DEVICES
    for name, spec in templates.DEVICES.items():
        assert spec["finger_width"] == DEVICES[name].finger_width


def test_diffusion_is_the_layout_templates():
    from layout.sky130 import templates

    assert templates.SOURCE_DRAIN == 500
    for name, spec in templates.DEVICES.items():
        width = spec["finger_width"] / 1000
        assert DEVICES[name].diffusion(1) == {"ad": 0.5 * width / 2, "as": 0.5 * width / 2,
                                              "pd": 0.5 + width, "ps": 0.5 + width}


# Diffusions and the whole capacitance matrix

def test_decks_are_what_the_script_writes(sweeps):
    for name in ("good.spice", "si_diffusion.spice"):
        assert (sweeps / name).read_text() == (CASES / name).read_text(), name


def test_deck_gives_one_finger_the_drawn_diffusion():
    deck = (CASES / "good.spice").read_text()
    assert " nf=1 ad=0.375 as=0.375 pd=2 ps=2" in deck
    check_diffusions(deck, "good.spice")


def test_deck_with_si_diffusions_is_refused():
    with pytest.raises(DeviceError, match=r"ad=0.375p, not a bare number"):
        check_diffusions((CASES / "si_diffusion.spice").read_text(), "si_diffusion.spice")


def test_build_refuses_si_diffusions_before_ngspice(tmp_path, monkeypatch):
    monkeypatch.setattr(tables, "render_deck", lambda *arguments: (CASES / "si_diffusion.spice").read_text())
    monkeypatch.setattr(tables, "run_ngspice", no_run)
    with pytest.raises(DeviceError, match="not a bare number"):
        build_table(CASE_DEVICE.name, "tt", 27, grid=CASE_GRID, folder=tmp_path)


@pytest.mark.parametrize("words, message", [
    ("nf=1 ad=0.375 as=0.375 pd=2", "gives ps 0 times"),
    ("nf=1 ad=0.375 as=0.375 pd=2 ps=2 ps=2", "gives ps 2 times"),
    ("nf=2 ad=0.375 as=0.375 pd=2 ps=2", "ad=0.375 where the layout template draws 0.75 for 2 fingers"),
    ("nf=1 ad=0.375 as=0.375 pd=2 ps={2*1}", "not a bare number"),
])
def test_bad_diffusions_are_refused(words, message):
    line = f"x0_0 d g 0 b0 sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 {words}"
    with pytest.raises(DeviceError, match=re.escape(message)):
        check_diffusions(line, "case")


def stored(device):
    return Table(device, "tt", 27)


def test_stored_matrix_conserves_charge():
    for device in DEVICES:
        check_matrix(stored(device).data, device)


@pytest.mark.parametrize("change", [
    lambda data: dict(data, CDG=-data["CGD"], CGD=-data["CDG"]),
    lambda data: dict(data, CDS=-data["CDS"]),
    lambda data: dict(data, CDG=data["CDG"] + 1e-15),
])
def test_matrix_with_an_entry_wrong_is_refused(change):
    data = stored("nfet_01v8_lvt").data
    with pytest.raises(TableBuildError, match="sums to"):
        check_matrix(change(data), "case")


# One grid point of each device, and the OTA's nfet_01v8_lvt of W = 15 um, nf = 10, against what
# ngspice prints there. Vgs = Vds = 0.7 V, Vsb = 0.2 V and L = 0.5 um are points of every grid.
POINT = {"l": 0.5, "vgs": 0.7, "vds": 0.7, "vsb": 0.2}
SENSE = "sense"


def point_deck():
    lines = ["* one grid point of each device", f".lib {find_kit().library} tt", ".option wnflag=1", ".temp 27"]
    for k, device in enumerate([*DEVICES.values(), DEVICES["nfet_01v8_lvt"]]):
        name, sign = (SENSE, 1) if k == len(DEVICES) else (device.name, 1 if device.polarity == "n" else -1)
        nf, vsb = (10, 0.0) if name == SENSE else (1, POINT["vsb"])
        lines += [f"vg_{name} g_{name} 0 {sign * POINT['vgs']}", f"vd_{name} d_{name} 0 {sign * POINT['vds']}",
                  f"vb_{name} b_{name} 0 {-sign * vsb}",
                  f"x_{name} d_{name} g_{name} 0 b_{name} {device.model} w={nf * device.finger_width / 1000:g} "
                  f"l={POINT['l']} nf={nf} {device.diffusion_words(nf)}"]
    lines += [".control", "set num_threads=1", "op"]
    for k, device in enumerate([*DEVICES.values(), DEVICES["nfet_01v8_lvt"]]):
        name = SENSE if k == len(DEVICES) else device.name
        for quantity in PRINTED:
            lines.append(f'echo "{name} {quantity} = $&@m.x_{name}.{device.instance}[{quantity}]"')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def printed_point(tmp_path_factory):
    folder = tmp_path_factory.mktemp("point")
    run_ngspice(point_deck(), folder)
    values = {}
    for line in (folder / "ngspice.log").read_text().splitlines():
        match = re.fullmatch(r"(\S+) (\w+) = (\S+)", line.strip())
        if match:
            values.setdefault(match.group(1), {})[match.group(2)] = float(match.group(3))
    return values


def at_point(data, axes, vsb):
    index = tuple(int(np.argmin(np.abs(axes[axis] - value)))
                  for axis, value in (("L", POINT["l"]), ("VSB", vsb), ("VGS", POINT["vgs"]), ("VDS", POINT["vds"])))
    return {name: float(values[index]) for name, values in data.items()}


def by_hand(printed):
    """The table's quantities from ngspice's printed ones, with each overlap put in by hand."""
    p = printed
    return {
        "CGG": p["cgg"] + p["cgso"] + p["cgdo"] + p["cgbo"], "CGS": p["cgso"] - p["cgs"], "CGD": p["cgdo"] - p["cgd"],
        "CGB": p["cgb"] - p["cgbo"], "CDG": p["cdg"] - p["cgdo"], "CDD": p["cdd"] + p["cgdo"], "CDS": p["cds"],
        "CDB": p["cdb"], "CSG": p["csg"] - p["cgso"], "CSD": p["csd"], "CSS": p["css"] + p["cgso"], "CSB": p["csb"],
        "CBG": p["cbg"] - p["cgbo"], "CBD": p["cbd"], "CBS": p["cbs"], "CBB": p["cbb"] + p["cgbo"],
        "CAPBD": p["capbd"], "CAPBS": p["capbs"], "ID": p["id"], "GM": p["gm"], "GDS": p["gds"],
    }


@pytest.mark.parametrize("device", list(DEVICES))
def test_table_point_is_what_ngspice_prints(printed_point, device):
    table = stored(device)
    values = at_point(table.data, table.axes, POINT["vsb"])
    for name, expected in by_hand(printed_point[device]).items():
        assert values[name] == pytest.approx(expected, rel=1e-4, abs=1e-21), name


def test_drawn_junction_is_larger_than_the_default():
    """The drawn diffusion of one finger gives 0.52 fF where the model's default gives 0.16 fF at
    the sense point, so junctions that vanished into SI units would show."""
    table = stored("nfet_01v8_lvt")
    values = at_point(table.data, table.axes, 0.0)
    assert values["CAPBD"] > 3e-16


def test_sense_of_cdg_and_cgd(printed_point):
    """At W = 15 um, nf = 10, L = 0.5 um, Vgs = Vds = 0.7 V the intrinsic cdg is -12.2 fF and cgd
    only -0.03 fF. Ten fingers of the table give the same, and the pair swapped does not."""
    printed = printed_point[SENSE]
    assert -12.7e-15 < printed["cdg"] < -11.7e-15 and abs(printed["cgd"]) < 0.1e-15
    table = stored("nfet_01v8_lvt")
    values = at_point(table.data, table.axes, 0.0)
    expected = by_hand(printed)
    for name in ("CDG", "CGD", "CDS", "CAPBD", "CAPBS"):
        assert 10 * values[name] == pytest.approx(expected[name], rel=0.03, abs=1e-18), name
    swapped = dict(values, CDG=-values["CGD"], CGD=-values["CDG"])
    assert 10 * swapped["CDG"] != pytest.approx(expected["CDG"], rel=0.03, abs=1e-18)
    with pytest.raises(TableBuildError):
        check_matrix({name: np.array([value]) for name, value in swapped.items()}, "swapped")


# A small build with a body bias, read back

BODY_GRID = Grid(lengths=(500,), vsb=(0, 200), vgs=Sweep(0, 800, 400), vds=(Sweep(0, 600, 600),))


def test_built_table_keeps_its_axes_and_capacitances(tmp_path):
    """A table built at two body biases reads back with the grid's axes, the body effect in its
    drain current, a positive gate-drain capacitance and a matrix that conserves charge. The
    build removes a table of the old format that stood in the same place."""
    old = old_table_path(table_path(tmp_path, CASE_DEVICE.name, "tt", 27))
    old.parent.mkdir(parents=True)
    old.write_bytes(b"PK\x03\x04 a table of format 2")
    path, _, _, built = build_table(CASE_DEVICE.name, "tt", 27, grid=BODY_GRID, folder=tmp_path)
    assert built
    assert list(path.parent.iterdir()) == [path]
    assert sorted(file.name for file in path.iterdir()) == sorted(["record.json", *(f"{name}.npy" for name in (*AXES, *QUANTITIES))])
    assert build_table(CASE_DEVICE.name, "tt", 27, grid=BODY_GRID, folder=tmp_path)[3] is False
    table = Table(CASE_DEVICE.name, "tt", 27, folder=tmp_path, grid=BODY_GRID)
    assert list(table.axes["VSB"]) == [0.0, 0.2]
    current = table.data["ID"][0, :, -1, -1]
    assert current[1] < 0.9 * current[0]
    assert table.data["CGD"][0, 0, -1, -1] > 0
    check_matrix(table.data, path)
    assert table.record["format"] == FORMAT
    assert table.record["positive"] == [name for name in QUANTITIES if np.all(np.load(path / f"{name}.npy") > 0)]
    assert "GDS" in table.record["positive"] and "ID" not in table.record["positive"]


def test_temperature_without_lookup_is_refused_by_the_command(tmp_path, monkeypatch, capsys):
    """The lookup knows the tables at 0, 27 and 85 C alone, so the command builds no other."""
    monkeypatch.setattr(tables, "run_ngspice", no_run)
    with pytest.raises(SystemExit) as stop:
        main(["tables", "--device", "nfet_01v8_lvt", "--corner", "tt", "--temp", "26", "--folder", str(tmp_path)])
    assert stop.value.code == 2
    assert "invalid choice: 26" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []
