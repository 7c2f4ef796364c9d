# OTA

The OTA is the amplifier of the MDAC stage. `artsize size ota` reads the designer's choices in `design.toml`, sizes every device from the gm/ID tables, checks the headroom of every branch at the 20 process, temperature and supply points, and writes `sizes.json` and `build/size/ota.json`. The schematics, the netlists and the layouts all read their sizes from `sizes.json`. `make size` runs it, and CI runs `make size-check`, which fails when the committed `sizes.json` differs from what the tool writes now. The whole OTA has a schematic, `ota.sch`, and `artsize agree ota` holds the tool's prediction to ngspice on its netlist. Two cells are drawn in layout so far, the input pair and the compensation network of one side, so the whole OTA is not a signed-off cell yet.

## Circuit

The OTA is a fully differential two-stage Miller amplifier. The first stage is a folded cascode with an nfet_01v8_lvt input pair, pfet_01v8_lvt fold current sources and cascodes, and nfet_01v8_lvt cascodes and current sources below. The second stage is a class-A nfet_01v8_lvt common source with a pfet_01v8_lvt current source. Each side has a Miller capacitor Cc in series with a nulling resistor Rz from the first-stage output to the output.

The output common mode is sensed by a continuous-time RC divider (RS1, RS2 with CS1, CS2). A native nfet_03v3_nvt pair compares the sensed level with VCMO and works into PMOS current-source loads. Its output current is folded through PMOS cascodes into NMOS diodes, and the diode MC8 sets the gates of M10 and M11.

A constant-gm beta multiplier with a res_high_po resistor RB sets the reference. Every other bias is mirrored from the reference's two gate lines, VA for the NMOS and VP for the PMOS devices. Each cascode bias is a replica diode of the cascode it biases, standing on a long triode device that sets the Vds of the current source under that cascode. The second-stage current sources have their own gate line VPO, set by a sink and a PMOS diode. A start-up branch holds the injector MS2 on while the reference carries no current, through a res_xhigh_po pull-up RU, and turns it off once MS1 conducts. During phase 1 two transmission gates short the outputs together and the first-stage outputs together, so phase 2 starts from zero differential output.

The table below is written by `make describe` from the tool's description of the OTA in `artsize/ota/topology.py` (FOLDED, CMFB, BIAS and SWITCHES), which the headroom solve, the prediction and the agreement check read, with each device's type from `sizes.json`. Nets are those of the first device of a pair, and its partner takes the mirror nets of the other side.

| Device | Type | Group | Role | Drain | Gate | Source | Body |
|---|---|---|---|---|---|---|---|
| M1, M2 | nfet_01v8_lvt | input_pair | input pair | X | INP | T | 0 |
| M3 | nfet_01v8_lvt | nmos_source | tail | T | VA | 0 | 0 |
| M4, M5 | pfet_01v8_lvt | pmos_source | fold current sources | X | VP | VDD | VDD |
| M6, M7 | pfet_01v8_lvt | pmos_cascode | PMOS cascodes | O1 | VBPC | X | VDD |
| M8, M9 | nfet_01v8_lvt | nmos_cascode | NMOS cascodes | O1 | VBNC | Y | 0 |
| M10, M11 | nfet_01v8_lvt | nmos_load | NMOS sources under CMFB control | Y | VCMFB | 0 | 0 |
| M12, M13 | nfet_01v8_lvt | second_stage | second stage | OUT | O1 | 0 | 0 |
| M14, M15 | pfet_01v8_lvt | output_source | second-stage current sources | OUT | VPO | VDD | VDD |
| MC1, MC2 | nfet_03v3_nvt | cmfb_pair | CMFB pair (MC1 senses, MC2 takes VCMO) | D | SENSE | S | 0 |
| MC3 | nfet_01v8_lvt | nmos_source | CMFB tail | S | VA | 0 | 0 |
| MC4, MC5 | pfet_01v8_lvt | pmos_source | CMFB current-source loads | D | VP | VDD | VDD |
| MC6, MC7 | pfet_01v8_lvt | pmos_cascode | CMFB folding cascodes | VCMFB | VBPC | D | VDD |
| MC8, MC9 | nfet_01v8_lvt | nmos_load | CMFB diodes (MC8 sets the gates of M10, M11) | VCMFB | VCMFB | 0 | 0 |
| MB1 | nfet_01v8_lvt | nmos_source | reference diode | VA | VA | 0 | 0 |
| MB2 | nfet_01v8_lvt | nmos_source | reference device over RB | VP | VA | VR | 0 |
| MB3 | pfet_01v8_lvt | pmos_source | reference mirror | VA | VP | VDD | VDD |
| MB4 | pfet_01v8_lvt | pmos_source | reference mirror diode | VP | VP | VDD | VDD |
| MB5 | nfet_01v8_lvt | nmos_source | PMOS cascode bias sink | VBPC | VA | 0 | 0 |
| MB6 | pfet_01v8_lvt | pmos_bias_triode | PMOS cascode bias, triode device | ZP | VBPC | VDD | VDD |
| MB7 | pfet_01v8_lvt | pmos_replica | PMOS cascode bias, replica diode | VBPC | VBPC | ZP | VDD |
| MB8 | pfet_01v8_lvt | pmos_source | NMOS cascode bias source | VBNC | VP | VDD | VDD |
| MB9 | nfet_01v8_lvt | nmos_cascode | NMOS cascode bias, replica diode | VBNC | VBNC | ZN | 0 |
| MB10 | nfet_01v8_lvt | nmos_bias_triode | NMOS cascode bias, triode device | ZN | VBNC | 0 | 0 |
| MB11 | nfet_01v8_lvt | nmos_source | second-stage source bias sink | VPO | VA | 0 | 0 |
| MB12 | pfet_01v8_lvt | output_source | second-stage source bias diode | VPO | VPO | VDD | VDD |
| MS1 | nfet_01v8_lvt | startup_sense | start-up sense | SU | VA | 0 | 0 |
| MS2 | nfet_01v8_lvt | startup_injector | start-up injector | VP | SU | 0 | 0 |
| MR1N | nfet_01v8_lvt | switch_n | phase-1 reset of the outputs | OUTP | PH1 | OUTN | 0 |
| MR1P | pfet_01v8_lvt | switch_p | phase-1 reset of the outputs | OUTP | PH1B | OUTN | VDD |
| MR2N | nfet_01v8_lvt | switch_n | phase-1 reset of the first-stage outputs | O1P | PH1 | O1N | 0 |
| MR2P | pfet_01v8_lvt | switch_p | phase-1 reset of the first-stage outputs | O1P | PH1B | O1N | VDD |

| Device | Type | Role | Connects |
|---|---|---|---|
| Cc | cap_mim_m3_1, four units | Miller capacitor, one per side | MID and OUT |
| Rz | res_high_po_0p69 | nulling resistor, one per side | O1 and MID |
| RB | res_high_po_0p69 | reference resistor | VR and ground |
| RS1, RS2 | res_xhigh_po_0p35 | common-mode sense resistors | OUTP or OUTN and SENSE |
| CS1, CS2 | cap_mim_m3_1 | sense capacitors, across RS1 and RS2 | OUTP or OUTN and SENSE |
| RU | res_xhigh_po_0p35 | start-up pull-up | VDD and SU |
| MD | nfet_01v8_lvt | dummies of the input pair | drain and source on T, gate on ground |

## Schematic

`ota.sch` holds the whole OTA, drawn with the kit's symbols: both stages, the compensation, the CMFB, the bias with its start-up branch, and the phase-1 reset switches. The input pair with its dummies and each side's compensation network are the drawn cells `ota_input_pair` and `ota_compensation`, placed as subcircuits (`xpair`, `xcompp`, `xcompn`), so the schematic's hierarchy is the layout's. Devices connect through net labels, and each group of the sheet has a title. The symbol is `ota.sym`. The project's `xschemrc` sources the kit's and puts `design/ota` on the symbol path, so `xschem design/ota/ota.sch` opens it from the repository's root.

| Port | Direction | Connects |
|---|---|---|
| inp, inn | in | gates of the input pair M1 and M2, at VCMI = 0.95 V |
| outp, outn | out | the outputs, drains of M12 and M14 and of M13 and M15; outp - outn = A (inp - inn) |
| vcmo | in | output common-mode reference, 0.70 V, gate of MC2 |
| ph1 | in | phase 1, gates of the NMOS reset switches MR1N and MR2N; high shorts the outputs together and the first-stage outputs together |
| ph1b | in | the complement of ph1, gates of the PMOS reset switches MR1P and MR2P |
| vdd | inout | supply, 1.4 to 1.6 V, and the bodies of the PMOS devices |
| vss | inout | ground, and the bodies of the NMOS devices and of the resistors |

The bias is made inside, from the beta multiplier, so the OTA draws no bias current from outside and VCMO is its only reference input. The trim inputs come with the trim step. `tests/test_ota_schematic.py` netlists the schematic and holds every device's drain, gate, source and body, and each passive's ends, to a net list of its own. It also holds the first device of each pair to the tool's topology in `artsize/ota/topology.py`, the port order to the symbol's, each model to the type in `sizes.json`, and every device of `sizes.json` to one drawn device.

## The designer's choices

`design.toml` holds every choice the tool does not make. Each group of devices shares a gate line or a current density, so it has one type, one gm/ID and one L.

| Group | Type | gm/ID | L (um) |
|---|---|---|---|
| input_pair | nfet_01v8_lvt, fingers a multiple of 8 | 18 | 0.5 |
| nmos_source | nfet_01v8_lvt | 16 | 1.0 |
| pmos_source | pfet_01v8_lvt | 10 | 2.0 |
| pmos_cascode | pfet_01v8_lvt | 11 | 0.5 |
| nmos_cascode | nfet_01v8_lvt | 16 | 0.5 |
| nmos_load | nfet_01v8_lvt | 12 | 1.0 |
| second_stage | nfet_01v8_lvt | 13 | 0.35 |
| output_source | pfet_01v8_lvt | 9 | 1.0 |
| cmfb_pair | nfet_01v8_lvt, then nfet_03v3_nvt | 16 | 0.75 |
| pmos_bias_triode, nmos_bias_triode | pfet_01v8_lvt, nfet_01v8_lvt | | 4.0 |
| pmos_replica | pfet_01v8_lvt | | 1.0 |
| switch_n, switch_p | nfet_01v8_lvt, pfet_01v8_lvt | | 0.35 |
| startup_sense, startup_injector | nfet_01v8_lvt, 2 and 1 fingers | | 1.0 |

