import re
from pathlib import Path

import pytest

from artsize.circuit import load_sizes
from artsize.netlist import cells
from artsize.ota import describe
from artsize.ota.design import load_design
from artsize.ota.topology import topology

from schematic import netlist_of

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design/ota"

# The schematic's nets of every device: drain, gate, source, body, or the two ends of a passive.
EXPECTED = {
    "M1": ("foldp", "inp", "tail", "vss"), "M2": ("foldn", "inn", "tail", "vss"),
    "MD": ("tail", "vss", "tail", "vss"),
    "M3": ("tail", "va", "vss", "vss"),
    "M4": ("foldp", "vp", "vdd", "vdd"), "M5": ("foldn", "vp", "vdd", "vdd"),
    "M6": ("o1p", "vbpc", "foldp", "vdd"), "M7": ("o1n", "vbpc", "foldn", "vdd"),
    "M8": ("o1p", "vbnc", "yp", "vss"), "M9": ("o1n", "vbnc", "yn", "vss"),
    "M10": ("yp", "vcmfb", "vss", "vss"), "M11": ("yn", "vcmfb", "vss", "vss"),
    "M12": ("outp", "o1p", "vss", "vss"), "M13": ("outn", "o1n", "vss", "vss"),
    "M14": ("outp", "vpo", "vdd", "vdd"), "M15": ("outn", "vpo", "vdd", "vdd"),
    "MC1": ("cmd1", "sense", "cms", "vss"), "MC2": ("cmd2", "vcmo", "cms", "vss"),
    "MC3": ("cms", "va", "vss", "vss"),
    "MC4": ("cmd1", "vp", "vdd", "vdd"), "MC5": ("cmd2", "vp", "vdd", "vdd"),
    "MC6": ("vcmfb", "vbpc", "cmd1", "vdd"), "MC7": ("vcmfb2", "vbpc", "cmd2", "vdd"),
    "MC8": ("vcmfb", "vcmfb", "vss", "vss"), "MC9": ("vcmfb2", "vcmfb2", "vss", "vss"),
    "MB1": ("va", "va", "vss", "vss"), "MB2": ("vp", "va", "vr", "vss"),
    "MB3": ("va", "vp", "vdd", "vdd"), "MB4": ("vp", "vp", "vdd", "vdd"),
    "MB5": ("vbpc", "va", "vss", "vss"), "MB6": ("zp", "vbpc", "vdd", "vdd"),
    "MB7": ("vbpc", "vbpc", "zp", "vdd"), "MB8": ("vbnc", "vp", "vdd", "vdd"),
    "MB9": ("vbnc", "vbnc", "zn", "vss"), "MB10": ("zn", "vbnc", "vss", "vss"),
    "MB11": ("vpo", "va", "vss", "vss"), "MB12": ("vpo", "vpo", "vdd", "vdd"),
    "MS1": ("su", "va", "vss", "vss"), "MS2": ("vp", "su", "vss", "vss"),
    "MR1N": ("outp", "ph1", "outn", "vss"), "MR1P": ("outp", "ph1b", "outn", "vdd"),
    "MR2N": ("o1p", "ph1", "o1n", "vss"), "MR2P": ("o1p", "ph1b", "o1n", "vdd"),
    "RB": {"vr", "vss"}, "RU": {"vdd", "su"},
    "RS1": {"outp", "sense"}, "RS2": {"outn", "sense"}, "CS1": {"outp", "sense"}, "CS2": {"outn", "sense"},
    "Cc/p": {"outp", "compp_mid"}, "Rz/p": {"o1p", "compp_mid"},
    "Cc/n": {"outn", "compn_mid"}, "Rz/n": {"o1n", "compn_mid"},
}
# The tool's nets of the first device of each pair, by their names in the schematic.
NETS = {
    "X": "foldp", "INP": "inp", "T": "tail", "O1": "o1p", "Y": "yp", "OUT": "outp", "D": "cmd1", "SENSE": "sense",
    "S": "cms", "0": "vss", "O1P": "o1p", "O1N": "o1n", "D2": "cmd2",
}
PORTS = ["inp", "inn", "outp", "outn", "vcmo", "ph1", "ph1b", "vdd", "vss"]
INSTANCES = {"xpair": "ota_input_pair", "xcompp": "ota_compensation", "xcompn": "ota_compensation"}


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    return netlist_of(DESIGN / "ota.sch", DESIGN / "sizes.json", tmp_path_factory.mktemp("netlist") / "ota.spice")


