import json
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from artsize.circuit import load_sizes
from artsize.netlist import NetlistError
from artsize.ngspice import NgspiceError, Transistor
from artsize.ota import agreement
from artsize.ota.agreement import AgreementError, Row
from artsize.ota.design import load_design

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design/ota/design.toml"
SIZES = ROOT / "design/ota/sizes.json"
NETLIST = ROOT / "build/netlists/ota.spice"
PREDICTION = ROOT / "build/size/ota.json"
CASES = ROOT / "tests/cases/agree"


def run_agree(tmp_path, *arguments):
    command = [sys.executable, "-m", "artsize.command", "agree", "ota", "--run", str(tmp_path / "run"),
               "--out", str(tmp_path / "agreement.json"), *arguments]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)


def error_line(result):
    assert result.returncode == 2, result.stdout + result.stderr
    lines = result.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith("error: "), result.stderr
    return lines[0]


@pytest.fixture(scope="module")
def nominal_run(tmp_path_factory):
    """One run of the agreement check on the committed design, sizes and netlist."""
    assert NETLIST.is_file(), f"{NETLIST} is missing; make netlists builds it"
    folder = tmp_path_factory.mktemp("agree")
    result = run_agree(folder)
    assert result.returncode in (0, 1), result.stdout + result.stderr
    return {"result": result, **json.loads((folder / "agreement.json").read_text())}


# rows at their tolerances

@pytest.mark.parametrize("figure", ["dc_gain", "ugf", "supply_current"])
@pytest.mark.parametrize("ratio, passed", [(1.2499, True), (1.2501, False), (0.7501, True), (0.7499, False)])
def test_relative_row_at_its_tolerance(figure, ratio, passed):
    label, kind, tolerance = agreement.BLOCK[figure]
    assert Row(figure, label, kind, ratio * 1e-3, 1e-3, tolerance).passed is passed


@pytest.mark.parametrize("offset, passed", [(7.99, True), (8.01, False), (-7.99, True), (-8.01, False)])
def test_phase_margin_row_at_its_tolerance(offset, passed):
    label, kind, tolerance = agreement.BLOCK["phase_margin"]
    assert Row("phase_margin", label, kind, 67.0 + offset, 67.0, tolerance).passed is passed


@pytest.mark.parametrize("offset, passed", [(0.0249, True), (0.0251, False), (-0.0249, True), (-0.0251, False)])
def test_vgs_row_at_its_tolerance(offset, passed):
    assert Row("vgs", "M1 Vgs", "absolute", 0.641 + offset, 0.641, agreement.VGS_TOLERANCE).passed is passed


@pytest.mark.parametrize("ratio, passed", [(1.2499, True), (1.2501, False), (0.7501, True), (0.7499, False)])
def test_gm_gds_row_at_its_tolerance(ratio, passed):
    assert Row("gm_gds", "M1 gm/gds", "relative", 100 * ratio, 100.0, agreement.GM_GDS_TOLERANCE).passed is passed


@pytest.mark.parametrize("simulated", [0.0, -1.0])
def test_relative_row_against_no_simulated_value_fails(simulated):
    assert not Row("ugf", "unity-gain frequency", "relative", 1.8e8, simulated, 0.25).passed


def vgs_row(name, difference):
    return Row("vgs", f"{name} Vgs", "absolute", 0.6 + difference, 0.6, agreement.VGS_TOLERANCE)


def test_worst_row_in_either_order():
    small, large = vgs_row("M1", 0.010), vgs_row("M3", -0.020)
    assert agreement.worst([small, large], "vgs") is large
    assert agreement.worst([large, small], "vgs") is large


def test_worst_row_of_equals_is_the_first():
    first, second = vgs_row("M1", 0.010), vgs_row("M3", -0.010)
    assert agreement.worst([first, second], "vgs") is first


def test_worst_row_counts_an_undefined_difference_as_largest():
    undefined = Row("gm_gds", "M4 gm/gds", "relative", 25.0, 0.0, 0.25)
    defined = Row("gm_gds", "M6 gm/gds", "relative", 50.0, 25.0, 0.25)
    assert agreement.worst([defined, undefined], "gm_gds") is undefined
    assert agreement.worst([undefined, defined], "gm_gds") is undefined


