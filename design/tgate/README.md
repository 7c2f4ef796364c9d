# Switches

The MDAC stage samples its input on the bottom plates of Cs and Cf in phase 1 and in phase 2 flips Cf round the OTA and puts Cs on a reference. Six switches a side do this. Each is a complementary transmission gate of nfet_01v8_lvt and pfet_01v8_lvt at L = 0.35 um, with the NMOS body on VSS and the PMOS body on VDD, and each main device has a half-size dummy on each side, driven by the opposite clock with its drain and source on the node of its side, to take back the channel charge. The top-plate switch is a PMOS alone. `artsize size tgate` reads `design.toml`, sizes every switch from the gm/ID tables and writes `sizes.json`, and `artsize agree tgate` holds the input switch's predicted on-resistance to ngspice. `tgate.sch` is the schematic of the cell `tgate`, the input switch, on which the stretch row `switch_spur` is held. The switch bench and the layout are not built yet.

## What each switch does

| Switch | Connects | Signal | Load | Kind | Sized on |
|---|---|---|---|---|---|
| input | the input to the bottom plate of Cs, and a second copy to the bottom plate of Cf | 0.30 to 1.10 V | 1 pF | transmission gate | on-resistance spread, at most 40 Ohm at the worst of the 20 points |
| top_plate | the top plates (OTA input) to VCMI, opened first | 0.95 V | 2 pF (Cs + Cf) | PMOS alone | time constant, at most 2.5 ns |
| flip | Cf's bottom plate to the OTA output in phase 2 | 0.30 to 1.10 V | 1 pF | transmission gate | time constant, at most 0.25 ns |
| reference_p | Cs's bottom plate to VREFP | 1.10 V | 1 pF | transmission gate | time constant, at most 0.25 ns |
| reference_n | Cs's bottom plate to VREFN | 0.30 V | 1 pF | transmission gate | time constant, at most 0.25 ns |
| reference_cm | Cs's bottom plate to the references' mid level (D = 0) | 0.70 V | 1 pF | transmission gate | time constant, at most 0.25 ns |

The phase-1 reset switches are sized with the OTA and are not part of this. The top-plate switch is a PMOS because an NMOS at 0.95 V keeps only 0.45 V of gate drive at 1.4 V.

## The cell tgate

The cell is the input switch. `a` is the signal side and `b` the capacitor side. `input_n` has its gate on clk and `input_p` on clkb. The dummies `input_nd1` and `input_pd1` sit on `a`, and `input_nd2` and `input_pd2` on `b`, each with its drain and source on that node. The NMOS dummies' gates are on clkb and the PMOS dummies' on clk.

| Port | Direction | Connects |
|---|---|---|
| a | inout | the signal side, the main devices' drains and the dummies nd1 and pd1 |
| b | inout | the capacitor side, the main devices' sources and the dummies nd2 and pd2 |
| clk | in | high to close, the gate of input_n and of the PMOS dummies |
| clkb | in | clk inverted, the gate of input_p and of the NMOS dummies |
| vdd | inout | the PMOS bodies |
| vss | inout | the NMOS bodies |

We draw `tgate.sch` in xschem with the kit's lvt symbols. The instance names are the keys of `sizes.json`, and every size on the drawing is a placeholder that `artsize.netlist` fills from that file, so `make netlists` writes `build/netlists/tgate.spice` with the port order of `tgate.sym`. `tests/test_tgate_schematic.py` netlists the drawing and holds every device's drain, gate, source and body to the table below, the ports to the symbol's, each model to its type in `sizes.json`, and each dummy to half of its main device's fingers.

| Device | Type | Drain | Gate | Source | Body |
|---|---|---|---|---|---|
| input_n | nfet_01v8_lvt | a | clk | b | vss |
| input_p | pfet_01v8_lvt | a | clkb | b | vdd |
| input_nd1 | nfet_01v8_lvt, half of input_n | a | clkb | a | vss |
| input_nd2 | nfet_01v8_lvt, half of input_n | b | clkb | b | vss |
| input_pd1 | pfet_01v8_lvt, half of input_p | a | clk | a | vdd |
| input_pd2 | pfet_01v8_lvt, half of input_p | b | clk | b | vdd |

