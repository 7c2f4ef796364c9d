import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from artsize.circuit import Size, load_sizes
from artsize.devices import DEVICES, check_diffusions
from artsize.tgate import agreement
from artsize.tgate.agreement import TOLERANCE, TgateAgreementError, read_prediction, read_sweep, rows
from artsize.tgate.sizing import NOMINAL, PROBES, finger_conductance, probe_values, sweep
from artsize.tgate.topology import CELL, PORTS, switch_devices
from spice import MODELS, simulate

ROOT = Path(__file__).resolve().parent.parent
SIZES = ROOT / "design/tgate/sizes.json"
# The input switch written from the sizes, until the netlist of design/tgate/tgate.sch
# (build/netlists/tgate.spice) takes its place here.
NETLIST = ROOT / "build/netlists/tgate.spice"
CASES = ROOT / "tests/cases/agree"
GOOD_SWEEP = """sweep_points = 101
signal_0p25 = 2.500000e-01
ron_0p25 = 8.4e+01
signal_0p75 = 7.500000e-01
ron_0p75 = 2.01e+02
signal_1p25 = 1.250000e+00
ron_1p25 = 8.75e+01
"""


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    assert NETLIST.is_file(), f"{NETLIST} is missing; make netlists builds it"
    return agreement.simulate(NETLIST, tmp_path_factory.mktemp("agree"))


def main_devices(sizes):
    return {role: sizes[f"input_{role}"] for role in ("n", "p")}


def predicted(sizes):
    return probe_values(*sweep(main_devices(sizes)))


# reading the sweep

def test_sweep_is_read_at_each_probe():
    assert read_sweep(GOOD_SWEEP) == {0.25: 84.0, 0.75: 201.0, 1.25: 87.5}


@pytest.mark.parametrize("old, new, words", [
    ("sweep_points = 101\n", "", "no value for sweep_points"),
    ("sweep_points = 101", "sweep_points = 100", "the sweep has 100 points, not 101"),
    ("ron_0p75 = 2.01e+02\n", "", "no value for ron_0p75"),
    ("signal_1p25 = 1.250000e+00\n", "", "no value for signal_1p25"),
    ("ron_0p75 = 2.01e+02", "ron_0p75 = nan", "ron_0p75 is nan"),
    ("ron_0p75 = 2.01e+02", "ron_0p75 = 2.01e+02Ohm", "ron_0p75 is printed as '2.01e+02Ohm', not a number"),
    ("ron_0p75 = 2.01e+02", "ron_0p75 = -2.01e+02", "ron_0p75 is -201, not a positive resistance"),
    ("signal_0p75 = 7.500000e-01", "signal_0p75 = 7.600000e-01", "the sweep is at 0.76 V where 0.75 V belongs"),
    ("ron_0p25 = 8.4e+01\n", "ron_0p25 = 8.4e+01\nron_0p25 = 8.4e+01\n", "ron_0p25 is printed twice"),
])
def test_garbled_sweep_fails(old, new, words):
    assert old in GOOD_SWEEP
    with pytest.raises(TgateAgreementError, match=re.escape(words)):
        read_sweep(GOOD_SWEEP.replace(old, new))


def test_empty_output_fails():
    with pytest.raises(TgateAgreementError, match="no value for sweep_points"):
        read_sweep("Circuit: tgate\nDoing analysis at TEMP = 27\n")


# the prediction file

def prediction_text(voltages=(0.25, 0.75, 1.25), resistances=(80.0, 210.0, 82.0), point=NOMINAL.name):
    return json.dumps({"sweep": {"switch": "input", "point": point, "voltages": list(voltages), "ron_ohm": list(resistances)}})


def test_prediction_is_read_at_each_probe(tmp_path):
    path = tmp_path / "tgate.json"
    path.write_text(prediction_text(voltages=(0.25, 0.5, 0.75, 1.0, 1.25), resistances=(80.0, 150.0, 210.0, 150.0, 82.0)))
    assert read_prediction(path) == {0.25: 80.0, 0.75: 210.0, 1.25: 82.0}


@pytest.mark.parametrize("text", [
    "", "{", '{"sweep": {}}', prediction_text(voltages=(0.25, 0.75)), prediction_text(voltages=(0.25, 0.75, 1.24)),
    prediction_text(point="ss, 0 C, 1.4 V"), prediction_text(resistances=(80.0, "210", 82.0)),
    prediction_text(resistances=(80.0, None, 82.0)),
])
def test_garbled_prediction_fails(tmp_path, text):
    path = tmp_path / "tgate.json"
    path.write_text(text)
    with pytest.raises(TgateAgreementError, match="the prediction has no sweep of the input switch"):
        read_prediction(path)


@pytest.mark.parametrize("value", [0.0, -80.0, float("nan")])
def test_prediction_that_is_not_a_resistance_fails(tmp_path, value):
    path = tmp_path / "tgate.json"
    path.write_text(prediction_text(resistances=(value, 210.0, 82.0)))
    with pytest.raises(TgateAgreementError, match="not a positive number"):
        read_prediction(path)


def test_missing_prediction_fails(tmp_path):
    with pytest.raises(TgateAgreementError, match="artsize size tgate writes it"):
        read_prediction(tmp_path / "none.json")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(TgateAgreementError, match="no netlist"):
        agreement.simulate(tmp_path / "none.spice", tmp_path / "run")


# the agreement rows

