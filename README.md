# Artsize

Artsize sizes analog blocks on SKY130 from gm/ID tables and draws them with laygo2. We prove it on the first stage of a 10-bit pipelined ADC for a TPC-style detector readout chip: a fully differential 1.5-bit MDAC at 10 MS/s from 1.4 to 1.6 V, whose two-stage folded-cascode OTA is the central block.

Today the project holds the gm/ID tables and their lookup, the OTA's sizing with its headroom check at 20 process, temperature and supply points, the whole OTA's xschem schematic with the check that holds the tool's prediction to ngspice and the power-up test of its bias, the comparator's thresholds and the MDAC's switches, each sized from the tables with its schematic and its own agreement check, and the OTA's first two cells, the input pair `ota_input_pair` and one side's Miller branch `ota_compensation`, each with an xschem schematic, a laygo2 generator and sign-off by DRC, LVS and extraction. `artsize size ota` writes every device's size to `design/ota/sizes.json`, which both the netlisting and the layout read. The OTA's benches and its whole layout come in later steps, and everything not built yet is listed in `signoff/pending`.

## Getting started

On a fresh machine with the tools below:

```
make          # builds the netlists and layouts, then runs sign-off
make test     # the sizes check, the power-up subset, pytest, then signoff run signoff/ota.toml
```

`make` creates a virtual environment in `.venv` and installs the package into it the first time. Built files go to `build/`, which is never committed.

pytest runs with one pytest-xdist worker per core (`nproc`), and each ngspice run keeps one thread. Every test writes into its own folder. Tests that take one module fixture that runs ngspice, xschem or a whole sizing share a worker, so that the fixture runs once (`tests/conftest.py`), the extraction tests share one because `signoff extract` writes `build/extracted`, and the workers start those groups and the tests marked `long` first. Each module gives back the tables it read when it ends. `make size-check` and `make test` print the peak memory of the sizing and of pytest's largest process, from GNU time. At 9d5ab83 on this 8-core machine the pytest phase took 109 s and its largest worker held 946,996 KB, where one process had taken 412 s in a `.ci/run` at 4d9a0ac.

## gm/ID tables

Every later step sizes from tables of each device, swept by batch ngspice from the kit's models in `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`. One device table, `artsize/devices.py`, gives each device its finger width, lengths and polarity, and the tables, the layout templates and the size checks all read it, so a table is always made at the width we draw.

| Device | Finger width | Diffusion of one finger | Lengths (um) | Vgs (V) |
|---|---|---|---|---|
| nfet_01v8_lvt, pfet_01v8_lvt | 1.5 um | ad = as = 0.375 um2, pd = ps = 2 um | 0.35, 0.4, 0.5, 0.6, 0.75, 1, 1.5, 2, 2.5, 3, 4 | 0 to 1.6 |
| nfet_03v3_nvt | 1.5 um | ad = as = 0.375 um2, pd = ps = 2 um | 0.5, 0.55, 0.6, 0.61, 0.75, 0.9 | -0.6 to 1.6 |
| nfet_01v8, pfet_01v8 | 1.5 um | ad = as = 0.375 um2, pd = ps = 2 um | as lvt, for comparison and the planted wrong-table fault | 0 to 1.6 |

The diffusion is the geometry that the layout template draws. Between two gates it draws a contacted strip 0.5 um long, and tiles share their end strips with the next tile, so each finger owns half a strip on each side: 0.5 x 1.5 / 2 = 0.375 um2 of area and (0.5 + 1.5) = 2 um of perimeter, the gate edge included, as BSIM4 with perMod = 1 reads it and as Magic extracts it. A device of nf fingers has nf times these, so M4 with 198 fingers has ad = 74.25 and pd = 396. The kit sets `.option scale=1.0u`, so they are bare numbers in um2 and um. With an SI suffix (ad=74.25p) they would scale to nothing and the junctions would fall back to the model's default without a warning, so every deck and netlist we write is checked for bare numbers of the drawn geometry (`artsize/devices.py`, `check_diffusions`).

