import argparse
import json
import math
import re
from pathlib import Path

from artsize.cli import InputError
from artsize.ngspice import deck_template, library, printed_numbers, run_ngspice
from artsize.tgate.sizing import NOMINAL, PREDICTION, PROBES, STEP, SWEEP, TRIODE_VDS

NETLIST = "build/netlists/tgate.spice"
RUN = "build/agree/tgate"
OUT = "build/agree/tgate.json"
COMMAND = "artsize agree tgate"
# The plan's tolerance on the switch's on-resistance, as a share of the simulated value.
TOLERANCE = 0.20
FIGURE_LINE = re.compile(r"^((?:sweep|signal|ron)_[\w.-]+)\s*=\s*(\S+)")


class TgateAgreementError(InputError, RuntimeError):
    pass


def probe_name(voltage):
    return f"{voltage:.2f}".replace(".", "p")


def sweep_count():
    return round((SWEEP[1] - SWEEP[0]) / STEP) + 1


def render_deck(netlist):
    probes = [{"name": probe_name(probe), "index": round((probe - SWEEP[0]) / STEP)} for probe in PROBES]
    return deck_template("agree_tgate.spice.j2").render(
        point=NOMINAL.name, library=library(NOMINAL), netlist=Path(netlist).resolve(), temp=NOMINAL.temp, vdd=NOMINAL.vdd,
        drop=f"{TRIODE_VDS:g}", start=f"{SWEEP[0]:g}", stop=f"{SWEEP[1]:g}", step=f"{STEP:g}", probes=probes,
    )


def read_sweep(text):
    """The simulated on-resistance at each probe voltage from ngspice's printed lines. The sweep
    must have its full count of points, and each printed value must sit at its probe's voltage
    and be positive, or the run is refused."""
    values = printed_numbers(text, FIGURE_LINE, TgateAgreementError)
    if "sweep_points" not in values:
        raise TgateAgreementError("simulation: no value for sweep_points")
    if values["sweep_points"] != sweep_count():
        raise TgateAgreementError(f"simulation: the sweep has {values['sweep_points']:g} points, not {sweep_count()}")
    found = {}
    for probe in PROBES:
        name = probe_name(probe)
        for key in (f"signal_{name}", f"ron_{name}"):
            if key not in values:
                raise TgateAgreementError(f"simulation: no value for {key}")
        if abs(values[f"signal_{name}"] - probe) > 1e-6:
            raise TgateAgreementError(f"simulation: the sweep is at {values[f'signal_{name}']:g} V where {probe:g} V belongs")
        if not values[f"ron_{name}"] > 0:
            raise TgateAgreementError(f"simulation: ron_{name} is {values[f'ron_{name}']:g}, not a positive resistance")
        found[probe] = values[f"ron_{name}"]
    return found


def read_prediction(path):
    """The predicted on-resistance of the input switch at each probe voltage at tt."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
        sweep = data["sweep"]
        if sweep["point"] != NOMINAL.name or sweep["switch"] != "input":
            raise ValueError
        voltages, resistances = sweep["voltages"], sweep["ron_ohm"]
        if not isinstance(voltages, list) or not isinstance(resistances, list) or len(voltages) != len(resistances) \
                or not all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in voltages + resistances):
            raise ValueError
        found = {}
        for probe in PROBES:
            hits = [k for k, voltage in enumerate(voltages) if abs(voltage - probe) <= 1e-6]
            if len(hits) != 1:
                raise ValueError
            found[probe] = float(resistances[hits[0]])
    except OSError as error:
        raise TgateAgreementError(f"{path}: cannot read the prediction ({error.strerror}); artsize size tgate writes it") from None
    except (json.JSONDecodeError, KeyError, ValueError, TypeError):
        raise TgateAgreementError(f"{path}: the prediction has no sweep of the input switch at {NOMINAL.name} "
                                  f"with a value at each of {', '.join(f'{probe:g}' for probe in PROBES)} V") from None
    if not all(math.isfinite(value) and value > 0 for value in found.values()):
        raise TgateAgreementError(f"{path}: a predicted on-resistance is not a positive number")
    return found


def rows(predicted, simulated):
    """Each probe's predicted and simulated on-resistance, and whether they agree within the
    tolerance of the simulated value."""
    found = []
    for probe in PROBES:
        p, s = predicted[probe], simulated[probe]
        error = p / s - 1
        found.append({"signal": probe, "predicted": p, "simulated": s, "error": error, "tolerance": TOLERANCE,
                      "passed": bool(abs(error) <= TOLERANCE)})
    return found


def table(found):
    lines = [f"{'signal V':>8} {'predicted Ohm':>14} {'simulated Ohm':>14} {'error':>8} {'tolerance':>10}  verdict"]
    for row in found:
        lines.append(f"{row['signal']:8.2f} {row['predicted']:14.1f} {row['simulated']:14.1f} {row['error']:+8.1%} "
                     f"{row['tolerance']:10.0%}  {'ok' if row['passed'] else 'FAIL'}")
    return "\n".join(lines)


def simulate(netlist, run):
    if not Path(netlist).is_file():
        raise TgateAgreementError(f"{netlist}: no netlist; make netlists builds it")
    run_ngspice(render_deck(netlist), run)
    return read_sweep((Path(run) / "ngspice.log").read_text())


def agree(prediction_path, netlist, out, run):
    predicted = read_prediction(prediction_path)
    simulated = simulate(netlist, run)
    found = rows(predicted, simulated)
    print(f"input switch on-resistance at {NOMINAL.name}: the prediction against an ngspice sweep of {netlist}, "
          f"b held {TRIODE_VDS * 1000:g} mV below a")
    print(table(found))
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(json.dumps({"source": f"written by `{COMMAND}`", "netlist": str(netlist), "rows": found}, indent=1) + "\n")
    print(f"wrote {out}")
    passed = all(row["passed"] for row in found)
    print(f"agreement: {'PASS' if passed else 'FAIL'}")
    return 0 if passed else 1


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="hold the input switch's predicted on-resistance to ngspice")
    parser.add_argument("--prediction", default=PREDICTION, help="the on-resistance that artsize size tgate wrote")
    parser.add_argument("--netlist", default=NETLIST)
    parser.add_argument("--out", default=OUT)
    parser.add_argument("--run", default=RUN, help="ngspice's run folder, emptied first")
    arguments = parser.parse_args(argv)
    return agree(arguments.prediction, arguments.netlist, arguments.out, arguments.run)
