import random
import subprocess
import sys
from fractions import Fraction
from pathlib import Path

import klayout.db as db
import pytest

from artsize.centroid import Gate, LayoutInputError, check_common_centroid, finger_pitch, gate_of

REPOSITORY = Path(__file__).resolve().parents[1]
NAMES = {"A": "M1", "B": "M2", "D": "MD", "T": None}
DIFF, POLY = (65, 20), (66, 20)


def finger_cell(layout, length, poly=True):
    """One finger whose gate is length x 1 um, centred on the cell origin."""
    name = f"FINGER_{round(length * 1000)}{'' if poly else '_NOPOLY'}"
    cell = layout.cell(name)
    if cell is None:
        cell = layout.create_cell(name)
        cell.shapes(layout.layer(*DIFF)).insert(db.DBox(-0.4, -0.5, 0.4, 0.5))
        if poly:
            cell.shapes(layout.layer(*POLY)).insert(db.DBox(-length / 2, -0.7, length / 2, 0.7))
    return cell


def write_pair(path, rows=("DABBAD", "DBAABD"), row_pitch=2.0, moves=None, lengths=None, tags=None,
               bare=()):
    """One single-finger instance a letter, on a 1 um pitch, rows 2 um apart."""
    moves, lengths, tags = moves or {}, lengths or {}, tags or {}
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ota_input_pair")
    tap = layout.create_cell("TAP")
    tap.shapes(layout.layer(65, 44)).insert(db.DBox(-0.2, -0.2, 0.2, 0.2))
    top.insert(db.DCellInstArray(tap.cell_index(), db.DTrans(-1.0, 0.0)))
    for row, letters in enumerate(rows):
        for column, letter in enumerate(letters):
            dx, dy = moves.get((row, column), (0.0, 0.0))
            cell = finger_cell(layout, lengths.get((row, column), 0.5), poly=(row, column) not in bare)
            place = db.DTrans(column + dx, row * row_pitch + dy)
            instance = top.insert(db.DCellInstArray(cell.cell_index(), place))
            name = tags.get((row, column), NAMES[letter])
            if name:
                instance.set_property(1, name)
    layout.write(str(path))
    return path


def check(path, pitch=1.0):
    return check_common_centroid(str(path), "ota_input_pair", pitch)


def nanometres(values):
    return tuple(round(float(value) * 1000, 6) for value in values)


def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "artsize.centroid", *map(str, args)],
                          cwd=REPOSITORY, capture_output=True, text=True)


def test_abba_over_baab_passes(tmp_path):
    result = check(write_pair(tmp_path / "pair.gds"))
    assert result.passed, result.failures
    assert result.centroids["M1"] == (Fraction(5, 2), Fraction(1))
    assert result.difference == (0, 0)
    assert result.pitch == 1
    assert result.rows == [(0, ["MD", "M1", "M2", "M2", "M1", "MD"]),
                           (2, ["MD", "M2", "M1", "M1", "M2", "MD"])]


# One M1 finger of four moved by 4 d moves the M1 centroid by d.
@pytest.mark.parametrize("move, difference, failing", [
    ((0.0, 0.0), (0, 0), None),
    ((0.020, 0.0), (5, 0), None),
    ((0.024, 0.0), (6, 0), "x"),
    ((0.040, 0.0), (10, 0), "x"),
    ((-0.024, 0.0), (-6, 0), "x"),
    ((0.0, 0.020), (0, 5), None),
    ((0.0, 0.024), (0, 6), "y"),
    ((0.0, -0.040), (0, -10), "y"),
])
def test_grid_step_limit(tmp_path, move, difference, failing):
    result = check(write_pair(tmp_path / "pair.gds", moves={(0, 1): move}))
    assert nanometres(result.difference) == difference
    assert result.passed == (failing is None)
    if failing:
        assert [f"in {failing}," in failure for failure in result.failures] == [True]


@pytest.mark.parametrize("moves, difference, failing", [
    ({(0, 1): (0.024, 0.020)}, (6, 5), "x"),
    ({(0, 1): (0.020, 0.024)}, (5, 6), "y"),
    ({(0, 2): (0.024, 0.0)}, (-6, 0), "x"),
    ({(1, 1): (0.0, -0.024)}, (0, 6), "y"),
])
def test_offset_on_each_axis_alone(tmp_path, moves, difference, failing):
    result = check(write_pair(tmp_path / "pair.gds", moves=moves))
    assert nanometres(result.difference) == difference
    assert [f"in {failing}," in failure for failure in result.failures] == [True]


