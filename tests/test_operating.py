import math
from pathlib import Path

import numpy as np
import pytest

from artsize.devices import DEVICES
from artsize.lookup import PEAK_SHARE, NearPeakError, OutOfTableError, lookup, lookup_vgs
from artsize import operating
from artsize.operating import Fingers, OperatingError, fingers, solve
from artsize.smallsignal import Network, crossing

ROOT = Path(__file__).resolve().parent.parent

# One table length per device, at a bin edge for the lvt devices and past the native's break.
LENGTHS = {"nfet_01v8_lvt": 0.5, "pfet_01v8_lvt": 1.0, "nfet_03v3_nvt": 0.75}

# The first and last points share one table, so a mix-up of table rows shows.
POINTS = [("tt", 27), ("ss", 85), ("ff", 0), ("tt", 27)]

# (Vgs, Vds, Vsb), off the grid, near the start and the end of every axis.
VOLTAGES = [
    (0.71, 0.57, 0.33),
    (0.013, 0.004, 0.03),
    (1.588, 1.593, 1.587),
    (0.43, 1.57, 0.011),
    (1.21, 0.017, 1.56),
]
NATIVE_VOLTAGES = [*VOLTAGES, (-0.588, 0.31, 0.07), (-0.27, 0.83, 0.49)]
NODE = (0.75, 0.6, 0.2)

COMPARED = ("ID", "GM", "GDS", "CGG", "VDSAT")


@pytest.fixture(scope="module")
def built():
    return {name: Fingers(name, l, POINTS) for name, l in LENGTHS.items()}


def voltages(name):
    return NATIVE_VOLTAGES if name == "nfet_03v3_nvt" else VOLTAGES


def rotated(triples, shift):
    """One triple per point, a different one for each point."""
    chosen = [triples[(shift + k) % len(triples)] for k in range(len(POINTS))]
    return [np.array(values) for values in zip(*chosen)]


def assert_agrees_with_lookup(name, values, vgs, vds, vsb):
    for p, (corner, temp) in enumerate(POINTS):
        for quantity in COMPARED:
            expected = lookup(
                name, quantity, l=LENGTHS[name], vgs=vgs[p], vds=vds[p], vsb=vsb[p], corner=corner, temp=temp
            )
            assert values[quantity][p] == pytest.approx(expected, rel=1e-9, abs=0), (quantity, corner, temp, vgs[p], vds[p], vsb[p])


# Fingers against lookup

@pytest.mark.parametrize("name", LENGTHS)
def test_at_agrees_with_lookup_off_the_grid(name, built):
    for shift in range(len(voltages(name))):
        vgs, vds, vsb = rotated(voltages(name), shift)
        assert_agrees_with_lookup(name, built[name].at(vgs, vds, vsb), vgs, vds, vsb)


@pytest.mark.parametrize("name", LENGTHS)
def test_at_agrees_with_lookup_on_a_grid_node(name, built):
    vgs, vds, vsb = (np.full(len(POINTS), value) for value in NODE)
    assert_agrees_with_lookup(name, built[name].at(*NODE), vgs, vds, vsb)


@pytest.mark.parametrize("name", LENGTHS)
def test_current_is_the_conduction_part_of_at(name, built):
    vgs, vds, vsb = rotated(voltages(name), 2)
    values = built[name].at(vgs, vds, vsb)
    for found, quantity in zip(built[name].current(vgs, vds, vsb), ("ID", "GM", "GDS", "GMB")):
        assert found == pytest.approx(values[quantity], rel=1e-12, abs=0)


def test_length_off_the_table_lists_the_table_lengths():
    for l in (0.45, 0.5 + 1e-6):
        with pytest.raises(OperatingError, match="use one of 0.35, 0.4, 0.5, 0.6, 0.75, 1, 1.5, 2, 2.25, 2.5, 3, 4 um"):
            Fingers("nfet_01v8_lvt", l, POINTS)


def test_fingers_are_built_once():
    assert fingers("nfet_01v8_lvt", 0.5, POINTS) is fingers("nfet_01v8_lvt", 0.5, POINTS)


def test_fingers_of_one_folder_named_two_ways_are_built_once(monkeypatch):
    monkeypatch.chdir(ROOT)
    assert fingers("nfet_01v8_lvt", 0.5, POINTS) is fingers("nfet_01v8_lvt", 0.5, POINTS, ROOT / "build/tables")
    assert fingers("nfet_01v8_lvt", 0.5, POINTS) is fingers("nfet_01v8_lvt", 0.5, POINTS, "build/tables")


