Design review
=============

The plan has been reviewed four times. This file keeps one row for each finding,
numbered as in the shared design review, with the fix in the present plan and the
test or run that is to cover it.

The tests of findings 4 and 11 exist with the gm/ID tables, and those of findings 1, 3,
5, 16 and 17 and part of finding 2 with the OTA sizing and its agreement check, and that of
finding 14 with the power-up test of the bias, and the tables' and netlists' part of
findings 21 and 25 with the whole capacitance matrix and the drawn diffusions, and those
of findings 22 to 24 with the resize of the OTA and its fold step test. Every other
test or run belongs to
a later step of the plan's build order, and the pending row named beside it keeps it open
in ``signoff/pending``. The steps are 2 gm/ID tables, 3 OTA sizing, 4 comparator and
switch, 5 MDAC bench, 6 trim, 7 whole OTA layout and 8 views.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 3 32 7 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, step and pending row
   * - 1
     - A telescopic first stage with a PMOS input pair and VCMI at 0.45 V has no bias
       at fs and ff, 85 C or at fs, 0 C, and no single VCMI suits every corner. Its
       gain drops to 10 to 22 dB.
     - serious
     - A folded cascode with an nfet_01v8_lvt pair and VCMI at 0.95 V, which leaves
       the tail at least 0.23 V at fs, 0 C.
     - Written. ``artsize size ota`` solves every branch at the 20 points and fails
       under 100 mV of Vds - Vdsat. ``tests/cases/ota/telescopic_vcmi_045.toml``, a
       PMOS-input telescopic stage with VCMI at 0.45 V, must fail, and does: its PMOS
       cascode M6 has no room at all at tt, 27 C, 1.5 V, even with the cascode gate
       where M1 and M6 get equal margins
       (``tests/test_sizing.py::test_telescopic_stage_at_low_input_level_has_no_room``).
       The folded design keeps its tail 157 mV of margin at its worst point, fs, 85 C,
       1.6 V. Still to
       run: ``amp`` at all 28 points (steps 3 and 7, ``ota:spec:dc_gain*``).
   * - 2
     - The gain budget took gm/gds at a fixed Vds of 0.5 V. At the voltages the
       devices really get, pfet_01v8_lvt gives 8 to 13, so the OTA reaches 70 dB or
       less at ss and sf, 0 C.
     - serious
     - gm/gds and gmb are read at each device's own Vds and Vsb. The fold sources
       keep at least 0.3 V. The gain target is 80 dB typical and 74 dB worst.
     - In part. The sizing reads gm/gds and gmb at each device's own Vds and Vsb at
       every point, and a resizing with the fold sources' drop at 0.5 V instead of
       0.3 V moves M4's Vds, its gm/gds and the predicted gain
       (``tests/test_sizing.py::test_pmos_drop_moves_fold_sources_and_gain``). The
       predicted gain is 83.6 dB at its worst sign-off point, fs, 85 C, 1.4 V
       (``artsize size ota``). The per-device gm/gds row of the agreement check
       holds all 34 saturated devices within 25% of ngspice at tt, 27 C, 1.5 V,
       the worst M10 at +0.9% (``make agreement``, run of 2026-12-20;
       ``tests/test_agree.py::test_every_row_but_the_phase_margin_agrees``). Still
       to run: ``amp.gain_db`` at ss and sf, 0 C, 1.4 V (steps 3 and 7,
       ``ota:spec:dc_gain*``).
   * - 3
     - The unity-gain frequency derating left out the poly resistor's temperature
       coefficient and the MIM edge term, so a 130 MHz design gives 98 MHz at
       rc high, 85 C.
     - serious
     - 145 MHz typical target with a derating of 0.72.
     - Written. The sizing takes resistor and MIM corner values and temperature
       coefficients from the kit's model text (``artsize/passives.py``, checked against
       ngspice in ``tests/test_passives.py``), and its prediction at rc high, 85 C must
       exceed 100 MHz at every such point
       (``tests/test_sizing.py::test_unity_gain_frequency_at_rc_high_and_85_c``). Still
       to run: ``amp.ugf_mhz`` at ss_rc_high and ff_rc_high, 85 C (steps 3 and 7,
       ``ota:spec:unity_gain_frequency*``).
   * - 4
     - The native device's model bins stop at L = 0.908 um, and it carries 5 to
       23 uA/um at Vgs = 0, so a sweep from 0 V has no point at gm/ID of 8 or more
       at ff, 85 C. A failed table run could leave an old file in use.
     - serious
     - nvt lengths 0.5 to 0.9 um and Vgs from -0.6 V. A non-zero exit, an error line
       or a short count fails the build, and a lookup outside the table raises a
       named error.
     - Written. ``tests/test_tables.py`` holds the cases that must fail: an nvt
       table at L = 1 um (refused by the device table, and failed by ngspice when
       the refusal is bypassed), truncated and garbled outputs, and a failed build
       over an old table. ``tests/test_lookup.py`` raises the named error past
       each end of each axis. ``tests/test_design_review_tables.py`` finds gm/ID
       8 to 16 at every nvt length at ff, 85 C and ss, 0 C. The nvt model also
       steps at its 0.6 um bin edge, which lookups do not cross.
   * - 5
     - A CMFB pair sensing 0.70 V has no tail room: an lvt NMOS pair needs about
       0.71 V of Vgs at ss and fs, 0 C, and an lvt PMOS pair does not fit at 1.4 V.
     - serious
     - The CMFB pair is nfet_03v3_nvt.
     - Written. The design lists nfet_01v8_lvt and then nfet_03v3_nvt for the CMFB pair,
       and the sizing takes the native device because the lvt pair leaves its tail MC3
       below zero margin at fs, 85 C, 1.6 V
       (``tests/test_sizing.py::test_cmfb_pair_takes_native_device_after_lvt_fails``).
       ``tests/cases/ota/cmfb_lvt_pair.toml`` must fail and does
       (``test_lvt_cmfb_pair_leaves_its_tail_short``). Still to run:
       ``amp.cmfb_pm_deg`` at every point (steps 3 and 7, ``artsize:bench:cmfb_loop``,
       ``artsize:stretch:cmfb_phase_margin``).
   * - 6
     - Open loop in phase 1, the OTA rails on an offset above about 0.2 mV or on an
       over-range input, and phase 2 then needs about 48 ns of the 46 ns at
       ff, rc high, 0 C. Sign-off has no mismatch, so it cannot see this.
     - serious
     - The OTA outputs and the first-stage outputs are shorted in phase 1, so phase 2
       starts from zero differential output.
     - Our own ``mdac`` case with 3 mV of input offset, 1.1 then -0.9 of full scale,
       at ff_rc_high, 0 C and ss_rc_high, 1.4 V (step 5,
       ``artsize:bench:mdac_residue``).
   * - 7
     - Halving a second-stage device costs only 2.4 to 2.5 dB, so a fault entry
       expecting ``dc_gain`` to fail would itself fail while the design keeps its
       margin.
     - moderate
     - The fault is expected to fail lvs. Its gain is simulated and listed as a miss
       with its figure, and the margin stays.
     - ``signoff run`` with the patch, lvs failing, and ``signoff sim`` of ``amp`` on
       the faulted extraction at the lowest-gain point (step 7,
       ``artsize:fault:second_stage_halved``).
   * - 8
     - The trim margin sat on the residue error instead of the settling time. A
       unity-gain frequency 20% low, which agreement allows, gives 0.29% of full
       scale, and the lower-rate codes were never simulated.
     - moderate
     - A code is chosen when its predicted settling time is at most 0.75 of the
       phase at the lowest-current corner, and ``mdac`` runs for every trim row.
     - A trim case whose unity-gain frequency is 40% low (settling time 1.67 times
       the prediction, past the phase) must fail, and one 20% low must still pass,
       since the 0.75 rule covers it. One ``mdac`` run per trim row at
       ff_rc_high, 0 C (step 6, ``artsize:trim:table``).
   * - 9
     - Four separate benches meant 283 model loads, which put a two-core CI run
       over its time limit.
     - moderate
     - One ``amp`` deck with four fixtures, tables built only for what CI reads,
       and a time budget that counts model loads.
     - ``.ci/run`` prints each phase's time. Its run on a clean clone at commit
       5964b67, pinned to two cores with ``taskset -c 0,1``, took 621 s: install
       67 s, build 7 s, ``tables`` 298 s for 35 tables, and ``test`` 249 s, of which
       the sizes check took 8 s, pytest 219 s and sign-off 18 s. A timed run with the
       benches waits for steps 3 to 7 (the ``ota:spec:*`` rows).
   * - 10
     - lvt triode devices in the comparator do not divide by width. The reference
       device at 0.30 V is below its 0.53 V threshold while the inputs at
       0.7 +- 0.15 V have 20 to 320 mV of overdrive, and a 3/8 ratio trips at
       0.198 to 0.212 V instead of 0.300 V, 34% short.
     - serious
     - nfet_03v3_nvt triode devices at L = 0.5 um (0.31 V at the same points), and
       the threshold predicted from table conductances.
     - The ``comparator`` bench threshold at tt, ss and ff (step 4,
       ``artsize:bench:comparator``), and an agreement case with lvt triode
       devices that must fail (step 4, ``artsize:proof:agreement_comparator``).
   * - 11
     - The tables stopped at Vsb = 0.6 V, below where PMOS devices and the switches
       sit, and the lookup refuses to extrapolate, so sizing and the switch
       agreement could not run at tt.
     - serious
     - Vsb from 0 to 1.6 V, Vds in 10 mV steps up to 0.1 V, and CI building only
       what it reads in at most 10 minutes on two cores.
     - Written. ``tests/test_design_review_tables.py`` looks up a PMOS cascode at
       Vsb = 1.2 V and a switch at Vds = 20 mV and Vsb up to 1.25 V at tt.
       ``.ci/run`` times its ``tables`` phase.

