import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from artsize.benches import powerup
from artsize.benches.powerup import (
    COMMON_MODE_BAND, INJECTOR_FRACTION, RECORD_AFTER, REFERENCE_TOLERANCE, SETTLE_LIMIT, Case, PowerupError,
)
from artsize.circuit import Point, load_sizes
from artsize.kit import Kit, KitError, find_kit
from artsize.netlist import cells
from artsize.ngspice import GMIN_STEPPING, run_ngspice
from artsize.ota.agreement import BIAS_TOLERANCE
from artsize.ota.design import load_design
from artsize.ota.operating_point import Operating
from artsize.passives import resistance

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design/ota/design.toml"
SIZES = ROOT / "design/ota/sizes.json"
NETLIST = ROOT / "build/netlists/ota.spice"
CASES = ROOT / "tests/cases/powerup"
PATHS = {"MB1": "@m.xota.xmb1.msky130_fd_pr__nfet_01v8_lvt[id]", "MS2": "@m.xota.xms2.msky130_fd_pr__nfet_01v8_lvt[id]"}
OPERATING = {"reference": 8e-6, "common_mode": 0.695}
CASE = Case("ss", "high", 0, 1.4, 1e-6)


@pytest.fixture(scope="module")
def design():
    return load_design(DESIGN)


def synthetic(case, reference_settle=0.0, common_mode_settle=0.0, injector=1e-6, spikes=()):
    """A record that steps onto its operating point at the given times after the ramp."""
    time = np.linspace(0, case.stop, 10001)
    after = time - case.ramp
    rising = np.clip(time / case.ramp, 0, 1)
    reference = np.where(after >= reference_settle, OPERATING["reference"], 0.5 * OPERATING["reference"] * rising)
    common_mode = np.where(after >= common_mode_settle, OPERATING["common_mode"], 0.3 * rising)
    current = np.full(len(time), injector * OPERATING["reference"])
    for at, fraction in spikes:
        current[np.searchsorted(time, case.ramp + at)] = fraction * OPERATING["reference"]
    return {"time": time, "reference": reference, "injector": current, "outp": common_mode, "outn": common_mode,
            "vdd": case.vdd * rising}


# the cases

def test_all_cases_are_every_point_in_ten_runs():
    chosen = powerup.cases("all")
    assert len(chosen) == 80 and len({case.name for case in chosen}) == 80
    groups = powerup.groups(chosen)
    assert len(groups) == 10 and all(len(group) == 8 for group in groups.values())


def test_ci_cases_hold_the_extremes():
    chosen = powerup.cases("ci")
    assert len(chosen) == 32
    assert {case.process for case in chosen} == {"ss", "ff", "sf", "fs"}
    assert {case.vdd for case in chosen} == {1.4}
    assert {case.temp for case in chosen} == {0, 85}
    assert {case.ramp for case in chosen} == {1e-6, 1e-3}
    assert {case.rc for case in chosen} == {"high", "low"}


def test_unknown_selection_is_refused():
    with pytest.raises(PowerupError, match="nominal"):
        powerup.cases("nominal")


# settling

@pytest.mark.parametrize("settle, passed", [(SETTLE_LIMIT - 0.1e-6, True), (SETTLE_LIMIT + 0.1e-6, False)])
@pytest.mark.parametrize("quantity", ["reference_settle", "common_mode_settle"])
def test_settle_at_the_stated_time(design, quantity, settle, passed):
    result = powerup.judge(CASE, synthetic(CASE, **{quantity: settle}), OPERATING, design)
    assert result["passed"] is passed, result["reasons"]
    assert result["settle"] == pytest.approx(settle, abs=CASE.stop / 10000)
    if not passed:
        assert "past 20 us" in result["reasons"][0]


@pytest.mark.parametrize("reference_settle, common_mode_settle", [(3e-6, 12e-6), (12e-6, 3e-6)])
def test_settle_is_the_later_of_the_two(design, reference_settle, common_mode_settle):
    result = powerup.judge(CASE, synthetic(CASE, reference_settle, common_mode_settle), OPERATING, design)
    assert result["settle"] == pytest.approx(12e-6, abs=CASE.stop / 10000)
    assert result["settle_reference"] == pytest.approx(reference_settle, abs=CASE.stop / 10000)


def test_band_edges():
    time = np.arange(5.0)
    target = 1.0
    assert powerup.settle_time(time, [0, 0.98, 1.0 - 0.0099, 1.0, 1.0], target, 0.01) == 2.0
    assert powerup.settle_time(time, [0, 0.98, 1.0 + 0.0101, 1.0, 1.0], target, 0.01) == 3.0
    assert powerup.settle_time(time, [1.0, 1.0, 1.0, 1.0, 1.0], target, 0.01) == 0.0
    assert powerup.settle_time(time, [1.0, 1.0, 1.0, 1.0, 1.02], target, 0.01) is None


