import json
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from artsize.benches import step
from artsize.benches.step import (
    CASCODE_FRACTION, INPUT_JUMP, JUMP_TOLERANCE, JUMP_WINDOW, RESTING_TOLERANCE, SETTLE_AGREEMENT, STEADY, STEP_AT, STOP, Case,
    StepError,
)
from artsize.ota import size_command
from artsize.ota.agreement import COMMON_MODE_TOLERANCE
from artsize.ota.design import load_design
from artsize.ota.sizing import size

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design/ota/design.toml"
CASES = ROOT / "tests/cases/step"
PATHS = {"M6": "@m.xota.xm6.msky130_fd_pr__pfet_01v8_lvt[id]", "M7": "@m.xota.xm7.msky130_fd_pr__pfet_01v8_lvt[id]"}
OPERATING = {"M6": 5.6e-5, "M7": 5.6e-5}
CASE = Case("ss", 0, 1.4)
SETTLE_ERROR = 2.5e-4
VCMO = 0.7
SAMPLE = 5e-12
# The sizing's linear settling, reset slewing and reset step, which for the synthetic record's
# 0.5 V per side give 15 ns + 4 ns x 0.5 / 0.4 = 20 ns, its default settling time.
PREDICTED = (15e-9, 4e-9, 0.4)
NETLIST = """\
.subckt ota inp inn outp outn vcmo ph1 ph1b vdd vss
XM6 o1p vbpc foldp vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=52.5 nf=35 m=1
XM7 o1n vbpc foldn vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=52.5 nf=35 m=1
xpair inp inn foldn foldp tail vss ota_input_pair
.ends
.subckt ota_input_pair inp inn outp outn tail vss
XM1 outn inp tail vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=24 nf=16 m=1
XM2 outp inn tail vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=24 nf=16 m=1
.ends
"""
DRAWN = {"w": 24.0, "l": 0.5, "nf": 16.0}


def synthetic(jump=INPUT_JUMP, dips=(), settle=20e-9, final=1.0):
    """A record at rest until the edge, then an input jump that decays in 2 ns, the given current
    dips as (cascode, time after the edge, fraction of rest), and an output difference that is 1%
    short of its final value until settle after the edge."""
    time = np.arange(int(round(STOP / SAMPLE)) + 1) * SAMPLE
    after = time - STEP_AT
    moved = after >= 0
    difference = np.where(moved, jump * np.exp(-np.clip(time - time[moved][0], 0, None) / 2e-9), 0.0)
    waveform = {"time": time, "inp": 0.95 + difference / 2, "inn": 0.95 - difference / 2}
    for name in step.CASCODES:
        waveform[name] = np.full(len(time), OPERATING[name])
    for name, at, fraction in dips:
        waveform[name][np.searchsorted(time, STEP_AT + at)] = fraction * OPERATING[name]
    output = np.where(after >= settle, final, np.where(moved, 0.99 * final, 0.0))
    waveform["outp"], waveform["outn"] = 0.7 + output / 2, 0.7 - output / 2
    return waveform


def judge(waveform, operating=OPERATING, predicted=PREDICTED):
    return step.judge(CASE, waveform, operating, SETTLE_ERROR, VCMO, predicted)


@pytest.fixture(scope="module")
def design():
    return load_design(DESIGN)


# the cascode currents

@pytest.mark.parametrize("fraction, passed", [(1.01 * CASCODE_FRACTION, True), (0.99 * CASCODE_FRACTION, False)])
@pytest.mark.parametrize("low", ["M6", "M7"])
def test_cascode_at_the_stated_fraction(low, fraction, passed):
    other = "M7" if low == "M6" else "M6"
    result = judge(synthetic(dips=((low, 5e-9, fraction), (other, 5e-9, 0.5))))
    assert result["passed"] is passed, result["reasons"]
    assert result["cascodes"][low]["least_fraction"] == pytest.approx(fraction)
    assert result["cascodes"][other]["least_fraction"] == pytest.approx(0.5)
    if not passed:
        assert result["reasons"] == [f"{low} falls to {fraction:.3f} of its operating-point current, below {CASCODE_FRACTION:g}"]


