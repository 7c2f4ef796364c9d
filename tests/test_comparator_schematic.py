import re
from pathlib import Path

import pytest

from artsize.circuit import load_sizes
from artsize.comparator.topology import CAPACITORS, CIRCUIT, PORTS
from artsize.netlist import NetlistError, cells

import schematic
from schematic import edited, netlist_of

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design/comparator"
CELL = "comparator"


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    return netlist_of(DESIGN / "comparator.sch", DESIGN / "sizes.json", tmp_path_factory.mktemp("netlist") / "comparator.spice")


@pytest.fixture(scope="module")
def sizes():
    return load_sizes(DESIGN / "sizes.json")


def expected():
    """Each device's nets as the description has them: drain, gate, source and body of a
    transistor, the top plate then the bottom plate of a capacitor."""
    nets = {device.name: tuple(net.lower() for net in (device.drain, device.gate, device.source, device.body))
            for device in CIRCUIT}
    nets.update({name: (net.lower(), "vss") for name, net in CAPACITORS})
    return nets


def differences(text, sizes):
    """Every way the netlist's comparator differs from the description and the sizes."""
    return schematic.differences(text, CELL, PORTS, expected(), sizes)


# the drawn schematic

def test_schematic_is_the_description(netlist, sizes):
    assert differences(netlist, sizes) == []


def test_ports_are_the_symbols(netlist):
    symbol = (DESIGN / "comparator.sym").read_text()
    pins = re.findall(r"^B 5 .*\{name=(\w+) dir=", symbol, re.M)
    assert tuple(pins) == PORTS
    assert tuple(cells(netlist)[CELL]["ports"]) == PORTS


def test_description_is_sized(sizes):
    assert set(expected()) == set(sizes)


# cases that the check must refuse

def test_swapped_net_is_refused(netlist, sizes):
    swapped = edited(netlist, "M5", "XM5 ln lp sp", "XM5 lp ln sp")
    assert differences(swapped, sizes) == ["XM5 is on lp ln sp vss, not ln lp sp vss"]


def test_swapped_capacitor_plates_are_refused(netlist, sizes):
    swapped = edited(netlist, "C2", "XC2 sn vss", "XC2 vss sn")
    assert differences(swapped, sizes) == ["XC2 is on vss sn, not sn vss"]


def test_swapped_ports_are_refused(netlist, sizes):
    header = f".subckt {CELL} {' '.join(PORTS)}"
    assert header in netlist
    swapped = netlist.replace(header, f".subckt {CELL} inn inp {' '.join(PORTS[2:])}")
    assert differences(swapped, sizes) == [f"ports inn inp {' '.join(PORTS[2:])}, not {' '.join(PORTS)}"]


def test_wrong_model_is_refused(netlist, sizes):
    wrong = edited(netlist, "M1", "sky130_fd_pr__nfet_03v3_nvt", "sky130_fd_pr__nfet_01v8_lvt")
    assert differences(wrong, sizes) == ["XM1 is a sky130_fd_pr__nfet_01v8_lvt, not a nfet_03v3_nvt"]


def test_missing_device_is_refused(netlist, sizes):
    missing = "".join(line for line in netlist.splitlines(keepends=True) if not line.startswith("XM20 "))
    assert differences(missing, sizes) == ["M20 of the sizes is not drawn"]


def test_device_drawn_twice_is_refused(netlist, sizes):
    line = next(line for line in netlist.splitlines() if line.startswith("XM16 "))
    doubled = netlist.replace(line, f"{line}\n{line}")
    assert differences(doubled, sizes) == ["M16 is drawn 2 times"]


def test_device_without_size_is_refused(netlist, sizes):
    fewer = {name: device for name, device in sizes.items() if name != "C1"}
    assert differences(netlist, fewer) == ["C1 has no size", "C1 of the description has no size"]


def test_device_without_model_is_refused(netlist, sizes):
    garbled = edited(netlist, "M7", " sky130_fd_pr__pfet_01v8_lvt", "")
    assert differences(garbled, sizes) == ["XM7 names no single kit model"]


def test_netlist_without_the_cell_is_refused(sizes):
    assert differences("* empty\n", sizes) == [f"no .subckt {CELL}"]


def test_netlist_cut_short_is_refused(netlist, sizes):
    with pytest.raises(NetlistError, match=f"{CELL} has no .ends"):
        differences(netlist.replace(".ends", ""), sizes)
