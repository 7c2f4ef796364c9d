# Comparator

The comparator gives the 1.5-bit stage its decision. Two copies decide at +3/8 and -3/8 of VREF, plus and minus 0.30 V differential with VREF = 0.8 V. Each is a resistive-divider latched comparator after Cho and Gray, as in section III-C of "A 10-bit 40MS/s Pipelined ADC in a 0.13 µm CMOS Process". `artsize size comparator` reads `design.toml`, predicts the thresholds from the gm/ID tables and writes `sizes.json`, `comparator.sch` is its schematic, and `artsize agree comparator` holds the prediction to ngspice on the schematic's netlist. It is not laid out yet, and its sizing is not finished: the decision time, the spread, the kickback and the error budget are still to come.

## Circuit

Four triode devices set the source conductances of the latch's two sides. On the IN+ side M1 (gate IN+) and M2 (gate REF-) pull the node SP down, and on the IN- side M3 (gate IN-) and M4 (gate REF+) pull SN, all four through one foot switch M11 to VSS. The reference devices are 3/8 of the input devices' width at the same length, so the two sides' conductances are equal where IN+ - IN- = 3/8 (REF+ - REF-). The lower comparator is the same cell with REF+ and REF- swapped where it is placed. The triode devices are nfet_03v3_nvt at L = 0.5 um, since an lvt reference device at VREFN = 0.30 V sits below its threshold and no longer follows the width ratio.

The latch is a cross-coupled pair of lvt inverters, M5 and M7 on LN and M6 and M8 on LP, with M5 and M6 on SP and SN. While LATCH is low, the PMOS resets M9 and M10 hold LN and LP at VDD and the foot switch is off, so no current flows between decisions. When LATCH rises, the side with the more conductance pulls its latch node down first, and the latch regenerates. A NAND latch, M13 to M20, holds OUTP and OUTN through the next reset, and OUTP is high when IN+ - IN- is past the threshold. A MIM capacitor C1 or C2 from each triode node to VSS is the capacitor in each branch of the reference circuit, which it adds to make the decision less sensitive to the devices' mismatch.

The table lists the description in `artsize/comparator/topology.py`, which the sizing and `tests/test_comparator_schematic.py` read.

| Device | Group | Type | Drain | Gate | Source |
|---|---|---|---|---|---|
| M1, M3 | input_triode | nfet_03v3_nvt, 8 fingers, L = 0.5 um | SP, SN | INP, INN | FT |
| M2, M4 | reference_triode | nfet_03v3_nvt, 3 fingers, L = 0.5 um | SP, SN | REFN, REFP | FT |
| M5, M6 | latch_n | nfet_01v8_lvt, 4 fingers, L = 0.35 um | LN, LP | LP, LN | SP, SN |
| M7, M8 | latch_p | pfet_01v8_lvt, 4 fingers, L = 0.35 um | LN, LP | LP, LN | VDD |
| M9, M10 | reset_p | pfet_01v8_lvt, 2 fingers, L = 0.35 um | LN, LP | LATCH | VDD |
| M11 | enable_n | nfet_01v8_lvt, 16 fingers, L = 0.35 um, the foot switch | FT | LATCH | VSS |
| M13 to M20 | gate_p, gate_n | lvt, 1 finger, L = 0.35 um | NAND latch on OUTP and OUTN, set by LN and LP | | |
| C1, C2 | branch_capacitor | cap_mim_m3_1, 20 fF | SP, SN | | VSS |

| Port | Direction | Connects |
|---|---|---|
| inp, inn | in | gates of M1 and M3 |
| refp, refn | in | gates of M4 and M2; the lower comparator takes them swapped |
| latch | in | high to decide, low to reset |
| outp, outn | out | the NAND latch, OUTP high when IN+ - IN- is past the threshold |
| vdd, vss | inout | supply and ground, and the bodies |

## Thresholds

The sizing finds each comparator's threshold as the differential input, about the input common mode of 0.70 V, at which the two sides' source conductances are equal. Each conductance is the tables' GDS of its device at its own Vgs and at a Vds of 10 mV, the triode nodes' voltage when the latch starts to decide, times its fingers. The balance takes the foot node FT at VSS, since the foot switch's drop is shared by all four devices and cancels in a linear balance. It holds both thresholds within 15% of 300 mV and of the right sign at tt, 27 C and at the 20 headroom points, and fails with a named error at the furthest. `artsize size comparator` at c50b78c printed:

| Point | Upper (mV) | Lower (mV) |
|---|---|---|
| tt, 27 C, 1.5 V | 308.7 | -308.7 |
| tt, 0 C, 1.4 V | 308.0 | -308.0 |
| tt, 0 C, 1.6 V | 308.0 | -308.0 |
| tt, 85 C, 1.4 V | 310.1 | -310.1 |
| tt, 85 C, 1.6 V | 310.1 | -310.1 |
| ss, 0 C, 1.4 V | 307.9 | -307.9 |
| ss, 0 C, 1.6 V | 307.9 | -307.9 |
| ss, 85 C, 1.4 V | 310.0 | -310.0 |
| ss, 85 C, 1.6 V | 310.0 | -310.0 |
| ff, 0 C, 1.4 V | 308.2 | -308.2 |
| ff, 0 C, 1.6 V | 308.2 | -308.2 |
| ff, 85 C, 1.4 V | 310.4 | -310.4 |
| ff, 85 C, 1.6 V | 310.4 | -310.4 |
| sf, 0 C, 1.4 V | 307.3 | -307.3 |
| sf, 0 C, 1.6 V | 307.3 | -307.3 |
| sf, 85 C, 1.4 V | 309.2 | -309.2 |
| sf, 85 C, 1.6 V | 309.2 | -309.2 |
| fs, 0 C, 1.4 V | 309.8 | -309.8 |
| fs, 0 C, 1.6 V | 309.8 | -309.8 |
| fs, 85 C, 1.4 V | 311.9 | -311.9 |
| fs, 85 C, 1.6 V | 311.9 | -311.9 |

This table holds the tool's static balance, which the drawn comparator does not follow at the stage's clock. There its threshold depends on the previous decision and on the supply, as the design review's findings 27 and 28 say. After a low decision, at 0 C and 1.6 V with the input fed through the 1 kOhm source, the upper threshold fails the 400 mV that the stage's redundancy allows, past which a D = 0 residue leaves the next stage's range, so the stage would lose codes there.

In the prediction the furthest from 300 mV is 311.9 mV, at fs, 85 C, both supplies. The supply does not enter the prediction, since its balance takes the triode devices' sources on VSS.

The case `tests/cases/comparator/lvt_triode.toml`, the triode devices in nfet_01v8_lvt, fails at 217.1 mV at tt, 0 C, 1.4 V, as the design review's finding 10 expects. A linear conductance gives exactly 3/8 of VREF in `tests/test_comparator.py`.

## Agreement with ngspice

`artsize agree comparator` (also `make agreement-comparator`, which `make test` runs) simulates both comparators on the schematic's netlist at tt, 27 C, 1.5 V, with the inputs from ideal sources about 0.70 V. For each it checks that the decision is OUTN at 70% and OUTP at 130% of the nominal threshold, then halves that window twelve times in one ngspice process, one strobe each, to 44 uV. Every decision must put more than half the supply between the outputs. Each strobe starts from a DC operating point with LATCH low, so the simulated threshold is a first decision from rest and not the threshold at 10 MS/s, where the previous decision enters. The prediction must be within 15% of 300 mV, 45 mV, of the simulated threshold and of the same sign. The run at 38dd007 printed:

| Comparator | Predicted (mV) | Simulated (mV) | Difference (mV) | Tolerance (mV) | Verdict |
|---|---|---|---|---|---|
| upper | 308.7 | 295.4 | +13.3 | 45.0 | ok |
| lower | -308.7 | -295.4 | -13.3 | 45.0 | ok |

The first drawing had an enable device in series between each latch device and its triode node in place of the foot switch, and there the same bisection gave 387.4 mV, 78.7 mV from the prediction. In copies of that netlist without the drawn diffusions (ad, as, pd and ps), the threshold came to 300.0 mV with the enable devices shorted, 360.1 mV with EP and EN pulled down during the reset, 354.2 mV with the enable devices at 16 fingers, and 280.6 mV with the one foot switch of the present circuit. We did not find what in the series devices moves the decision, and the foot switch keeps the triode devices' sources common to both sides.

The cases `tests/cases/agree/comparator_reference_three_fifths.toml` (the reference devices at 3/5 of the input devices' width) and `comparator_references_swapped.toml` (REF+ and REF- swapped) must fail the agreement against the same simulation, and do.

## Not built yet

The decision time from the latch's regeneration, the input-referred spread, the kickback onto a 1 kOhm source, the error budget of the design review's findings 13 and 19 at the 20 points with its failing cases, the strobe's stated lead, the bench of every corner and the layout. `signoff/pending` keeps `artsize:sizing:comparator` and `artsize:bench:comparator` open.