@pytest.mark.parametrize("dips", [(("M6", 3e-9, 0.4), ("M6", 20e-9, 0.05)), (("M6", 3e-9, 0.05), ("M6", 20e-9, 0.4))])
def test_cascode_least_is_the_least_over_the_record(dips):
    result = judge(synthetic(dips=dips))
    assert result["cascodes"]["M6"]["least_fraction"] == pytest.approx(0.05)
    assert not result["passed"]


def test_cascode_current_reversed_fails():
    result = judge(synthetic(dips=(("M7", 4e-9, -0.2),)))
    assert result["cascodes"]["M7"]["least_fraction"] == pytest.approx(-0.2)
    assert not result["passed"]


def test_cascode_without_operating_current_fails():
    with pytest.raises(StepError, match="M6 carries no current"):
        judge(synthetic(), dict(OPERATING, M6=0.0))


@pytest.mark.parametrize("offset, passes", [(0.99 * RESTING_TOLERANCE, True), (1.01 * RESTING_TOLERANCE, False)])
def test_record_starts_from_the_operating_point(offset, passes):
    operating = dict(OPERATING, M7=OPERATING["M7"] / (1 + offset))
    if passes:
        assert judge(synthetic(), operating)["passed"]
    else:
        with pytest.raises(StepError, match="M7 carries .* before the step"):
            judge(synthetic(), operating)


@pytest.mark.parametrize("offset, passes", [(0.99 * COMMON_MODE_TOLERANCE, True), (-1.01 * COMMON_MODE_TOLERANCE, False),
                                             (1.01 * COMMON_MODE_TOLERANCE, False)])
def test_output_common_mode_at_rest_near_vcmo(offset, passes):
    waveform = synthetic()
    waveform["outp"] = waveform["outp"] + offset
    waveform["outn"] = waveform["outn"] + offset
    if passes:
        assert judge(waveform)["resting_common_mode"] == pytest.approx(VCMO + offset)
    else:
        with pytest.raises(StepError, match="not the running state"):
            judge(waveform)


# the input jump

@pytest.mark.parametrize("scale, passes", [
    (1 + 0.99 * JUMP_TOLERANCE, True), (1 + 1.01 * JUMP_TOLERANCE, False),
    (1 - 0.99 * JUMP_TOLERANCE, True), (1 - 1.01 * JUMP_TOLERANCE, False),
])
def test_input_jump_at_its_tolerance(scale, passes):
    waveform = synthetic(jump=scale * INPUT_JUMP)
    if passes:
        assert judge(waveform)["input_jump"] == pytest.approx(scale * INPUT_JUMP)
    else:
        with pytest.raises(StepError, match="differential input jumps"):
            judge(waveform)


@pytest.mark.parametrize("first, second", [(0.5, 0.3), (0.3, 0.5)])
def test_input_jump_is_the_greatest_in_its_window(first, second):
    waveform = synthetic(jump=0.0)
    time = waveform["time"]
    for at, value in ((0.1e-9, first), (1.5e-9, second), (JUMP_WINDOW + 1e-9, 1.0)):
        k = np.searchsorted(time, STEP_AT + at)
        waveform["inp"][k], waveform["inn"][k] = 0.95 + value / 2, 0.95 - value / 2
    assert judge(waveform)["input_jump"] == pytest.approx(0.5)


def test_input_jump_is_taken_from_rest():
    waveform = synthetic()
    waveform["inp"] = waveform["inp"] + 0.02
    assert judge(waveform)["input_jump"] == pytest.approx(INPUT_JUMP)


# settling

def test_settling_of_an_exponential_by_hand():
    waveform = synthetic()
    after = np.clip(waveform["time"] - STEP_AT, 0, None)
    output = 1.0 - np.exp(-after / 2e-9)
    waveform["outp"], waveform["outn"] = 0.7 + output / 2, 0.7 - output / 2
    result = judge(waveform)
    # The band is 2.5e-4 of the step, which the output enters at 2 ns ln(1 / 2.5e-4) = 16.589 ns.
    assert result["settle_band"] == pytest.approx(SETTLE_ERROR)
    assert result["settle"] == pytest.approx(16.589e-9, abs=SAMPLE)
    assert result["final_output"] == pytest.approx(1.0)


