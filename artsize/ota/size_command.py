import argparse
import json
import math
import time
from pathlib import Path

import numpy as np

from artsize.circuit import FINGER, HEADROOM, read_limits, signoff_points, write_sizes
from artsize.lookup import table
from artsize.operating import fingers
from artsize.ota.design import load_design
from artsize.ota.operating_point import SizingError
from artsize.ota.prediction import SWING_EDGE
from artsize.ota.sizing import CASCODE_RATIO, FOLD_POLE_RATIO, TRIM_CORNER, all_points, check_headroom, size
from artsize.ota.topology import topology

DESIGN = "design/ota/design.toml"
LIMITS = "signoff/ota.limits.toml"
SIZES = "design/ota/sizes.json"
PREDICTION = "build/size/ota.json"
COMMAND = "artsize size ota"

# Spec rows that the sizing predicts, with the prediction that stands for each.
PREDICTED = {
    "dc_gain": ("gain_db", 1.0),
    "unity_gain_frequency": ("ugf", 1e-6),
    "phase_margin": ("phase_margin", 1.0),
    "supply_current": ("current", 1e3),
    "output_swing": ("swing", 1.0),
}


class HeadroomFailure(SizingError):
    pass


class FoldPoleFailure(SizingError):
    pass


class CascodeFailure(SizingError):
    pass


def sizes_text(result, design_path):
    """sizes.json, with its generator named on its first line."""
    lines = [f'{{"source": "written by `{COMMAND}` from {design_path}; edit that file, not this one",', ' "devices": {']
    entries = []
    order = [name for device in topology(result.design) for name in (device.name, device.partner) if name]
    order += [name for name in result.sizes if name not in order]
    for name in order:
        size = result.sizes[name]
        entry = {"type": size.type, "w": round(size.w, 6), "l": round(size.l, 6)}
        if size.type in FINGER:
            entry["nf"] = size.nf
        entry["m"] = size.m
        entries.append(f'  "{name}": {json.dumps(entry)}')
    lines.append(",\n".join(entries))
    lines.append(" }")
    lines.append("}")
    return "\n".join(lines) + "\n"


def _nominal(values):
    return float(np.asarray(values)[0])


def prediction(result):
    """Every device's operating point at the nominal point, and the block's figures at every point."""
    operating, figures = result.operating, result.figures
    devices = {}
    for device in topology(result.design):
        name, partner, role = device.name, device.partner, device.role
        point = operating.devices[name]
        size = result.sizes[name]
        entry = {
            "role": role, "type": size.type, "w": size.w, "l": size.l, "nf": size.nf, "m": size.m,
            "vgs": _nominal(point["VGS"]), "vds": _nominal(point["VDS"]), "vsb": _nominal(point["VSB"]),
            "vdsat": _nominal(point["VDSAT"]), "vth": _nominal(point["VTH"]), "id": _nominal(point["ID"]),
            "gm": _nominal(point["GM"]), "gds": _nominal(point["GDS"]), "gmb": _nominal(point["GMB"]),
            "cgg": _nominal(point["CGG"]),
        }
        devices[name] = entry
        if partner:
            devices[partner] = dict(entry)
    block = {
        key: [float(value) for value in np.asarray(values)]
        for key, values in figures.items()
    }
    return {
        "source": f"written by `{COMMAND}`",
        "nominal": result.points[0].name,
        "points": [point.name for point in result.points],
        "devices": devices,
        "nodes": {name: _nominal(value) for name, value in operating.nodes.items()},
        "block": block,
        "startup_fraction": [float(value) for value in operating.startup_fraction],
        "switch_resistance": {key: [float(v) for v in value] for key, value in operating.switch_resistance.items()},
        "cmfb_offset_current": [float(value) for value in operating.offset_current],
        "notes": result.notes,
    }


