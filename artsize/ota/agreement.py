import argparse
import json
import math
import os
import re
from concurrent.futures import ProcessPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path

from artsize.circuit import load_sizes, signoff_corners
from artsize.cli import InputError
from artsize.devices import check_diffusions
from artsize.ngspice import GMIN_STEPPING, deck_template, library, printed_numbers, run_ngspice, transistors
from artsize.ota.design import load_design
from artsize.ota.operating_point import Operating
from artsize.ota.prediction import feedback, small_signal
from artsize.ota.sizing import nominal_point
from artsize.ota.topology import NOT_SATURATED, topology

DESIGN = "design/ota/design.toml"
SIZES = "design/ota/sizes.json"
NETLIST = "build/netlists/ota.spice"
OUT = "build/agree/ota.json"
RUN = "build/agree/ota"
LIMITS = "signoff/ota.limits.toml"
CORNERS_OUT = "build/agree/corners.json"
CORNERS_RUN = "build/agree/corners"
COMMAND = "artsize agree ota"
CELL = "ota"

# figure: (label, kind, tolerance); a relative tolerance is on predicted / simulated - 1
BLOCK = {
    "dc_gain": ("DC gain (linear)", "relative", 0.25),
    "ugf": ("unity-gain frequency", "relative", 0.25),
    "supply_current": ("supply current", "relative", 0.25),
    "phase_margin": ("phase margin at the feedback factor", "absolute", 8.0),
}
# The simulated phase margin must keep this much at every sign-off point before extraction,
# which leaves the wiring 3 deg of the specification's 60.
PHASE_MARGIN_BEFORE_EXTRACTION = 63.0
VGS_TOLERANCE = 0.025
GM_GDS_TOLERANCE = 0.25
ROWS = (*BLOCK, "vgs", "gm_gds")
COMMON_MODE_TOLERANCE = 0.020
BIAS_TOLERANCE = 0.10
REFERENCE = "MB1"
PRINTED = ("id", "vgs", "vds", "gm", "gds", "vdsat")
SCALARS = ("supply_current", "output_common_mode", "output_difference", "dc_gain", "dc_gain_real", "ugf",
           "crossover", "phase_margin", "open_loop_10m", "loop_gain_10m", "loop_phase_10m")
# Passives whose values the operating point reads.
PASSIVES = ("Cc", "Rz", "RB", "RS1", "CS1", "RU")
# The prediction holds the reset switches on, as in phase 1, and the bench runs phase 2 with them off.
NOT_COMPARED = {"MR1N", "MR1P", "MR2N", "MR2P"}
FIGURE_LINE = re.compile(r"^(\w+) = (.*)$")


class AgreementError(InputError, RuntimeError):
    pass


@dataclass
class Row:
    figure: str
    label: str
    kind: str
    predicted: float
    simulated: float
    tolerance: float
    judged: bool = True

    @property
    def difference(self):
        if self.kind == "relative":
            return self.predicted / self.simulated - 1 if self.simulated > 0 else math.nan
        return self.predicted - self.simulated

    @property
    def passed(self):
        return abs(self.difference) <= self.tolerance

    def shown(self, value):
        if self.kind == "relative":
            return f"{value * 100:+.1f}%"
        return f"{value:+.1f} deg" if self.figure == "phase_margin" else f"{value * 1000:+.1f} mV"


# prediction

def predict(design, sizes, folder=None):
    """The tool's operating point and figures at the design's nominal point, for the given sizes."""
    needed = [name for device in topology(design) for name in (device.name, device.partner) if name] + list(PASSIVES)
    missing = [name for name in needed if name not in sizes]
    if missing:
        raise AgreementError(f"the sizes file has no entry for {', '.join(missing)}")
    operating = Operating(design, sizes, [nominal_point(design)], folder)
    figures = small_signal(design, operating)
    devices = {}
    for device in topology(design):
        name, partner = device.name, device.partner
        point = operating.devices[name]
        entry = {key.lower(): float(point[key][0]) for key in ("ID", "VGS", "VDS", "GM", "GDS", "VDSAT")}
        entry["type"] = sizes[name].type
        devices[name] = entry
        if partner:
            devices[partner] = dict(entry, type=sizes[partner].type)
    return {
        "devices": devices,
        "dc_gain": float(figures["gain"][0]),
        "ugf": float(figures["ugf"][0]),
        "phase_margin": float(figures["phase_margin"][0]),
        "supply_current": float(operating.supply_current[0]),
    }


