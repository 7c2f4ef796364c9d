from artsize.circuit import Device

# Devices of the folded-cascode OTA.
FOLDED = (
    Device("M1", "M2", "input_pair", "input pair", "X", "INP", "T", "0"),
    Device("M3", None, "nmos_source", "tail", "T", "VA", "0", "0"),
    Device("M4", "M5", "pmos_source", "fold current sources", "X", "VP", "VDD", "VDD"),
    Device("M6", "M7", "pmos_cascode", "PMOS cascodes", "O1", "VBPC", "X", "VDD"),
    Device("M8", "M9", "nmos_cascode", "NMOS cascodes", "O1", "VBNC", "Y", "0"),
    Device("M10", "M11", "nmos_load", "NMOS sources under CMFB control", "Y", "VCMFB", "0", "0"),
    Device("M12", "M13", "second_stage", "second stage", "OUT", "O1", "0", "0"),
    Device("M14", "M15", "output_source", "second-stage current sources", "OUT", "VPO", "VDD", "VDD"),
)
# The telescopic stage keeps the folded stage's devices from the PMOS cascodes on.
TELESCOPIC = (
    Device("M1", "M2", "input_pair", "PMOS input pair", "X", "INP", "T", "VDD"),
    Device("M3", None, "pmos_source", "PMOS tail", "T", "VP", "VDD", "VDD"),
) + FOLDED[3:]
CMFB = (
    Device("MC1", "MC2", "cmfb_pair", "CMFB pair (MC1 senses, MC2 takes VCMO)", "D", "SENSE", "S", "0", ("D2", "VCMO", "S", "0")),
    Device("MC3", None, "nmos_source", "CMFB tail", "S", "VA", "0", "0"),
    Device("MC4", "MC5", "pmos_source", "CMFB current-source loads", "D", "VP", "VDD", "VDD", ("D2", "VP", "VDD", "VDD")),
    Device("MC6", "MC7", "pmos_cascode", "CMFB folding cascodes", "VCMFB", "VBPC", "D", "VDD", ("VCMFB2", "VBPC", "D2", "VDD")),
    Device("MC8", "MC9", "nmos_load", "CMFB diodes (MC8 sets the gates of M10, M11)", "VCMFB", "VCMFB", "0", "0",
           ("VCMFB2", "VCMFB2", "0", "0")),
)
CMFB_MIRROR = CMFB[:2] + (
    Device("MC4", "MC5", "pmos_source", "CMFB mirror load (MC4 is the diode)", "D", "D", "VDD", "VDD", ("D2", "D", "VDD", "VDD")),
)
BIAS = (
    Device("MB1", None, "nmos_source", "reference diode", "VA", "VA", "0", "0"),
    Device("MB2", None, "nmos_source", "reference device over RB", "VP", "VA", "VR", "0"),
    Device("MB3", None, "pmos_source", "reference mirror", "VA", "VP", "VDD", "VDD"),
    Device("MB4", None, "pmos_source", "reference mirror diode", "VP", "VP", "VDD", "VDD"),
    Device("MB5", None, "nmos_source", "PMOS cascode bias sink", "VBPC", "VA", "0", "0"),
    Device("MB6", None, "pmos_bias_triode", "PMOS cascode bias, triode device", "ZP", "VBPC", "VDD", "VDD"),
    Device("MB7", None, "pmos_replica", "PMOS cascode bias, replica diode", "VBPC", "VBPC", "ZP", "VDD"),
    Device("MB8", None, "pmos_source", "NMOS cascode bias source", "VBNC", "VP", "VDD", "VDD"),
    Device("MB9", None, "nmos_cascode", "NMOS cascode bias, replica diode", "VBNC", "VBNC", "ZN", "0"),
    Device("MB10", None, "nmos_bias_triode", "NMOS cascode bias, triode device", "ZN", "VBNC", "0", "0"),
    Device("MB11", None, "nmos_source", "second-stage source bias sink", "VPO", "VA", "0", "0"),
    Device("MB12", None, "output_source", "second-stage source bias diode", "VPO", "VPO", "VDD", "VDD"),
    Device("MS1", None, "startup_sense", "start-up sense", "SU", "VA", "0", "0"),
    Device("MS2", None, "startup_injector", "start-up injector", "VP", "SU", "0", "0"),
)
SWITCHES = (
    Device("MR1N", None, "switch_n", "phase-1 reset of the outputs", "OUTP", "PH1", "OUTN", "0"),
    Device("MR1P", None, "switch_p", "phase-1 reset of the outputs", "OUTP", "PH1B", "OUTN", "VDD"),
    Device("MR2N", None, "switch_n", "phase-1 reset of the first-stage outputs", "O1P", "PH1", "O1N", "0"),
    Device("MR2P", None, "switch_p", "phase-1 reset of the first-stage outputs", "O1P", "PH1B", "O1N", "VDD"),
)
# Devices that are meant to work in triode or off, so the saturation margin does not apply.
NOT_SATURATED = {
    "MB6": "triode by design", "MB10": "triode by design", "MS1": "triode once the reference runs",
    "MS2": "off once the reference runs", "MR1N": "switch", "MR1P": "switch", "MR2N": "switch", "MR2P": "switch",
}


def topology(design):
    first = FOLDED if design["first_stage"]["topology"] == "folded_cascode" else TELESCOPIC
    cmfb = CMFB if design["cmfb"]["load"] == "folded" else CMFB_MIRROR
    return first + cmfb + BIAS + SWITCHES
