import json
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from artsize.circuit import Point, headroom_points
from artsize.comparator import sizing
from artsize.comparator.design import ComparatorError, load_design
from artsize.comparator.sizing import thresholds, worst_miss

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design/comparator/design.toml"
SIZES = ROOT / "design/comparator/sizes.json"
CASES = ROOT / "tests/cases/comparator"
POINTS = [sizing.NOMINAL] + headroom_points()


@pytest.fixture(scope="module")
def design():
    return load_design(DESIGN)


@pytest.fixture(scope="module")
def found(design):
    return thresholds(design, POINTS)


# the threshold rule

@pytest.mark.parametrize("error, passes", [(0.149, True), (0.151, False), (-0.149, True), (-0.151, False)])
def test_threshold_at_its_tolerance(error, passes):
    miss = worst_miss([0.3, 0.3 * (1 + error)], 0.3, 0.15)
    assert (miss is None) is passes
    if not passes:
        assert miss[0] == 1 and miss[1] == pytest.approx(error)


@pytest.mark.parametrize("values, index", [([0.31, 0.25, 0.29], 1), ([0.25, 0.31, 0.29], 0), ([0.29, 0.31, 0.36], 2)])
def test_worst_threshold_in_any_order(values, index):
    assert worst_miss(values, 0.3, 0.15)[0] == index


def test_threshold_of_the_wrong_sign_fails():
    assert worst_miss([0.3, -0.3], 0.3, 0.15)[0] == 1


def test_undecided_threshold_fails():
    assert worst_miss([0.3, math.nan], 0.3, 0.15)[0] == 1


# the balance

def test_balance_of_linear_conductances_is_the_width_ratio(design, monkeypatch):
    """With a conductance that rises linearly with Vgs, the balance is where the input devices'
    difference makes up for the reference devices', at 3/8 of VREF."""
    def linear(design, group, vgs, points, folder=None):
        return design["devices"][group]["fingers"] * (np.asarray(vgs) - 0.1)

    monkeypatch.setattr(sizing, "conductance", linear)
    found = thresholds(design, POINTS[:2])
    assert found["upper"] == pytest.approx([0.3, 0.3], abs=1e-6)
    assert found["lower"] == pytest.approx([-0.3, -0.3], abs=1e-6)


def test_native_triodes_hold_the_threshold_at_every_point(design, found):
    sizing.check(design, found, POINTS)
    # By the finding behind the native devices, 0.31 V at tt, ss, 0 C and ff, 85 C.
    for point in (sizing.NOMINAL, Point("ss", 0, 1.4), Point("ff", 85, 1.4)):
        assert found["upper"][POINTS.index(point)] == pytest.approx(0.31, abs=0.005)
    assert found["lower"] == pytest.approx(-found["upper"], rel=1e-6)


def test_lvt_triodes_miss_the_threshold():
    """An lvt reference device at VREFN = 0.30 V sits below its threshold, so the balance falls
    to about 0.2 V, outside 15% of 0.30 V."""
    case = load_design(CASES / "lvt_triode.toml")
    found = thresholds(case, POINTS)
    with pytest.raises(ComparatorError, match=r"the upper threshold is 2\d\d\.\d mV at .*past the 15% of the specification"):
        sizing.check(case, found, POINTS)


# the design file and the sizes

@pytest.mark.parametrize("old, new, words", [
    ("[threshold]", "[limit]", "section [threshold] is missing"),
    ("share = 0.375", 'share = "3/8"', "[threshold] share = '3/8' is not a number"),
    ("fingers = 8", "fingers = 0", "fingers = 0 is not a positive integer"),
    ('[devices.latch_p]\ntype = "pfet_01v8_lvt"', '[devices.latch_p]\ntype = "nfet_01v8_lvt"', "is not a tabled PMOS device"),
    ("ff = 20", "ff = -20", "[branch_capacitor] ff is missing or not a positive number"),
    ("[conditions]", "[conditions", "not valid TOML"),
])
def test_bad_design_fails(tmp_path, old, new, words):
    text = DESIGN.read_text()
    assert old in text
    path = tmp_path / "design.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(ComparatorError, match=re.escape(words)):
        load_design(path)


def test_missing_design_fails(tmp_path):
    with pytest.raises(ComparatorError, match="cannot read the design file"):
        load_design(tmp_path / "none.toml")


def test_case_is_the_design_with_native_devices_swapped_for_lvt():
    assert (CASES / "lvt_triode.toml").read_text() == DESIGN.read_text().replace('type = "nfet_03v3_nvt"', 'type = "nfet_01v8_lvt"')


def test_reference_devices_are_three_eighths_of_the_input_devices(design):
    sizes = json.loads(SIZES.read_text())["devices"]
    assert sizes["M2"]["w"] / sizes["M1"]["w"] == pytest.approx(design["threshold"]["share"])
    assert sizes["M2"]["l"] == sizes["M1"]["l"] == 0.5
    assert {sizes[name]["type"] for name in ("M1", "M2", "M3", "M4")} == {"nfet_03v3_nvt"}


def test_check_passes_on_committed_sizes(tmp_path):
    command = [sys.executable, "-m", "artsize.command", "size", "comparator", "--check", "--out", str(tmp_path / "sizing.json")]
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stderr
    assert f"{SIZES.relative_to(ROOT)} matches" in run.stdout
    assert SIZES.read_text().splitlines()[0].startswith('{"source": "written by `artsize size comparator` from')


def test_lvt_case_command_writes_nothing(tmp_path):
    command = [sys.executable, "-m", "artsize.command", "size", "comparator", "--design", str(CASES / "lvt_triode.toml"),
               "--sizes", str(tmp_path / "sizes.json"), "--out", str(tmp_path / "sizing.json")]
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert run.returncode == 2
    assert run.stderr.startswith("error: the upper threshold is ")
    assert not (tmp_path / "sizes.json").exists() and not (tmp_path / "sizing.json").exists()