| Setting | Value |
|---|---|
| VDD, temperature of the nominal point | 1.5 V, 27 C |
| VCMI, VCMO | 0.95 V, 0.70 V |
| Load CL, sampling Cs, feedback Cf, per side | 2.0 pF, 1.0 pF, 1.0 pF |
| Unity-gain frequency target | 145 MHz |
| second_pole_ratio k | 2.0 |
| CMFB loop unity-gain frequency | 0.2 of the OTA's |
| Settling | to 2.5e-4 in 0.75 of a 46 ns phase, from a 0.4 V reset step with a 0.8 V load step |
| Reset switch on-resistance | at most 2000 ohm |
| Cc | 0.6 pF in 4 units, Rz of res_high_po_0p69 at rz_ratio 1.15 |
| fold_ratio | 1.35 |
| Vds of the fold sources and of M10, M11 | 0.30 V each |
| CMFB | folded load, mirror_ratio 2, sense 1 MOhm of res_xhigh_po_0p35 with 100 fF |
| Bias | reference 10 uA with MB2 four times MB1, cascode bias branches 10 uA, RB of res_high_po_0p69, pull-up 1 MOhm of res_xhigh_po_0p35 |

Most choices follow the plan's budget. The less obvious ones are these.

The input pair is sized at gm/ID 18, above the plan's 14 to 16, which gives more gm1 per uA. The settling rule (below) then raises its current in the same 16 fingers, so at tt it runs at gm/ID 18.0 with a Vgs of 0.624 V, which leaves the tail 0.33 V. Its finger count is a multiple of 8, because the layout draws each device in two rows of ABBA groups with an even finger count in each group.

The tail and every device on VA (the nmos_source group) run at gm/ID 16 rather than the plan's 8 to 10. The low Vdsat lets the tail keep its margin with VCMI at 0.95 V (185 mV at its worst point).

The second-stage current sources M14 and M15 sit on their own gate line VPO, in the output_source group at gm/ID 9 and L = 1 um. On VP they would share the fold sources' gm/ID 10 and L = 2 um, where pfet_01v8_lvt carries only about 0.31 uA/um (tt, 27 C, Vsd 0.8 V), so M14 would need some 735 um per side for the 230 uA it is sized for. At gm/ID 9 it carries 0.94 uA/um at the same point. At the gate voltage that MB12 sets and its own Vsd of 0.8 V it carries 1.04 uA/um, so it is 220.5 um wide, and it still keeps 439 mV of margin.

The PMOS diode MB12 is at L = 1 um. The replica diode MB7, which biases the PMOS cascodes, has a group of its own, pmos_replica, at L = 1 um, while the cascodes are at L = 0.5 um. pfet_01v8_lvt at L = 0.5 um has a threshold of only 0.06 V at fs, 85 C with no body bias (in these tables fs has the fast PMOS and the slow NMOS), and a diode keeps about its threshold as Vds - Vdsat. A trial with the output_source group at L = 0.5 um failed with MB12 keeping 53 mV at fs, 85 C, 1.4 V. MB7's source sits 0.37 V below VDD there, and the body effect raises its threshold, but at L = 0.5 um only to 0.15 V. The tool therefore sizes the replica at its own length for the cascode's gate voltage. It reads the cascode's Vgs at its gm/ID, its Vds and the drop as its Vsb, and gives MB7 the fingers that carry the bias branch's current at that Vgs. At L = 1 um MB7 keeps 189 mV at fs, 85 C, 1.4 V, and at tt its Vgs is M6's within 1 mV (0.548 and 0.549 V in the agreement run below). A trial sizing at ac3b8e3 with the replica at L = 0.5 um left it 118 mV there.

The cmfb_pair group lists nfet_01v8_lvt first and nfet_03v3_nvt second. The tool takes the native device only when the lvt pair cannot keep the margin, and here it cannot. The lvt pair needs a Vgs that leaves its tail MC3 with -25 mV at fs, 85 C, 1.6 V, and the tool says so in a note line.

mirror_ratio is 2, so M10 carries about twice the current of MC8, and for a given CMFB loop frequency the pair gets twice the current and gm it would get at 4. The loop takes up any error in M10's current by moving the output common mode by that error over the loop's transconductance `(gm_pair / 2) (gm10 / gm_MC8)`. The report estimates +1.630 mV at tt, from a current error of +0.24 uA over 147 uS. In the first sizing a trial with mirror_ratio 4 gave +8.126 mV where 2 gave -4.610 mV, so 2 also gave the smaller offset.

## Phase margin

The first sizing kept 49.1 deg predicted and 49.4 deg simulated at ss, rc low, 85 C, 1.4 V, under the specification's 60 deg. The plan asks for 63 deg at every sign-off point before extraction (design review finding 22), and a lower crossover would cost the slow point its settling (finding 23), so the resize raises the non-dominant poles and keeps the unity-gain frequency target. These settings moved.

| Setting | First sizing | Now |
|---|---|---|
| pmos_cascode | gm/ID 14, L = 0.75 um | gm/ID 11, L = 0.5 um |
| pmos_replica | part of pmos_cascode | a group of its own, L = 1 um |
| pmos_source | gm/ID 12, L = 1 um | gm/ID 10, L = 2 um |
| fold_ratio | 0.75 | 1.35 |
| second_pole_ratio | 1.3 | 2.0 |
| rz_ratio | none, so 1 | 1.15 |

The fold node X carries the input device's drain, the fold source's drain and the PMOS cascode's source. The sizing holds its pole, M6's gm over every capacitance on X with the junctions, at least 3 times above the loop crossover at every sign-off point, which keeps its lag at the crossover under 18.4 deg. With the cascodes at gm/ID 11 and L = 0.5 um the least is 4.35 times, at ff, rc low, 85 C, 1.6 V. The case `tests/cases/ota/slow_fold_node.toml`, the cascodes at gm/ID 14 and L = 1 um, fails the rule at 2.19 times, with a predicted phase margin of 50.0 deg. With every capacitance on X taken out of the network, the predicted phase margin at ss, rc low, 85 C, 1.4 V rises from 66.0 to 78.0 deg, about the 12 to 14 deg that one pole at 4 to 5 times the crossover costs.

The tail (on VA) and the fold sources (on VP) come from two mirrors whose copies sit at a lower Vds than their diodes, so their ratio moves over the corners, most at sf, 0 C, 1.6 V, where the slow PMOS diode MB4 sits at 0.76 V and the fold source at 0.26 V. The sizing holds the cascode current at least 1.2 times the input device's at every point (finding 24), so that a full step, which puts the whole tail into one input device, leaves each cascode at least a sixth of its current. At the design's fold ratio of 1.35 the least is 1.290 times, at that point. The fold sources at L = 2 um keep their current closer to the diode's than at L = 1 um, and gm/ID 10 puts fewer fingers on X. A trial sizing at ac3b8e3 with the fold sources at L = 1 um gave 1.218 times, a supply current of 1.228 mA at its worst point, over the specification's 1.2 mA, and 98 mV of margin for M8 at sf, 85 C, 1.6 V. The case `tests/cases/ota/fold_ratio_075.toml` fails the rule at 0.687 times.

The second stage's pole is the other lag. second_pole_ratio 2.0 sizes gm12 for a second pole at twice beta times the unity-gain frequency, and the nulling resistor is rz_ratio times the value that puts its zero on that pole, so that the zero sits under it and adds lead at the rc-low corners, where Rz and Cc both fall. A zero under the pole leaves a slow doublet in the step response, which the settling rule now sees, since it takes the closed loop's own step response. These trial sizings at ac3b8e3 each changed one setting from the design's.

| Change | Phase margin, worst point (deg) | Supply current, worst point (mA) | Unity-gain frequency, least (MHz) |
|---|---|---|---|
| none | 66.0 | 1.106 | 117.2 |
| rz_ratio 1.0 | 64.2 | 1.021 | 102.0 |
| rz_ratio 1.25 | 66.6 | 1.168 | 128.6 |
| second_pole_ratio 1.3 | 61.0 | 1.046 | 133.6 |

The rz_ratio 1.25 row is from the sizing at 90dda1b, whose fold ratio was also 1.35. rz_ratio 1.0 leaves 1.2 deg over 63 before any wiring and 2 MHz over the specification's 100 MHz, and 1.25 buys 0.6 deg for 5.6% more current, since its doublet slows the settling and the settling rule raises the unity-gain frequency target to pay for it.

## Sizing equations

UGF below is the target times a bandwidth factor that the tool corrects, and Cin, the M1 gate capacitance, and the output parasitics (drain capacitances of M12 and M14, and CS) come from the operating point of the pass before.

| Quantity | Equation |
|---|---|
| Input pair transconductance | `gm1 = 2 pi UGF Cc` |
| Input device current | `I1 = gm1 / (gm/ID)1` |
| Cascode branch and fold source currents | `Ic = fold_ratio I1`, fold sources `I1 + Ic` |
| Feedback factor | `beta = Cf / (Cf + Cs + Cin)` |
| Effective load | `CLeff = CL + Cf (Cs + Cin) / (Cf + Cs + Cin) + output parasitics` |
| Second stage | `gm12 = 2 pi k beta UGF CLeff`, `I2 = gm12 / (gm/ID)12` |
| Nulling resistor | `Rz = rz_ratio (CLeff + Cc) / (gm12 Cc)` |
| CMFB loop | `f_cm = (gm_pair / 2) (gm10 / gm_MC8) / (2 pi Cc)` with `f_cm = 0.2 UGF` and `gm10 / gm_MC8 = mirror_ratio` |
| CMFB currents | pair `gm_pair / (gm/ID)pair` per device, folded branch `Ic / mirror_ratio` |
| Reference resistor | `RB = (Vgs(MB1) - Vgs(MB2)) / I2` at tt, 27 C, with MB1 at Iref, I2 the current of MB4 at the Vsg that MB3 needs for Iref at its own Vds, and MB2 at Vsb = RB I2 |

Apart from the devices that the paragraphs below size, every device that is not a mirror output takes its width from the current density ID/W at its group's gm/ID and L, read at that device's own Vds and Vsb in the pass before, with both rounded to 10 mV for the lookup. A diode's Vds is its own Vgs. Each mirror output (M3, MC3, MB5 and MB11 on VA, M4, MC4, MB3 and MB8 on VP, M14 on VPO) instead takes its width from the current it carries at the gate voltage that its diode set in the pass before, at its own Vds and Vsb there, so that each branch carries the current it was sized for. In the first pass, which has no pass before, the mirror outputs are sized by density too. The width is then rounded to whole 1.5 um fingers, or to the group's finger multiple. At tt the mirror outputs carry their sized currents to within that rounding, for example MB11, whose 5.6 fingers round to 6, 10.7 uA for 10 uA.

Each cascode bias is a triode device of L = 4 um under a replica diode of the cascode. The triode device carries the bias branch current with a drop equal to the Vds the design gives the current source below the cascode, 0.30 V for the fold sources (MB6) and for M10 (MB10). The branch current is rounded to whole fingers of the triode device, and the replica diode and the feed device are sized for it. The PMOS replica, at its own length, gets the fingers that carry that current at the cascode's Vgs, and the NMOS replica MB9 shares the NMOS cascodes' group and density.

MC8 is rounded to whole fingers, so the tool sets its current to what it carries at the gate voltage that M10 needs, at M10's Vds in the pass before, for the branch current of the pass before, and sizes MC4 and MC6 for that current. That branch current is what the fold sources leave over the input devices in that operating point. Otherwise the rounding of a diode of a few fingers would move M10's current, and with it the output common mode.

