import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest
from scipy.optimize import brentq

from artsize import passives
from artsize.circuit import Point
from artsize.lookup import lookup
from artsize.ota import prediction
from artsize.ota.design import load_design
from artsize.ota.prediction import SWING_EDGE, cmfb_loop, slewing, swing
from artsize.ota.sizing import size
from artsize.ota.topology import topology
from spice import MODELS, simulate

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design/ota/design.toml"
LIMITS = ROOT / "signoff/ota.limits.toml"
NOMINAL = Point("tt", 27, 1.5)
TRIM = Point("ff", 0, 1.4, "high")
SWING_POINT = Point("ss", 0, 1.4)


@pytest.fixture(scope="module")
def result():
    return size(load_design(DESIGN), LIMITS)


def at(result, name, key, k=0):
    return float(result.operating.devices[name][key][k])


def feedback_factor(result, k):
    load = result.design["load"]
    back = load["feedback_pf"]
    return back / (back + load["sample_pf"] + at(result, "M1", "CGG", k) * 1e12)


# second simulation of the small-signal half circuit

TERMINALS = "gdsb"


def transistor(name, nodes, point):
    """Elements of one small-signal MOS at its nodes (g, d, s, b): its conductances, its
    capacitance matrix dQX/dVY, one entry at a time, and its junctions. An entry is a
    capacitor fed by a copy of the column terminal's voltage, whose current a current-
    controlled source takes out of the row terminal, since the matrix is not symmetric.
    The matrix is written out here apart from the tool's stamp. A row at ground or at a
    mirror node is left out, as that terminal's current flows in the other half."""
    g, d, s, b = (nodes[t] for t in TERMINALS)
    lines = []
    for element, control, value in (("m", (g, s), point["GM"]), ("b", (b, s), point["GMB"])):
        if control[0] != control[1]:
            lines.append(f"G{name}{element} {d} {s} {control[0]} {control[1]} {value:.12e}")
    if d != s and point["GDS"] > 0:
        lines.append(f"R{name} {d} {s} {1 / point['GDS']:.12e}")
    matrix = {(x, y): point[f"C{x}{y}".upper()] for x in TERMINALS for y in TERMINALS}
    matrix["g", "s"], matrix["g", "d"] = -point["CGS"], -point["CGD"]
    for side, junction in (("d", point["CAPBD"]), ("s", point["CAPBS"])):
        for pair, sign in (((side, side), 1), (("b", "b"), 1), ((side, "b"), -1), (("b", side), -1)):
            matrix[pair] += sign * junction
    for (x, y), value in matrix.items():
        row, column = nodes[x], nodes[y]
        if row == "0" or row.endswith("b_mirror") or column == "0" or value == 0:
            continue
        tag = f"{name}{x}{y}"
        lines += [f"E{tag} a{tag} 0 {column} 0 1", f"C{tag} a{tag} k{tag} {abs(value):.12e}",
                  f"V{tag} k{tag} 0 0", f"F{tag} {row} 0 V{tag} {1 if value > 0 else -1}"]
    return lines


# The half circuit's nets by the description's; the other side's nets are mirror images.
HALF = {"X": "x", "O1": "o1", "Y": "y", "OUT": "out", "OUTP": "out", "OUTN": "outb_mirror", "O1P": "o1",
        "O1N": "o1b_mirror"}


