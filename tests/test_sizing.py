import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from artsize.circuit import HEADROOM, Point, headroom_points
from artsize.lookup import TableMissingError
from artsize.ota.design import DesignError, load_design
from artsize.ota.operating_point import HeadroomError
from artsize.ota.prediction import small_signal
from artsize.ota.size_command import sizes_text
from artsize.ota.sizing import CASCODE_RATIO, FOLD_POLE_RATIO, TRIM_CORNER, HeadroomRow, Result, check_headroom, density, least, size
from artsize.ota.topology import NOT_SATURATED, topology

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design/ota/design.toml"
LIMITS = ROOT / "signoff/ota.limits.toml"
SIZES = ROOT / "design/ota/sizes.json"
CASES = ROOT / "tests/cases/ota"
NOMINAL = Point("tt", 27, 1.5)


@pytest.fixture(scope="module")
def result():
    return size(load_design(DESIGN), LIMITS)


def changed(tmp_path, old, new, name="design.toml"):
    """The good design file with one piece of text replaced, written into tmp_path."""
    text = DESIGN.read_text()
    assert text.count(old) == 1, f"{old!r} is not in the design file exactly once"
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return path


def artsize(*arguments):
    # The module from this tree, as the Makefile runs it, rather than the installed script,
    # which runs the tree the project was installed from.
    return subprocess.run([sys.executable, "-m", "artsize.command", *arguments], cwd=ROOT, capture_output=True, text=True)


def nominal(result, name, key):
    return float(result.operating.devices[name][key][0])


# headroom rule

def row(name, margin):
    return HeadroomRow(name, None, "a saturated device", margin, 0.3, NOMINAL, None)


def test_margin_under_limit_fails():
    rows = [row("M4", 0.099)]
    assert check_headroom(rows) == rows


def test_margin_over_limit_passes():
    assert check_headroom([row("M4", 0.101)]) == []


def test_unchecked_device_is_left_out():
    unchecked = HeadroomRow("MR1N", None, "phase-1 reset of the outputs", None, None, None, "switch")
    assert check_headroom([unchecked, row("M4", 0.101)]) == []


def test_nan_margin_fails():
    rows = [row("M4", 0.101), row("M6", math.nan), row("M8", 0.099)]
    assert [failed.name for failed in check_headroom(rows)] == ["M6", "M8"]


# worst point of each device

class StandIn:
    def __init__(self, devices):
        self.devices = devices


# The nominal point holds the least margin of both devices, and the table must not take it,
# because only the headroom points count.
@pytest.mark.parametrize("first, second", [
    ([0.01, 0.06, 0.30], [0.01, 0.30, 0.05]),
    ([0.01, 0.30, 0.06], [0.01, 0.05, 0.30]),
])
def test_headroom_table_names_each_devices_own_worst_point(first, second):
    design = load_design(DESIGN)
    points = [NOMINAL, Point("ss", 0, 1.4), Point("ff", 85, 1.6)]
    devices = {
        name: {"MARGIN": np.array([0.5, 0.5, 0.5]), "VDS": np.array([0.8, 0.8, 0.8])}
        for name in (device.name for device in topology(design))
    }
    for name, margins in (("M4", first), ("M6", second)):
        devices[name] = {"MARGIN": np.array(margins), "VDS": np.array(margins) + 0.15}
    table = Result(design, {}, {}, StandIn(devices), {}, points, [1, 2], [], 1.0).headroom_table()
    rows = {entry.name: entry for entry in table}
    for name, margins in (("M4", first), ("M6", second)):
        k = 1 + int(np.argmin(margins[1:]))
        assert rows[name].margin == margins[k]
        assert rows[name].vds == pytest.approx(margins[k] + 0.15)
        assert rows[name].point == points[k]
    assert {entry.name for entry in check_headroom(table)} == {"M4", "M6"}


# design file

