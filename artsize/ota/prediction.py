import math
from typing import NamedTuple

import numpy as np

from artsize.operating import PER_FINGER, solve
from artsize.ota.operating_point import SizingError
from artsize.ota.topology import topology
from artsize.smallsignal import Network, crossing

# 1 Hz for the DC gain, then 20 points a decade from 10 kHz. Between 1 Hz and 10 kHz only the
# dominant pole turns the phase, by less than 90 degrees, so the phase still unwraps from DC.
FREQUENCIES = np.concatenate(([1.0], np.logspace(4, 10.5, 131)))
SWING_GAIN_ERROR = 0.01
# Output levels closer to a rail than this are not searched, and an edge found there is reported at it.
SWING_EDGE = 0.1


class SwingError(SizingError):
    pass


class Feedback(NamedTuple):
    beta: float
    series: float
    input_share: float


def feedback(load, gate=0.0):
    """Phase 2's capacitive network with the OTA's input capacitance gate, in F: the feedback
    factor, the capacitance the network puts on each output, and the share of a step at Cs's
    far plate that first reaches the OTA's input."""
    sample, back = load["sample_pf"] * 1e-12, load["feedback_pf"] * 1e-12
    total = back + sample + gate
    return Feedback(back / total, back * (sample + gate) / total, sample / total)


# The differential half circuit's nodes by the description's nets. Every other net is a
# small-signal ground in the differential mode, and a net of the other side is a mirror image.
HALF = {"X": "X", "O1": "O1", "Y": "Y", "OUT": "OUT", "OUTP": "OUT", "OUTN": "-OUT", "O1P": "O1", "O1N": "-O1"}
# The reset switches are off in phase 2, where the loop works.
SWITCH_NODES = {"MR1N": "OUT", "MR1P": "OUT", "MR2N": "O1", "MR2P": "O1"}
# The closed loop's small step and the common-mode step are integrated in 40 ps steps, over
# 80 ns and 200 ns.
SETTLE_STEP = 40e-12
SETTLE_STEPS = 2000
CM_STEP = 40e-12
CM_STEPS = 5000


def _off_switch(operating, name, node):
    """A reset switch as phase 2 has it, its channel at the node with no Vds. Its gate sits as
    far past its source as the node is from the gate's rail, below the tables' Vgs range and
    orders of magnitude further off than at Vgs = 0, so we take its capacitances at Vgs = 0
    and leave its conductances out, which at Vgs = 0 would halve the gain at fs, 85 C."""
    size = operating.sizes[name]
    level = operating.nodes[node]
    vsb = level if operating.finger(name).device.polarity == "n" else operating.vdd - level
    point = operating.finger(name).at(0 * level, 0 * level, vsb)
    point = {key: value * (1 if key in PER_FINGER else size.count) for key, value in point.items()}
    for key in ("GM", "GDS", "GMB"):
        point[key] = 0 * point[key]
    return point


def phase_two_devices(operating):
    """Every device's small-signal values as phase 2 has them, with the reset switches off."""
    devices = dict(operating.devices)
    for name, node in SWITCH_NODES.items():
        if name in devices:
            devices[name] = _off_switch(operating, name, node)
    return devices


