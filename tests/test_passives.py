import math

import pytest

from artsize.cli import InputError
from artsize.passives import PassiveError, capacitance, resistance, resistor_length, square_side
from spice import MODELS, simulate

# The resistors see 1 mV, small enough that the xhigh voltage terms stay within 1e-10 of 1.
DECK = """* res_high_po, res_xhigh_po and cap_mim_m3_1 at {library} and {temp} C
.lib {models} {library}
.temp {temp}
.option wnflag=1
VH high 0 1m
XH high 0 0 sky130_fd_pr__res_high_po w=0.69 l=4.2
VX xhigh 0 1m
XX xhigh 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=150
VC mim 0 dc 0 ac 1
XC mim 0 sky130_fd_pr__cap_mim_m3_1 w=8.52 l=8.52
.control
set num_threads=1
op
let r_high = -1m/i(VH)
let r_xhigh = -1m/i(VX)
echo "r_high = $&r_high"
echo "r_xhigh = $&r_xhigh"
ac lin 1 1e6 1e6
let c_mim = -imag(i(VC))/(2*pi*1e6)
echo "c_mim = $&c_mim"
.endc
.end
"""

RUNS = {"tt": ("nominal", 27.0), "hh": ("high", 85.0)}

XHIGH_TC_MISS = (
    "ngspice-45 drops the tc1 and tc2 of the res_xhigh_po body, because it turns that body into a "
    "behavioural source for its voltage terms, so at hh and 85 C ngspice gives 1.272e6 ohm where the "
    "kit's model text gives 1.085e6 ohm (14.7% lower)"
)


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    figures = {}
    for library, (_, temp) in RUNS.items():
        deck = DECK.format(models=MODELS, library=library, temp=temp)
        values, log = simulate(deck, tmp_path_factory.mktemp(f"passives_{library}"))
        assert set(values) == {"r_high", "r_xhigh", "c_mim"}, log
        figures[library] = values
    return figures


def ours(name, library):
    rc, temp = RUNS[library]
    if name == "r_high":
        return resistance("res_high_po", 0.69, 4.2, "tt", rc, temp)
    if name == "r_xhigh":
        return resistance("res_xhigh_po", 0.35, 150, "tt", rc, temp)
    return capacitance(8.52, 8.52, "tt", rc, temp)


# At tt and 27 C the xhigh figures differ by 0.49%, all of it the same dropped body tc over 2 K from its tnom.
@pytest.mark.parametrize("library, name", [
    ("tt", "r_high"),
    ("tt", "r_xhigh"),
    ("tt", "c_mim"),
    ("hh", "r_high"),
    pytest.param("hh", "r_xhigh", marks=pytest.mark.xfail(strict=True, reason=XHIGH_TC_MISS)),
    ("hh", "c_mim"),
])
def test_agrees_with_ngspice(measured, library, name):
    assert ours(name, library) == pytest.approx(measured[library][name], rel=0.005)


def test_high_po_by_hand():
    # ss, resistor high, 85 C, w = 0.35 um: polycd widens the body by 0.011 um, crowding narrows it.
    width = 0.35 - 0.001 + 5.5e-9 * 2e6 - 0.0672 * (0.69 - 0.35)
    body = 370 * (10 + 0.247) / width * (1 + 0.514e-3 * 55 + 0.122e-5 * 55**2)
    head = 345.8312 * 1.125 / (width + 0.1558)
    assert body + head == pytest.approx(12394, abs=1)
    assert resistance("res_high_po", 0.35, 10, "ss", "high", 85) == pytest.approx(body + head, rel=1e-6)


def test_xhigh_po_by_hand():
    # ff, resistor low, -40 C, w = 0.35 um: two heads, and tc1 = -1.47e-3 - 5e-7 * 1700.
    width = 0.35 - 0.056 - 0.0672 * (0.69 - 0.35)
    body = 1700 * (150 - 0.0592) / width * (1 - 2.32e-3 * -65 + 2.7e-6 * 65**2)
    heads = 2 * 188.2 / (width + 1.41) * 0.875 * (1 - 4.3e-4 * -65 - 1.3e-5 * 65**2)
    assert body + heads == pytest.approx(1.0927e6, rel=1e-4)
    assert resistance("res_xhigh_po", 0.35, 150, "ff", "low", -40) == pytest.approx(body + heads, rel=1e-6)