BAD_DESIGNS = {
    "garbled": ("[conditions]\n", "[conditions\n", "not valid TOML"),
    "missing section": ("[load]\nload_pf = 2.0\nsample_pf = 1.0\nfeedback_pf = 1.0\n", "", "section [load] is missing"),
    "missing key": ("vcmo = 0.70\n", "", "[conditions] vcmo is missing"),
    "unknown key": ("temp = 27\n", "temperature = 27\n", "[conditions] has an unknown key temperature"),
    "number as text": ("vdd = 1.5\n", 'vdd = "1.5"\n', "[conditions] vdd = '1.5' is not a number"),
    "out of range": ("vdd = 1.5\n", "vdd = 2.5\n", "[conditions] vdd = 2.5 is outside 1 to 2"),
    "PMOS in an NMOS group": (
        '[devices.nmos_source]\ntype = "nfet_01v8_lvt"', '[devices.nmos_source]\ntype = "pfet_01v8_lvt"',
        "[devices.nmos_source] type pfet_01v8_lvt is not an NMOS device",
    ),
    "lengths unlike types": ('"nfet_03v3_nvt"]\ngm_id = 16\nl = 0.75\n', '"nfet_03v3_nvt"]\ngm_id = 16\nl = [0.75]\n', "[devices.cmfb_pair] gives 1 lengths for 2 device types"),
    "unknown device type": (
        '[devices.second_stage]\ntype = "nfet_01v8_lvt"', '[devices.second_stage]\ntype = "nokit_nfet"',
        "[devices.second_stage] type 'nokit_nfet' is not a tabled device",
    ),
}


def bad_design(tmp_path, case):
    if case == "missing file":
        return tmp_path / "absent.toml", "cannot read the design file"
    old, new, words = BAD_DESIGNS[case]
    return changed(tmp_path, old, new), words


@pytest.mark.parametrize("case", [*BAD_DESIGNS, "missing file"])
def test_bad_design_fails_in_one_line(case, tmp_path):
    path, words = bad_design(tmp_path, case)
    with pytest.raises(DesignError) as error:
        load_design(path)
    message = str(error.value)
    assert message.startswith(f"{path}: ")
    assert words in message
    run = artsize("size", "ota", "--design", str(path), "--sizes", str(tmp_path / "sizes.json"), "--out", str(tmp_path / "ota.json"))
    assert run.returncode == 2
    assert run.stdout == ""
    assert run.stderr == f"error: {' '.join(message.split())}\n"
    assert not (tmp_path / "sizes.json").exists()
    assert not (tmp_path / "ota.json").exists()


# fold-node pole and cascode current rules

@pytest.mark.parametrize("values, index", [([3.01, 2.99], 1), ([2.99, 3.01], 0), ([5.0, 2.99, 3.01], 1)])
def test_least_is_found_in_any_order(values, index):
    assert least(values, range(len(values))) == (2.99, index)


def test_least_reads_only_the_given_points():
    assert least([1.0, 4.0, 3.5], [1, 2]) == (3.5, 2)


def test_undecided_value_is_the_least_and_fails():
    value, index = least([5.0, math.nan], [0, 1])
    assert index == 1
    assert not value >= FOLD_POLE_RATIO


def test_least_of_no_points_fails():
    with pytest.raises(ValueError):
        least([3.5], [])


@pytest.mark.parametrize("ratio, passed", [(FOLD_POLE_RATIO - 0.01, False), (FOLD_POLE_RATIO + 0.01, True)])
def test_fold_pole_rule_at_its_limit(ratio, passed):
    value, _ = least([FOLD_POLE_RATIO + 1, ratio], [0, 1])
    assert (value >= FOLD_POLE_RATIO) is passed


@pytest.mark.parametrize("ratio, passed", [(CASCODE_RATIO - 0.001, False), (CASCODE_RATIO + 0.001, True)])
def test_cascode_rule_at_its_limit(ratio, passed):
    value, _ = least([ratio, CASCODE_RATIO + 0.5], [0, 1])
    assert (value >= CASCODE_RATIO) is passed