def _half_circuit(design, operating, fixture, nominal_only=False, estimate=False):
    """The differential half circuit of the OTA, every device at its own operating point with
    its four-terminal matrices, and every passive at its kit value. The fixture is "open" for
    the open-loop gain, "return" for the loop's return ratio at the design's feedback network
    and "closed" for the closed loop driven through Cs. With estimate, the devices are the
    sizing's first-order ones and the reset switches are left out."""
    points = 1 if nominal_only else len(operating.points)
    devices = {name: {key: np.asarray(value)[:points] for key, value in values.items()}
         for name, values in phase_two_devices(operating).items()}
    bias = {key: np.asarray(value)[:points] for key, value in operating.bias.items() if np.ndim(value)}
    net = Network(["X", "O1", "MID", "OUT", "Y", "N"], points)
    # For the return ratio the loop is opened at the input pair's transconductance, which sees
    # the unit source, while its gate node N carries the pair's capacitances and the feedback network.
    nets = dict(HALF, INP="in" if fixture == "open" else "N")
    control = "in" if fixture in ("open", "return") else None
    for device in topology(design):
        terminals = [nets.get(name, "0") for name in (device.drain, device.gate, device.source, device.body)]
        if all(terminal == "0" for terminal in terminals) or (estimate and device.name in SWITCH_NODES):
            continue
        stamp = net.estimate if estimate else net.device
        stamp(*terminals, devices[device.name], control=control if device.gate == "INP" else None)
    net.conductance("O1", "MID", 1 / bias["Rz"])
    net.capacitance("MID", "OUT", bias["Cc"])
    net.conductance("OUT", "0", 1 / bias["RS"])
    net.capacitance("OUT", "0", bias["CS"])
    ones = np.ones(points)
    net.capacitance("OUT", "0", design["load"]["load_pf"] * 1e-12 * ones)
    back = design["load"]["feedback_pf"] * 1e-12 * ones
    if fixture == "open":
        net.capacitance("OUT", "0", back)
        net.capacitance("N", "0", 1e-15 * ones)
        return net
    net.capacitance("N", "in" if fixture == "closed" else "0", design["load"]["sample_pf"] * 1e-12 * ones)
    net.inverted_capacitance("N", "OUT", back)
    net.inverted_capacitance("OUT", "N", back)
    return net


def fold_pole(design, operating, nominal_only=False):
    """The fold node's pole, the PMOS cascode's transconductance over every capacitance on the
    node, junctions included, as the half circuit of the return ratio holds them."""
    net = _half_circuit(design, operating, "return", nominal_only=nominal_only)
    node = net.index["X"]
    points = net.capacitance_matrix.shape[0]
    return np.asarray(operating.devices["M6"]["GM"])[:points] / (2 * math.pi * net.capacitance_matrix[:, node, node])


def linear_settling(design, operating, nominal_only=False, estimate=False):
    """The time the closed loop takes to settle to the design's error after a small step of its
    drive, from its own step response, so that a pole and zero close together count too. NaN
    where it has not settled by the end of the record."""
    net = _half_circuit(design, operating, "closed", nominal_only=nominal_only, estimate=estimate)
    response = net.step(SETTLE_STEP, SETTLE_STEPS)[..., net.index["OUT"]]
    final = np.real(net.voltage(net.solve([1.0]), "OUT")[:, 0])
    error = design["targets"]["settle_error"]
    outside = np.abs(response - final[:, None]) > error * np.abs(final[:, None])
    last = np.where(outside.any(axis=1), outside.shape[1] - 1 - np.argmax(outside[:, ::-1], axis=1), -1)
    found = (last + 1) * SETTLE_STEP
    return np.where(outside[:, -1], np.nan, found)


# The common-mode half circuit's nodes. The sides' nets are one node each, and the shared nets of
# the tail, the sense, the CMFB amplifier and the bias are nodes of their own, since the common
# mode moves the bias lines too. Only the rails, the clocks and the references are grounds.
COMMON = {"X": "X", "O1": "O1", "Y": "Y", "OUT": "OUT", "OUTP": "OUT", "OUTN": "~OUT", "O1P": "O1", "O1N": "~O1",
          "INP": "N", "T": "T", "SENSE": "SENSE", "S": "S", "D": "D", "D2": "D2", "VCMFB": "VCMFB", "VCMFB2": "VCMFB2",
          "VA": "VA", "VP": "VP", "VR": "VR", "VBPC": "VBPC", "ZP": "ZP", "VBNC": "VBNC", "ZN": "ZN", "VPO": "VPO", "SU": "SU"}
SIDE = {"X", "O1", "Y", "OUT", "N"}


