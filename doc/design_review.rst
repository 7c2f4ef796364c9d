Design review
=============

The plan has been reviewed four times. This file keeps one row for each finding, numbered as
in the shared design review, with the fix in the present plan and the test or run that covers
it. The shared review and ``design/ota/README.md`` hold the arithmetic and the tables behind
the figures.

Of the plan's build order (1 first cells, 2 gm/ID tables, 3 OTA sizing with its schematic,
``amp`` and ``offset`` benches and agreement check, 4 comparator and switch, 5 MDAC bench,
6 trim, 7 whole OTA layout, 8 views), steps 1 and 2 exist, and step 3 but for its two benches.
The power-up test of the bias and the fold step test exist too. Every other test or run is
written "Not built", with the row of ``signoff/pending`` that keeps it open.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 3 30 7 28 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A telescopic first stage with a PMOS input pair and VCMI at 0.45 V has no bias at several
       corners, and no single VCMI suits them all, so its gain drops to 10 to 22 dB.
     - serious
     - A folded cascode with an nfet_01v8_lvt pair and VCMI at 0.95 V, and a headroom check at the
       20 points that fails under 100 mV of Vds - Vdsat.
     - ``tests/test_sizing.py::test_telescopic_stage_at_low_input_level_has_no_room`` (no room for
       M6 at tt even with its gate set for equal margins). ``artsize size ota`` at ac3b8e3: the tail
       keeps 185 mV at worst, fs, 85 C, 1.6 V. Not built: ``amp`` at all 28 points
       (``ota:spec:dc_gain*``).
   * - 2
     - The gain budget took gm/gds at a fixed Vds of 0.5 V, where pfet_01v8_lvt gives 8 to 13 at its
       real voltages, so the OTA reaches 70 dB or less at ss and sf, 0 C.
     - serious
     - gm/gds and gmb at each device's own Vds and Vsb, at least 0.3 V on the fold sources, and a
       gain target of 80 dB typical and 74 dB worst.
     - In part. ``tests/test_sizing.py::test_pmos_drop_moves_fold_sources_and_gain`` and
       ``tests/test_agree.py::test_every_row_but_the_phase_margin_agrees``. ``make agreement`` at
       ac3b8e3: gm/gds of all 34 saturated devices within 25%, worst MC1 at +0.4%.
       ``artsize size ota`` at ac3b8e3: 79.405 dB at worst, fs, 85 C, 1.4 V. Not built:
       ``amp.gain_db`` at ss and sf, 0 C, 1.4 V (``ota:spec:dc_gain*``).
   * - 3
     - The unity-gain frequency derating left out the poly resistor's temperature coefficient and
       the MIM edge term, so a 130 MHz design gives 98 MHz at rc high, 85 C.
     - serious
     - A 145 MHz typical target with a derating of 0.72, and the kit's resistor and MIM corners and
       temperature coefficients (``artsize/passives.py``).
     - ``tests/test_sizing.py::test_unity_gain_frequency_at_rc_high_and_85_c`` (over 100 MHz at
       every such point) and ``tests/test_passives.py::test_agrees_with_ngspice``. Not built:
       ``amp.ugf_mhz`` at ss_rc_high and ff_rc_high, 85 C (``ota:spec:unity_gain_frequency*``).
   * - 4
     - The native device's model bins stop at L = 0.908 um, and a sweep from 0 V has no gm/ID of 8
       or more at ff, 85 C. A failed table run could leave an old file in use.
     - serious
     - nvt lengths 0.5 to 0.9 um and Vgs from -0.6 V. A non-zero exit, an error line or a short
       count fails the build, and a lookup outside the table raises a named error.
     - ``tests/test_tables.py::test_native_at_one_micron_is_refused_before_ngspice``,
       ``tests/test_tables.py::test_native_at_one_micron_fails_in_ngspice``,
       ``tests/test_tables.py::test_garbled_sweep_file_fails``,
       ``tests/test_tables.py::test_failed_ngspice_run_removes_older_table``,
       ``tests/test_lookup.py::test_axis_ends`` and
       ``tests/test_design_review_tables.py::test_native_device_spans_gm_id_8_to_16``. Lookups do
       not cross the nvt model's step at its 0.6 um bin edge
       (``tests/test_lookup.py::test_native_gap_between_bins``).
   * - 5
     - A CMFB pair sensing 0.70 V has no tail room, as an lvt NMOS pair needs about 0.71 V of Vgs at
       ss and fs, 0 C, and an lvt PMOS pair does not fit at 1.4 V.
     - serious
     - The CMFB pair is nfet_03v3_nvt.
     - ``tests/test_sizing.py::test_cmfb_pair_takes_native_device_after_lvt_fails`` and
       ``tests/test_sizing.py::test_lvt_cmfb_pair_leaves_its_tail_short`` (MC3 under zero margin at
       fs, 85 C, 1.6 V). Not built: ``amp.cmfb_pm_deg`` at every point (``artsize:bench:cmfb_loop``,
       ``artsize:stretch:cmfb_phase_margin``).
   * - 6
     - Open loop in phase 1, the OTA rails on an offset above about 0.2 mV or an over-range input,
       and phase 2 then needs about 48 ns of the 46 ns at ff, rc high, 0 C, which sign-off without
       mismatch cannot see.
     - serious
     - The OTA outputs and the first-stage outputs are shorted in phase 1, so phase 2 starts from
       zero differential output.
     - Not built: our own ``mdac`` case with 3 mV of input offset, 1.1 then -0.9 of full scale, at
       ff_rc_high, 0 C and ss_rc_high, 1.4 V (``artsize:bench:mdac_residue``).
   * - 7
     - Halving a second-stage device costs only 2.4 to 2.5 dB, so a fault entry expecting
       ``dc_gain`` to fail would itself fail.
     - moderate
     - The fault is expected to fail lvs, and its gain is listed as a miss with its figure.
     - Not built: ``signoff run`` with the patch, lvs failing, and ``signoff sim`` of ``amp`` on the
       faulted extraction at the lowest-gain point (``artsize:fault:second_stage_halved``).
   * - 8
     - The trim margin sat on the residue error, so a unity-gain frequency 20% low gives 0.29% of
       full scale, and the lower-rate codes were never simulated.
     - moderate
     - A code qualifies when its predicted settling is at most 0.75 of the phase at the
       lowest-current corner, and ``mdac`` runs for every trim row.
     - Not built: a trim case 40% low in unity-gain frequency, which must fail, one 20% low, which
       must pass, and ``mdac`` per trim row at ff_rc_high, 0 C (``artsize:trim:table``).
   * - 9
     - Four separate benches meant 283 model loads, over the two-core CI time limit.
     - moderate
     - One ``amp`` deck with four fixtures, tables only for what CI reads, and a time budget that
       counts model loads.
     - ``.ci/run`` on a clean clone at 5964b67, pinned to two cores with ``taskset -c 0,1``: 621 s,
       with install 67 s, build 7 s, ``tables`` 298 s for 35 tables and ``test`` 249 s (sizes check
       8 s, pytest 219 s, sign-off 18 s). Not built: a timed run with the benches
       (``ota:spec:dc_gain*`` and the other specification rows).
   * - 10
     - lvt triode devices in the comparator do not divide by width, so a 3/8 ratio trips at 0.198 to
       0.212 V instead of 0.300 V.
     - serious
     - nfet_03v3_nvt triode devices at L = 0.5 um (0.31 V at the same points), and the threshold
       predicted from table conductances.
     - ``tests/test_comparator.py::test_lvt_triodes_miss_the_threshold`` (217.1 mV, past 15%) and
       ``test_native_triodes_hold_the_threshold_at_every_point`` (307 to 312 mV at tt and the 20
       points). ``make agreement-comparator`` at 38dd007: 295.4 mV simulated at tt against 308.7
       mV predicted. Not built: the ``comparator`` bench at every corner
       (``artsize:bench:comparator``).
   * - 11
     - The tables stopped at Vsb = 0.6 V, below where PMOS devices and the switches sit, so sizing
       and the switch agreement could not run at tt.
     - serious
     - Vsb from 0 to 1.6 V, Vds in 10 mV steps up to 0.1 V, and CI building only what it reads in at
       most 10 minutes on two cores.
     - ``tests/test_design_review_tables.py::test_pmos_cascode_with_well_at_supply`` (Vsb = 1.2 V)
       and ``tests/test_design_review_tables.py::test_switch_in_triode_at_20_mv`` (Vsb up to
       1.25 V). ``.ci/run`` times its ``tables`` phase.

