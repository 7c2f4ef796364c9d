# The designer's choices for the Cho-Gray comparator. `artsize size comparator` reads this file
# and writes sizes.json. design/comparator/README.md explains each choice.

[conditions]
input_cm = 0.70
vrefp = 1.10
vrefn = 0.30

[threshold]
share = 0.375
tolerance = 0.15
decision_vds = 0.01

# The reference devices are 3/8 of the input devices' width at the same length.
[devices.input_triode]
type = "nfet_01v8_lvt"
l = 0.5
fingers = 8

[devices.reference_triode]
type = "nfet_01v8_lvt"
l = 0.5
fingers = 3

[devices.latch_n]
type = "nfet_01v8_lvt"
l = 0.35
fingers = 4

[devices.latch_p]
type = "pfet_01v8_lvt"
l = 0.35
fingers = 4

[devices.reset_p]
type = "pfet_01v8_lvt"
l = 0.35
fingers = 2

# One foot switch under all four triode devices, wide so that its drop stays small and shared.
[devices.enable_n]
type = "nfet_01v8_lvt"
l = 0.35
fingers = 16

[devices.gate_n]
type = "nfet_01v8_lvt"
l = 0.35
fingers = 1

[devices.gate_p]
type = "pfet_01v8_lvt"
l = 0.35
fingers = 1

[branch_capacitor]
ff = 20
