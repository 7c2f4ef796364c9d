import argparse
import json
from pathlib import Path

import numpy as np

from artsize import passives
from artsize.circuit import Point, headroom_points, write_sizes
from artsize.comparator.design import DESIGN, ComparatorError, load_design
from artsize.comparator.topology import CAPACITORS, CIRCUIT
from artsize.devices import DEVICES
from artsize.operating import OperatingError, fingers, solve

SIZES = "design/comparator/sizes.json"
PREDICTION = "build/size/comparator.json"
COMMAND = "artsize size comparator"
NOMINAL = Point("tt", 27, 1.5)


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