Vgs steps by 25 mV, Vds runs from 0 to 1.6 V in 10 mV steps up to 0.1 V and 50 mV steps above, and Vsb from 0 to 1.6 V in 0.2 V steps. PMOS tables hold magnitudes (Vsg, Vsd, Vbs), so lookups take positive voltages for both polarities. Each point holds id, gm, gds, gmb, vth and vdsat as ngspice prints them, BSIM4's whole capacitance matrix, and the drain and source junctions capbd and capbs of one finger at the drawn diffusion. The matrix is not symmetric. For the OTA's nfet_01v8_lvt of 15 um at Vgs = Vds = 0.7 V, ngspice prints cgd = -0.03 fF but cdg = -12.2 fF, and a model built from cgs, cgd and cdd alone misses that coupling. The tables hold every entry CXY = dQX/dVY for X and Y of g, d, s and b as ngspice prints them (CGG, CGB, CDG, CDD, CDS, CDB, CSG, CSD, CSS, CSB, CBG, CBD, CBS, CBB), with the overlap capacitances cgso, cgdo and cgbo added where they belong, since BSIM4's printed matrix leaves them out. CGS and CGD alone are stored with the opposite sign, as the positive capacitances that the sizing has always read. Every row and column of the matrix must sum to zero within 1e-5 of its largest entry, since only voltage differences count and charge is conserved, and a table that fails it is not written. The native device's model steps at its bin edge of 0.6 um (Vth -52 mV at 0.600 um and +36 mV at 0.610 um at tt), so its table has lengths on both sides and a lookup never crosses it. At the other devices' bin edges the models are continuous but their slopes are not, so a lookup between table lengths uses only the lengths of one bin.

A model load costs 8 to 9 s and the sweep little, so each device, process and temperature is one ngspice run that loads the library once, holds every length and body bias as a separate instance and sweeps Vgs and Vds in one nested `.dc`. The deck comes from the jinja2 template `artsize/decks/sweep.spice.j2`. ngspice writes the sweeps as binary raw files, since printing 27 vectors of every instance as text took as long again as the sweep. Runs go in parallel, one ngspice thread each, in their own folders under `build/tables/runs/`.

```
artsize tables --device nfet_01v8_lvt --corner tt --temp 27   # one table
make tables-ci     # what the tests and the sizing read: 37 tables
make tables        # every device, process and temperature but one, and the starter-kit files
```

The one left out is nfet_01v8 at ss. There the kit's model gives a negative Eta0 at L = 1 um, ngspice warns of it, and the build refuses the table, as it refuses any warning. No step reads that table.

A table is the folder `build/tables/DEVICE/CORNER_TEMP/`, which holds one `.npy` file for each axis (L, VSB, VGS, VDS) and each of the 24 quantities, shaped (L, Vsb, Vgs, Vds), and `record.json`. The record gives the table format (3), the model library, a hash of every model file its corner reads, the ngspice version, the grid, the finger width and the diffusion of one finger, and the quantities that the build found positive at every point. We keep one file per array because numpy can memory-map a `.npy` file but not an array inside an `.npz`. The build writes the folder under a temporary name, with the record last, and renames it into place. A table whose record does not match the present kit or grid, whose stored axes are not the grid's of its record, or whose array file is missing, cut short, of another shape or not in double precision is refused by name, and an up-to-date table is not rebuilt. A non-zero ngspice exit, any error or warning line, a short point count, a raw file that is cut short or lacks a vector, a value that is not finite, a drain current that does not rise with Vgs or a capacitance matrix that does not sum to zero fails the build. The older table is removed before the run, so no table is left behind and no old one stands in for a failed run. A table of the old single-file format (`CORNER_TEMP.npz`, format 2), or a folder whose record gives another format, is refused with the command that rebuilds it, such as `artsize tables --device nfet_01v8_lvt --corner tt --temp 27`, and that build removes the old file. `--export-mat` also writes each table in the gm/ID starter kit's layout to `build/tables/DEVICE/CORNER_TEMP.mat`, which pygmid's `Lookup` and the MATLAB scripts read.