def test_rows_left_out_do_not_decide():
    rows = agreement.agreement_rows(
        {"dc_gain": 2.0, "ugf": 1.0, "supply_current": 1.0, "phase_margin": 90.0},
        {"dc_gain": 1.0, "ugf": 1.0, "supply_current": 1.0, "phase_margin": 60.0}, [], judged=("ugf", "supply_current"),
    )
    assert [row.figure for row in rows if row.judged] == ["ugf", "supply_current"]
    assert [row.figure for row in rows if not row.passed] == ["dc_gain", "phase_margin"]


def test_predicted_device_missing_from_the_netlist_fails():
    point = {"id": 1e-5, "vgs": 0.6, "vds": 0.3, "gm": 1e-4, "gds": 1e-6, "vdsat": 0.1}
    with pytest.raises(AgreementError, match="no M5"):
        agreement.operating_rows({"devices": {"M4": point, "M5": point}}, {"devices": {"M4": point}})


# operating-point checks

def simulated_point(common_mode=0.70, reference=10e-6, sense=1.0):
    return {"output_common_mode": common_mode, "dc_gain_real": sense,
            "devices": {"MB1": {"id": reference, "vds": 0.56, "vdsat": 0.1}}}


def device(name, vds, vdsat):
    return {"name": name, "saturated": True, "simulated": {"vds": vds, "vdsat": vdsat}}


def verdicts(checks):
    return {check["check"]: check["passed"] for check in checks}


@pytest.fixture(scope="module")
def design():
    return load_design(DESIGN)


@pytest.mark.parametrize("offset, passed", [(0.0199, True), (0.0201, False), (-0.0199, True), (-0.0201, False)])
def test_output_common_mode_at_its_tolerance(design, offset, passed):
    checks = agreement.operating_checks(design, simulated_point(common_mode=0.70 + offset), [])
    assert verdicts(checks)["output common mode - VCMO"] is passed


@pytest.mark.parametrize("error, passed", [(0.099, True), (0.101, False), (-0.099, True), (-0.101, False)])
def test_bias_current_at_its_tolerance(design, error, passed):
    checks = agreement.operating_checks(design, simulated_point(reference=10e-6 * (1 + error)), [])
    assert verdicts(checks)["bias current (MB1) against 10 uA"] is passed


@pytest.mark.parametrize("margin, passed", [(0.001, True), (-0.001, False)])
def test_saturation_just_either_side(design, margin, passed):
    checks = agreement.operating_checks(design, simulated_point(), [device("M4", 0.300, 0.300 - margin)])
    assert verdicts(checks)["M4 Vds above Vdsat"] is passed


def test_least_saturation_in_either_order(design):
    tight, roomy = device("M10", 0.30, 0.14), device("M4", 0.30, 0.13)
    for order in ([tight, roomy], [roomy, tight]):
        assert agreement.least_saturation(agreement.operating_checks(design, simulated_point(), order))["device"] == "M10"


def test_inverted_gain_fails(design):
    checks = agreement.operating_checks(design, simulated_point(sense=-1.0), [])
    assert not verdicts(checks)["open-loop gain has the sense of the symbol"]


def test_missing_reference_device_fails(design):
    point = simulated_point()
    del point["devices"]["MB1"]
    with pytest.raises(AgreementError, match="MB1"):
        agreement.operating_checks(design, point, [])


# simulation output

PAIR = Transistor("M1", "xpair.xm1.msky130_fd_pr__nfet_01v8_lvt")


def printed(skip=None, extra=""):
    names = list(agreement.SCALARS) + [f"{quantity}_M1" for quantity in agreement.PRINTED]
    lines = [f"{name} = {1.5e-5 * (k + 1):g}" for k, name in enumerate(names) if name != skip]
    return "Note: ngspice chatter\n" + "\n".join(lines) + "\n" + extra