def _common_mode_circuit(design, operating, nominal_only=False):
    """The common-mode half circuit of the OTA in the closed capacitive loop, with the CMFB
    amplifier. A device on a side's node is stamped whole, and a device whose every node is
    shared (the tail, the CMFB amplifier) at half its value, since the two halves share it.
    The unit source drives VCMO, the gate of MC2."""
    points = 1 if nominal_only else len(operating.points)
    devices = {name: {key: np.asarray(value)[:points] for key, value in values.items()}
         for name, values in phase_two_devices(operating).items()}
    bias = {key: np.asarray(value)[:points] for key, value in operating.bias.items() if np.ndim(value)}
    nets = dict(COMMON, VCMO="in")
    stamps = []
    for device in topology(design):
        members = [(device.drain, device.gate, device.source, device.body)]
        if device.partner_nets:
            members.append(device.partner_nets)
        for names in members:
            terminals = [nets.get(net_name, "0") for net_name in names]
            if any(terminal not in ("0", "in") for terminal in terminals):
                shared = not any(terminal.lstrip("~") in SIDE for terminal in terminals)
                stamps.append((terminals, devices[device.name], 0.5 if shared else 1.0))
    # Only the nodes that a device touches, so that a CMFB without some branch leaves no empty row.
    touched = {terminal.lstrip("~") for terminals, _, _ in stamps for terminal in terminals} - {"0", "in"}
    net = Network(sorted(touched | {"MID", "OUT", "N", "SENSE", "VR", "SU"}), points)
    for terminals, point, scale in stamps:
        net.device(*terminals, point, scale=scale)
    load = design["load"]
    ones = np.ones(points)
    net.conductance("O1", "MID", 1 / bias["Rz"])
    net.capacitance("MID", "OUT", bias["Cc"])
    net.conductance("OUT", "SENSE", 1 / bias["RS"])
    net.capacitance("OUT", "SENSE", bias["CS"])
    net.capacitance("OUT", "0", load["load_pf"] * 1e-12 * ones)
    net.capacitance("N", "0", load["sample_pf"] * 1e-12 * ones)
    net.capacitance("N", "OUT", load["feedback_pf"] * 1e-12 * ones)
    # The reference resistor and the start-up pull-up are shared, so half of each.
    net.conductance("VR", "0", 0.5 / bias["RB"])
    net.conductance("SU", "0", 0.5 / operating.resistance("RU")[:points])
    return net


def common_mode(design, operating, nominal_only=False):
    """Every common-mode loop at once, by a step of VCMO in the closed capacitive loop: the
    output common mode's overshoot over its value 200 ns after the step, and the time of its
    peak. A return ratio taken at the CMFB path alone would leave the positive loop through
    the feedback capacitors, the input pair and the tail closed."""
    net = _common_mode_circuit(design, operating, nominal_only)
    time = np.arange(1, CM_STEPS + 1) * CM_STEP
    response = net.step(CM_STEP, CM_STEPS)[..., net.index["OUT"]]
    peak = np.argmax(response, axis=1)
    return {"cm_overshoot": response.max(axis=1) / response[:, -1] - 1, "cm_peak_time": time[peak]}


def small_signal(design, operating, nominal_only=False, estimate=False):
    """Open-loop gain, unity-gain frequency, first-stage gain, and the loop's crossover and
    phase margin at the design's feedback network, at every point or at the first alone.
    estimate takes the sizing's first-order devices, which choose the currents."""
    open_loop = _half_circuit(design, operating, "open", nominal_only=nominal_only, estimate=estimate)
    solution = open_loop.solve(FREQUENCIES)
    gain = open_loop.voltage(solution, "OUT")
    first = np.abs(open_loop.voltage(solution, "O1")[:, 0])
    ugf, _ = crossing(FREQUENCIES, gain)
    closed = _half_circuit(design, operating, "return", nominal_only=nominal_only, estimate=estimate)
    loop_gain = -closed.voltage(closed.solve(FREQUENCIES), "N")
    crossover, phase = crossing(FREQUENCIES, loop_gain)
    return {
        "gain": np.abs(gain[:, 0]),
        "first_stage_gain": first,
        "ugf": ugf,
        "loop_gain": np.abs(loop_gain[:, 0]),
        "crossover": crossover,
        "phase_margin": 180 + phase,
    }


