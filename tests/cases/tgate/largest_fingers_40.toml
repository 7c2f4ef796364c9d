# The designer's choices for the MDAC's switches. `artsize size tgate` reads this file and writes
# sizes.json. design/tgate/README.md explains each choice.

# largest_fingers bounds each main device's finger count in every search.
[devices]
nmos = "nfet_01v8_lvt"
pmos = "pfet_01v8_lvt"
largest_fingers = 40

# Sized on its on-resistance spread over the signal range, 40 Ohm for -70 dBc at 5 MHz into 1 pF,
# with both main devices' gate capacitance at most a quarter of Cs.
[input]
kind = "transmission_gate"
l = 0.35
signal = [0.30, 1.10]
load_pf = 1.0
spread_ohm = 40
gate_share = 0.25
ratios = [1, 1.5, 2, 2.5, 3, 3.5, 4]

# Each of these is sized on its time constant, at the PMOS-to-NMOS ratio that needs the least gate.
[top_plate]
kind = "pmos"
l = 0.35
level = 0.95
load_pf = 2.0
time_constant_ns = 2.5

[flip]
kind = "transmission_gate"
l = 0.35
signal = [0.30, 1.10]
load_pf = 1.0
time_constant_ns = 0.25
ratios = [0.5, 1, 1.5, 2, 2.5, 3]

[reference_p]
kind = "transmission_gate"
l = 0.35
level = 1.10
load_pf = 1.0
time_constant_ns = 0.25
ratios = [0.5, 1, 1.5, 2, 2.5, 3]

[reference_n]
kind = "transmission_gate"
l = 0.35
level = 0.30
load_pf = 1.0
time_constant_ns = 0.25
ratios = [0.5, 1, 1.5, 2, 2.5, 3]

[reference_cm]
kind = "transmission_gate"
l = 0.35
level = 0.70
load_pf = 1.0
time_constant_ns = 0.25
ratios = [0.5, 1, 1.5, 2, 2.5, 3]
