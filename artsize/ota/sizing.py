import math
from typing import NamedTuple

import numpy as np

from artsize import passives
from artsize.circuit import HEADROOM, RESISTOR_WIDTH, Point, Size, headroom_points, signoff_points
from artsize.operating import fingers
from artsize.ota.operating_point import NO_ROOM, HeadroomError, Operating, SizingError
from artsize.ota.prediction import feedback, predict, small_signal
from artsize.ota.topology import NOT_SATURATED, topology
from artsize.tables import folder_key

PASSES = 8
UGF_TOLERANCE = 0.02
# Largest difference between M10's current and the branch current, as a fraction of it,
# that a sizing pass may leave for the CMFB loop to take up.
CMFB_TOLERANCE = 0.05
SETTLE_STEPS = 10
# The fold node's pole is held at least this many times above the loop crossover at every
# sign-off point, and the cascode current at least this many times the input device's at
# every point, so that a full-scale step never turns a cascode off.
FOLD_POLE_RATIO = 3.0
CASCODE_RATIO = 1.2
# The settling search stops once a passing unity-gain frequency factor is within this ratio of
# the greatest failing one, or uses this share of the budget. It aims a little inside the budget.
SCALE_TOLERANCE = 1.02
SETTLE_USE = 0.97
SETTLE_AIM = 0.985
TRIM_CORNER = ("ff", 0, "high")

# First guesses of each device's Vds and Vsb, for the first pass only. Later passes read
# every device's own Vds and Vsb from the operating point of the pass before.
FIRST_GUESS = {
    "M1": (0.8, 0.25), "M3": (0.25, 0.0), "M4": (0.3, 0.0), "M6": (0.4, 0.3), "M8": (0.35, 0.3), "M10": (0.3, 0.0),
    "M12": (0.7, 0.0), "M14": (0.8, 0.0), "MC1": (0.3, 0.8), "MC3": (0.8, 0.0), "MC4": (0.3, 0.0), "MC6": (0.5, 0.3),
    "MC8": (0.5, 0.0), "MB1": (0.5, 0.0), "MB3": (0.9, 0.0), "MB4": (0.5, 0.0), "MB5": (0.7, 0.0), "MB7": (0.5, 0.3),
    "MB8": (0.6, 0.0), "MB9": (0.6, 0.3), "MB11": (0.8, 0.0), "MB12": (0.6, 0.0),
}
DIODES = {"MC8", "MB1", "MB4", "MB7", "MB9", "MB12"}


def nominal_point(design):
    conditions = design["conditions"]
    temp = conditions["temp"]
    return Point("tt", int(temp) if float(temp).is_integer() else temp, conditions["vdd"])


def currents(design, parasitics, bandwidth=1.0):
    """Branch currents from the bandwidth, stability and CMFB targets, in A. The bandwidth
    factor scales the unity-gain frequency that gm1 and gm12 are sized for."""
    targets, load = design["targets"], design["load"]
    groups = design.groups
    cc = design["compensation"]["cc_pf"] * 1e-12
    ugf = targets["ugf_mhz"] * 1e6 * bandwidth
    gm1 = 2 * math.pi * ugf * cc
    input_current = gm1 / groups["input_pair"].gm_id
    folded = design["first_stage"]["topology"] == "folded_cascode"
    branch = design["first_stage"]["fold_ratio"] * input_current if folded else input_current
    network = feedback(load, parasitics.get("input", 0.0))
    beta = network.beta
    effective_load = load["load_pf"] * 1e-12 + network.series + parasitics.get("output", 0.0)
    gm12 = 2 * math.pi * targets["second_pole_ratio"] * beta * ugf * effective_load
    second = gm12 / groups["second_stage"].gm_id
    ratio = design["cmfb"]["mirror_ratio"]
    gm_pair = 2 * 2 * math.pi * targets["cmfb_ugf_ratio"] * ugf * cc / ratio
    pair = gm_pair / groups["cmfb_pair"].gm_id
    return {
        "gm1": gm1, "input": input_current, "branch": branch, "beta": beta, "effective_load": effective_load,
        "gm12": gm12, "second": second,
        "rz": design["compensation"]["rz_ratio"] * (effective_load + cc) / (gm12 * cc),
        "cmfb_folded": branch / ratio, "cmfb_pair": pair,
        "reference": design["bias"]["reference_ua"] * 1e-6, "cascode_bias": design["bias"]["cascode_bias_ua"] * 1e-6,
    }


