import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from artsize.centroid import check_common_centroid

REPOSITORY = Path(__file__).resolve().parents[1]
NAMES = {"A": "M1", "B": "M2", "D": "MD", "T": None}
STEP = (1.0, 1.0)


def group_cell(layout, width):
    name = f"GROUP_{round(width * 1000)}"
    cell = layout.cell(name)
    if cell is None:
        cell = layout.create_cell(name)
        cell.shapes(layout.layer(65, 20)).insert(db.DBox(-width / 2, -0.5, width / 2, 0.5))
    return cell


def write_pair(path, rows=("DABBAD", "DBAABD"), row_pitch=2.0, moves=None, widths=None, tags=None):
    moves, widths, tags = moves or {}, widths or {}, tags or {}
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ota_input_pair")
    tap = layout.create_cell("TAP")
    tap.shapes(layout.layer(65, 44)).insert(db.DBox(-0.2, -0.2, 0.2, 0.2))
    top.insert(db.DCellInstArray(tap.cell_index(), db.DTrans(-1.0, 0.0)))
    for row, letters in enumerate(rows):
        for column, letter in enumerate(letters):
            dx, dy = moves.get((row, column), (0.0, 0.0))
            cell = group_cell(layout, widths.get((row, column), 0.8))
            place = db.DTrans(column + dx, row * row_pitch + dy)
            instance = top.insert(db.DCellInstArray(cell.cell_index(), place))
            name = tags.get((row, column), NAMES[letter])
            if name:
                instance.set_property(1, name)
    layout.write(str(path))
    return path


def check(path, step=STEP):
    return check_common_centroid(str(path), "ota_input_pair", *step)


def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "artsize.centroid", *map(str, args)],
                          cwd=REPOSITORY, capture_output=True, text=True).returncode


def test_abba_over_baab_passes(tmp_path):
    result = check(write_pair(tmp_path / "pair.gds"))
    assert result.passed, result.failures
    assert result.centroids["M1"] == pytest.approx((2.5, 1.0))
    assert result.difference == pytest.approx((0.0, 0.0))
    assert result.rows == [(0.0, ["MD", "M1", "M2", "M2", "M1", "MD"]),
                           (2.0, ["MD", "M2", "M1", "M1", "M2", "MD"])]


@pytest.mark.parametrize("moves, row_pitch, failing", [
    ({(0, 1): (2.004, 0.0)}, 2.0, "x"),
    ({(0, 1): (1.996, 0.0)}, 2.0, None),
    ({(0, 1): (0.0, 2.004)}, 2.004, "y"),
    ({(0, 1): (0.0, 1.996)}, 1.996, None),
])
def test_half_step_limit(tmp_path, moves, row_pitch, failing):
    result = check(write_pair(tmp_path / "pair.gds", moves=moves, row_pitch=row_pitch))
    assert max(abs(offset) for offset in result.difference) == pytest.approx(0.501 if failing else 0.499)
    assert result.passed == (failing is None)
    if failing:
        assert [f"in {failing}," in failure for failure in result.failures] == [True]


@pytest.mark.parametrize("moves, row_pitch, difference, failing", [
    ({(0, 4): (-2.004, 0.0)}, 2.0, (-0.501, 0.0), "x"),
    ({(0, 3): (-2.004, 0.0)}, 2.0, (0.501, 0.0), "x"),
    ({(0, 1): (2.004, 2.0)}, 2.0, (0.501, 0.5), "x"),
    ({(0, 1): (1.996, 2.004)}, 2.004, (0.499, 0.501), "y"),
])
def test_absolute_offset_on_worst_axis(tmp_path, moves, row_pitch, difference, failing):
    result = check(write_pair(tmp_path / "pair.gds", moves=moves, row_pitch=row_pitch))
    assert result.difference == pytest.approx(difference)
    assert [f"in {failing}," in failure for failure in result.failures] == [True]


@pytest.mark.parametrize("rows, end", [(("ABBAD", "DBAABD"), "begins"), (("DABBA", "DBAABD"), "ends")])
def test_row_must_end_in_dummies(tmp_path, rows, end):
    result = check(write_pair(tmp_path / "pair.gds", rows=rows))
    assert [f"{end} with M1 instead of MD" in failure for failure in result.failures] == [True]