def test_design_holds_fold_pole_and_cascode_rules(result):
    ratio, k = result.fold_pole_ratio()
    assert ratio >= FOLD_POLE_RATIO, f"{ratio:.2f} at {result.points[k].name}"
    assert k in result.signoff
    pole = float(result.figures["fold_pole"][k])
    # By hand, the cascode's gm over the capacitance of the fold node from the devices on it.
    devices = result.operating.devices
    capacitance = sum(float(devices[name][key][k]) for name, key in (
        ("M1", "CDD"), ("M1", "CAPBD"), ("M4", "CDD"), ("M4", "CAPBD"), ("M6", "CSS"), ("M6", "CAPBS")))
    by_hand = float(devices["M6"]["GM"][k]) / (2 * math.pi * capacitance)
    assert pole == pytest.approx(by_hand, rel=0.1), f"{pole * 1e-6:.0f} MHz against {by_hand * 1e-6:.0f} MHz by hand"
    ratio, k = result.cascode_ratio()
    assert ratio >= CASCODE_RATIO, f"{ratio:.3f} at {result.points[k].name}"
    assert len(result.points) == len(result.operating.bias["branch"])


def test_old_fold_and_cascodes_fail_the_fold_pole_rule(tmp_path):
    run = artsize("size", "ota", "--design", str(CASES / "slow_fold_node.toml"),
                  "--sizes", str(tmp_path / "sizes.json"), "--out", str(tmp_path / "ota.json"))
    assert run.returncode == 2
    assert re.fullmatch(r"error: fold node: its pole is 2\.\d\d times the loop crossover at .*, under 3\n", run.stderr), run.stderr
    assert not (tmp_path / "sizes.json").exists()


def test_old_fold_ratio_fails_the_cascode_rule(tmp_path):
    run = artsize("size", "ota", "--design", str(CASES / "fold_ratio_075.toml"),
                  "--sizes", str(tmp_path / "sizes.json"), "--out", str(tmp_path / "ota.json"))
    assert run.returncode == 2
    assert re.fullmatch(r"error: cascode current: 0\.\d{3} times the input device's at .*, under 1\.2\n", run.stderr), run.stderr
    assert not (tmp_path / "sizes.json").exists()


# headroom of whole designs

def test_design_passes_headroom_rule(result):
    assert result.points[0] == NOMINAL
    assert len(result.headroom) == 20
    assert {result.points[k] for k in result.headroom} == set(headroom_points())
    table = result.headroom_table()
    assert {entry.name for entry in table if entry.margin is None} == set(NOT_SATURATED)
    assert check_headroom(table) == []


def test_telescopic_stage_at_low_input_level_has_no_room():
    with pytest.raises(HeadroomError) as error:
        size(load_design(CASES / "telescopic_vcmi_045.toml"), LIMITS)
    assert error.value.device == "M6"
    assert f"at {NOMINAL.name}," in str(error.value)


def test_lvt_cmfb_pair_leaves_its_tail_short():
    failures = check_headroom(size(load_design(CASES / "cmfb_lvt_pair.toml"), LIMITS).headroom_table())
    assert [(entry.name, entry.point) for entry in failures] == [("MC3", Point("fs", 85, 1.6))]
    assert failures[0].margin < 0


def test_native_cmfb_pair_under_mirror_load_is_short():
    failures = check_headroom(size(load_design(CASES / "cmfb_native_mirror.toml"), LIMITS).headroom_table())
    assert [(entry.name, entry.point) for entry in failures] == [("MC1", Point("sf", 0, 1.4))]
    assert failures[0].margin < HEADROOM