def _device_currents(design, flows):
    folded = design["first_stage"]["topology"] == "folded_cascode"
    table = {
        "M1": flows["input"], "M3": 2 * flows["input"], "M6": flows["branch"], "M8": flows["branch"],
        "M10": flows["branch"], "M12": flows["second"], "M14": flows["second"],
        "MC1": flows["cmfb_pair"], "MC3": 2 * flows["cmfb_pair"], "MB1": flows["reference"], "MB3": flows["reference"],
        "MB4": flows["reference"], "MB11": flows["reference"], "MB12": flows["reference"],
    }
    if folded:
        table["M4"] = flows["input"] + flows["branch"]
    if design["cmfb"]["load"] == "folded":
        table.update(MC4=flows["cmfb_pair"] + flows["cmfb_folded"], MC6=flows["cmfb_folded"], MC8=flows["cmfb_folded"])
    else:
        table["MC4"] = flows["cmfb_pair"]
    return table


_densities = {}


def density(kind, l, gm_id, vds, vsb, point, folder=None):
    """Vgs and finger current at a gm/ID, with Vds and Vsb rounded to 10 mV, so that later
    passes, whose voltages barely move, reuse the lookups of the pass before."""
    vds, vsb = round(vds, 2), round(vsb, 2)
    key = (kind, l, gm_id, vds, vsb, point.process, point.temp, folder_key(folder))
    if key not in _densities:
        vgs, per_finger = fingers(kind, l, [(point.process, point.temp)], folder).density(gm_id, vds, vsb)
        _densities[key] = float(vgs[0]), float(per_finger[0])
    return _densities[key]


def _fingers_for(design, name, group, current, vds, vsb, point, folder=None):
    diode = name in DIODES or (name == "MC4" and design["cmfb"]["load"] == "mirror")
    for _ in range(3 if diode else 1):
        vgs, per_finger = density(group.type, group.l, group.gm_id, vds, vsb, point, folder)
        if diode:
            if vgs < NO_ROOM:
                raise HeadroomError(name, f"{name} is a diode whose Vgs at gm/ID {group.gm_id:g} is {vgs * 1000:.0f} mV, so it has no Vds")
            vds = vgs
    exact = current / per_finger
    multiple = group.finger_multiple
    return max(multiple, int(round(exact / multiple)) * multiple)


def _resistor(kind_name, ohms, point):
    kind = kind_name.rsplit("_", 1)[0]
    width = RESISTOR_WIDTH[kind_name]
    length = passives.resistor_length(kind, width, ohms, point.process, "nominal", point.temp)
    return Size(kind_name, length, 1, 1, width)


def _capacitor(farads, units):
    side = passives.square_side(farads, units)
    return Size("cap_mim_m3_1", side, 1, units, side)


# Mirror outputs, and the gate voltage each sees from the diode that sets it.
MIRRORS = {
    "VA": (("M3", "MC3", "MB5", "MB11"), lambda operating: float(operating.nodes["VA"][0])),
    "VP": (("M4", "MC4", "MB3", "MB8"), lambda operating: float(operating.bias["vsg"][0])),
    "VPO": (("M14",), lambda operating: float(operating.bias["vsg_output"][0])),
}
gates = {name: gate for names, gate in MIRRORS.values() for name in names}


def _mirror_fingers(group, current, vgs, vds, vsb, point, folder=None):
    """Fingers of a mirror output that carries the current at the gate voltage its diode
    sets, at its own Vds and Vsb, so that each branch gets the current it was sized for."""
    per_finger = float(fingers(group.type, group.l, [(point.process, point.temp)], folder).current(vgs, vds, vsb)[0][0])
    return max(1, int(round(current / per_finger)))