The tool sizes in passes, at most eight. The first pass sizes at guessed Vds and Vsb and solves the nominal point alone. Each later pass sizes every device at the Vds and Vsb of the pass before and solves all points. A pass from the second on ends the sizing when its predicted UGF at the nominal point is within 2% of the target and M10's current there is within 5% of its branch current. Otherwise the bandwidth factor is multiplied by `(target / UGF)^(1 / s)`. The slope s is 1 in the steps after the first and the second pass. From the third pass on it is the slope of log UGF against the log of the bandwidth factor between the last two passes, held between 0.3 and 1.5, since the rounding makes the UGF move less than the factor. Once a pass has set the input pair's finger count, later passes keep it and move only the currents, so that the coarse rounding and the bandwidth correction do not chase each other.

The settling rule adds three parts. Linear settling is the time the closed loop, the half circuit driven through Cs with Cf across it, takes to come within 2.5e-4 of its final value after a small step, from its own step response by the trapezoidal rule in 40 ps steps over 80 ns. A single pole at the crossover would take `ln(1 / 2.5e-4) / (2 pi f_c)`, and the step response is slower where the nulling zero sits under the second pole. Slewing from the reset takes the larger of `0.4 V Cout / I2` and `0.4 V Cc / min(I1, Ic)`, with `Cout = CL + Cf (Cs + Cin) / (Cf + Cs + Cin) + Cc + CS`, since each side's first-stage output slews Cc with its input device's current, or with its cascode's where that is smaller and the cascode turns off. The load then slews by the rest of its 0.8 V step, `0.4 V CL / I2`. The sum must be at most 0.75 of the 46 ns phase, 34.5 ns.

The plan puts this rule at ff, rc high, 0 C, the corner of its trim rule. The current is least at ss, rc high, 0 C, 1.4 V, 0.564 mA predicted against 0.613 mA at ff, rc high, 0 C, 1.4 V, so the tool holds the budget at every sign-off point and at the trim corner, at 1.4 and 1.6 V. When the slowest of them takes longer than the budget, the tool raises the UGF target by the settling time over the budget, and by 1.01, and sizes again from the operating point, the input pair's finger count and the bandwidth factor where the last sizing ended. Once one target has failed and another passed, each next target lies where the line through their settling times in log-log meets 0.985 of the budget, kept a tenth of the way in from either end. The search stops at a passing target within 2% of the greatest failing one or using at least 0.97 of the budget. At the design's 145 MHz the settling at ff, rc high, 0 C, 1.4 V took 40.52 ns, and at 1.160 times the target it takes 34.18 ns, as the report's note line says. The trim corner is then the slowest point, as the plan has it.

The raise of 16% lands the supply current at 0.764 mA at tt, near the plan's 0.73 mA at the 10 MS/s code, and at 1.106 mA at its worst point, ff, rc low, 85 C, 1.6 V, near the plan's 1.06 mA.

The reset switches start at one finger. When their worst on-resistance over the 20 points, `1 / (gds_n + gds_p)` at zero Vds, exceeds 2000 ohm, their finger count is scaled up by the ratio. They end at 11 fingers.

RB follows from the equation above. MB3 copies MB4's current at a larger Vds than the diode's, so MB2 and RB carry a little less than MB1, and RB is solved for that current. At tt the reference in MB1 is 10.0 uA and MB2 carries 9.73 uA, through RB of 6.84 kOhm.

## Headroom check

At each of the 20 points (tt, ss, ff, sf and fs at 0 and 85 C, 1.4 and 1.6 V) the tool solves each branch's node voltages from the tables of that point. It solves the beta multiplier first, then the two cascode biases, the second-stage source bias, the first stage, the CMFB, the switches and the start-up branch, so that each branch sees the gate lines that the branches before it set. The rule is Vds - Vdsat of at least 100 mV, with BSIM's Vdsat from the tables, for the native devices as for every other. Devices meant to work in triode or off are listed as not checked, with the reason.

`artsize size ota` at ac3b8e3 printed these least margins.

| Device | Role | Least Vds - Vdsat | Vds | Point |
|---|---|---|---|---|
| M1 | input pair | 572 mV | 0.680 V | ff, 85 C, 1.4 V |
| M3 | tail | 185 mV | 0.307 V | fs, 85 C, 1.6 V |
| M4 | fold current sources | 109 mV | 0.247 V | ss, 0 C, 1.4 V |
| M6 | PMOS cascodes | 117 mV | 0.340 V | fs, 85 C, 1.4 V |
| M8 | NMOS cascodes | 106 mV | 0.238 V | sf, 85 C, 1.6 V |
| M10 | NMOS sources under CMFB control | 135 mV | 0.262 V | fs, 0 C, 1.4 V |
| M12 | second stage | 535 mV | 0.700 V | fs, 85 C, 1.6 V |
| M14 | second-stage current sources | 439 mV | 0.700 V | fs, 85 C, 1.4 V |
| MC1 | CMFB pair | 327 mV | 0.441 V | ff, 85 C, 1.4 V |
| MC3 | CMFB tail | 395 mV | 0.482 V | fs, 0 C, 1.4 V |
| MC4 | CMFB current-source loads | 110 mV | 0.248 V | ss, 0 C, 1.4 V |
| MC6 | CMFB folding cascodes | 163 mV | 0.384 V | fs, 85 C, 1.4 V |
| MC8 | CMFB diodes | 409 mV | 0.578 V | sf, 85 C, 1.4 V |
| MB1 | reference diode | 385 mV | 0.502 V | sf, 85 C, 1.4 V |
| MB2 | reference device over RB | 533 mV | 0.589 V | sf, 0 C, 1.4 V |
| MB3 | reference mirror | 614 mV | 0.826 V | fs, 85 C, 1.4 V |
| MB4 | reference mirror diode | 160 mV | 0.372 V | fs, 85 C, 1.4 V |
| MB5 | PMOS cascode bias sink | 349 mV | 0.434 V | sf, 0 C, 1.4 V |
| MB6 | PMOS cascode bias, triode device | not checked, triode by design | | |
| MB7 | PMOS cascode bias, replica diode | 189 mV | 0.326 V | fs, 85 C, 1.4 V |
| MB8 | NMOS cascode bias source | 137 mV | 0.349 V | fs, 85 C, 1.4 V |
| MB9 | NMOS cascode bias, replica diode | 473 mV | 0.609 V | sf, 85 C, 1.4 V |
| MB10 | NMOS cascode bias, triode device | not checked, triode by design | | |
| MB11 | second-stage source bias sink | 539 mV | 0.624 V | sf, 0 C, 1.4 V |
| MB12 | second-stage source bias diode | 149 mV | 0.410 V | fs, 85 C, 1.4 V |
| MS1 | start-up sense | not checked, triode once the reference runs | | |
| MS2 | start-up injector | not checked, off once the reference runs | | |
| MR1N, MR1P, MR2N, MR2P | phase-1 reset switches | not checked, switch | | |

## Predicted figures

`artsize size ota` at ac3b8e3 printed these figures at tt, 27 C, 1.5 V.

| Figure | Value |
|---|---|
| DC gain | 85.371 dB |
| Unity-gain frequency | 156.319 MHz |
| Loop crossover at the feedback factor | 84.348 MHz |
| Phase margin | 76.556 deg |
| Supply current | 0.764 mA |
| Output swing, closed-loop gain at feedback factor 0.5 within 1% | 2.400 Vpp differential, at least |
| CMFB loop unity-gain frequency (estimate) | 39.085 MHz |
| CMFB loop phase margin (estimate) | 62.342 deg |
| Output common mode above VCMO (estimate) | 1.630 mV |
| Common-mode step overshoot | 1.654% |
| Common-mode step peak, after the step | 19.320 ns |

The swing search stops 100 mV from each rail, and at tt both edges reach that stop, so 2.400 Vpp is a lower bound.

It printed these against the specification's binding rows, each at its worst sign-off point. The sign-off points are the seven corners of `signoff/ota.limits.toml` at 0 and 85 C, 1.4 and 1.6 V.

| Row | Predicted | Limit | Worst point |
|---|---|---|---|
| dc_gain | 79.405 dB | at least 70 dB | fs, 85 C, 1.4 V |
| unity_gain_frequency | 117.222 MHz | at least 100 MHz | ss, rc high, 0 C, 1.4 V |
| phase_margin | 65.991 deg | at least 60 deg | ss, rc low, 85 C, 1.4 V |
| supply_current | 1.106 mA | at most 1.2 mA | ff, rc low, 85 C, 1.6 V |
| output_swing | 2.360 Vpp differential | at least 1.6 Vpp | ss, rc low, 85 C, 1.4 V |

The gain, the unity-gain frequency, the crossover and the phase margin come from a nodal solve of the differential half circuit over frequency (`artsize/ota/prediction.py`). It is built from the description of the OTA: every device with a terminal on a net of the differential signal path is its four-terminal conductance matrix (gm, gds, gmb) and BSIM4's capacitance matrix from the tables, with its junctions at the drawn diffusion, at its own operating point and corner, and every passive is its kit value. The reset switches are off, as in phase 2. Their gates sit 0.7 V past their sources, below the tables' Vgs range, so we take their capacitances at Vgs = 0 and leave their channels out. In the first sizing, with their conductance at Vgs = 0, the gain at fs, 85 C, 1.4 V read 67.8 dB against 84.1 dB in ngspice. The loop is opened at the input pair's transconductance. The settling rule reads this nodal solve too. Only the unity-gain frequency target of each sizing pass still reads the sizing's first-order estimate, the half circuit with reciprocal capacitances from cgs, cgd and cdd, and the settling rule then moves that target.

The common mode has more than one loop. Besides the CMFB, the output common mode returns to the input pair through Cf / (Cf + Cs) = 0.5, and the tail's output conductance turns that into a positive loop, so a return ratio taken in the CMFB path alone reads a loop that is not there (design review finding 26). The prediction therefore steps VCMO in the closed capacitive loop, where every common-mode loop takes part, and reports the output common mode's overshoot over its value 200 ns later and the time of its peak. The common-mode half circuit holds one side's devices whole and the shared ones (the tail, the CMFB amplifier and the bias, whose lines the common mode moves too) at half their value, and it is integrated by the trapezoidal rule in 40 ps steps. `tests/test_predict.py::test_common_mode_step_against_the_netlist` holds the prediction at tt to a 20 mV VCMO step in ngspice on the OTA's netlist. At ac3b8e3 it gave 1.7% predicted against 3.3% simulated, within its 3 points, peaking 19.3 and 18.8 ns after the step. In the first sizing, with the bias lines held as ideal grounds, the prediction gave 6.4% where the simulation gave 11.0%, so they stay in the circuit.

