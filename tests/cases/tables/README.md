# Table build cases

`write_cases.py` writes `good.spice`, `good.txt` and the garbled sweep files, and `tests/test_tables.py` holds the committed files to what it writes. `good.txt` is the first sweep file that ngspice writes from `good.spice`, the deck that `artsize tables` renders for nfet_01v8_lvt at tt, 27 C on the small case grid of `tests/test_tables.py` (L = 0.5 um, Vsb = 0, Vgs and Vds at 0 and 0.5 V), with the trailing blanks of each line removed. A wrdata file cannot start with a comment, so this note stands for the first line that a generated file would otherwise carry.

The other sweep files are `good.txt` with one fault each:

| File | Fault |
|---|---|
| `cut_short.txt` | ends in the middle of a row |
| `row_missing.txt` | one row fewer than the grid |
| `not_number.txt` | a token that is not a number |
| `wrong_header.txt` | the names of id and gm swapped in the header |
| `nan.txt` | a value of `nan` |
| `wrong_gate.txt` | gate voltages that are not the grid's |
| `frozen_id.txt` | the same drain current on every row, as when ngspice did not save the vector |

`si_diffusion.spice` is `good.spice` with the diffusions written with SI suffixes (ad=0.375p), which the kit's `.option scale=1.0u` scales to nothing, and the table build must refuse it.

`clean.log` joins ngspice's logs of two table runs (pfet_01v8_lvt and nfet_03v3_nvt at tt, 0 C). `error.log` and `warning.log` are `clean.log` with one error line or one warning line added.