def assign(design, flows, previous, point, switch_fingers, pair=None, folder=None):
    """Every device's size for the branch currents, at each device's Vds and Vsb in the
    previous operating point, or at the first guesses.

    The input pair's finger count is rounded to a coarse multiple, so once a pass has set
    it (pair), later passes keep it and move only the currents; otherwise the rounding and
    the bandwidth correction can chase each other."""
    groups = design.groups
    names = {device.name: (device.partner, device.group) for device in topology(design)}
    sizes = {}

    def bias_of(name):
        if previous is None:
            return FIRST_GUESS[name]
        device = previous.devices[name]
        return float(np.clip(device["VDS"][0], 0.02, 1.6)), float(device["VSB"][0])

    def sized(name, group, current):
        vds, vsb = bias_of(name)
        if previous is not None and name in gates:
            return Size(group.type, group.l, _mirror_fingers(group, current, gates[name](previous), vds, vsb, point, folder))
        return Size(group.type, group.l, _fingers_for(design, name, group, current, vds, vsb, point, folder))

    for name, current in _device_currents(design, flows).items():
        group = groups[names[name][1]]
        if name == "M1" and pair is not None:
            sizes[name] = Size(group.type, group.l, pair)
            continue
        sizes[name] = sized(name, group, current)
    if design["cmfb"]["load"] == "folded" and previous is not None:
        # MC8 is rounded to whole fingers, so its current is set to what it carries at the
        # gate voltage M10 needs, and MC4 and MC6 follow; otherwise the rounding of a
        # two-finger diode would move the output common mode by tens of mV.
        pair = [(point.process, point.temp)]
        load, diode = sizes["M10"], sizes["MC8"]
        lower = float(previous.nodes["Y"][0])
        # The branch current is what the fold sources leave over the input devices in that
        # operating point, which the mirrors set a few percent off the sized value.
        branch = float(previous.bias["branch"][0])
        control = float(fingers(load.type, load.l, pair, folder).vgs(branch / load.count, lower, 0.0, guess=0.6)[0])
        folded = diode.count * float(fingers(diode.type, diode.l, pair, folder).current(control, control, 0.0)[0][0])
        for name, current in (("MC4", flows["cmfb_pair"] + folded), ("MC6", folded)):
            sizes[name] = sized(name, groups[names[name][1]], current)
    reference = groups["nmos_source"]
    sizes["MB2"] = Size(reference.type, reference.l, max(1, round(design["bias"]["reference_ratio"] * sizes["MB1"].nf)))
    sizes.update(_cascode_bias(design, flows, point, sized, bias_of, folder))
    for name, group in (("MS1", "startup_sense"), ("MS2", "startup_injector")):
        sizes[name] = Size(groups[group].type, groups[group].l, groups[group].fingers)
    for name, group in (("MR1N", "switch_n"), ("MR1P", "switch_p"), ("MR2N", "switch_n"), ("MR2P", "switch_p")):
        sizes[name] = Size(groups[group].type, groups[group].l, switch_fingers)
    for name, (partner, _) in names.items():
        if partner:
            sizes[partner] = sizes[name]
    first = sizes["M1"]
    sizes["MD"] = Size(first.type, first.l, 4)
    compensation = design["compensation"]
    sizes["Cc"] = _capacitor(compensation["cc_pf"] * 1e-12, int(compensation["cc_units"]))
    sizes["Rz"] = _resistor(compensation["rz_resistor"], flows["rz"], point)
    sizes["RB"] = _resistor(design["bias"]["reference_resistor"], _reference_resistance(design, sizes, point, folder), point)
    cmfb = design["cmfb"]
    sizes["RS1"] = sizes["RS2"] = _resistor(cmfb["sense_resistor"], cmfb["sense_ohm"], point)
    sizes["CS1"] = sizes["CS2"] = _capacitor(cmfb["sense_ff"] * 1e-15, 1)
    sizes["RU"] = _resistor(design["bias"]["pullup_resistor"], design["bias"]["pullup_ohm"], point)
    return sizes


def _cascode_bias(design, flows, point, sized, bias_of, folder=None):
    """The triode device of each cascode bias carries the bias branch current at the design's
    drop, so the fold sources and M10 get that Vds. The branch current is then rounded to
    whole fingers of the triode device. The replica diode gets the fingers that give the
    cascode's own Vgs at that current, at its Vds and with the drop as its Vsb, so a replica
    longer than the cascode still puts the cascode's source at the drop."""
    groups = design.groups
    pair = [(point.process, point.temp)]
    result = {}
    for kind, cascode_device, triode, replica, replica_group, feed, sink in (
        ("pmos", "M6", "MB6", "MB7", "pmos_replica", "MB5", "nmos_source"),
        ("nmos", "M8", "MB10", "MB9", "nmos_cascode", "MB8", "pmos_source"),
    ):
        drop = design["first_stage"][f"{kind}_drop_v"]
        cascode = groups[f"{kind}_cascode"]
        vds, _ = bias_of(cascode_device)
        vgs, _ = density(cascode.type, cascode.l, cascode.gm_id, vds, drop, point, folder)
        bottom = groups[f"{kind}_bias_triode"]
        per_finger = float(fingers(bottom.type, bottom.l, pair, folder).current(drop + vgs, drop, 0.0)[0][0])
        count = max(1, round(flows["cascode_bias"] / per_finger))
        current = count * per_finger
        diode = groups[replica_group]
        replica_finger = float(fingers(diode.type, diode.l, pair, folder).current(vgs, vgs, drop)[0][0])
        result[triode] = Size(bottom.type, bottom.l, count)
        result[replica] = Size(diode.type, diode.l, max(1, round(current / replica_finger)))
        result[feed] = sized(feed, groups[sink], current)
    return result


