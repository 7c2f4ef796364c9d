import json
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from artsize.circuit import Point, headroom_points, load_sizes
from artsize.tgate import sizing
from artsize.tgate.design import TgateError, load_design
from artsize.tgate.sizing import (even_count, size_by_spread, size_by_time_constant, size_switch, spreads, voltages,
                                  worst)
from artsize.tgate.topology import SWITCHES, switch_devices

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design/tgate/design.toml"
SIZES = ROOT / "design/tgate/sizes.json"
CASES = ROOT / "tests/cases/tgate"
POINTS = [sizing.NOMINAL] + headroom_points()
TWO_POINTS = [Point("tt", 0, 1.4), Point("ss", 0, 1.4)]


@pytest.fixture(scope="module")
def design():
    return load_design(DESIGN)


@pytest.fixture(scope="module")
def found(design):
    return {switch.key: size_switch(design, design["switches"][switch.key], POINTS) for switch in SWITCHES}


def spread_switch(**changes):
    return {"key": "input", "load_pf": 1.0, "spread_ohm": 40.0, "gate_share": 0.25, "ratios": [1.0], **changes}


def conductance_for(resistances, fingers):
    """Per-finger conductances that give these on-resistances, shaped (point, voltage), with the
    NMOS alone at the given finger count."""
    return 1 / (fingers * np.array(resistances, dtype=float))


# the spread rule

@pytest.mark.parametrize("spread, meets", [(39.9, True), (40.1, False)])
def test_spread_at_its_limit(spread, meets):
    conductance = conductance_for([[100, 100 + spread, 100]], 2)
    choice = size_by_spread(spread_switch(), conductance, 0 * conductance, 50e-15, 50e-15, 400)
    assert (choice["nmos"], choice["pmos"]) == (2, 2)
    assert choice["worst"] == pytest.approx(spread)
    assert choice["meets"] is meets


@pytest.mark.parametrize("gate, count, meets", [(31.2e-15, 4, True), (31.3e-15, 2, False)])
def test_gate_share_at_its_limit(gate, count, meets):
    """Two fingers of each miss the spread and four meet it, but four are inside the quarter of
    1 pF only at up to 31.25 fF a finger, so past it the two-finger size is kept and marked as
    missing."""
    conductance = conductance_for([[100, 170, 100]], 2)
    choice = size_by_spread(spread_switch(), conductance, 0 * conductance, gate, gate, 400)
    assert (choice["nmos"], choice["meets"]) == (count, meets)
    assert choice["gate"] <= 250e-15


@pytest.mark.parametrize("gate, fits", [(62.4e-15, True), (62.6e-15, False)])
def test_smallest_size_past_the_gate_share_fails(gate, fits):
    conductance = conductance_for([[100, 120, 100]], 2)
    if fits:
        assert size_by_spread(spread_switch(), conductance, 0 * conductance, 2 * gate, 0, 400)["nmos"] == 2
    else:
        with pytest.raises(TgateError, match=r"the input switch has no size .* within its gate limit of 250\.0 fF"):
            size_by_spread(spread_switch(), conductance, 0 * conductance, 2 * gate, 0, 400)


@pytest.mark.parametrize("ratios", [[1.0, 3.0], [3.0, 1.0]])
def test_of_the_ratios_that_meet_the_least_gate_wins(ratios):
    """The NMOS alone conducts, so both ratios meet at two NMOS fingers, and ratio 1 has two PMOS
    fingers where ratio 3 has six."""
    conductance = conductance_for([[100, 120, 100]], 2)
    choice = size_by_spread(spread_switch(ratios=ratios), conductance, 0 * conductance, 10e-15, 10e-15, 400)
    assert (choice["ratio"], choice["nmos"], choice["pmos"], choice["meets"]) == (1.0, 2, 2, True)


@pytest.mark.parametrize("ratios", [[1.0, 2.0], [2.0, 1.0]])
def test_where_none_meets_the_least_spread_wins(ratios):
    """Only the PMOS conducts and no size meets 40 Ohm within the gate limit, so the ratio that
    gives the PMOS more fingers at the limit reaches the least spread."""
    conductance = conductance_for([[100, 1000, 100]], 1)
    choice = size_by_spread(spread_switch(ratios=ratios), 0 * conductance, conductance, 10e-15, 10e-15, 400)
    assert not choice["meets"]
    assert (choice["ratio"], choice["nmos"], choice["pmos"]) == (2.0, 8, 16)
    assert choice["gate"] <= 250e-15


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_spread_point_in_either_order(order):
    rows = np.array([[100, 130, 100], [100, 160, 100]])[list(order)]
    conductance = conductance_for(rows, 2)
    choice = size_by_spread(spread_switch(), conductance, 0 * conductance, 50e-15, 50e-15, 400)
    assert choice["index"] == order.index(1)
    assert choice["worst"] == pytest.approx(60)


