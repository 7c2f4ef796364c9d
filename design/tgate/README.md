# Input switch

The cell `tgate` is the MDAC's input sampling switch. In phase 1 it connects the input, 0.30 to 1.10 V on each side, to the bottom plate of Cs (a second copy does the same for Cf), a load of 1 pF. It is a complementary transmission gate of nfet_01v8_lvt and pfet_01v8_lvt at L = 0.35 um, with a dummy of half the fingers on each side of each device, driven by the opposite clock with its drain and source shorted, to cancel the channel charge that the main device releases on that side when it opens, as in section III-B of "A 10-bit 40MS/s Pipelined ADC in a 0.13 µm CMOS Process". `artsize size tgate` reads `design.toml` and writes `sizes.json`, and `tgate.sch` is the schematic. The stretch row `switch_spur` is held on this cell. It is not laid out yet.

## Schematic

We draw `tgate.sch` in xschem with the kit's lvt symbols. The instance names are the keys of `sizes.json`, and every size on the drawing is a placeholder that `artsize.netlist` fills from that file, so `make netlists` writes `build/netlists/tgate.spice` with the port order of `tgate.sym`. `tests/test_tgate_schematic.py` netlists the drawing and holds every device's drain, gate, source and body to the table below, the ports to the symbol's, each model to its type in `sizes.json`, and each dummy to half of its main device's fingers.

| Port | Direction | Connects |
|---|---|---|
| a | inout | the signal side, the input |
| b | inout | the capacitor side, the bottom plate |
| clk | in | high to close the switch, gate of input_n and of the PMOS dummies |
| clkb | in | the complement of clk, gate of input_p and of the NMOS dummies |
| vdd | inout | supply, the PMOS bodies |
| vss | inout | ground, the NMOS bodies |

| Device | Type | Drain | Gate | Source | Body |
|---|---|---|---|---|---|
| input_n | nfet_01v8_lvt | a | clk | b | vss |
| input_p | pfet_01v8_lvt | a | clkb | b | vdd |
| input_nd1 | nfet_01v8_lvt, half of input_n | a | clkb | a | vss |
| input_nd2 | nfet_01v8_lvt, half of input_n | b | clkb | b | vss |
| input_pd1 | pfet_01v8_lvt, half of input_p | a | clk | a | vdd |
| input_pd2 | pfet_01v8_lvt, half of input_p | b | clk | b | vdd |
