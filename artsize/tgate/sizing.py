import argparse
import json
import math
from pathlib import Path

import numpy as np

from artsize.circuit import Point, Size, headroom_points, write_sizes
from artsize.devices import DEVICES
from artsize.operating import fingers
from artsize.tgate.design import DESIGN, TgateError, load_design
from artsize.tgate.topology import SWITCHES, switch_devices

SIZES = "design/tgate/sizes.json"
PREDICTION = "build/size/tgate.json"
COMMAND = "artsize size tgate"
NOMINAL = Point("tt", 27, 1.5)
# The conductance is the tables' GDS at this Vds, the 10 mV that the agreement's sweep holds
# across the switch.
TRIODE_VDS = 0.01
STEP = 0.01
# The agreement's sweep of the input switch at tt, and the voltages that it compares.
SWEEP = (0.25, 1.25)
PROBES = (0.25, 0.75, 1.25)


def voltages(low, high):
    """The signal from low to high in 10 mV steps, both ends included."""
    count = int(math.floor((high - low) / STEP + 1e-6))
    values = [round(low + STEP * k, 6) for k in range(count + 1)]
    if values[-1] < high - 1e-9:
        values.append(high)
    return np.array(values)


def even_count(value):
    """The nearest even finger count, halves rounded up, at least two."""
    return max(2, 2 * math.floor(value / 2 + 0.5))


def worst(values):
    """The index of the greatest value, where a NaN is the greatest."""
    values = np.asarray(values, dtype=float)
    return int(np.argmax(np.where(np.isnan(values), np.inf, values)))


def bias(role, signal, supply):
    """Gate-source and source-body voltage magnitudes of a main device passing the signal. The
    NMOS has its gate at VDD and its body at VSS, the PMOS its gate at VSS and its body at VDD,
    and the signal is on the source."""
    signal = np.asarray(signal, dtype=float) + 0 * supply
    return (supply - signal, signal) if role == "n" else (signal, supply - signal)


def finger_quantities(type_name, l, role, signal, points, folder=None):
    """Every table quantity of one finger on at the signal, one entry per point."""
    finger = fingers(type_name, l, [(point.process, point.temp) for point in points], folder)
    supply = np.array([point.vdd for point in points])
    gate, body = bias(role, signal, supply)
    return finger.at(gate, TRIODE_VDS + 0 * supply, body)


def finger_conductance(type_name, l, role, values, points, folder=None):
    """The triode conductance of one finger, shaped (point, signal voltage)."""
    return np.array([finger_quantities(type_name, l, role, value, points, folder)["GDS"] for value in values]).T


def on_resistance(nmos, pmos, conductance_n, conductance_p):
    """The switch's on-resistance from its finger counts and the fingers' conductances."""
    total = pmos * conductance_p + (0 if conductance_n is None else nmos * conductance_n)
    with np.errstate(divide="ignore"):
        return 1 / total


def spreads(resistance):
    return resistance.max(axis=1) - resistance.min(axis=1)


def size_by_spread(switch, conductance_n, conductance_p, gate_n, gate_p, largest):
    """The input switch's finger counts. For each ratio, the least even NMOS count whose worst
    spread over the points meets the limit, with its gate capacitance within the share of the
    load, and of those the one with the least gate capacitance. Where no ratio meets it, the
    count and ratio with the least worst spread within the gate limit, marked as missing it."""
    gate_limit = switch["gate_share"] * switch["load_pf"] * 1e-12
    candidates = []
    for ratio in switch["ratios"]:
        for nmos in range(2, largest + 1, 2):
            pmos = even_count(ratio * nmos)
            gate = nmos * gate_n + pmos * gate_p
            if gate > gate_limit or pmos > largest:
                break
            spread = spreads(on_resistance(nmos, pmos, conductance_n, conductance_p))
            k = worst(spread)
            candidates.append({"ratio": ratio, "nmos": nmos, "pmos": pmos, "gate": float(gate), "gate_limit": gate_limit,
                               "worst": float(spread[k]), "index": k, "meets": bool(spread[k] <= switch["spread_ohm"])})
            if candidates[-1]["meets"]:
                break
    if not candidates:
        raise TgateError(f"the {switch['key']} switch has no size of two fingers or more within its gate limit of "
                         f"{gate_limit * 1e15:.1f} fF")
    meeting = [candidate for candidate in candidates if candidate["meets"]]
    if meeting:
        return min(meeting, key=lambda candidate: candidate["gate"])
    return min(candidates, key=lambda candidate: (candidate["worst"], candidate["gate"]))