def half_circuit(result, loop):
    """The differential half circuit at the nominal point as a linear deck, every device with
    the same four-terminal values as the tool's, the reset switches off as in phase 2. Open,
    the unit source drives M1's gate and Cf loads OUT. With the loop opened at M1's gate, the
    source drives M1's transconductance alone and N is the loaded gate, so -v(N) is the loop
    gain."""
    devices = {name: {key: float(np.asarray(value)[0]) for key, value in point.items()}
               for name, point in prediction.phase_two_devices(result.operating).items()}
    bias = {key: float(result.operating.bias[key][0]) for key in ("Rz", "Cc", "RS", "CS")}
    load = {key: value * 1e-12 for key, value in result.design["load"].items()}
    nets = dict(HALF, INP="n" if loop else "in")
    lines = ["VIN in 0 dc 0 ac 1", "EOUTMIRROR outb_mirror 0 out 0 -1", "EO1MIRROR o1b_mirror 0 o1 0 -1"]
    for device in topology(result.design):
        nodes = dict(zip(TERMINALS, (nets.get(net, "0") for net in (device.gate, device.drain, device.source, device.body))))
        if set(nodes.values()) == {"0"}:
            continue
        elements = transistor(device.name, nodes, devices[device.name])
        if device.gate == "INP":
            # the loop opens at the pair's transconductance, which the unit source drives
            elements = [line.replace(f" {nodes['g']} 0 ", " in 0 ", 1) if line.startswith(f"G{device.name}m") else line
                        for line in elements]
        lines += elements
    lines += [
        f"RZ o1 mid {bias['Rz']:.12e}",
        f"CC mid out {bias['Cc']:.12e}",
        f"RS out 0 {bias['RS']:.12e}",
        f"CS out 0 {bias['CS']:.12e}",
        f"CL out 0 {load['load_pf']:.12e}",
    ]
    if loop:
        # Cf crosses to the other half, whose nodes sit at -v(OUT) and -v(N). It becomes two
        # capacitors of Cf: one from N to a source copying -v(OUT), which carries the current
        # Cf puts into N, and one from OUT to a source copying -v(N), which carries the current
        # Cf draws from OUT. Each source takes the far-end current that flows in the other half.
        lines += [
            f"CSAMPLE n 0 {load['sample_pf']:.12e}",
            "EOUTB outb 0 out 0 -1",
            f"CFN n outb {load['feedback_pf']:.12e}",
            "ENB nb 0 n 0 -1",
            f"CFOUT out nb {load['feedback_pf']:.12e}",
        ]
        measures = [
            "let loop = -v(n)",
            "let loop_magnitude = mag(loop)",
            "let loop_phase = 180 / pi * cph(loop)",
            "meas ac crossover when loop_magnitude=1 fall=1",
            "meas ac phase find loop_phase when loop_magnitude=1 fall=1",
            "let phase_margin = 180 + phase",
            'echo "crossover = $&crossover"',
            'echo "phase_margin = $&phase_margin"',
        ]
    else:
        lines.append(f"CF out 0 {load['feedback_pf']:.12e}")
        measures = [
            "meas ac gain find vm(out) at=1",
            "meas ac ugf when vm(out)=1 fall=1",
            'echo "gain = $&gain"',
            'echo "ugf = $&ugf"',
        ]
    # N has no DC path, so we skip the operating point, which a linear deck with no DC source does not need.
    control = [".option noopac", ".control", "set num_threads=1", "ac dec 1000 1 3.16e10", *measures, ".endc", ".end"]
    title = "* OTA differential half circuit, " + ("loop opened at M1's gate" if loop else "open loop")
    return "\n".join([title, *lines, *control]) + "\n"


def measured(result, loop, folder, names):
    folder.mkdir()
    figures, output = simulate(half_circuit(result, loop), folder)
    assert set(names) <= set(figures), output
    return figures


def test_open_loop_against_ngspice(result, tmp_path):
    assert result.points[0] == NOMINAL
    figures = measured(result, False, tmp_path / "open", ("gain", "ugf"))
    assert figures["gain"] / result.figures["gain"][0] == pytest.approx(1, abs=0.01)
    assert figures["ugf"] / result.figures["ugf"][0] == pytest.approx(1, abs=0.01)
    assert result.figures["gain_db"][0] == pytest.approx(20 * math.log10(figures["gain"]), abs=0.09)


def test_loop_against_ngspice(result, tmp_path):
    figures = measured(result, True, tmp_path / "loop", ("crossover", "phase_margin"))
    assert figures["crossover"] / result.figures["crossover"][0] == pytest.approx(1, abs=0.01)
    # The tool and this run agreed within 0.012 deg at 0159882's sizes, so 0.1 deg leaves room for
    # the tool's 20 points a decade and still sees a phase margin read 1 deg off.
    assert figures["phase_margin"] == pytest.approx(float(result.figures["phase_margin"][0]), abs=0.1)


# supply current