@pytest.mark.parametrize("error, passes", [(0.199, True), (0.201, False), (-0.199, True), (-0.201, False)])
def test_agreement_at_its_tolerance(error, passes):
    simulated = {0.25: 84.0, 0.75: 201.0, 1.25: 87.5}
    found = rows({**simulated, 0.75: 201.0 * (1 + error)}, simulated)
    assert [row["passed"] for row in found] == [True, passes, True]
    assert found[1]["error"] == pytest.approx(error) and found[1]["tolerance"] == TOLERANCE == 0.20


# the netlist

def test_netlist_is_the_input_switch_of_the_sizes():
    text = NETLIST.read_text()
    check_diffusions(text, NETLIST)
    lines = [line.split() for line in text.splitlines() if line and not line.startswith("*")]
    assert lines[0] == [".subckt", CELL, *PORTS] and lines[-1] == [".ends"]
    sizes = load_sizes(SIZES)
    devices = switch_devices("input", "transmission_gate")
    drawn = {words[0]: words for words in lines[1:-1]}
    assert sorted(drawn) == sorted(f"X{device.name}" for device in devices)
    for device in devices:
        words = drawn[f"X{device.name}"]
        assert words[1:5] == [device.drain, device.gate, device.source, device.body]
        fields = dict(word.split("=") for word in words[6:])
        size = sizes[device.name]
        assert words[5] == f"sky130_fd_pr__{size.type}"
        assert (float(fields["L"]), float(fields["W"]), int(fields["nf"]), int(fields["m"])) == (size.l, size.w, size.nf, size.m)


# against ngspice

def test_prediction_agrees_with_the_netlist(simulated):
    found = rows(predicted(load_sizes(SIZES)), simulated)
    assert all(row["passed"] for row in found), found


def case_sizes(name):
    sizes = load_sizes(SIZES)
    change = tomllib.loads((CASES / f"{name}.toml").read_text())
    for device_name, fields in change.items():
        entry = sizes[device_name]
        values = {"type": entry.type, "l": entry.l, "nf": entry.nf, "m": entry.m, "w": entry.w}
        for key, value in fields.items():
            assert values[key] != value, f"{name}: {device_name}.{key} is as committed"
            values[key] = value
        sizes[device_name] = Size(values["type"], values["l"], values["nf"], values["m"], values["w"])
    return sizes


@pytest.mark.parametrize("case, misses", [("tgate_pmos_halved", [0.75, 1.25]), ("tgate_tables_exchanged", [0.25, 1.25])])
def test_wrong_prediction_fails(simulated, case, misses):
    found = rows(predicted(case_sizes(case)), simulated)
    assert [row["signal"] for row in found if not row["passed"]] == misses, found


def test_on_resistance_agrees_with_an_operating_point_of_the_two_devices(tmp_path):
    """The second simulation: the input switch's main devices, each alone at the tool's bias at
    0.73 V, where Vsb and Vgs fall between the tables' nodes, and the tool's on-resistance there
    against one over the sum of ngspice's gds."""
    sizes = load_sizes(SIZES)
    signal = 0.73
    fields = {"models": MODELS, "vdd": NOMINAL.vdd, "signal": signal, "nmos_drain": signal + 0.01, "pmos_drain": signal - 0.01}
    for role in ("n", "p"):
        size = sizes[f"input_{role}"]
        fields.update({f"{role}mos_type": size.type, f"{role}mos_l": size.l, f"{role}mos_w": size.w,
                       f"{role}mos_nf": size.nf, f"{role}mos_diffusion": DEVICES[size.type].diffusion_words(size.nf)})
    deck = (ROOT / "tests/cases/tgate/operating_point.spice").read_text().format(**fields)
    figures, _ = simulate(deck, tmp_path)
    simulated = 1 / (figures["gds_n"] + figures["gds_p"])
    conductance = sum(sizes[f"input_{role}"].nf * finger_conductance(sizes[f"input_{role}"].type, 0.35, role, [signal], [NOMINAL])[0, 0]
                      for role in ("n", "p"))
    assert 1 / conductance == pytest.approx(simulated, rel=0.005)


# the command

def agree_command(tmp_path, *arguments):
    command = [sys.executable, "-m", "artsize.command", "agree", "tgate", "--netlist", str(NETLIST), "--run", str(tmp_path / "run"),
               "--out", str(tmp_path / "agreement.json"), *arguments]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300)


def test_command_fails_on_a_wrong_prediction(tmp_path):
    values, resistance = sweep(main_devices(case_sizes("tgate_pmos_halved")))
    path = tmp_path / "prediction.json"
    path.write_text(json.dumps({"sweep": {"switch": "input", "point": NOMINAL.name, "voltages": list(values),
                                          "ron_ohm": list(resistance)}}))
    run = agree_command(tmp_path, "--prediction", str(path))
    assert run.returncode == 1, run.stderr
    assert run.stdout.rstrip().endswith("agreement: FAIL")
    assert json.loads((tmp_path / "agreement.json").read_text())["rows"][2]["passed"] is False


def test_command_refuses_a_garbled_prediction(tmp_path):
    path = tmp_path / "prediction.json"
    path.write_text('{"sweep": {"switch": "input", "voltages": [0.25, ')
    run = agree_command(tmp_path, "--prediction", str(path))
    assert run.returncode == 2
    assert run.stderr.startswith(f"error: {path}: the prediction has no sweep")
    assert "agreement:" not in run.stdout