def test_settling_after_ringing_is_the_last_entry():
    waveform = synthetic(settle=10e-9)
    after = waveform["time"] - STEP_AT
    ringing = (after >= 15e-9) & (after < 25e-9)
    waveform["outp"][ringing] += 0.01
    assert judge(waveform)["settle"] == pytest.approx(25e-9, abs=SAMPLE)


@pytest.mark.parametrize("margin, settled", [(1e-9, True), (-1e-9, False)])
def test_settling_needs_a_steady_end(margin, settled):
    late = STOP - STEP_AT - STEADY - margin
    result = judge(synthetic(settle=late), predicted=(late, 0.0, 0.4))
    assert (result["settle"] is not None) is settled
    assert result["passed"] is settled
    if not settled:
        assert result["reasons"] == [f"the output is not settled {STEADY * 1e9:g} ns before the end of the record"]


@pytest.mark.parametrize("ratio, passed", [
    (1 + 0.99 * SETTLE_AGREEMENT, True), (1 + 1.01 * SETTLE_AGREEMENT, False),
    (1 - 0.99 * SETTLE_AGREEMENT, True), (1 - 1.01 * SETTLE_AGREEMENT, False),
])
def test_settling_against_the_sizing(ratio, passed):
    # The record settles in 20 ns, and the sizing's linear part is set for the ratio.
    linear = 20e-9 / ratio - PREDICTED[1] * 0.5 / PREDICTED[2]
    result = judge(synthetic(), predicted=(linear, PREDICTED[1], PREDICTED[2]))
    assert result["settle"] == pytest.approx(20e-9, abs=SAMPLE)
    assert result["predicted_settle"] == pytest.approx(20e-9 / ratio)
    assert result["passed"] is passed, result["reasons"]


def test_sizing_slewing_scales_with_the_step():
    result = judge(synthetic(final=0.8), predicted=(15e-9, 4e-9, 0.4))
    assert result["predicted_settle"] == pytest.approx(15e-9 + 4e-9 * 0.4 / 0.4)


# the record

def test_record_cut_short_fails():
    waveform = synthetic()
    keep = waveform["time"] <= STOP - 1e-9
    with pytest.raises(StepError, match="record runs"):
        judge({name: values[keep] for name, values in waveform.items()})


def test_record_without_rest_fails():
    waveform = synthetic()
    keep = waveform["time"] >= STEP_AT / 2
    with pytest.raises(StepError, match="record runs"):
        judge({name: values[keep] for name, values in waveform.items()})


# the waveform files

def test_good_waveform_is_read():
    waveform = step.read_waveform(CASES / "good.txt", PATHS)
    assert len(waveform["time"]) == 12
    assert waveform["M6"][1] == pytest.approx(1.12e-5) and waveform["outn"][-1] == pytest.approx(0.7 - 0.5 * 10 / 11)


@pytest.mark.parametrize("case, message", [
    ("missing.txt", "cannot read"), ("empty.txt", "empty"), ("operating_point.txt", "header"),
    ("other_device.txt", "header"), ("not_number.txt", "not all numbers"), ("row_short.txt", "columns"),
    ("time_back.txt", "time does not rise"), ("nan.txt", "not finite"), ("cut_short.txt", "only 5 rows"),
    ("frozen_current.txt", "M7 holds .* did not save"), ("frozen_output.txt", "outn holds .* did not save"),
])
def test_bad_waveform_fails(case, message):
    with pytest.raises(StepError, match=message):
        step.read_waveform(CASES / case, PATHS)


def test_cases_are_what_the_script_writes(tmp_path):
    subprocess.run([sys.executable, str(CASES / "write_cases.py"), str(tmp_path)], check=True, timeout=60)
    written = sorted(path.name for path in tmp_path.iterdir())
    assert written == sorted(path.name for path in CASES.glob("*.txt"))
    for name in written:
        assert (tmp_path / name).read_text() == (CASES / name).read_text(), name