def test_lvt_cmfb_pair_command_writes_nothing(tmp_path):
    run = artsize(
        "size", "ota", "--design", str(CASES / "cmfb_lvt_pair.toml"),
        "--sizes", str(tmp_path / "sizes.json"), "--out", str(tmp_path / "ota.json"),
    )
    assert run.returncode == 2
    assert run.stderr.startswith("error: headroom: 1 device keeps less than 100 mV: MC3 keeps ")
    assert run.stderr.endswith(" at fs, 85 C, 1.6 V\n")
    assert not (tmp_path / "sizes.json").exists()
    assert not (tmp_path / "ota.json").exists()


def test_cmfb_pair_takes_native_device_after_lvt_fails(result):
    assert load_design(DESIGN).groups["cmfb_pair"].types == ("nfet_01v8_lvt", "nfet_03v3_nvt")
    assert result.design.groups["cmfb_pair"].types == ("nfet_03v3_nvt",)
    assert result.sizes["MC1"].type == result.sizes["MC2"].type == "nfet_03v3_nvt"
    notes = [note for note in result.notes if note.startswith("cmfb_pair:")]
    assert len(notes) == 1
    assert notes[0].startswith("cmfb_pair: nfet_03v3_nvt at L = 0.75 um, because nfet_01v8_lvt fails (MC3 keeps ")
    assert notes[0].endswith(" at fs, 85 C, 1.6 V)")


# hand calculations at the nominal point

def test_dc_gain_by_hand(result):
    def ro(name):
        return 1 / nominal(result, name, "GDS")

    def parallel(a, b):
        return a * b / (a + b)

    def gm(name):
        return nominal(result, name, "GM")

    def gmb(name):
        return nominal(result, name, "GMB")

    upper = ro("M6") + parallel(ro("M4"), ro("M1")) * (1 + (gm("M6") + gmb("M6")) * ro("M6"))
    lower = ro("M8") + ro("M10") * (1 + (gm("M8") + gmb("M8")) * ro("M8"))
    first = parallel(upper, lower)
    second = 1 / (nominal(result, "M12", "GDS") + nominal(result, "M14", "GDS") + 1 / float(result.operating.bias["RS"][0]))
    hand = gm("M1") * first * gm("M12") * second
    # The formula sends all of gm1's current into the cascode. With gm6 ro6 in the tens, a few
    # percent of it flows in ro4 || ro1 instead, so the formula reads a little above the tool.
    assert hand / result.figures["gain"][0] == pytest.approx(1, abs=0.10)


def hand_unity_gain_frequency(result):
    # gm1 / (2 pi Cc), with the share of gm1's current that reaches the cascode rather than
    # ro4 || ro1.
    below = 1 / (nominal(result, "M4", "GDS") + nominal(result, "M1", "GDS"))
    share = below / (below + 1 / (nominal(result, "M6", "GM") + nominal(result, "M6", "GMB")))
    return nominal(result, "M1", "GM") * share / (2 * math.pi * float(result.operating.bias["Cc"][0]))


def test_unity_gain_frequency_by_hand(result):
    assert hand_unity_gain_frequency(result) / result.figures["ugf"][0] == pytest.approx(1, abs=0.25)


def test_unity_gain_frequency_estimate_by_hand(result):
    """The sizing's first-order estimate, which chooses the currents, reads about 1/1.18 of
    the hand formula: the fold node's pole and the pole and zero that Rz places near the
    second stage's pole take the rest."""
    estimate = small_signal(result.design, result.operating, nominal_only=True, estimate=True)["ugf"][0]
    assert hand_unity_gain_frequency(result) / estimate == pytest.approx(1, abs=0.25)


# findings

def test_unity_gain_frequency_at_rc_high_and_85_c(result):
    high = [k for k, point in enumerate(result.points) if point.rc == "high" and point.temp == 85]
    assert len(high) == 4
    found = {result.points[k].name: round(float(result.figures["ugf"][k]) * 1e-6, 1) for k in high}
    assert all(value > 100 for value in found.values()), f"MHz: {found}"