def test_supply_current_by_hand(result):
    vdd = NOMINAL.vdd
    pullup = result.sizes["RU"]
    resistance = passives.resistance(pullup.type.rsplit("_", 1)[0], pullup.w, pullup.l, "tt", "nominal", 27)
    pulled = (vdd - float(result.operating.nodes["SU"][0])) / resistance
    doubled = 2 * sum(at(result, name, "ID") for name in ("M4", "M14", "MC4"))
    single = sum(at(result, name, "ID") for name in ("MB3", "MB4", "MB6", "MB8", "MB12"))
    # The pull-up carries about 0.25% of the total, so the limit is tighter than that.
    assert (doubled + single + pulled) / result.figures["current"][0] == pytest.approx(1, abs=0.0005)


# settling parts at the trim corner

def hand_settling(result, k, first):
    targets, load = result.design["targets"], result.design["load"]
    back, sample, output = (load[key] * 1e-12 for key in ("feedback_pf", "sample_pf", "load_pf"))
    gate = at(result, "M1", "CGG", k)
    cc, sense = float(result.operating.bias["Cc"][k]), float(result.operating.bias["CS"][k])
    second = at(result, "M14", "ID", k)
    node = output + back * (sample + gate) / (back + sample + gate) + cc + sense
    step = targets["reset_step_v"]
    return {
        "settle_reset": max(step * node / second, step * cc / first),
        "settle_load": (targets["load_step_v"] - step) * output / second,
    }


def test_slewing_parts_by_hand_at_trim_corner(result):
    k = result.points.index(TRIM)
    hand = hand_settling(result, k, min(at(result, "M1", "ID", k), at(result, "M6", "ID", k)))
    for key, value in hand.items():
        assert value / result.figures[key][k] == pytest.approx(1, abs=0.01), key


@pytest.mark.parametrize("weak, longer", [("input", "first stage"), ("branch", "first stage"), ("second", "output")])
def test_reset_slewing_takes_the_longer_part(result, weak, longer):
    # A stand-in with a tenth of the input device's, the cascode's or the second stage's current
    # makes that part of the reset slewing the longer one, in either order.
    k = result.points.index(TRIM)
    operating = result.operating
    stand_in = SimpleNamespace(devices=operating.devices, points=operating.points, bias={**operating.bias, weak: operating.bias[weak] / 10})
    found = slewing(result.design, stand_in)
    bias = stand_in.bias
    targets, load = result.design["targets"], result.design["load"]
    back, sample, output = (load[key] * 1e-12 for key in ("feedback_pf", "sample_pf", "load_pf"))
    gate = at(result, "M1", "CGG", k)
    cc, sense = float(operating.bias["Cc"][k]), float(operating.bias["CS"][k])
    node = output + back * (sample + gate) / (back + sample + gate) + cc + sense
    step = targets["reset_step_v"]
    first = step * cc / min(float(bias["input"][k]), float(bias["branch"][k]))
    second = step * node / float(bias["second"][k])
    assert (first > second) is (longer == "first stage")
    assert float(found["settle_reset"][k]) == pytest.approx(max(first, second), rel=0.01)
    assert float(found["settle_reset"][k]) > float(result.figures["settle_reset"][k])


# output swing

def device_value(result, k, name, quantity, vgs, vds, vsb):
    sized, point = result.sizes[name], result.points[k]
    return sized.count * lookup(sized.type, quantity, l=sized.l, vgs=vgs, vds=vds, vsb=vsb, corner=point.process, temp=point.temp)


def first_stage_resistance(result, k, level):
    """The cascode formula with M6 and M8 read through artsize.lookup at the Vds that a
    first-stage output level leaves them."""
    nodes = result.operating.nodes

    def cascode(name, vds):
        vgs, vsb = at(result, name, "VGS", k), at(result, name, "VSB", k)
        gm = device_value(result, k, name, "GM", vgs, vds, vsb) + device_value(result, k, name, "GMB", vgs, vds, vsb)
        return gm, 1 / device_value(result, k, name, "GDS", vgs, vds, vsb)

    gm6, ro6 = cascode("M6", float(nodes["X"][k]) - level)
    gm8, ro8 = cascode("M8", level - float(nodes["Y"][k]))
    up = ro6 + (1 + gm6 * ro6) / (at(result, "M1", "GDS", k) + at(result, "M4", "GDS", k))
    down = ro8 + (1 + gm8 * ro8) / at(result, "M10", "GDS", k)
    return up * down / (up + down)