def size_by_time_constant(switch, conductance_n, conductance_p, gate_n, gate_p, largest, points):
    """For each ratio, the least even finger count whose worst on-resistance over the points,
    times the load, is within the time constant, the PMOS by the ratio for a transmission gate,
    and of those the one with the least gate capacitance."""
    load = switch["load_pf"] * 1e-12
    limit = switch["time_constant_ns"] * 1e-9
    meeting, last = [], None
    for ratio in ([None] if switch["kind"] == "pmos" else switch["ratios"]):
        for count in range(2, largest + 1, 2):
            nmos, pmos = (0, count) if ratio is None else (count, even_count(ratio * count))
            if pmos > largest:
                break
            resistance = on_resistance(nmos, pmos, conductance_n, conductance_p).max(axis=1)
            k = worst(resistance)
            last = (nmos, pmos, resistance[k], k)
            if resistance[k] * load <= limit:
                meeting.append({"ratio": ratio, "nmos": nmos, "pmos": pmos, "gate": float(nmos * gate_n + pmos * gate_p),
                                "worst": float(resistance[k] * load), "index": k, "meets": True})
                break
    if meeting:
        return min(meeting, key=lambda candidate: candidate["gate"])
    if last is None:
        raise TgateError(f"the {switch['key']} switch has no size within {largest} fingers")
    nmos, pmos, resistance, k = last
    counts = f"{pmos} PMOS fingers" if switch["kind"] == "pmos" else f"{nmos} NMOS and {pmos} PMOS fingers"
    raise TgateError(f"the {switch['key']} switch misses its time constant of {switch['time_constant_ns']:g} ns within "
                     f"{largest} fingers: at {counts} it has {resistance:.1f} Ohm into {switch['load_pf']:g} pF, "
                     f"{resistance * load * 1e9:.3f} ns, at {points[k].name}")


def channel_charges(design, switch, nmos, pmos, folder=None):
    """Each main device's channel charge at mid-signal at tt, CGG (Vgs - VTH), none below the
    threshold, and what each side of the switch receives without and with the dummies. A
    positive figure is the NMOS's electrons less the PMOS's holes, which pulls the node down."""
    middle = sum(switch["signal"]) / 2
    found = {}
    for role, count, type_name in (("n", nmos, design["devices"]["nmos"]), ("p", pmos, design["devices"]["pmos"])):
        if count == 0:
            found[role] = found[role + "_dummy"] = 0.0
            continue
        finger = finger_quantities(type_name, switch["l"], role, middle, [NOMINAL], folder)
        gate, _ = bias(role, middle, np.array([NOMINAL.vdd]))
        per_finger = float(finger["CGG"][0] * max(0.0, gate[0] - finger["VTH"][0]))
        found[role] = count * per_finger
        found[role + "_dummy"] = count // 2 * per_finger
    side = found["n"] / 2 - found["p"] / 2
    with_dummies = (found["n"] / 2 - found["n_dummy"]) - (found["p"] / 2 - found["p_dummy"])
    return {"nmos": found["n"], "pmos": found["p"], "each_side": side, "each_side_with_dummies": with_dummies}


def gate_capacitances(design, switch, folder=None):
    """One finger's CGG of each main device at mid-signal at tt."""
    middle = sum(switch["signal"]) / 2
    return tuple(float(finger_quantities(design["devices"][kind], switch["l"], role, middle, [NOMINAL], folder)["CGG"][0])
                 for kind, role in (("nmos", "n"), ("pmos", "p")))