## How we size them

The on-resistance at a signal v is 1 / (Gn + Gp), where each G is the tables' GDS of the device at a Vds of 10 mV times its fingers. The NMOS sits at Vgs = VDD - v and Vsb = v, and the PMOS at Vsg = v and Vbs = VDD - v. We read it over each switch's signal range in 10 mV steps at tt, 27 C, 1.5 V and at the 20 headroom points (five processes, 0 and 85 C, 1.4 and 1.6 V), each point at its own supply. A switch's spread is its greatest less its least on-resistance over its range.

The input switch is sized on its spread. The plan's first-order estimate of the third harmonic, 2 pi fin C dR / 4, gives -70 dBc at 5 MHz into 1 pF for 40 Ohm of spread, so the spread must be at most 40 Ohm at the worst of the 20 points. A wider gate lowers the spread, so the gate capacitance limits the size. Both main devices' CGG at mid-signal (0.70 V) at tt must stay within `gate_share = 0.25` of Cs, 250 fF. A larger gate loads the stage that drives the input and the clock driver, and its channel charge grows against the 1 pF that it samples. For each PMOS-to-NMOS finger ratio in `ratios` (1 to 4 in half steps, since the PMOS conducts less a finger), the sizing takes the least even NMOS count, with the PMOS count by the ratio rounded to an even count, that meets 40 Ohm within the gate limit, and of the ratios that meet it the one with the least gate capacitance. Where no ratio meets it, it keeps the ratio and count with the least worst spread within the gate limit and prints a `note:` line. That is the present result, below.

The other switches are sized on their time constant, the worst on-resistance over their signal range at the 20 points times their load. The top-plate switch has 2.5 ns. With the input switch in series, the two time constants at their worst points add to at most 0.73 + 2.5 = 3.2 ns, and the 8.3 time constants that settle 10 bits take 27 ns of phase 1's 46 ns. The flip and reference switches have 0.25 ns, a tenth of the closed loop's time constant of about 2.4 ns, so the pole they add sits ten times above the loop's. For each PMOS-to-NMOS ratio in its `ratios` (0.5 to 3 in half steps), a transmission gate takes the least even finger count that meets its time constant, and of the ratios the one with the least gate capacitance. The flip switch passes the whole signal range, where the PMOS carries the top half, and comes out at ratio 2. At 1.10 V the NMOS is nearly off and reference_p leans on its PMOS at ratio 2, at 0.30 V the PMOS is nearly off and reference_n leans on its NMOS at ratio 0.5, and reference_cm at 0.70 V comes out at ratio 0.5. No main device may pass `largest_fingers = 400`, and a switch that cannot meet its time constant within it fails with a named error (the case `tests/cases/tgate/largest_fingers_40.toml` must fail so).

## Sizes

`artsize size tgate` (`make size-tgate`) at daafe16 chose these. Every finger is 1.5 um wide at L = 0.35 um, and each dummy has half its main device's fingers.

| Switch | NMOS fingers | PMOS fingers | Ratio | NMOS W (um) | PMOS W (um) | Dummies |
|---|---|---|---|---|---|---|
| input | 18 | 54 | 3 | 27 | 81 | 9 and 27 fingers |
| top_plate | | 12 | | | 18 | 6 fingers |
| flip | 68 | 136 | 2 | 102 | 204 | 34 and 68 fingers |
| reference_p | 16 | 32 | 2 | 24 | 48 | 8 and 16 fingers |
| reference_n | 12 | 6 | 0.5 | 18 | 9 | 6 and 3 fingers |
| reference_cm | 122 | 62 | 0.5 | 183 | 93 | 61 and 31 fingers |

## Predicted on-resistance

The input switch does not meet 40 Ohm. The same run printed

    note: no ratio of the input switch meets 40 Ohm of spread within its gate limit; the least, 617.0 Ohm at ss, 0 C, 1.4 V, is at ratio 3, 18 NMOS and 54 PMOS fingers, 248.9 fF of 250.0 fF, and we keep that size

and exited with status 0, since this is a result and not a fault. By the same first-order formula 617 Ohm is about -46 dBc and the 125 Ohm at tt about -60 dBc, against -70 dBc. The switch bench adds a bootstrapped switch for this, which holds its gate drive at VDD above the signal. The time-constant switches meet theirs at every point.