# the time-constant rule

def time_switch(**changes):
    return {"key": "flip", "kind": "transmission_gate", "ratios": [1.0], "load_pf": 1.0, "time_constant_ns": 0.25, **changes}


@pytest.mark.parametrize("resistance, meets", [(249.9, True), (250.1, False)])
def test_time_constant_at_its_limit(resistance, meets):
    conductance = conductance_for([[resistance, 200]], 2)
    if meets:
        choice = size_by_time_constant(time_switch(), conductance, 0 * conductance, 10e-15, 10e-15, 2, TWO_POINTS[:1])
        assert (choice["nmos"], choice["pmos"]) == (2, 2)
        assert choice["worst"] == pytest.approx(resistance * 1e-12)
    else:
        with pytest.raises(TgateError, match=r"the flip switch misses its time constant of 0\.25 ns within 2 fingers: at 2 "
                                              r"NMOS and 2 PMOS fingers it has 250\.1 Ohm into 1 pF, 0\.250 ns"):
            size_by_time_constant(time_switch(), conductance, 0 * conductance, 10e-15, 10e-15, 2, TWO_POINTS[:1])


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_time_constant_point_in_either_order(order):
    rows = np.array([[200, 300], [200, 600]])[list(order)]
    conductance = conductance_for(rows, 1)
    points = [TWO_POINTS[k] for k in order]
    with pytest.raises(TgateError, match=r"at 2 PMOS fingers it has 300\.0 Ohm into 1 pF, 0\.300 ns, at ss, 0 C, 1\.4 V"):
        size_by_time_constant(time_switch(kind="pmos"), None, conductance, 10e-15, 10e-15, 2, points)
    choice = size_by_time_constant(time_switch(kind="pmos"), None, conductance, 10e-15, 10e-15, 6, points)
    assert (choice["nmos"], choice["pmos"], points[choice["index"]]) == (0, 4, TWO_POINTS[1])


def test_least_count_that_meets_is_taken():
    conductance = conductance_for([[1000, 1000]], 1)
    choice = size_by_time_constant(time_switch(ratios=[2.0]), conductance, 0 * conductance, 10e-15, 10e-15, 400, TWO_POINTS[:1])
    assert (choice["nmos"], choice["pmos"]) == (4, 8)


@pytest.mark.parametrize("ratios", [[1.0, 3.0], [3.0, 1.0]])
def test_of_the_ratios_that_meet_the_time_constant_the_least_gate_wins(ratios):
    """The NMOS alone conducts, so both ratios meet at four NMOS fingers, and ratio 1 has four
    PMOS fingers where ratio 3 has twelve."""
    conductance = conductance_for([[1000, 1000]], 1)
    choice = size_by_time_constant(time_switch(ratios=ratios), conductance, 0 * conductance, 10e-15, 10e-15, 400, TWO_POINTS[:1])
    assert (choice["ratio"], choice["nmos"], choice["pmos"]) == (1.0, 4, 4)
    assert choice["gate"] == pytest.approx(80e-15)


# arithmetic

@pytest.mark.parametrize("values, index", [([1.0, 3.0, 2.0], 1), ([3.0, 1.0, 2.0], 0), ([1.0, 2.0, np.nan], 2)])
def test_worst_in_any_order(values, index):
    assert worst(values) == index


@pytest.mark.parametrize("value, count", [(0.4, 2), (3.0, 4), (5.0, 6), (7.0, 8), (54.0, 54), (61.0, 62)])
def test_even_count_rounds_halves_up(value, count):
    assert even_count(value) == count


def test_voltages_step_10_mv_with_both_ends():
    values = voltages(0.30, 1.10)
    assert len(values) == 81 and values[0] == 0.30 and values[-1] == 1.10
    assert list(voltages(0.95, 0.95)) == [0.95]
    assert voltages(0.30, 0.355)[-1] == 0.355


