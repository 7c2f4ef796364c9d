# OTA design cases

These design files must each fail one rule of the sizing when `tests/test_sizing.py` sizes them. Each is `design/ota/design.toml` with the changes that the test's `CASE_CHANGES` lists, and the test holds it to them.

| File | Case |
|---|---|
| `telescopic_vcmi_045.toml` | A PMOS-input telescopic first stage with VCMI at 0.45 V, which leaves the PMOS cascode M6 no room at tt, 27 C, 1.5 V. |
| `cmfb_lvt_pair.toml` | An nfet_01v8_lvt CMFB pair sensing 0.70 V, whose Vgs of about 0.6 V pulls its sources down and leaves the CMFB tail MC3 no room at fs, 85 C, 1.6 V. |
| `cmfb_native_mirror.toml` | An nfet_03v3_nvt CMFB pair under a PMOS mirror load, which leaves MC1 under the margin at sf, 0 C, 1.4 V. |
| `slow_fold_node.toml` | The PMOS cascodes at gm/ID 14 and L = 1 um, whose wide gates and junctions hold the fold-node pole at about 2.2 times the loop crossover, under the rule's 3. |
| `fold_ratio_075.toml` | The first fold ratio of 0.75, which leaves each cascode less current than its input device, under the rule's 1.2 times. |

The test writes the other cases into its own temporary folder from `design/ota/design.toml`, each with one change, so they follow the good file.

| Case | Change |
|---|---|
| garbled | `[conditions]` loses its closing bracket. |
| missing section | the `[load]` section and its three keys are removed. |
| missing key | the `vcmo` line is removed. |
| unknown key | `temp` is renamed `temperature`. |
| number as text | `vdd = "1.5"`, a string. |
| out of range | `vdd = 2.5`, above the 2.0 V bound. |
| PMOS in an NMOS group | `[devices.nmos_source]` takes `pfet_01v8_lvt`. |
| lengths unlike types | `[devices.cmfb_pair]` gives `l = [0.75]` for its two device types. |
| unknown device type | `[devices.second_stage]` takes the made-up `nokit_nfet`. |
| missing file | a path where no file exists. |
| PMOS cascode drop | `pmos_drop_v = 0.50` in place of 0.30, a good design that the sizing should take. |