def cmfb_loop(design, operating, figures):
    """First-order estimate of the common-mode loop: its unity-gain frequency with Cc as the
    integrator, and its phase margin from the CMFB diode node, the pair's drain node and the
    output pole."""
    devices = operating.devices
    cc = operating.bias["Cc"]
    if design["cmfb"]["load"] != "folded":
        nan = np.full(len(operating.points), np.nan)
        return {"cmfb_ugf": nan, "cmfb_phase_margin": nan, "cmfb_offset": nan}
    gain = devices["MC1"]["GM"] / 2 * devices["M10"]["GM"] / devices["MC8"]["GM"]
    ugf = gain / (2 * math.pi * cc)
    diode_node = devices["MC8"]["CGG"] + 2 * devices["M10"]["CGG"] + devices["MC8"]["CDD"] + devices["MC6"]["CDD"]
    diode_pole = devices["MC8"]["GM"] / (2 * math.pi * diode_node)
    drain_node = devices["MC1"]["CDD"] + devices["MC4"]["CDD"] + devices["MC6"]["CGS"]
    drain_pole = (devices["MC6"]["GM"] + devices["MC6"]["GMB"]) / (2 * math.pi * drain_node)
    # Output pole of the Miller pair: gm12 Cc / (C1 C2 + Cc (C1 + C2)).
    first = devices["M12"]["CGG"] + devices["M6"]["CDD"] + devices["M8"]["CDD"]
    series = feedback(design["load"], operating.devices["M1"]["CGG"]).series
    second = design["load"]["load_pf"] * 1e-12 + series + devices["M12"]["CDD"] + devices["M14"]["CDD"] + operating.bias["CS"]
    output_pole = devices["M12"]["GM"] * cc / (2 * math.pi * (first * second + cc * (first + second)))
    margin = 90 - np.degrees(np.arctan(ugf / diode_pole) + np.arctan(ugf / drain_pole) + np.arctan(ugf / output_pole))
    # M10's current at the CMFB diode's gate voltage differs a little from the branch current;
    # the loop takes that up by moving the output common mode this far.
    offset = operating.offset_current / gain
    return {"cmfb_ugf": ugf, "cmfb_phase_margin": margin, "cmfb_offset": offset}


def _first_stage_resistance(operating, first_output):
    """The first stage's output resistance by the cascode formula, with M6 and M8 read at the
    Vds that a first-stage output level leaves them."""
    devices = operating.devices
    fold, lower = operating.nodes["X"], operating.nodes["Y"]
    upper6 = operating.finger("M6").at(devices["M6"]["VGS"], np.clip(fold - first_output, 0.0, 1.6), devices["M6"]["VSB"])
    lower8 = operating.finger("M8").at(devices["M8"]["VGS"], np.clip(first_output - lower, 0.0, 1.6), devices["M8"]["VSB"])
    count6, count8 = operating.sizes["M6"].count, operating.sizes["M8"].count
    below = devices["M1"]["GDS"] + (devices["M4"]["GDS"] if "M4" in devices else 0.0)
    r6 = 1 / (upper6["GDS"] * count6)
    r8 = 1 / (lower8["GDS"] * count8)
    up = r6 + (1 + (upper6["GM"] + upper6["GMB"]) * count6 * r6) / below
    down = r8 + (1 + (lower8["GM"] + lower8["GMB"]) * count8 * r8) / devices["M10"]["GDS"]
    return up * down / (up + down)


