import argparse
import json
import tomllib
from pathlib import Path

import numpy as np

from artsize import passives
from artsize.cli import InputError
from artsize.devices import DEVICES
from artsize.operating import OperatingError, fingers, solve
from artsize.ota import Device, Point, headroom_points
from artsize.sizes import write_sizes

DESIGN = "design/comparator/design.toml"
SIZES = "design/comparator/sizes.json"
PREDICTION = "build/size/comparator.json"
COMMAND = "artsize size comparator"
NOMINAL = Point("tt", 27, 1.5)

# One comparator, a resistive-divider latched comparator after Cho and Gray. Each side's input
# and reference triode devices set the source conductance of that side's latch device, and the
# side with the more conductance pulls its latch node down first. The IN+ side pulls LN, so OUTP
# goes high when IN+ - IN- is past the threshold. LATCH low resets LP and LN to VDD and opens the
# foot switch under all four triode devices, so no current flows between decisions, and the NAND
# latch holds the outputs.
TRIODES = (
    Device("M1", None, "input_triode", "input triode, IN+ side", "SP", "INP", "FT", "VSS"),
    Device("M2", None, "reference_triode", "reference triode, IN+ side", "SP", "REFN", "FT", "VSS"),
    Device("M3", None, "input_triode", "input triode, IN- side", "SN", "INN", "FT", "VSS"),
    Device("M4", None, "reference_triode", "reference triode, IN- side", "SN", "REFP", "FT", "VSS"),
)
LATCH = (
    Device("M5", None, "latch_n", "latch, IN+ side", "LN", "LP", "SP", "VSS"),
    Device("M6", None, "latch_n", "latch, IN- side", "LP", "LN", "SN", "VSS"),
    Device("M7", None, "latch_p", "latch load, IN+ side", "LN", "LP", "VDD", "VDD"),
    Device("M8", None, "latch_p", "latch load, IN- side", "LP", "LN", "VDD", "VDD"),
    Device("M9", None, "reset_p", "reset of LN", "LN", "LATCH", "VDD", "VDD"),
    Device("M10", None, "reset_p", "reset of LP", "LP", "LATCH", "VDD", "VDD"),
    Device("M11", None, "enable_n", "foot switch under the triode devices", "FT", "LATCH", "VSS", "VSS"),
)
OUTPUT_LATCH = (
    Device("M13", None, "gate_p", "output latch, OUTP pull-up from LN", "OUTP", "LN", "VDD", "VDD"),
    Device("M14", None, "gate_p", "output latch, OUTP pull-up from OUTN", "OUTP", "OUTN", "VDD", "VDD"),
    Device("M15", None, "gate_n", "output latch, OUTP pull-down from LN", "OUTP", "LN", "QP", "VSS"),
    Device("M16", None, "gate_n", "output latch, OUTP pull-down from OUTN", "QP", "OUTN", "VSS", "VSS"),
    Device("M17", None, "gate_p", "output latch, OUTN pull-up from LP", "OUTN", "LP", "VDD", "VDD"),
    Device("M18", None, "gate_p", "output latch, OUTN pull-up from OUTP", "OUTN", "OUTP", "VDD", "VDD"),
    Device("M19", None, "gate_n", "output latch, OUTN pull-down from LP", "OUTN", "LP", "QN", "VSS"),
    Device("M20", None, "gate_n", "output latch, OUTN pull-down from OUTP", "QN", "OUTP", "VSS", "VSS"),
)
CIRCUIT = TRIODES + LATCH + OUTPUT_LATCH
# Each side's branch capacitor, from its triode node to VSS, which the decision charges, so that
# it rests on the branch's charge rather than on the first instant's currents.
CAPACITORS = (("C1", "SP"), ("C2", "SN"))
PORTS = ("inp", "inn", "refp", "refn", "latch", "outp", "outn", "vdd", "vss")

SECTIONS = {
    "conditions": ("input_cm", "vrefp", "vrefn"),
    "threshold": ("share", "tolerance", "decision_vds"),
}
GROUPS = ("input_triode", "reference_triode", "latch_n", "latch_p", "reset_p", "enable_n", "gate_n", "gate_p")


