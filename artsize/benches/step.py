import argparse
import json
import math
import os
import re
from concurrent.futures import ProcessPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from artsize.circuit import Point
from artsize.cli import InputError
from artsize.netlist import NetlistError, cells
from artsize.ngspice import deck_template, library, printed_numbers, read_wrdata, run_ngspice, settle_time, transistors
from artsize.ota.agreement import CELL, COMMON_MODE_TOLERANCE, NETLIST
from artsize.ota.design import load_design
from artsize.ota.prediction import feedback

DESIGN = "design/ota/design.toml"
PREDICTION = "build/size/ota.json"
RUN = "build/step"
OUT = "build/step/result.json"
COMMAND = "artsize step"
CASCODES = ("M6", "M7")
INPUT_DEVICE = "M1"

# The drive steps at STEP_AT with a linear edge, sized so that the OTA's own differential input
# first jumps by INPUT_JUMP.
STEP_AT = 1e-9
EDGE = 100e-12
STOP = 100e-9
MAX_STEP = 10e-12
INPUT_JUMP = 0.5
# The first-stage outputs pull the outputs against the step through Rz and Cc during the edge,
# and Cf passes that kick on to the inputs, which at these sizes adds about 0.09 V to the jump.
# The tolerance is a check of the bench, wide enough for that and tight enough for a factor of 2.
JUMP_TOLERANCE = 0.25
JUMP_WINDOW = 2e-9
# The cascode must never turn off. As sized it carries at least 1.2 times the input device's
# current, so the whole tail in one input device leaves the starved cascode at least 0.2/1.2 of it.
CASCODE_FRACTION = 0.10
# The settling time must agree with the sizing's prediction for the same step, its closed-loop
# linear settling and its slewing scaled from the reset step to this one, within this fraction.
SETTLE_AGREEMENT = 0.30
# The transient must start from the operating point that the fractions are taken of.
RESTING_TOLERANCE = 0.01
# A settling time is reported only when the output then stays in its band for this long.
STEADY = 10e-9
# The gate capacitance is read in farads, and a value this large is of some other unit.
GATE_LIMIT = 1e-10
WRITTEN = ("time", *CASCODES, "inp", "inn", "outp", "outn")
FIGURE_LINE = re.compile(r"^(M\d+) = (.*)$")


class StepError(InputError, RuntimeError):
    pass


@dataclass(frozen=True)
class Case:
    process: str
    temp: int
    vdd: float
    rc: str = "nominal"
    sign: int = 1

    @property
    def name(self):
        direction = "up" if self.sign > 0 else "down"
        return f"{self.process}_{self.temp}c_{self.vdd:g}v_{direction}".replace(".", "p")

    @property
    def label(self):
        direction = "rising" if self.sign > 0 else "falling"
        return f"{self.process}, rc {self.rc}, {self.temp} C, {self.vdd:g} V, {direction}"

    @property
    def sizing_name(self):
        return Point(self.process, self.temp, self.vdd, self.rc).name


# A rising step starves M6 and a falling one M7. sf, 0 C, 1.6 V is where the sizing finds the
# least cascode current for its input device's.
CASES = tuple(
    Case(process, temp, vdd, sign=sign)
    for process, temp, vdd in (("tt", 27, 1.5), ("ss", 0, 1.4), ("sf", 0, 1.6)) for sign in (1, -1)
)


# inputs

def read_netlist(netlist):
    try:
        return Path(netlist).read_text()
    except OSError as error:
        raise StepError(f"{netlist}: cannot read the netlist ({error.strerror}); make netlists builds it") from None


def device_paths(text, netlist="netlist"):
    """The ngspice drain-current vectors of the PMOS cascodes."""
    paths = {device.name: device.path.lower() for device in transistors(text, CELL)}
    missing = [name for name in CASCODES if name not in paths]
    if missing:
        raise StepError(f"{netlist}: no {' or '.join(missing)}, which the step test reads")
    return {name: f"@m.xota.{paths[name]}[id]" for name in CASCODES}