# simulation

def render_deck(design, netlist, devices, points=None):
    """The deck at the nominal point with every device printed, or at the points of one
    process and resistor corner with the block figures alone, each prefixed by its index."""
    conditions, load = design["conditions"], design["load"]
    single = points is None
    points = [nominal_point(design)] if single else points
    sample, back = load["sample_pf"], load["feedback_pf"]
    return deck_template("agree_ota.spice.j2").render(
        title=points[0].name if single else f"{points[0].process}, rc {points[0].rc}",
        points=[{"name": point.name, "vdd": f"{point.vdd:g}", "temp": f"{point.temp:g}", "prefix": "" if single else f"p{k}_"}
                for k, point in enumerate(points)],
        vcmi=conditions["vcmi"], vcmo=conditions["vcmo"],
        library=library(points[0]), netlist=Path(netlist).resolve(),
        load=f"{load['load_pf']:g}p", feedback=f"{back:g}p", sample=f"{sample:g}p",
        replica=f"{feedback(load).series * 1e12:g}p",
        devices=[{"name": device.name, "path": device.path.lower()} for device in devices] if single else [],
        quantities=PRINTED,
    )


def parse_figures(text, devices):
    """The figures the deck printed, as name = number, each exactly once."""
    values = printed_numbers(text)
    expected = list(SCALARS) + [f"{quantity}_{device.name}" for device in devices for quantity in PRINTED]
    missing = [name for name in expected if name not in values]
    if missing:
        raise AgreementError(f"simulation: no value for {missing[0]}" + (f" and {len(missing) - 1} more" if len(missing) > 1 else ""))
    scalars = {name: values[name] for name in SCALARS}
    scalars["devices"] = {
        device.name: {quantity: values[f"{quantity}_{device.name}"] for quantity in PRINTED} for device in devices
    }
    return scalars


def read_netlist(netlist):
    """The netlist's text, refused when it cannot be read or a transistor lacks its drawn diffusion."""
    netlist = Path(netlist)
    try:
        text = netlist.read_text()
    except OSError as error:
        raise AgreementError(f"{netlist}: cannot read the netlist ({error.strerror}); make netlists builds it") from None
    check_diffusions(text, netlist)
    return text


def simulate(design, netlist, folder):
    netlist = Path(netlist)
    devices = transistors(read_netlist(netlist), CELL)
    deck = render_deck(design, netlist, devices)
    run_ngspice(deck, folder)
    return parse_figures((Path(folder) / "ngspice.log").read_text(), devices)


# comparison

def operating_rows(prediction, simulation):
    """Each transistor's predicted and simulated id, Vgs, Vds and gm/gds."""
    undrawn = [name for name in prediction["devices"] if name not in simulation["devices"]]
    if undrawn:
        raise AgreementError(f"the netlist has no {', '.join(undrawn)}, which the prediction holds")
    rows = []
    order = list(prediction["devices"]) + [name for name in simulation["devices"] if name not in prediction["devices"]]
    for name in order:
        simulated = simulation["devices"][name]
        predicted = prediction["devices"].get(name)
        rows.append({"name": name, "predicted": predicted, "simulated": simulated,
                     "saturated": predicted is not None and name not in NOT_SATURATED,
                     "compared": predicted is not None and name not in NOT_COMPARED})
    return rows