def test_abba_over_baba_fails(tmp_path):
    result = check(write_pair(tmp_path / "pair.gds", rows=("DABBAD", "DBABAD")))
    assert result.difference == (Fraction(1, 2), 0)
    assert [("in x," in failure) for failure in result.failures] == [True]


def test_aabb_over_aabb_fails(tmp_path):
    result = check(write_pair(tmp_path / "pair.gds", rows=("DAABBD", "DAABBD")))
    assert result.difference == (-2, 0)
    assert [("in x," in failure) for failure in result.failures] == [True]


def test_step_larger_than_pitch_is_refused(tmp_path):
    with pytest.raises(LayoutInputError, match="10.0 um differs from the finger pitch 1.0000 um"):
        check(write_pair(tmp_path / "pair.gds", rows=("DAABBD", "DAABBD")), pitch=10.0)


@pytest.mark.parametrize("pitch, refused", [(1.0, False), (1.0004, False), (0.9995, True), (1.0005, True),
                                            (0.995, True)])
def test_step_against_pitch_within_half_a_database_unit(tmp_path, pitch, refused):
    path = write_pair(tmp_path / "pair.gds")
    if refused:
        with pytest.raises(LayoutInputError, match="differs from the finger pitch"):
            check(path, pitch)
    else:
        assert check(path, pitch).passed


def test_unequal_finger_counts_fail_with_coincident_centroids(tmp_path):
    result = check(write_pair(tmp_path / "pair.gds", rows=("DABAD", "DABAD")))
    assert result.difference == (0, 0)
    assert result.failures == ["The row at y = 0.0000 um gives M1 2 fingers and M2 1.",
                               "The row at y = 2.0000 um gives M1 2 fingers and M2 1."]


def test_rows_with_unequal_counts_fail(tmp_path):
    result = check(write_pair(tmp_path / "pair.gds", rows=("DABAD", "DBABD")))
    assert sum("fingers and M2" in failure for failure in result.failures) == 2
    assert not result.passed


@pytest.mark.parametrize("rows, end", [(("ABBAD", "DBAABD"), "begins"), (("DABBA", "DBAABD"), "ends")])
def test_row_must_end_in_dummies(tmp_path, rows, end):
    result = check(write_pair(tmp_path / "pair.gds", rows=rows))
    assert f"{end} with M1 instead of MD" in " ".join(result.failures)


def test_array_counts_each_element(tmp_path):
    layout = db.Layout()
    top = layout.create_cell("ota_input_pair")
    finger = finger_cell(layout, 0.5)
    for name, x, y, columns, pitch in [("MD", 0, 0, 2, 5), ("M1", 1, 0, 1, 1), ("M2", 2, 0, 2, 1),
                                       ("M1", 4, 0, 1, 1), ("MD", 0, 2, 2, 5), ("M2", 1, 2, 1, 1),
                                       ("M1", 2, 2, 2, 1), ("M2", 4, 2, 1, 1)]:
        array = db.DCellInstArray(finger.cell_index(), db.DTrans(float(x), float(y)), db.DVector(pitch, 0),
                                  db.DVector(0, 1), columns, 1)
        top.insert(array).set_property(1, name)
    layout.write(str(tmp_path / "array.gds"))
    result = check(tmp_path / "array.gds")
    assert result.passed, result.failures
    assert result.centroids["M2"] == (Fraction(5, 2), Fraction(1))
    assert [order for y, order in result.rows] == [["MD", "M1", "M2", "M2", "M1", "MD"],
                                                   ["MD", "M2", "M1", "M1", "M2", "MD"]]


def test_weight_is_gate_area(tmp_path):
    # M1 gates of 0.5 um2 at (1, 0), (4, 0), (2, 2), (3, 2), the first 1.5 times as long:
    # x = (1.5 x 1 + 4 + 2 + 3) / 4.5 = 7/3 and y = (2 + 2) x 2 / 4.5 = 8/9.
    result = check(write_pair(tmp_path / "pair.gds", lengths={(0, 1): 0.75}))
    assert result.centroids["M1"] == (Fraction(7, 3), Fraction(8, 9))
    assert result.centroids["M2"] == (Fraction(5, 2), Fraction(1))