_resistances = {}


def _reference_resistance(design, sizes, point, folder=None):
    """The resistance that sets the reference current in the beta multiplier at the nominal point."""
    key = (sizes["MB1"], sizes["MB2"], sizes["MB4"], design["bias"]["reference_ua"], point, folder_key(folder))
    if key not in _resistances:
        _resistances[key] = _solve_reference_resistance(design, sizes, point, folder)
    return _resistances[key]


def _solve_reference_resistance(design, sizes, point, folder=None):
    """RB for the reference current in MB1. MB3 copies MB4's current at a larger Vds, so
    MB2 and RB carry a little less than MB1, and RB is solved for that current."""
    pair = [(point.process, point.temp)]
    current = design["bias"]["reference_ua"] * 1e-6
    first, second, copy, mirror = sizes["MB1"], sizes["MB2"], sizes["MB3"], sizes["MB4"]
    va = float(fingers(first.type, first.l, pair, folder).vgs(current / first.count, 0.5, 0.0, diode=True)[0])
    vsg = float(fingers(copy.type, copy.l, pair, folder).vgs(current / copy.count, point.vdd - va, 0.0)[0])
    other = mirror.count * float(fingers(mirror.type, mirror.l, pair, folder).current(vsg, vsg, 0.0)[0][0])
    drop = 0.05
    vgs2 = va
    for _ in range(30):
        vgs2 = float(fingers(second.type, second.l, pair, folder).vgs(other / second.count, point.vdd - vsg - drop, drop, guess=vgs2)[0])
        following = va - vgs2
        if abs(following - drop) < 1e-6:
            break
        drop = following
    if drop <= 0:
        raise SizingError("the reference pair gives no drop across RB; raise bias reference_ratio")
    return drop / other


def parasitics(operating):
    devices = operating.devices
    return {
        "input": float(devices["M1"]["CGG"][0]),
        "output": float(devices["M12"]["CDD"][0] + devices["M14"]["CDD"][0] + operating.bias["CS"][0]),
    }


def size_once(design, points, scale=1.0, switch_fingers=1, start=None, folder=None):
    """Sizes whose predicted unity-gain frequency meets the target times scale, with M10
    carrying its branch current, and their operating points at every point."""
    target = design["targets"]["ugf_mhz"] * 1e6 * scale
    previous, pair, bandwidth = None, None, scale
    first = 0
    # An earlier sizing's operating points, pair fingers and bandwidth factor start a resizing
    # where that one ended.
    if start is not None:
        previous, pair, factor = start
        bandwidth = factor * scale
        first = 1
    flows = currents(design, parasitics(previous) if previous is not None else {}, bandwidth)
    tried = []
    for count in range(first, first + PASSES):
        sizes = assign(design, flows, previous, points[0], switch_fingers, pair, folder)
        pair = sizes["M1"].nf
        previous = Operating(design, sizes, points if count else points[:1], folder=folder, start=previous)
        ugf = float(small_signal(design, previous, nominal_only=True, estimate=True)["ugf"][0])
        if not math.isfinite(ugf):
            raise SizingError("the open-loop gain never falls through 1, so the OTA has no unity-gain frequency")
        balanced = abs(float(previous.offset_current[0])) < CMFB_TOLERANCE * float(previous.bias["branch"][0])
        if count and abs(ugf / target - 1) < UGF_TOLERANCE and balanced:
            return sizes, flows, previous, (previous, pair, bandwidth / scale)
        tried.append((math.log(bandwidth), math.log(ugf)))
        # From the third pass on, a secant step in log-log takes the measured slope of the
        # unity-gain frequency against the bandwidth factor, which rounding makes less than 1.
        slope = 1.0
        if len(tried) >= 3 and tried[-1][0] != tried[-2][0]:
            slope = (tried[-1][1] - tried[-2][1]) / (tried[-1][0] - tried[-2][0])
            slope = min(max(slope, 0.3), 1.5)
        bandwidth *= math.exp(math.log(target / ugf) / slope)
        flows = currents(design, parasitics(previous), bandwidth)
    raise SizingError(
        f"the sizing at the nominal point did not settle in {PASSES} passes: the unity-gain frequency is "
        f"{ugf / target:.3f} of its target and M10 carries {float(previous.offset_current[0]) * 1e6:+.2f} uA more than its branch"
    )