def drawn_size(text, name, netlist="netlist"):
    """A transistor's drawn W, L and finger count as the netlist gives them."""
    try:
        blocks = cells(text, str(netlist))
    except NetlistError as error:
        raise StepError(str(error)) from None
    found = [words for block in blocks.values() for words in block["lines"] if words[0].upper() == f"X{name}"]
    if len(found) != 1:
        raise StepError(f"{netlist}: {name} stands {len(found)} times, not once")
    values = {}
    for word in found[0]:
        key, _, value = word.partition("=")
        if key.lower() in ("w", "l", "nf"):
            try:
                values[key.lower()] = float(value)
            except ValueError:
                raise StepError(f"{netlist}: {name} has {word}, not a number") from None
    if len(values) != 3:
        raise StepError(f"{netlist}: {name} lacks its W, L or nf")
    return values


def read_gate_capacitance(path, drawn):
    """The input device's predicted gate capacitance in farads, from a prediction of the netlist's sizes."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise StepError(f"{path}: cannot read the prediction ({error.strerror}); make size writes it") from None
    except json.JSONDecodeError as error:
        raise StepError(f"{path}: the prediction is not JSON ({error.msg} at line {error.lineno})") from None
    try:
        device = data["devices"][INPUT_DEVICE]
        value = device["cgg"]
    except (TypeError, KeyError):
        raise StepError(f"{path}: the prediction has no devices.{INPUT_DEVICE}.cgg") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise StepError(f"{path}: devices.{INPUT_DEVICE}.cgg is {value!r}, not a number")
    if not 0 < value < GATE_LIMIT:
        raise StepError(f"{path}: devices.{INPUT_DEVICE}.cgg is {value!r}, not a gate capacitance in farads")
    for key, drawn_value in drawn.items():
        predicted = device.get(key)
        if isinstance(predicted, bool) or not isinstance(predicted, (int, float)) or not math.isclose(predicted, drawn_value, rel_tol=1e-6):
            raise StepError(f"{path}: the prediction's {INPUT_DEVICE} has {key} {predicted!r} where the netlist has {drawn_value:g}, "
                            f"so it is of other sizes")
    return float(value)


def read_settling(path, cases, reset_step):
    """The sizing's linear settling and reset slewing at each point, by the point's name."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
        names, block = data["points"], data["block"]
        linear, slewing = block["settle_linear"], block["settle_reset"]
    except OSError as error:
        raise StepError(f"{path}: cannot read the prediction ({error.strerror}); make size writes it") from None
    except (json.JSONDecodeError, TypeError, KeyError):
        raise StepError(f"{path}: the prediction has no points or no block settle_linear and settle_reset") from None
    found = {}
    for case in cases:
        if case.sizing_name not in names:
            raise StepError(f"{path}: the prediction has no point {case.sizing_name}")
        k = names.index(case.sizing_name)
        try:
            values = float(linear[k]), float(slewing[k])
        except (IndexError, TypeError, ValueError):
            raise StepError(f"{path}: the prediction's settling at {case.sizing_name} is missing or not a number") from None
        if not all(math.isfinite(value) and value > 0 for value in values):
            raise StepError(f"{path}: the prediction's settling at {case.sizing_name} is {values}, not two positive times")
        found[case.name] = (*values, reset_step)
    return found


def drive_step(design, gate):
    """The differential drive step that first moves the OTA's own input difference by INPUT_JUMP."""
    return INPUT_JUMP / feedback(design["load"], gate).input_share


# simulation

def render_deck(design, netlist, case, paths, gate):
    conditions, load = design["conditions"], design["load"]
    return deck_template("step.spice.j2").render(
        point=case.label, corner=library(case), netlist=Path(netlist).resolve(), temp=case.temp, vdd=f"{case.vdd:g}",
        vcmi=conditions["vcmi"], vcmo=conditions["vcmo"],
        sample=f"{load['sample_pf']:g}p", feedback=f"{load['feedback_pf']:g}p", load=f"{load['load_pf']:g}p",
        edge=f"{STEP_AT:g}", edge_end=f"{STEP_AT + EDGE:g}", drive_p=f"{case.sign * drive_step(design, gate) / 2:.6g}", drive_n=f"{-case.sign * drive_step(design, gate) / 2:.6g}",
        cascodes=[paths[name] for name in CASCODES], currents=[(name, paths[name]) for name in CASCODES],
        step=f"{MAX_STEP:g}", stop=f"{STOP:g}", max_step=f"{MAX_STEP:g}", waveform=f"{case.name}.txt",
    )


