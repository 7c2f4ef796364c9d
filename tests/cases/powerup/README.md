# Power-up cases

Waveform files in the form that the power-up deck's `wrdata` writes, a header of the vector names and then rows of numbers. `write_cases.py` writes them all, and since wrdata's header must stay the first line, the files cannot say so themselves. `tests/test_powerup.py` holds the committed files to what the script writes, and reads each with `artsize.benches.powerup.read_waveform`, which must accept `good.txt` and refuse every other file.

| File | What is wrong |
|---|---|
| `good.txt` | nothing, a 1 us ramp to 1.4 V in 12 rows |
| `empty.txt` | the file is empty |
| `operating_point.txt` | the operating point's plot, which wrdata writes when the transient did not run, so the scale is vdd and not time |
| `other_device.txt` | the reference column is MB2's current and not MB1's |
| `not_number.txt` | one value holds the letter O for a zero |
| `row_short.txt` | one row has five columns |
| `time_back.txt` | two rows are swapped, so time falls once |
| `nan.txt` | one reference value is nan |
| `cut_short.txt` | five rows only |
| `frozen.txt` | the reference holds one value on every row, as ngspice writes a vector that it did not save |