def test_mim_by_hand():
    # Capacitor low: 1.78 fF/um2 and 0.055 um added to each side.
    assert capacitance(8.52, 4, rc="low") == pytest.approx(1.78e-15 * 8.575 * 4.055, rel=1e-9)
    assert capacitance(8.52, 4, rc="low") == pytest.approx(61.9e-15, rel=1e-3)


@pytest.mark.parametrize("kind, w, ohms", [("res_high_po", 0.69, 10e3), ("res_xhigh_po", 0.35, 1e6)])
def test_length_gives_back_target(kind, w, ohms):
    length = resistor_length(kind, w, ohms, "sf", "low", 60)
    assert length == pytest.approx(round(length / 0.01) * 0.01, abs=1e-12)
    assert resistance(kind, w, length - 0.005, "sf", "low", 60) <= ohms
    assert resistance(kind, w, length + 0.005, "sf", "low", 60) >= ohms


@pytest.mark.parametrize("kind, w, base", [("res_high_po", 0.69, 4.2), ("res_xhigh_po", 0.35, 150.0)])
def test_length_rounds_to_nearest(kind, w, base):
    assert resistor_length(kind, w, resistance(kind, w, base + 0.0037)) == base
    assert resistor_length(kind, w, resistance(kind, w, base + 0.0063)) == base + 0.01


def test_side_gives_back_target():
    side = square_side(2e-12, 4, "high")
    assert side == pytest.approx(round(side / 0.01) * 0.01, abs=1e-12)
    assert 4 * capacitance(side - 0.005, side - 0.005, rc="high") <= 2e-12
    assert 4 * capacitance(side + 0.005, side + 0.005, rc="high") >= 2e-12


def test_side_rounds_to_nearest():
    assert square_side(4 * capacitance(8.5237, 8.5237), 4) == 8.52
    assert square_side(4 * capacitance(8.5263, 8.5263), 4) == 8.53


def test_high_po_shortest_length():
    assert resistor_length("res_high_po", 0.69, resistance("res_high_po", 0.69, 0.006)) == 0.01
    with pytest.raises(PassiveError, match="no positive length"):
        resistor_length("res_high_po", 0.69, resistance("res_high_po", 0.69, 0.004))


def test_xhigh_po_shortest_length():
    # At l = 0.0593 um the body is under 1 ohm, so 1 ohm less is below the two heads alone.
    shortest = resistance("res_xhigh_po", 0.35, 0.0593)
    assert resistor_length("res_xhigh_po", 0.35, shortest) == 0.06
    with pytest.raises(PassiveError, match="heads alone"):
        resistor_length("res_xhigh_po", 0.35, shortest - 1)


def test_effective_length_edge():
    assert resistance("res_xhigh_po", 0.35, 0.0593) > 0
    with pytest.raises(PassiveError, match="effective length"):
        resistance("res_xhigh_po", 0.35, 0.0591)


@pytest.mark.parametrize("kind, inside, outside", [("res_high_po", 0.045, 0.044), ("res_xhigh_po", 0.096, 0.0959)])
def test_effective_width_edge(kind, inside, outside):
    assert resistance(kind, inside, 10) > 0
    with pytest.raises(PassiveError, match="effective width"):
        resistance(kind, outside, 10)


def test_smallest_side():
    assert square_side(capacitance(0.006, 0.006), 1) == 0.01
    with pytest.raises(PassiveError, match="no positive side"):
        square_side(capacitance(0.004, 0.004), 1)


def test_error_is_an_input_error():
    assert issubclass(PassiveError, InputError)


