# Switch on-resistance study

This folder holds the study deck behind design review finding 15, which shows how a transmission-gate input switch behaves at 0 C and 1.4 V before the switch is sized.

`tgate_ron_cold.sp` holds a transmission gate of nfet_01v8_lvt (4 x 5 um) and pfet_01v8_lvt (8 x 5 um), both at L = 0.35 um, with the bodies at VSS and VDD and no dummies. It sweeps the on-resistance from 0.25 to 1.25 V with 1 mV across the gate. A second fixture drives the same gate on each side with a full-scale differential 5 MHz sine (0.70 +- 0.4 V per side) into 1 pF and takes the third and fifth harmonics of the tracked voltage over five periods. It is a study, not a sign-off bench: there is no hold switch, top-plate switch or clock.

We estimate the spur with the first-order formula for a track-and-hold whose on-resistance varies by dR over a full-scale input into C:

    HD3 = 2 pi fin C dR / 4, with fin = 5 MHz, C = 1 pF and dR taken over 0.30 to
    1.10 V, the signal range of one side.

So -70 dBc needs dR of at most 40 Ohm (40.3 Ohm). The figures come from this command, run from the repository root with `PDK_ROOT` set, one ngspice process per process corner:

```sh
for corner in tt ss ff sf fs; do
  sed "s/ tt\$/ $corner/" benches/study/tgate_ron_cold.sp | ngspice -b
done 2>&1 | grep -E '^(ron|spur|hd)'
```

It printed these figures, in Ohm and dBc.

| Process, temperature, supply | ron_max_ohm | ron_spread_ohm (0.25 to 1.25 V) | ron_spread_signal_ohm (0.30 to 1.10 V) | spur_estimate_dbc | hd3_track_dbc |
|---|---|---|---|---|---|
| tt, 0 C, 1.4 V | 554 | 445 | 433 | -49.4 | -49.1 |
| tt, 85 C, 1.4 V | 402 | 253 | 239 | -54.5 | -54.3 |
| ss, 0 C, 1.4 V | 1106 | 986 | 973 | -42.3 | -42.8 |
| ss, 85 C, 1.4 V | 571 | 409 | 393 | -50.2 | -49.6 |
| ff, 0 C, 1.4 V | 361 | 260 | 251 | -54.1 | -54.1 |
| ff, 85 C, 1.4 V | 311 | 175 | 164 | -57.8 | -58.4 |
| sf, 0 C, 1.4 V | 951 | 849 | 839 | -43.6 | -46.1 |
| sf, 85 C, 1.4 V | 510 | 370 | 358 | -51.0 | -52.6 |
| fs, 0 C, 1.4 V | 407 | 288 | 275 | -53.3 | -52.1 |
| fs, 85 C, 1.4 V | 345 | 188 | 176 | -57.2 | -56.0 |
| tt, 27 C, 1.5 V | 364 | 257 | 249 | -54.2 | -57.6 |

At every process the cold point is the worst, and at 1.4 V the tracked third harmonic agrees with the formula within 2.5 dB. At 27 C and 1.5 V the formula is 1.4 to 8.1 dB pessimistic. The resistance peak sits at 0.80 to 0.86 V there (ngspice's `meas` lines of the same run, which the grep drops), off the 0.70 V mid-scale, so more of the spread is odd about mid-scale and cancels between the two sides. The fifth harmonic also matters when cold, -48.2 dBc at ss, 0 C, 1.4 V (`hd5_track_dbc`). For comparison, section III-B of "A 10-bit 40MS/s Pipelined ADC in a 0.13 µm CMOS Process" reaches -68 to -77 dB at 20 MHz with 33 Ohm switches that vary by 12 to 3 Ohm.

## What it means for the switch

The seven sign-off corners leave out 0 C at 1.4 V (ff is at 1.6 V), and there the study gate is at its worst. At ss, 0 C, 1.4 V it has 1106 Ohm at most and 986 Ohm of spread, 1.9 and 2.4 times the worst 85 C point, and a spur near -42 dBc against -50 dBc. But a gate of a few hundred ohms misses -70 dBc at every point, by about 12 dB at tt, 27 C, 1.5 V (tracked). At L = 0.35 um it would need about 24 times the study widths at ss, 0 C, some 500 um2 of gate or roughly 4 pF at the model's 4.15 nm oxide, so the finding's fallback, a bootstrapped switch, is the likely part. All these figures are from the run above. `doc/design_review.rst` keeps the finding's row.