A table is read memory-mapped, one quantity at one length at a time and only when a lookup needs it. Opening a table reads its record, its axes and the headers of its array files. A lookup reads the lengths it interpolates between, checks that those values are finite, and keeps their copy with the currents and conductances as asinh(x / 1e-18) for the next lookup. Which quantities are interpolated on a logarithmic scale comes from the record, so no lookup reads a whole table. Only the export reads every value, and it checks each. The sizing's batched reads (`Fingers` in `artsize/operating.py`) hold one length of each table in one array, and the rows that their gathers read are views of it. The process keeps these batches for reuse up to 768 MiB, dropping the least recently used past that, where a sizing pass of the OTA needs about 600 MiB. A sizing pass at all 28 points (`/usr/bin/time -f %M python -m artsize.command size ota --check`) held 737,480 KB at 91d76af, where it held 3,326,944 KB at 2592a41 with the whole tables loaded. One pytest process running `tests/test_sizing.py` and `tests/test_predict.py` held 849,352 KB at 91d76af, where it held 7,700,564 KB at 2592a41. We compared the two formats once, by a script that is not committed: 2,373 fixed lookups (single lookups by Vgs and by gm/ID and `Fingers` batches of the three OTA devices at seven corners and temperatures) gave the same 10,808 numbers, bit for bit, and the same one refusal, from these tables at 91d76af as the code of 4d9a0ac and of 2592a41 gave from the single-file tables. `tests/test_lookup.py` holds the reader to the stored values on grid nodes and to the same arithmetic done by hand on the `.npy` arrays off them.

We look a point up in the style of the starter kit. Lengths are in um and voltages in V.

```python
from artsize.lookup import lookup, lookup_vgs

lookup("nfet_01v8_lvt", "GM_GDS", gm_id=15, l=0.5, vds=0.3, vsb=0.2, corner="tt", temp=27)
lookup_vgs("pfet_01v8_lvt", gm_id=12, l=1, vds=0.3, vsb=0.7)
lookup("nfet_01v8_lvt", "GDS", vgs=0.8, l=0.35, vds=0.02, vsb=0.7)   # a switch in triode
```

Outputs are the table quantities (ID, GM, GDS, GMB, VTH, VDSAT, the matrix from CGG to CBB, CAPBD and CAPBS, per finger), their ratios such as ID_W, GM_ID, GM_GDS or GMB_GM, FT and VGS. Between grid points we interpolate with local cubics, with currents and conductances on a logarithmic scale, and the single lookup and the sizing's batched reads share one interpolation, `artsize/interpolation.py`. A lookup by gm/ID finds the Vgs past the peak of gm/ID at each table length and interpolates in length at that same gm/ID, since at a fixed Vgs the threshold's shift with length moves the weak-inversion current exponentially. A point outside the table raises `OutOfTableError`, which names the device, corner, temperature, point and axis and says by how much the point is out. A gm/ID that the model passes more than once, where its gm/ID rises again with Vgs, raises `AmbiguousLookupError`. A run of Vgs nodes on the asked gm/ID counts as one crossing (`crossings` in `artsize/lookup.py`). A NaN or infinite argument raises `NotANumberError`, which names the argument. A corner that the kit does not have or a temperature that no table is built at raises `UnknownCornerError` or `UnknownTemperatureError`, which list the kit's corners or the tables' temperatures, and a known corner and temperature whose table is not built raise `TableMissingError` with the command that builds it. A gm/ID above 0.85 of the peak at any table length that the lookup reads raises `NearPeakError`, since gm/ID flattens towards its peak and a small error in it moves Vgs by millivolts. A draw of 540 random points found five lookups by gm/ID within 10% of the peak that missed the limits below, by 7.0 to 18.6% in the current when we simulated them again, and at 0.85 of the peak the same five biases agree within 2.6%. A sixth point, gds at 2.13 um by Vgs, read 5.7% low from the 2, 2.5 and 3 um tables, so the lvt and standard-threshold devices have a 2.25 um table too, with which it reads 1.7% low. A later draw of 540 points (seed 20261222) found a seventh, pfet_01v8_lvt at ss, 0 C, L = 2.581 um, Vsb = 0.1412 V and gm/ID = 19.15, whose ID/W reads 5.17% low, since gm/ID interpolated between the Vsb nodes of 0, 0.2 and 0.4 V at a fixed Vgs reads 0.33% low there. It stays a listed miss in `tests/misses.md`. `tests/cases/accuracy/missed_points.toml` holds the seven, and `tests/test_accuracy.py` holds each to the refusal, to ngspice or to its listed miss. A lookup never returns NaN or an extrapolated number. Every command that reads tables takes the folder as `--folder`, and each cache of tables and of values read from them is keyed on it, as an absolute path, so that `build/tables` named two ways is read once.

