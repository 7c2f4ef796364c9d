# Misses

Test cases of our own that fail today. Each is a strict xfail that names its miss.

| Test | Miss |
|---|---|
| `tests/test_accuracy.py::test_lookup_agrees_with_ngspice_between_grid_points[pfet_01v8]` | Of 20 random points, one gives gm/gds 8.95% off against ngspice, past the 5% worst-case limit, at L = 0.553 um, Vds = 0.65 V, Vsb = 0.33 V, gm/ID = 17.6. It sits beside a bump where the pfet_01v8 model's gm/ID rises again with Vgs (17.38 at 0.9 V, 17.44 at 0.95 V at L = 0.5 um), so interpolating between the 0.5 and 0.6 um tables misses. The medians are within 1%. The device is tabled only for comparison and for the planted wrong-table fault. |
