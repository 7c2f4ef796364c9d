Design review
=============

This table keeps one row for each finding of "Design review of the first plan", numbered as there, with
the tests and runs of this repository that cover it so far. The failing cases in full, with their arithmetic
and fixes, stay in that review. A row that says "Not built" names the ``signoff/pending`` rows that keep it
open.

.. list-table::
   :header-rows: 1
   :widths: 4 46 50

   * - No.
     - Failing case
     - Test or run
   * - 1
     - A telescopic first stage with a PMOS input pair at a 0.45 V input level loses its bias at several
       corners, and no one input level suits them all.
     - ``tests/test_sizing.py::test_telescopic_stage_at_low_input_level_has_no_room``. ``artsize size ota``
       at ac3b8e3: the tail keeps 185 mV at worst. Not built: ``amp`` at the 28 points (``ota:spec:dc_gain*``).
   * - 2
     - The gain budget read gm/gds at a fixed Vds of 0.5 V, so the OTA's real gain at ss and sf, 0 C falls
       to 70 dB or less.
     - In part. ``tests/test_sizing.py::test_pmos_drop_moves_fold_sources_and_gain`` and
       ``tests/test_agree.py::test_every_row_but_the_phase_margin_agrees``. ``make agreement`` at ac3b8e3:
       gm/gds of all 34 saturated devices within 25%. Not built: ``amp.gain_db`` at ss and sf, 0 C, 1.4 V
       (``ota:spec:dc_gain*``).
   * - 3
     - The unity-gain frequency derating left out the poly resistor's temperature coefficient and the MIM
       edge term, so 130 MHz typical falls under 100 MHz at rc high, 85 C.
     - ``tests/test_sizing.py::test_unity_gain_frequency_at_rc_high_and_85_c`` and
       ``tests/test_passives.py::test_agrees_with_ngspice``. Not built: ``amp.ugf_mhz`` at rc high, 85 C
       (``ota:spec:unity_gain_frequency*``).
   * - 4
     - The native device's model bins end short of 1 um and a sweep from 0 V never reaches gm/ID of 8 at
       ff, 85 C, while a failed table run could leave an old table in use.
     - ``tests/test_tables.py``: ``test_native_at_one_micron_is_refused_before_ngspice``,
       ``test_native_at_one_micron_fails_in_ngspice``, ``test_garbled_sweep_file_fails`` and
       ``test_failed_ngspice_run_removes_older_table``. ``tests/test_lookup.py::test_axis_ends`` and
       ``tests/test_design_review_tables.py::test_native_device_spans_gm_id_8_to_16``.
   * - 5
     - An lvt CMFB pair sensing 0.70 V leaves its tail no room at ss and fs, 0 C, and an lvt PMOS pair has
       none at 1.4 V.
     - ``tests/test_sizing.py``: ``test_cmfb_pair_takes_native_device_after_lvt_fails`` and
       ``test_lvt_cmfb_pair_leaves_its_tail_short``. Not built: ``amp.cmfb_pm_deg`` at every point
       (``artsize:bench:cmfb_loop``, ``artsize:stretch:cmfb_phase_margin``).
   * - 6
     - Left open loop in phase 1, the OTA rails on a small offset or an over-range input, and phase 2 then
       runs out of time at ff, rc high, 0 C.
     - Not built: our own ``mdac`` case with 3 mV of input offset and an over-range input
       (``artsize:bench:mdac_residue``).
   * - 7
     - Halving a second-stage device costs only about 2.5 dB of gain, so a fault entry that expects the gain
       row to fail would itself fail.
     - Not built: ``signoff run`` with the patch failing lvs, and ``amp`` on the faulted extraction
       (``artsize:fault:second_stage_halved``).
   * - 8
     - The trim margin sat on the residue error instead of the settling time, so a unity-gain frequency 20%
       low still misses, and the lower-rate codes were never simulated.
     - Not built: trim cases 40% and 20% low in unity-gain frequency, and ``mdac`` at every trim row
       (``artsize:trim:table``).
   * - 9
     - Four separate benches needed 283 model loads, which put the two-core CI run past its time limit.
     - ``.ci/run`` on a clean clone at 5964b67, pinned to two cores: 621 s, 298 s of it for 35 tables. Not
       built: a timed run with the benches (the ``ota:spec`` rows).
   * - 10
     - lvt triode devices in the comparator do not divide by width, so a 3/8 width ratio trips near 0.2 V
       instead of 0.3 V.
     - ``tests/test_comparator.py``: ``test_lvt_triodes_miss_the_threshold`` (217.1 mV) and
       ``test_native_triodes_hold_the_threshold_at_every_point``. ``make agreement-comparator`` at 38dd007,
       with one foot switch under the triode devices: 295.4 mV simulated at tt, a first decision from rest,
       against 308.7 mV predicted.
       Not built: the ``comparator`` bench at every corner (``artsize:bench:comparator``).
   * - 11
     - The tables' Vsb axis stopped at 0.6 V, below where the PMOS devices and the switches sit, so sizing
       could not run at tt.
     - ``tests/test_design_review_tables.py``: ``test_pmos_cascode_with_well_at_supply`` and
       ``test_switch_in_triode_at_20_mv``. ``.ci/run`` times its ``tables`` phase.
   * - 12
     - The ``mdac`` load starts phase 2 from its reset level while the real next stage holds its last
       sample, so the load swings 0.8 V and not 0.4 V.
     - In part. The sizing's settling slews the load through 0.8 V (row 17). Not built: the bench and the
       trim rows (``artsize:bench:mdac_residue``, ``ota:spec:residue_error*``, ``artsize:trim:table``).
   * - 13
     - Comparator errors that each pass on their own can add up past the 100 mV of redundancy, and nothing
       bounds the mean threshold or the strobe's lead.
     - Not built: the ``comparator`` bench at every corner, the largest lead and a budget case past it,
       which must fail (``artsize:sizing:comparator``, ``artsize:bench:comparator``,
       ``artsize:stretch:comparator_spread``, ``artsize:schematic:mdac``).
   * - 14
     - Every bench starts from a DC operating point, so a beta multiplier stuck at zero current passes
       whenever the solver lands in the conducting state.
     - ``make powerup`` at 18eae77: all 80 cases pass. CI runs 32 (``make powerup-ci``).
       ``tests/test_powerup.py::test_start_up_relies_on_no_native_device``. The planted fault
       ``startup_branch_removed`` failed 16 of the 32 on a copy of 900ce02.
   * - 15
     - ``switch_spur`` never runs at 0 C and 1.4 V, where the transmission gate has the least gate drive.
     - Not built (``artsize:sizing:tgate``, ``artsize:bench:switch_fft``, ``artsize:stretch:switch_spur``).
       The study deck is described in ``benches/study/README.md``.
   * - 16
     - A native CMFB pair under a mirror load has its drains below its sources at sf, 0 C, 1.4 V, and the
       headroom rule let native devices through.
     - ``tests/test_sizing.py::test_native_cmfb_pair_under_mirror_load_is_short`` (MC1 at -16 mV at
       ac3b8e3).
   * - 17
     - With the 0.8 V load swing the trim corner needs 39 ns against 34.5 ns, so no code qualifies at
       10 MS/s.
     - In part. ``tests/test_sizing.py::test_settling_at_trim_corner``. At ac3b8e3 the sizing raised its
       unity-gain frequency target 16%, to a supply current of 0.764 mA at tt. Not built: a trim case with
       no qualifying code, which must fail, and ``mdac`` at every trim row (``artsize:trim:table``).
   * - 18
     - A lone switch holding 1 pF counts its own channel charge, which bottom-plate sampling keeps out, so
       no gate width passes.
     - Not built: the ``switch`` bench with a top-plate switch (``artsize:bench:switch_fft``).
   * - 19
     - The budget counted only the comparator's lead, but the MDAC holds its input about 1.2 ns late at ss,
       0 C, 1.4 V, which costs a comparator strobed on the edge about 29 mV.
     - Not built: a budget case with zero lead, which must fail (``artsize:bench:comparator``).
   * - 20
     - The power-up, ``switch`` and ``mdac`` runs were missing from the CI time table and would take the
       two-core run past 60 minutes.
     - In part. ``.ci/run`` prints each phase's time. The 32 CI power-up cases took 29 s on two cores at
       900ce02. Not built: ``switch`` and ``mdac`` (``artsize:bench:switch_fft``,
       ``artsize:bench:mdac_residue``).
   * - 21
     - The predicted phase margin is 10 to 11 deg high everywhere, since the tables kept only part of
       BSIM4's unsymmetric capacitance matrix and no diffusion geometry.
     - ``tests/test_tables.py``: ``test_table_point_is_what_ngspice_prints``,
       ``test_stored_matrix_conserves_charge`` and ``test_sense_of_cdg_and_cgd``. ``tests/test_netlist.py``,
       ``tests/test_extracted.py::test_drawn_diffusions_agree_with_the_extracted_pair``,
       ``tests/test_predict.py::test_loop_against_ngspice`` and
       ``tests/test_agree.py::test_phase_margin_agrees``.
       ``make agreement-corners`` at 0159882: within 1.0 deg at all 28 points. The planted fault
       ``reciprocal_capacitances`` failed its target in ``signoff run`` at ac3b8e3.
   * - 22
     - A 70 deg typical target with an 11 deg spread leaves 59 deg at the worst point before any wiring.
     - ``make agreement-corners`` at ac3b8e3: 66.0 deg least, at ss, rc low, 85 C, 1.4 V.
       ``tests/test_agree.py``: ``test_phase_margin_before_extraction_at_its_limit``,
       ``test_least_phase_margin_in_any_order`` and ``test_undecided_phase_margin_fails``. Not built:
       ``amp`` after extraction (``ota:spec:phase_margin*``, ``artsize:bench:loop_probe``).
   * - 23
     - Lowering the crossover to buy phase margin takes the slow point to about 90 MHz and 40 ns of
       settling.
     - ``artsize size ota`` at ac3b8e3: the fold-node pole 4.35 times the crossover at worst.
       ``make agreement-corners`` at ac3b8e3: 118.7 MHz at the slow point. ``tests/test_sizing.py``:
       ``test_old_fold_and_cascodes_fail_the_fold_pole_rule`` and
       ``test_design_holds_fold_pole_and_cascode_rules``. Not built: ``amp`` at the 28 points
       (``ota:spec:phase_margin*``).
   * - 24
     - With a fold ratio of 0.75 a 0.5 V step turns the PMOS cascode off, and its recovery costs about 2 ns
       that the settling rule left out.
     - ``artsize size ota`` at ac3b8e3: fold ratio 1.290 at least.
       ``tests/test_sizing.py::test_old_fold_ratio_fails_the_cascode_rule``,
       ``tests/test_predict.py::test_reset_slewing_takes_the_longer_part`` and
       ``tests/test_step.py::test_old_fold_ratio_lets_a_cascode_turn_off``. ``make step`` at ac3b8e3: least
       cascode current 0.114 of its rest value. Not built: ``mdac`` (``artsize:bench:mdac_residue``).
   * - 25
     - Under the kit's ``.option scale=1.0u``, ad and as written with SI suffixes scale to nothing and the
       junctions vanish without a word.
     - ``tests/test_tables.py::test_build_refuses_si_diffusions_before_ngspice``,
       ``tests/test_netlist.py::test_netlist_with_si_diffusions_is_refused`` and
       ``tests/test_agree.py::test_netlist_with_si_diffusions_fails``.
   * - 26
     - The output common mode feeds back to the input pair in a positive loop, so a return ratio in the
       CMFB path alone reads -31 with 180 deg of phase while the whole loop is stable.
     - In part. ``tests/test_predict.py::test_common_mode_step_against_the_netlist`` (1.7% predicted
       against 3.3% in ngspice at tt at ac3b8e3). Not built: the ``amp`` CMFB fixture
       (``artsize:bench:cmfb_loop``).
   * - 27
     - The comparator's NAND latch loads its latch nodes by the state it holds, so the threshold depends
       on the previous decision by about 90 mV.
     - Not built: matched inverters before the NAND latch, thresholds from both previous decisions and
       a must-fail case on the old latch (``artsize:sizing:comparator``, ``artsize:bench:comparator``).
   * - 28
     - The triode devices' drains float up in reset, so the decision starts with them in saturation and
       the threshold moves with the supply and the input common mode.
     - Not built: drains held at VSS in reset, and agreement at the 20 points and three input common
       modes (``artsize:bench:comparator``). ``make agreement-comparator`` runs at tt, 27 C, 1.5 V and
       0.70 V only (``tests/test_agree_comparator.py``).
   * - 29
     - A Monte Carlo at tt puts the comparator's 3 sigma threshold spread near 86 mV, past the 60 mV stretch
       row.
     - Not built: a spread prediction from the kit's mismatch coefficients against a 40-sample Monte Carlo
       (``artsize:sizing:comparator``, ``artsize:stretch:comparator_spread``).
   * - 30
     - The strobe kicks up to 5 mV of differential error back onto a 1 kOhm source for about 2 ns, and the
       MDAC samples what is left when the strobe comes first.
     - Not built: each comparator's own sampling network, ``mdac`` with the comparators in and the
       kickback at the sampling instant (``artsize:bench:comparator``, ``artsize:bench:mdac_residue``).
   * - 31
     - With the cascode bias left untrimmed, M8 runs out of margin at low codes, and the first other
       schemes tried starve other devices.
     - Not built: headroom at every trim code at the 20 points, with the fixed-bias and same-ratio cases
       that must fail (``artsize:trim:table``).
   * - 32
     - Trimming both the sink that feeds VPO and M14 scales the second stage twice, so at code 1 its load
       step nearly fills the 2.5 MS/s phase.
     - Not built: the predicted current of each branch at every code against the schematic
       (``artsize:trim:table``).
   * - 33
     - The strobe's lag, the OTA's offset, the mean error and the spread sum to about 105 mV, past the
       100 mV before any hysteresis.
     - Not built: the budget at the 20 points, with the case of row 19 kept (``artsize:sizing:comparator``,
       ``artsize:bench:comparator``).
   * - 34
     - The CI time table's sums were wrong, and Magic's per-finger netlist of the OTA makes one ``mdac``
       point take about an hour.
     - Not built: the reduction of Magic's netlist with its 0.5% test, and a two-core run with the
       benches (``artsize:layout:ota``, the ``ota:spec`` rows).
   * - 35
     - One row of tiles per device group makes the OTA near three times the stretch area with long fold-node
       buses, and the drawn Miller capacitor already extracts 5% high.
     - Not built: the area estimate, folded rows and the extracted fold-node capacitance
       (``artsize:layout:ota``, ``artsize:stretch:ota_area``).
       ``tests/test_extracted.py::test_extracted_compensation_keeps_its_values`` allows the compensation
       cell's capacitor up to 10% over its drawn value.
   * - 36
     - Once the whole OTA has a layout, ``signoff`` simulates every bench on Magic's per-finger netlist,
       past its run limit, while the reduction was planned for a later step.
     - Not built: a two-core ``.ci/run`` with the whole layout (``artsize:layout:ota``).
   * - 37
     - The reduction's planned test runs a whole ``amp`` point on Magic's netlist, about 14 minutes per
       0.1 us on one core, in a time table that had no slack and left out the comparator and the extracted
       runs.
     - Not built: the equivalence test on one OTA copy and on the input-pair cell, and the phase times of
       a two-core run (``artsize:layout:ota``).
   * - 38
     - On the extracted netlist a layout with Rz shorted no longer matches the schematic and is refused, so
       no run ever shows the phase margin falling.
     - Not built: both ``[[fault]]`` entries (``artsize:fault:nulling_resistor_shorted``).
   * - 39
     - The must-fail budget case of row 19 fails only while the spread stays above about 48 mV, so a
       comparator sized with margin would let it pass.
     - Not built: the case built from the limits, with its unit test (``artsize:sizing:comparator``,
       ``artsize:bench:comparator``).
   * - 40
     - The locked stretch rows read ``comparator.vth_upper_mv`` and ``comparator.vth_lower_mv``, which the
       planned comparator bench did not print.
     - Not built: both figures from the ``comparator`` bench, read by the spread rows in ``signoff run``
       (``artsize:bench:comparator``, ``artsize:stretch:comparator_spread``).