| Figure | Value |
|---|---|
| Unity-gain frequency at rc high, 85 C | 121.0 MHz at least, at ss, 1.4 V |
| Settling at ff, rc high, 0 C, 1.4 V, the slowest point and the plan's trim corner | linear 21.0 ns + reset slewing 8.8 ns + load slewing 4.3 ns = 34.2 ns, against 34.5 ns |
| Fold-node pole, least over the sign-off points | 4.35 times the loop crossover, 492 against 113.1 MHz, at ff, rc low, 85 C, 1.6 V |
| Cascode current, least over every point | 1.290 times the input device's, at sf, 0 C, 1.6 V |
| Reset on-resistance, worst of the 20 points | 1896 ohm across the outputs, 1818 ohm across the first-stage outputs |
| Start-up injector current, worst of the 20 points | 8.96e-6 of the reference |
| Common-mode step overshoot, worst of the sign-off points | 5.2% at ss, rc low, 85 C, 1.4 V, peaking 11.0 ns after the step |

The command also prints how long it took to load the tables and to size. On 2026-12-19, before the resize, five runs of `artsize size ota` pinned to one otherwise idle core printed between 0.93 and 1.21 s for the sizing with the tables loaded. The closed loop's step response at every point and the settling search's extra passes make it longer now, 2.15 s in the run at ac3b8e3 on a machine busy with other runs.

These are the tool's predictions from the gm/ID tables. The next section holds them to ngspice on the whole OTA's netlist at the nominal point. The tool has these tests.

| Test | Holds |
|---|---|
| `tests/test_sizing.py` | the headroom rule just under and over its limit, with a nan margin and with each device's own worst point in either order, the fold-node pole and cascode current rules just past their limits, with the least found in either order and a nan failing, the design's fold-node pole against the cascode's gm over the capacitances on X by hand, bad design files, the design's headroom and both rules, the cases below and that the failing cases' commands write nothing, the CMFB pair's move to the native device, DC gain and UGF against hand calculations, the linear settling against a single pole at the crossover, the UGF at rc high, 85 C, the effect of the PMOS cascode drop, the settling at the trim corner and at the slowest sign-off point, the generator line of `sizes.json`, the check on the committed sizes and on a copy with one finger changed, and that each case file is `design.toml` with its named change |
| `tests/test_operating.py` | the operating-point reads against `artsize/lookup.py` on and off the grid, the table edges and bad voltages, Vgs for a current and the current density at a gm/ID, the root finder, and the small-signal network against hand calculations |
| `tests/test_passives.py` | the resistor and MIM equations against ngspice and by hand, their rounding, the direction of their corners and of temperature, and their bad inputs, with the res_xhigh_po temperature miss listed |
| `tests/test_predict.py` | the second simulation, an ngspice AC run of the differential half circuit at tt, 27 C, 1.5 V built in the test from the tool's small-signal values, each device's capacitance matrix entry by entry, against the tool's DC gain and UGF open and its loop crossover and phase margin with the loop opened at M1's gate, and the supply current, the slewing parts at the trim corner, each of the reset slewing's two parts the longer in turn, with the input device's or the cascode's current the smaller, the swing edges, the CMFB loop, the start-up leak and the reset on-resistance by hand or by lookup, and the common-mode step against ngspice on the OTA's netlist |

## Agreement with ngspice

`artsize agree ota` (also `make agreement`) predicts the committed sizes at tt, 27 C, 1.5 V with the tool's own operating-point solve and small-signal model, the ones the sizing ran, and simulates the netlist that `make netlists` writes from the same sizes in one ngspice run. The deck, `artsize/decks/agree_ota.spice.j2`, holds two copies of the OTA.

| Fixture | Setting | Gives |
|---|---|---|
| open loop | 2 pF and the 1 pF feedback capacitor to ground on each side; the DC point held by a 1 GOhm, 1 F low-pass on the differential output, fed back to the inputs round VCMI | the operating point, the supply current, the DC gain at 1 Hz and the unity-gain frequency |
| loop | Cs = Cf = 1 pF and 2 pF per side, the loop opened at the output end of each Cf, where each output keeps the 0.5 pF that Cf in series with Cs presents; the gates biased through 1 GOhm from the same kind of low-pass | the loop crossover and the phase margin |

A resistor from each output to the opposite input, with a 0.25 V source in series to bring the inputs to VCMI, would also close the common mode through the input pair (design review finding 26). In a trial of that hold the operating point latched with both outputs at 14 mV, so the hold acts on the differential output alone and the inputs' common mode stays at VCMI. Both fixtures have the reset switches off (ph1 low, ph1b at VDD), as in phase 2. The command prints the operating-point table and the agreement table, writes both with the raw figures to `build/agree/ota.json`, and exits with status 1 on any miss and 2 on a bad input or a failed simulation. `--rows` names the agreement rows that decide the verdict, all by default.

### Operating point

Every transistor's id, Vgs, Vds and gm/gds, predicted and simulated, from the run of `make agreement` at ac3b8e3. PMOS values are magnitudes. A partner device takes the prediction of the first of its pair. The prediction holds the reset switches on, as in phase 1, while the bench runs them off, so their Vgs is not compared. MD, the input pair's dummies, has no prediction.

