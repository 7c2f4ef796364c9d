import argparse
import json
import os
import re
from concurrent.futures import ProcessPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from artsize.cli import InputError
from artsize.kit import CORNERS, RC_CORNERS, find_kit
from artsize.ngspice import GMIN_STEPPING, deck_template, printed_numbers, read_wrdata, run_ngspice, settle_time, transistors
from artsize.ota.agreement import CELL, COMMON_MODE_TOLERANCE, NETLIST
from artsize.ota.design import load_design

DESIGN = "design/ota/design.toml"
RUN = "build/powerup"
COMMAND = "artsize powerup"
TEMPERATURES = (0, 85)
SUPPLIES = (1.4, 1.6)
RAMPS = (1e-6, 1e-3)
# The fixed subset that CI runs: the four outer processes at both temperatures, both ramps and
# both resistor corners, at the low supply.
CI_PROCESSES = ("ss", "ff", "sf", "fs")
CI_SUPPLY = 1.4

REFERENCE_DEVICE = "MB1"
INJECTOR_DEVICE = "MS2"
# The stated limits. The reference current must be within 1% and the output common mode within
# 5 mV of the operating point by 20 us after the supply reaches its final value, and stay there.
# From then on the injector may carry at most 0.1% of the reference.
REFERENCE_TOLERANCE = 0.01
COMMON_MODE_BAND = 0.005
SETTLE_LIMIT = 20e-6
RECORD_AFTER = 50e-6
INJECTOR_FRACTION = 1e-3
# The operating point that the transient is held to must itself be the running state.
REFERENCE_FLOOR = 0.5
SUPPLY_TOLERANCE = 0.002
QUANTITIES = ("reference", "common_mode")
FIGURE_LINE = re.compile(r"^(\S+ (?:reference|common_mode)) = (.*)$")
COLUMNS = ("reference", "injector", "outp", "outn", "vdd")


class PowerupError(InputError, RuntimeError):
    pass


@dataclass(frozen=True)
class Case:
    process: str
    rc: str
    temp: int
    vdd: float
    ramp: float

    @property
    def group(self):
        return f"{self.process}_rc_{self.rc}"

    @property
    def name(self):
        ramp = f"{self.ramp * 1e6:g}us" if self.ramp < 1e-3 else f"{self.ramp * 1e3:g}ms"
        return f"{self.group}_{self.temp}c_{self.vdd:g}v_{ramp}".replace(".", "p")

    @property
    def stop(self):
        return self.ramp + RECORD_AFTER

    @property
    def step(self):
        return self.ramp / 200

    @property
    def max_step(self):
        return min(self.ramp / 50, 0.5e-6)


def cases(selection="all"):
    """Every power-up case, or the fixed subset that CI runs."""
    if selection not in ("all", "ci"):
        raise PowerupError(f"unknown case selection {selection!r}; it is all or ci")
    processes = CORNERS if selection == "all" else CI_PROCESSES
    supplies = SUPPLIES if selection == "all" else (CI_SUPPLY,)
    return [
        Case(process, rc, temp, vdd, ramp)
        for process in processes for rc in RC_CORNERS for temp in TEMPERATURES for vdd in supplies for ramp in RAMPS
    ]


def groups(chosen):
    """The cases of each process and resistor corner, which share one ngspice process."""
    grouped = {}
    for case in chosen:
        grouped.setdefault((case.process, case.rc), []).append(case)
    return grouped


# simulation

def device_paths(netlist):
    """The ngspice current vectors of the reference diode and of the start-up injector."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise PowerupError(f"{netlist}: cannot read the netlist ({error.strerror}); make netlists builds it") from None
    paths = {device.name: device.path.lower() for device in transistors(text, CELL)}
    missing = [name for name in (REFERENCE_DEVICE, INJECTOR_DEVICE) if name not in paths]
    if missing:
        raise PowerupError(f"{netlist}: no {' or '.join(missing)}, which the power-up test reads")
    return {name: f"@m.xota.{paths[name]}[id]" for name in (REFERENCE_DEVICE, INJECTOR_DEVICE)}


def render_deck(design, netlist, process, rc, group_cases, paths, kit=None):
    kit = kit or find_kit()
    conditions, load = design["conditions"], design["load"]
    return deck_template("powerup.spice.j2").render(
        process=process, rc=rc, corner=kit.corner_text(process, rc), netlist=Path(netlist).resolve(),
        vcmi=conditions["vcmi"], vcmo=conditions["vcmo"], load=f"{load['load_pf'] + load['feedback_pf']:g}p",
        reference=paths[REFERENCE_DEVICE], injector=paths[INJECTOR_DEVICE],
        cases=[{"name": case.name, "vdd": f"{case.vdd:g}", "ramp": f"{case.ramp:g}", "temp": case.temp,
                "step": f"{case.step:g}", "stop": f"{case.stop:g}", "max_step": f"{case.max_step:g}"} for case in group_cases],
    )


def parse_operating(text, group_cases):
    """Each case's operating-point reference current and output common mode, printed once each."""
    values = printed_numbers(text, FIGURE_LINE, PowerupError)
    operating = {}
    for case in group_cases:
        missing = [quantity for quantity in QUANTITIES if f"{case.name} {quantity}" not in values]
        if missing:
            raise PowerupError(f"simulation: no operating-point {missing[0]} for {case.name}")
        operating[case.name] = {quantity: values[f"{case.name} {quantity}"] for quantity in QUANTITIES}
    return operating


