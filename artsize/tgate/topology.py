from dataclasses import dataclass

from artsize.circuit import Device


@dataclass(frozen=True)
class Switch:
    """One switch of a side of the stage, what it connects and the rule it is sized on. Its
    kind, length, signal, load and limits are the designer's, in design.toml."""

    key: str
    connects: str
    sized_on: str


# The switches of one side of the stage. The phase-1 reset switches are sized with the OTA.
SWITCHES = (
    Switch("input", "the input to the bottom plate of Cs, and a second copy to the bottom plate of Cf", "spread"),
    Switch("top_plate", "the top plates (OTA input) to VCMI, opened first", "time_constant"),
    Switch("flip", "Cf's bottom plate to the OTA output in phase 2", "time_constant"),
    Switch("reference_p", "Cs's bottom plate to VREFP", "time_constant"),
    Switch("reference_n", "Cs's bottom plate to VREFN", "time_constant"),
    Switch("reference_cm", "Cs's bottom plate to the references' mid level (D = 0)", "time_constant"),
)
KINDS = ("transmission_gate", "pmos")
# The cell that the schematic draws, the input switch, in its symbol's port order. a is the
# signal side and b the capacitor side.
CELL = "tgate"
PORTS = ("a", "b", "clk", "clkb", "vdd", "vss")


def switch_devices(key, kind):
    """Every drawn device of one switch. Each main device has a half-size dummy on each side,
    driven by the opposite clock, with its drain and source on the node of its side."""
    nmos = (
        Device(f"{key}_n", None, "main_n", "main NMOS", "a", "clk", "b", "vss"),
        Device(f"{key}_nd1", None, "dummy_n", "NMOS dummy on a", "a", "clkb", "a", "vss"),
        Device(f"{key}_nd2", None, "dummy_n", "NMOS dummy on b", "b", "clkb", "b", "vss"),
    )
    pmos = (
        Device(f"{key}_p", None, "main_p", "main PMOS", "a", "clkb", "b", "vdd"),
        Device(f"{key}_pd1", None, "dummy_p", "PMOS dummy on a", "a", "clk", "a", "vdd"),
        Device(f"{key}_pd2", None, "dummy_p", "PMOS dummy on b", "b", "clk", "b", "vdd"),
    )
    if kind == "pmos":
        return pmos
    return nmos[:1] + pmos[:1] + nmos[1:] + pmos[1:]