Second review
-------------

The four findings were made by reading. We checked the arithmetic of each against the plan's
own numbers and simulated only finding 15, with the study deck
``benches/study/tgate_ron_cold.sp``, whose command and figures are in
``benches/study/README.md``. Of the four parts only the power-up test exists.

.. list-table::
   :header-rows: 1
   :widths: 3 30 7 28 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 12
     - The ``mdac`` load starts phase 2 at the reset level, while the real next stage holds its last
       sample, so an opposite full-scale residue moves it 0.8 V, not 0.4 V. By our arithmetic,
       nothing simulated, slewing takes 5.5 ns longer at the lowest-current corner and the first
       charge share is near 0.30 V, not 0.26 V, so the fourfold error growth does not hold here.
     - serious
     - A switched copy of the next stage's Cs and Cf, precharged in phase 1 to the opposite full
       scale (1.10 V on the falling side, 0.30 V on the rising side), with slewing budgeted for
       0.8 V.
     - The sizing's settling slews the load through 0.8 V (finding 17). Not built: the bench and the
       trim rows (``artsize:bench:mdac_residue``, ``ota:spec:residue_error*``,
       ``artsize:trim:table``).
   * - 13
     - Comparator errors that each pass their own check add up past the 100 mV of redundancy, and
       nothing bounds the lead or the mean threshold, since agreement runs at tt only. At 0.31 V
       with 60 mV of spread the lead may be at most 1.3 ns.
     - serious
     - A written budget of the mean threshold error, the 3 sigma spread, 23 mV/ns times the largest
       difference of lead and MDAC delay either way (finding 19) and kickback, closing at all
       20 points. Thresholds at +-1/4 VREF would give 200 mV of margin for more capacitor and
       reference mismatch, and the sizing chooses between them and +-3/8.
     - Not built: the ``comparator`` bench at every corner, the clocking's largest lead and a budget
       case past it, which must fail (``artsize:sizing:comparator``, ``artsize:bench:comparator``,
       ``artsize:stretch:comparator_spread``, ``artsize:schematic:mdac``).
   * - 14
     - Every planned bench starts from a DC operating point, so a beta multiplier stuck at zero
       current passes whenever the solver lands in the conducting state.
     - serious
     - Our own power-up test from discharged nodes, with 1 us and 1 ms ramps at the 20 points and rc
       high and low, and a start-up turn-off that relies on no native device.
     - ``make powerup`` at 18eae77: all 80 cases pass, settled at most 0.51 us after the 1 us ramp,
       injector at most 8.4e-6 of the reference. CI runs 32 (``make powerup-ci``).
       ``tests/test_powerup.py::test_start_up_relies_on_no_native_device``. The planted fault
       ``startup_branch_removed`` failed 16 of the 32 on a copy of 900ce02.
   * - 15
     - ``switch_spur`` never runs at 0 C and 1.4 V, where the transmission gate has only 0.70 V of
       gate drive at mid-range.
     - serious
     - The input switch is sized on at most 40 Ohm of on-resistance spread at the worst of the
       20 points, where our own tests run ``switch`` against -70 dBc, and a bootstrapped input
       switch, with every terminal difference within VDD, is built beside it.
     - Not built (``artsize:sizing:tgate``, ``artsize:bench:switch_fft``,
       ``artsize:stretch:switch_spur``). The study deck gives 986 Ohm of spread and about -42 dBc at
       ss, 0 C, 1.4 V, and its gate misses -70 dBc at every point, so the bootstrapped switch is the
       likely part.