@pytest.mark.parametrize("used_again", [0, 1])
def test_fingers_past_the_budget_drop_the_least_recently_used(monkeypatch, used_again):
    """Three batches of one table each, with room for two: the one not read since the other two goes."""
    monkeypatch.setattr(operating, "_fingers", operating.OrderedDict())
    kept = [fingers("nfet_01v8_lvt", l, [("tt", 27)]) for l in (0.5, 1.0)]
    monkeypatch.setattr(operating, "BUDGET", 2 * kept[0].stack.nbytes)
    assert fingers("nfet_01v8_lvt", (0.5, 1.0)[used_again], [("tt", 27)]) is kept[used_again]
    third = fingers("nfet_01v8_lvt", 2.0, [("tt", 27)])
    assert list(operating._fingers.values()) == [kept[used_again], third]
    assert fingers("nfet_01v8_lvt", (0.5, 1.0)[1 - used_again], [("tt", 27)]) is not kept[1 - used_again]


def test_fingers_larger_than_the_budget_are_kept_alone(monkeypatch):
    monkeypatch.setattr(operating, "_fingers", operating.OrderedDict())
    monkeypatch.setattr(operating, "BUDGET", 1)
    first = fingers("nfet_01v8_lvt", 0.5, [("tt", 27)])
    assert fingers("nfet_01v8_lvt", 0.5, [("tt", 27)]) is first
    second = fingers("nfet_01v8_lvt", 1.0, [("tt", 27)])
    assert list(operating._fingers.values()) == [second]


# Table edges

@pytest.mark.parametrize("axis", ("Vgs", "Vds", "Vsb"))
@pytest.mark.parametrize("end", (0, -1))
def test_at_just_past_an_end_names_the_axis(axis, end, built):
    native = built["nfet_03v3_nvt"]
    nodes = native.axes[axis.upper()]
    step = 1e-6 if end == -1 else -1e-6
    point = {"Vgs": np.full(4, 0.7), "Vds": np.full(4, 0.6), "Vsb": np.full(4, 0.2)}

    point[axis][2] = nodes[end] - step
    native.at(point["Vgs"], point["Vds"], point["Vsb"])

    point[axis][2] = nodes[end] + step
    with pytest.raises(OutOfTableError, match="at ff, 0 C") as caught:
        native.at(point["Vgs"], point["Vds"], point["Vsb"])
    assert caught.value.axis == f"{axis} (V)"
    assert caught.value.value == nodes[end] + step


def test_at_with_a_nan_voltage_fails(built):
    with pytest.raises(OperatingError, match="Vgs is not a number"):
        built["nfet_01v8_lvt"].at(np.array([0.7, math.nan, 0.7, 0.7]), 0.6, 0.2)


def test_arrays_of_the_wrong_length_fail(built):
    with pytest.raises(ValueError):
        built["nfet_01v8_lvt"].at(np.array([0.5, 0.6]), 0.6, 0.2)
    with pytest.raises(ValueError):
        built["nfet_01v8_lvt"].vgs(np.array([1e-6, 2e-6]), 0.6, 0.2)


# Vgs for a current

@pytest.mark.parametrize("name", LENGTHS)
def test_vgs_inverts_current(name, built):
    fingers = built[name]
    vgs = np.array([0.45, 0.7, 0.95, 1.3]) - (0.6 if name == "nfet_03v3_nvt" else 0.0)
    vds = np.array([0.6, 0.2, 1.1, 0.9])
    vsb = np.array([0.0, 0.3, 0.1, 0.55])
    current = fingers.current(vgs, vds, vsb)[0]
    assert np.all(np.abs(fingers.vgs(current, vds, vsb) - vgs) < 1e-6)
    reversed_vgs = vgs[::-1].copy()
    current = fingers.current(reversed_vgs, vds, vsb)[0]
    assert np.all(np.abs(fingers.vgs(current, vds, vsb) - reversed_vgs) < 1e-6)


@pytest.mark.parametrize("name", LENGTHS)
def test_vgs_inverts_current_diode_connected(name, built):
    fingers = built[name]
    vgs = np.array([0.45, 0.7, 0.95, 1.3])
    vsb = np.array([0.0, 0.3, 0.1, 0.55])
    current = fingers.current(vgs, vgs, vsb)[0]
    assert np.all(np.abs(fingers.vgs(current, 0.6, vsb, diode=True) - vgs) < 1e-6)


def test_vgs_diode_connected_near_zero_bias(built):
    # Near Vds = 0 a diode's current vanishes while gds does not, so a tiny Newton step alone
    # must not end the search.
    fingers = built["nfet_03v3_nvt"]
    vgs = np.full(len(POINTS), 0.02)
    current = fingers.current(vgs, vgs, 0.0)[0]
    assert np.all(np.abs(fingers.vgs(current, 0.6, 0.0, diode=True) - vgs) < 1e-6)