`artsize plot --device nfet_01v8_lvt` draws gm/gds, fT and ID/W against gm/ID for each length, and gm/ID against Vgs, at one Vds and Vsb (0.6 V and 0 V by default), to `build/plots/`.

`make bench-tables` times the reference grid (nfet_01v8_lvt at tt, 27 C, three lengths, four body biases, 25,740 points) against one bare model load of the same library, both on one core. Its run at f2c9a6e on this 8-core machine, with the whole capacitance matrix and the junctions in the table, gave a median of three of 11.98 s for the table against 10.35 s for the load, a ratio of 1.16 against the target of at most 1.5. With each table written as a folder of `.npy` files, a run at 91d76af gave a median of three of 12.37 s against 11.18 s, a ratio of 1.11, and another run of the same code while the machine was busier gave 1.25. Nearly all of the table's time is the model load, and reading the raw files and writing the table take 0.1 to 0.5 s. The 35 tables of `make tables-ci`, pinned to two cores with `taskset -c 0,1`, took 426 s with the code of f2c9a6e, inside the plan's 10 minutes. With the 2.25 um length and the two tables of the accuracy cases, the 37 tables took 524 s in a whole `.ci/run` at 689ab30 pinned to the same two cores.

`make accuracy` compares lookups at 200 fixed-seed random points per device, off every grid axis, with direct ngspice operating points, and CI does the same at 20 points per device. The limits are 1% median and 5% worst for ID/W, gm/ID, gm/gds and fT, and 5 mV for Vgs. Its run of 19 December 2026 at tt, 27 C (seed 1) gave these worst errors, with every median under 0.25%:

| Device | ID/W | gm/ID | gm/gds | fT | Vgs |
|---|---|---|---|---|---|
| nfet_01v8_lvt | 2.8% | 0.8% | 1.9% | 2.7% | 2.7 mV |
| pfet_01v8_lvt | 3.7% | 0.4% | 1.8% | 3.5% | 2.1 mV |
| nfet_03v3_nvt | 2.4% | 0.5% | 1.2% | 2.2% | 1.7 mV |
| nfet_01v8 | 1.0% | 0.2% | 1.6% | 1.0% | 0.4 mV |
| pfet_01v8 | 9.6% | 0.3% | 7.0% | 8.4% | 5.4 mV |

pfet_01v8 misses, as `tests/misses.md` records: its model's gds changes steeply between 0.5 and 0.6 um, and its gm/ID rises again with Vgs near 17.4. We table it only for comparison and for the planted wrong-table fault.

## OTA sizing

`artsize size ota` (also `make size`) sizes every device of the two-stage OTA from the tables and the designer's choices in `design/ota/design.toml`: gm/ID and L of each group of devices that share a gate, the load, the feedback factor, the targets, VCMI and VCMO. It solves every branch's node voltages at the 20 headroom points and the sign-off corners, fails when any saturated device keeps less than 100 mV of Vds - Vdsat anywhere, when the fold node's pole is under 3 times the loop crossover at any sign-off point, or when a cascode carries under 1.2 times its input device's current at any point, and prints each device's size and operating point at tt, its worst margin and where, and the predicted gain, unity-gain frequency, phase margin, current, swing, CMFB loop and settling time. It writes `design/ota/sizes.json` (committed) and the prediction `build/size/ota.json`, and prints how long the sizing took with the tables loaded.

```
artsize size ota                      # write design/ota/sizes.json and build/size/ota.json
artsize size ota --check              # fail if the committed sizes.json differs from what the tool writes now
artsize size ota --design tests/cases/ota/cmfb_lvt_pair.toml --sizes /tmp/s.json --out /tmp/p.json
```

CI runs `make size-check`, which is the `--check` form. `design/ota/README.md` explains the equations, the choices and the predictions.

## Agreement