def test_record_that_never_settles_fails(design):
    waveform = synthetic(CASE, reference_settle=2 * RECORD_AFTER)
    result = powerup.judge(CASE, waveform, OPERATING, design)
    assert not result["passed"] and result["settle"] is None
    assert "outside its band at the end" in result["reasons"][0]


def test_reference_band_is_relative(design):
    waveform = synthetic(CASE)
    waveform["reference"] = waveform["reference"] * (1 + 0.99 * REFERENCE_TOLERANCE)
    assert powerup.judge(CASE, waveform, OPERATING, design)["passed"]
    waveform["reference"] = waveform["reference"] / (1 + 0.99 * REFERENCE_TOLERANCE) * (1 + 1.01 * REFERENCE_TOLERANCE)
    assert not powerup.judge(CASE, waveform, OPERATING, design)["passed"]


@pytest.mark.parametrize("offset, passed", [(0.99 * COMMON_MODE_BAND, True), (-1.01 * COMMON_MODE_BAND, False)])
def test_common_mode_band(design, offset, passed):
    waveform = synthetic(CASE)
    waveform["outp"] = waveform["outp"] + offset
    waveform["outn"] = waveform["outn"] + offset
    assert powerup.judge(CASE, waveform, OPERATING, design)["passed"] is passed


# the injector

@pytest.mark.parametrize("fraction, passed", [(0.99 * INJECTOR_FRACTION, True), (1.01 * INJECTOR_FRACTION, False)])
def test_injector_at_the_stated_fraction(design, fraction, passed):
    result = powerup.judge(CASE, synthetic(CASE, injector=fraction), OPERATING, design)
    assert result["passed"] is passed
    assert result["injector_fraction"] == pytest.approx(fraction)


@pytest.mark.parametrize("spikes", [((25e-6, 4e-4), (40e-6, 2e-3)), ((25e-6, 2e-3), (40e-6, 4e-4))])
def test_injector_is_the_largest_after_the_limit(design, spikes):
    result = powerup.judge(CASE, synthetic(CASE, spikes=spikes), OPERATING, design)
    assert result["injector_fraction"] == pytest.approx(2e-3)
    assert not result["passed"]


def test_injector_before_the_limit_is_not_judged(design):
    result = powerup.judge(CASE, synthetic(CASE, spikes=((10e-6, 0.5),)), OPERATING, design)
    assert result["passed"] and result["injector_fraction"] == pytest.approx(1e-6)


# the operating point

@pytest.mark.parametrize("fraction, passed", [(0.51, True), (0.49, False)])
def test_operating_point_near_zero_current_fails(design, fraction, passed):
    operating = dict(OPERATING, reference=fraction * design["bias"]["reference_ua"] * 1e-6)
    waveform = synthetic(CASE)
    waveform["reference"] = operating["reference"] * np.clip(waveform["time"] / CASE.ramp, 0, 1)
    result = powerup.judge(CASE, waveform, operating, design)
    assert result["passed"] is passed
    if not passed:
        assert "not the running state" in result["reasons"][0]


@pytest.mark.parametrize("offset, passed", [(0.019, True), (-0.021, False)])
def test_operating_common_mode_near_vcmo(design, offset, passed):
    operating = dict(OPERATING, common_mode=design["conditions"]["vcmo"] + offset)
    waveform = synthetic(CASE)
    waveform["outp"] = waveform["outn"] = np.where(waveform["time"] >= CASE.ramp, operating["common_mode"], 0.3)
    assert powerup.judge(CASE, waveform, operating, design)["passed"] is passed


def test_record_cut_short_fails(design):
    waveform = synthetic(CASE)
    keep = waveform["time"] <= CASE.stop - 1e-6
    with pytest.raises(PowerupError, match="record ends"):
        powerup.judge(CASE, {name: values[keep] for name, values in waveform.items()}, OPERATING, design)


@pytest.mark.parametrize("offset, passes", [(0.0019, True), (0.0021, False), (-0.0021, False)])
def test_supply_at_its_tolerance(design, offset, passes):
    waveform = synthetic(CASE)
    waveform["vdd"] = waveform["vdd"] + offset * np.clip(waveform["time"] / CASE.ramp, 0, 1)
    if passes:
        assert powerup.judge(CASE, waveform, OPERATING, design)["passed"]
    else:
        with pytest.raises(PowerupError, match="supply reads"):
            powerup.judge(CASE, waveform, OPERATING, design)


def test_record_of_another_supply_fails(design):
    with pytest.raises(PowerupError, match="supply"):
        powerup.judge(Case("ss", "high", 0, 1.6, 1e-6), synthetic(CASE), OPERATING, design)


