# Seven lookup points that missed the accuracy limits in draws of 540 random points of the three
# OTA devices. The five taken by gm/ID near its peak lie within 10% of the peak of gm/ID along Vgs,
# where the lookup now refuses them by name. The one taken by Vgs lies between the 2 and 2.5 um
# tables, where a 2.25 um table now sits. The seventh, by gm/ID at 0.62 of the peak, came from a
# draw with seed 20261222 and still misses, as tests/misses.md records. held says which: refused,
# agrees with ngspice within the limits, or missed. tests/test_accuracy.py holds each to that.

[[point]]
device = "nfet_01v8_lvt"
corner = "fs"
temp = 85
l = 1.281
vds = 0.208
vsb = 0.4277
gm_id = 25.7
missed = "by gm/ID: ID -16.5%, Vgs -7.2 mV"
held = "refused"

[[point]]
device = "nfet_01v8_lvt"
corner = "tt"
temp = 0
l = 0.831
vds = 0.2738
vsb = 0.0
gm_id = 31.1
missed = "by gm/ID: ID +12.7%"
held = "refused"

[[point]]
device = "nfet_01v8_lvt"
corner = "ss"
temp = 85
l = 1.421
vds = 0.4909
vsb = 0.4055
gm_id = 25.7
missed = "by gm/ID: ID -7.5%"
held = "refused"

[[point]]
device = "nfet_01v8_lvt"
corner = "ff"
temp = 27
l = 1.65
vds = 1.0748
vsb = 0.0
gm_id = 29.3
missed = "by gm/ID: ID +7.2%"
held = "refused"

[[point]]
device = "nfet_03v3_nvt"
corner = "fs"
temp = 27
l = 0.521
vds = 0.302
vsb = 0.0
gm_id = 23.8
missed = "by gm/ID: ID -7.1%"
held = "refused"

[[point]]
device = "nfet_01v8_lvt"
corner = "ff"
temp = 27
l = 2.13
vds = 0.4993
vsb = 0.1832
vgs = 0.9529
missed = "by Vgs: GDS -5.7%"
held = "agrees"

[[point]]
device = "pfet_01v8_lvt"
corner = "ss"
temp = 0
l = 2.581
vds = 0.6527
vsb = 0.1412
gm_id = 19.15
missed = "by gm/ID: ID/W -5.17%"
held = "missed"