def test_spread_is_max_less_min_per_point():
    assert list(spreads(np.array([[1.0, 5.0, 2.0], [4.0, 4.0, 3.0]]))) == [4.0, 1.0]


# the design's sizes

def test_input_switch_misses_the_spread_at_the_gate_limit(design, found):
    result = found["input"]
    assert not result["meets"]
    assert result["gate"] <= result["gate_limit"] == pytest.approx(0.25e-12)
    assert result["worst"] == pytest.approx(result["spread"][1:].max())
    assert POINTS[1:][result["index"]] == Point("ss", 0, 1.4)
    assert sizing.note(design, found, POINTS).startswith("note: no ratio of the input switch meets 40 Ohm")


def test_other_switches_meet_their_time_constants(design, found):
    for switch in SWITCHES[1:]:
        entry, result = design["switches"][switch.key], found[switch.key]
        assert result["ron_max"][1:].max() * entry["load_pf"] * 1e-12 <= entry["time_constant_ns"] * 1e-9
        assert result["nmos"] % 2 == 0 and result["pmos"] % 2 == 0


def test_dummies_cancel_the_channel_charge(found):
    for switch in SWITCHES:
        charge = found[switch.key]["charge"]
        assert charge["each_side"] == pytest.approx(charge["nmos"] / 2 - charge["pmos"] / 2)
        assert charge["each_side_with_dummies"] == pytest.approx(0, abs=1e-21)
    assert found["top_plate"]["charge"]["nmos"] == 0 and found["top_plate"]["charge"]["pmos"] > 0


def test_committed_sizes_name_every_device(design):
    sizes = load_sizes(SIZES)
    names = [device.name for switch in SWITCHES for device in switch_devices(switch.key, design["switches"][switch.key]["kind"])]
    assert list(sizes) == names
    assert [name for name in names if name.startswith("top_plate")] == ["top_plate_p", "top_plate_pd1", "top_plate_pd2"]
    for name, size in sizes.items():
        main = re.sub(r"d[12]$", "", name)
        assert size.nf == (sizes[main].nf if main == name else sizes[main].nf // 2)
        assert sizes[main].nf % 2 == 0
        assert size.w == pytest.approx(1.5 * size.nf) and size.m == 1 and size.l == 0.35
        assert size.type == ("nfet_01v8_lvt" if main.endswith("_n") else "pfet_01v8_lvt")


# the design file

@pytest.mark.parametrize("old, new, words", [
    ("[flip]", "[flipped]", "unknown section [flipped]"),
    ("[devices]", "[device]", "unknown section [device]"),
    ("load_pf = 2.0\n", "", "[top_plate] load_pf is missing"),
    ("spread_ohm = 40", 'spread_ohm = "40"', "[input] spread_ohm = '40' is not a number"),
    ("spread_ohm = 40", "spread_ohm = 40\nspread_limit = 40", "[input] has an unknown entry 'spread_limit'"),
    ("gate_share = 0.25", "gate_share = 1.25", "[input] gate_share = 1.25 is out of range"),
    ("ratios = [1, 1.5, 2, 2.5, 3, 3.5, 4]", "ratios = []", "[input] ratios = [] is not a list of numbers"),
    ("ratios = [1, 1.5, 2, 2.5, 3, 3.5, 4]", "ratios = [1, 1]", "names a ratio twice"),
    ("signal = [0.30, 1.10]\nload_pf = 1.0\nspread_ohm", "signal = [0.30, 1.45]\nload_pf = 1.0\nspread_ohm",
     "[input] signal = 1.45 is out of range"),
    ("signal = [0.30, 1.10]\nload_pf = 1.0\nspread_ohm", "signal = [1.10, 0.30]\nload_pf = 1.0\nspread_ohm",
     "a rising range below the lowest supply of 1.4 V"),
    ("level = 0.95", "level = -0.95", "[top_plate] level = -0.95 is out of range"),
    ("level = 0.95", "level = 0.95\nsignal = [0.9, 1.0]", "[top_plate] needs either a signal range or a level"),
    ('kind = "pmos"', 'kind = "nmos"', "[top_plate] kind = 'nmos' is not one of transmission_gate, pmos"),
    ('[input]\nkind = "transmission_gate"', '[input]\nkind = "pmos"', "a switch sized on its spread is a transmission_gate"),
    ("ratios = [0.5, 1, 1.5, 2, 2.5, 3]\n\n[reference_cm]", "\n[reference_cm]", "[reference_n] ratios is missing"),
    ("time_constant_ns = 2.5", "time_constant_ns = 2.5\nratios = [2]", "[top_plate] has an unknown entry 'ratios'"),
    ("ratios = [0.5, 1, 1.5, 2, 2.5, 3]\n\n[reference_cm]", "ratios = [1, 1]\n\n[reference_cm]", "[reference_n] ratios = [1, 1] names a ratio twice"),
    ("time_constant_ns = 2.5", "time_constant_ns = 0", "[top_plate] time_constant_ns = 0 is out of range"),
    ("[top_plate]\nkind = \"pmos\"\nl = 0.35", "[top_plate]\nkind = \"pmos\"\nl = 0.37", "[top_plate] l = 0.37 is out of range"),
    ('nmos = "nfet_01v8_lvt"', 'nmos = "pfet_01v8_lvt"', "[devices] nmos = 'pfet_01v8_lvt' is not a tabled NMOS device"),
    ('pmos = "pfet_01v8_lvt"', 'pmos = "nokit_pfet"', "[devices] pmos = 'nokit_pfet' is not a tabled PMOS device"),
    ("largest_fingers = 400", "largest_fingers = 401", "largest_fingers = 401 is not a positive even integer"),
    ("load_pf = 2.0", "load_pf = 0", "[top_plate] load_pf = 0 is out of range"),
    ("[reference_cm]", "[reference_cm", "not valid TOML"),
])
def test_bad_design_fails(tmp_path, old, new, words):
    text = DESIGN.read_text()
    assert old in text
    path = tmp_path / "design.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(TgateError, match=re.escape(words)):
        load_design(path)


def test_missing_switch_fails(tmp_path):
    text = DESIGN.read_text()
    start = text.index("[reference_cm]")
    path = tmp_path / "design.toml"
    path.write_text(text[:start])
    with pytest.raises(TgateError, match=re.escape("section [reference_cm] is missing")):
        load_design(path)


def test_missing_design_fails(tmp_path):
    with pytest.raises(TgateError, match="cannot read the design file"):
        load_design(tmp_path / "none.toml")


# the command

def size_command(tmp_path, *arguments):
    command = [sys.executable, "-m", "artsize.command", "size", "tgate", "--out", str(tmp_path / "tgate.json"), *arguments]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300)