# the printed operating point

def test_operating_currents_are_read():
    assert step.parse_operating("M6 = 5.60742E-05\nNote: other\nM7 = 5.60741E-05\n") == {"M6": 5.60742e-05, "M7": 5.60741e-05}


@pytest.mark.parametrize("text, message", [
    ("M6 = 5.6E-05\n", "no operating-point current of M7"),
    ("M6 = 5.6E-05\nM6 = 5.6E-05\nM7 = 5.6E-05\n", "twice"),
    ("M6 = nan\nM7 = 5.6E-05\n", "nan"),
    ("M6 = 5.6E-O5\nM7 = 5.6E-05\n", "not a number"),
])
def test_bad_operating_currents_fail(text, message):
    with pytest.raises(StepError, match=message):
        step.parse_operating(text)


# the netlist and the prediction

def test_netlist_gives_the_cascodes_and_the_input_size():
    assert step.device_paths(NETLIST) == PATHS
    assert step.drawn_size(NETLIST, "M1") == DRAWN


def test_netlist_without_a_cascode_fails():
    with pytest.raises(StepError, match="no M7"):
        step.device_paths(NETLIST.replace("XM7 ", "XM9 "))


def test_input_device_drawn_twice_fails():
    with pytest.raises(StepError, match="M1 stands 2 times"):
        step.drawn_size(NETLIST.replace("XM2 ", "XM1 "), "M1")


def prediction(tmp_path, entry):
    path = tmp_path / "ota.json"
    path.write_text(json.dumps({"source": "written by `artsize size ota`", "devices": {"M1": entry}}))
    return path


def test_gate_capacitance_is_read(tmp_path):
    path = prediction(tmp_path, {"w": 24.0, "l": 0.5, "nf": 16, "cgg": 6.556e-14})
    assert step.read_gate_capacitance(path, DRAWN) == pytest.approx(6.556e-14)


@pytest.mark.parametrize("entry, message", [
    ({"w": 24.0, "l": 0.5, "nf": 16}, "no devices.M1.cgg"),
    ({"w": 24.0, "l": 0.5, "nf": 16, "cgg": "65.6f"}, "not a number"),
    ({"w": 24.0, "l": 0.5, "nf": 16, "cgg": None}, "not a number"),
    ({"w": 24.0, "l": 0.5, "nf": 16, "cgg": 65.56}, "not a gate capacitance in farads"),
    ({"w": 24.0, "l": 0.5, "nf": 16, "cgg": -6.5e-14}, "not a gate capacitance in farads"),
    ({"w": 24.0, "l": 0.75, "nf": 16, "cgg": 6.5e-14}, "l 0.75 where the netlist has 0.5"),
    ({"w": 24.0, "l": 0.5, "cgg": 6.5e-14}, "nf None where the netlist has 16"),
])
def test_bad_gate_capacitance_fails(tmp_path, entry, message):
    with pytest.raises(StepError, match=message):
        step.read_gate_capacitance(prediction(tmp_path, entry), DRAWN)


@pytest.mark.parametrize("text, message", [(None, "cannot read the prediction"), ('{"devices": {"M1": ', "not JSON"),
                                           ("[1, 2]", "no devices.M1.cgg"), ('{"devices": {}}', "no devices.M1.cgg")])
def test_missing_or_garbled_prediction_fails(tmp_path, text, message):
    path = tmp_path / "ota.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(StepError, match=message):
        step.read_gate_capacitance(path, DRAWN)


# the deck

def capacitors(deck):
    found = {}
    for line in deck.splitlines():
        words = line.split()
        if words and words[0].startswith(("csample", "cback", "cload")):
            assert words[3].endswith("p"), line
            found[words[0]] = (words[1], words[2], float(words[3][:-1]) * 1e-12)
    return found


def drive_levels(deck):
    return {name: float(re.search(rf"^{name} .* (\S+)\)$", deck, re.M).group(1)) for name in ("vdrive_p", "vdrive_n")}