def test_record_of_another_ramp_fails(design):
    with pytest.raises(PowerupError, match="supply"):
        powerup.judge(Case("ss", "high", 0, 1.4, 0.5e-6), synthetic(CASE), OPERATING, design)


# the waveform files

def test_good_waveform_is_read():
    waveform = powerup.read_waveform(CASES / "good.txt", PATHS)
    assert len(waveform["time"]) == 12
    assert waveform["reference"][-1] == pytest.approx(1e-5) and waveform["vdd"][-1] == pytest.approx(1.4)


@pytest.mark.parametrize("case, message", [
    ("missing.txt", "cannot read"), ("empty.txt", "empty"), ("operating_point.txt", "header"),
    ("other_device.txt", "header"), ("not_number.txt", "not all numbers"), ("row_short.txt", "columns"),
    ("time_back.txt", "time does not rise"), ("nan.txt", "not finite"), ("cut_short.txt", "only 5 rows"),
    ("frozen.txt", "did not save"),
])
def test_bad_waveform_fails(case, message):
    with pytest.raises(PowerupError, match=message):
        powerup.read_waveform(CASES / case, PATHS)


def test_cases_are_what_the_script_writes(tmp_path):
    subprocess.run([sys.executable, str(CASES / "write_cases.py"), str(tmp_path)], check=True, timeout=60)
    written = sorted(path.name for path in tmp_path.iterdir())
    assert written == sorted(path.name for path in CASES.glob("*.txt"))
    for name in written:
        assert (tmp_path / name).read_text() == (CASES / name).read_text(), name


def test_record_that_starts_with_current_fails(design):
    waveform = synthetic(CASE)
    waveform["reference"] = np.full(len(waveform["time"]), OPERATING["reference"])
    with pytest.raises(PowerupError, match="not from a discharged supply"):
        powerup.judge(CASE, waveform, OPERATING, design)


# the printed operating points

def test_operating_values_are_read():
    text = f"{CASE.name} reference = 7.47747E-06\nNote: other\n{CASE.name} common_mode = 0.690984\n"
    assert powerup.parse_operating(text, [CASE]) == {CASE.name: {"reference": 7.47747e-06, "common_mode": 0.690984}}


@pytest.mark.parametrize("text, message", [
    (f"{CASE.name} reference = 7.4E-06\n", "no operating-point common_mode"),
    (f"{CASE.name} reference = 7.4E-06\n{CASE.name} reference = 7.4E-06\n{CASE.name} common_mode = 0.69\n", "twice"),
    (f"{CASE.name} reference = nan\n{CASE.name} common_mode = 0.69\n", "nan"),
    (f"{CASE.name} reference = 7.4E-O6\n{CASE.name} common_mode = 0.69\n", "not a number"),
])
def test_bad_operating_values_fail(text, message):
    with pytest.raises(PowerupError, match=message):
        powerup.parse_operating(text, [CASE])


# the resistor and capacitor corners

@pytest.mark.parametrize("rc", ["high", "low"])
def test_corner_reads_the_rc_files(rc):
    text = find_kit().corner_text("ss", rc)
    assert f"parameters_fet_ss.spice" in text and f"parameters_res_{rc}.spice" in text and f"parameters_cap_{rc}.spice" in text
    assert f"res_{rc}__cap_{rc}.spice" in text and f"res_{rc}__cap_{rc}__lin.spice" in text
    assert "_nom" not in text and "typical" not in text


@pytest.mark.parametrize("process, rc, message", [("ss", "nominal", "nominal"), ("nokit", "high", "nokit")])
def test_unknown_corner_is_refused(process, rc, message):
    with pytest.raises(KitError, match=message):
        find_kit().corner_text(process, rc)


def test_library_without_the_rc_names_is_refused(tmp_path):
    library = tmp_path / "sky130.lib.spice"
    library.write_text(".lib ss\n.include continuous/parameters_fet_ss.spice\n.endl ss\n")
    with pytest.raises(KitError, match="parameters_res_nom 0 times"):
        Kit("copy", library).corner_text("ss", "high")


@pytest.mark.parametrize("rc", ["high", "low"])
def test_corner_moves_the_resistor_as_the_tool_does(tmp_path, rc):
    """A res_high_po resistor under the composed corner against the tool's passives model of the same corner."""
    width, length = 0.69, 14.85
    deck = "\n".join([
        "* resistor corner", find_kit().corner_text("tt", rc),
        f"xr top 0 0 sky130_fd_pr__res_high_po_0p69 l={length}", "vtop top 0 1", ".control", "set num_threads=1", "op",
        "let ohms = -1 / i(vtop)", 'echo "ohms = $&ohms"', ".endc", ".end",
    ])
    run_ngspice(deck, tmp_path / "run")
    ohms = float(re.search(r"^ohms = (\S+)", (tmp_path / "run/ngspice.log").read_text(), re.M).group(1))
    assert ohms == pytest.approx(resistance("res_high_po", width, length, "tt", rc, 27.0), rel=0.005)
    assert ohms != pytest.approx(resistance("res_high_po", width, length, "tt", "nominal", 27.0), rel=0.05)