def loop_gain_at(result, figures, k, level):
    """beta A at an output level: M14 at its bias gate voltage, M12 at the gate voltage that
    carries M14's current, and the first stage scaled by its output resistance there."""
    vdd = result.points[k].vdd
    vsg = float(result.operating.bias["vsg_output"][k])
    current = device_value(result, k, "M14", "ID", vsg, vdd - level, 0.0)
    vgs = brentq(lambda v: device_value(result, k, "M12", "ID", v, level, 0.0) - current, 0.2, 1.6, xtol=1e-9)
    load = device_value(result, k, "M14", "GDS", vsg, vdd - level, 0.0) + 1 / float(result.operating.bias["RS"][k])
    gm, gds = (device_value(result, k, "M12", quantity, vgs, level, 0.0) for quantity in ("GM", "GDS"))
    second = gm / (gds + load)
    resting = first_stage_resistance(result, k, float(result.operating.nodes["O1"][k]))
    first = float(figures["first_stage_gain"][k]) * first_stage_resistance(result, k, vgs) / resting
    return feedback_factor(result, k) * first * second


def check_edges(result, figures, k):
    """Each edge is at a search bound with beta A still over the 1% threshold there, or
    inside with beta A on the threshold; the swing is 4 times the nearer edge's distance."""
    vdd, vcmo = result.points[k].vdd, result.design["conditions"]["vcmo"]
    threshold = 1 / (0.01 + 1 / (feedback_factor(result, k) * float(figures["gain"][k])))
    upper, lower = float(figures["swing_upper"][k]), float(figures["swing_lower"][k])
    inside = []
    for edge, bound in ((upper, vdd - SWING_EDGE), (lower, SWING_EDGE)):
        ratio = loop_gain_at(result, figures, k, edge) / threshold
        if edge == pytest.approx(bound, abs=1e-9):
            assert ratio >= 1, f"beta A at the bound {edge:.3f} V is {ratio:.3f} of the threshold"
        else:
            assert ratio == pytest.approx(1, abs=0.02), f"beta A at the edge {edge:.3f} V"
            inside.append(edge)
    assert float(figures["swing"][k]) == pytest.approx(4 * min(upper - vcmo, vcmo - lower), abs=1e-9)
    return inside, upper - vcmo < vcmo - lower


def test_swing_edges_at_ss_0_c_1v4(result):
    # Both edges sit at the search bounds here, as they did at all 37 points when we printed
    # them, so beta A at each bound must be over the threshold.
    k = result.points.index(SWING_POINT)
    inside, _ = check_edges(result, result.figures, k)
    assert inside == []
    assert result.figures["swing_bound"][k]


def test_swing_edges_inside_bounds_with_weaker_first_stage(result):
    # A first stage 20 times weaker moves both edges inside the search bounds, with the
    # upper edge the nearer at ss, 0 C, 1.4 V, where the design's nominal point has the lower.
    weaker = dict(result.figures)
    for key in ("gain", "first_stage_gain"):
        weaker[key] = result.figures[key] / 20
    weaker.update(swing(result.design, result.operating, weaker))
    k = result.points.index(SWING_POINT)
    inside, upper_nearer = check_edges(result, weaker, k)
    assert len(inside) == 2
    assert upper_nearer
    assert not weaker["swing_bound"][k]
    _, nominal_upper_nearer = check_edges(result, result.figures, 0)
    assert not nominal_upper_nearer


# common-mode loop

def test_cmfb_phase_margin_by_hand(result):
    # Three poles after the Cc integrator: the CMFB diode node, the pair's drain node and the
    # second stage's output pole.
    ugf = float(result.figures["cmfb_ugf"][0])
    cc = float(result.operating.bias["Cc"][0])
    diode = at(result, "MC8", "GM") / (2 * math.pi * (
        at(result, "MC8", "CGG") + 2 * at(result, "M10", "CGG") + at(result, "MC8", "CDD") + at(result, "MC6", "CDD")))
    drain = (at(result, "MC6", "GM") + at(result, "MC6", "GMB")) / (2 * math.pi * (
        at(result, "MC1", "CDD") + at(result, "MC4", "CDD") + at(result, "MC6", "CGS")))
    first = at(result, "M12", "CGG") + at(result, "M6", "CDD") + at(result, "M8", "CDD")
    load = result.design["load"]
    back, sample = load["feedback_pf"] * 1e-12, load["sample_pf"] * 1e-12
    gate = at(result, "M1", "CGG")
    series = back * (sample + gate) / (back + sample + gate)
    second = load["load_pf"] * 1e-12 + series + at(result, "M12", "CDD") + at(result, "M14", "CDD") + float(result.operating.bias["CS"][0])
    output = at(result, "M12", "GM") * cc / (2 * math.pi * (first * second + cc * (first + second)))
    hand = 90 - math.degrees(math.atan(ugf / diode) + math.atan(ugf / drain) + math.atan(ugf / output))
    assert hand == pytest.approx(float(result.figures["cmfb_phase_margin"][0]), abs=0.5)
    assert 0 < hand < 90


