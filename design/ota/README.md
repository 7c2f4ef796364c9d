# OTA cells

The first two cells of the OTA are the input pair and the Miller compensation network of one side. They carry hand-estimate sizes until `artsize size ota` writes `sizes.json` from the gm/ID tables. The schematics, the netlists and the layouts all read their sizes from that one file.

## Cells

`ota_input_pair` holds the nfet_01v8_lvt input pair M1 and M2 and the pair's dummies MD. The layout puts the pair in two ABBA rows with a dummy at each end of each row, so MD stands for four single-finger dummies with drain and source on `tail` and gate and body on `vss`.

| Port | Direction | Connects |
|---|---|---|
| inp | in | gate of M1 |
| inn | in | gate of M2 |
| outp | out | drain of M2 |
| outn | out | drain of M1 |
| tail | inout | sources of M1 and M2, drains and sources of MD |
| vss | inout | bodies, gates of MD |

`ota_compensation` is the Miller capacitor Cc in series with the nulling resistor Rz. Cc is four equal square cap_mim_m3_1 units in parallel, and Rz is one res_high_po_0p69 body.

| Port | Connects |
|---|---|
| a | bottom plate of Cc |
| b | one end of Rz |
| vss | body of Rz |

The inner net `mid` joins Cc and Rz. The MIM's first terminal, c0 in the kit's symbol, is its top plate (the capm layer, contacted from met4), and its second terminal, c1, is its bottom plate on met3. We put the top plate on `mid`, the resistor side, and the bottom plate on `a`, so the netlist reads `XCc mid a`.

## Sizes

Lengths and widths are in um, and w is the total width of a MOS device. Every nfet is drawn at a finger width of 1.5 um.

| Device | Type | w | l | nf | m |
|---|---|---|---|---|---|
| M1, M2 | nfet_01v8_lvt | 12.0 | 0.5 | 8 | 1 |
| MD | nfet_01v8_lvt | 6.0 | 0.5 | 4 | 1 |
| Cc | cap_mim_m3_1 | 8.52 | 8.52 | | 4 |
| Rz | res_high_po_0p69 | 0.69 | 4.20 | | 1 |

Cc is about 0.6 pF and Rz about 2.5 kOhm, as the plan asks. We found the unit side of Cc and the length of Rz with the kit's models in `studies/compensation_sizes.spice`. It simulates the resistor at two lengths and the capacitor at two sides, solves for 2.5 kOhm and 0.6 pF, rounds each size to an even hundredth of a um so that half of it lands on the 0.005 um grid, and simulates the rounded sizes again. The resistor's head resistance is part of the kit's subcircuit, so it is in the figure.

`ngspice -b design/ota/studies/compensation_sizes.spice` with ngspice-45 at tt, 27 C printed:

| Figure | Value |
|---|---|
| rz_l_exact_um | 4.19194 |
| cc_w_exact_um | 8.51025 |
| rz_l_um | 4.2 |
| cc_w_um | 8.52 |
| rz_ohm | 2503.79 |
| cc_ff | 601.351 |

The kit's model equations give the same figures. The head is 345.8 Ohm / (0.689 + 0.156) = 409 Ohm, the body 325 Ohm/sq x (4.2 + 0.247) / 0.689 = 2094 Ohm at 27 C, and four units of 2 fF/um2 x (8.52 + 0.15)^2 make 601 fF. `tests/test_netlist.py` simulates the netlist of the schematic once more and requires 2.5 kOhm and 0.6 pF within 5%.

## Netlists

Size attributes in the schematics hold placeholders of the form `{{M1.w}}` (a device of `sizes.json` and one of its fields w, l, nf, m or type), never numbers. xschem copies them into the netlist unchanged, written as `\{\{M1.w\}\}` in the `.sch` file. `artsize.netlist` runs xschem in LVS format, where the nfet line carries `nf` and `m`, and then replaces each placeholder.

```
python -m artsize.netlist design/ota/ota_input_pair.sch --sizes design/ota/sizes.json --out build/netlists/ota_input_pair.spice
python -m artsize.netlist design/ota/ota_compensation.sch --sizes design/ota/sizes.json --out build/netlists/ota_compensation.spice
```

Each netlist is one `.subckt` with the port order of the cell's symbol and no models. The command fails, and leaves no netlist, when xschem is missing, exits non-zero, reports a missing symbol or writes no netlist, when a placeholder has no entry in `sizes.json`, when `sizes.json` does not load, or when a device's type in `sizes.json` differs from the model in the schematic.

A deck that simulates these netlists sets `.option wnflag=1`. ngspice-45 otherwise picks a MOS model bin by the total width while the kit's bins are fitted per finger, so M1 at W = 12 um and nf = 8 would take a wide-device bin and MD at W = 6 um and nf = 4 a bin whose parameters ngspice refuses. `tests/test_netlist.py` checks that M1 with this option carries eight times the current of one 1.5 um finger.

## After extraction

`tests/test_extracted.py` takes the netlist that `signoff extract signoff/ota.toml CELL` writes from our layout and simulates it beside the schematic netlist at tt, 27 C. The compensation fixture drives `a` and reads the current leaving `b`, so wiring from `a` to `vss` does not count as Cc.

| Figure | Schematic | Extracted |
|---|---|---|
| Rz at 10 MHz | 2504.8 Ohm | 2517.9 Ohm |
| Cc at 10 MHz | 0.601 pF | 0.631 pF |
| M1 drain current, inputs 10 mV apart | 70.62 uA | 70.62 uA |
| M2 drain current, inputs 10 mV apart | 62.52 uA | 62.52 uA |

Extraction adds 29 fF between the plates of Cc, about 6 fF per unit, and it stays at 6.2 fF on a single unit even when met4 covers only the via array. We read it as Magic's fringe between the top plate and the met3 rim around each unit, which the kit's model may already count in its perimeter term. The test holds the extracted resistance within 1% of the schematic's and the capacitance between the schematic's and 1.1 times it.
