import dataclasses
import re
import shutil
from pathlib import Path

import pytest

from artsize.circuit import load_sizes
from artsize.netlist import NetlistError, cells
from artsize.tgate.topology import CELL, PORTS, switch_devices

import schematic
from schematic import edited, netlist_of

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design/tgate"
CASES = ROOT / "tests/cases/tgate"

# Drain, gate, source and body of each device, as the tool's description connects them.
CONNECTIONS = {device.name: (device.drain, device.gate, device.source, device.body)
               for device in switch_devices("input", "transmission_gate")}
# Each dummy and the main device whose channel charge it takes.
DUMMIES = {"input_nd1": "input_n", "input_nd2": "input_n", "input_pd1": "input_p", "input_pd2": "input_p"}


def build(schematic, folder):
    """The netlist of a schematic drawn as the cell tgate, with the cell's symbol beside it,
    which sets the port order."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(schematic, folder / "tgate.sch")
    shutil.copy(DESIGN / "tgate.sym", folder / "tgate.sym")
    return netlist_of(folder / "tgate.sch", DESIGN / "sizes.json", folder / "tgate.spice")


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    return build(DESIGN / "tgate.sch", tmp_path_factory.mktemp("netlist"))


@pytest.fixture(scope="module")
def sizes():
    """The input switch's devices. sizes.json holds every switch of the stage, and the cell draws
    the input switch alone."""
    return {name: size for name, size in load_sizes(DESIGN / "sizes.json").items() if name.startswith("input_")}


def differences(text, sizes):
    """Every way the netlist's switch differs from the description and the sizes."""
    return schematic.differences(text, CELL, PORTS, CONNECTIONS, sizes)


def finger_faults(sizes):
    """Every main device with an odd finger count, and every dummy without half of its main
    device's fingers."""
    found = []
    for main in sorted(set(DUMMIES.values())):
        if main in sizes and sizes[main].nf % 2:
            found.append(f"{main} has {sizes[main].nf} fingers, an odd count")
    for dummy, main in DUMMIES.items():
        if dummy not in sizes or main not in sizes:
            found.append(f"{dummy} or {main} has no size")
        elif 2 * sizes[dummy].nf != sizes[main].nf:
            found.append(f"{dummy} has {sizes[dummy].nf} fingers, not half of {main}'s {sizes[main].nf}")
    return found


def with_fingers(sizes, name, fingers):
    changed = dict(sizes)
    changed[name] = dataclasses.replace(sizes[name], nf=fingers, w=fingers * 1.5)
    return changed


# the drawn schematic

def test_schematic_is_the_connections(netlist, sizes):
    assert differences(netlist, sizes) == []


def test_ports_are_the_symbols(netlist):
    symbol = (DESIGN / "tgate.sym").read_text()
    pins = re.findall(r"^B 5 .*\{name=(\w+) dir=", symbol, re.M)
    assert tuple(pins) == PORTS
    assert tuple(cells(netlist)[CELL]["ports"]) == PORTS


def test_connections_are_sized(sizes):
    assert set(CONNECTIONS) == set(sizes)


def test_dummies_have_half_the_fingers(sizes):
    assert finger_faults(sizes) == []


# cases that the checks must refuse

def test_dummy_gate_on_the_wrong_clock_is_refused(tmp_path, sizes):
    swapped = build(CASES / "dummy_gate_on_clk.sch", tmp_path)
    assert differences(swapped, sizes) == ["Xinput_nd2 is on b clk b vss, not b clkb b vss"]


def test_main_drain_on_the_wrong_side_is_refused(netlist, sizes):
    swapped = edited(netlist, "input_p", "Xinput_p a clkb b", "Xinput_p b clkb b")
    assert differences(swapped, sizes) == ["Xinput_p is on b clkb b vdd, not a clkb b vdd"]


def test_swapped_ports_are_refused(netlist, sizes):
    header = f".subckt {CELL} {' '.join(PORTS)}"
    assert header in netlist
    swapped = netlist.replace(header, f".subckt {CELL} a b clkb clk vdd vss")
    assert differences(swapped, sizes) == [f"ports a b clkb clk vdd vss, not {' '.join(PORTS)}"]


def test_wrong_model_is_refused(netlist, sizes):
    wrong = edited(netlist, "input_pd1", "sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__nfet_01v8_lvt")
    assert differences(wrong, sizes) == ["Xinput_pd1 is a sky130_fd_pr__nfet_01v8_lvt, not a pfet_01v8_lvt"]


def test_missing_device_is_refused(netlist, sizes):
    missing = "".join(line for line in netlist.splitlines(keepends=True) if not line.startswith("Xinput_nd1 "))
    assert differences(missing, sizes) == ["input_nd1 of the sizes is not drawn"]


def test_device_drawn_twice_is_refused(netlist, sizes):
    line = next(line for line in netlist.splitlines() if line.startswith("Xinput_pd2 "))
    doubled = netlist.replace(line, f"{line}\n{line}")
    assert differences(doubled, sizes) == ["input_pd2 is drawn 2 times"]


def test_device_without_size_is_refused(netlist, sizes):
    fewer = {name: device for name, device in sizes.items() if name != "input_nd2"}
    assert differences(netlist, fewer) == ["input_nd2 has no size", "input_nd2 of the description has no size"]


def test_device_without_model_is_refused(netlist, sizes):
    garbled = edited(netlist, "input_n", " sky130_fd_pr__nfet_01v8_lvt", "")
    assert differences(garbled, sizes) == ["Xinput_n names no single kit model"]


def test_netlist_without_the_cell_is_refused(sizes):
    assert differences("* empty\n", sizes) == [f"no .subckt {CELL}"]


def test_netlist_cut_short_is_refused(netlist, sizes):
    with pytest.raises(NetlistError, match=f"{CELL} has no .ends"):
        differences(netlist.replace(".ends", ""), sizes)


@pytest.mark.parametrize("dummy, main", [("input_nd1", "input_n"), ("input_pd2", "input_p")])
@pytest.mark.parametrize("step", [1, -1])
def test_dummy_a_finger_off_half_is_refused(sizes, dummy, main, step):
    fingers = sizes[dummy].nf + step
    changed = with_fingers(sizes, dummy, fingers)
    assert finger_faults(changed) == [f"{dummy} has {fingers} fingers, not half of {main}'s {sizes[main].nf}"]


def test_odd_main_device_is_refused(sizes):
    changed = with_fingers(sizes, "input_n", 5)
    dummy = sizes["input_nd1"].nf
    assert finger_faults(changed) == ["input_n has 5 fingers, an odd count",
                                      f"input_nd1 has {dummy} fingers, not half of input_n's 5",
                                      f"input_nd2 has {dummy} fingers, not half of input_n's 5"]


def test_dummy_without_size_is_refused(sizes):
    fewer = {name: device for name, device in sizes.items() if name != "input_pd1"}
    assert finger_faults(fewer) == ["input_pd1 or input_p has no size"]