def test_startup_injector_leak_by_lookup(result):
    # MS2's gate sits at the sense node SU; its current there, against the reference current.
    injector = result.sizes["MS2"]
    leak = injector.nf * injector.m * lookup(
        injector.type, "ID", l=injector.l, vgs=float(result.operating.nodes["SU"][0]),
        vds=float(result.operating.nodes["VP"][0]), vsb=0.0, corner="tt", temp=27,
    )
    assert leak / at(result, "MB1", "ID") == pytest.approx(float(result.operating.startup_fraction[0]), rel=0.01)
    assert float(result.operating.startup_fraction[0]) < 1e-3


def test_cmfb_unity_gain_frequency_by_hand(result):
    gain = at(result, "MC1", "GM") / 2 * at(result, "M10", "GM") / at(result, "MC8", "GM")
    hand = gain / (2 * math.pi * float(result.operating.bias["Cc"][0]))
    assert hand / result.figures["cmfb_ugf"][0] == pytest.approx(1, abs=0.005)


def test_output_common_mode_rises_when_m10_carries_more(result):
    # More current in M10 pulls O1 down, so M12 carries less and the outputs rise until the
    # CMFB pair takes the difference back.
    offset = result.figures["cmfb_offset"]
    excess = result.operating.offset_current
    assert np.any(excess > 0) and np.any(excess < 0)
    assert np.all(np.sign(offset) == np.sign(excess))
    operating = result.operating
    gain = at(result, "MC1", "GM") / 2 * at(result, "M10", "GM") / at(result, "MC8", "GM")
    for current in (1e-6, -1e-6):
        currents = np.full(len(operating.points), current)
        stand_in = SimpleNamespace(devices=operating.devices, bias=operating.bias, points=operating.points, offset_current=currents)
        found = cmfb_loop(result.design, stand_in, result.figures)["cmfb_offset"]
        assert found[0] == pytest.approx(current / gain, rel=0.005)


# phase-1 reset switch

def test_switch_on_resistance_by_hand_and_lookup(result):
    devices = result.operating.devices
    resistance = float(result.operating.switch_resistance["outputs"][0])
    assert 1 / (at(result, "MR1N", "GDS") + at(result, "MR1P", "GDS")) == pytest.approx(resistance, rel=1e-12)
    nmos, pmos = result.sizes["MR1N"], result.sizes["MR1P"]
    assert nmos.count == pmos.count
    vdd, vcmo = NOMINAL.vdd, result.design["conditions"]["vcmo"]
    # The NMOS gate is at VDD and the PMOS gate at 0, with both ends at VCMO.
    conductance = (
        lookup(nmos.type, "GDS", l=nmos.l, vgs=vdd - vcmo, vds=0.0, vsb=vcmo)
        + lookup(pmos.type, "GDS", l=pmos.l, vgs=vcmo, vds=0.0, vsb=vdd - vcmo)
    )
    assert (1 / conductance / nmos.count) / resistance == pytest.approx(1, abs=0.01)
    assert float(devices["MR1N"]["VDS"][0]) == float(devices["MR1P"]["VDS"][0]) == 0.0


# the common-mode loops, against the transistor netlist