def test_vgs_for_a_current_past_the_table(built):
    fingers = built["nfet_01v8_lvt"]
    largest = fingers.current(1.6, 0.6, 0.2)[0]
    fingers.vgs(largest * 0.99, 0.6, 0.2)
    with pytest.raises(OutOfTableError) as caught:
        fingers.vgs(largest * 1.01, 0.6, 0.2)
    assert caught.value.axis == "ID (A)"


@pytest.mark.parametrize("current", (0.0, -1e-6, math.nan))
def test_vgs_for_no_current_fails(current, built):
    with pytest.raises(OperatingError, match="has no Vgs"):
        built["nfet_01v8_lvt"].vgs(np.array([1e-6, 1e-6, current, 1e-6]), 0.6, 0.2)


# Vgs and current at a gm/ID

@pytest.mark.parametrize("name", LENGTHS)
def test_density_agrees_with_lookup(name, built):
    fingers = built[name]
    width = DEVICES[name].finger_width / 1000
    vds = np.array([0.6, 0.25, 1.1, 0.83])
    vsb = np.array([0.0, 0.33, 0.1, 0.5])
    for gm_id in (np.array([8.0, 12.5, 17.0, 21.0]), np.array([21.0, 17.0, 12.5, 8.0])):
        vgs, current = fingers.density(gm_id, vds, vsb)
        for p, (corner, temp) in enumerate(POINTS):
            where = {"l": LENGTHS[name], "vds": vds[p], "vsb": vsb[p], "corner": corner, "temp": temp}
            assert vgs[p] == pytest.approx(lookup_vgs(name, gm_id=gm_id[p], **where), abs=1e-6)
            expected = lookup(name, "ID_W", gm_id=gm_id[p], **where) * width
            assert current[p] == pytest.approx(expected, rel=1e-6, abs=0)


def test_density_past_the_gm_id_peak_fails(built):
    fingers = built["pfet_01v8_lvt"]
    current, gm = fingers.curves(0.6, 0.2)
    peak = np.max(gm / current, axis=1)
    gm_id = peak * 0.5
    gm_id[1] = peak[1] * 1.001
    with pytest.raises(OutOfTableError, match="at ss, 85 C") as caught:
        fingers.density(gm_id, 0.6, 0.2)
    assert caught.value.axis == "gm/ID (1/V)"
    assert not isinstance(caught.value, NearPeakError)


def test_density_near_the_gm_id_peak_is_refused(built):
    fingers = built["pfet_01v8_lvt"]
    current, gm = fingers.curves(0.6, 0.2)
    peak = np.max(gm / current, axis=1)
    fingers.density(peak * PEAK_SHARE * 0.999, 0.6, 0.2)
    gm_id = peak * PEAK_SHARE * 0.999
    gm_id[1] = peak[1] * PEAK_SHARE * 1.001
    with pytest.raises(NearPeakError, match="at ss, 85 C.*too near the peak"):
        fingers.density(gm_id, 0.6, 0.2)


# Root finder

def test_solve_finds_each_point_root():
    """A residual that saturates far from its root sends any point that loses its bracket far away."""
    roots = np.array([0.4, 2.6, 1.3, 2.1])
    for order in (roots, roots[::-1].copy()):
        found = solve(lambda x: np.tanh(5 * (x - order)), np.zeros(4), np.full(4, 3.0), tolerance=1e-10)
        assert found == pytest.approx(order, abs=1e-9)


def test_solve_finds_a_falling_root():
    roots = solve(lambda x: np.cos(x) - np.array([0.5, -0.5]), np.zeros(2), np.full(2, 3.0), tolerance=1e-10)
    assert roots == pytest.approx([math.pi / 3, 2 * math.pi / 3], abs=1e-9)


def test_solve_without_a_sign_change_fails():
    with pytest.raises(OperatingError, match="no sign change between 3 and 4"):
        solve(lambda x: x**2 - np.array([4.0, 4.0]), np.array([1.0, 3.0]), np.array([3.0, 4.0]))


def test_solve_that_never_settles_fails():
    with pytest.raises(OperatingError, match="did not settle"):
        solve(lambda x: np.where(x < 1 / 3, -1.0, 1.0), np.zeros(1), np.ones(1), tolerance=0.0)


# Small-signal network

FREQUENCIES = np.logspace(0, 11, 221)


