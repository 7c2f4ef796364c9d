# The designer's choices for the two-stage OTA. `artsize size ota` reads this file and
# writes sizes.json. design/ota/README.md explains each choice.

[conditions]
vdd = 1.5
temp = 27
vcmi = 0.95
vcmo = 0.70

[load]
load_pf = 2.0
sample_pf = 1.0
feedback_pf = 1.0

[targets]
ugf_mhz = 145
second_pole_ratio = 2.0
cmfb_ugf_ratio = 0.2
phase_ns = 46
settle_error = 2.5e-4
settle_fraction = 0.75
reset_step_v = 0.4
load_step_v = 0.8
switch_ron_ohm = 2000

[compensation]
cc_pf = 0.6
cc_units = 4
rz_ratio = 1.15
rz_resistor = "res_high_po_0p69"

[first_stage]
topology = "folded_cascode"
fold_ratio = 1.35
pmos_drop_v = 0.30
nmos_drop_v = 0.30

[cmfb]
load = "folded"
mirror_ratio = 2
sense_ohm = 1.0e6
sense_ff = 100
sense_resistor = "res_xhigh_po_0p35"

[bias]
reference_ua = 10
reference_ratio = 4
cascode_bias_ua = 10
reference_resistor = "res_high_po_0p69"
pullup_ohm = 1.0e6
pullup_resistor = "res_xhigh_po_0p35"

# The input pair's finger count is a multiple of 8 because the layout draws it as two
# rows of ABBA groups with an even finger count in each group.
[devices.input_pair]
type = "nfet_01v8_lvt"
gm_id = 18
l = 0.5
finger_multiple = 8

[devices.nmos_source]
type = "nfet_01v8_lvt"
gm_id = 16
l = 1.0

[devices.pmos_source]
type = "pfet_01v8_lvt"
gm_id = 10
l = 2.0

[devices.pmos_cascode]
type = "pfet_01v8_lvt"
gm_id = 14
l = 1.0

[devices.nmos_cascode]
type = "nfet_01v8_lvt"
gm_id = 16
l = 0.5

[devices.nmos_load]
type = "nfet_01v8_lvt"
gm_id = 12
l = 1.0

[devices.second_stage]
type = "nfet_01v8_lvt"
gm_id = 13
l = 0.35

[devices.output_source]
type = "pfet_01v8_lvt"
gm_id = 9
l = 1.0

[devices.cmfb_pair]
type = ["nfet_01v8_lvt", "nfet_03v3_nvt"]
gm_id = 16
l = 0.75

[devices.pmos_bias_triode]
type = "pfet_01v8_lvt"
l = 4.0

[devices.nmos_bias_triode]
type = "nfet_01v8_lvt"
l = 4.0

[devices.pmos_replica]
type = "pfet_01v8_lvt"
l = 1.0

[devices.switch_n]
type = "nfet_01v8_lvt"
l = 0.35

[devices.switch_p]
type = "pfet_01v8_lvt"
l = 0.35

[devices.startup_sense]
type = "nfet_01v8_lvt"
l = 1.0
fingers = 2

[devices.startup_injector]
type = "nfet_01v8_lvt"
l = 1.0
fingers = 1