`artsize agree ota` (also `make agreement`) holds the tool to its word. It predicts the committed sizes at tt, 27 C, 1.5 V with the sizing's own model, simulates the netlist of `design/ota/ota.sch` with the same sizes in one ngspice run, and prints every transistor's predicted and simulated operating point and the agreement table.

| Figure | Tolerance |
|---|---|
| DC gain (linear), unity-gain frequency, supply current | within 25% |
| Phase margin at feedback factor 0.5 with 2 pF per side | within 8 deg |
| Each device's Vgs | within 25 mV |
| Each device's gm/gds | within 25% |

It also checks the simulated operating point: every device meant to be saturated has Vds above Vdsat, the output common mode is within 20 mV of VCMO and the reference current within 10% of its target. It exits with status 1 on any miss. The prediction is a nodal solve of the differential half circuit in which every device is its four-terminal conductance and capacitance matrices from the tables, with its drawn junctions, and every row agrees at tt, the phase margin 76.6 deg predicted against 76.1 deg simulated at ac3b8e3. `artsize agree ota --corner all` (also `make agreement-corners`, which `make test` runs) holds the gain, unity-gain frequency, phase margin and current to ngspice at all 28 sign-off points, one ngspice run per corner, and also holds the simulated phase margin to at least 63 deg at every point, which leaves 3 deg of the specification's 60 to the wiring. At ac3b8e3 the phase margin agreed within 0.9 deg at every point, and the simulated least was 66.0 deg. `design/ota/README.md` holds the tables, the cases that must fail and the planted faults.

## Power-up

`artsize powerup` (also `make powerup`) shows that the OTA's beta-multiplier bias starts. It ramps VDD from 0 V with every node discharged, in 1 us and in 1 ms, to 1.4 and 1.6 V, at the five processes, 0 and 85 C and rc high and low, on the whole OTA schematic. The reference current must be within 1% and the output common mode within 5 mV of their operating points by 20 us after the ramp, and the start-up injector must then carry at most 1e-3 of the reference. It prints a table and exits with status 1 on any miss. `make test` runs `make powerup-ci`, a fixed subset of 32 of the 80 cases. `design/ota/README.md` holds the table and the planted fault.

## Fold step

`artsize step` (also `make step`, which `make test` runs) steps the OTA's input by 0.5 V in phase 2's closed capacitive loop on the whole schematic, rising and falling, at tt, 27 C, 1.5 V, at ss, 0 C, 1.4 V and at sf, 0 C, 1.6 V, where the sizing finds the least cascode current. Each PMOS cascode must keep at least 0.10 of its operating-point current throughout, so that a full step never turns it off, and the output's settling must be within 30% of the sizing's prediction for the same step. It prints a table and exits with status 1 on any miss. `design/ota/README.md` holds the table and the case at the first fold ratio, which must fail.

## Comparator

`artsize size comparator` (also `make size-comparator`) predicts the thresholds of the stage's Cho-Gray comparator from the tables' triode conductances at tt and the 20 headroom points, fails when one is more than 15% from plus or minus 0.30 V, and writes `design/comparator/sizes.json`. `design/comparator/comparator.sch` is its schematic, and `artsize agree comparator` (also `make agreement-comparator`) finds both thresholds in ngspice by bisection and holds the prediction to them. At tt the prediction is 13 mV from the simulated 295 mV, inside the 45 mV that the check allows, and `make test` runs it. Each strobe of that check starts from a DC operating point, so 295 mV is a first decision from rest and not the threshold at 10 MS/s, where the drawn comparator's threshold moves with the previous decision and the supply. The comparator's decision time, spread, kickback and error budget are not built yet.

## Switches

`artsize size tgate` (also `make size-tgate`) sizes the stage's six switches a side from the tables' triode conductance at tt and the 20 headroom points and writes `design/tgate/sizes.json`. The input switch is sized on its on-resistance spread over 0.30 to 1.10 V, at most 40 Ohm, with its gate within a quarter of Cs, and the others on their time constants. Within that gate the input switch reaches 617 Ohm at ss, 0 C, 1.4 V, which the command prints as a `note:` line, and the bootstrapped switch is the part for it. `artsize agree tgate` (also `make agreement-tgate`, which `make test` runs) holds the input switch's predicted on-resistance at 0.25, 0.75 and 1.25 V to an ngspice sweep within 20%. `design/tgate/README.md` holds the sizes, the on-resistance at the 20 points, the channel charges and the agreement. `design/tgate/tgate.sch` is the input switch's schematic, the sign-off cell `tgate`. The switch bench is not built yet.