def test_drive_step_by_hand(design):
    assert step.drive_step(design, 80e-15) == pytest.approx(0.5 * (1e-12 + 1e-12 + 80e-15) / 1e-12)


@pytest.mark.parametrize("load, gate", [((1.0, 1.0, 2.0), 65.56e-15), ((1.5, 0.75, 2.5), 80e-15)])
def test_deck_holds_the_design(tmp_path, load, gate):
    sample, back, output = load
    text = DESIGN.read_text()
    for key, value in zip(("sample_pf", "feedback_pf", "load_pf"), load):
        text, count = re.subn(rf"^{key} = .*$", f"{key} = {value}", text, flags=re.M)
        assert count == 1
    path = tmp_path / "design.toml"
    path.write_text(text)
    deck = step.render_deck(load_design(path), tmp_path / "ota.spice", CASE, PATHS, gate)
    assert deck.splitlines()[0] == "* OTA fold step at ss, rc nominal, 0 C, 1.4 V, rising, written by artsize step"
    assert capacitors(deck) == {
        "csample_p": ("drive_p", "inp", pytest.approx(sample * 1e-12)), "csample_n": ("drive_n", "inn", pytest.approx(sample * 1e-12)),
        "cback_p": ("outp", "inn", pytest.approx(back * 1e-12)), "cback_n": ("outn", "inp", pytest.approx(back * 1e-12)),
        "cload_p": ("outp", "0", pytest.approx(output * 1e-12)), "cload_n": ("outn", "0", pytest.approx(output * 1e-12)),
    }
    half = INPUT_JUMP * (sample + back + gate * 1e12) / sample / 2
    assert drive_levels(deck) == {"vdrive_p": pytest.approx(half, rel=1e-5), "vdrive_n": pytest.approx(-half, rel=1e-5)}
    for line in ("xota inp inn outp outn vcmo 0 vdd vdd 0 ota", "chold held 0 1", "rbias_p inp bias_p 1e9",
                 "bhold_p bias_p cm v = -0.5 * max(-0.5, min(0.5, v(held)))", ".option wnflag=1", "set num_threads=1", ".temp 0",
                 ".param vdd=1.4 vcmi=0.95 vcmo=0.7", "tran 1e-11 1e-07 0 1e-11",
                 f"wrdata ss_0c_1p4v_up.txt {PATHS['M6']} {PATHS['M7']} v(inp) v(inn) v(outp) v(outn)"):
        assert line in deck.splitlines(), line
    assert re.search(r"^\.lib \S+sky130\.lib\.spice ss$", deck, re.M)


def test_falling_step_drives_the_other_way(tmp_path):
    rising = drive_levels(step.render_deck(load_design(DESIGN), tmp_path / "ota.spice", CASE, PATHS, 65e-15))
    falling = drive_levels(step.render_deck(load_design(DESIGN), tmp_path / "ota.spice", Case("ss", 0, 1.4, sign=-1), PATHS, 65e-15))
    assert rising["vdrive_p"] > 0 > rising["vdrive_n"]
    assert falling == {"vdrive_p": rising["vdrive_n"], "vdrive_n": rising["vdrive_p"]}


def test_each_point_is_stepped_both_ways():
    assert {(point.process, point.temp, point.vdd) for point in step.CASES} == {("tt", 27, 1.5), ("ss", 0, 1.4), ("sf", 0, 1.6)}
    assert sorted(point.sign for point in step.CASES) == [-1, -1, -1, 1, 1, 1]
    assert len({point.name for point in step.CASES}) == 6


# the sizing's settling

def prediction_file(tmp_path, points=("tt, 27 C, 1.5 V", "ss, 0 C, 1.4 V", "sf, 0 C, 1.6 V"), linear=(11e-9, 14e-9, 12e-9),
                    slewing=(6e-9, 8e-9, 7e-9)):
    path = tmp_path / "ota.json"
    path.write_text(json.dumps({"points": list(points), "block": {"settle_linear": list(linear), "settle_reset": list(slewing)}}))
    return path