def all_points(design, limits):
    nominal = nominal_point(design)
    points = [nominal] + headroom_points()
    for point in signoff_points(limits):
        if point not in points:
            points.append(point)
    trim = Point(TRIM_CORNER[0], TRIM_CORNER[1], 1.4, TRIM_CORNER[2]), Point(TRIM_CORNER[0], TRIM_CORNER[1], 1.6, TRIM_CORNER[2])
    points += [p for p in trim if p not in points]
    return points


def size(design, limits, folder=None):
    """The OTA's sizes, operating points and predictions, with each group's device type and
    the settling budget met at its slowest point."""
    points = all_points(design, limits)
    headroom = [k for k, p in enumerate(points) if p in headroom_points()]
    # The settling rule is held at every sign-off point and at the trim corner, ff, rc high,
    # 0 C, where the trim table picks its codes, since in this bias the current is least at
    # ss, rc high, 0 C instead.
    signoff = sorted(points.index(p) for p in signoff_points(limits))
    settling_points = sorted(set(signoff) | {
        k for k, p in enumerate(points) if (p.process, p.temp, p.rc) == TRIM_CORNER
    })
    # A group that lists more than one device type moves to its next type when one of its
    # devices keeps less than the headroom margin, so nfet_03v3_nvt is taken only where an lvt
    # device cannot keep it.
    choice = {name: 0 for name, group in design.groups.items() if len(group.types) > 1}
    reasons = {name: [] for name in choice}
    notes = []
    scale = 1.0
    switch_fingers = 1
    start = None
    limit = SETTLE_STEPS + sum(len(design.groups[name].types) for name in choice) + 2
    failed, passed = None, None
    for _ in range(limit):
        operating = None
        trial = design
        for name, k in choice.items():
            kind, length = design.groups[name].candidates()[k]
            trial = trial.with_group(name, types=(kind,), lengths=(length,))
        try:
            sizes, flows, operating, start = size_once(trial, points, scale, switch_fingers, start, folder)
            short = {name: f"{name} keeps {margin * 1000:.0f} mV at {points[k].name}" for name, (margin, k) in
                     _margins(trial, operating, headroom).items() if margin < HEADROOM}
        except HeadroomError as error:
            short = {error.device: str(error)}
        moved = False
        for device, reason in short.items():
            for name in _culprits(trial, device):
                if name in choice and choice[name] + 1 < len(design.groups[name].types):
                    reasons[name].append(f"{trial.groups[name].type} fails ({reason})")
                    choice[name] += 1
                    moved = True
                    break
            if moved:
                break
        if operating is None:
            if moved:
                continue
            raise HeadroomError(*next(iter(short.items())))
        worst_ron = max(float(np.max(value[headroom])) for value in operating.switch_resistance.values())
        target = design["targets"]["switch_ron_ohm"]
        if worst_ron > target:
            switch_fingers = math.ceil(switch_fingers * worst_ron / target)
            for name in ("MR1N", "MR1P", "MR2N", "MR2P"):
                sizes[name] = Size(sizes[name].type, sizes[name].l, switch_fingers)
            operating.refit_switches(sizes, design["conditions"]["vcmo"])
        # The settling is checked on a trial whose group choice is still moving too, since a
        # group's device type hardly moves the settling, and that saves a whole pass.
        figures = predict(trial, operating, settling_only=True)
        slowest = settling_points[int(np.argmax(figures["settle"][settling_points]))]
        settle = float(figures["settle"][slowest])
        if not math.isfinite(settle):
            raise SizingError(f"the closed loop has not settled to {design['targets']['settle_error']:g} by the end of its "
                              f"step response at {points[slowest].name}")
        budget = design["targets"]["settle_fraction"] * design["targets"]["phase_ns"] * 1e-9
        if settle <= budget and not moved:
            passed = (scale, settle, slowest,
                      Result(trial, sizes, flows, operating, None, points, headroom, notes, scale, settling_points, signoff))
            if failed is None or scale <= failed[0] * SCALE_TOLERANCE or settle >= SETTLE_USE * budget:
                break
        elif settle > budget:
            failed = (scale, settle, slowest)
        if settle > budget and not passed:
            scale = scale * settle / budget * 1.01
        elif failed and passed and not moved:
            scale = _between(failed, passed, budget)
    else:
        raise SizingError(f"the sizing did not settle in {limit} steps")
    scale, settle, slowest, result = passed
    result.figures = predict(result.design, result.operating)
    for name, k in choice.items():
        taken = f"{result.design.groups[name].type} at L = {result.design.groups[name].l:g} um"
        notes.append(f"{name}: {taken}" + (f", because {'; '.join(reasons[name])}" if reasons[name] else ""))
    if failed is not None:
        notes.insert(0, f"settling at {points[slowest].name} takes {settle * 1e9:.2f} ns against {budget * 1e9:.1f} ns with the "
                        f"unity-gain frequency target at {scale:.3f} times the design's, where at {failed[0]:.3f} times it took "
                        f"{failed[1] * 1e9:.2f} ns at {points[failed[2]].name}")
    return result


