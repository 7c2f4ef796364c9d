# Agreement cases

Each file changes some entries of `design/ota/sizes.json`. `tests/test_agree.py` predicts the changed sizes with the tool's model and holds the prediction to the ngspice run of the committed netlist, and the agreement check must fail.

| File | Change | Rows that must miss |
|---|---|---|
| `cc_doubled.toml` | Cc of 8 units where the circuit has 4 | the phase margin, by more than 20 deg |
| `second_stage_gm_id_halved.toml` | M12 and M13 at 6 fingers where the circuit has 23, so at about gm/ID 6.5 where the circuit runs them at 13 | the DC gain, and the Vgs of M12 and M13 |

The test also holds each changed entry to differ from the committed one, so a case cannot drift into the good design.

`tgate_pmos_halved.toml` and `tgate_tables_exchanged.toml` change entries of `design/tgate/sizes.json` in the same way. `tests/test_agree_tgate.py` predicts the input switch's on-resistance at tt from the changed main devices and holds it to the ngspice sweep of the switch's netlist, and the agreement check must fail.

| File | Change | Rows that must miss |
|---|---|---|
| `tgate_pmos_halved.toml` | input_p at 27 fingers where the switch has 54 | 1.25 V, where the NMOS is nearly off and the PMOS sets the on-resistance, and 0.75 V |
| `tgate_tables_exchanged.toml` | input_n read from the pfet_01v8_lvt table and input_p from the nfet_01v8_lvt table, each at its own role's bias | 0.25 and 1.25 V |