| Device | id pred. (uA) | id sim. (uA) | id diff. | Vgs pred. (V) | Vgs sim. (V) | Vgs diff. (mV) | Vds pred. (V) | Vds sim. (V) | Vds diff. (mV) | gm/gds pred. | gm/gds sim. | gm/gds diff. | Vds - Vdsat sim. (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| M1 | 38.71 | 38.72 | -0.0% | 0.624 | 0.624 | +0.1 | 0.876 | 0.876 | +0.2 | 100.1 | 100.1 | -0.0% | 787 |
| M2 | 38.71 | 38.72 | -0.0% | 0.624 | 0.624 | +0.1 | 0.876 | 0.876 | +0.2 | 100.1 | 100.1 | -0.0% | 787 |
| M3 | 77.42 | 77.45 | -0.0% | 0.560 | 0.560 | +0.1 | 0.326 | 0.326 | +0.2 | 65.6 | 65.6 | +0.1% | 228 |
| M4 | 91.56 | 91.58 | -0.0% | 0.585 | 0.585 | +0.0 | 0.298 | 0.298 | +0.1 | 31.6 | 31.6 | -0.0% | 137 |
| M5 | 91.56 | 91.58 | -0.0% | 0.585 | 0.585 | +0.0 | 0.298 | 0.298 | +0.1 | 31.6 | 31.6 | -0.0% | 137 |
| M6 | 52.84 | 52.86 | -0.0% | 0.549 | 0.549 | +0.2 | 0.538 | 0.538 | +0.5 | 21.7 | 21.7 | -0.0% | 385 |
| M7 | 52.84 | 52.86 | -0.0% | 0.549 | 0.549 | +0.2 | 0.538 | 0.538 | +0.5 | 21.7 | 21.7 | -0.0% | 385 |
| M8 | 52.84 | 52.86 | -0.0% | 0.652 | 0.652 | +0.2 | 0.365 | 0.364 | +0.4 | 67.5 | 67.5 | +0.0% | 257 |
| M9 | 52.84 | 52.86 | -0.0% | 0.652 | 0.652 | +0.2 | 0.365 | 0.364 | +0.4 | 67.5 | 67.5 | +0.0% | 257 |
| M10 | 53.08 | 52.86 | +0.4% | 0.627 | 0.627 | +0.5 | 0.299 | 0.299 | +0.3 | 50.5 | 50.6 | -0.2% | 158 |
| M11 | 53.08 | 52.86 | +0.4% | 0.627 | 0.627 | +0.5 | 0.299 | 0.299 | +0.3 | 50.5 | 50.6 | -0.2% | 158 |
| M12 | 229.86 | 229.88 | -0.0% | 0.664 | 0.663 | +0.5 | 0.700 | 0.701 | -0.7 | 67.0 | 67.1 | -0.1% | 574 |
| M13 | 229.86 | 229.88 | -0.0% | 0.664 | 0.663 | +0.5 | 0.700 | 0.701 | -0.7 | 67.0 | 67.1 | -0.1% | 574 |
| M14 | 229.86 | 229.88 | -0.0% | 0.614 | 0.614 | +0.2 | 0.800 | 0.798 | +2.2 | 68.9 | 68.9 | +0.1% | 605 |
| M15 | 229.86 | 229.88 | -0.0% | 0.614 | 0.614 | +0.2 | 0.800 | 0.798 | +2.2 | 68.9 | 68.9 | +0.1% | 605 |
| MC1 | 9.16 | 9.28 | -1.3% | 0.142 | 0.141 | +1.6 | 0.644 | 0.640 | +3.7 | 15.5 | 15.4 | +0.4% | 553 |
| MC2 | 9.16 | 9.05 | +1.2% | 0.142 | 0.139 | +3.2 | 0.644 | 0.641 | +3.0 | 15.5 | 15.5 | +0.1% | 554 |
| MC3 | 18.32 | 18.34 | -0.1% | 0.560 | 0.560 | +0.1 | 0.558 | 0.561 | -3.0 | 77.1 | 77.2 | -0.1% | 463 |
| MC4 | 35.12 | 35.13 | -0.0% | 0.585 | 0.585 | +0.0 | 0.299 | 0.299 | -0.2 | 31.7 | 31.8 | -0.4% | 138 |
| MC5 | 35.12 | 35.12 | -0.0% | 0.585 | 0.585 | +0.0 | 0.299 | 0.298 | +0.4 | 31.7 | 31.6 | +0.3% | 137 |
| MC6 | 25.95 | 25.85 | +0.4% | 0.549 | 0.548 | +0.6 | 0.574 | 0.573 | +0.5 | 22.5 | 22.5 | -0.0% | 421 |
| MC7 | 25.95 | 26.07 | -0.4% | 0.549 | 0.549 | -0.1 | 0.574 | 0.573 | +0.6 | 22.5 | 22.5 | +0.0% | 421 |
| MC8 | 25.96 | 25.85 | +0.4% | 0.627 | 0.627 | +0.6 | 0.627 | 0.627 | +0.8 | 78.4 | 78.4 | -0.0% | 486 |
| MC9 | 25.96 | 26.07 | -0.4% | 0.627 | 0.628 | -0.2 | 0.627 | 0.627 | +0.0 | 78.4 | 78.4 | +0.0% | 486 |
| MB1 | 10.00 | 10.00 | -0.0% | 0.560 | 0.560 | +0.1 | 0.560 | 0.560 | +0.1 | 77.2 | 77.2 | -0.0% | 463 |
| MB2 | 9.73 | 9.74 | -0.0% | 0.494 | 0.493 | +0.0 | 0.848 | 0.848 | +0.1 | 74.3 | 74.3 | -0.1% | 787 |
| MB3 | 10.00 | 10.00 | -0.0% | 0.585 | 0.585 | +0.0 | 0.940 | 0.940 | +0.2 | 142.8 | 142.8 | +0.0% | 779 |
| MB4 | 9.73 | 9.74 | -0.0% | 0.585 | 0.585 | +0.0 | 0.585 | 0.585 | +0.1 | 114.8 | 114.8 | +0.0% | 424 |
| MB5 | 10.19 | 10.19 | -0.0% | 0.560 | 0.560 | +0.1 | 0.652 | 0.652 | +0.2 | 79.4 | 79.4 | -0.0% | 555 |
| MB6 | 10.19 | 10.19 | -0.0% | 0.848 | 0.847 | +0.2 | 0.300 | 0.299 | +0.4 | 4.6 | 4.6 |  |  |
| MB7 | 10.19 | 10.19 | -0.0% | 0.548 | 0.548 | +0.0 | 0.548 | 0.548 | +0.1 | 56.7 | 56.7 | -0.0% | 447 |
| MB8 | 9.24 | 9.24 | -0.0% | 0.585 | 0.585 | +0.0 | 0.549 | 0.549 | +0.2 | 108.2 | 108.2 | +0.0% | 388 |
| MB9 | 9.24 | 9.24 | -0.0% | 0.660 | 0.660 | +0.2 | 0.660 | 0.660 | +0.4 | 91.2 | 91.2 | -0.0% | 547 |
| MB10 | 9.24 | 9.24 | -0.0% | 0.951 | 0.951 | +0.4 | 0.291 | 0.290 | +0.8 | 1.8 | 1.8 |  |  |
| MB11 | 10.67 | 10.67 | -0.0% | 0.560 | 0.560 | +0.1 | 0.886 | 0.886 | +0.2 | 83.6 | 83.6 | -0.0% | 788 |
| MB12 | 10.67 | 10.67 | -0.0% | 0.614 | 0.614 | +0.2 | 0.614 | 0.614 | +0.5 | 56.7 | 56.7 | +0.0% | 421 |
| MS1 | 1.47 | 1.46 | +0.4% | 0.560 | 0.560 | +0.0 | 0.033 | 0.033 | +0.2 | 0.5 | 0.5 |  |  |
| MS2 | 0.00 | 0.00 |  | 0.033 | 0.033 | +0.2 | 0.915 | 0.915 | +0.0 | 80.1 | 80.1 |  |  |
| MR1N | 0.00 | 0.00 |  | 0.800 | 0.702 | not compared | 0.000 | 0.000 | -0.0 | 0.0 | 0.0 |  |  |
| MR1P | 0.00 | 0.00 |  | 0.700 | 0.798 | not compared | 0.000 | 0.000 | -0.0 | 0.0 | 0.0 |  |  |
| MR2N | 0.00 | 0.00 |  | 0.836 | 0.664 | not compared | 0.000 | 0.000 | -0.0 | 0.0 | 0.0 |  |  |
| MR2P | 0.00 | 0.00 |  | 0.664 | 0.836 | not compared | 0.000 | 0.000 | -0.0 | 0.0 | 0.0 |  |  |
| MD | | 0.00 | | | 0.326 | | | 0.000 | | | | | |

| Check | Simulated | Limit | Verdict |
|---|---|---|---|
| Vds above Vdsat, every device meant to be saturated | 34 of 34, least M4 with 137 mV | above 0 | ok |
| Output common mode - VCMO | +1.7 mV | within 20 mV | ok |
| Bias current, MB1 against 10 uA | +0.0% | within 10% | ok |
| Sense of the open-loop gain | outp - outn follows inp - inn | positive | ok |

The output common mode sits 1.7 mV over VCMO, where the sizing estimates +1.6 mV from M10's current error over the CMFB loop's transconductance. The largest differences are in the CMFB pair, which splits its current 9.28 and 9.05 uA, since the sensed common mode sits 1.7 mV over VCMO while the prediction takes both gates at VCMO.

### Agreement

The same run printed:

| Figure | Predicted | Simulated | Difference | Tolerance | Verdict |
|---|---|---|---|---|---|
| DC gain (linear) | 18558 (85.37 dB) | 18524 (85.35 dB) | +0.2% | 25% | ok |
| Unity-gain frequency | 156.3 MHz | 155.4 MHz | +0.6% | 25% | ok |
| Supply current | 0.764 mA | 0.764 mA | -0.0% | 25% | ok |
| Phase margin at feedback factor 0.5 | 76.6 deg | 76.1 deg | +0.5 deg | 8 deg | ok |
| Vgs, worst of 38 devices (MC2) | 0.142 V | 0.139 V | +3.2 mV | 25 mV | ok |
| gm/gds, worst of 34 devices (MC1) | 15.5 | 15.4 | +0.4% | 25% | ok |

Every row agrees. In the first sizing, before the prediction read the whole capacitance matrix and the junctions, it gave 77.0 deg against a simulated 60.8 deg (design review finding 21). Every transistor of the netlist carries its drawn diffusion, which in the first sizing took the simulated phase margin from 67.1 to 60.8 deg and the unity-gain frequency from 176.3 to 165.3 MHz. The review's own netlist gave 67.0 deg with the model's default junctions and 63.1 deg with the diffusions that xschem's kit symbols compute, which take a 0.29 um strip where our layout template draws 0.5 um.

At 10 MHz the loop fixture's gain is 8.090 / 16.734 = 0.483 of the open-loop gain, where Cf / (Cf + Cs + Cgg(M1)) = 1 / (2 + 0.066) = 0.484 by hand, and the loop lags by 91.5 deg there, so the loop is opened at the design's feedback factor and with the right sense. The check's prediction equals the one `artsize size ota` wrote, within 0.1% and 1 mV.

### Every sign-off point

`artsize agree ota --corner all` (also `make agreement-corners`, which `make test` runs) holds the block figures to ngspice at the 28 sign-off points, the seven corners of `signoff/ota.limits.toml` at 0 and 85 C and 1.4 and 1.6 V, with the tolerances of the nominal check. Each corner's four points run in one ngspice process, which takes the corner's process with its resistor and capacitor corner and changes the supply with `alterparam` and the temperature with `option temp`. The run at ac3b8e3 printed:

| Point | Gain pred. (dB) | Gain sim. (dB) | UGF pred. (MHz) | UGF sim. (MHz) | PM pred. (deg) | PM sim. (deg) | PM diff. (deg) | Current pred. (mA) | Current sim. (mA) | Verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, 0 C, 1.4 V | 83.95 | 83.91 | 147.2 | 146.3 | 76.1 | 75.6 | +0.6 | 0.677 | 0.677 | ok |
| tt, 0 C, 1.6 V | 86.61 | 86.57 | 165.0 | 163.8 | 78.1 | 77.5 | +0.6 | 0.752 | 0.753 | ok |
| tt, 85 C, 1.4 V | 82.23 | 82.25 | 148.0 | 147.7 | 74.7 | 74.6 | +0.1 | 0.833 | 0.832 | ok |
| tt, 85 C, 1.6 V | 85.81 | 85.88 | 162.2 | 161.7 | 76.2 | 76.1 | +0.1 | 0.905 | 0.904 | ok |
| ss, rc high, 0 C, 1.4 V | 83.29 | 83.52 | 117.2 | 118.7 | 80.4 | 79.9 | +0.5 | 0.564 | 0.572 | ok |
| ss, rc high, 0 C, 1.6 V | 85.96 | 86.16 | 133.5 | 135.0 | 82.7 | 82.1 | +0.6 | 0.632 | 0.640 | ok |
| ss, rc high, 85 C, 1.4 V | 82.51 | 82.71 | 121.0 | 122.4 | 79.6 | 79.4 | +0.3 | 0.702 | 0.709 | ok |
| ss, rc high, 85 C, 1.6 V | 85.83 | 86.07 | 134.1 | 135.4 | 81.3 | 81.0 | +0.3 | 0.766 | 0.773 | ok |
| ss, rc low, 0 C, 1.4 V | 82.35 | 82.54 | 161.0 | 162.3 | 67.7 | 67.4 | +0.4 | 0.779 | 0.789 | ok |
| ss, rc low, 0 C, 1.6 V | 85.45 | 85.63 | 178.5 | 179.6 | 69.5 | 69.0 | +0.4 | 0.868 | 0.878 | ok |
| ss, rc low, 85 C, 1.4 V | 79.73 | 79.85 | 161.2 | 162.6 | 66.0 | 66.0 | +0.0 | 0.968 | 0.977 | ok |
| ss, rc low, 85 C, 1.6 V | 84.35 | 84.54 | 175.2 | 176.4 | 67.4 | 67.3 | +0.1 | 1.053 | 1.062 | ok |
| ff, rc high, 0 C, 1.4 V | 85.11 | 84.86 | 141.2 | 137.7 | 84.0 | 83.2 | +0.8 | 0.613 | 0.606 | ok |
| ff, rc high, 0 C, 1.6 V | 87.50 | 87.26 | 160.3 | 156.2 | 86.2 | 85.3 | +0.9 | 0.680 | 0.672 | ok |
| ff, rc high, 85 C, 1.4 V | 83.69 | 83.60 | 143.1 | 140.7 | 82.7 | 82.6 | +0.1 | 0.753 | 0.745 | ok |
| ff, rc high, 85 C, 1.6 V | 86.70 | 86.67 | 158.5 | 155.7 | 84.4 | 84.3 | +0.2 | 0.816 | 0.808 | ok |
| ff, rc low, 0 C, 1.4 V | 84.10 | 83.88 | 185.8 | 182.2 | 70.5 | 70.1 | +0.4 | 0.835 | 0.827 | ok |
| ff, rc low, 0 C, 1.6 V | 86.91 | 86.71 | 205.2 | 201.0 | 72.3 | 71.8 | +0.5 | 0.921 | 0.912 | ok |
| ff, rc low, 85 C, 1.4 V | 80.87 | 80.85 | 182.6 | 181.1 | 68.3 | 68.7 | -0.5 | 1.023 | 1.013 | ok |
| ff, rc low, 85 C, 1.6 V | 84.94 | 85.02 | 198.3 | 196.4 | 69.7 | 70.0 | -0.4 | 1.106 | 1.095 | ok |
| sf, 0 C, 1.4 V | 83.43 | 83.52 | 139.4 | 138.0 | 75.0 | 74.8 | +0.2 | 0.632 | 0.635 | ok |
| sf, 0 C, 1.6 V | 85.78 | 85.87 | 157.4 | 155.6 | 77.1 | 76.9 | +0.2 | 0.708 | 0.712 | ok |
| sf, 85 C, 1.4 V | 82.65 | 82.76 | 141.8 | 141.0 | 73.8 | 74.0 | -0.2 | 0.786 | 0.789 | ok |
| sf, 85 C, 1.6 V | 85.15 | 85.41 | 155.8 | 154.8 | 75.4 | 75.6 | -0.2 | 0.859 | 0.861 | ok |
| fs, 0 C, 1.4 V | 83.46 | 83.55 | 154.7 | 154.7 | 76.8 | 76.1 | +0.8 | 0.725 | 0.723 | ok |
| fs, 0 C, 1.6 V | 87.20 | 87.11 | 172.4 | 172.3 | 78.8 | 77.9 | +0.8 | 0.800 | 0.797 | ok |
| fs, 85 C, 1.4 V | 79.40 | 79.85 | 155.7 | 156.6 | 75.0 | 75.1 | -0.1 | 0.900 | 0.895 | ok |
| fs, 85 C, 1.6 V | 85.60 | 85.73 | 171.0 | 171.5 | 76.7 | 76.7 | +0.1 | 0.972 | 0.967 | ok |
largest phase-margin difference: +0.9 deg at ff, rc high, 0 C, 1.6 V

The prediction's phase margin is within 0.9 deg of ngspice at every point, the largest difference +0.9 deg at ff, rc high, 0 C, 1.6 V. The simulated phase margin is 66.0 deg at its worst point, ss, rc low, 85 C, 1.4 V, and 74.6 to 85.3 deg everywhere outside the rc-low corners. The command also holds the simulated phase margin to 63 deg at every point, the margin before extraction that the plan asks for (design review finding 22), and prints `simulated phase margin, least: 66.0 deg at ss, rc low, 85 C, 1.4 V (at least 63 before extraction) ok`. The simulated gain is 79.85 dB at its worst (ss, rc low, 85 C, 1.4 V, and fs, 85 C, 1.4 V), the unity-gain frequency 118.7 MHz (ss, rc high, 0 C, 1.4 V), and the supply current 1.095 mA (ff, rc low, 85 C, 1.6 V).

In the first sizing the same command at 0159882 put 14 of the 28 points under the specification's 60 deg in simulation, the eight rc-low points (49.4 to 55.5 deg) and tt, sf and fs at 85 C (58.1 to 59.5 deg).

The deck clamps each of its two holds to 0.25 V either way of its input's level. With a plain controlled source, a trial of these sizes found a DC solution at fs, 85 C, 1.6 V with the CMFB sense node at -6e14 V and the outputs over VDD, where the kit's res_xhigh_po body falls towards zero resistance, and ngspice then measured no unity-gain frequency. Starting the sense node at VCMO with `.nodeset` moved the failure to other corners, and the clamp alone removed it at all seven.

### Cases and the planted fault

Each file in `tests/cases/agree/` changes some entries of `sizes.json`, and `tests/test_agree.py` holds a prediction of the changed sizes to the simulation of the committed netlist, which must fail.

| Case | Change | Rows that missed |
|---|---|---|
| `cc_doubled` | Cc of 8 units where the circuit has 4 | phase margin, +23.0 deg |
| `second_stage_gm_id_halved` | M12 and M13 at 6 fingers where the circuit has 23, so at gm/ID 6.9 where the circuit runs them at 13 | DC gain -51%, unity-gain frequency -30%, phase margin -14.5 deg, Vgs of M12 and M13 +138 mV, their gm/gds -33% |

These are the rows that missed against the agreement run at ac3b8e3. With Cc doubled the predicted unity-gain frequency falls only 19%, to 127 MHz, inside its 25%, since the second pole and the nulling zero sit near the crossover, so only the phase margin row catches that case.

`tests/faults/wrong_device_table.patch` makes every lookup of nfet_01v8_lvt read the nfet_01v8 table. `signoff run` plants it in a copy and runs `make agreement` there. Under it, applied to a copy of 0159882, the gain moved -14.0%, the unity-gain frequency -15.3%, the current -8.9% and the phase margin -1.5 deg, all inside their tolerances, while 32 of the 76 rows missed: the Vgs of every nfet_01v8_lvt device but the switches and the start-up injector MS2, which is off, by 101 to 121 mV (M8 the most), and the gm/gds of 13 of them, by up to 91% (MB2). The patched sizing itself cannot run, since nfet_01v8 has no table at ss, where its model warns of a negative Eta0. With the bug at tt, 27 C alone, the sizing stopped at its headroom check, M8 keeping 83 mV at sf, 85 C, 1.6 V.

`tests/faults/reciprocal_capacitances.patch` makes the nodal solve stamp every device with reciprocal capacitances from cgs, cgd and cdd alone, as the prediction did before. `signoff run` plants it in a copy and runs `make agreement AGREE_ROWS=phase_margin`, which must fail. Under it, applied to a copy of 0159882 in the first sizing, the predicted phase margin at tt was 76.6 deg against the simulated 60.8 deg. At ac3b8e3 `signoff run` passed its faults stage, 4 of 4, so each planted fault still failed its target.

## Power-up

A beta multiplier has a second DC solution with no current in it, and an operating point that a bench starts from may land in either, so no DC bench shows that the OTA starts. `artsize powerup` powers the whole OTA schematic up from 0 V instead. The transient starts with every node at 0 V (`uic`), and VDD ramps linearly to 1.4 or 1.6 V in 1 us or in 1 ms. VCMI, VCMO and PH1 ramp with it to 0.95 V, 0.70 V and VDD, and PH1B stays at 0 V, so the OTA comes up in phase 1 with its outputs and its first-stage outputs shorted, the state that the stage's clock returns it to every cycle. Both inputs sit on VCMI, and each output carries 3 pF, the load and Cf.

Each case is held to the operating point that ngspice finds at its own process, resistor corner, temperature and supply, with every source at its final value.

| What | Limit |
|---|---|
| Reference current, MB1's drain current | within 1% of the operating point from 20 us after the ramp ends to the end of the record, 50 us after the ramp |
| Output common mode | within 5 mV of the operating point over the same time |
| Start-up injector MS2's drain current | at most 1e-3 of the operating point's reference over the same time |
| The operating point itself | a reference of at least half the design's 10 uA, and an output common mode within 20 mV of VCMO, so that it is the running state |

MS2 drains from VP, so its current adds to the reference mirror and 1e-3 of the reference moves every bias current by 0.1%. A case whose supply does not read half its final value halfway up its ramp, whose record starts with current in the reference or ends early, or whose waveform file is missing or garbled stops the run with an error.

There are 80 cases: the five processes, rc high and low, 0 and 85 C, 1.4 and 1.6 V and both ramps. The kit's library pairs each process with typical resistors and capacitors, so the deck reads the process's section with the rc high or low parameter and model files in place of the typical ones. Each process and resistor corner runs its eight cases in one ngspice process, changing the supply and the ramp with `alterparam` and the temperature with `option temp`, so the 80 cases cost 10 model loads. `make powerup` runs all 80, and at 18eae77 it took 27 s on 8 cores. CI runs `make powerup-ci`, the fixed subset of ss, ff, sf and fs at 0 and 85 C, both ramps, both resistor corners and 1.4 V, 32 cases in 8 ngspice processes, which took 29 s pinned to two cores with `taskset -c 0,1`.

`make powerup` at 18eae77, with the resized OTA, printed this table. A settling time is counted from the end of the ramp, and a negative one means that the quantity was in its band before the ramp ended.

| Point | Reference (uA) | Output CM (V) | Settled after the 1 us ramp (us) | Settled after the 1 ms ramp (us) | Injector, largest (of the reference) | Verdict |
|---|---|---|---|---|---|---|
| tt, rc high, 0 C, 1.4 V | 7.856 | 0.6935 | 0.07 | -6.59 | 3.4e-08 | pass |
| tt, rc high, 0 C, 1.6 V | 8.447 | 0.6961 | 0.00 | -5.97 | 3.8e-08 | pass |
| tt, rc high, 85 C, 1.4 V | 9.446 | 0.7101 | 0.33 | -6.25 | 3.3e-06 | pass |
| tt, rc high, 85 C, 1.6 V | 9.983 | 0.7118 | 0.27 | -6.25 | 3.7e-06 | pass |
| tt, rc low, 0 C, 1.4 V | 10.891 | 0.6970 | 0.17 | -6.31 | 2.6e-08 | pass |
| tt, rc low, 0 C, 1.6 V | 11.664 | 0.6991 | 0.17 | -6.54 | 2.9e-08 | pass |
| tt, rc low, 85 C, 1.4 V | 13.104 | 0.7143 | 0.37 | -6.25 | 2.5e-06 | pass |
| tt, rc low, 85 C, 1.6 V | 13.824 | 0.7162 | 0.31 | -6.25 | 2.8e-06 | pass |
| ss, rc high, 0 C, 1.4 V | 7.775 | 0.6931 | 0.17 | -6.41 | 1.5e-08 | pass |
| ss, rc high, 0 C, 1.6 V | 8.383 | 0.6954 | 0.00 | -6.23 | 1.7e-08 | pass |
| ss, rc high, 85 C, 1.4 V | 9.400 | 0.7100 | 0.21 | -6.25 | 1.8e-06 | pass |
| ss, rc high, 85 C, 1.6 V | 9.960 | 0.7118 | 0.20 | -6.25 | 2.0e-06 | pass |
| ss, rc low, 0 C, 1.4 V | 10.828 | 0.6967 | 0.03 | -6.23 | 1.2e-08 | pass |
| ss, rc low, 0 C, 1.6 V | 11.640 | 0.6989 | 0.15 | -6.44 | 1.3e-08 | pass |
| ss, rc low, 85 C, 1.4 V | 13.104 | 0.7142 | 0.33 | -6.25 | 1.3e-06 | pass |
| ss, rc low, 85 C, 1.6 V | 13.857 | 0.7161 | 0.27 | -6.25 | 1.5e-06 | pass |
| ff, rc high, 0 C, 1.4 V | 7.930 | 0.6938 | 0.00 | -6.58 | 7.5e-08 | pass |
| ff, rc high, 0 C, 1.6 V | 8.484 | 0.6959 | 0.13 | -6.57 | 8.4e-08 | pass |
| ff, rc high, 85 C, 1.4 V | 9.529 | 0.7102 | 0.41 | -6.25 | 6.1e-06 | pass |
| ff, rc high, 85 C, 1.6 V | 10.045 | 0.7118 | 0.33 | -6.25 | 6.7e-06 | pass |
| ff, rc low, 0 C, 1.4 V | 10.948 | 0.6972 | 0.25 | -6.44 | 5.7e-08 | pass |
| ff, rc low, 0 C, 1.6 V | 11.685 | 0.6992 | 0.23 | -6.23 | 6.5e-08 | pass |
| ff, rc low, 85 C, 1.4 V | 13.152 | 0.7144 | 0.39 | -6.25 | 4.7e-06 | pass |
| ff, rc low, 85 C, 1.6 V | 13.842 | 0.7161 | 0.33 | -6.25 | 5.2e-06 | pass |
| sf, rc high, 0 C, 1.4 V | 7.512 | 0.6948 | 0.03 | -6.25 | 1.0e-07 | pass |
| sf, rc high, 0 C, 1.6 V | 8.120 | 0.6969 | 0.09 | -6.16 | 1.1e-07 | pass |
| sf, rc high, 85 C, 1.4 V | 9.092 | 0.7103 | 0.23 | -6.25 | 7.6e-06 | pass |
| sf, rc high, 85 C, 1.6 V | 9.647 | 0.7121 | 0.21 | -6.25 | 8.4e-06 | pass |
| sf, rc low, 0 C, 1.4 V | 10.430 | 0.6978 | 0.17 | -6.29 | 7.7e-08 | pass |
| sf, rc low, 0 C, 1.6 V | 11.236 | 0.7000 | 0.17 | -6.24 | 8.7e-08 | pass |
| sf, rc low, 85 C, 1.4 V | 12.631 | 0.7145 | 0.29 | -6.25 | 5.8e-06 | pass |
| sf, rc low, 85 C, 1.6 V | 13.375 | 0.7163 | 0.25 | -6.25 | 6.4e-06 | pass |
| fs, rc high, 0 C, 1.4 V | 8.216 | 0.6924 | 0.03 | -6.25 | 1.1e-08 | pass |
| fs, rc high, 0 C, 1.6 V | 8.775 | 0.6947 | 0.13 | -6.25 | 1.3e-08 | pass |
| fs, rc high, 85 C, 1.4 V | 9.945 | 0.7099 | 0.51 | -6.25 | 1.4e-06 | pass |
| fs, rc high, 85 C, 1.6 V | 10.466 | 0.7116 | 0.43 | -6.25 | 1.5e-06 | pass |
| fs, rc low, 0 C, 1.4 V | 11.369 | 0.6961 | 0.29 | -6.25 | 8.5e-09 | pass |
| fs, rc low, 0 C, 1.6 V | 12.111 | 0.6981 | 0.23 | -6.25 | 9.7e-09 | pass |
| fs, rc low, 85 C, 1.4 V | 13.749 | 0.7141 | 0.49 | -6.25 | 1.1e-06 | pass |
| fs, rc low, 85 C, 1.6 V | 14.450 | 0.7160 | 0.42 | -6.25 | 1.2e-06 | pass |

All 80 cases pass. On the 1 us ramp both quantities are in their bands at most 0.51 us after the ramp ends. On the 1 ms ramp the reference is in its band 15 to 27 us before the ramp ends, and the output common mode follows VCMO, which ramps with the supply, and so enters its 5 mV band 6.0 to 6.6 us before the end. The injector carries at most 8.4e-6 of the reference (sf, rc high, 85 C, 1.6 V), where the sizing predicts at most 8.96e-6 over its 20 headroom points.

The deck sets `gminsteps=0`, so that when Newton alone does not find the operating point ngspice steps the sources rather than gmin. With gmin stepping, the operating point at tt, rc high strayed to where the kit's res_xhigh_po body falls towards zero resistance, at about 1 kV, printed an error and then recovered to the same operating point, and the run stopped on the error. A `.nodeset` on the CMFB sense node removed the error too, but ngspice also starts a `uic` transient from a nodeset's value, so the record no longer started from 0 V. `tests/test_powerup.py::test_deck_sets_no_starting_voltage` holds the deck to neither a `.nodeset` nor an `.ic`.

No node relies on a native device turning off. The start-up sense MS1 and the injector MS2 are nfet_01v8_lvt. Once VA rises, MS1 pulls SU to 33 mV at tt, 27 C, and MS2's gate sits there, far under its threshold at every point. The native CMFB pair MC1 and MC2 conducts in every state, and nothing waits for it to turn off. `tests/test_powerup.py` checks that every transistor on SU is nfet_01v8_lvt.

### Checks of the test

`tests/test_powerup.py` runs ss, rc high, 85 C, 1.4 V on both ramps and holds the test's figures to a second measure. At f2c9a6e its run gave these figures.

| Figure | Power-up test | Second measure | Agreement required |
|---|---|---|---|
| Operating-point reference | 9.250 uA | the tool's prediction at the same point, 9.186 uA | within 10% |
| Injector, largest after 20 us | 1.87e-6 of the reference | the tool's prediction, 2.22e-6 | within a factor of 1.5 |
| Output common mode in its band, 1 us ramp | 1.030 us | ngspice's `meas` of the last crossing of the band's upper edge in the same run, 1.0213 us | the first sample after the crossing, within one largest time step (20 ns) |
| Output common mode in its band, 1 ms ramp | 993.75 us | ngspice's `meas` of the last crossing of the lower edge, 993.60 us | within one largest time step (0.5 us) |

On the 1 us ramp the common mode overshoots the upper edge for about 8 ns, and the test requires that the overshoot is there on that ramp and absent on the 1 ms ramp, so that each crossing it measures is the last one. The same test runs a res_high_po resistor under the composed rc high and rc low corners and holds it to the tool's resistor model of those corners within 0.5%, which shows that the deck reads the corner's files and not the typical ones. The checker's own cases are synthetic records: a settling 0.1 us inside and outside the 20 us, an injector 1% above and below its fraction and two injector spikes of unequal size in both orders, a reference and a common mode settling late in both orders, the operating point at zero current or 21 mV from VCMO, and the waveform files of `tests/cases/powerup/`, every one but the good one refused.

### The planted fault

`tests/faults/startup_branch_removed.patch` drains MS2 to ground instead of VP in `ota.sch`, which takes the start-up branch out of the beta multiplier. `signoff run` plants it in a copy and runs `make powerup-ci` there, which must print `power-up: FAIL`. Without the injector the reference starts only from leakage, since in weak inversion MB2, four times MB1, makes the loop's gain about 4 and any current grows. With the patch applied to a copy of 900ce02, `make powerup-ci` failed 16 of the 32 cases. At ss and sf, 0 C, the reference stayed between 7e-12 and 4e-11 A on both ramps, and at ff, 0 C, at 5e-10 A on the 1 us ramp. At fs, 0 C, and at ss and sf, 85 C, on the 1 us ramp it settled 21 to 28 us after the ramp. The other 16 cases started in time: ff and fs at 85 C on both ramps, ss and sf at 85 C on the 1 ms ramp, and ff and fs at 0 C on the 1 ms ramp.

## Fold step

A full-scale step puts the whole tail into one input device, and the PMOS cascode on that side then carries the fold source's current less the whole tail. With the first fold ratio of 0.75 that is nothing, and the cascode turned off (design review finding 24). `artsize step` (also `make step`, which `make test` runs) shows on the whole OTA schematic that each cascode keeps a stated share of its current. The deck, `artsize/decks/step.spice.j2`, holds the OTA in phase 2's closed loop: Cs from a drive source to each input, Cf from each output to the opposite input, CL on each output, and the agreement deck's clamped hold for the DC point, which stays frozen through the transient. At 1 ns the drive steps in 100 ps by 0.5 V (Cs + Cf + Cin) / Cs, with Cin the input device's gate capacitance from `build/size/ota.json`, so that charge sharing alone would move the OTA's differential input by 0.5 V. It runs at tt, 27 C, 1.5 V, at ss, 0 C, 1.4 V and at sf, 0 C, 1.6 V, where the sizing finds the least cascode current for its input device's. Each point runs a rising and a falling step, which starve M6 and M7 in turn, and the transient runs 100 ns in steps of at most 10 ps.

| What | Limit |
|---|---|
| Each PMOS cascode's least drain current after the edge | at least 0.10 of its operating-point current |
| Settling of the differential output to 2.5e-4 of its step | within 30% of the sizing's prediction for the same step |
| The input's first jump, the largest within 2 ns of the edge | within 25% of 0.5 V, or the bench is in error |
| The record | from the operating point (each cascode within 1% of it before the edge, the output common mode within 20 mV of VCMO), to 100 ns, settled 10 ns before its end |

The sizing's prediction for the step is its closed-loop linear settling at the point plus its reset slewing scaled from the 0.4 V reset step to the step's own half output difference, with no load step, since CL here starts at the operating point. While the drive's edge rises, the first-stage outputs pull the outputs against the step through Rz and Cc, and Cf passes that kick on to the inputs, so the input's first jump reads 0.59 V. We keep the drive at the charge-sharing value and report the jump, and the 25% tolerance is a check that the bench holds the right capacitors. `make step` at 689ab30 printed this table, with the sizes of ac3b8e3.

| Point | Input jump (V) | M6 at rest (uA) | M6 least (of rest) | M7 at rest (uA) | M7 least (of rest) | Settled after the edge (ns) | Sizing's settling (ns) | Final output difference (V) | Verdict |
|---|---|---|---|---|---|---|---|---|---|
| tt, 27 C, 1.5 V, rising | 0.5911 | 52.86 | 0.137 | 52.86 | 0.878 | 19.02 | 21.52 | 1.0324 | pass |
| tt, 27 C, 1.5 V, falling | 0.5911 | 52.86 | 0.878 | 52.86 | 0.137 | 19.02 | 21.52 | -1.0324 | pass |
| ss, 0 C, 1.4 V, rising | 0.5912 | 47.66 | 0.114 | 47.66 | 0.859 | 24.55 | 20.02 | 1.0324 | pass |
| ss, 0 C, 1.4 V, falling | 0.5912 | 47.66 | 0.859 | 47.66 | 0.114 | 24.55 | 20.02 | -1.0324 | pass |
| sf, 0 C, 1.6 V, rising | 0.5918 | 47.92 | 0.139 | 47.92 | 0.854 | 18.72 | 21.91 | 1.0325 | pass |
| sf, 0 C, 1.6 V, falling | 0.5918 | 47.92 | 0.854 | 47.92 | 0.139 | 18.72 | 21.91 | -1.0325 | pass |

At the design's fold ratio the starved cascode keeps 0.35 / 1.35 = 26% of its current at rest with the whole tail in one input device, and it dips to 13.7% at tt and 11.4% at ss, 0 C, 1.4 V while the fold node moves. The simulated settling is 12% faster than the sizing's at tt, 23% slower at ss, 0 C, 1.4 V and 15% faster at sf, 0 C, 1.6 V. The step runs at these three points only, and the tool's cascode rule covers every point.

`tests/test_step.py` holds the judge to synthetic records: each cascode 1% above and below the share with the other one low in turn, the least taken over the record in either order, a reversed current, an input jump 1% inside and outside its tolerance on either side, settling by hand on an exponential and after ringing, the sizing's settling 1% inside and outside 30% on either side and scaled with the step, a record that does not start from the operating point or is cut short, and the waveform files of `tests/cases/step/`, every one but the good one refused. It also sizes `tests/cases/ota/fold_ratio_075.toml`, netlists the schematic with its sizes and runs `artsize step` on it, which must fail with both cascodes under the share. Run by hand at ac3b8e3 in the same way, it printed:

| Point | Input jump (V) | M6 at rest (uA) | M6 least (of rest) | M7 at rest (uA) | M7 least (of rest) | Settled after the edge (ns) | Sizing's settling (ns) | Verdict |
|---|---|---|---|---|---|---|---|---|
| tt, 27 C, 1.5 V, rising | 0.5905 | 32.49 | 0.000 | 32.49 | 0.829 | 19.54 | 21.54 | FAIL |
| tt, 27 C, 1.5 V, falling | 0.5905 | 32.49 | 0.829 | 32.49 | 0.000 | 19.54 | 21.54 | FAIL |
| ss, 0 C, 1.4 V, rising | 0.5906 | 29.43 | 0.000 | 29.43 | 0.809 | 24.23 | 18.19 | FAIL |
| ss, 0 C, 1.4 V, falling | 0.5906 | 29.43 | 0.809 | 29.43 | 0.000 | 24.23 | 18.19 | FAIL |

Each starved cascode turns off, and at ss, 0 C, 1.4 V the settling also misses the sizing's by 33%.

## Cases that must fail

Five design files in `tests/cases/ota/` must fail a rule of the sizing, and `tests/test_sizing.py` requires each failure. Each is `design.toml` with the change in the table, and the test checks that it has not drifted from it. `.venv/bin/artsize size ota --design tests/cases/ota/CASE.toml` with its own `--sizes` and `--out` at ac3b8e3 ended with these lines and exited with status 2, writing nothing.

| Case | Change from design.toml | Printed |
|---|---|---|
| telescopic_vcmi_045 | telescopic first stage with a pfet_01v8_lvt input pair, VCMI 0.45 V | `error: M6 (PMOS cascodes) has -221 mV between drain and source at tt, 27 C, 1.5 V, far under the 100 mV margin` |
| cmfb_lvt_pair | nfet_01v8_lvt CMFB pair only | `error: headroom: 1 device keeps less than 100 mV: MC3 keeps -22 mV at fs, 85 C, 1.6 V` |
| cmfb_native_mirror | nfet_03v3_nvt CMFB pair only, into a PMOS diode mirror load | `error: headroom: 1 device keeps less than 100 mV: MC1 keeps -16 mV at sf, 0 C, 1.4 V` |
| slow_fold_node | PMOS cascodes at gm/ID 14 and L = 1 um | `error: fold node: its pole is 2.19 times the loop crossover at ff, rc low, 85 C, 1.6 V, under 3` |
| fold_ratio_075 | fold_ratio 0.75 | `error: cascode current: 0.687 times the input device's at sf, 0 C, 1.6 V, under 1.2` |

The telescopic stage has no room for its PMOS cascode already at the nominal point, where the first pass solves. The lvt pair's tail goes short at fs, 85 C, 1.6 V. The design's own note gives -28 mV at the same point, from the tool's first trial with the lvt pair, before the settling rule raised the UGF target. The plan expected the mirror-loaded native pair to fail because its drains would sit below its sources (design review finding 16). In our sizing it fails by margin, its Vds 16 mV short of its Vdsat at sf, 0 C, 1.4 V, where in the first sizing it kept 43 mV with its drains 134 mV above its sources. The report says its CMFB loop figures are not estimated, since the tool estimates the loop only for the folded load. The slow fold node's case predicts 50.0 deg at ss, rc low, 85 C, 1.4 V, and the old fold ratio's 65.4 deg, so the fold ratio's case fails on the cascode current alone.

## Limits of the model

- The tables hold no source junction, so the small-signal model takes it equal to the drain's.
- The CMFB loop's frequency and phase margin are a first-order estimate with Cc as the integrator and three poles, at the CMFB diode node, at the pair's drain node and at the output.
- The swing reads the second stage's gain at each output level, and the first stage's output resistance at the first-stage output level that M12 then needs, with the fold node X and the node Y held at their resting values.
- The conductance of the sense resistors is included in the gain and the swing.
- res_xhigh_po follows the kit's model text. ngspice-45 drops that body's temperature coefficients, so for a 0.35 by 150 um resistor at rc high, 85 C it gives 1.272 MOhm where the model text gives 1.085 MOhm, a listed miss in `tests/test_passives.py`.

## Cells

`ota_input_pair` holds the nfet_01v8_lvt input pair M1 and M2 and the pair's dummies MD. The layout puts the pair in two rows, M1x4 M2x8 M1x4 above M2x4 M1x8 M2x4 as `make centroid` prints them, with a dummy at each end of each row, so MD stands for four single-finger dummies with drain and source on `tail` and gate and body on `vss`.

| Port | Direction | Connects |
|---|---|---|
| inp | in | gate of M1 |
| inn | in | gate of M2 |
| outp | out | drain of M2 |
| outn | out | drain of M1 |
| tail | inout | sources of M1 and M2, drains and sources of MD |
| vss | inout | bodies, gates of MD |

`ota_compensation` is the Miller capacitor Cc in series with the nulling resistor Rz. Cc is four equal square cap_mim_m3_1 units in parallel, and Rz is one res_high_po_0p69 body. In the OTA `a` goes to the output and `b` to the first-stage output.

| Port | Connects |
|---|---|
| a | bottom plate of Cc |
| b | one end of Rz |
| vss | body of Rz |

The inner net `mid` joins Cc and Rz. The MIM's first terminal, c0 in the kit's symbol, is its top plate (the capm layer, contacted from met4), and its second terminal, c1, is its bottom plate on met3. We put the top plate on `mid`, the resistor side, and the bottom plate on `a`, so the netlist reads `XCc mid a`.

## Sizes

Lengths and widths are in um, and w is the total width of a MOS device. Every nfet is drawn at a finger width of 1.5 um. These are the sizes that `artsize size ota` wrote.

| Device | Type | w | l | nf | m |
|---|---|---|---|---|---|
| M1, M2 | nfet_01v8_lvt | 24.0 | 0.5 | 16 | 1 |
| MD | nfet_01v8_lvt | 6.0 | 0.5 | 4 | 1 |
| Cc | cap_mim_m3_1 | 8.51 | 8.51 | | 4 |
| Rz | res_high_po_0p69 | 0.69 | 3.29 | | 1 |

The tool takes the unit side of Cc and the length of Rz from the kit's equations in `artsize/passives.py`, rounded to 0.01 um. At tt, 27 C Rz is a head of 345.8 Ohm / (0.689 + 0.156) = 409 Ohm and a body of 325 Ohm/sq x (3.29 + 0.247) / 0.689 = 1668 Ohm, 1666 Ohm with the body's temperature coefficient from 30 C, so 2075 Ohm in all. Four units of 2 fF/um2 x (8.51 + 0.15)^2 make 600 fF. `tests/test_netlist.py` simulates the netlist of the schematic and requires both within 1% of `artsize/passives.py`.

Before the tool existed we found hand sizes for 0.6 pF and 2.5 kOhm with the kit's models in `studies/compensation_sizes.spice`. It simulates the resistor at two lengths and the capacitor at two sides, solves for 2.5 kOhm and 0.6 pF, rounds each size to an even hundredth of a um so that half of it lands on the 0.005 um grid, and simulates the rounded sizes again. The resistor's head resistance is part of the kit's subcircuit, so it is in the figure. `ngspice -b design/ota/studies/compensation_sizes.spice` with ngspice-45 at tt, 27 C printed:

| Figure | Value |
|---|---|
| rz_l_exact_um | 4.19194 |
| cc_w_exact_um | 8.51025 |
| rz_l_um | 4.2 |
| cc_w_um | 8.52 |
| rz_ohm | 2503.79 |
| cc_ff | 601.351 |

## Netlists

Size attributes in the schematics hold placeholders of the form `{{M1.w}}` (a device of `sizes.json` and one of its fields w, l, nf, m or type), never numbers. xschem copies them into the netlist unchanged, written as `\{\{M1.w\}\}` in the `.sch` file. `artsize.netlist` runs xschem in LVS format, where the nfet line carries `nf` and `m`, then replaces each placeholder and gives every transistor line the ad, as, pd and ps that the layout template draws for its finger count, nf times 0.375 um2 and 2 um (the main README's gm/ID tables section gives the geometry). M4, with 206 fingers, reads `ad=77.25 as=77.25 pd=412 ps=412`. Netgen drops these four in LVS, and LVS of both drawn cells stays clean.

```
python -m artsize.netlist design/ota/ota_input_pair.sch --sizes design/ota/sizes.json --out build/netlists/ota_input_pair.spice
python -m artsize.netlist design/ota/ota_compensation.sch --sizes design/ota/sizes.json --out build/netlists/ota_compensation.spice
python -m artsize.netlist design/ota/ota.sch --sizes design/ota/sizes.json --out build/netlists/ota.spice
```

Each netlist holds the cell's `.subckt` with the port order of its symbol, then the `.subckt` of each cell it places, and no models. The command fails, and leaves no netlist, when xschem is missing, exits non-zero, reports a missing symbol or writes no netlist, when a placeholder has no entry in `sizes.json`, when `sizes.json` does not load, when a device's type in `sizes.json` differs from the model in the schematic, or when a transistor line's diffusion is not a bare number of the drawn geometry.

The drawn input pair agrees with these values. In Magic's extraction of `ota_input_pair` each of M1's and M2's 16 fingers has 0.375 um2 and 2 um on each side, 6 um2 and 32 um per side and device, as the netlist gives them (`tests/test_extracted.py::test_drawn_diffusions_agree_with_the_extracted_pair`, within 5%). The dummies are not compared, since Magic lists the whole tail node, all 22 of its strips with 16.5 um2 and 88 um, on one dummy finger's source besides the halves it gives the pair's fingers.

A deck that simulates these netlists sets `.option wnflag=1`. ngspice-45 otherwise picks a MOS model bin by the total width while the kit's bins are fitted per finger, so M1 at W = 24 um and nf = 16 would take a wide-device bin and MD at W = 6 um and nf = 4 a bin whose parameters ngspice refuses. `tests/test_netlist.py` checks that M1 with this option carries nf times the current of one 1.5 um finger.

## After extraction

`tests/test_extracted.py` takes the netlist that `signoff extract signoff/ota.toml CELL` writes from our layout and simulates it beside the schematic netlist at tt, 27 C. The compensation fixture drives `a` and reads the current leaving `b`, so wiring from `a` to `vss` does not count as Cc. The test holds the extracted resistance within 1% of the schematic's, the capacitance between the schematic's and 1.1 times it, and each drain current within 1%.

We ran `make netlists layout` and then `.venv/bin/python -m pytest -q -s tests/test_extracted.py` with the sizes above on 2026-12-19, in a copy of the repository at its present state without its build folder, and both tests passed. The test prints no figures, so we read them by running the decks of `tests/spice.py` once more on the schematic netlists and on the extracted netlists of that run. The table holds the figures of that run of 2026-12-19, with Rz at l = 3.11 um. The resized Rz is at l = 3.29 um, and `tests/test_extracted.py` passed on it in the pytest run at ac3b8e3, but we have not read its figures out.

| Figure | Schematic | Extracted |
|---|---|---|
| Rz at 10 MHz | 1991.1 Ohm | 2001.5 Ohm |
| Cc at 10 MHz | 0.600 pF | 0.629 pF |
| M1 drain current, inputs 10 mV apart | 141.24 uA | 141.24 uA |
| M2 drain current, inputs 10 mV apart | 125.03 uA | 125.03 uA |

The extracted Rz reads 10.5 Ohm higher because extraction puts 3.4 fF from `mid` to `vss`, which adds `Rz Cmid / Cc`, 10.8 Ohm by hand with the extracted 0.629 pF, to the real part of the transfer impedance. Extraction adds 29.2 fF between the plates of Cc, about 7 fF per unit. With the hand sizes it gave 6.2 fF on a single unit, also when met4 covered only the via array. We read it as Magic's fringe between the top plate and the met3 rim around each unit, which the kit's model may already count in its perimeter term.