# the start-up branch

def test_start_up_relies_on_no_native_device():
    assert NETLIST.is_file(), f"{NETLIST} is missing; make netlists builds it"
    lines = cells(NETLIST.read_text())["ota"]["lines"]
    branch = [words for words in lines if "su" in words[1:5] and words[0].upper().startswith("XM")]
    assert sorted(words[0] for words in branch) == ["XMS1", "XMS2"]
    assert all("sky130_fd_pr__nfet_01v8_lvt" in words for words in branch)


def test_deck_sets_no_starting_voltage(design):
    """ngspice starts a uic transient from a .nodeset or .ic value, so the deck may hold neither,
    or the record would not start from 0 V."""
    paths = powerup.device_paths(NETLIST)
    deck = powerup.render_deck(design, NETLIST, "tt", "high", [Case("tt", "high", 0, 1.4, 1e-6)], paths)
    assert "tran " in deck and " uic" in deck
    assert not [line for line in deck.lower().splitlines() if line.startswith((".nodeset", ".ic"))]


# one point against ngspice's own measure and the tool's prediction

@pytest.fixture(scope="module")
def point(tmp_path_factory, design):
    """ss, rc high, 85 C, 1.4 V on both ramps, with ngspice measuring in the same run when the
    common mode last crosses each edge of its band. On the 1 us ramp it overshoots the upper edge
    for about 8 ns, and on the 1 ms ramp it stays below it."""
    chosen = {Case("ss", "high", 85, 1.4, 1e-6): ("lower", "upper"), Case("ss", "high", 85, 1.4, 1e-3): ("lower",)}
    paths = powerup.device_paths(NETLIST)
    deck = powerup.render_deck(design, NETLIST, "ss", "high", list(chosen), paths)
    measured, runs = [], iter(chosen.items())
    for line in deck.splitlines():
        if not line.startswith("tran "):
            measured.append(line)
            continue
        case, edges = next(runs)
        for edge, sign in (("lower", "-"), ("upper", "+")):
            measured += [f"let {edge} = common_mode {sign} {COMMON_MODE_BAND}", f"set {edge}_value = $&{edge}"]
        measured.append(line)
        for edge in edges:
            measured += [f"meas tran {edge}_entry when v(outp)=${edge}_value cross=last",
                         f'echo "{case.name} {edge}_entry = $&{edge}_entry"']
    folder = tmp_path_factory.mktemp("powerup")
    run_ngspice("\n".join(measured) + "\n", folder, GMIN_STEPPING)
    log = (folder / "ngspice.log").read_text()
    operating = powerup.parse_operating(log, list(chosen))
    results = {}
    for case, edges in chosen.items():
        waveform = powerup.read_waveform(folder / f"{case.name}.txt", paths)
        entries = {edge: float(re.search(rf"^{case.name} {edge}_entry = (\S+)", log, re.M).group(1)) for edge in edges}
        results[case] = (powerup.judge(case, waveform, operating[case.name], design), waveform, entries)
    return results


def test_point_passes(point):
    for case, (result, _, _) in point.items():
        assert result["passed"], (case.name, result["reasons"])


def test_common_mode_settle_agrees_with_ngspice_measure(point):
    for case, (result, waveform, entries) in point.items():
        upper = result["operating_common_mode"] + COMMON_MODE_BAND
        overshoots = bool(np.any((waveform["outp"] + waveform["outn"]) / 2 > upper))
        assert overshoots is ("upper" in entries), case.name
        settled = result["settle_common_mode"] + case.ramp
        entry = max(entries.values())
        assert 0 <= settled - entry <= case.max_step, (case.name, settled, entries)


def test_reference_and_injector_agree_with_the_tool(point, design):
    operating_point = Operating(design, load_sizes(SIZES), [Point("ss", 85, 1.4, "high")])
    for result, _, _ in point.values():
        assert result["operating_reference"] == pytest.approx(operating_point.bias["reference"][0], rel=BIAS_TOLERANCE)
        ratio = result["injector_fraction"] / operating_point.startup_fraction[0]
        assert 1 / 1.5 < ratio < 1.5, ratio


# the command

def test_missing_netlist_gives_one_error_line(tmp_path):
    command = [sys.executable, "-m", "artsize.command", "powerup", "--cases", "ci", "--netlist", str(tmp_path / "none.spice"),
               "--run", str(tmp_path / "run")]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == 2
    lines = result.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith("error: ") and "none.spice" in lines[0]