def size_switch(design, switch, points, folder=None):
    """One switch's finger counts, its on-resistance at every point over its signal range and its
    channel charges. points[0] is tt, 27 C, 1.5 V and the rest are the 20 headroom points."""
    devices, largest = design["devices"], design["devices"]["largest_fingers"]
    values = voltages(*switch["signal"])
    conductance_p = finger_conductance(devices["pmos"], switch["l"], "p", values, points, folder)
    conductance_n = None if switch["kind"] == "pmos" else \
        finger_conductance(devices["nmos"], switch["l"], "n", values, points, folder)
    headroom = slice(1, None)
    gate_n, gate_p = gate_capacitances(design, switch, folder)
    if switch["sized_on"] == "spread":
        choice = size_by_spread(switch, conductance_n[headroom], conductance_p[headroom], gate_n, gate_p, largest)
    else:
        choice = size_by_time_constant(switch, None if conductance_n is None else conductance_n[headroom],
                                       conductance_p[headroom], gate_n, gate_p, largest, points[headroom])
    resistance = on_resistance(choice["nmos"], choice["pmos"], conductance_n, conductance_p)
    highest, spread = resistance.max(axis=1), spreads(resistance)
    return {**choice, "voltages": values, "ron_max": highest, "spread": spread,
            "worst_ron_max": 1 + worst(highest[headroom]), "worst_spread": 1 + worst(spread[headroom]),
            "charge": channel_charges(design, switch, choice["nmos"], choice["pmos"], folder)}


def sizes(design, found):
    """Every drawn device of every switch, the dummies at half their main device's fingers."""
    entries = {}
    for switch in SWITCHES:
        entry = design["switches"][switch.key]
        counts = {"n": found[switch.key]["nmos"], "p": found[switch.key]["pmos"]}
        for device in switch_devices(switch.key, entry["kind"]):
            polarity = device.group[-1]
            type_name = design["devices"]["nmos" if polarity == "n" else "pmos"]
            count = counts[polarity] // (2 if device.group.startswith("dummy") else 1)
            entries[device.name] = {"type": type_name, "w": round(count * DEVICES[type_name].finger_width / 1000, 6),
                                    "l": entry["l"], "nf": count, "m": 1}
    return entries


def sizes_text(design, found, design_path):
    lines = [f'{{"source": "written by `{COMMAND}` from {design_path}; edit that file, not this one",', ' "devices": {']
    lines.append(",\n".join(f'  "{name}": {json.dumps(entry)}' for name, entry in sizes(design, found).items()))
    lines += [" }", "}"]
    return "\n".join(lines) + "\n"


def sweep(devices, folder=None):
    """The on-resistance of a switch's main devices at tt, 27 C, 1.5 V over the agreement's sweep.
    devices maps the role, n or p, to its Size, whose table it reads at that role's bias."""
    values = voltages(*SWEEP)
    total = np.zeros(len(values))
    for role, size in devices.items():
        finger = DEVICES[size.type].finger_width / 1000
        if abs(size.finger_width - finger) > 1e-6:
            raise TgateError(f"the {role} device is {size.finger_width:g} um a finger, where the tables hold {finger:g} um")
        total += size.count * finger_conductance(size.type, size.l, role, values, [NOMINAL], folder)[0]
    return values, 1 / total


def main_sizes(design, found, key):
    entries = sizes(design, found)
    return {role: Size(entries[f"{key}_{role}"]["type"], entries[f"{key}_{role}"]["l"], entries[f"{key}_{role}"]["nf"])
            for role in ("n", "p") if f"{key}_{role}" in entries}


def probe_values(values, resistance):
    """The on-resistance at each probe voltage of the sweep."""
    return {probe: float(resistance[int(np.argmin(np.abs(values - probe)))]) for probe in PROBES}