def test_check_passes_on_committed_sizes(tmp_path):
    run = size_command(tmp_path, "--check")
    assert run.returncode == 0, run.stderr
    assert f"{SIZES.relative_to(ROOT)} matches" in run.stdout
    assert re.search(r"^note: no ratio of the input switch meets 40 Ohm of spread", run.stdout, re.M)
    assert SIZES.read_text().splitlines()[0].startswith('{"source": "written by `artsize size tgate` from')
    written = json.loads((tmp_path / "tgate.json").read_text())
    assert written["sweep"]["point"] == "tt, 27 C, 1.5 V"
    for probe in (0.25, 0.75, 1.25):
        assert sum(abs(value - probe) < 1e-9 for value in written["sweep"]["voltages"]) == 1
    assert len(written["switches"]["input"]["ron_max_ohm"]) == 21


def test_check_fails_on_changed_sizes(tmp_path):
    changed = tmp_path / "sizes.json"
    changed.write_text(SIZES.read_text().replace('"nf": 18', '"nf": 20', 1))
    run = size_command(tmp_path, "--check", "--sizes", str(changed))
    assert run.returncode == 2
    assert "differs from what `artsize size tgate` writes now" in run.stderr


def test_case_is_the_design_with_forty_fingers_at_most():
    assert (CASES / "largest_fingers_40.toml").read_text() == \
        DESIGN.read_text().replace("largest_fingers = 400", "largest_fingers = 40")


def test_switch_that_misses_its_time_constant_writes_nothing(tmp_path):
    run = size_command(tmp_path, "--design", str(CASES / "largest_fingers_40.toml"), "--sizes", str(tmp_path / "sizes.json"))
    assert run.returncode == 2
    assert run.stderr.startswith("error: the flip switch misses its time constant of 0.25 ns within 40 fingers")
    assert not (tmp_path / "sizes.json").exists() and not (tmp_path / "tgate.json").exists()