Second review
-------------

The four findings were made by reading. We checked the arithmetic of each against the
plan's own numbers and simulated only finding 15, with the study deck below. None of
the four parts exists yet, so each rule is written as a requirement on the part.

.. list-table::
   :header-rows: 1
   :widths: 20 40 14 26

   * - Finding
     - Does it hold for the plan?
     - Status
     - Rule for the part
   * - 12. The ``mdac`` bench starts each phase 2 with its 2 pF load at the 0.70 V
       reset. The real load, the next stage's Cs and Cf, still holds its last sample:
       after a full-scale sample it sits at 1.10 V on one side, and a residue of
       the opposite full scale then moves it 0.8 V instead of 0.4 V.
     - In part. The gap in the bench is real. The load brings 2 pF x 0.4 V = 0.8 pC
       more per side. At the lowest-current corner the class-A output stage pulls
       up with about 0.77 x 190 uA = 146 uA, so slewing takes 5.5 ns longer (the
       finding's 5 ns holds). The same current into CL + (1 - beta) Cf + Cc = 3.1 pF
       gives 8.6 ns for 0.4 V, close to the plan's 8 ns. The first charge share is
       nearer 2/2.6 than 2/3.1, about 0.30 V and not 0.26 V: the flipped Cf is in
       series with Cs and
       the OTA input, so it adds (1 - beta) Cf = 0.54 pF, and Cc ends on the
       high-impedance first-stage output. The fourfold error growth is wrong for
       this plan. The budget uses 28 + 8 = 36 ns of the 46 ns phase, so 5.5 ns more
       still leaves the 8.3 time constants of linear settling. It does cut the
       spare time from 10 ns to about 4.5 ns, and at the trim rule's corner
       (ff, rc high, 0 C, tau about 3.0 ns by the plan's scaling) the prediction
       grows from 33 ns to 38.6 ns, over the 34.5 ns (0.75 of the phase) that the
       10 MS/s trim row allows. Arithmetic only, nothing simulated.
     - Not built. MDAC bench, step 5 (``artsize:bench:mdac_residue``,
       ``ota:spec:residue_error*``), and trim, step 6 (``artsize:trim:table``).
     - The bench drives each OTA output into a switched copy of the next stage's
       Cs and Cf (1 pF each), joined only in phase 2 and precharged in phase 1 to
       the opposite full scale of the coming residue (1.10 V on the side that must
       fall, 0.30 V on the side that must rise). The settling and trim predictions budget
       slewing for that 0.8 V swing of the load.
   * - 13. Comparator errors that each pass their own check add up past the 100 mV
       of redundancy, and the comparator's lead on the sampling edge has no limit.
     - Yes, and it is understated. 0.30 V x 1.15 = 0.345 V, plus 60 mV of 3 sigma
       spread gives 0.405 V, and D = 0 there leaves a residue of 0.81 V, past the
       next stage's 0.80 V. A full-scale 5 MHz input moves
       0.8 V x 2 pi x 5 MHz x cos(asin(0.3/0.8)) = 23.3 mV/ns at 0.30 V, so a
       0.31 V threshold with 60 mV of spread leaves (100 - 10 - 60)/23.3 = 1.3 ns
       of lead. In fact nothing bounds the mean threshold: the agreement tolerance
       compares prediction with simulation at tt only, and the spread rows are
       stretch rows about the mean. Thresholds at +-1/4 VREF keep the residue
       2 Vin - D VREF, since any threshold between 0 and 1/2 VREF does (section
       II-C of "A 10-bit 40MS/s Pipelined ADC in a 0.13 µm CMOS Process"), and
       give 200 mV of margin. They give up the smaller capacitor-mismatch error
       that the same section credits to +-3/8, the smaller reference devices
       mismatch more, and with native triode devices a 1/4 width ratio only
       approximates 0.20 V (3/8 gives 0.31 V), so the tool still sets the ratio
       from table conductances.
     - Not built. Comparator, step 4 (``artsize:sizing:comparator``,
       ``artsize:bench:comparator``, ``artsize:stretch:comparator_spread``).
       Comparator timing, step 5 (``artsize:schematic:mdac``).
     - The comparator has a written error budget that closes inside the
       redundancy at every one of the 20 points: the mean threshold's distance
       from nominal, plus the 3 sigma spread, plus 23 mV/ns times the largest
       difference between the comparator's lead and the MDAC's sampling delay in
       either direction (finding 19), plus kickback. The ``comparator`` bench
       prints the threshold at every corner, the clocking states its largest
       lead, and a budget case with a lead past it must fail. Whether that is +-3/8 with a tight mean and lead or +-1/4 is chosen
       with the sizing.
   * - 14. No bench powers the OTA up, so a beta-multiplier reference that stays in
       its zero-current state can pass whenever the operating-point solver lands
       in the conducting state.
     - Yes. Every planned bench (``amp``, ``mdac``, ``offset``, ``comparator``,
       ``switch``) starts from a DC operating point, and the zero-current state is
       an equally valid DC solution. Which one the solver finds depends on its
       starting point and says nothing about the chip. A start-up branch that
       never turns off could show only as a little more current, inside the rows'
       margins. Nothing simulated.
     - Written. ``artsize powerup`` (``make powerup``) ramps the whole OTA
       schematic from 0 V with every node discharged at all 80 cases, and all 80
       pass: the reference is within 1% and the output common mode within 5 mV
       of the operating point 0.05 us after the 1 us ramp at most, and the
       injector carries at most 8.4e-6 of the reference. CI runs 32 of them
       (``make powerup-ci``). The start-up devices are nfet_01v8_lvt
       (``tests/test_powerup.py::test_start_up_relies_on_no_native_device``), and
       the planted fault ``startup_branch_removed``, the injector drained to
       ground, fails 16 of the 32 CI cases. ``design/ota/README.md`` holds the
       table.
     - The bias has our own power-up test, outside sign-off. VDD ramps from 0 V
       with every node discharged, in about 1 us and in 1 ms, to 1.4 and 1.6 V, at the five
       processes, 0 and 85 C, rc high and low. The reference current and output
       common mode reach their operating-point values within a tolerance and time
       that the test states, and the start-up branch current then falls below a
       stated fraction. The start-up turn-off relies on no native device.
   * - 15. The ``switch_spur`` row has no ``at`` list, so it runs only at the seven
       corners' own temperature and supply, and 0 C at 1.4 V is never run, though
       there the transmission gate has only 0.70 V of gate drive at mid-range.
       -70 dBc into 1 pF at 5 MHz allows about 40 Ohm of on-resistance variation.
     - Yes, and it is understated. The seven corners leave out 0 C at 1.4 V (ff is
       at 1.6 V). The 40 Ohm follows from the formula below (40.3 Ohm). In the
       study gate (364 Ohm at tt, 27 C, 1.5 V) ss, 0 C, 1.4 V is the worst point:
       1106 Ohm at most and 986 Ohm of spread, 1.9 and 2.4 times the worst 85 C
       point, and a spur near -42 dBc against -50 dBc. But a gate of a few hundred
       ohms misses -70 dBc at every point, by about 12 dB at tt, 27 C, 1.5 V
       (tracked). At L = 0.35 um it would need about 24 times the study widths at
       ss, 0 C, some 500 um2 of gate or roughly 4 pF at the model's 4.15 nm oxide,
       so the finding's fallback, a bootstrapped switch, is the likely part. All
       figures are from the study run below.
     - Not built. Switch, step 4 (``artsize:sizing:tgate``,
       ``artsize:bench:switch_fft``, ``artsize:stretch:switch_spur``).
     - The input sampling switch is sized on its on-resistance spread over the
       signal range, at most 40 Ohm at the worst of the 20 process,
       temperature and supply points, not on its time constant. Our own tests run
       the ``switch`` bench at those 20 points against -70 dBc. A bootstrapped
       input switch is built beside the transmission gate, as the part expected to
       meet the stretch row, and keeps every terminal difference within VDD.

Third review
------------

One reviewer read the changed and unbuilt parts and ran short single-device decks at
one corner each. We have not rerun those decks.

.. list-table::
   :header-rows: 1
   :widths: 3 32 7 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, step and pending row
   * - 16
     - A native CMFB pair sensing 0.70 V has its sources at 0.70 to 0.91 V, and a
       mirror load holds its drains at 0.58 V at sf, 0 C, 1.4 V, below the
       sources. The headroom rule waived native devices, so the tool would pass it.
     - serious
     - Native devices are checked like every other device. The pair works into
       PMOS current-source loads and folds into an NMOS diode that sets M10 and
       M11.
     - Written. ``tests/cases/ota/cmfb_native_mirror.toml`` must fail and does
       (``tests/test_sizing.py::test_native_cmfb_pair_under_mirror_load_is_short``):
       MC1 keeps too little Vds - Vdsat at sf, 0 C, 1.4 V. In our sizing the pair runs
       at a positive Vgs there, so its drains stay just above its sources rather than
       falling below them, and the case fails on the margin.
   * - 17
     - With the 0.8 V load swing the trim corner needs 25 + 8.5 + 5.5 = 39 ns
       against 34.5 ns at full current, so no code qualifies at 10 MS/s.
     - serious
     - About 18% more current at the 10 MS/s code (about 1.06 mA at the worst
       corner), and the trim step fails with a named error when no code
       qualifies.
     - In part. The sizing predicts the settling at full current as linear settling to
       0.025% plus slewing from the reset plus the load's 0.8 V, at every sign-off point
       and at ff, rc high, 0 C, and raises its unity-gain frequency target until the
       slowest is at most 0.75 of the 46 ns phase. In our bias the current is least at
       ss, rc high, 0 C, 1.4 V, not at the plan's ff corner, and the target went up by
       28%, which puts the typical current at 0.725 mA and the worst at 1.10 mA
       (``artsize size ota`` prints each part, and
       ``tests/test_sizing.py::test_settling_at_trim_corner`` holds the rule at both).
       Still to build: a trim case with no qualifying code, which must fail, and
       ``mdac`` at each trim row (step 6, ``artsize:trim:table``).
   * - 18
     - A single switch holding 1 pF counts its own channel charge, which
       bottom-plate sampling keeps out, so no gate width passes the bench.
     - moderate
     - The ``switch`` bench is the MDAC's sampling network, with the top-plate
       switch opening first.
     - Not built. The ``switch`` bench with a top-plate switch, its pedestal checked
       apart (step 4, ``artsize:bench:switch_fft``).
   * - 19
     - The comparator budget counted only the comparator's lead. The MDAC holds
       the input about 1.24 ns late at ss, 0 C, 1.4 V, so a comparator strobed on
       the edge errs by 29 mV, and with the other terms the total passes 100 mV.
     - moderate
     - The budget takes 23.3 mV/ns times the largest difference of lead and MDAC
       delay over the 20 points, in both directions.
     - Not built. A budget case with zero lead and study-size switches, which must
       fail (step 4, ``artsize:bench:comparator``).
   * - 20
     - 80 power-up processes, 20 ``switch`` points and 6 ``mdac`` cases were not in
       the CI time table, and with model loads of 11.5 to 13 s they would take
       the two-core run past 60 minutes.
     - moderate
     - Our own tests run each process and rc corner's temperatures, supplies and
       ramps in one ngspice process, and the time table counts them.
     - In part. ``.ci/run`` prints each phase's time, including the sizes check
       and the power-up subset, and a run pinned to two cores is recorded for
       each step. The power-up test runs each process and rc corner's eight
       cases in one ngspice process, so its 80 cases take 10 model loads, and the
       CI subset of 32 cases in 8 processes took 29 s pinned to two cores. The
       ``switch`` and ``mdac`` runs are not built yet (steps 4 and 5,
       ``artsize:bench:switch_fft``, ``artsize:bench:mdac_residue``).

Fourth review
-------------

The sized OTA was simulated at transistor level from its committed sizes, by a netlist
built apart from the project's code, and one reviewer then read the changed plan and ran
short decks on the same sizes. We have not rerun those decks, but our own agreement check
on our netlist gives the same phase margin at tt (67.1 deg against 67.0 deg) with the
model's default junctions. The fix of finding 21 came in two parts, the data and the
prediction, and the resize follows it.

.. list-table::
   :header-rows: 1
   :widths: 3 32 7 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, step and pending row
   * - 21
     - The predicted phase margin is 10 to 11 deg high at every point (77.0
       against 67.0 deg at tt, 66.4 against 55.8 deg at ss, rc low, 85 C, 1.4 V),
       and 51.8 deg with drawn diffusions at that point, under the 60 deg row.
       The tables keep only cgs, cgd and cdd, while BSIM4's matrix is not
       symmetric (cdg -12.2 fF against cgd -0.03 fF for 15 um at 0.7 V), and no
       table or netlist carries the diffusion geometry.
     - serious
     - Tables hold the whole capacitance matrix and the junctions at drawn
       geometry, netlists carry ad, as, pd and ps, and the prediction is a nodal
       solve with four-terminal device models.
     - The data is written. Every table point holds BSIM4's whole matrix with
       the overlaps and capbd and capbs of one finger at the drawn diffusion.
       ``tests/test_tables.py`` holds one point of each device to what ngspice
       prints (``test_table_point_is_what_ngspice_prints``), every stored
       matrix to zero row and column sums (``test_stored_matrix_conserves_charge``),
       and the sense of cdg and cgd at the point above, where the swapped pair
       fails (``test_sense_of_cdg_and_cgd``). Every netlist line carries the
       drawn diffusion (``tests/test_netlist.py``), and the drawn input pair's
       extraction agrees with it (``tests/test_extracted.py``). The prediction
       is now a nodal solve with every device's four-terminal matrices and
       junctions. ``tests/test_predict.py`` holds it to an ngspice AC run of the
       same network written entry by entry, ``tests/test_agree.py::test_phase_margin_agrees``
       to the transistor netlist at tt (60.8 deg both), and ``make
       agreement-corners`` at 0159882 to ngspice at all 28 points, within 1.0
       deg everywhere (largest at ff, rc low, 85 C, 1.6 V). The planted
       ``reciprocal_capacitances`` fault puts it 16 deg high at tt and fails the
       row.
   * - 22
     - A typical target of 70 deg with an 11.3 deg spread leaves 59 deg at the
       worst point before any wiring.
     - serious
     - At least 63 deg at the worst point before extraction, about 74 deg typical.
     - Written. The resized OTA (design/ota/README.md, "Phase margin") holds
       66.0 deg simulated at its worst point, ss, rc low, 85 C, 1.4 V, and 76.1
       deg at tt, on the schematic netlist with drawn diffusions. ``make
       agreement-corners`` holds the simulated phase margin to 63 deg at all 28
       points and printed that least at ac3b8e3, with the prediction within 0.9
       deg everywhere. ``tests/test_agree.py::test_phase_margin_before_extraction_at_its_limit``
       and its neighbours hold that check just past 63 deg, in either order and
       with a nan. After extraction the row waits for the amp bench at 28
       points (step 4, ``ota:spec:phase_margin*``, ``artsize:bench:loop_probe``).
   * - 23
     - Cutting the crossover for phase margin takes the slow point (ss, rc high,
       0 C, 1.4 V) to 87 to 94 MHz and about 40 ns of settling, since the rc
       corners put 1.6 times more crossover at the phase-margin point than at the
       slow point.
     - serious
     - No trade. The fold-node pole is held at least three times above the
       crossover at the worst point by shorter fold sources and cascodes (both at
       0.5 um recover 11 to 14 deg), and the cascode's replica diode gets a length
       that keeps its margin.
     - Written. The sizing fails when the fold node's pole, the PMOS cascode's gm
       over every capacitance on the node, is under 3 times the loop crossover at
       any sign-off point. The design holds 4.35 times at worst, with the PMOS
       cascodes at gm/ID 11 and L = 0.5 um and their replica diode in a group of
       its own at L = 1 um, where it keeps 189 mV. The unity-gain frequency target
       did not fall, and the slow point keeps 118.7 MHz simulated.
       ``tests/cases/ota/slow_fold_node.toml`` (cascodes at gm/ID 14 and L = 1
       um) must fail at 2.19 times
       (``tests/test_sizing.py::test_old_fold_and_cascodes_fail_the_fold_pole_rule``),
       and the estimate is held to a hand sum of the node's capacitances
       (``test_design_holds_fold_pole_and_cascode_rules``). The amp bench at
       28 points waits for step 4 (``ota:spec:phase_margin*``).
   * - 24
     - With a fold ratio of 0.75 the fold sources carry less than the tail, so a
       0.5 V step turns the PMOS cascode off (fold node 1.20 V to 0.47 V at tt)
       and recovery costs about 2 ns that the settling rule does not count.
     - serious
     - Fold ratio at least 1.2, and the settling rule slews with the smaller of
       the tail and the cascode current.
     - Written. The fold ratio is 1.35, and the sizing fails when a cascode
       carries under 1.2 times its input device's current at any point (least
       1.290 at sf, 0 C, 1.6 V); ``tests/cases/ota/fold_ratio_075.toml`` must
       fail at 0.687 times
       (``tests/test_sizing.py::test_old_fold_ratio_fails_the_cascode_rule``).
       The settling rule slews Cc on each side with the smaller of the input
       device's and the cascode's current
       (``tests/test_predict.py::test_reset_slewing_takes_the_first_stage_when_it_is_longer``).
       ``make step`` steps the schematic's input by 0.5 V, rising and falling,
       at tt and at ss, 0 C, 1.4 V, and each cascode must keep 0.10 of its
       current: at ac3b8e3 the least was 0.114, and its settling was within 30%
       of the sizing's. The same step on the first fold ratio's sizes turns each
       starved cascode off and must fail
       (``tests/test_step.py::test_old_fold_ratio_lets_a_cascode_turn_off``).
       The ``mdac`` bench waits for step 5 (``artsize:bench:mdac_residue``).
   * - 25
     - The kit sets ``.option scale=1.0u``, so ad and as written with SI suffixes
       scale to nothing and the junctions vanish silently, in the tables and the
       netlists alike, which the agreement check would not notice.
     - moderate
     - Bare numbers in um and um2.
     - Written. Every table deck, netlist and agreement netlist is checked for
       bare numbers of the drawn geometry, and a case with SI-unit diffusions
       fails in each: ``tests/cases/tables/si_diffusion.spice``
       (``tests/test_tables.py::test_build_refuses_si_diffusions_before_ngspice``),
       ``tests/cases/netlist/si_diffusion.spice``
       (``tests/test_netlist.py::test_netlist_with_si_diffusions_is_refused``) and
       the OTA's netlist with SI units
       (``tests/test_agree.py::test_netlist_with_si_diffusions_fails``).
   * - 26
     - In the closed capacitive loop the output common mode returns to the input
       pair through Cf / (Cf + Cs), and the tail's output conductance makes that a
       positive loop, so a return ratio taken in the CMFB path alone reads -31 at
       DC with its phase at 180 deg while the whole common-mode loop is stable.
     - moderate
     - The CMFB figure comes from a method that sees every common-mode loop: a
       return ratio at a point that all of them pass, or the overshoot of a
       common-mode step in the closed loop.
     - In part. The prediction steps VCMO in the closed loop (9.3% overshoot at
       tt, 20.9% at worst, ss, rc low, 85 C, 1.6 V), and
       ``tests/test_predict.py::test_common_mode_step_against_the_netlist`` holds
       it to ngspice on the netlist at tt (11.0%). The amp bench's CMFB fixture
       waits for step 4 (``artsize:bench:cmfb_loop``).

Switch on-resistance study
--------------------------

``benches/study/tgate_ron_cold.sp`` holds a transmission gate of nfet_01v8_lvt
(4 x 5 um) and pfet_01v8_lvt (8 x 5 um), both at L = 0.35 um, with the bodies at VSS
and VDD and no dummies. It sweeps the on-resistance from 0.25 to 1.25 V with 1 mV
across the gate. A second fixture drives the same gate on each side with a full-scale
differential 5 MHz sine (0.70 +- 0.4 V per side) into 1 pF and takes the third and
fifth harmonics of the tracked voltage over five periods. It is a study, not a
sign-off bench: there is no hold switch, top-plate switch or clock.

We estimate the spur with the first-order formula for a track-and-hold whose
on-resistance varies by dR over a full-scale input into C:

    HD3 = 2 pi fin C dR / 4, with fin = 5 MHz, C = 1 pF and dR taken over 0.30 to
    1.10 V, the signal range of one side.

So -70 dBc needs dR of at most 40 Ohm. The figures come from this command, run from
the repository root with ``PDK_ROOT`` set, one ngspice process per process corner:

.. code-block:: sh

   for corner in tt ss ff sf fs; do
     sed "s/ tt\$/ $corner/" benches/study/tgate_ron_cold.sp | ngspice -b
   done 2>&1 | grep -E '^(ron|spur|hd)'

.. list-table:: ``tgate_ron_cold.sp``, the command above (Ohm, dBc)
   :header-rows: 1

   * - Process, temperature, supply
     - ron_max_ohm
     - ron_spread_ohm (0.25 to 1.25 V)
     - ron_spread_signal_ohm (0.30 to 1.10 V)
     - spur_estimate_dbc
     - hd3_track_dbc
   * - tt, 0 C, 1.4 V
     - 554
     - 445
     - 433
     - -49.4
     - -49.1
   * - tt, 85 C, 1.4 V
     - 402
     - 253
     - 239
     - -54.5
     - -54.3
   * - ss, 0 C, 1.4 V
     - 1106
     - 986
     - 973
     - -42.3
     - -42.8
   * - ss, 85 C, 1.4 V
     - 571
     - 409
     - 393
     - -50.2
     - -49.6
   * - ff, 0 C, 1.4 V
     - 361
     - 260
     - 251
     - -54.1
     - -54.1
   * - ff, 85 C, 1.4 V
     - 311
     - 175
     - 164
     - -57.8
     - -58.4
   * - sf, 0 C, 1.4 V
     - 951
     - 849
     - 839
     - -43.6
     - -46.1
   * - sf, 85 C, 1.4 V
     - 510
     - 370
     - 358
     - -51.0
     - -52.6
   * - fs, 0 C, 1.4 V
     - 407
     - 288
     - 275
     - -53.3
     - -52.1
   * - fs, 85 C, 1.4 V
     - 345
     - 188
     - 176
     - -57.2
     - -56.0
   * - tt, 27 C, 1.5 V
     - 364
     - 257
     - 249
     - -54.2
     - -57.6

At every process the cold point is the worst, and at 1.4 V the tracked third
harmonic agrees with the formula within 2.5 dB. At 27 C and 1.5 V the formula is 1.4
to 8.1 dB pessimistic. The resistance peak sits at 0.80 to 0.86 V there (ngspice's
``meas`` lines of the same run, which the grep drops), off the 0.70 V mid-scale, so
more of the spread is odd about mid-scale and cancels between the two sides. The
fifth harmonic also matters when cold, -48.2 dBc at ss, 0 C, 1.4 V
(``hd5_track_dbc``). For comparison, section III-B of "A 10-bit 40MS/s Pipelined ADC
in a 0.13 µm CMOS Process" reaches -68 to -77 dB at 20 MHz with 33 Ohm switches that
vary by 12 to 3 Ohm.