def swing(design, operating, figures):
    """Differential output swing in which the closed-loop gain stays within 1% of its
    small-signal value. At each output level the second stage's gain is read from M12 and
    M14 there, and the first stage's gain is scaled by its cascode output resistance at the
    first-stage output level that M12 then needs."""
    vdd = operating.vdd
    vcmo = design["conditions"]["vcmo"]
    beta = feedback(design["load"], operating.devices["M1"]["CGG"]).beta
    loop0 = beta * figures["gain"]
    threshold = 1 / (SWING_GAIN_ERROR + 1 / loop0)
    vsg = operating.bias["vsg_output"]
    sense = operating.bias["RS"]
    resting = _first_stage_resistance(operating, operating.nodes["O1"])

    def residual(level):
        current = operating.current("M14", vsg, vdd - level, 0.0, check=False)
        vgs = operating.vgs("M12", current, level, 0.0, check=False)
        point = operating.finger("M12").at(vgs, level, 0.0)
        count = operating.sizes["M12"].count
        load = operating.finger("M14").at(vsg, vdd - level, 0.0)["GDS"] * operating.sizes["M14"].count
        second = point["GM"] * count / (point["GDS"] * count + load + 1 / sense)
        first = figures["first_stage_gain"] * _first_stage_resistance(operating, vgs) / resting
        ratio = beta * first * second / threshold
        if not np.all(np.isfinite(ratio) & (ratio > 0)):
            k = int(np.argmax(~(np.isfinite(ratio) & (ratio > 0))))
            raise SwingError(f"the swing search finds a loop gain of {ratio[k]:.3g} times its threshold at an output level "
                             f"of {level[k]:.3f} V at {operating.points[k].name}, which is not a positive number")
        return np.log(ratio)

    bottom = np.full(len(vdd), SWING_EDGE)
    middle = vcmo + 0 * vdd
    top = vdd - SWING_EDGE
    edges = []
    for low, high, far in ((middle, top, top), (bottom, middle, bottom)):
        reaches = residual(far) > 0

        def bracketed(level, reaches=reaches, low=low, high=high):
            return np.where(reaches, level - (low + high) / 2, residual(level))

        edge = solve(bracketed, low, high, tolerance=1e-5, what="output swing edge")
        edges.append(np.where(reaches, far, edge))
    upper, lower = edges
    half = np.minimum(upper - vcmo, vcmo - lower)
    bound = np.where(upper - vcmo <= vcmo - lower, upper >= top - 1e-9, lower <= bottom + 1e-9)
    return {"swing_upper": upper, "swing_lower": lower, "swing": 4 * half, "swing_bound": bound}


def slewing(design, operating):
    """Slewing of the output by the reset step, and of the next stage's load by the rest of its
    swing, in seconds. The first stage slews Cc on each side with the smaller of its input
    device's current and its cascode's, since a cascode with less than the input device's
    current turns off."""
    targets = design["targets"]
    series = feedback(design["load"], operating.devices["M1"]["CGG"]).series
    load = design["load"]["load_pf"] * 1e-12
    output = load + series + operating.bias["Cc"] + operating.bias["CS"]
    pull_up = operating.bias["second"]
    first = np.minimum(operating.bias["input"], operating.bias["branch"])
    reset_step = targets["reset_step_v"]
    reset = np.maximum(reset_step * output / pull_up, reset_step * operating.bias["Cc"] / first)
    extra = (targets["load_step_v"] - reset_step) * load / pull_up
    return {"settle_reset": reset, "settle_load": extra}


def settling(design, operating, estimate=False):
    """Settling time of a full-scale residue from the phase-1 reset: linear settling of the
    closed loop to the stated error and the two slewing parts, each in seconds."""
    figures = {"settle_linear": linear_settling(design, operating, estimate=estimate)}
    figures.update(slewing(design, operating))
    figures["settle"] = figures["settle_linear"] + figures["settle_reset"] + figures["settle_load"]
    return figures


def predict(design, operating, settling_only=False, estimate=False):
    figures = small_signal(design, operating, estimate=estimate)
    figures.update(settling(design, operating, estimate=estimate))
    if settling_only:
        return figures
    figures.update(cmfb_loop(design, operating, figures))
    figures.update(common_mode(design, operating))
    figures.update(swing(design, operating, figures))
    figures["fold_pole"] = fold_pole(design, operating)
    figures["current"] = operating.supply_current
    figures["gain_db"] = 20 * np.log10(figures["gain"])
    return figures