def common_mode_step(netlist, folder):
    """A 20 mV VCMO step at 10 ns in the closed capacitive loop at tt, 27 C, 1.5 V, on the OTA's
    netlist: the output common mode before the step, at its peak, when it peaks and 200 ns
    after the step."""
    return simulate(f"""* common-mode step in the closed loop
.lib {MODELS} tt
.include {netlist}
.option wnflag=1
.temp 27
vsupply vdd 0 1.5
vcmo vcmo 0 pwl(0 0.7 10n 0.7 10.01n 0.72)
vcmi cm 0 0.95
xota inp inn outp outn vcmo 0 vdd vdd 0 ota
cload_p outp 0 2p
cload_n outn 0 2p
cback_p outp inn 1p
cback_n outn inp 1p
csample_p inp 0 1p
csample_n inn 0 1p
rbias_p inp cm 1e9
rbias_n inn cm 1e9
.control
set num_threads=1
tran 20p 210n 0 20p
let common = (v(outp) + v(outn)) / 2
meas tran before find common at=9n
meas tran peak max common from=10n to=60n
meas tran peak_time when common=peak
meas tran after find common at=210n
echo "before = $&before"
echo "peak = $&peak"
echo "peak_time = $&peak_time"
echo "after = $&after"
.endc
.end
""", folder)


def test_common_mode_step_against_the_netlist(result, tmp_path):
    """The prediction's common-mode step at tt against ngspice on the OTA's netlist, the second
    method of design review finding 26. The run at 0159882's sizes gave an overshoot of 9.3%
    predicted and 11.0% simulated, each peaking 10.0 and 10.3 ns after the step."""
    figures, log = common_mode_step(ROOT / "build/netlists/ota.spice", tmp_path)
    step = figures["after"] - figures["before"]
    assert 0.018 < step < 0.022, log
    simulated = (figures["peak"] - figures["before"]) / step - 1
    assert float(result.figures["cm_overshoot"][0]) == pytest.approx(simulated, abs=0.03), log
    assert float(result.figures["cm_peak_time"][0]) == pytest.approx(figures["peak_time"] - 10e-9, rel=0.1), log


# the common-mode half circuit's elements

def test_common_mode_circuit_holds_the_design_elements(result):
    """The elements between nodes that no device joins are the design's capacitors and the
    kit's resistors, and the input node holds Cs and Cf beside M1's gate."""
    net = prediction._common_mode_circuit(result.design, result.operating, nominal_only=True)
    load, bias = result.design["load"], result.operating.bias
    index = net.index
    capacitance, conductance = net.capacitance_matrix[0], net.conductance_matrix[0]
    assert -capacitance[index["N"], index["OUT"]] == pytest.approx(load["feedback_pf"] * 1e-12, rel=1e-9)
    own = capacitance[index["N"], index["N"]] - at(result, "M1", "CGG") - load["feedback_pf"] * 1e-12
    assert own == pytest.approx(load["sample_pf"] * 1e-12, rel=1e-6)
    assert -capacitance[index["MID"], index["OUT"]] == pytest.approx(float(bias["Cc"][0]), rel=1e-9)
    assert -conductance[index["O1"], index["MID"]] == pytest.approx(1 / float(bias["Rz"][0]), rel=1e-9)
    assert -conductance[index["OUT"], index["SENSE"]] == pytest.approx(1 / float(bias["RS"][0]), rel=1e-9)
    assert -capacitance[index["OUT"], index["SENSE"]] == pytest.approx(float(bias["CS"][0]), rel=1e-9)


# the first stage's output resistance

def test_first_stage_resistance_by_hand(result):
    """Each cascode multiplies the resistance below it by its own gain, (gm + gmb) ro, and the
    two sides are in parallel. The hand formula drops the terms of order 1 / (gm ro), about
    8% for the PMOS cascode at L = 0.5 um."""
    operating = result.operating
    found = float(prediction._first_stage_resistance(operating, operating.nodes["O1"])[0])

    def gain(name):
        return (at(result, name, "GM") + at(result, name, "GMB")) / at(result, name, "GDS")

    up = gain("M6") / (at(result, "M1", "GDS") + at(result, "M4", "GDS"))
    down = gain("M8") / at(result, "M10", "GDS")
    assert found == pytest.approx(up * down / (up + down), rel=0.12)


def test_swing_search_refuses_a_loop_gain_that_is_not_a_number(result, monkeypatch):
    def resistance(operating, level):
        """Positive at rest and negative away from it, as a cascode term of the wrong sign gives."""
        return (1e6 if level is operating.nodes["O1"] else -1e6) + 0 * np.asarray(level)

    monkeypatch.setattr(prediction, "_first_stage_resistance", resistance)
    with pytest.raises(prediction.SwingError, match="not a positive number"):
        swing(result.design, result.operating, result.figures)