def parse_operating(text):
    """Each cascode's operating-point drain current, printed once."""
    values = printed_numbers(text, FIGURE_LINE, StepError)
    missing = [name for name in CASCODES if name not in values]
    if missing:
        raise StepError(f"simulation: no operating-point current of {missing[0]}")
    return {name: values[name] for name in CASCODES}


def read_waveform(path, paths):
    """One point's transient as written by wrdata, refusing anything missing, short or odd. Every
    vector of this record moves with the step, so none may hold one value on every row."""
    expected = ["time", *(paths[name] for name in CASCODES), "v(inp)", "v(inn)", "v(outp)", "v(outn)"]
    return read_wrdata(path, expected, WRITTEN, StepError)


def simulate_case(arguments):
    design, netlist, case, paths, gate, predicted, folder = arguments
    folder = Path(folder)
    run_ngspice(render_deck(design, netlist, case, paths, gate), folder)
    operating = parse_operating((folder / "ngspice.log").read_text())
    waveform = read_waveform(folder / f"{case.name}.txt", paths)
    return judge(case, waveform, operating, design["targets"]["settle_error"], design["conditions"]["vcmo"], predicted)


# judgement

def judge(case, waveform, operating, settle_error, vcmo, predicted):
    """The verdict of one point, with its figures and the reasons for any miss. predicted holds
    the sizing's linear settling and reset slewing at the point and the reset step it slews."""
    time = waveform["time"]
    if time[0] > 0 or time[-1] < STOP * (1 - 1e-6):
        raise StepError(f"{case.name}: the record runs from {time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns, "
                        f"not from 0 to {STOP * 1e9:g} ns")
    before = time < STEP_AT
    after = time >= STEP_AT
    common_mode = float(waveform["outp"][0] + waveform["outn"][0]) / 2
    if abs(common_mode - vcmo) > COMMON_MODE_TOLERANCE:
        raise StepError(f"{case.name}: the output common mode rests at {common_mode:.4f} V, more than "
                        f"{COMMON_MODE_TOLERANCE * 1e3:g} mV from VCMO, so the operating point is not the running state")
    difference = waveform["inp"] - waveform["inn"]
    window = after & (time <= STEP_AT + JUMP_WINDOW)
    if not before.any() or not window.any():
        raise StepError(f"{case.name}: the record has no sample before the edge or none within {JUMP_WINDOW * 1e9:g} ns after it")
    jump = float(np.max(np.abs(difference[window] - difference[before][-1])))
    if abs(jump - INPUT_JUMP) > JUMP_TOLERANCE * INPUT_JUMP:
        raise StepError(f"{case.name}: the differential input jumps {jump:.4f} V, not within {JUMP_TOLERANCE * 100:g}% of "
                        f"{INPUT_JUMP:g} V, so the drive does not give the step the test is for")
    reasons, cascodes = [], {}
    for name in CASCODES:
        resting, current = operating[name], waveform[name]
        if resting == 0:
            raise StepError(f"{case.name}: {name} carries no current at the operating point")
        start = float(current[before][-1])
        if abs(start - resting) > RESTING_TOLERANCE * abs(resting):
            raise StepError(f"{case.name}: {name} carries {start:.4e} A before the step, not its operating-point "
                            f"{resting:.4e} A, so the transient does not start from the operating point")
        least = float(np.min(current[after] / resting))
        cascodes[name] = {"operating": resting, "least_fraction": least}
        if least < CASCODE_FRACTION:
            reasons.append(f"{name} falls to {least:.3f} of its operating-point current, below {CASCODE_FRACTION:g}")
    output = waveform["outp"] - waveform["outn"]
    resting_output, final = float(output[before][-1]), float(output[-1])
    band = settle_error * abs(final - resting_output)
    settle = settle_time(time[after] - STEP_AT, output[after], final, band)
    if settle > STOP - STEP_AT - STEADY:
        settle = None
    linear, slewing, reset_step = predicted
    expected = linear + slewing * abs(final - resting_output) / 2 / reset_step
    if settle is None:
        reasons.append(f"the output is not settled {STEADY * 1e9:g} ns before the end of the record")
    elif abs(settle / expected - 1) > SETTLE_AGREEMENT:
        reasons.append(f"the output settles in {settle * 1e9:.2f} ns against the sizing's {expected * 1e9:.2f} ns, "
                       f"more than {SETTLE_AGREEMENT * 100:g}% apart")
    return {
        "case": asdict(case), "name": case.name, "input_jump": jump, "cascodes": cascodes,
        "resting_common_mode": common_mode, "resting_output": resting_output, "final_output": final, "settle": settle, "settle_band": band,
        "predicted_settle": expected, "passed": not reasons, "reasons": reasons,
    }