def test_pmos_drop_moves_fold_sources_and_gain(result, tmp_path):
    path = changed(tmp_path, "pmos_drop_v = 0.30\n", "pmos_drop_v = 0.50\n")
    moved = size(load_design(path), LIMITS)
    vds = nominal(moved, "M4", "VDS") - nominal(result, "M4", "VDS")
    before = nominal(result, "M4", "GM") / nominal(result, "M4", "GDS")
    after = nominal(moved, "M4", "GM") / nominal(moved, "M4", "GDS")
    gain = float(moved.figures["gain_db"][0] - result.figures["gain_db"][0])
    assert vds == pytest.approx(0.2, abs=0.05), f"M4 Vds moved by {vds:.3f} V"
    assert abs(after / before - 1) > 0.05, f"M4 gm/gds went from {before:.1f} to {after:.1f}"
    assert abs(gain) > 1, f"M4 gm/gds went from {before:.1f} to {after:.1f}, the gain moved by {gain:.2f} dB"


def test_settling_at_trim_corner(result):
    targets = result.design["targets"]
    budget = targets["settle_fraction"] * targets["phase_ns"] * 1e-9
    assert budget == pytest.approx(34.5e-9)
    trim = [k for k, point in enumerate(result.points) if (point.process, point.temp, point.rc) == TRIM_CORNER]
    assert sorted(result.points[k].vdd for k in trim) == [1.4, 1.6]
    figures = result.figures
    for k in trim:
        parts = [float(figures[key][k]) for key in ("settle_linear", "settle_reset", "settle_load")]
        assert all(part > 0 for part in parts)
        assert sum(parts) == pytest.approx(float(figures["settle"][k]), rel=1e-12)
        assert figures["settle"][k] <= budget, f"{result.points[k].name}: {figures['settle'][k] * 1e9:.1f} ns"
    # The rule holds at the slowest sign-off point too, which in this bias is ss, rc high, 0 C.
    slowest = max(result.settling_points, key=lambda k: figures["settle"][k])
    assert figures["settle"][slowest] <= budget, f"{result.points[slowest].name}: {figures['settle'][slowest] * 1e9:.1f} ns"


def test_linear_settling_by_hand(result):
    # A single pole at the loop crossover settles to the error in ln(1 / error) / (2 pi crossover).
    # The closed loop's own step response is slower where a zero sits under a pole, but by well
    # under a factor of 2 at the slowest point.
    figures = result.figures
    slowest = max(result.settling_points, key=lambda k: figures["settle"][k])
    by_hand = math.log(1 / result.design["targets"]["settle_error"]) / (2 * math.pi * float(figures["crossover"][slowest]))
    found = float(figures["settle_linear"][slowest])
    assert found == pytest.approx(by_hand, rel=0.3), f"{found * 1e9:.1f} ns against {by_hand * 1e9:.1f} ns by hand"


# the table folder

def linked_tables(folder, leave_out):
    """A folder of tables that link to those of build/tables, but for the one left out."""
    sources = [record.parent for record in (ROOT / "build/tables").glob("*/*/record.json")]
    assert Path(leave_out) in [source.relative_to(ROOT / "build/tables") for source in sources]
    for source in sources:
        if source.relative_to(ROOT / "build/tables") != Path(leave_out):
            (folder / source.parent.name).mkdir(exist_ok=True)
            (folder / source.parent.name / source.name).symlink_to(source)
    return folder


def test_density_reads_its_own_folder(tmp_path):
    point = Point("tt", 27, 1.5)
    found = density("nfet_01v8_lvt", 0.5, 18, 0.5, 0.0, point, ROOT / "build/tables")
    assert found[1] > 0
    with pytest.raises(TableMissingError, match=re.escape(str(tmp_path))):
        density("nfet_01v8_lvt", 0.5, 18, 0.5, 0.0, point, tmp_path)


