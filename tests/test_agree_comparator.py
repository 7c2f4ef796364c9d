from pathlib import Path

import pytest

from artsize.comparator import agreement
from artsize.comparator.agreement import VDD, ComparatorAgreementError, read_prediction, rows, threshold, windows
from artsize.comparator.design import load_design
from artsize.comparator.sizing import NOMINAL, thresholds

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design/comparator/design.toml"
NETLIST = ROOT / "build/netlists/comparator.spice"
CASES = ROOT / "tests/cases/agree"
TOLERANCE = 0.15 * 0.375 * 0.8


@pytest.fixture(scope="module")
def design():
    return load_design(DESIGN)


@pytest.fixture(scope="module")
def simulated(design, tmp_path_factory):
    assert NETLIST.is_file(), f"{NETLIST} is missing; make netlists builds it"
    return agreement.simulate(design, NETLIST, tmp_path_factory.mktemp("agree"))


def printed(design, side="upper", low=-VDD, high=VDD, least=VDD, below=None, above=None):
    start, end = windows(design)[side]
    below = start + 0.4 * (end - start) if below is None else below
    above = below + 4e-5 if above is None else above
    return {f"{side}_end_{start:.6f}": low, f"{side}_end_{end:.6f}": high, f"{side}_below": below, f"{side}_above": above,
            f"{side}_least": least}


# reading the bisection

def test_threshold_is_the_middle_of_the_last_step(design):
    values = printed(design, below=0.3, above=0.30004)
    assert threshold("upper", windows(design)["upper"], values) == pytest.approx(0.30002)


@pytest.mark.parametrize("low, high", [(VDD, VDD), (-VDD, -VDD), (VDD, -VDD), (-0.4 * VDD, VDD), (-VDD, 0.4 * VDD)])
def test_threshold_outside_the_window_or_undecided_at_an_end_fails(design, low, high):
    with pytest.raises(ComparatorAgreementError, match="not inside the window"):
        threshold("upper", windows(design)["upper"], printed(design, low=low, high=high))


@pytest.mark.parametrize("least, passes", [(0.51 * VDD, True), (0.49 * VDD, False)])
def test_every_decision_must_reach_half_the_supply(design, least, passes):
    values = printed(design, least=least)
    if passes:
        threshold("upper", windows(design)["upper"], values)
    else:
        with pytest.raises(ComparatorAgreementError, match="did not decide"):
            threshold("upper", windows(design)["upper"], values)


@pytest.mark.parametrize("name", ["upper_below", "upper_above", "upper_least"])
def test_missing_value_fails(design, name):
    values = printed(design)
    del values[name]
    with pytest.raises(ComparatorAgreementError, match=f"no value for {name}"):
        threshold("upper", windows(design)["upper"], values)


def test_bisection_outside_its_window_fails(design):
    with pytest.raises(ComparatorAgreementError, match="outside its window"):
        threshold("upper", windows(design)["upper"], printed(design, below=0.5, above=0.50004))


# the agreement rows

@pytest.mark.parametrize("offset, passes", [(0.99 * TOLERANCE, True), (1.01 * TOLERANCE, False),
                                            (-0.99 * TOLERANCE, True), (-1.01 * TOLERANCE, False)])
def test_agreement_at_its_tolerance(design, offset, passes):
    found = rows(design, {"upper": 0.3 + offset, "lower": -0.3}, {"upper": 0.3, "lower": -0.3})
    assert found[0]["tolerance"] == pytest.approx(TOLERANCE)
    assert found[0]["passed"] is passes
    assert found[1]["passed"]


def test_agreement_of_the_wrong_sign_fails(design):
    found = rows(design, {"upper": 0.01, "lower": -0.3}, {"upper": -0.01, "lower": -0.3})
    assert not found[0]["passed"]


@pytest.mark.parametrize("text", ["", "{", '{"points": ["tt, 27 C, 1.5 V"]}', '{"points": [], "upper": [], "lower": []}'])
def test_garbled_prediction_fails(tmp_path, text):
    path = tmp_path / "comparator.json"
    path.write_text(text)
    with pytest.raises(ComparatorAgreementError):
        read_prediction(path)


def test_missing_prediction_fails(tmp_path):
    with pytest.raises(ComparatorAgreementError, match="artsize size comparator writes it"):
        read_prediction(tmp_path / "none.json")


def test_missing_netlist_fails(design, tmp_path):
    with pytest.raises(ComparatorAgreementError, match="make netlists builds it"):
        agreement.simulate(design, tmp_path / "none.spice", tmp_path / "run")


# against ngspice on the netlist

def nominal_prediction(path):
    found = thresholds(load_design(path), [NOMINAL])
    return {side: float(values[0]) for side, values in found.items()}


def test_simulated_thresholds_are_of_opposite_sign(simulated):
    assert simulated["upper"] > 0 > simulated["lower"]
    assert simulated["upper"] == pytest.approx(-simulated["lower"], abs=2e-3)


def test_prediction_agrees_with_the_netlist(design, simulated):
    found = rows(design, nominal_prediction(DESIGN), simulated)
    assert all(row["passed"] for row in found), found


@pytest.mark.parametrize("case", ["comparator_reference_three_fifths", "comparator_references_swapped"])
def test_wrong_prediction_fails(design, simulated, case):
    found = rows(design, nominal_prediction(CASES / f"{case}.toml"), simulated)
    assert not any(row["passed"] for row in found), found