def flat(text):
    """Every device of the OTA with its nets, the cells' devices named by their cell's nets."""
    blocks = cells(text)
    devices = {}
    for words in blocks["ota"]["lines"]:
        if words[0] in INSTANCES:
            cell = blocks[INSTANCES[words[0]]]
            nets = dict(zip(cell["ports"], words[1:]))
            side = words[0].removeprefix("xcomp")
            for inner in cell["lines"]:
                name = inner[0][1:] + (f"/{side}" if words[0] != "xpair" else "")
                terms = [nets.get(net, f"{words[0][1:]}_{net}") for net in inner[1:] if "=" not in net and not net.startswith("sky130")]
                devices[name] = (terms, next(word for word in inner if word.startswith("sky130")))
        else:
            terms = [net for net in words[1:] if "=" not in net and not net.startswith("sky130")]
            devices[words[0][1:]] = (terms, next(word for word in words if word.startswith("sky130")))
    return devices


def test_ports_are_the_symbols(netlist):
    symbol = (DESIGN / "ota.sym").read_text()
    pins = re.findall(r"^B 5 .*\{name=(\w+) dir=", symbol, re.M)
    assert pins == PORTS
    assert cells(netlist)["ota"]["ports"] == PORTS


def test_cells_are_used_as_subcircuits(netlist):
    blocks = cells(netlist)
    assert set(blocks) == {"ota", "ota_input_pair", "ota_compensation"}
    used = {words[0]: words[-1] for words in blocks["ota"]["lines"] if words[0].startswith("x")}
    assert used == INSTANCES


@pytest.mark.parametrize("name", sorted(EXPECTED))
def test_device_nets(netlist, name):
    terms, _ = flat(netlist)[name]
    expected = EXPECTED[name]
    if isinstance(expected, set):
        assert set(terms[:2]) == expected
    else:
        assert tuple(terms) == expected


def test_every_sized_device_is_drawn(netlist):
    drawn = {name.split("/")[0] for name in flat(netlist)}
    assert drawn == set(load_sizes(DESIGN / "sizes.json"))


def test_models_are_the_sized_types(netlist):
    sizes = load_sizes(DESIGN / "sizes.json")
    for name, (_, model) in flat(netlist).items():
        assert model == f"sky130_fd_pr__{sizes[name.split('/')[0]].type}", name


def test_schematic_is_the_tools_topology():
    """The first device of each pair, and each single device, as the tool's topology has it."""
    for device in topology(load_design(DESIGN / "design.toml")):
        nets = tuple(NETS.get(net, net.lower()) for net in (device.drain, device.gate, device.source, device.body))
        assert nets == EXPECTED[device.name], device.name
        if device.partner_nets:
            nets = tuple(NETS.get(net, net.lower()) for net in device.partner_nets)
            assert nets == EXPECTED[device.partner], device.partner


# the README's device table

def test_readme_device_table_is_the_description():
    text = (DESIGN / "README.md").read_text()
    table = describe.device_table(load_design(DESIGN / "design.toml"), load_sizes(DESIGN / "sizes.json"))
    assert describe.rewrite(text, table, "README.md") == text


def test_readme_without_the_lead_line_is_refused():
    text = (DESIGN / "README.md").read_text().replace(describe.LEAD, "The table below is the devices'")
    with pytest.raises(describe.DescribeError, match="0 lines start with"):
        describe.rewrite(text, "| table |", "README.md")


def test_sizes_without_a_device_are_refused():
    sizes = load_sizes(DESIGN / "sizes.json")
    del sizes["MB7"]
    with pytest.raises(describe.DescribeError, match="no MB7"):
        describe.device_table(load_design(DESIGN / "design.toml"), sizes)