# report

def table(results):
    lines = [
        "| Point | Input jump (V) | M6 at rest (uA) | M6 least (of rest) | M7 at rest (uA) | M7 least (of rest) "
        "| Settled after the edge (ns) | Sizing's settling (ns) | Final output difference (V) | Verdict |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for result in results:
        figures = [f"{abs(result['cascodes'][name]['operating']) * 1e6:.2f} | {result['cascodes'][name]['least_fraction']:.3f}"
                      for name in CASCODES]
        settle = "not settled" if result["settle"] is None else f"{result['settle'] * 1e9:.2f}"
        lines.append(f"| {Case(**result['case']).label} | {result['input_jump']:.4f} | {' | '.join(figures)} | {settle} | "
                     f"{result['predicted_settle'] * 1e9:.2f} | "
                     f"{result['final_output']:.4f} | {'pass' if result['passed'] else 'FAIL'} |")
    return "\n".join(lines)


def step(design_path, netlist, prediction, run, out, jobs):
    design = load_design(design_path)
    text = read_netlist(netlist)
    paths = device_paths(text, netlist)
    gate = read_gate_capacitance(prediction, drawn_size(text, INPUT_DEVICE, netlist))
    drive = drive_step(design, gate)
    settling = read_settling(prediction, CASES, design["targets"]["reset_step_v"])
    work = [(design, netlist, case, paths, gate, settling[case.name], Path(run) / case.name) for case in CASES]
    with ProcessPoolExecutor(max_workers=jobs or min(len(work), len(os.sched_getaffinity(0)))) as pool:
        results = list(pool.map(simulate_case, work))
    print(f"fold step: the drive steps {drive:.4f} V differentially at {STEP_AT * 1e9:g} ns in {EDGE * 1e12:g} ps, "
          f"for a {INPUT_JUMP:g} V jump at the OTA's input with {INPUT_DEVICE}'s {gate * 1e15:.1f} fF gate, and each PMOS "
          f"cascode must keep {CASCODE_FRACTION:g} of its operating-point current, and the settling to "
          f"{design['targets']['settle_error']:g} of the output step must be within {SETTLE_AGREEMENT * 100:g}% of the sizing's")
    print(table(results))
    failed = [result for result in results if not result["passed"]]
    for result in failed:
        print(f"{result['name']}: {'; '.join(result['reasons'])}")
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(json.dumps({
        "source": f"written by `{COMMAND}`", "netlist": str(netlist), "prediction": str(prediction),
        "gate_capacitance": gate, "drive_step": drive,
        "limits": {"input_jump": INPUT_JUMP, "jump_tolerance": JUMP_TOLERANCE, "cascode_fraction": CASCODE_FRACTION,
                   "settle_error": design["targets"]["settle_error"]},
        "results": results, "passed": not failed,
    }, indent=1) + "\n")
    print(f"wrote {out}")
    print(f"step: {'PASS' if not failed else 'FAIL'}")
    return 0 if not failed else 1


def main(argv=None):
    parser = argparse.ArgumentParser(prog="artsize step", description="step the OTA's input by 0.5 V in the closed loop")
    parser.add_argument("--design", default=DESIGN)
    parser.add_argument("--netlist", default=NETLIST)
    parser.add_argument("--prediction", default=PREDICTION, help="the sizing's prediction, which gives the input gate capacitance")
    parser.add_argument("--run", default=RUN, help="folder for one ngspice run folder per point")
    parser.add_argument("--out", default=OUT)
    parser.add_argument("--jobs", type=int, default=None, help="parallel ngspice runs; one per point by default")
    arguments = parser.parse_args(argv)
    return step(arguments.design, arguments.netlist, arguments.prediction, arguments.run, arguments.out, arguments.jobs)