def operating_checks(design, simulation, devices):
    """The simulated operating point: saturation, output common mode and bias current."""
    checks = []
    for row in devices:
        if row["saturated"]:
            simulated = row["simulated"]
            margin = simulated["vds"] - simulated["vdsat"]
            checks.append({"check": f"{row['name']} Vds above Vdsat", "device": row["name"], "value": margin,
                           "shown": f"{margin * 1000:+.0f} mV", "limit": "above 0", "passed": margin > 0})
    vcmo = design["conditions"]["vcmo"]
    offset = simulation["output_common_mode"] - vcmo
    checks.append({"check": "output common mode - VCMO", "value": offset, "shown": f"{offset * 1000:+.1f} mV",
                   "limit": f"within {COMMON_MODE_TOLERANCE * 1000:g} mV", "passed": abs(offset) <= COMMON_MODE_TOLERANCE})
    target = design["bias"]["reference_ua"] * 1e-6
    reference = simulation["devices"].get(REFERENCE)
    if reference is None:
        raise AgreementError(f"simulation: the netlist has no {REFERENCE}, the reference diode")
    error = reference["id"] / target - 1
    checks.append({"check": f"bias current ({REFERENCE}) against {target * 1e6:g} uA", "value": error,
                   "shown": f"{error * 100:+.1f}%", "limit": f"within {BIAS_TOLERANCE * 100:g}%",
                   "passed": abs(error) <= BIAS_TOLERANCE})
    sense = simulation["dc_gain_real"]
    checks.append({"check": "open-loop gain has the sense of the symbol", "value": sense,
                   "shown": "outp - outn follows inp - inn" if sense > 0 else "inverted", "limit": "positive",
                   "passed": sense > 0})
    return checks


def agreement_rows(prediction, simulation, devices, judged=ROWS):
    rows = [Row(figure, label, kind, prediction[figure], simulation[figure], tolerance, figure in judged)
            for figure, (label, kind, tolerance) in BLOCK.items()]
    for row in devices:
        if not row["compared"]:
            continue
        predicted, simulated = row["predicted"], row["simulated"]
        rows.append(Row("vgs", f"{row['name']} Vgs", "absolute", predicted["vgs"], simulated["vgs"], VGS_TOLERANCE, "vgs" in judged))
        if row["saturated"]:
            rows.append(Row("gm_gds", f"{row['name']} gm/gds", "relative", ratio(predicted), ratio(simulated),
                            GM_GDS_TOLERANCE, "gm_gds" in judged))
    return rows


def ratio(point):
    return point["gm"] / point["gds"] if point["gds"] > 0 else math.nan


def least_saturation(checks):
    """The saturation check with the least Vds - Vdsat, the first of equals, or None."""
    chosen = None
    for check in checks:
        if "device" in check and (chosen is None or check["value"] < chosen["value"]):
            chosen = check
    return chosen


def worst(rows, figure):
    """The row of one figure with the largest difference, the first of equals; a nan counts as largest."""
    chosen = None
    for row in rows:
        if row.figure == figure and (chosen is None or _size(row) > _size(chosen)):
            chosen = row
    return chosen


def _size(row):
    size = abs(row.difference)
    return math.inf if math.isnan(size) else size


# report