| Switch | Signal (V) | Max at tt (Ohm) | Max at the worst point (Ohm) | Worst point | Spread at tt (Ohm) | Spread at the worst point (Ohm) | Rule at the worst point |
|---|---|---|---|---|---|---|---|
| input | 0.30 to 1.10 | 213.2 | 725.5 | ss, 0 C, 1.4 V | 125.2 | 617.0 | 617.0 Ohm against 40 Ohm, gate 248.9 fF against 250 fF |
| top_plate | 0.95 | 689.5 | 1122.0 | sf, 0 C, 1.6 V | | | 2.244 ns against 2.5 ns |
| flip | 0.30 to 1.10 | 78.0 | 249.9 | ss, 0 C, 1.4 V | 54.7 | 221.2 | 0.250 ns against 0.25 ns |
| reference_p | 1.10 | 181.2 | 239.3 | sf, 0 C, 1.6 V | | | 0.239 ns against 0.25 ns |
| reference_n | 0.30 | 132.1 | 212.9 | ss, 85 C, 1.4 V | | | 0.213 ns against 0.25 ns |
| reference_cm | 0.70 | 49.4 | 246.4 | ss, 0 C, 1.4 V | | | 0.246 ns against 0.25 ns |

At each point the same run printed these, in Ohm: the input switch's greatest on-resistance and spread over 0.30 to 1.10 V, and the others' greatest over their range.

| Point | input max | input spread | top_plate | flip | reference_p | reference_n | reference_cm |
|---|---|---|---|---|---|---|---|
| tt, 27 C, 1.5 V | 213.2 | 125.2 | 689.5 | 78.0 | 181.2 | 132.1 | 49.4 |
| tt, 0 C, 1.4 V | 335.2 | 240.0 | 677.8 | 120.2 | 174.3 | 142.9 | 128.1 |
| tt, 0 C, 1.6 V | 176.9 | 108.2 | 711.8 | 65.0 | 179.7 | 103.0 | 28.8 |
| tt, 85 C, 1.4 V | 231.3 | 120.5 | 672.4 | 84.6 | 187.0 | 188.3 | 87.8 |
| tt, 85 C, 1.6 V | 153.5 | 60.1 | 697.5 | 56.9 | 191.4 | 140.5 | 32.0 |
| ss, 0 C, 1.4 V | 725.5 | 617.0 | 909.6 | 249.9 | 215.5 | 162.7 | 246.4 |
| ss, 0 C, 1.6 V | 284.8 | 208.1 | 984.8 | 101.6 | 226.2 | 115.1 | 37.1 |
| ss, 85 C, 1.4 V | 350.5 | 219.0 | 833.4 | 124.8 | 221.9 | 212.9 | 131.1 |
| ss, 85 C, 1.6 V | 207.9 | 103.6 | 879.5 | 75.7 | 230.1 | 156.4 | 39.6 |
| ff, 0 C, 1.4 V | 205.8 | 121.9 | 544.0 | 76.0 | 147.2 | 126.2 | 78.6 |
| ff, 0 C, 1.6 V | 127.3 | 65.7 | 561.0 | 47.6 | 150.0 | 92.5 | 23.1 |
| ff, 85 C, 1.4 V | 171.0 | 74.9 | 565.3 | 63.5 | 162.0 | 166.7 | 63.3 |
| ff, 85 C, 1.6 V | 121.3 | 38.4 | 579.6 | 45.4 | 164.2 | 126.2 | 26.6 |
| sf, 0 C, 1.4 V | 596.4 | 509.7 | 1012.3 | 205.5 | 225.7 | 130.1 | 96.3 |
| sf, 0 C, 1.6 V | 243.4 | 179.3 | 1122.0 | 87.0 | 239.3 | 96.0 | 25.1 |
| sf, 85 C, 1.4 V | 301.4 | 185.8 | 867.5 | 107.3 | 224.5 | 173.4 | 73.7 |
| sf, 85 C, 1.6 V | 182.0 | 94.2 | 926.1 | 66.4 | 232.9 | 131.7 | 29.2 |
| fs, 0 C, 1.4 V | 240.6 | 152.1 | 542.1 | 88.9 | 149.4 | 158.5 | 145.0 |
| fs, 0 C, 1.6 V | 147.5 | 73.6 | 555.4 | 55.2 | 151.6 | 111.1 | 33.5 |
| fs, 85 C, 1.4 V | 196.6 | 98.0 | 574.1 | 73.2 | 166.5 | 204.1 | 103.3 |
| fs, 85 C, 1.6 V | 138.5 | 42.1 | 585.9 | 51.9 | 168.6 | 149.6 | 35.8 |