def one_pole(gm, resistance, capacitance):
    """gm from the source into R parallel C, one point per gm."""
    network = Network(["out"], len(gm))
    network.transconductance("0", "out", "in", "0", np.asarray(gm))
    network.conductance("out", "0", 1 / resistance)
    network.capacitance("out", "0", capacitance)
    return network.voltage(network.solve(FREQUENCIES), "out")


def test_one_pole_gain_and_unity_gain_frequency():
    gm, resistance, capacitance = 1e-3, 1e6, 1e-12
    response = one_pole([gm], resistance, capacitance)
    assert abs(response[0, 0]) == pytest.approx(gm * resistance, rel=1e-6)
    found, phase = crossing(FREQUENCIES, response)
    assert found[0] == pytest.approx(gm / (2 * math.pi * capacitance), rel=1e-3)
    assert phase[0] == pytest.approx(-90.0, abs=0.2)


def test_crossing_takes_points_in_either_order():
    capacitance = 1e-12
    gm = np.array([1e-3, 4e-4])
    for order in (gm, gm[::-1].copy()):
        found, phase = crossing(FREQUENCIES, one_pole(order, 1e6, capacitance))
        assert found == pytest.approx(order / (2 * math.pi * capacitance), rel=1e-3)
        assert phase == pytest.approx([-90.0, -90.0], abs=0.2)


def test_crossing_without_a_fall_through_one_is_nan():
    above = np.full((1, len(FREQUENCIES)), 2.0 + 0j)
    below = np.full((1, len(FREQUENCIES)), 0.5 + 0j)
    rising = np.logspace(-1, 1, len(FREQUENCIES))[None, :] + 0j
    for response in (above, below, rising):
        found, phase = crossing(FREQUENCIES, response)
        assert np.isnan(found[0]) and np.isnan(phase[0])


def test_rc_ladder_against_hand_calculation():
    r1, c1, r2, c2 = 1e3, 2e-12, 3e3, 0.5e-12
    network = Network(["a", "b"], 1)
    network.conductance("in", "a", 1 / r1)
    network.capacitance("a", "0", c1)
    network.conductance("a", "b", 1 / r2)
    network.capacitance("b", "0", c2)
    frequency = 47e6
    solution = network.solve([frequency])
    s = 2j * math.pi * frequency
    tail = r2 + 1 / (s * c2)
    load = 1 / (s * c1 + 1 / tail)
    a = load / (r1 + load)
    b = a / (s * c2 * tail)
    assert network.voltage(solution, "a")[0, 0] == pytest.approx(a, rel=1e-9)
    assert network.voltage(solution, "b")[0, 0] == pytest.approx(b, rel=1e-9)


def test_inverted_capacitance_couples_with_the_opposite_sign():
    """Both nodes follow the source through equal conductances, so an ordinary capacitor
    between them carries nothing, while a crossed one loads each with 2C."""
    conductance, capacitance, frequency = 1e-4, 1e-12, 10e6
    s = 2j * math.pi * frequency
    results = {}
    for kind in ("capacitance", "inverted_capacitance"):
        network = Network(["x", "y"], 1)
        network.conductance("in", "x", conductance)
        network.conductance("in", "y", conductance)
        if kind == "capacitance":
            network.capacitance("x", "y", capacitance)
        else:
            network.inverted_capacitance("x", "y", capacitance)
            network.inverted_capacitance("y", "x", capacitance)
        results[kind] = network.voltage(network.solve([frequency]), "x")[0, 0]
    assert results["capacitance"] == pytest.approx(1.0, rel=1e-12)
    assert results["inverted_capacitance"] == pytest.approx(1 / (1 + 2 * s * capacitance / conductance), rel=1e-9)


def test_fingers_hold_one_copy_of_the_numbers():
    """The row tables that the gathers read are views of the stack, and the stack holds each
    table once however often the points name it."""
    batch = Fingers("nfet_01v8_lvt", 0.5, POINTS)
    assert batch.stack.shape == (3, 9, 65, 41, 24)
    assert len(batch.row_tables) == 2
    for rows in batch.row_tables.values():
        assert np.shares_memory(rows, batch.stack)
        assert rows.base is not None
    every = batch.row_tables[tuple(batch.every)]
    conduction = batch.row_tables[tuple(batch.conduction)]
    assert np.array_equal(conduction, every[:, batch.conduction])
    assert np.array_equal(every[1234], batch.stack.reshape(-1, 24)[1234])
    owned = [value for value in vars(batch).values() if isinstance(value, np.ndarray) and value.base is None]
    assert sum(value.nbytes for value in owned) < 1.01 * batch.stack.nbytes