class ComparatorError(InputError, RuntimeError):
    pass


def load_design(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise ComparatorError(f"{path}: cannot read the design file ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise ComparatorError(f"{path}: not valid TOML ({error})") from None
    for section, keys in SECTIONS.items():
        entry = data.get(section)
        if not isinstance(entry, dict):
            raise ComparatorError(f"{path}: section [{section}] is missing")
        for key in keys:
            value = entry.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise ComparatorError(f"{path}: [{section}] {key} = {value!r} is not a number")
    groups = data.get("devices")
    if not isinstance(groups, dict):
        raise ComparatorError(f"{path}: section [devices] is missing")
    for name in GROUPS:
        group = groups.get(name)
        if not isinstance(group, dict):
            raise ComparatorError(f"{path}: [devices.{name}] is missing")
        polarity = "p" if name.endswith("_p") else "n"
        if group.get("type") not in DEVICES or DEVICES[group["type"]].polarity != polarity:
            kind = "PMOS" if polarity == "p" else "NMOS"
            raise ComparatorError(f"{path}: [devices.{name}] type {group.get('type')!r} is not a tabled {kind} device")
        count = group.get("fingers")
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise ComparatorError(f"{path}: [devices.{name}] fingers = {count!r} is not a positive integer")
        if isinstance(group.get("l"), bool) or not isinstance(group.get("l"), (int, float)):
            raise ComparatorError(f"{path}: [devices.{name}] l = {group.get('l')!r} is not a number")
    capacitor = data.get("branch_capacitor")
    if not isinstance(capacitor, dict) or isinstance(capacitor.get("ff"), bool) or not isinstance(capacitor.get("ff"), (int, float)) \
            or not capacitor["ff"] > 0:
        raise ComparatorError(f"{path}: [branch_capacitor] ff is missing or not a positive number")
    return data


def sizes(design):
    """Every device's size: each group's type, length and fingers, and the branch capacitors as
    one square MIM unit each."""
    found = {}
    for device in CIRCUIT:
        group = design["devices"][device.group]
        found[device.name] = {"type": group["type"], "w": round(group["fingers"] * DEVICES[group["type"]].finger_width / 1000, 6),
                              "l": float(group["l"]), "nf": group["fingers"], "m": 1}
    side = passives.square_side(design["branch_capacitor"]["ff"] * 1e-15, 1)
    for name, _ in CAPACITORS:
        found[name] = {"type": "cap_mim_m3_1", "w": side, "l": side, "m": 1}
    return found


def sizes_text(design, design_path):
    lines = [f'{{"source": "written by `{COMMAND}` from {design_path}; edit that file, not this one",', ' "devices": {']
    lines.append(",\n".join(f'  "{name}": {json.dumps(entry)}' for name, entry in sizes(design).items()))
    lines += [" }", "}"]
    return "\n".join(lines) + "\n"


def conductance(design, group, vgs, points, folder=None):
    """The triode conductance of one group's devices at each point, from the tables' GDS at its
    own Vgs and at the decision's small Vds, with the source on VSS."""
    entry = design["devices"][group]
    finger = fingers(entry["type"], entry["l"], [(point.process, point.temp) for point in points], folder)
    vds = design["threshold"]["decision_vds"]
    return entry["fingers"] * finger.at(vgs, vds + 0 * vgs, 0 * vgs)["GDS"]


def balance(design, points, upper, folder=None):
    """The differential input at which both sides' source conductances are equal, at each point,
    the inputs about their common mode. The upper comparator has REF- on the IN+ side; the lower
    one is the same cell with REF+ and REF- swapped, so its threshold is negative."""
    conditions = design["conditions"]
    count = len(points)
    common = conditions["input_cm"] + np.zeros(count)
    plus_side = conditions["vrefn"] if upper else conditions["vrefp"]
    minus_side = conditions["vrefp"] if upper else conditions["vrefn"]
    references = (conductance(design, "reference_triode", plus_side + np.zeros(count), points, folder)
                  - conductance(design, "reference_triode", minus_side + np.zeros(count), points, folder))

    def residual(difference):
        inputs = (conductance(design, "input_triode", common + difference / 2, points, folder)
                  - conductance(design, "input_triode", common - difference / 2, points, folder))
        return inputs + references

    span = abs(conditions["vrefp"] - conditions["vrefn"])
    try:
        return solve(residual, -span + 0 * common, span + 0 * common, what="comparator threshold")
    except OperatingError as error:
        raise ComparatorError(f"the {'upper' if upper else 'lower'} comparator has no threshold inside the reference span: {error}") from None


def thresholds(design, points, folder=None):
    return {"upper": balance(design, points, True, folder), "lower": balance(design, points, False, folder)}


def worst_miss(values, nominal, tolerance):
    """The index and relative error of the threshold furthest from its nominal value, or None
    when every one is within the tolerance and of the nominal's sign. A NaN is the furthest."""
    values = np.asarray(values, dtype=float)
    error = np.where(np.isnan(values), np.inf, np.abs(values / nominal - 1))
    error = np.where(np.sign(values) != np.sign(nominal), np.inf, error)
    k = int(np.argmax(error))
    return None if error[k] <= tolerance else (k, float(values[k] / nominal - 1) if np.isfinite(values[k]) else float("nan"))


def check(design, found, points):
    threshold = design["threshold"]
    span = design["conditions"]["vrefp"] - design["conditions"]["vrefn"]
    for side, sign in (("upper", 1), ("lower", -1)):
        nominal = sign * threshold["share"] * span
        miss = worst_miss(found[side], nominal, threshold["tolerance"])
        if miss is not None:
            k, error = miss
            raise ComparatorError(
                f"the {side} threshold is {found[side][k] * 1000:.1f} mV at {points[k].name}, {error:+.1%} from "
                f"{nominal * 1000:.0f} mV, past the {threshold['tolerance']:.0%} of the specification"
            )


def report(design, found, points):
    span = design["conditions"]["vrefp"] - design["conditions"]["vrefn"]
    nominal = design["threshold"]["share"] * span
    lines = [f"thresholds from the triode devices' table conductances at Vds = {design['threshold']['decision_vds'] * 1000:g} mV, "
             f"against +-{nominal * 1000:.0f} mV"]
    lines.append(f"{'point':24} {'upper mV':>9} {'lower mV':>9}")
    for k, point in enumerate(points):
        lines.append(f"{point.name:24} {found['upper'][k] * 1000:9.1f} {found['lower'][k] * 1000:9.1f}")
    for side in ("upper", "lower"):
        k = int(np.argmax(np.abs(np.abs(found[side]) / nominal - 1)))
        lines.append(f"{side} threshold furthest from nominal: {found[side][k] * 1000:.1f} mV at {points[k].name}")
    return "\n".join(lines)


def run(design_path, sizes_path, out, check_sizes, folder=None):
    design = load_design(design_path)
    points = [NOMINAL] + headroom_points()
    found = thresholds(design, points, folder)
    print(report(design, found, points))
    check(design, found, points)
    write_sizes(sizes_path, sizes_text(design, design_path), COMMAND, check_sizes)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(json.dumps({
        "source": f"written by `{COMMAND}`", "points": [point.name for point in points],
        "upper": [float(value) for value in found["upper"]], "lower": [float(value) for value in found["lower"]],
    }, indent=1) + "\n")
    print(f"wrote {out}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="size the comparator and predict its thresholds from the gm/ID tables")
    parser.add_argument("--design", default=DESIGN)
    parser.add_argument("--sizes", default=SIZES)
    parser.add_argument("--out", default=PREDICTION)
    parser.add_argument("--check", action="store_true", help="fail when the committed sizes differ from what the tool writes")
    parser.add_argument("--folder", default=None, help="table folder; build/tables by default")
    arguments = parser.parse_args(argv)
    return run(arguments.design, arguments.sizes, arguments.out, arguments.check, arguments.folder)
