import json
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import klayout.db as kdb
import pytest

from artsize import centroid
from artsize.circuit import load_sizes
from layout import ota_compensation, ota_input_pair
from layout.export import write_gds
from layout.sky130 import templates

ROOT = Path(__file__).resolve().parent.parent
SIZES = ROOT / "design" / "ota" / "sizes.json"
PORTS = {"ota_input_pair": {"inp", "inn", "outp", "outn", "tail", "vss"},
         "ota_compensation": {"a", "b", "vss"}}
METAL_LABELS = {(67, 5), (68, 5), (69, 5), (70, 5), (71, 5)}


def labels(path, cell):
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.cell(cell)
    assert top is not None, f"{cell} is not in {path}"
    found = set()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each():
            if shape.is_text() and (info.layer, info.datatype) in METAL_LABELS:
                found.add(shape.text_string)
    return found


@pytest.mark.parametrize("module", [ota_input_pair, ota_compensation])
def test_every_port_is_labelled_on_metal(module, tmp_path):
    path = tmp_path / f"{module.CELL}.gds"
    write_gds(module.generate(load_sizes(SIZES)), path)
    assert labels(path, module.CELL) == PORTS[module.CELL]


def test_input_pair_centroid_matches_hand_calculation(tmp_path):
    # With eight fingers per device, groups of two fingers sit at columns 2, 4, 6 and 8 of
    # a 1 um pitch. M1 takes 2 and 8 in row 1 and 4 and 6 in row 2, so both centroids are at x = 5 um.
    sizes = load_sizes(SIZES)
    sizes = {**sizes, "M1": replace(sizes["M1"], w=12.0, nf=8), "M2": replace(sizes["M2"], w=12.0, nf=8)}
    path = tmp_path / "pair.gds"
    write_gds(ota_input_pair.generate(sizes), path)
    result = centroid.check_common_centroid(path, "ota_input_pair", ota_input_pair.finger_pitch(sizes))
    assert result.passed, result.failures
    assert result.centroids["M1"][0] == result.centroids["M2"][0] == 5
    assert result.difference == (0, 0)
    assert result.pitch == 1
    assert [centroid.runs(names) for _, names in result.rows] == ["MD M2x2 M1x4 M2x2 MD", "MD M1x2 M2x4 M1x2 MD"]


def test_input_pair_with_more_fingers_stays_common_centroid(tmp_path):
    sizes = load_sizes(SIZES)
    sizes = {**sizes, "M1": replace(sizes["M1"], w=24.0, nf=16), "M2": replace(sizes["M2"], w=24.0, nf=16)}
    path = tmp_path / "pair16.gds"
    write_gds(ota_input_pair.generate(sizes), path)
    result = centroid.check_common_centroid(path, "ota_input_pair", ota_input_pair.finger_pitch(sizes))
    assert result.passed, result.failures


@pytest.mark.parametrize("change, message", [
    ({"M1": {"nf": 12, "w": 18.0}, "M2": {"nf": 12, "w": 18.0}}, "even finger count"),
    ({"MD": {"nf": 2, "w": 3.0}}, "one dummy finger"),
    ({"M1": {"w": 8.0}}, "finger width"),
    ({"M2": {"l": 0.75}}, "differ"),
    ({"M1": {"m": 2}}, "fingers only"),
])
def test_input_pair_refuses_sizes_it_cannot_draw(change, message):
    sizes = load_sizes(SIZES)
    for name, fields in change.items():
        sizes[name] = replace(sizes[name], **fields)
    with pytest.raises(ValueError, match=message):
        ota_input_pair.plan(sizes)


@pytest.mark.parametrize("module, name", [(ota_input_pair, "MD"), (ota_compensation, "Rz")])
def test_missing_size_entry_stops_the_layout(module, name, tmp_path):
    data = json.loads(SIZES.read_text())
    del data["devices"][name]
    sizes = tmp_path / "sizes.json"
    sizes.write_text(json.dumps(data))
    out = tmp_path / "cell.gds"
    out.write_text("stale")
    run = subprocess.run([sys.executable, "-m", module.__name__, "--sizes", str(sizes), "--out", str(out)],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 2
    assert run.stderr == f"error: the sizes file has no entry for {name}\n"
    assert not out.exists()


def test_mos_tile_refuses_a_length_below_the_model():
    with pytest.raises(ValueError, match="below"):
        templates.draw_mos({"device_type": "nfet_01v8_lvt", "nf": 2, "l": 345})
    templates.draw_mos({"device_type": "nfet_01v8_lvt", "nf": 2, "l": 350})


def test_cut_array_needs_room():
    assert templates.cuts(0, 510, 170, 170, 0) == [85, 425]
    with pytest.raises(ValueError, match="no room"):
        templates.cuts(0, 169, 170, 170, 0)


def test_planted_fault_fails_the_centroid_check(tmp_path):
    copy = tmp_path / "project"
    copy.mkdir()
    for folder in ("artsize", "layout", "design"):
        subprocess.run(["cp", "-r", str(ROOT / folder), str(copy)], check=True)
    patch = ROOT / "tests" / "faults" / "input_pair_not_common_centroid.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, check=True, capture_output=True)
    gds = copy / "pair.gds"
    subprocess.run([sys.executable, "-m", "layout.ota_input_pair", "--out", str(gds)], cwd=copy, check=True)
    run = subprocess.run([sys.executable, "-m", "layout.ota_input_pair", "--check", str(gds)],
                         cwd=copy, capture_output=True, text=True)
    assert run.returncode == 1
    assert "FAIL" in run.stdout
