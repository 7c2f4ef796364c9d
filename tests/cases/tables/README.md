# Table build cases

`write_cases.py` writes `good.spice` and `si_diffusion.spice`, which are committed, and the sweep files below, which are not, since a raw file is a waveform. `tests/test_tables.py` runs it into a temporary folder for each test run and holds the committed decks to what it writes.

`good.spice` is the deck that `artsize tables` renders for nfet_01v8_lvt at tt, 27 C on the small case grid of `tests/test_tables.py` (L = 0.5 um, Vsb = 0, Vgs and Vds at 0 and 0.5 V). `si_diffusion.spice` is the same deck with the diffusions written with SI suffixes (ad=0.375p), which the kit's `.option scale=1.0u` scales to nothing, and the table build must refuse it.

`good.raw` is the binary raw file that ngspice writes from `good.spice`. The other sweep files are `good.raw` with one fault each:

| File | Fault |
|---|---|
| `cut_short.raw` | the last 100 bytes of data are missing |
| `row_missing.raw` | three points where the grid has four |
| `complex.raw` | the header gives complex data |
| `missing_vector.raw` | the gm vector is named otherwise |
| `variables_garbled.raw` | a line of the variable list holds the wrong index |
| `nan.raw` | one drain current is NaN |
| `wrong_gate.raw` | gate voltages that are not the grid's |
| `frozen_id.raw` | the same drain current on every point, as when ngspice did not save the vector |

`clean.log` joins ngspice's logs of two table runs (pfet_01v8_lvt and nfet_03v3_nvt at tt, 0 C). `error.log` and `warning.log` are `clean.log` with one error line or one warning line added.