def test_sizing_settling_is_read_by_point(tmp_path):
    found = step.read_settling(prediction_file(tmp_path), step.CASES, 0.4)
    assert found["tt_27c_1p5v_up"] == found["tt_27c_1p5v_down"] == (11e-9, 6e-9, 0.4)
    assert found["ss_0c_1p4v_up"] == (14e-9, 8e-9, 0.4)
    assert found["sf_0c_1p6v_down"] == (12e-9, 7e-9, 0.4)


@pytest.mark.parametrize("changes, message", [
    ({"points": ("tt, 27 C, 1.5 V", "sf, 0 C, 1.6 V"), "linear": (11e-9, 12e-9), "slewing": (6e-9, 7e-9)}, "no point ss, 0 C, 1.4 V"),
    ({"linear": (11e-9, 14e-9)}, "missing or not a number"),
    ({"slewing": (6e-9, float("nan"), 7e-9)}, "not two positive times"),
    ({"linear": (0.0, 14e-9, 12e-9)}, "not two positive times"),
])
def test_bad_sizing_settling_fails(tmp_path, changes, message):
    with pytest.raises(StepError, match=message):
        step.read_settling(prediction_file(tmp_path, **changes), step.CASES, 0.4)


@pytest.mark.parametrize("text", ["", "{", '{"points": []}', '{"points": ["tt, 27 C, 1.5 V"], "block": {}}'])
def test_garbled_sizing_settling_fails(tmp_path, text):
    path = tmp_path / "ota.json"
    path.write_text(text)
    with pytest.raises(StepError):
        step.read_settling(path, step.CASES, 0.4)


def test_missing_sizing_settling_fails(tmp_path):
    with pytest.raises(StepError, match="make size writes it"):
        step.read_settling(tmp_path / "none.json", step.CASES, 0.4)


# the command

def test_missing_prediction_gives_one_error_line(tmp_path):
    netlist = tmp_path / "ota.spice"
    netlist.write_text(NETLIST)
    command = [sys.executable, "-m", "artsize.command", "step", "--netlist", str(netlist), "--prediction", str(tmp_path / "none.json"),
               "--run", str(tmp_path / "run"), "--out", str(tmp_path / "result.json"), "--jobs", "1"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == 2
    lines = result.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith("error: ") and "none.json" in lines[0] and "make size" in lines[0]
    assert not (tmp_path / "result.json").exists()


# the first fold ratio

@pytest.mark.long
def test_old_fold_ratio_lets_a_cascode_turn_off(tmp_path):
    case = ROOT / "tests/cases/ota/fold_ratio_075.toml"
    result = size(load_design(case), ROOT / "signoff/ota.limits.toml")
    sizes, prediction, netlist = tmp_path / "sizes.json", tmp_path / "ota.json", tmp_path / "ota.spice"
    sizes.write_text(size_command.sizes_text(result, str(case)))
    prediction.write_text(json.dumps(size_command.prediction(result)))
    subprocess.run([sys.executable, "-m", "artsize.netlist", "design/ota/ota.sch", "--sizes", str(sizes), "--out", str(netlist)],
                   cwd=ROOT, check=True, capture_output=True, timeout=300)
    command = [sys.executable, "-m", "artsize.command", "step", "--design", str(case), "--netlist", str(netlist),
               "--prediction", str(prediction), "--run", str(tmp_path / "run"), "--out", str(tmp_path / "result.json"), "--jobs", "2"]
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert run.returncode == 1, run.stderr
    assert run.stdout.splitlines()[-1] == "step: FAIL"
    results = {entry["name"]: entry for entry in json.loads((tmp_path / "result.json").read_text())["results"]}
    for name, starved in (("tt_27c_1p5v_up", "M6"), ("tt_27c_1p5v_down", "M7"), ("ss_0c_1p4v_up", "M6"), ("ss_0c_1p4v_down", "M7")):
        assert results[name]["cascodes"][starved]["least_fraction"] < CASCODE_FRACTION, name