def test_parse_reads_every_figure():
    values = agreement.parse_figures(printed(), [PAIR])
    assert values["supply_current"] == pytest.approx(1.5e-5)
    assert set(values["devices"]["M1"]) == set(agreement.PRINTED)


def test_parse_refuses_a_missing_figure():
    with pytest.raises(AgreementError, match="phase_margin"):
        agreement.parse_figures(printed(skip="phase_margin"), [PAIR])


def test_parse_refuses_a_missing_device_quantity():
    with pytest.raises(AgreementError, match="vdsat_M1"):
        agreement.parse_figures(printed(skip="vdsat_M1"), [PAIR])


@pytest.mark.parametrize("value", ["1.2.3", "nan", "inf", ""])
def test_parse_refuses_a_garbled_value(value):
    text = printed(skip="ugf") + f"ugf = {value}\n"
    with pytest.raises((NgspiceError, AgreementError), match="ugf"):
        agreement.parse_figures(text, [PAIR])


def test_parse_refuses_a_figure_printed_twice():
    with pytest.raises(NgspiceError, match="twice"):
        agreement.parse_figures(printed(extra="ugf = 1e8\n"), [PAIR])


# netlist walk

NESTED = """.subckt top a b vss
XM3 t g vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=3 nf=2 m=1
xpair a b t vss pair
XR a b vss sky130_fd_pr__res_high_po_0p69 L=3 mult=1 m=1
.ends
.subckt pair a b t vss
XM1 d1 a t vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=3 nf=2 m=1
XM2 d2 b t vss sky130_fd_pr__pfet_01v8_lvt L=0.5 W=3 nf=2 m=1
.ends
"""


def test_transistors_are_found_through_the_hierarchy():
    found = agreement.transistors(NESTED, "top")
    assert [(device.name, device.path) for device in found] == [
        ("M3", "xm3.msky130_fd_pr__nfet_01v8_lvt"),
        ("M1", "xpair.xm1.msky130_fd_pr__nfet_01v8_lvt"),
        ("M2", "xpair.xm2.msky130_fd_pr__pfet_01v8_lvt"),
    ]


def test_transistors_of_a_missing_cell_fail():
    with pytest.raises(NetlistError, match="no .subckt named ota"):
        agreement.transistors(NESTED, "ota")


def test_unclosed_cell_fails():
    with pytest.raises(NetlistError, match="no .ends"):
        agreement.transistors(NESTED.rsplit(".ends", 1)[0], "top")


def test_transistor_named_twice_fails():
    text = NESTED.replace("XM2 d2", "XM3 d2")
    with pytest.raises(NetlistError, match="M3"):
        agreement.transistors(text, "top")


# bad inputs of the command

def test_missing_netlist_fails(tmp_path):
    line = error_line(run_agree(tmp_path, "--netlist", str(tmp_path / "none.spice")))
    assert "none.spice" in line and "cannot read the netlist" in line


def test_netlist_with_si_diffusions_fails(tmp_path):
    """Diffusions in SI units would scale to nothing under the kit's .option scale=1.0u, and the
    junctions would vanish without a word from ngspice."""
    text = NETLIST.read_text()
    changed = re.sub(r"\b(ad|as)=(\S+)", r"\1=\2p", text)
    assert changed != text
    (tmp_path / "si.spice").write_text(changed)
    line = error_line(run_agree(tmp_path, "--netlist", str(tmp_path / "si.spice")))
    assert "not a bare number" in line


def test_unknown_corner_fails(tmp_path):
    line = error_line(run_agree(tmp_path, "--corner", "tt", "nocorner"))
    assert "no sign-off corner nocorner" in line and "ss_rc_low" in line