@pytest.mark.parametrize("call", [
    lambda: resistance("res_generic_po", 0.69, 4.2),
    lambda: resistance("res_high_po_0p69", 0.69, 4.2),
    lambda: resistor_length("res_generic_po", 0.69, 1e3),
    lambda: resistance("res_high_po", 0.69, 4.2, process="nokit"),
    lambda: resistor_length("res_xhigh_po", 0.35, 1e6, process="nokit"),
    lambda: capacitance(8.52, 8.52, process="nokit"),
    lambda: resistance("res_high_po", 0.69, 4.2, rc="typical"),
    lambda: resistor_length("res_high_po", 0.69, 1e3, rc="typical"),
    lambda: capacitance(8.52, 8.52, rc="typical"),
    lambda: square_side(1e-12, 4, rc="typical"),
], ids=["kind", "sized_name", "length_kind", "process", "length_process", "mim_process",
        "rc", "length_rc", "mim_rc", "side_rc"])
def test_unknown_name_fails(call):
    with pytest.raises(PassiveError, match="unknown"):
        call()


BAD_NUMBERS = [0, -1.0, math.nan, math.inf, "0.69", None, True]
BAD_TEMPERATURES = [math.nan, math.inf, -math.inf, "27", None, True]


@pytest.mark.parametrize("value", BAD_NUMBERS)
@pytest.mark.parametrize("call", [
    lambda value: resistance("res_high_po", value, 4.2),
    lambda value: resistance("res_xhigh_po", 0.35, value),
    lambda value: resistor_length("res_high_po", 0.69, value),
    lambda value: resistor_length("res_high_po", 0.69, 1e3, grid=value),
    lambda value: capacitance(value, 8.52),
    lambda value: capacitance(8.52, value),
    lambda value: square_side(value, 4),
    lambda value: square_side(1e-12, 4, grid=value),
], ids=["w", "l", "ohms", "length_grid", "mim_w", "mim_l", "farads", "side_grid"])
def test_bad_size_or_target_fails(call, value):
    with pytest.raises(PassiveError):
        call(value)


@pytest.mark.parametrize("units", [0, -4, 2.0, "4", None, True])
def test_bad_units_fail(units):
    with pytest.raises(PassiveError, match="units"):
        square_side(1e-12, units)


@pytest.mark.parametrize("temp", BAD_TEMPERATURES)
@pytest.mark.parametrize("call", [
    lambda temp: resistance("res_high_po", 0.69, 4.2, temp=temp),
    lambda temp: resistor_length("res_xhigh_po", 0.35, 1e6, temp=temp),
    lambda temp: capacitance(8.52, 8.52, temp=temp),
], ids=["resistance", "length", "capacitance"])
def test_bad_temperature_fails(call, temp):
    with pytest.raises(PassiveError, match="temperature"):
        call(temp)


@pytest.mark.parametrize("kind, w, l", [("res_high_po", 0.69, 4.2), ("res_xhigh_po", 0.35, 150)])
def test_resistor_corners_move_the_right_way(kind, w, l):
    assert resistance(kind, w, l, rc="high") > resistance(kind, w, l) > resistance(kind, w, l, rc="low")


def test_mim_corners_move_the_right_way():
    assert capacitance(8.52, 8.52, rc="high") > capacitance(8.52, 8.52) > capacitance(8.52, 8.52, rc="low")


def test_high_po_rises_with_temperature():
    values = [resistance("res_high_po", 0.69, 4.2, temp=temp) for temp in (-40, 27, 85)]
    assert values[0] < values[1] < values[2]


def test_xhigh_po_falls_with_temperature():
    values = [resistance("res_xhigh_po", 0.35, 150, temp=temp) for temp in (-40, 27, 85)]
    assert values[0] > values[1] > values[2]


def test_high_po_process_width_shift():
    # ss draws the poly 11 nm wider than tt and ff 11 nm narrower, so ss has the least resistance.
    values = [resistance("res_high_po", 0.69, 4.2, process=process) for process in ("ss", "tt", "ff")]
    assert values[0] < values[1] < values[2]
    assert values[2] / values[0] == pytest.approx(1.031, abs=0.002)
