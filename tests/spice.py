import re
import shutil
import subprocess

MODELS = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"


def simulate(deck, folder):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    path = folder / "deck.spice"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    return {name: float(value) for name, value in figures.items()}, result.stdout


def compensation_impedance(netlist, folder):
    # The current is read where it leaves b, so wiring from a to vss does not count as Cc.
    return simulate(f"""* ota_compensation transfer impedance from a to b at 10 MHz
.lib {MODELS} tt
.include {netlist}
.temp 27
VA a 0 dc 0 ac 1
VB b 0 dc 0
X1 a b 0 ota_compensation
.control
set num_threads=1
ac lin 1 10e6 10e6
let z = 1/i(VB)
let r_ohm = real(z)
let c_pf = -1e12/(2*pi*10e6*imag(z))
echo "r_ohm = $&r_ohm"
echo "c_pf = $&c_pf"
.endc
.end
""", folder)


def input_pair_fixture(netlist, inp, inn):
    """Deck head that biases ota_input_pair at tail 0.25 V and drains at 0.7 V."""
    return f""".lib {MODELS} tt
.include {netlist}
.temp 27
.option wnflag=1
VP inp 0 {inp}
VN inn 0 {inn}
VDP outp 0 0.7
VDN outn 0 0.7
VT tail 0 0.25
X1 inp inn outp outn tail 0 ota_input_pair
"""