def test_sizing_reads_each_folder_in_one_process(result, tmp_path):
    folder = linked_tables(tmp_path, "pfet_01v8_lvt/ss_85")
    with pytest.raises(TableMissingError) as error:
        size(load_design(DESIGN), LIMITS, folder)
    assert f"no table for pfet_01v8_lvt at ss, 85 C in {folder}" in str(error.value)
    again = size(load_design(DESIGN), LIMITS, ROOT / "build/tables")
    assert {name: size.nf for name, size in again.sizes.items()} == {name: size.nf for name, size in result.sizes.items()}


# committed sizes

def test_sizes_name_their_generator(result):
    first = SIZES.read_text().splitlines()[0]
    assert "written by `artsize size ota` from design/ota/design.toml" in first
    assert sizes_text(result, "design/ota/design.toml").splitlines()[0] == first


def test_check_passes_on_committed_sizes(tmp_path):
    committed = SIZES.read_bytes()
    run = artsize("size", "ota", "--check", "--sizes", str(SIZES), "--out", str(tmp_path / "ota.json"))
    assert run.returncode == 0, run.stderr
    assert run.stdout.splitlines()[-2] == f"{SIZES} matches what `artsize size ota` writes now"
    assert SIZES.read_bytes() == committed
    assert (tmp_path / "ota.json").exists()


def test_check_fails_on_one_finger_changed(tmp_path):
    lines = SIZES.read_text().splitlines(keepends=True)
    index = next(k for k, line in enumerate(lines) if line.startswith('  "M1": '))
    lines[index] = re.sub(r'"nf": (\d+)', lambda found: f'"nf": {int(found.group(1)) + 1}', lines[index])
    copy = tmp_path / "sizes.json"
    copy.write_text("".join(lines))
    assert copy.read_text() != SIZES.read_text()
    run = artsize("size", "ota", "--check", "--sizes", str(copy), "--out", str(tmp_path / "ota.json"))
    assert run.returncode == 2
    assert run.stderr == (
        f"error: {copy} differs from what `artsize size ota` writes now; run `artsize size ota` and commit the result\n"
    )
    assert copy.read_text() == "".join(lines)
    assert not (tmp_path / "ota.json").exists()


# The must-fail cases are the design file with one named change each, kept in step with it.
CASE_CHANGES = {
    "telescopic_vcmi_045.toml": (
        ("vcmi = 0.95", "vcmi = 0.45"),
        ('topology = "folded_cascode"', 'topology = "telescopic"'),
        ('[devices.input_pair]\ntype = "nfet_01v8_lvt"', '[devices.input_pair]\ntype = "pfet_01v8_lvt"'),
    ),
    "cmfb_lvt_pair.toml": (
        ('[devices.cmfb_pair]\ntype = ["nfet_01v8_lvt", "nfet_03v3_nvt"]', '[devices.cmfb_pair]\ntype = "nfet_01v8_lvt"'),
    ),
    "cmfb_native_mirror.toml": (
        ('[devices.cmfb_pair]\ntype = ["nfet_01v8_lvt", "nfet_03v3_nvt"]', '[devices.cmfb_pair]\ntype = "nfet_03v3_nvt"'),
        ('load = "folded"', 'load = "mirror"'),
    ),
    "slow_fold_node.toml": (
        ('[devices.pmos_cascode]\ntype = "pfet_01v8_lvt"\ngm_id = 11\nl = 0.5', '[devices.pmos_cascode]\ntype = "pfet_01v8_lvt"\ngm_id = 14\nl = 1.0'),
    ),
    "fold_ratio_075.toml": (
        ("fold_ratio = 1.35", "fold_ratio = 0.75"),
    ),
}


@pytest.mark.parametrize("case", sorted(CASE_CHANGES))
def test_case_is_the_design_with_its_change(case):
    text = DESIGN.read_text()
    for old, new in CASE_CHANGES[case]:
        assert text.count(old) == 1, f"{old!r} is not in the design file exactly once"
        text = text.replace(old, new)
    assert (CASES / case).read_text() == text, f"tests/cases/ota/{case} has drifted from design/ota/design.toml"
