# Misses

Test cases of our own that fail today, and the make targets that report a miss. Each test is a strict xfail that names its miss.

| Case | Miss |
|---|---|
| `tests/test_accuracy.py::test_lookup_agrees_with_ngspice_between_grid_points[pfet_01v8]` | Of 20 random points, one gives gm/gds 7.0% off against ngspice, past the 5% worst-case limit, at L = 0.553 um, Vds = 0.65 V, Vsb = 0.33 V, gm/ID = 17.6. Between 0.5 and 0.6 um the pfet_01v8 model's gds first stays flat and then halves, which interpolation from the 0.5, 0.6 and 0.75 um tables misses, while both table lengths themselves agree within 0.01%. The medians are within 1%. The device is tabled only for comparison and for the planted wrong-table fault. |
| `make accuracy` (200 points per device) on pfet_01v8 | Worst errors of 9.6% in ID/W, 7.0% in gm/gds, 8.4% in fT and 5.4 mV in Vgs, from the same cause and from points near the band of gm/ID (about 17.4) where its gm/ID rises again with Vgs. The other four devices meet every limit at 200 points. |
| `tests/test_passives.py::test_agrees_with_ngspice[hh-r_xhigh]` | ngspice-45 turns the res_xhigh_po body into a behavioural source for its voltage terms and drops its tc1 and tc2, so at hh and 85 C ngspice gives 1.272e6 Ohm where the kit's model text, which `artsize/passives.py` follows, gives 1.085e6 Ohm, 14.7% lower. At tt and 27 C the same cause gives 0.49%, inside the 0.5% limit. The sizing uses res_xhigh_po only for the CMFB sense resistors and the start-up pull-up. By arithmetic at tt, the sense resistors carry about 2% of the output node's conductance and the pull-up about 0.3% of the supply current, so 15% on either moves the predicted gain by about 0.3% and the current by less than 0.1%. |
| `tests/test_accuracy.py::test_lookup_by_gm_id_between_body_bias_nodes_meets_the_limits[pfet_01v8_lvt at ss, 0 C]` | A draw of 540 points (seed 20261222) found pfet_01v8_lvt at ss, 0 C, L = 2.581 um, Vds = 0.6527 V, Vsb = 0.1412 V, gm/ID = 19.15, where the lookup gives ID/W 5.17% and fT 4.95% below ngspice (15.8 nA per finger against 16.7 nA), past the 5% worst-case limit, and Vgs 2.8 mV low. The point is at 0.62 of the gm/ID peak, so it is not near it. It lies in the model bin above 2 um and reads the 2.25, 2.5, 3 and 4 um tables, and a lookup at each of those lengths misses by 4.9 to 5.6%, so neither a bin edge nor the interpolation in length is the cause. The lookup interpolates gm/ID in Vsb at a fixed Vgs, from the nodes at 0, 0.2 and 0.4 V, and the model's gm/ID bends between 0 and 0.2 V, so at L = 2.5 um and Vgs = 0.55 V it reads up to 0.48% low between those nodes, and 0.33% low at this point. In weak inversion gm/ID falls by only about 22 per volt of Vgs, so the solved Vgs moves by 2.8 mV and the current by 5%. With Vsb on a node the same lookup agrees within 0.01%. Interpolating in Vsb at the same gm/ID, as the lookup does in length, brought this point to 0.004%, but the sizing's batched solve in `artsize/operating.py` interpolates as the lookup does now and is held to agree with it, so that change waits for both. Run at d0c5ce7, whose lookup arithmetic is 4d9a0ac's, on the tables of `make tables-ci` built with 4d9a0ac's code. |