def test_gate_with_a_hole_matches_hand_calculation():
    # A 4 x 4 square less a 1 x 1 hole at (1, 1): area 15, x = (16 x 2 - 1 x 1.5) / 15.
    polygon = db.Polygon(db.Box(0, 0, 4000, 4000))
    polygon.insert_hole(db.Box(1000, 1000, 2000, 2000))
    gate = gate_of(polygon, "M1", Fraction(1, 1000))
    assert gate.area == 15
    assert gate.x == gate.y == Fraction(61, 30)


def pitch_of(*spacings):
    xs = [Fraction(0)]
    for spacing in spacings:
        xs.append(xs[-1] + Fraction(spacing))
    return finger_pitch([[Gate("M1", x, Fraction(0), Fraction(1), Fraction(0), Fraction(1)) for x in xs]])


@pytest.mark.parametrize("spacings, pitch", [((1, 1, 2), 1), ((2, 2, 1), 2), ((1, 2), 1), ((2, 1), 1),
                                             ((), None)])
def test_pitch_is_the_most_common_spacing(spacings, pitch):
    assert pitch_of(*spacings) == pitch


def test_pitch_is_read_past_a_moved_finger(tmp_path):
    result = check(write_pair(tmp_path / "pair.gds", moves={(0, 1): (0.040, 0.0)}))
    assert result.pitch == 1


def test_single_finger_rows_leave_the_pitch_unread(tmp_path):
    result = check(write_pair(tmp_path / "pair.gds", rows=("D", "A", "B", "D")), pitch=None)
    assert result.pitch is None
    assert "the finger pitch cannot be read" in " ".join(result.failures)


@pytest.mark.parametrize("rows, tags, bare, message", [
    (("TTTT",), {}, (), "no gate tagged M1"),
    (("DABBAD", "DBAABD"), {(1, 2): "M3"}, (), "tagged 'M3'"),
    (("DABBAD", "DBAABD"), {}, ((0, 1),), "M1 (FINGER_500_NOPOLY) has no gate"),
])
def test_bad_tags_fail(tmp_path, rows, tags, bare, message):
    result = check(write_pair(tmp_path / "pair.gds", rows=rows, tags=tags, bare=bare), pitch=None)
    assert not result.passed
    assert any(message in failure for failure in result.failures)


def test_tag_below_top_cell_fails(tmp_path):
    layout = db.Layout()
    layout.read(str(write_pair(tmp_path / "pair.gds")))
    wrapper = layout.create_cell("WRAPPER")
    wrapper.insert(db.DCellInstArray(finger_cell(layout, 0.5).cell_index(), db.DTrans())).set_property(1, "M2")
    layout.cell("ota_input_pair").insert(db.DCellInstArray(wrapper.cell_index(), db.DTrans(2.5, 1.0)))
    layout.write(str(tmp_path / "wrapped.gds"))
    result = check(tmp_path / "wrapped.gds")
    assert [("inside cell WRAPPER" in failure) for failure in result.failures] == [True]


def test_cli_exit_codes(tmp_path):
    good = write_pair(tmp_path / "pair.gds")
    moved = write_pair(tmp_path / "moved.gds", moves={(0, 1): (0.040, 0.0)})
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(random.Random(1).randbytes(512))
    oasis = tmp_path / "oasis.gds"
    layout = db.Layout()
    layout.read(str(good))
    layout.write(str(tmp_path / "pair.oas"))
    (tmp_path / "pair.oas").rename(oasis)
    cell = ("--cell", "ota_input_pair")
    assert run_cli(good, *cell).returncode == 0
    assert run_cli(good, *cell, "--pitch", 1).returncode == 0
    assert run_cli(moved, *cell, "--pitch", 1).returncode == 1
    for args in [(tmp_path / "missing.gds", *cell), (garbled, *cell), (oasis, *cell), (good, "--cell", "nocell"),
                 (good, *cell, "--pitch", 0), (good, *cell, "--pitch", -1), (good, *cell, "--pitch", "nan"),
                 (good, *cell, "--pitch", 1.005)]:
        run = run_cli(*args)
        assert run.returncode == 2, args
        assert run.stdout == ""
        assert len(run.stderr.splitlines()) == 1 and run.stderr.startswith("error: "), run.stderr