def test_corner_run_without_a_point_fails(tmp_path, monkeypatch):
    """A corner run whose log lacks one point's figures is refused, not read as zero."""
    design = load_design(DESIGN)
    points = dict(agreement.signoff_corners(ROOT / "signoff/ota.limits.toml"))["tt"]

    def cut_run(deck, folder, allowed=()):
        Path(folder).mkdir(parents=True, exist_ok=True)
        printed = [f"p{k}_{name} = 1.0" for k in range(len(points) - 1) for name in agreement.SCALARS]
        (Path(folder) / "ngspice.log").write_text("\n".join(printed) + "\n")

    monkeypatch.setattr(agreement, "run_ngspice", cut_run)
    with pytest.raises(AgreementError, match=f"no value for supply_current at {re.escape(points[-1].name)}"):
        agreement.simulate_corner((design, NETLIST, points, tmp_path / "run"))


def margins(*values):
    return [{"point": f"p{k}", "simulated": {"phase_margin": value}} for k, value in enumerate(values)]


@pytest.mark.parametrize("values, least, point", [((63.1, 62.9), 62.9, "p1"), ((62.9, 63.1), 62.9, "p0"), ((70.0, 63.1, 80.0), 63.1, "p1")])
def test_least_phase_margin_in_any_order(values, least, point):
    assert agreement.least_phase_margin(margins(*values)) == (least, point)


@pytest.mark.parametrize("value, held", [(agreement.PHASE_MARGIN_BEFORE_EXTRACTION - 0.1, False), (agreement.PHASE_MARGIN_BEFORE_EXTRACTION + 0.1, True)])
def test_phase_margin_before_extraction_at_its_limit(value, held):
    found, _ = agreement.least_phase_margin(margins(75.0, value))
    assert (found >= agreement.PHASE_MARGIN_BEFORE_EXTRACTION) is held


def test_undecided_phase_margin_fails():
    found, point = agreement.least_phase_margin(margins(75.0, float("nan")))
    assert point == "p1"
    assert not found >= agreement.PHASE_MARGIN_BEFORE_EXTRACTION


def test_garbled_sizes_fail(tmp_path):
    line = error_line(run_agree(tmp_path, "--sizes", "tests/cases/sizes/garbled.json"))
    assert "garbled.json" in line


def test_sizes_without_the_ota_fail(tmp_path):
    line = error_line(run_agree(tmp_path, "--sizes", "tests/cases/sizes/good.json"))
    assert "no entry for" in line


def test_missing_design_fails(tmp_path):
    line = error_line(run_agree(tmp_path, "--design", str(tmp_path / "none.toml")))
    assert "none.toml" in line


# the committed OTA

def test_operating_point_holds(nominal_run):
    failed = [check["check"] for check in nominal_run["checks"] if not check["passed"]]
    assert failed == []
    assert "operating point: PASS" in nominal_run["result"].stdout


def test_every_transistor_is_in_the_operating_point_table(nominal_run):
    names = {row["name"] for row in nominal_run["operating"]}
    sizes = load_sizes(SIZES)
    assert names == {name for name, size in sizes.items() if size.type.startswith(("nfet", "pfet"))}


def test_every_row_but_the_phase_margin_agrees(nominal_run):
    missed = [row["label"] for row in nominal_run["agreement"] if row["figure"] != "phase_margin" and not row["passed"]]
    assert missed == []


def test_phase_margin_agrees(nominal_run):
    row = next(row for row in nominal_run["agreement"] if row["figure"] == "phase_margin")
    assert row["passed"], f"predicted {row['predicted']:.1f} deg, simulated {row['simulated']:.1f} deg"


def test_exit_status_follows_the_verdicts(nominal_run):
    passed = nominal_run["operating_point_passed"] and nominal_run["agreement_passed"]
    assert nominal_run["result"].returncode == (0 if passed else 1)
    assert ("agreement: PASS" in nominal_run["result"].stdout) is nominal_run["agreement_passed"]