def test_array_counts_each_element(tmp_path):
    layout = db.Layout()
    top = layout.create_cell("ota_input_pair")
    group = group_cell(layout, 0.8)
    for name, x, y, columns, pitch in [("MD", 0, 0, 2, 5), ("M1", 1, 0, 1, 1), ("M2", 2, 0, 2, 1),
                                       ("M1", 4, 0, 1, 1), ("MD", 0, 2, 2, 5), ("M2", 1, 2, 1, 1),
                                       ("M1", 2, 2, 2, 1), ("M2", 4, 2, 1, 1)]:
        array = db.DCellInstArray(group.cell_index(), db.DTrans(float(x), float(y)), db.DVector(pitch, 0),
                                  db.DVector(0, 1), columns, 1)
        top.insert(array).set_property(1, name)
    layout.write(str(tmp_path / "array.gds"))
    result = check(tmp_path / "array.gds")
    assert result.passed, result.failures
    assert result.centroids["M2"] == pytest.approx((2.5, 1.0))
    assert [order for y, order in result.rows] == [["MD", "M1", "M2", "M2", "M1", "MD"],
                                                   ["MD", "M2", "M1", "M1", "M2", "MD"]]


def test_weight_is_area(tmp_path):
    result = check(write_pair(tmp_path / "pair.gds", widths={(0, 1): 1.6}))
    assert result.centroids["M1"] == pytest.approx((2.2, 0.8))
    assert result.centroids["M2"] == pytest.approx((2.5, 1.0))


@pytest.mark.parametrize("rows, tags, widths, message", [
    (("TTTT",), {}, {}, "no instance tagged M1"),
    (("DABBAD", "DBAABD"), {(1, 2): "M3"}, {}, "tagged 'M3'"),
    (("DABBAD", "DBAABD"), {}, {(0, 1): 0.0}, "M1 (GROUP_0) has no area"),
])
def test_bad_tags_fail(tmp_path, rows, tags, widths, message):
    result = check(write_pair(tmp_path / "pair.gds", rows=rows, tags=tags, widths=widths))
    assert not result.passed
    assert any(message in failure for failure in result.failures)


def test_tag_below_top_cell_fails(tmp_path):
    layout = db.Layout()
    layout.read(str(write_pair(tmp_path / "pair.gds")))
    wrapper = layout.create_cell("WRAPPER")
    wrapper.insert(db.DCellInstArray(group_cell(layout, 0.8).cell_index(), db.DTrans())).set_property(1, "M2")
    layout.cell("ota_input_pair").insert(db.DCellInstArray(wrapper.cell_index(), db.DTrans(2.5, 1.0)))
    layout.write(str(tmp_path / "wrapped.gds"))
    result = check(tmp_path / "wrapped.gds")
    assert [("inside cell WRAPPER" in failure) for failure in result.failures] == [True]


def test_cli_exit_codes(tmp_path):
    good = write_pair(tmp_path / "pair.gds")
    moved = write_pair(tmp_path / "moved.gds", moves={(0, 1): (2.004, 0.0)})
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(random.Random(1).randbytes(512))
    oasis = tmp_path / "oasis.gds"
    layout = db.Layout()
    layout.read(str(good))
    layout.write(str(tmp_path / "pair.oas"))
    (tmp_path / "pair.oas").rename(oasis)
    assert run_cli(good, "--cell", "ota_input_pair", "--step", 1, 1) == 0
    assert run_cli(moved, "--cell", "ota_input_pair", "--step", 1, 1) == 1
    assert run_cli(tmp_path / "missing.gds", "--cell", "ota_input_pair", "--step", 1, 1) == 2
    assert run_cli(garbled, "--cell", "ota_input_pair", "--step", 1, 1) == 2
    assert run_cli(oasis, "--cell", "ota_input_pair", "--step", 1, 1) == 2
    assert run_cli(good, "--cell", "nocell", "--step", 1, 1) == 2
    assert run_cli(good, "--cell", "ota_input_pair", "--step", 0, 1) == 2
    assert run_cli(good, "--cell", "ota_input_pair", "--step", 1, -1) == 2


@pytest.mark.xfail(strict=True, reason="miss: half-step limit passes ABBA over BABA, half a pitch off")
def test_half_step_limit_passes_offset_layout(tmp_path):
    result = check(write_pair(tmp_path / "pair.gds", rows=("DABBAD", "DBABAD")))
    assert result.difference == pytest.approx((0.5, 0.0))
    assert not result.passed


@pytest.mark.xfail(strict=True, reason="miss: the step is not compared with the placement pitch")
def test_step_larger_than_pitch(tmp_path):
    result = check(write_pair(tmp_path / "pair.gds", rows=("DAABBD", "DAABBD")), step=(10.0, 4.0))
    assert result.difference == pytest.approx((-2.0, 0.0))
    assert not result.passed