def report(devices, checks, rows, netlist):
    lines = [f"operating point of {netlist} against the prediction"]
    lines.append(f"{'':7} {'id uA':^24} {'Vgs V':^23} {'Vds V':^23} {'gm/gds':^22} {'Vds-Vdsat':>9}")
    lines.append(f"{'device':7} " + " ".join(f"{'pred':>7} {'sim':>7} {'diff':>7}" for _ in range(4)) + f" {'sim mV':>9}")
    for row in devices:
        predicted, simulated = row["predicted"], row["simulated"]
        margin = f"{(simulated['vds'] - simulated['vdsat']) * 1000:9.0f}"
        if predicted is None:
            lines.append(f"{row['name']:7} {'':7} {simulated['id'] * 1e6:7.2f} {'':7} {'':7} {simulated['vgs']:7.3f} {'':7} "
                         f"{'':7} {simulated['vds']:7.3f} {'':7} {'':7} {'':7} {'':7} {'':9}  not predicted, a dummy")
            continue
        gain_p, gain_s = ratio(predicted), ratio(simulated)
        current = f"{(predicted['id'] / simulated['id'] - 1) * 100:+6.1f}%" if simulated["id"] > 1e-9 else f"{'':7}"
        gain = f"{(gain_p / gain_s - 1) * 100:+6.1f}%" if row["saturated"] and gain_s > 0 else f"{'':7}"
        note = "" if row["compared"] else "  switch, off in the bench"
        lines.append(
            f"{row['name']:7} {predicted['id'] * 1e6:7.2f} {simulated['id'] * 1e6:7.2f} {current} "
            f"{predicted['vgs']:7.3f} {simulated['vgs']:7.3f} {(predicted['vgs'] - simulated['vgs']) * 1000:+5.1f}mV "
            f"{predicted['vds']:7.3f} {simulated['vds']:7.3f} {(predicted['vds'] - simulated['vds']) * 1000:+5.1f}mV "
            f"{gain_p:7.1f} {gain_s:7.1f} {gain} {margin}{note}"
        )
    lines.append("")
    failed = [check for check in checks if not check["passed"]]
    for check in checks:
        if "device" not in check:
            lines.append(f"  {check['check']:48} {check['shown']:>30}  {check['limit']:16} {'ok' if check['passed'] else 'FAIL'}")
    saturated = [check for check in checks if "device" in check]
    least = least_saturation(checks)
    if least is not None:
        short = [check["device"] for check in saturated if not check["passed"]]
        lines.append(f"  {'saturated devices with Vds above Vdsat':48} {len(saturated) - len(short):>5} of {len(saturated):<3}"
                     f" least {least['device']} {least['shown']:>8}  {'':16} {'ok' if not short else 'FAIL ' + ' '.join(short)}")
    lines.append(f"operating point: {'PASS' if not failed else 'FAIL'}")
    lines.append("")
    lines.append("agreement at the nominal point")
    lines.append(f"  {'figure':38} {'predicted':>18} {'simulated':>18} {'difference':>11} {'tolerance':>10}  verdict")
    for row in [row for row in rows if row.figure in BLOCK] + [worst(rows, figure) for figure in ("vgs", "gm_gds")]:
        if row is None:
            continue
        label = row.label if row.figure in BLOCK else f"worst {row.label}"
        verdict = ("ok" if row.passed else "FAIL") if row.judged else "not judged"
        lines.append(f"  {label:38} {_value(row, row.predicted):>18} {_value(row, row.simulated):>18} "
                     f"{row.shown(row.difference):>11} {_tolerance(row):>10}  {verdict}")
    missed = [row for row in rows if row.judged and not row.passed]
    if missed:
        names = ", ".join(row.label for row in missed[:8]) + (f" and {len(missed) - 8} more" if len(missed) > 8 else "")
        lines.append(f"agreement: FAIL ({len(missed)} of {sum(row.judged for row in rows)} rows missed: {names})")
    else:
        lines.append(f"agreement: PASS ({sum(row.judged for row in rows)} rows)")
    left_out = sorted({row.figure for row in rows if not row.judged})
    if left_out:
        lines.append(f"note: not judged in this run: {', '.join(left_out)}")
    return "\n".join(lines)


def _value(row, value):
    if row.figure == "dc_gain":
        return f"{value:.0f} ({20 * math.log10(value):.2f} dB)" if value > 0 else f"{value:g}"
    if row.figure == "ugf":
        return f"{value * 1e-6:.1f} MHz"
    if row.figure == "supply_current":
        return f"{value * 1e3:.3f} mA"
    if row.figure == "phase_margin":
        return f"{value:.1f} deg"
    if row.figure == "vgs":
        return f"{value:.3f} V"
    return f"{value:.1f}"


def _tolerance(row):
    if row.kind == "relative":
        return f"{row.tolerance * 100:g}%"
    return f"{row.tolerance:g} deg" if row.figure == "phase_margin" else f"{row.tolerance * 1000:g} mV"