Cold and at 1.4 V the input switch is worst at every process, as the study in `benches/study/README.md` found for its smaller gate. `build/size/tgate.json` holds these figures and the input switch's on-resistance at tt from 0.25 to 1.25 V, which the agreement check reads.

## Channel charge

We estimate each main device's channel charge at its on bias, mid-signal at tt, as CGG (Vgs - VTH) from the tables, with none below the threshold. Without dummies each side of a switch receives half the NMOS's less half the PMOS's, a positive figure meaning electrons. Each half-size dummy at the same bias takes back half a main device's charge, so with even main counts the estimate is zero. It is a first-order estimate, and the switch bench will measure the charge. `artsize size tgate` at daafe16 printed, in fC:

| Switch | NMOS | PMOS | Each side without dummies | Each side with dummies |
|---|---|---|---|---|
| input | 10.20 | 44.82 | -17.31 | 0.00 |
| top_plate | | 27.05 | -13.53 | 0.00 |
| flip | 38.52 | 112.89 | -37.18 | 0.00 |
| reference_p | 0.00 | 98.16 | -49.08 | 0.00 |
| reference_n | 31.26 | 0.00 | 15.63 | 0.00 |
| reference_cm | 69.11 | 51.46 | 8.82 | 0.00 |

The input switch's 17 fC would be 17 mV on 1 pF. Bottom-plate sampling keeps it out of the held charge, since the top-plate switch opens first, and that is what the switch bench is built round.

## Agreement with ngspice

`artsize agree tgate` (also `make agreement-tgate`, which `make test` runs) sweeps the input switch's netlist in one ngspice run at tt, 27 C, 1.5 V, with clk at VDD and clkb at 0, a from 0.25 to 1.25 V and b held 10 mV below a by a controlled source, and reads the current through a zero-volt source, as the study deck does. The prediction from `build/size/tgate.json` must be within 20% of the simulated on-resistance at 0.25, 0.75 and 1.25 V. It runs on the schematic's netlist `build/netlists/tgate.spice`. The run after the schematic and the sizing were merged, on the sizes of daafe16, printed:

| Signal (V) | Predicted (Ohm) | Simulated (Ohm) | Error | Tolerance | Verdict |
|---|---|---|---|---|---|
| 0.25 | 80.8 | 84.0 | -3.7% | 20% | ok |
| 0.75 | 211.3 | 201.3 | +5.0% | 20% | ok |
| 1.25 | 82.1 | 87.5 | -6.2% | 20% | ok |

The tables' GDS is the slope at 10 mV, while the sweep reads the current over the whole 10 mV. An operating point of the same two devices alone at the tool's bias at 0.73 V, between the tables' nodes, gives gds within 0.5% of the lookup (`tests/test_agree_tgate.py`), so the few percent here come from that difference and not from the lookup. A one-off print of the same two devices' currents at 0.25 V, at these sizes, gave 85.2 Ohm from I / Vds where their gds gives 80.8 Ohm.

The cases `tests/cases/agree/tgate_pmos_halved.toml` (the PMOS at 27 fingers, which the NMOS cannot make up at 1.25 V) and `tgate_tables_exchanged.toml` (the NMOS and PMOS tables exchanged) must fail the agreement against the same simulation, and do.

## Not built yet

The switch bench (the MDAC's sampling network with the top-plate switch opening first, its distortion by coherent FFT at the 20 points and its on-resistance sweep), the bootstrapped input switch, the schematics of the other switches, which the MDAC's schematic draws, and the layout. `signoff/pending` keeps `artsize:bench:switch_fft` and `artsize:stretch:switch_spur` open.
