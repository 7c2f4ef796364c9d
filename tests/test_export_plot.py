import json
import shutil
from pathlib import Path

import numpy as np
import pytest
import scipy.io
from pygmid import Lookup

from artsize.cli import run
from artsize.command import main
from artsize.export import export_mat
from artsize.lookup import Table, lookup
from artsize.plot import charts
from artsize.tables import QUANTITIES, TableError, table_path

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "tables"
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"

# One grid point with a different index on every axis, in our order (L, Vsb, Vgs, Vds).
POINT = (2, 3, 40, 20)


def exported(device, tmp_path):
    return export_mat(table_path(TABLES, device, "tt", 27), tmp_path / f"{device}.mat")


@pytest.mark.parametrize("device", ["nfet_01v8_lvt", "pfet_01v8_lvt"])
def test_pygmid_reads_the_same_current_density(device, tmp_path):
    kit = Lookup(str(exported(device, tmp_path)))
    theirs = float(kit.look_up("ID_W", GM_ID=15, L=0.5, VDS=0.6, VSB=0.0))
    ours = lookup(device, "ID_W", gm_id=15, l=0.5, vds=0.6, vsb=0, folder=TABLES)
    print(f"{device} ID/W at gm/ID = 15, L = 0.5 um, Vds = 0.6 V: pygmid {theirs:.6e} A/um, artsize {ours:.6e} A/um")
    assert theirs == pytest.approx(ours, rel=0.01)


def test_exported_arrays_hold_the_table_values(tmp_path):
    path = exported("nfet_01v8_lvt", tmp_path)
    struct = scipy.io.loadmat(path)["nfet_01v8_lvt"][0, 0]
    folder = table_path(TABLES, "nfet_01v8_lvt", "tt", 27)
    table = {name: np.load(folder / f"{name}.npy") for name in ("L", "VGS", "VDS", "VSB", *QUANTITIES)}
    for axis in ("L", "VGS", "VDS", "VSB"):
        assert np.array_equal(struct[axis].ravel(), table[axis])
    l, vsb, vgs, vds = POINT
    for name in QUANTITIES:
        kit_name = "VT" if name == "VTH" else name
        assert struct[kit_name].shape == (len(table["L"]), 65, 41, 9)
        assert struct[kit_name][l, vgs, vds, vsb] == table[name][l, vsb, vgs, vds]
    assert float(struct["W"].item()) == 1.5
    assert float(struct["NFING"].item()) == 1
    assert float(struct["TEMP"].item()) == pytest.approx(300.15)
    assert str(struct["CORNER"].item()) == "tt"
    info = str(struct["INFO"].item())
    record = Table("nfet_01v8_lvt", folder=TABLES).record
    for word in ("nfet_01v8_lvt", "tt", "27 C", "sky130A", record["kit_hash"]):
        assert word in info


def test_missing_table_does_not_export(tmp_path):
    with pytest.raises(TableError, match="no table folder"):
        export_mat(tmp_path / "nfet_01v8_lvt" / "tt_27")
    assert not list(tmp_path.rglob("*.mat"))


def copy_table(folder):
    """A copy of the nfet_01v8_lvt table at tt, 27 C. Its files are copied, not linked, so that
    a test that garbles one cannot reach build/tables."""
    path = table_path(folder, "nfet_01v8_lvt", "tt", 27)
    shutil.copytree(table_path(TABLES, "nfet_01v8_lvt", "tt", 27), path)
    return path


def cut_short(path):
    (path / "CGD.npy").write_bytes((path / "CGD.npy").read_bytes()[:100000])


def not_a_number(path):
    values = np.load(path / "CDD.npy")
    values[3, 4, 5, 6] = np.nan
    np.save(path / "CDD.npy", values)


def junk_record(path):
    (path / "record.json").write_bytes(bytes(range(256)) * 8)


@pytest.mark.parametrize("garble, words", [
    (junk_record, "not a table folder"),
    (cut_short, "CGD.npy: not an array file"),
    (not_a_number, "a value of CDD is not finite"),
])
def test_garbled_tables_do_not_export(tmp_path, garble, words):
    path = copy_table(tmp_path / "tables")
    garble(path)
    with pytest.raises(TableError, match=words):
        export_mat(path, tmp_path / "out.mat")
    assert not list(tmp_path.rglob("*.mat"))


def test_table_under_another_name_does_not_export(tmp_path):
    """A table exports only from the folder whose name its record gives."""
    path = copy_table(tmp_path / "tables")
    other = path.with_name("ss_27")
    path.rename(other)
    copy_table(tmp_path / "tables")
    assert json.loads((other / "record.json").read_text())["corner"] == "tt"
    with pytest.raises(TableError, match="its record names tt_27 in nfet_01v8_lvt, not this folder"):
        export_mat(other, tmp_path / "out.mat")
    assert not list(tmp_path.rglob("*.mat"))


def test_old_single_file_table_does_not_export(tmp_path):
    path = tmp_path / "nfet_01v8_lvt" / "tt_27.npz"
    path.parent.mkdir()
    path.write_bytes(b"PK\x03\x04 a table of format 2")
    with pytest.raises(TableError, match="a table is now a folder"):
        export_mat(path)
    assert not list(tmp_path.rglob("*.mat"))


def test_plot_of_missing_table_gives_one_error_line(tmp_path, capsys):
    out = tmp_path / "chart.png"
    status = run(main, ["plot", "--device", "nfet_01v8_lvt", "--folder", str(tmp_path), "--out", str(out)])
    captured = capsys.readouterr()
    assert status == 2
    assert captured.out == ""
    assert captured.err.startswith("error: no table for nfet_01v8_lvt at tt, 27 C")
    assert captured.err.count("\n") == 1
    assert not out.exists()


def test_plot_of_truncated_table_gives_one_error_line(tmp_path, capsys):
    cut_short(copy_table(tmp_path))
    status = run(main, ["plot", "--device", "nfet_01v8_lvt", "--folder", str(tmp_path), "--out", str(tmp_path / "chart.png")])
    assert status == 2
    assert capsys.readouterr().err.startswith("error: ")


def test_plot_writes_a_png(tmp_path, capsys):
    out = tmp_path / "nfet_01v8_lvt_tt_27.png"
    status = run(main, ["plot", "--device", "nfet_01v8_lvt", "--folder", str(TABLES), "--out", str(out)])
    assert status == 0
    assert capsys.readouterr().out == f"wrote {out}\n"
    assert out.read_bytes().startswith(PNG_SIGNATURE)
    assert out.stat().st_size > 20000


def test_chart_values_match_lookups():
    table = Table("nfet_01v8_lvt", folder=TABLES)
    chart = charts(table, 0.5, 0.6, 0.0)
    middle = len(chart["VGS"]) // 2
    vgs = float(chart["VGS"][middle])
    for name in ("GM_ID", "GM_GDS", "FT", "ID_W"):
        expected = lookup("nfet_01v8_lvt", name, vgs=vgs, l=0.5, vds=0.6, vsb=0.0, folder=TABLES)
        assert chart[name][middle] == pytest.approx(expected, rel=1e-9)
    assert np.all(np.diff(chart["GM_ID"]) < 0)