Third review
------------

One reviewer read the changed and unbuilt parts and ran short single-device decks at one
corner each. We have not rerun those decks.

.. list-table::
   :header-rows: 1
   :widths: 3 30 7 28 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 16
     - A native CMFB pair under a mirror load has its drains below its sources at sf, 0 C, 1.4 V,
       and the headroom rule waived native devices.
     - serious
     - Native devices are checked like every other, and the pair works into PMOS current-source
       loads folded into the NMOS diode that sets M10 and M11.
     - ``tests/test_sizing.py::test_native_cmfb_pair_under_mirror_load_is_short``. At ac3b8e3 the
       case printed that MC1 keeps -16 mV at sf, 0 C, 1.4 V.
   * - 17
     - With the 0.8 V load swing the trim corner needs 25 + 8.5 + 5.5 = 39 ns against 34.5 ns, so no
       code qualifies at 10 MS/s.
     - serious
     - About 18% more current at the 10 MS/s code, and a named error from the trim step when no code
       qualifies.
     - In part. ``tests/test_sizing.py::test_settling_at_trim_corner``. The sizing raises its
       unity-gain frequency target until settling takes at most 34.5 ns at every sign-off point and
       at ff, rc high, 0 C. At ac3b8e3 it rose 16%, to a supply current of 0.764 mA at tt and
       1.106 mA at worst. Not built: a trim case with no qualifying code, which must fail, and
       ``mdac`` at each trim row (``artsize:trim:table``).
   * - 18
     - A single switch holding 1 pF counts its own channel charge, which bottom-plate sampling keeps
       out, so no gate width passes.
     - moderate
     - The ``switch`` bench is the MDAC's sampling network, with the top-plate switch opening first.
     - Not built: the ``switch`` bench with a top-plate switch, its pedestal checked apart
       (``artsize:bench:switch_fft``).
   * - 19
     - The budget counted only the comparator's lead, but the MDAC holds the input about 1.24 ns
       late at ss, 0 C, 1.4 V, so a comparator strobed on the edge errs by 29 mV.
     - moderate
     - The budget takes 23.3 mV/ns times the largest difference of lead and MDAC delay over the
       20 points, both ways.
     - Not built: a budget case with zero lead and study-size switches, which must fail
       (``artsize:bench:comparator``).
   * - 20
     - 80 power-up processes, 20 ``switch`` points and 6 ``mdac`` cases were not in the CI time
       table, and would take the two-core run past 60 minutes.
     - moderate
     - Our own tests run each process and rc corner's cases in one ngspice process, and the time
       table counts them.
     - In part. ``.ci/run`` prints each phase's time. The 80 power-up cases take 10 model loads, and
       the CI subset of 32 took 29 s pinned to two cores. Not built: ``switch`` and ``mdac``
       (``artsize:bench:switch_fft``, ``artsize:bench:mdac_residue``).

