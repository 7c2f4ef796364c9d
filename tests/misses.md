# Misses

Test cases of our own that fail today, and the make targets that report a miss. Each test is a strict xfail that names its miss.

| Case | Miss |
|---|---|
| `tests/test_accuracy.py::test_lookup_agrees_with_ngspice_between_grid_points[pfet_01v8]` | Of 20 random points, one gives gm/gds 7.0% off against ngspice, past the 5% worst-case limit, at L = 0.553 um, Vds = 0.65 V, Vsb = 0.33 V, gm/ID = 17.6. Between 0.5 and 0.6 um the pfet_01v8 model's gds first stays flat and then halves, which interpolation from the 0.5, 0.6 and 0.75 um tables misses, while both table lengths themselves agree within 0.01%. The medians are within 1%. The device is tabled only for comparison and for the planted wrong-table fault. |
| `make accuracy` (200 points per device) on pfet_01v8 | Worst errors of 9.6% in ID/W, 7.0% in gm/gds, 8.4% in fT and 5.4 mV in Vgs, from the same cause and from points near the band of gm/ID (about 17.4) where its gm/ID rises again with Vgs. The other four devices meet every limit at 200 points. |
| `tests/test_passives.py::test_agrees_with_ngspice[hh-r_xhigh]` | ngspice-45 turns the res_xhigh_po body into a behavioural source for its voltage terms and drops its tc1 and tc2, so at hh and 85 C ngspice gives 1.272e6 Ohm where the kit's model text, which `artsize/passives.py` follows, gives 1.085e6 Ohm, 14.7% lower. At tt and 27 C the same cause gives 0.49%, inside the 0.5% limit. The sizing uses res_xhigh_po only for the CMFB sense resistors and the start-up pull-up. By arithmetic at tt, the sense resistors carry about 2% of the output node's conductance and the pull-up about 0.3% of the supply current, so 15% on either moves the predicted gain by about 0.3% and the current by less than 0.1%. |