def report(result, limits_rows, signoff, seconds):
    """The tables that `artsize size ota` prints."""
    operating, figures, points = result.operating, result.figures, result.points
    lines = [f"sizing: {seconds:.2f} s with the tables loaded"]
    lines += [f"note: {note}" for note in result.notes]
    lines.append("")
    lines.append(f"devices at {points[0].name}")
    lines.append(f"{'name':8} {'type':14} {'w um':>7} {'l um':>5} {'nf':>4} {'id uA':>7} {'vgs V':>6} {'vds V':>6} {'vdsat V':>7} {'gm/id':>6} {'gm/gds':>7}")
    for device in topology(result.design):
        name, partner = device.name, device.partner
        size, point = result.sizes[name], operating.devices[name]
        label = f"{name}/{partner}" if partner else name
        gm, current, gds = _nominal(point["GM"]), _nominal(point["ID"]), _nominal(point["GDS"])
        lines.append(
            f"{label:8} {size.type.replace('_01v8', '').replace('_03v3', ''):14} {size.w:7.1f} {size.l:5.2f} {size.nf:4d} "
            f"{current * 1e6:7.2f} {_nominal(point['VGS']):6.3f} {_nominal(point['VDS']):6.3f} {_nominal(point['VDSAT']):7.3f} "
            f"{(gm / current if current > 0 else math.nan):6.1f} {(gm / gds if gds > 0 else math.nan):7.1f}"
        )
    for name in ("Cc", "Rz", "RB", "RS1", "CS1", "RU"):
        size = result.sizes[name]
        lines.append(f"{name:8} {size.type:18} w {size.w:.2f} um, l {size.l:.2f} um, m {size.m}")
    lines.append("")
    lines.append(f"headroom: least Vds - Vdsat of each device over the {len(result.headroom)} points (limit {HEADROOM * 1000:.0f} mV)")
    for row in result.headroom_table():
        if row.margin is None:
            lines.append(f"  {row.name:5} {row.role:46} not checked: {row.reason}")
        else:
            verdict = "ok" if row.margin >= HEADROOM else "FAIL"
            lines.append(f"  {row.name:5} {row.role:46} {row.margin * 1000:5.0f} mV (Vds {row.vds:.3f} V) at {row.point.name:20} {verdict}")
    lines.append("")
    lines.append(f"predictions at {points[0].name}")
    rows = [
        ("dc gain", figures["gain_db"], "dB", 1.0),
        ("unity-gain frequency", figures["ugf"], "MHz", 1e-6),
        ("loop crossover at the feedback factor", figures["crossover"], "MHz", 1e-6),
        ("phase margin", figures["phase_margin"], "deg", 1.0),
        ("supply current", figures["current"], "mA", 1e3),
        ("output swing at 1% gain error", figures["swing"], "Vpp", 1.0),
        ("CMFB loop unity-gain frequency (estimate)", figures["cmfb_ugf"], "MHz", 1e-6),
        ("CMFB loop phase margin (estimate)", figures["cmfb_phase_margin"], "deg", 1.0),
        ("output common mode above VCMO (estimate)", figures["cmfb_offset"], "mV", 1e3),
        ("common-mode step overshoot", figures["cm_overshoot"], "%", 1e2),
        ("common-mode step peak after", figures["cm_peak_time"], "ns", 1e9),
    ]
    for label, values, unit, factor in rows:
        value = _nominal(values) * factor
        shown = f"{value:9.3f} {unit}" if math.isfinite(value) else "not estimated for this CMFB load"
        lines.append(f"  {label:44} {shown}")
    if figures["swing_bound"][0]:
        lines.append(f"  (the swing search stops {SWING_EDGE * 1000:.0f} mV from each rail, so the swing is at least that)")
    lines.append("")
    lines.append("predictions against the specification's limits, at the worst sign-off point")
    signoff = [points.index(point) for point in signoff]
    for row in limits_rows:
        key, factor = PREDICTED[row["name"]]
        values = np.asarray(figures[key])[signoff] * factor
        if "min" in row:
            k = int(np.nanargmin(values))
            verdict = "ok" if values[k] >= row["min"] else "below"
            limit = f">= {row['min']:g}"
        else:
            k = int(np.nanargmax(values))
            verdict = "ok" if values[k] <= row["max"] else "above"
            limit = f"<= {row['max']:g}"
        bound = " (search bound)" if key == "swing" and figures["swing_bound"][signoff[k]] else ""
        lines.append(f"  {row['name']:22} {values[k]:9.3f} {row['unit']:18} {limit:8} at {points[signoff[k]].name:28} {verdict}{bound}")
    lines.append("")
    high = [k for k, p in enumerate(points) if p.rc == "high" and p.temp == 85]
    lines.append(
        f"unity-gain frequency at rc high, 85 C: {np.min(figures['ugf'][high]) * 1e-6:.1f} MHz at least "
        f"({points[high[int(np.argmin(figures['ugf'][high]))]].name})"
    )
    budget = result.design["targets"]["settle_fraction"] * result.design["targets"]["phase_ns"]
    slowest = result.settling_points[int(np.argmax(figures["settle"][result.settling_points]))]
    trim = [k for k, p in enumerate(points) if (p.process, p.temp, p.rc) == TRIM_CORNER]
    corner = trim[int(np.argmax(figures["settle"][trim]))]
    for k, label in ((slowest, "slowest point"), (corner, "the trim corner")):
        lines.append(
            f"settling at {points[k].name} ({label}): linear {figures['settle_linear'][k] * 1e9:.1f} ns + reset slewing "
            f"{figures['settle_reset'][k] * 1e9:.1f} ns + load slewing {figures['settle_load'][k] * 1e9:.1f} ns = "
            f"{figures['settle'][k] * 1e9:.1f} ns against {budget:.1f} ns"
        )
    ratio, k = result.fold_pole_ratio()
    lines.append(
        f"fold-node pole, least over the sign-off points: {ratio:.2f} times the loop crossover, {figures['fold_pole'][k] * 1e-6:.0f} "
        f"against {figures['crossover'][k] * 1e-6:.1f} MHz at {points[k].name} (at least {FOLD_POLE_RATIO:g}) "
        f"{'ok' if ratio >= FOLD_POLE_RATIO else 'FAIL'}"
    )
    ratio, k = result.cascode_ratio()
    lines.append(
        f"cascode current, least over every point: {ratio:.3f} times the input device's at {points[k].name} "
        f"(at least {CASCODE_RATIO:g}) {'ok' if ratio >= CASCODE_RATIO else 'FAIL'}"
    )
    k = signoff[int(np.argmax(figures["cm_overshoot"][signoff]))]
    lines.append(f"common-mode step overshoot, worst of the sign-off points: {figures['cm_overshoot'][k] * 100:.1f}% "
                 f"at {points[k].name}, peaking {figures['cm_peak_time'][k] * 1e9:.1f} ns after the step")
    worst = {label: float(np.max(values[result.headroom])) for label, values in operating.switch_resistance.items()}
    lines.append("phase-1 reset on-resistance, worst of the headroom points: " + ", ".join(f"{label} {value:.0f} ohm" for label, value in worst.items()))
    lines.append(f"start-up injector current, worst of the headroom points: {np.max(operating.startup_fraction[result.headroom]):.2e} of the reference")
    return "\n".join(lines)