def report(design, found, points, sweep_values, sweep_resistance):
    worst_points = points[1:]
    lines = [f"switch sizes, with the on-resistance from the tables' triode conductance at Vds = {TRIODE_VDS * 1000:g} mV"]
    lines.append(f"{'switch':13} {'kind':18} {'NMOS nf':>7} {'PMOS nf':>7} {'ratio':>6} {'W n um':>7} {'W p um':>7} {'L um':>5}")
    for switch in SWITCHES:
        entry, result = design["switches"][switch.key], found[switch.key]
        finger = DEVICES[design["devices"]["pmos"]].finger_width / 1000
        ratio = "" if result["ratio"] is None else f"{result['ratio']:g}"
        lines.append(f"{switch.key:13} {entry['kind'].replace('_', ' '):18} {result['nmos'] or '':>7} {result['pmos']:>7} "
                     f"{ratio:>6} {result['nmos'] * finger or '':>7} {result['pmos'] * finger:>7} {entry['l']:5g}")
    lines.append("on-resistance over each switch's signal range, at tt, 27 C, 1.5 V and the worst of the 20 headroom points")
    lines.append(f"{'switch':13} {'signal V':>10} {'max tt':>8} {'max worst':>9}  {'at':18} {'spread tt':>9} {'spread worst':>12}  at")
    for switch in SWITCHES:
        entry, result = design["switches"][switch.key], found[switch.key]
        low, high = entry["signal"]
        signal = f"{low:.2f}" if low == high else f"{low:.2f}-{high:.2f}"
        k, j = result["worst_ron_max"], result["worst_spread"]
        spread = "" if low == high else \
            f"{result['spread'][0]:9.1f} {result['spread'][j]:12.1f}  {points[j].name}"
        lines.append(f"{switch.key:13} {signal:>10} {result['ron_max'][0]:8.1f} {result['ron_max'][k]:9.1f}  {points[k].name:18} "
                     f"{spread}".rstrip())
    lines.append("on-resistance at each point (Ohm): the input switch's maximum and spread, and the others' maximum")
    lines.append(f"{'point':18} {'input max':>9} {'spread':>7} " + " ".join(f"{switch.key:>12}" for switch in SWITCHES[1:]))
    for k, point in enumerate(points):
        lines.append(f"{point.name:18} {found['input']['ron_max'][k]:9.1f} {found['input']['spread'][k]:7.1f} "
                     + " ".join(f"{found[switch.key]['ron_max'][k]:12.1f}" for switch in SWITCHES[1:]))
    lines.append("rules at the worst of the 20 headroom points")
    for switch in SWITCHES:
        entry, result = design["switches"][switch.key], found[switch.key]
        where = worst_points[result["index"]].name
        if entry["sized_on"] == "spread":
            lines.append(f"{switch.key}: spread {result['worst']:.1f} Ohm at {where}, limit {entry['spread_ohm']:g} Ohm, "
                         f"gate {result['gate'] * 1e15:.1f} fF, limit {result['gate_limit'] * 1e15:.1f} fF "
                         f"({entry['gate_share']:g} of {entry['load_pf']:g} pF)")
        else:
            lines.append(f"{switch.key}: {result['worst'] * 1e9:.3f} ns at {where} into {entry['load_pf']:g} pF, "
                         f"limit {entry['time_constant_ns']:g} ns")
    lines.append("channel charge at mid-signal at tt (fC), each side's positive when the NMOS's electrons outweigh")
    lines.append(f"{'switch':13} {'NMOS':>7} {'PMOS':>7} {'each side':>10} {'with dummies':>13}")
    for switch in SWITCHES:
        charge = found[switch.key]["charge"]
        lines.append(f"{switch.key:13} {charge['nmos'] * 1e15:7.2f} {charge['pmos'] * 1e15:7.2f} "
                     f"{charge['each_side'] * 1e15:10.2f} {charge['each_side_with_dummies'] * 1e15:13.2f}")
    probes = probe_values(sweep_values, sweep_resistance)
    lines.append(f"input switch at {NOMINAL.name}: " + ", ".join(f"{probe:g} V {value:.1f} Ohm" for probe, value in probes.items()))
    return "\n".join(lines)