Fourth review
-------------

The sized OTA was simulated at transistor level from its committed sizes, by a netlist built
apart from the project's code, and one reviewer then read the changed plan and ran short decks
on the same sizes. We have not rerun those decks, but our own agreement check gave the same
phase margin at tt with the model's default junctions in the first sizing (67.1 deg against
67.0 deg).

.. list-table::
   :header-rows: 1
   :widths: 3 30 7 28 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 21
     - The predicted phase margin is 10 to 11 deg high at every point, since the tables keep only
       cgs, cgd and cdd of BSIM4's unsymmetric matrix and nothing carries the diffusion geometry.
     - serious
     - The whole capacitance matrix and the drawn junctions in the tables, ad, as, pd and ps in the
       netlists, and a nodal solve with four-terminal devices.
     - ``tests/test_tables.py::test_table_point_is_what_ngspice_prints``,
       ``tests/test_tables.py::test_stored_matrix_conserves_charge``,
       ``tests/test_tables.py::test_sense_of_cdg_and_cgd``, ``tests/test_netlist.py``,
       ``tests/test_extracted.py::test_drawn_diffusions_agree_with_the_extracted_pair``,
       ``tests/test_predict.py::test_loop_against_ngspice`` and
       ``tests/test_agree.py::test_phase_margin_agrees`` (76.6 against 76.1 deg at tt at ac3b8e3).
       ``make agreement-corners`` at 0159882: within 1.0 deg at all 28 points. The planted
       ``reciprocal_capacitances`` fault put the prediction 16 deg high at tt at 0159882, and still
       failed its target in ``signoff run`` at ac3b8e3.
   * - 22
     - A typical target of 70 deg with an 11.3 deg spread leaves 59 deg at the worst point before
       any wiring.
     - serious
     - At least 63 deg at the worst point before extraction, about 74 deg typical.
     - ``make agreement-corners`` at ac3b8e3: 66.0 deg least, at ss, rc low, 85 C, 1.4 V, the
       prediction within 0.9 deg everywhere, and ``make agreement`` 76.1 deg at tt.
       ``tests/test_agree.py::test_phase_margin_before_extraction_at_its_limit``,
       ``tests/test_agree.py::test_least_phase_margin_in_any_order`` and
       ``tests/test_agree.py::test_undecided_phase_margin_fails``. Not built: ``amp`` after
       extraction (``ota:spec:phase_margin*``, ``artsize:bench:loop_probe``).
   * - 23
     - Cutting the crossover for phase margin takes the slow point (ss, rc high, 0 C, 1.4 V) to 87
       to 94 MHz and about 40 ns of settling.
     - serious
     - No trade. Shorter fold sources and cascodes hold the fold-node pole at least 3 times above
       the crossover, and the replica diode gets a length that keeps its margin.
     - ``artsize size ota`` at ac3b8e3: the pole 4.35 times the crossover at worst, and the replica
       diode at L = 1 um keeps 189 mV. ``make agreement-corners`` at ac3b8e3: 118.7 MHz at the slow
       point. ``tests/test_sizing.py::test_old_fold_and_cascodes_fail_the_fold_pole_rule``
       (2.19 times) and ``tests/test_sizing.py::test_design_holds_fold_pole_and_cascode_rules``
       (against a hand sum). Not built: ``amp`` at 28 points (``ota:spec:phase_margin*``).
   * - 24
     - With a fold ratio of 0.75 a 0.5 V step turns the PMOS cascode off (fold node 1.20 V to 0.47 V
       at tt), and recovery costs about 2 ns that the settling rule does not count.
     - serious
     - Fold ratio at least 1.2, and slewing with the smaller of the tail and the cascode current.
     - ``artsize size ota`` at ac3b8e3: fold ratio 1.35, least 1.290 at sf, 0 C, 1.6 V.
       ``tests/test_sizing.py::test_old_fold_ratio_fails_the_cascode_rule`` (0.687 times),
       ``tests/test_predict.py::test_reset_slewing_takes_the_longer_part`` and
       ``tests/test_step.py::test_old_fold_ratio_lets_a_cascode_turn_off``. ``make step`` at
       ac3b8e3: least cascode current 0.114 of rest against 0.10, settling within 30% of the
       sizing's. Not built: ``mdac`` (``artsize:bench:mdac_residue``).
   * - 25
     - The kit sets ``.option scale=1.0u``, so ad and as with SI suffixes scale to nothing and the
       junctions vanish silently.
     - moderate
     - Bare numbers in um and um2.
     - ``tests/test_tables.py::test_build_refuses_si_diffusions_before_ngspice``,
       ``tests/test_netlist.py::test_netlist_with_si_diffusions_is_refused`` and
       ``tests/test_agree.py::test_netlist_with_si_diffusions_fails``, each on a case with SI-unit
       diffusions.
   * - 26
     - The output common mode returns to the input pair through Cf / (Cf + Cs) in a positive loop,
       so a return ratio in the CMFB path alone reads -31 at DC with 180 deg of phase while the
       whole loop is stable.
     - moderate
     - A method that sees every common-mode loop, a return ratio at a point they all pass or the
       overshoot of a common-mode step in the closed loop.
     - In part. The prediction steps VCMO in the closed loop.
       ``tests/test_predict.py::test_common_mode_step_against_the_netlist`` at ac3b8e3: 1.7%
       predicted against 3.3% in ngspice at tt. ``artsize size ota`` at ac3b8e3: 5.2% at worst, ss,
       rc low, 85 C, 1.4 V. Not built: the ``amp`` CMFB fixture (``artsize:bench:cmfb_loop``).