## Sign-off

The project needs the `signoff` command, which judges what we build and builds nothing itself. `signoff run signoff/ota.toml` runs the kit's DRC in KLayout and Magic, LVS by Magic and Netgen, extraction, and the specification's rows over every corner. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failure is on the pending list `signoff/pending`, which CI prints. Misses of our own tests are listed in `tests/misses.md`, which CI prints beside it.

## Tools

| Tool | Version we run | Used for |
|---|---|---|
| ngspice | 45 | studies, and the benches that `signoff` runs |
| xschem | 3.4 | schematics and their netlists |
| Magic | 8.3 | DRC and extraction inside `signoff` |
| Netgen | 1.5 | LVS inside `signoff` |
| KLayout | 0.30 | DRC inside `signoff`, and its Python module writes our GDS |
| sky130A | in `$PDK_ROOT` | models, symbols and rule decks |

The Python packages are in `pyproject.toml`. laygo2 is served from PyPI (0.6.9), but its GDS writer needs gdspy and does not apply instance transforms. We therefore write the laygo2 database to GDS with `klayout.db` (`layout/export.py`), and laygo2 draws, places and routes everything else.

## Layout

`layout/sky130/` is our laygo2 technology for SKY130: the GDS layer map, the rules we draw to, the templates (MOS tile for nfet_01v8_lvt, tap and guard-ring segment, cap_mim_m3_1 unit, P+ poly resistor unit, via stack) and the placement and routing grids. A MOS tile has one finger width per device type and any finger count, and the device table in `templates.py` holds the implant, threshold and well layers, so pfet_01v8_lvt and nfet_03v3_nvt are new rows of that table. The generators `layout/ota_input_pair.py` and `layout/ota_compensation.py` read the sizes file and place and route on those grids. No kit PCell or cell is copied.

`make layout` also runs our common-centroid check (`artsize/centroid.py`) on the input pair. It finds each finger's gate where poly crosses diffusion and weighs it by area. The centroids of M1 and M2 must coincide within one manufacturing grid step (5 nm) in both axes, every row must give M1 and M2 the same number of fingers and end in a dummy, and the finger pitch read from the layout must be the one the generator meant to draw.

Every command of ours reports a bad input, such as a garbled sizes file, in one line `error: ...` on stderr and exits with status 2.

## Repository

| Folder | Holds |
|---|---|
| `artsize/` | what every block uses: the command line, device table, kit resistor and capacitor equations, gm/ID tables and lookup, the interpolation, the batched operating-point reads and root finder (`operating.py`), the nodal network (`smallsignal.py`), device records, points, corners, limits and the sizes file (`circuit.py`), running ngspice and reading what it prints and writes (`ngspice.py`), netlisting, the common-centroid check |
| `artsize/ota/` | the OTA's topology, design file, operating point, sizing, prediction, size command, agreement check and device table |
| `artsize/comparator/` | the comparator's topology, design file, threshold sizing and agreement check |
| `artsize/tgate/` | the switches' topology, design file, on-resistance sizing and agreement check |
| `artsize/benches/` | our own simulations of the OTA that are not agreement checks: the power-up test and the fold step |
| `artsize/decks/` | the jinja2 ngspice decks |
| `design/ota/` | the designer's choices `design.toml`, xschem schematics and symbols of the OTA and its cells, `sizes.json`, studies |
| `design/comparator/` | the comparator's `design.toml`, schematic, symbol and `sizes.json` |
| `design/tgate/` | the switches' `design.toml` and `sizes.json`, and the input switch's schematic and symbol |
| `benches/study/` | study decks, with the switch on-resistance study |
| `xschemrc` | the kit's xschem set-up with our symbols on its path |
| `layout/` | laygo2 technology and generators |
| `signoff/` | `ota.toml`, the locked limits and the pending list |
| `tests/` | pytest, own inputs in `tests/cases/`, misses in `tests/misses.md` |
| `doc/` | the design review table |
