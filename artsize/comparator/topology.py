from artsize.circuit import Device

# One comparator, a resistive-divider latched comparator after Cho and Gray. Each side's input
# and reference triode devices set the source conductance of that side's latch device, and the
# side with the more conductance pulls its latch node down first. The IN+ side pulls LN, so OUTP
# goes high when IN+ - IN- is past the threshold. LATCH low resets LP and LN to VDD and opens the
# foot switch under all four triode devices, so no current flows between decisions, and the NAND
# latch holds the outputs.
TRIODES = (
    Device("M1", None, "input_triode", "input triode, IN+ side", "SP", "INP", "FT", "VSS"),
    Device("M2", None, "reference_triode", "reference triode, IN+ side", "SP", "REFN", "FT", "VSS"),
    Device("M3", None, "input_triode", "input triode, IN- side", "SN", "INN", "FT", "VSS"),
    Device("M4", None, "reference_triode", "reference triode, IN- side", "SN", "REFP", "FT", "VSS"),
)
LATCH = (
    Device("M5", None, "latch_n", "latch, IN+ side", "LN", "LP", "SP", "VSS"),
    Device("M6", None, "latch_n", "latch, IN- side", "LP", "LN", "SN", "VSS"),
    Device("M7", None, "latch_p", "latch load, IN+ side", "LN", "LP", "VDD", "VDD"),
    Device("M8", None, "latch_p", "latch load, IN- side", "LP", "LN", "VDD", "VDD"),
    Device("M9", None, "reset_p", "reset of LN", "LN", "LATCH", "VDD", "VDD"),
    Device("M10", None, "reset_p", "reset of LP", "LP", "LATCH", "VDD", "VDD"),
    Device("M11", None, "enable_n", "foot switch under the triode devices", "FT", "LATCH", "VSS", "VSS"),
)
OUTPUT_LATCH = (
    Device("M13", None, "gate_p", "output latch, OUTP pull-up from LN", "OUTP", "LN", "VDD", "VDD"),
    Device("M14", None, "gate_p", "output latch, OUTP pull-up from OUTN", "OUTP", "OUTN", "VDD", "VDD"),
    Device("M15", None, "gate_n", "output latch, OUTP pull-down from LN", "OUTP", "LN", "QP", "VSS"),
    Device("M16", None, "gate_n", "output latch, OUTP pull-down from OUTN", "QP", "OUTN", "VSS", "VSS"),
    Device("M17", None, "gate_p", "output latch, OUTN pull-up from LP", "OUTN", "LP", "VDD", "VDD"),
    Device("M18", None, "gate_p", "output latch, OUTN pull-up from OUTP", "OUTN", "OUTP", "VDD", "VDD"),
    Device("M19", None, "gate_n", "output latch, OUTN pull-down from LP", "OUTN", "LP", "QN", "VSS"),
    Device("M20", None, "gate_n", "output latch, OUTN pull-down from OUTP", "QN", "OUTP", "VSS", "VSS"),
)
CIRCUIT = TRIODES + LATCH + OUTPUT_LATCH
# Each side's branch capacitor, from its triode node to VSS, which the decision charges, so that
# it rests on the branch's charge rather than on the first instant's currents.
CAPACITORS = (("C1", "SP"), ("C2", "SN"))
PORTS = ("inp", "inn", "refp", "refn", "latch", "outp", "outn", "vdd", "vss")
