import shutil
import subprocess
from pathlib import Path

import pytest

from spice import compensation_impedance, input_pair_fixture, simulate

ROOT = Path(__file__).resolve().parent.parent
# signoff extract writes build/extracted, so these tests share one pytest worker.
pytestmark = pytest.mark.xdist_group("signoff_extract")


def extracted(cell):
    """The netlist that signoff simulates, from the layout that make layout drew."""
    assert shutil.which("signoff"), "signoff is not on PATH"
    for built in (ROOT / "build/gds" / f"{cell}.gds", ROOT / "build/netlists" / f"{cell}.spice"):
        assert built.is_file(), f"{built} is missing; run make netlists layout first"
    run = subprocess.run(["signoff", "extract", "signoff/ota.toml", cell], cwd=ROOT,
                         capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout + run.stderr
    return ROOT / "build/extracted" / f"{cell}.spice"


def test_extracted_compensation_keeps_its_values(tmp_path):
    (tmp_path / "schematic").mkdir()
    (tmp_path / "layout").mkdir()
    drawn, log = compensation_impedance(ROOT / "build/netlists/ota_compensation.spice", tmp_path / "schematic")
    laid, log_laid = compensation_impedance(extracted("ota_compensation"), tmp_path / "layout")
    assert laid["r_ohm"] == pytest.approx(drawn["r_ohm"], rel=0.01), log_laid
    # wiring only adds capacitance between the plates
    assert drawn["c_pf"] <= laid["c_pf"] <= 1.1 * drawn["c_pf"], log_laid


def pair_current(netlist, folder):
    return simulate(f"""* ota_input_pair drain currents with the inputs unbalanced by 10 mV
{input_pair_fixture(netlist, 0.955, 0.945)}.control
set num_threads=1
op
let outn_ua = -1e6*i(VDN)
let outp_ua = -1e6*i(VDP)
echo "outn_ua = $&outn_ua"
echo "outp_ua = $&outp_ua"
.endc
.end
""", folder)


def test_extracted_input_pair_carries_the_schematic_currents(tmp_path):
    (tmp_path / "schematic").mkdir()
    (tmp_path / "layout").mkdir()
    drawn, log = pair_current(ROOT / "build/netlists/ota_input_pair.spice", tmp_path / "schematic")
    laid, log_laid = pair_current(extracted("ota_input_pair"), tmp_path / "layout")
    # inp is 10 mV higher, so M1 on outn carries more than M2 on outp
    assert drawn["outn_ua"] > drawn["outp_ua"] > 1, log
    for net in ("outn_ua", "outp_ua"):
        assert laid[net] == pytest.approx(drawn[net], rel=0.01), log_laid


def diffusion_by_net(lines, gate):
    """Area and perimeter that Magic gives each net of the fingers on one gate net."""
    found = {}
    for words in lines:
        if len(words) < 5 or words[2] != gate:
            continue
        values = dict(word.split("=", 1) for word in words if "=" in word)
        for net, area, perimeter in ((words[1], "ad", "pd"), (words[3], "as", "ps")):
            total = found.setdefault(net, [0.0, 0.0])
            total[0] += float(values[area])
            total[1] += float(values[perimeter])
    return found


def test_drawn_diffusions_agree_with_the_extracted_pair():
    """M1 and M2 as the netlist gives them against Magic's extraction of the drawn pair. The
    dummies are not compared: Magic lists the whole tail node, 16.5 um2 with 88 um of perimeter,
    on one dummy finger's source besides the halves it gives the pair's fingers."""
    schematic = [line.split() for line in (ROOT / "build/netlists/ota_input_pair.spice").read_text().splitlines()]
    layout = [line.split() for line in extracted("ota_input_pair").read_text().splitlines() if line.startswith("X")]
    for name, gate in (("XM1", "inp"), ("XM2", "inn")):
        words = next(words for words in schematic if words[:1] == [name])
        values = dict(word.split("=", 1) for word in words if "=" in word)
        drawn = {words[1]: (float(values["ad"]), float(values["pd"])), words[3]: (float(values["as"]), float(values["ps"]))}
        laid = diffusion_by_net(layout, gate)
        assert set(laid) == set(drawn), (name, laid)
        for net, (area, perimeter) in drawn.items():
            assert laid[net][0] == pytest.approx(area, rel=0.05), (name, net)
            assert laid[net][1] == pytest.approx(perimeter, rel=0.05), (name, net)