def agree(design_path, sizes_path, netlist, out, run, judged=ROWS, folder=None):
    design = load_design(design_path)
    sizes = load_sizes(sizes_path)
    prediction = predict(design, sizes, folder)
    simulation = simulate(design, netlist, run)
    devices = operating_rows(prediction, simulation)
    checks = operating_checks(design, simulation, devices)
    rows = agreement_rows(prediction, simulation, devices, judged)
    print(report(devices, checks, rows, netlist))
    result = {
        "source": f"written by `{COMMAND}`",
        "design": str(design_path), "sizes": str(sizes_path), "netlist": str(netlist),
        "point": nominal_point(design).name,
        "simulation": simulation,
        "operating": devices,
        "checks": checks,
        "agreement": [dict(asdict(row), difference=row.difference, passed=row.passed) for row in rows],
        "operating_point_passed": all(check["passed"] for check in checks),
        "agreement_passed": all(row.passed for row in rows if row.judged),
    }
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(json.dumps(result, indent=1, default=_number) + "\n")
    print(f"wrote {out}")
    return 0 if result["operating_point_passed"] and result["agreement_passed"] else 1


def _number(value):
    return float(value)


# every sign-off point

def predict_points(design, sizes, points, folder=None):
    """The tool's block figures at every point, for the given sizes."""
    operating = Operating(design, sizes, points, folder)
    figures = small_signal(design, operating)
    return [{"dc_gain": float(figures["gain"][k]), "ugf": float(figures["ugf"][k]),
             "phase_margin": float(figures["phase_margin"][k]), "supply_current": float(operating.supply_current[k])}
            for k in range(len(points))]


def simulate_corner(arguments):
    """One ngspice run of a corner's points; the block figures of each point."""
    design, netlist, points, folder = arguments
    run_ngspice(render_deck(design, netlist, [], points), folder, GMIN_STEPPING)
    values = printed_numbers((Path(folder) / "ngspice.log").read_text())
    found = []
    for k, point in enumerate(points):
        missing = [name for name in SCALARS if f"p{k}_{name}" not in values]
        if missing:
            raise AgreementError(f"simulation: no value for {missing[0]} at {point.name}")
        found.append({name: values[f"p{k}_{name}"] for name in SCALARS})
    return found