def note(design, found, points):
    """The line that says the input switch misses its spread, or None."""
    entry, result = design["switches"]["input"], found["input"]
    if result["meets"]:
        return None
    return (f"note: no ratio of the input switch meets {entry['spread_ohm']:g} Ohm of spread within its gate limit; the "
            f"least, {result['worst']:.1f} Ohm at {points[1:][result['index']].name}, is at ratio {result['ratio']:g}, "
            f"{result['nmos']} NMOS and {result['pmos']} PMOS fingers, {result['gate'] * 1e15:.1f} fF of "
            f"{result['gate_limit'] * 1e15:.1f} fF, and we keep that size")


def prediction(design, found, points, sweep_values, sweep_resistance):
    switches = {}
    for switch in SWITCHES:
        entry, result = design["switches"][switch.key], found[switch.key]
        record = {
            "kind": entry["kind"], "sized_on": entry["sized_on"], "signal": list(entry["signal"]), "load_pf": entry["load_pf"],
            "l": entry["l"], "nmos_fingers": result["nmos"], "pmos_fingers": result["pmos"], "ratio": result["ratio"],
            "meets": result["meets"], "worst_point": points[1:][result["index"]].name,
            "ron_max_ohm": [float(value) for value in result["ron_max"]], "spread_ohm": [float(value) for value in result["spread"]],
            "worst_ron_max_ohm": float(result["ron_max"][result["worst_ron_max"]]),
            "worst_ron_max_point": points[result["worst_ron_max"]].name,
            "worst_spread_ohm": float(result["spread"][result["worst_spread"]]),
            "worst_spread_point": points[result["worst_spread"]].name,
            "charge_fc": {name: value * 1e15 for name, value in result["charge"].items()},
        }
        if entry["sized_on"] == "spread":
            record.update({"spread_limit_ohm": entry["spread_ohm"], "worst_spread_rule_ohm": result["worst"],
                           "gate_ff": result["gate"] * 1e15, "gate_limit_ff": result["gate_limit"] * 1e15})
        else:
            record.update({"time_constant_ns": result["worst"] * 1e9, "time_constant_limit_ns": entry["time_constant_ns"]})
        switches[switch.key] = record
    return {
        "source": f"written by `{COMMAND}`", "points": [point.name for point in points], "vds": TRIODE_VDS, "switches": switches,
        "sweep": {"switch": "input", "point": NOMINAL.name, "voltages": [float(value) for value in sweep_values],
                  "ron_ohm": [float(value) for value in sweep_resistance]},
    }


def run(design_path, sizes_path, out, check_sizes, folder=None):
    design = load_design(design_path)
    points = [NOMINAL] + headroom_points()
    found = {switch.key: size_switch(design, design["switches"][switch.key], points, folder) for switch in SWITCHES}
    sweep_values, sweep_resistance = sweep(main_sizes(design, found, "input"), folder)
    print(report(design, found, points, sweep_values, sweep_resistance))
    line = note(design, found, points)
    if line:
        print(line)
    write_sizes(sizes_path, sizes_text(design, found, design_path), COMMAND, check_sizes)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(json.dumps(prediction(design, found, points, sweep_values, sweep_resistance), indent=1) + "\n")
    print(f"wrote {out}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="size the MDAC's switches and predict their on-resistance from the gm/ID tables")
    parser.add_argument("--design", default=DESIGN)
    parser.add_argument("--sizes", default=SIZES)
    parser.add_argument("--out", default=PREDICTION)
    parser.add_argument("--check", action="store_true", help="fail when the committed sizes differ from what the tool writes")
    parser.add_argument("--folder", default=None, help="table folder; build/tables by default")
    arguments = parser.parse_args(argv)
    return run(arguments.design, arguments.sizes, arguments.out, arguments.check, arguments.folder)