def limit_rows(limits):
    data = read_limits(limits)
    rows = [row for row in data.get("spec", []) if row.get("name") in PREDICTED and not row.get("stretch")]
    missing = set(PREDICTED) - {row["name"] for row in rows}
    if missing:
        raise SizingError(f"{limits}: no binding row for {', '.join(sorted(missing))}")
    return rows


def load_tables(design, points, folder=None):
    """Read every table the sizing reads, and stack each device's lengths over the points."""
    pairs = [(point.process, point.temp) for point in points]
    for group in design.groups.values():
        for kind, length in group.candidates():
            for point in points:
                table(kind, point.process, point.temp, folder)
            fingers(kind, length, pairs, folder)
            fingers(kind, length, pairs[:1], folder)


def run(design_path, limits, sizes_path, out, check, folder=None):
    design = load_design(design_path)
    rows = limit_rows(limits)
    points = all_points(design, limits)
    start = time.perf_counter()
    load_tables(design, points, folder)
    loaded = time.perf_counter() - start
    start = time.perf_counter()
    result = size(design, limits, folder)
    seconds = time.perf_counter() - start
    print(f"tables: {loaded:.2f} s to load")
    print(report(result, rows, signoff_points(limits), seconds))
    failures = check_headroom(result.headroom_table())
    if failures:
        listed = "; ".join(f"{row.name} keeps {row.margin * 1000:.0f} mV at {row.point.name}" for row in failures)
        count = f"{len(failures)} device{'s' if len(failures) > 1 else ''} keep{'' if len(failures) > 1 else 's'}"
        raise HeadroomFailure(f"headroom: {count} less than {HEADROOM * 1000:.0f} mV: {listed}")
    ratio, k = result.fold_pole_ratio()
    if not ratio >= FOLD_POLE_RATIO:
        raise FoldPoleFailure(f"fold node: its pole is {ratio:.2f} times the loop crossover at {result.points[k].name}, "
                              f"under {FOLD_POLE_RATIO:g}")
    ratio, k = result.cascode_ratio()
    if not ratio >= CASCODE_RATIO:
        raise CascodeFailure(f"cascode current: {ratio:.3f} times the input device's at {result.points[k].name}, "
                             f"under {CASCODE_RATIO:g}")
    write_sizes(sizes_path, sizes_text(result, design_path), COMMAND, check)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(json.dumps(prediction(result), indent=1) + "\n")
    print(f"wrote {out}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="artsize size", description="size a block from the gm/ID tables")
    parser.add_argument("block", choices=["ota"])
    parser.add_argument("--design", default=DESIGN)
    parser.add_argument("--limits", default=LIMITS)
    parser.add_argument("--sizes", default=SIZES)
    parser.add_argument("--out", default=PREDICTION)
    parser.add_argument("--check", action="store_true", help="fail when the committed sizes differ from what the tool writes")
    parser.add_argument("--folder", default=None, help="table folder; build/tables by default")
    arguments = parser.parse_args(argv)
    return run(arguments.design, arguments.limits, arguments.sizes, arguments.out, arguments.check, arguments.folder)