def corner_table(results):
    lines = [
        "| Point | Gain pred. (dB) | Gain sim. (dB) | UGF pred. (MHz) | UGF sim. (MHz) | PM pred. (deg) | PM sim. (deg) | PM diff. (deg) | Current pred. (mA) | Current sim. (mA) | Verdict |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for result in results:
        p, s = result["predicted"], result["simulated"]
        lines.append(
            f"| {result['point']} | {20 * math.log10(p['dc_gain']):.2f} | {20 * math.log10(s['dc_gain']):.2f} | "
            f"{p['ugf'] * 1e-6:.1f} | {s['ugf'] * 1e-6:.1f} | {p['phase_margin']:.1f} | {s['phase_margin']:.1f} | "
            f"{p['phase_margin'] - s['phase_margin']:+.1f} | {p['supply_current'] * 1e3:.3f} | {s['supply_current'] * 1e3:.3f} | "
            f"{'ok' if result['passed'] else 'FAIL: ' + ', '.join(result['missed'])} |")
    return "\n".join(lines)


def least_phase_margin(results):
    """The least simulated phase margin and its point. A NaN counts as the least, so that an
    undecided margin fails."""
    margins = [result["simulated"]["phase_margin"] for result in results]
    k = min(range(len(margins)), key=lambda index: -math.inf if math.isnan(margins[index]) else margins[index])
    return margins[k], results[k]["point"]


def agree_corners(design_path, sizes_path, netlist, limits, names, out, run, jobs, folder=None):
    """The block figures' agreement at every point of the named sign-off corners."""
    design = load_design(design_path)
    sizes = load_sizes(sizes_path)
    corners = dict(signoff_corners(limits))
    chosen = list(corners) if names == ["all"] else names
    unknown = [name for name in chosen if name not in corners]
    if unknown:
        raise AgreementError(f"{limits}: no sign-off corner {unknown[0]}; the corners are {', '.join(corners)}")
    read_netlist(netlist)
    points = [point for name in chosen for point in corners[name]]
    predicted = predict_points(design, sizes, points, folder)
    work = [(design, netlist, corners[name], Path(run) / name) for name in chosen]
    with ProcessPoolExecutor(max_workers=jobs or len(os.sched_getaffinity(0))) as pool:
        simulated = [figures for found in pool.map(simulate_corner, work) for figures in found]
    results = []
    for point, name, p, s in zip(points, [n for n in chosen for _ in corners[n]], predicted, simulated):
        rows = [Row(figure, label, kind, p[figure], s[figure], tolerance) for figure, (label, kind, tolerance) in BLOCK.items()]
        results.append({"corner": name, "point": point.name, "predicted": p, "simulated": s,
                        "missed": [row.label for row in rows if not row.passed], "passed": all(row.passed for row in rows)})
    print(f"agreement at {len(points)} points of {len(chosen)} sign-off corners, one ngspice run per corner")
    print(corner_table(results))
    worst = max(results, key=lambda result: abs(result["predicted"]["phase_margin"] - result["simulated"]["phase_margin"]))
    difference = worst["predicted"]["phase_margin"] - worst["simulated"]["phase_margin"]
    print(f"largest phase-margin difference: {difference:+.1f} deg at {worst['point']}")
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(json.dumps({"source": f"written by `{COMMAND} --corner {' '.join(names)}`", "netlist": str(netlist),
                                     "results": results}, indent=1) + "\n")
    print(f"wrote {out}")
    margin, where = least_phase_margin(results)
    held = margin >= PHASE_MARGIN_BEFORE_EXTRACTION
    print(f"simulated phase margin, least: {margin:.1f} deg at {where} (at least {PHASE_MARGIN_BEFORE_EXTRACTION:g} before "
          f"extraction) {'ok' if held else 'FAIL'}")
    failed = [result for result in results if not result["passed"]]
    print(f"agreement: {'PASS' if not failed else 'FAIL'} at {len(results) - len(failed)} of {len(results)} points")
    return 0 if not failed and held else 1


def main(argv=None):
    parser = argparse.ArgumentParser(prog="artsize agree", description="hold the tool's prediction to an ngspice run of the netlist")
    parser.add_argument("block", choices=["ota"])
    parser.add_argument("--design", default=DESIGN)
    parser.add_argument("--sizes", default=SIZES, help="the sizes the prediction is made for")
    parser.add_argument("--netlist", default=NETLIST, help="the netlist that is simulated")
    parser.add_argument("--out", default=None, help=f"{OUT}, or {CORNERS_OUT} with --corner, by default")
    parser.add_argument("--run", default=None, help=f"ngspice's run folder, emptied first; {RUN}, or {CORNERS_RUN} with --corner, by default")
    parser.add_argument("--rows", nargs="+", choices=ROWS, default=list(ROWS), help="agreement rows that decide the verdict")
    parser.add_argument("--folder", default=None, help="table folder; build/tables by default")
    parser.add_argument("--corner", nargs="+", default=None,
                        help="sign-off corners, or all: the block figures at each of their points, one ngspice run per corner")
    parser.add_argument("--limits", default=LIMITS, help="the specification's corners and points")
    parser.add_argument("--jobs", type=int, default=None, help="parallel ngspice runs; the cores present by default")
    arguments = parser.parse_args(argv)
    if arguments.corner:
        return agree_corners(arguments.design, arguments.sizes, arguments.netlist, arguments.limits, arguments.corner,
                             arguments.out or CORNERS_OUT, arguments.run or CORNERS_RUN, arguments.jobs, arguments.folder)
    return agree(arguments.design, arguments.sizes, arguments.netlist, arguments.out or OUT, arguments.run or RUN,
                 tuple(arguments.rows), arguments.folder)
