# Six lookup points that missed the accuracy limits in a draw of 540 random points of the three
# OTA devices. The five taken by gm/ID lie within 10% of the peak of gm/ID along Vgs, where the
# lookup now refuses them by name. The one taken by Vgs lies between the 2 and 2.5 um tables,
# where a 2.25 um table now sits. tests/test_accuracy.py holds each to that.

[[point]]
device = "nfet_01v8_lvt"
corner = "fs"
temp = 85
l = 1.281
vds = 0.208
vsb = 0.4277
gm_id = 25.7
missed = "by gm/ID: ID -16.5%, Vgs -7.2 mV"

[[point]]
device = "nfet_01v8_lvt"
corner = "tt"
temp = 0
l = 0.831
vds = 0.2738
vsb = 0.0
gm_id = 31.1
missed = "by gm/ID: ID +12.7%"

[[point]]
device = "nfet_01v8_lvt"
corner = "ss"
temp = 85
l = 1.421
vds = 0.4909
vsb = 0.4055
gm_id = 25.7
missed = "by gm/ID: ID -7.5%"

[[point]]
device = "nfet_01v8_lvt"
corner = "ff"
temp = 27
l = 1.65
vds = 1.0748
vsb = 0.0
gm_id = 29.3
missed = "by gm/ID: ID +7.2%"

[[point]]
device = "nfet_03v3_nvt"
corner = "fs"
temp = 27
l = 0.521
vds = 0.302
vsb = 0.0
gm_id = 23.8
missed = "by gm/ID: ID -7.1%"

[[point]]
device = "nfet_01v8_lvt"
corner = "ff"
temp = 27
l = 2.13
vds = 0.4993
vsb = 0.1832
vgs = 0.9529
missed = "by Vgs: GDS -5.7%"
