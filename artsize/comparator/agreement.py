import argparse
import json
import math
import re
from pathlib import Path

from artsize.cli import InputError
from artsize.comparator.design import DESIGN, load_design
from artsize.comparator.sizing import NOMINAL, PREDICTION
from artsize.ngspice import deck_template, library, printed_numbers, run_ngspice

NETLIST = "build/netlists/comparator.spice"
RUN = "build/agree/comparator"
OUT = "build/agree/comparator.json"
COMMAND = "artsize agree comparator"
# The window spans the nominal threshold by this share of it either way, and the bisection halves
# it STEPS times, to 0.18 V / 2^12 = 44 uV.
SPAN = 0.3
STEPS = 12
VDD = 1.5
STROBE = 1e-9
EDGE = 50e-12
STOP = 2.5e-9
TIME_STEP = 10e-12
FIGURE_LINE = re.compile(r"^((?:upper|lower)_[\w.-]+)\s*=\s*(\S+)")


class ComparatorAgreementError(InputError, RuntimeError):
    pass


def windows(design):
    """Each comparator's window of differential input round its nominal threshold."""
    conditions, threshold = design["conditions"], design["threshold"]
    nominal = threshold["share"] * (conditions["vrefp"] - conditions["vrefn"])
    return {"upper": (nominal * (1 - SPAN), nominal * (1 + SPAN)), "lower": (-nominal * (1 + SPAN), -nominal * (1 - SPAN))}


def render_deck(design, netlist):
    sides = [{"name": side, "low": f"{low:.6f}", "high": f"{high:.6f}"} for side, (low, high) in windows(design).items()]
    return deck_template("agree_comparator.spice.j2").render(
        point=NOMINAL.name, library=library(NOMINAL), netlist=Path(netlist).resolve(), temp=NOMINAL.temp, vdd=VDD,
        vrefp=design["conditions"]["vrefp"], vrefn=design["conditions"]["vrefn"], common=design["conditions"]["input_cm"],
        strobe=f"{STROBE:g}", strobe_end=f"{STROBE + EDGE:g}", step=f"{TIME_STEP:g}", stop=f"{STOP:g}", steps=STEPS, sides=sides,
    )


def threshold(side, window, values):
    """One comparator's threshold from the printed bisection. Its decision must be OUTN at the
    window's low end and OUTP at its high end, and every decision must have reached more than
    half the supply between the outputs, or the run is refused."""
    low, high = window
    names = {"low": f"{side}_end_{low:.6f}", "high": f"{side}_end_{high:.6f}"}
    wanted = [*names.values(), f"{side}_below", f"{side}_above", f"{side}_least"]
    missing = [name for name in wanted if name not in values]
    if missing:
        raise ComparatorAgreementError(f"simulation: no value for {missing[0]}")
    if not values[names["low"]] < -0.5 * VDD or not values[names["high"]] > 0.5 * VDD:
        raise ComparatorAgreementError(
            f"simulation: the {side} comparator decides {values[names['low']]:+.3f} V at {low * 1000:.0f} mV and "
            f"{values[names['high']]:+.3f} V at {high * 1000:.0f} mV, so its threshold is not inside the window"
        )
    if not values[f"{side}_least"] > 0.5 * VDD:
        raise ComparatorAgreementError(f"simulation: the {side} comparator left only {values[side + '_least']:.3f} V "
                                       f"between its outputs in a step of the bisection, so it did not decide")
    below, above = values[f"{side}_below"], values[f"{side}_above"]
    if not low <= below < above <= high:
        raise ComparatorAgreementError(f"simulation: the {side} bisection ended at {below} and {above} V, outside its window")
    return (below + above) / 2


def read_prediction(path):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
        k = data["points"].index(NOMINAL.name)
        values = {side: float(data[side][k]) for side in ("upper", "lower")}
    except OSError as error:
        raise ComparatorAgreementError(f"{path}: cannot read the prediction ({error.strerror}); artsize size comparator writes it") from None
    except (json.JSONDecodeError, KeyError, ValueError, TypeError, IndexError):
        raise ComparatorAgreementError(f"{path}: the prediction has no {NOMINAL.name} or no upper and lower thresholds") from None
    if not all(math.isfinite(value) for value in values.values()):
        raise ComparatorAgreementError(f"{path}: a predicted threshold is not a number")
    return values


def rows(design, predicted, simulated):
    """Each comparator's predicted and simulated threshold, and whether they agree within the
    tolerance of the nominal threshold and with the same sign."""
    conditions, limits = design["conditions"], design["threshold"]
    tolerance = limits["tolerance"] * limits["share"] * (conditions["vrefp"] - conditions["vrefn"])
    found = []
    for side in ("upper", "lower"):
        p, s = predicted[side], simulated[side]
        agreed = abs(p - s) <= tolerance and math.copysign(1, p) == math.copysign(1, s)
        found.append({"comparator": side, "predicted": p, "simulated": s, "difference": p - s, "tolerance": tolerance,
                      "passed": agreed})
    return found


def table(found):
    lines = [f"{'comparator':10} {'predicted mV':>13} {'simulated mV':>13} {'difference mV':>14} {'tolerance mV':>13}  verdict"]
    for row in found:
        lines.append(f"{row['comparator']:10} {row['predicted'] * 1000:13.1f} {row['simulated'] * 1000:13.1f} "
                     f"{row['difference'] * 1000:+14.1f} {row['tolerance'] * 1000:13.1f}  {'ok' if row['passed'] else 'FAIL'}")
    return "\n".join(lines)


def simulate(design, netlist, run):
    if not Path(netlist).is_file():
        raise ComparatorAgreementError(f"{netlist}: no netlist; make netlists builds it")
    run_ngspice(render_deck(design, netlist), run)
    values = printed_numbers((Path(run) / "ngspice.log").read_text(), FIGURE_LINE, ComparatorAgreementError)
    return {side: threshold(side, window, values) for side, window in windows(design).items()}


def agree(design_path, prediction_path, netlist, out, run):
    design = load_design(design_path)
    predicted = read_prediction(prediction_path)
    simulated = simulate(design, netlist, run)
    found = rows(design, predicted, simulated)
    print(f"comparator thresholds at {NOMINAL.name}: the prediction against a bisection in ngspice on {netlist}")
    print(table(found))
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(json.dumps({"source": f"written by `{COMMAND}`", "netlist": str(netlist), "rows": found}, indent=1) + "\n")
    print(f"wrote {out}")
    passed = all(row["passed"] for row in found)
    print(f"agreement: {'PASS' if passed else 'FAIL'}")
    return 0 if passed else 1


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="hold the comparator's predicted thresholds to ngspice")
    parser.add_argument("--design", default=DESIGN)
    parser.add_argument("--prediction", default=PREDICTION, help="the thresholds that artsize size comparator wrote")
    parser.add_argument("--netlist", default=NETLIST)
    parser.add_argument("--out", default=OUT)
    parser.add_argument("--run", default=RUN, help="ngspice's run folder, emptied first")
    arguments = parser.parse_args(argv)
    return agree(arguments.design, arguments.prediction, arguments.netlist, arguments.out, arguments.run)