def read_waveform(path, paths):
    """One case's transient as written by wrdata, refusing anything missing, short or odd. The
    injector may hold zero on every row."""
    expected = ["time", paths[REFERENCE_DEVICE], paths[INJECTOR_DEVICE], "v(outp)", "v(outn)", "v(vdd)"]
    waveform = read_wrdata(path, expected, ("time", *COLUMNS), PowerupError, zero_may_hold=True)
    waveform["reference"] = np.abs(waveform["reference"])
    waveform["injector"] = np.abs(waveform["injector"])
    return waveform


def simulate_group(arguments):
    design, netlist, process, rc, group_cases, paths, folder = arguments
    folder = Path(folder)
    run_ngspice(render_deck(design, netlist, process, rc, group_cases, paths), folder, GMIN_STEPPING)
    operating = parse_operating((folder / "ngspice.log").read_text(), group_cases)
    return {case.name: judge(case, read_waveform(folder / f"{case.name}.txt", paths), operating[case.name], design)
            for case in group_cases}


# judgement

def judge(case, waveform, operating, design):
    """The verdict of one case, with its figures and the reasons for any miss."""
    time = waveform["time"]
    reasons = []
    if time[-1] < case.stop * (1 - 1e-6):
        raise PowerupError(f"{case.name}: the record ends at {time[-1] * 1e6:.3f} us, before {case.stop * 1e6:.3f} us")
    halfway = float(np.interp(case.ramp / 2, time, waveform["vdd"]))
    final = float(waveform["vdd"][-1])
    if abs(final - case.vdd) > SUPPLY_TOLERANCE or abs(halfway - case.vdd / 2) > SUPPLY_TOLERANCE:
        raise PowerupError(f"{case.name}: the supply reads {halfway:.4f} V halfway up the ramp and {final:.4f} V at the end, "
                           f"not the case's {case.vdd / 2:g} and {case.vdd:g} V")
    reference, common_mode = operating["reference"], operating["common_mode"]
    if waveform["vdd"][0] > 0.01 * case.vdd or waveform["reference"][0] > REFERENCE_TOLERANCE * reference:
        raise PowerupError(f"{case.name}: the record starts at {waveform['vdd'][0]:.4f} V with {waveform['reference'][0]:.3e} A "
                           f"in the reference, not from a discharged supply")
    design_reference = design["bias"]["reference_ua"] * 1e-6
    vcmo = design["conditions"]["vcmo"]
    if reference < REFERENCE_FLOOR * design_reference:
        reasons.append(f"operating-point reference {reference * 1e6:.3f} uA is below {REFERENCE_FLOOR:g} of the design's "
                       f"{design_reference * 1e6:g} uA, so it is not the running state")
    if abs(common_mode - vcmo) > COMMON_MODE_TOLERANCE:
        reasons.append(f"operating-point output common mode {common_mode:.4f} V is more than "
                       f"{COMMON_MODE_TOLERANCE * 1e3:g} mV from VCMO")
    after = time - case.ramp
    settled = {
        "reference": settle_time(after, waveform["reference"], reference, REFERENCE_TOLERANCE * reference),
        "common_mode": settle_time(after, (waveform["outp"] + waveform["outn"]) / 2, common_mode, COMMON_MODE_BAND),
    }
    for name, value in settled.items():
        if value is None:
            reasons.append(f"the {name.replace('_', ' ')} is outside its band at the end of the record")
        elif value > SETTLE_LIMIT:
            reasons.append(f"the {name.replace('_', ' ')} settles {value * 1e6:.2f} us after the ramp, past {SETTLE_LIMIT * 1e6:g} us")
    window = after >= SETTLE_LIMIT
    injector = float(np.max(waveform["injector"][window])) / reference
    if injector > INJECTOR_FRACTION:
        reasons.append(f"the injector carries {injector:.2e} of the reference after {SETTLE_LIMIT * 1e6:g} us, "
                       f"above {INJECTOR_FRACTION:g}")
    times = [value for value in settled.values() if value is not None]
    return {
        "case": asdict(case), "name": case.name,
        "operating_reference": reference, "operating_common_mode": common_mode,
        "final_reference": float(waveform["reference"][-1]),
        "settle_reference": settled["reference"], "settle_common_mode": settled["common_mode"],
        "settle": max(times) if len(times) == len(settled) else None,
        "injector_fraction": injector,
        "passed": not reasons, "reasons": reasons,
    }