def test_prediction_is_the_sizings(nominal_run):
    """The check predicts the committed sizes as the sizing did when it wrote them."""
    assert PREDICTION.is_file(), f"{PREDICTION} is missing; make size-check writes it"
    sizing = json.loads(PREDICTION.read_text())
    rows = {row["figure"]: row["predicted"] for row in nominal_run["agreement"] if row["figure"] in agreement.BLOCK}
    assert rows["dc_gain"] == pytest.approx(10 ** (sizing["block"]["gain_db"][0] / 20), rel=1e-3)
    assert rows["ugf"] == pytest.approx(sizing["block"]["ugf"][0], rel=1e-3)
    assert rows["phase_margin"] == pytest.approx(sizing["block"]["phase_margin"][0], abs=0.05)
    assert rows["supply_current"] == pytest.approx(sizing["block"]["current"][0], rel=1e-3)
    for row in nominal_run["operating"]:
        if row["predicted"] is not None:
            assert row["predicted"]["vgs"] == pytest.approx(sizing["devices"][row["name"]]["vgs"], abs=1e-3), row["name"]


def test_loop_fixture_sees_the_feedback_factor(nominal_run):
    """At 10 MHz the loop gain over the open-loop gain is the feedback factor, Cf / (Cf + Cs) = 0.5
    by hand when the 66 fF input gate is left out, and the loop lags by about 90 deg there."""
    simulation = nominal_run["simulation"]
    assert simulation["loop_gain_10m"] / simulation["open_loop_10m"] == pytest.approx(0.5, rel=0.05)
    assert -120 < simulation["loop_phase_10m"] < -60


# cases that must fail

def case_sizes(tmp_path, name):
    committed = json.loads(SIZES.read_text())
    change = tomllib.loads((CASES / f"{name}.toml").read_text())
    for device_name, fields in change.items():
        for key, value in fields.items():
            assert committed["devices"][device_name][key] != value, f"{name}: {device_name}.{key} is as committed"
            committed["devices"][device_name][key] = value
    path = tmp_path / f"{name}.json"
    path.write_text(json.dumps(committed))
    return load_sizes(path)


def missed_rows(nominal_run, design, sizes):
    prediction = agreement.predict(design, sizes)
    simulation = nominal_run["simulation"]
    rows = agreement.agreement_rows(prediction, simulation, agreement.operating_rows(prediction, simulation))
    return prediction, {row.label: row.difference for row in rows if not row.passed}


def test_cc_doubled_fails(nominal_run, design, tmp_path):
    _, missed = missed_rows(nominal_run, design, case_sizes(tmp_path, "cc_doubled"))
    assert missed["phase margin at the feedback factor"] > 20


def test_second_stage_gm_id_halved_fails(nominal_run, design, tmp_path):
    prediction, missed = missed_rows(nominal_run, design, case_sizes(tmp_path, "second_stage_gm_id_halved"))
    second = prediction["devices"]["M12"]
    committed = nominal_run["operating"][[entry["name"] for entry in nominal_run["operating"]].index("M12")]["predicted"]
    assert (second["gm"] / second["id"]) / (committed["gm"] / committed["id"]) == pytest.approx(0.5, abs=0.05)
    assert {"DC gain (linear)", "M12 Vgs", "M13 Vgs"} <= set(missed)
    assert math.isfinite(missed["DC gain (linear)"])


# where each form of the command writes

@pytest.mark.parametrize("arguments, out, run", [
    ([], agreement.OUT, agreement.RUN),
    (["--out", "x.json", "--run", "x"], "x.json", "x"),
    (["--corner", "all"], agreement.CORNERS_OUT, agreement.CORNERS_RUN),
    (["--corner", "tt", "--out", "y.json", "--run", "y"], "y.json", "y"),
    (["--corner", "tt", "--out", agreement.OUT, "--run", agreement.RUN], agreement.OUT, agreement.RUN),
])
def test_each_form_writes_where_it_is_told(monkeypatch, arguments, out, run):
    written = {}

    def single(design, sizes, netlist, out, run, judged, folder):
        written.update(out=out, run=run)
        return 0

    def corners(design, sizes, netlist, limits, names, out, run, jobs, folder):
        written.update(out=out, run=run)
        return 0

    monkeypatch.setattr(agreement, "agree", single)
    monkeypatch.setattr(agreement, "agree_corners", corners)
    assert agreement.main(["ota", *arguments]) == 0
    assert written == {"out": out, "run": run}
