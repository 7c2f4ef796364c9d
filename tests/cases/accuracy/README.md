# Accuracy cases

`missed_points.toml` holds six device points at which a lookup missed the accuracy limits in a draw of 540 random points of the three OTA devices at the five processes and 0, 27 and 85 C. `tests/test_accuracy.py` reads it.

| Point | Missed | Now |
|---|---|---|
| five lookups by gm/ID, within 10% of the peak of gm/ID | the drain current by 7 to 17% | refused with `NearPeakError`, and the same bias just under 0.85 of the peak agrees with ngspice within the limits |
| gds of nfet_01v8_lvt at 2.13 um and ff, 27 C, by Vgs | -5.7% | within 5% of ngspice, with the 2.25 um table |