# report

def table(results):
    """One row per process, resistor corner, temperature and supply, with both ramps side by side."""
    rows = {}
    for result in results:
        case = Case(**result["case"])
        rows.setdefault((case.process, case.rc, case.temp, case.vdd), {})[case.ramp] = result
    lines = [
        "| Point | Reference (uA) | Output CM (V) | Settled after the 1 us ramp (us) | Settled after the 1 ms ramp (us) | Injector, largest (of the reference) | Verdict |",
        "|---|---|---|---|---|---|---|",
    ]
    for (process, rc, temp, vdd), ramps in rows.items():
        first = next(iter(ramps.values()))
        settles = [_settle(ramps.get(ramp)) for ramp in RAMPS]
        injector = max(result["injector_fraction"] for result in ramps.values())
        verdict = "pass" if all(result["passed"] for result in ramps.values()) else "FAIL"
        lines.append(f"| {process}, rc {rc}, {temp} C, {vdd:g} V | {first['operating_reference'] * 1e6:.3f} | "
                     f"{first['operating_common_mode']:.4f} | {settles[0]} | {settles[1]} | {injector:.1e} | {verdict} |")
    return "\n".join(lines)


def _settle(result):
    if result is None:
        return "not run"
    if result["settle"] is None:
        return "never"
    return f"{result['settle'] * 1e6 + 0.0:.2f}".replace("-0.00", "0.00")


def powerup(design_path, netlist, selection, run, out, jobs):
    design = load_design(design_path)
    chosen = cases(selection)
    paths = device_paths(netlist)
    work = [(design, netlist, process, rc, group_cases, paths, Path(run) / f"{process}_rc_{rc}")
            for (process, rc), group_cases in groups(chosen).items()]
    with ProcessPoolExecutor(max_workers=jobs or len(os.sched_getaffinity(0))) as pool:
        judged = {}
        for found in pool.map(simulate_group, work):
            judged.update(found)
    results = [judged[case.name] for case in chosen]
    print(f"power-up from 0 V with every node discharged, {len(results)} cases in {len(work)} ngspice runs, "
          f"reference within {REFERENCE_TOLERANCE * 100:g}% and output common mode within {COMMON_MODE_BAND * 1e3:g} mV "
          f"of the operating point by {SETTLE_LIMIT * 1e6:g} us after the ramp, injector below {INJECTOR_FRACTION:g} of the reference")
    print(table(results))
    failed = [result for result in results if not result["passed"]]
    for result in failed:
        print(f"{result['name']}: {'; '.join(result['reasons'])}")
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(json.dumps({
        "source": f"written by `{COMMAND} --cases {selection}`", "netlist": str(netlist),
        "limits": {"reference_tolerance": REFERENCE_TOLERANCE, "common_mode_band": COMMON_MODE_BAND,
                   "settle_limit": SETTLE_LIMIT, "injector_fraction": INJECTOR_FRACTION},
        "results": results, "passed": not failed,
    }, indent=1) + "\n")
    print(f"wrote {out}")
    print(f"power-up: {'PASS' if not failed else 'FAIL'}, {len(results) - len(failed)} of {len(results)} cases")
    return 0 if not failed else 1


def main(argv=None):
    parser = argparse.ArgumentParser(prog="artsize powerup", description="power the OTA up from 0 V at the corners")
    parser.add_argument("--cases", choices=["all", "ci"], default="all", help="all 80 cases, or the fixed subset that CI runs")
    parser.add_argument("--design", default=DESIGN)
    parser.add_argument("--netlist", default=NETLIST)
    parser.add_argument("--run", default=RUN, help="folder for one ngspice run folder per process and resistor corner")
    parser.add_argument("--out", default=None, help="build/powerup/CASES.json by default")
    parser.add_argument("--jobs", type=int, default=None, help="parallel ngspice runs; the cores present by default")
    arguments = parser.parse_args(argv)
    out = arguments.out or f"{arguments.run}/{arguments.cases}.json"
    return powerup(arguments.design, arguments.netlist, arguments.cases, arguments.run, out, arguments.jobs)