def _between(failed, passed, budget):
    """The next factor between the greatest that failed and the least that passed, where the
    line through their settling times in log-log meets the aim inside the budget, kept a
    tenth of the way in from either end so that the bracket always shrinks."""
    low, high = math.log(failed[0]), math.log(passed[0])
    slope = (math.log(passed[1]) - math.log(failed[1])) / (high - low)
    aim = math.log(SETTLE_AIM * budget)
    found = low + (aim - math.log(failed[1])) / slope if slope < 0 else (low + high) / 2
    return math.exp(min(max(found, low + 0.1 * (high - low)), high - 0.1 * (high - low)))


def _margins(design, operating, headroom):
    """Each saturated device's least margin over the headroom points, and that point's index."""
    result = {}
    for device in topology(design):
        if device.name in NOT_SATURATED:
            continue
        margins = operating.devices[device.name]["MARGIN"][headroom]
        k = int(np.argmin(margins))
        result[device.name] = (float(margins[k]), headroom[k])
    return result


def _culprits(design, device):
    """The groups whose device type could give a device more room: first the group of the
    device above it, whose Vgs sets its drain, then its own."""
    entries = {entry.name: entry for entry in topology(design)}
    own = entries[device]
    above = [entry.group for entry in entries.values() if entry.source == own.drain and entry.name != device]
    return above + [own.group]


class HeadroomRow(NamedTuple):
    """One device's least Vds - Vdsat over the headroom points, the Vds and point where it
    falls, or the reason it is not checked."""

    name: str
    partner: str | None
    role: str
    margin: float | None
    vds: float | None
    point: Point | None
    reason: str | None


class Result:
    def __init__(self, design, sizes, flows, operating, figures, points, headroom, notes, scale, settling_points=(), signoff=()):
        self.design = design
        self.sizes = sizes
        self.flows = flows
        self.operating = operating
        self.figures = figures
        self.points = points
        self.headroom = headroom
        self.notes = notes
        self.scale = scale
        self.settling_points = list(settling_points)
        self.signoff = list(signoff)

    def fold_pole_ratio(self):
        """The fold node's pole over the loop crossover, least over the sign-off points, and
        that point's index."""
        return least(self.figures["fold_pole"] / self.figures["crossover"], self.signoff)

    def cascode_ratio(self):
        """The cascode current over the input device's, least over every point, and that point's index."""
        return least(self.operating.bias["branch"] / self.operating.bias["input"], range(len(self.points)))

    def headroom_table(self):
        """Each saturated device's least margin over the headroom points, and where."""
        worst = _margins(self.design, self.operating, self.headroom)
        rows = []
        for device in topology(self.design):
            name, partner, role = device.name, device.partner, device.role
            if name in NOT_SATURATED:
                rows.append(HeadroomRow(name, partner, role, None, None, None, NOT_SATURATED[name]))
                continue
            margin, index = worst[name]
            rows.append(HeadroomRow(name, partner, role, margin, float(self.operating.devices[name]["VDS"][index]), self.points[index], None))
        return rows


def least(values, indices):
    """The least of the values at the indices, and its index. A NaN counts as the least, so
    that an undecided value fails its rule."""
    chosen = np.asarray(values, dtype=float)[list(indices)]
    k = int(np.argmin(np.where(np.isnan(chosen), -np.inf, chosen)))
    return float(chosen[k]), list(indices)[k]


def check_headroom(rows):
    """The headroom rule: every saturated device keeps at least 100 mV of Vds - Vdsat."""
    failures = [row for row in rows if row.margin is not None and not row.margin >= HEADROOM]
    return failures
