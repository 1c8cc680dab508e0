Design review
=============

The plan's design review found fifteen faults, in ordinary operation (O), limits and mode changes (L) and budgets (B). Each finding gets a test or a run in the issue that builds its part. The table names that test or run and its last result. A finding whose part is not built yet says so.

.. list-table::
   :header-rows: 1

   * - ID
     - Finding
     - Test or run
     - Result
   * - O1
     - Branch currents and Miller capacitance taken as typical
     - ``tests/test_sizer.py::test_an_iq_budget_one_percent_over_the_limit_at_ff_hot_fails`` and ``test_iq_is_summed_in_both_switch_states``. The sizer solves the bias core at every corner from the tables and res_high_po at that corner, and takes the Miller capacitance at each capacitor corner. The prediction check at nine corners
     - the Iq test passes: a budget 1% under the predicted highest Iq (ff_hot) is missed and one 1% over is met. The core current runs from 0.76 uA (ss_cold) to 1.38 uA (ff_hot) against 1 uA at tt. The predicted Iq at ff_hot is 186 uA against 191.9 uA in the schematic simulation of ``signoff run`` (``doc/sizer.md``). The prediction check (``make report``) passes at all nine corners on the schematic in the clean-clone CI run of commit 3d71b14: GBW within +11.0% (ss_cold) and noise within 1.24 dB (sf_cold)
   * - O2
     - Grid did not reach the operating points
     - ``tests/test_lookup.py::test_past_an_axis_end_raises`` and ``test_on_an_axis_end_passes`` on a synthetic table, ``tests/test_tables.py::test_n_pair_source_at_one_volt`` and ``test_vsb_axis_ends`` on the built tables, ``tests/test_sizer.py::test_common_modes_of_0_and_1_5_v_stay_on_the_grid`` at ss_cold and ff_hot
     - lookups pass in ``make test``: a point just past each axis end raises and names its axis, and nfet_01v8_lvt at VSB = 1.0 V is found at every corner and temperature. The sizer's pairs at common modes of 0 and 1.5 V at ss_cold and ff_hot stay inside the grid, with the N pair's VSB above 0.7 V at 1.5 V. The class-AB PMOS replica at fs_hot runs at a VDS of about 0.04 V, below the grid, and the sizer extrapolates it in weak inversion (``doc/sizer.md``)
   * - O3
     - ef thrown away in the noise model
     - ``tests/test_crosscheck.py::test_table_agrees_with_second_route`` (record vn_1k): a single-device .noise deck at 1 kHz against 4kT gamma / gm (1 + (fco / f)^ef) from the table, within 0.5 dB
     - passes in ``make test``: 0.000 dB for nfet_01v8_lvt (L = 1 um, 1.06 uA a 2 um finger), pfet_01v8_lvt and nfet_03v3_nvt at tt, 27 C, with ef stored beside fco (1.2, 0.88 and 1.0)
   * - O4
     - Views read the sign-off report before it existed
     - ``tests/test_build.py::test_make_writes_only_under_build`` copies the project, runs ``make`` and finds no file changed outside ``build/``
     - passes in ``make test``. ``make report`` runs after ``signoff run`` in ``make test`` and reads its report. The ``[[rebuilt]]`` LEF is not built yet
   * - O5
     - W-for-L fault crashed the sizer
     - ``[[fault]]`` fco_width_for_length: the patch looks fco up at the finger width (2 um) at the same gm/ID in the operating point that feeds the noise model, and ``make check-prediction-tt`` predicts the built design again with it, beside the noise_shares bench at tt
     - caught in ``signoff run``. The build is not redone, so the netlist stays the one that passed. The total at 1 kHz moves onto the simulated 93.21 nV/rtHz and passes, but the shares miss: MP3 and MP4 (L = 1 um) by -7.43 dB and MN3 and MN4 (L = 4 um) by +4.53 dB, in the clean-clone CI run of commit 3d71b14 (``doc/prediction_check.md``)
   * - L1
     - Planted faults stopped the build
     - ``[[fault]]`` pair_finger_moved and guard_ring_segment in ``signoff run``, each with ``build = "make layout"``
     - both caught in ``signoff run``. Each patch was also applied once to a clone and built: only the layout check turned (pair_finger_moved: centroid offsets of -580 nm in ``pair_n`` and -51.2 nm in ``pair_p``; guard_ring_segment: both rings open), while drc, lvs and pex still passed. Of the sizer's faults, ``signoff run`` catches tail_quarter (row gbw on the schematic) and startup_removed (row startup on the schematic). tables_swapped now patches the table selection of the prediction (``jurna.sizer.devices.table_device``) and has no build step, so the prediction check re-predicts the design as built with NMOS tables for PMOS devices and fails at tt: GBW +50.8%, noise +7.88 dB at 1 kHz, and 8 of 12 shares past 2 dB (same run). fco_width_for_length is caught as in O5
   * - L2
     - PMOS gm/ID peak below 20 S/A at 125 C
     - ``tests/test_sizer.py::test_pfet_lvt_pair_at_125_c_is_looked_up_by_current`` at ss_hot and ff_hot, besides the table tests
     - the P pair keeps its tt size at 125 C and is looked up by current density, with gm/ID between 5 and 20 S/A. The table tests still show the plateau of 18.5 to 21.2 S/A and the listed miss study:pfet_lvt_hot_plateau. The prediction check passes at ss_hot (GBW +2.6%, noise within 0.22 dB) and ff_hot (GBW -1.3%, noise within 0.23 dB) in the same run
   * - L3
     - N pair's VSB leaves the grid at the top of the common mode
     - As O2 (``test_common_modes_of_0_and_1_5_v_stay_on_the_grid``, n_only)
     - the N pair's VSB at 1.5 V is inside the grid at ss_cold and ff_hot
   * - L4
     - Native device could not reach the width check's range
     - ``tests/test_tables.py::test_native_reaches_5_to_20`` on the built tables. ``tests/test_widthcheck.py::test_a_table_cut_at_vgs_0_fails_the_native_device`` on a copy of the tt table without its rows below VGS = 0, and the reached span printed by ``make widthcheck``
     - nfet_03v3_nvt reaches 5 and 20 S/A at every corner and length at 27 C, VDS = 0.6 V, VSB of 0 and 0.2 V. At 125 C and L = 0.5 um its peak is 18.1 to 20.1 S/A at the grid's VGS = -0.6 V, listed as study:native_hot_range (``test_native_reaches_20_at_125``). On the cut tt table the width check fails the native device, with the lookup's reason on each point that it cannot reach. The cut curves top out near 9 S/A at L = 0.5 um and at 18.0 and 19.4 S/A for VSB = 0 at the longer lengths. On the full tables every native curve reaches 5 to 20 S/A in the width check at every corner
   * - L5
     - No bench proved start-up
     - the startup row at nine corners in ``signoff run`` (``benches/startup.sp``), the ``[[fault]]`` startup_removed, and the bench's own cases in ``tests/test_benches_more.py`` (``test_startup_live_bias``, ``test_startup_fails_with_a_dead_bias``, ``test_startup_slow_live_bias_reads_past_the_limit``)
     - the first run found the bias dead at tt and ss_cold, because the pull-up MS2 had its gate on vbp, which sits at VDD while the core is dead. With a pull-up stack whose gates are at VSS the block starts within the ramp at eight corners (startup_us = 0) and 0.19 ns after it at ss_cold, which the bench rounds up to one 50 ns step of its transient (startup_us = 0.05), on the netlist without MCVSW. Unrounded, that figure would have been refused by signoff as one that lacks its unit's prefix. Without MS1 (the startup_removed fault) the row fails on the schematic: seven corners read the whole 100 us window, while at ff_hot and fs_hot the bias still starts from leakage, 10.5 and 4.2 us after the ramp
   * - B1
     - Pairs and class-AB stacks do not fit 1.5 V at ss_cold
     - The sizer's stack budget at every corner in ``build/reports/sizing.md``, with 50 mV spare required. cmsweep at ss_cold as the first simulation of a new netlist
     - every stack keeps 50 mV in the run named in ``doc/sizer.md``, the least being the hand-over above the N pair's start (67 mV) and the class-AB PMOS stack (74 mV), both at sf_cold. The class-AB stacks hold an output replica and a floating replica, the NMOS one with a native device. The first simulation of the new netlist was ``signoff run`` over every corner, not a single ss_cold bench, and its ss_cold figures are gain 75.7 dB and GBW 2.33 MHz
   * - B2
     - Bias spread used up the quiescent margin
     - As O1
     - as O1
   * - B3
     - CI ran sign-off twice and left steps out of the budget
     - ``.ci/run`` and ``make test`` print a ``STEP name: N s`` line for every step, and ``signoff run`` runs once
     - printed on every CI run
   * - B4
     - GBW = gm_in / (2 pi Cm) reads high at ss
     - ``tests/test_sizer.py::test_two_pole_crossing_is_found_where_the_hand_calculation_puts_it``, ``test_nodal_loop_model_tends_to_gm_over_2_pi_cm`` and ``test_nodal_loop_model_gain_is_gm_r1_times_the_output_stage``. The prediction check
     - the crossing of a two-pole loop with poles at 100 Hz and 2.2 MHz and A0 = 1e4 is found at 0.92 of gm / (2 pi C), within 0.1% of the hand value. The sizer's GBW is the crossing of a nodal loop model, which now includes the mirror side of the summing stage (``test_mirror_pole_lowers_the_crossing_as_a_doublet``). Without it the model read GBW 9 to 24% high. The prediction check passes at all nine corners in the clean-clone CI run of commit 3d71b14, GBW within -4.8% (fs_hot) to +11.0% (ss_cold), and study:gbw_prediction_tt is removed
   * - B5
     - Letter's noise form 2 dB under simulation
     - As O3, and ``tests/test_crosscheck.py::test_table_agrees_with_second_route`` (records gamma and fco)
     - as O3. gamma and fco agree with the single-device deck within 0.2%. gamma of nfet_01v8_lvt is 1.57 at the check point, about 2.4 times the long-channel 2/3, so the letter's form with gamma = 2/3 reads low


Second review of the plan
-------------------------

A second reading of the plan found three more cases. We took each through the plan and its arithmetic, and each holds. Their rules are in ``doc/benches.md``, and each stood in ``signoff/pending`` until what it names was built.

.. list-table::
   :header-rows: 1

   * - Case
     - What holds
     - Where it goes
     - Result
   * - R1 start-up with a dead bias
     - The startup figure compares the end of a transient with itself. With the input at mid-supply, the load pulls a dead output to 0.75 V, exactly where a live follower sits.
     - startup bench: input at 0.5 V, supply current against the live operating point, output against the input (``tests/test_benches_more.py::test_startup_fails_with_a_dead_bias``, ``test_startup_fails_when_only_the_current_settles``, ``test_startup_fails_when_only_the_output_settles``, ``test_startup_live_bias``)
     - built: a stand-in whose bias stays dead and whose output the load holds at 0.75 V reads the whole 100 us window, which fails the row, and so do a bias that settles without the output and the reverse. The reference current comes from an operating point at full supply before the transient. On the schematic the startup row holds at all nine corners
   * - R2 noise peak at the hand-over
     - At a hand-over where gm_in halves, 17 and 25 nV/rtHz become 24 and 50, about 55 nV/rtHz in all. Only three common modes are run.
     - noise bench at the 61 cmsweep common modes, highest at each frequency (``tests/test_benches.py``)
     - built: the noise bench reports the highest density over 61 common modes and where it lies, checked on a stand-in whose peak lies between the sweep's ends. On the schematic the 100 kHz peak lies between 0.57 and 1.1 V at eight corners and at 0 V at fs_hot
   * - R3 supply current at high common mode
     - The tail reaches VSS through the switch and mirror at high common mode, and the N pair then takes its current through the upper summing branches. The rise is zero with fixed upper sources and up to twice the tail with a mirror on top, so it depends on the summing stage.
     - supply bench over the common-mode sweep (``tests/test_benches.py``), sizer sums both switch states (``tests/test_sizer.py::test_iq_is_summed_in_both_switch_states`` and ``test_supply_current_counts_the_top_mirror_in_each_state``)
     - built: the summing stage has a mirror on top, so the N state draws more. The sizer predicts 110 uA against 100 uA at tt, and the supply bench in ``signoff run`` finds the highest Iq at 1.5 V at every corner


Review of the layout plan
-------------------------

The plan's layout review found five faults of the whole-block layout, its extraction and its budget (P). Each part is built by a later issue, and its row names the test or run once that part is built.

.. list-table::
   :header-rows: 1

   * - ID
     - Finding
     - Test or run
     - Result
   * - P1
     - No guard for the phase margin against the capacitance that extraction adds
     - ``tests/test_pm_gate.py::test_the_simulated_margin_not_the_model_gates_the_netlist``, ``test_60_deg_passes_and_59_99_fails``, ``test_the_lower_corner_decides_in_either_order``, ``test_a_design_still_missing_after_the_last_round_writes_nothing`` and ``test_the_real_gate_at_ff_hot``. ``tests/test_group.py::test_junction_areas_by_hand`` and ``test_ngspice_sees_the_junction_capacitance`` for the netlist's AD, AS, PD and PS. ``make junction-study`` (cmsweep at nine corners with and without the areas). ``tests/test_floorplan.py::test_half_perimeter_of_two_groups_by_hand`` and ``test_met2_capacitance_by_hand`` for the wiring estimate, which the sizer takes on its loop model's nodes before it sizes again
     - in the CI run of commit 6a9f48e the gate of ``make netlist`` read 58.31 deg at ff_hot and 58.88 deg at ff_cold on the schematic with junction areas and 3 Miller cells a path, against 65.11 and 64.03 deg from the loop model, added a fourth cell and then read 66.98 and 67.29 deg (``doc/sizer.md``). With 4 cells the junction areas lower the margin by 0.28 to 0.68 deg and raise GBW by 0.01 to 0.02 MHz, and leave the gain as it was (``doc/layout.md``). The wiring estimate of the floorplan lowers the model's margin by 0.5 to 0.9 deg and leaves its GBW within 0.2% (``build/reports/sizing.md`` in the CI run of commit 4b88422). The gate now also reads the output at 0.2 V and 1.3 V (R1 below). On the merged extraction of the routed block (``signoff run`` at commit 17fca11) the margin reads 59.51 deg at its lowest (ff_cold), and 52.81 deg at ff_hot with the output held at 1.3 V, which misses the project's row pm_output and stays listed. Capacitors of the extracted values on the output gates xp and yn alone take the schematic's 60.68 deg there to 55.83 deg (``doc/layout.md``)
   * - P2
     - A segmented resistor simulates above the schematic's one resistor
     - ``tests/test_resistor.py::test_the_segments_simulate_their_heads_above_one_resistor`` (13 segments against one instance of their length in one ngspice run, against the model card), ``test_the_segments_give_the_target_resistance_at_tt`` and ``test_the_netlist_writes_the_segments``. signoff's LVS of the cell r1
     - the netlist writes R1 as the 13 segments of 18.825 um that are drawn, and the sizer solves the bias with 13 heads. The segments read 3,334.7 Ohm above one instance, 12 x (221.0 + 56.9) Ohm from the model card. R1 at tt is 59,974 Ohm and the core current 1.000 uA predicted and 0.991 uA on the schematic, as before the split. Without the heads in the sizing, the drawn segments would have read 63.3 kOhm and run the core at 0.93 uA (``doc/sizer.md``). An extracted netlist lets no inner current be probed, and the extracted block's iq reads 189.75 uA at ff_hot against 192.2 uA on the schematic (``signoff run`` at commit 17fca11)
   * - P3
     - Two matched groups cannot meet the 5 nm centroid check
     - ``tests/test_sizer.py::test_an_odd_count_in_a_one_to_one_match_is_refused`` and ``test_every_one_to_one_match_is_sized_even``. ``tests/test_group.py::test_every_pattern_shares_its_centroids``, ``test_centroid_of_one_row_by_hand`` and ``test_odd_counts_of_a_match_are_refused``. ``make layout-check`` on every drawn group
     - the sizer rounds MP3 and MP4 to 158 fingers, MP5 and MP6 to 112, and refuses an odd count in a 1:1 match with the device named. The layout check reads a centroid offset of 0.0 nm in both axes for the pairs, MNM1/MNM2, MP3/MP4, MP5/MP6, MN3/MN4, MN5/MN6, MB3/MB4 and the MB1:MB2 ratio, which is drawn as three rows of 1:4 (``doc/layout.md``, ``tests/test_bias_groups.py::test_the_ratio_pattern_centroids_by_hand``)
   * - P4
     - Routing beside the MIM arrays fails DRC
     - ``tests/test_mim.py::test_a_clearance_one_step_inside_the_kit_is_refused``, ``test_the_kit_clearance_is_accepted``, ``test_every_unit_shares_one_plate_on_out`` and ``test_no_via3_lies_near_another_capm``. signoff's DRC of the cell miller in both decks
     - the miller cell passes DRC in the KLayout deck and Magic's full rules. All ten units sit on one met3 plate on OUT, via3 keeps 0.14 um inside each capm, and the cell's boundary lies 1.2 um outside the plate, which the router takes as its met3 keepout, and the router keeps met4 off each unit. A clearance of 1.195 um is refused with capm.2b named. ``tests/test_router.py`` refuses a met3 wire 1.19 um from a plate and accepts one at 1.2 um, and the routed block passes DRC in both decks (``signoff run`` at commit 17fca11)
   * - P5
     - Sign-off on the extracted block overruns its budget
     - ``.ci/run`` on a clean clone of commit aa6db7a on 2 cores, with the step times that it prints, signoff's report and the run files' times of every corner and fault (``doc/layout.md``, Timing)
     - the whole run took 1,362 s of the 60 minutes. Routing took 4 s, Magic's RC extraction of the block 24 s and the merge 6 s. In ``signoff run`` (692 s) the rows on the merged extraction took 297.5 s, each corner's benches 52 to 72 s of ngspice time, and the six faults 393.2 s, of which tail_quarter, which rebuilds and extracts its own block, took 220 s

Repairs after the layout review
-------------------------------

The review of the phase-margin gate and the random draw found four more items (R). Each has its test or run here.

.. list-table::
   :header-rows: 1

   * - ID
     - Item
     - Test or run
     - Result
   * - R1
     - The phase margin with the output away from mid-supply
     - the project's row pm_output (cmsweep with the output held at 0.2 V and 1.3 V, at least 55 degrees) and the stretch row gain_output in ``signoff run``. ``tests/test_pm_gate.py::test_a_margin_of_59_9_at_one_output_level_is_not_written``, ``test_the_worst_output_level_is_read`` and ``test_a_run_missing_an_output_level_fails`` for the gate, which reads ff_hot and ff_cold at all three levels
     - pm_output is met on the schematic at every corner, 60.7 degrees at ff_hot with the output at 1.3 V as its lowest, and the gate added one Miller cell (50.6 to 60.7 degrees at ff_hot). gain_output misses at every corner, 66.5 dB at fs_hot and 1.3 V, and is listed as stretch:gain_output (``doc/sizer.md``). Figures from ``signoff run`` in the CI run of commit f474693
   * - R2
     - Saturation margins as a check
     - ``make margins`` in ``make report`` (``benches/margins.sp`` at nine corners, ``jurna/check/margins.py``), ``tests/test_margins.py::test_a_margin_just_under_50_mv_fails_and_just_over_passes``, ``test_the_least_between_corners_in_either_order``, ``test_the_mnm2_margin_agrees_with_a_hand_reading_at_tt`` and ``test_the_check_catches_a_moved_switch_bias``
     - every device keeps 50 mV at every corner but MP1 and MP2 at fs_hot with the common mode at 0 V (30.3 and 28.9 mV), listed as bench:margins_mp1 and bench:margins_mp2. The next least is MNM2 at 54.1 mV (sf_cold). The check catches both MFVSW mutations of the first draw, whose pending rows are gone. Figures from ``make margins`` in the CI run of commit f474693
   * - R3
     - Seven survivors of the second draw
     - runs of every binding row at five corners and of the margins check at nine on each mutation (``doc/sizer.md``, survivors of a random draw)
     - five are worse and listed as ``bench:survivor_*``, one is benign (MCVBABN at 16 um), and one (MPF removed) led to R4
   * - R4
     - The floating source MPF carried no current
     - ``signoff sim --schematic`` at nine corners on the netlist with MPF and MNF, with MNF alone, with the two joined, and with MPF on a bias of its own
     - MPF and MNF are removed and MN5 drains into x1. Every row, the offset and the step read as before, and the lowest phase margin rises by 0.1 to 0.2 degrees (``doc/sizer.md``)

Repairs after probing the build of commit 7464fc4
-------------------------------------------------

The build of commit 7464fc4 was probed as a new user would, and with random and targeted edits of the layout. Six items followed (U), and U7 came from a probe of the routed block at commit ac97255. Each has its test or run here.

.. list-table::
   :header-rows: 1

   * - ID
     - Item
     - Test or run
     - Result
   * - U1
     - The layout check passed a pair with 12 fingers cut off their gate
     - ``tests/test_layout_check.py::test_the_sized_pair_without_12_gate_contacts_fails`` (pair_n as sized, with the gate contacts of INP removed from its middle row), ``test_gate_areas_of_a_ratio_match`` (1:4 drawn at 1:3), ``test_gate_areas_of_a_one_to_one_match`` (one finger's area each way, both orders), ``test_a_third_gate_in_a_matched_row_fails_with_its_place``, ``test_the_built_groups_pass`` and ``make layout-check``
     - the cut pair fails on its gate areas (INP 80 um2 against INN 128 um2) and on the 12 fingers of row 2, each with its place, while both centroids stay 0.0 nm apart. A 1:4 match drawn at 1:3 and a third gate net in a matched row fail. The built groups pass, with MB1:MB2 read at 1:4 and every other match at 1:1
   * - U2
     - A garbled limits file ended in a traceback
     - ``tests/test_limits.py::test_a_string_supply_fails_with_the_key_and_the_value``, ``test_a_negative_supply_fails``, ``test_a_missing_key_fails_with_its_name``, ``test_each_range_ends_just_past_its_bound``, ``test_the_sizer_stops_cleanly_on_garbled_limits`` and ``test_the_sizer_takes_its_kit_from_the_limits``
     - each bad value stops the sizer with the file, the key and the value, before any table is read and without a traceback
   * - U3
     - A failed layout run left half a build
     - ``tests/test_layout_command.py::test_a_failing_group_leaves_the_last_run_as_it_was`` (MB1 removed from a copy of the sizing) and ``test_a_failed_write_leaves_no_file_behind``
     - every GDS, schematic and the matches file of the earlier run keep their bytes, and no file is added
   * - U4
     - The pytest step took 622 s of the 1483 s CI budget on 2 cores
     - ``pytest --durations`` on 2 cores, and the step times that ``.ci/run`` prints
     - in a clean-clone run of ``.ci/run`` at commit 63b305f on 2 cores, the pytest step took 159 s for 1006 tests (14 of them strict xfails), against 427 s for 920 tests run one at a time on 2 cores at commit 7464fc4. pytest runs one worker a core, the modules that share a fixture stay on one worker, and the sizer and gate tests share one sizing. The prediction lookup keeps every query that it has answered, which took the first sizing from 35 s to 7 s, ``make netlist`` to 44 s and the faults of ``signoff run`` to 130 s in the same run. A local ``make netlist`` with and without the kept queries wrote the same netlists and sizing.json apart from their run line. The whole CI run took 750 s
   * - U5
     - Five survivors had no case, and their rows cited an older netlist
     - ``tests/test_survivors.py::test_a_row_misses_on_the_surviving_mutant`` (five strict xfails), ``test_the_margins_check_misses_on_the_surviving_mutant`` (MFVBPC), ``test_each_case_changes_one_line_of_the_built_netlist`` and ``test_a_patch_that_does_not_apply_cleanly_is_a_harness_error``
     - every ``bench:survivor_*`` row has its patch in ``tests/cases/survivors/`` and its strict xfail, and gives the figures of the netlist of commit 7464fc4 (the sizer note, section The listed survivors on the netlist of commit 7464fc4). No row catches any of the six
   * - U6
     - Five notes no longer held
     - the groups that ``make layout`` drew and the placement that ``make floorplan`` wrote at commit 7464fc4, read against the layout and sizer notes, the floorplan's and the sizer's comments and the README
     - mended: the bias group holds 24 devices, sum_bottom stands level with the tail and sum_top mostly beside pair_p, MP3 and MP4 have 158 fingers each, MNO is low-threshold, and the README lists ``make floorplan`` in its targets and in ``make test``
   * - U7
     - Notes misled on supply and corner crossings
     - the README's Specification and the benches note's Corner crossings
     - mended: no supply tolerance is claimed, and the crossings table is named as the be6aa10 netlist's, not run on the built block

Review of the router plan
-------------------------

Before the router was built, its plan was read by one reviewer with the built groups and the floorplan of commit 7464fc4. The reviewer found four faults (Q). Each has its test or run here.

.. list-table::
   :header-rows: 1

   * - ID
     - Finding
     - Test or run
     - Result
   * - Q1
     - The groups' access points are covered by their own met2 buses
     - ``tests/test_access.py::test_every_port_of_a_built_group_reaches_the_outline``, ``test_every_net_of_a_stacked_group_is_reached_from_the_top``, ``test_met2_over_a_corridor_fails_the_layout_check`` and ``test_met2_one_spacing_from_a_corridor`` (140 nm passes, 135 nm fails). ``make layout-check`` on every group. signoff's DRC and LVS of the routed block
     - every net of the ten transistor groups has a clear met2 corridor through the top edge of its group, and r1's nets through its side edges. A met2 box over INP's corridor fails the layout check with the box named, and one 140 nm from the corridor passes while one at 135 nm fails. At commit 2928e2e the router reaches every group only through these corridors, and the block passes DRC in both decks and LVS (``doc/layout.md``)
   * - Q2
     - The pins lie on the supply rails
     - ``tests/test_block.py::test_a_signal_pin_placed_on_a_rail_is_refused``, ``test_a_pin_just_inside_the_rail_spacing_is_refused``, ``test_the_placed_pins_keep_off_the_rails`` and ``test_the_block_has_its_five_pins_in_the_top_cell``. signoff's LVS of the routed block
     - INP, INN and OUT stand in gaps of both rings, bridged on met3 under them, and VDD reaches the edge through a gap in the VSS ring. A signal pin on the VSS rail, or 0.295 um from a rail piece, stops the layout before the block is written, and one 0.3 um away passes. The block's LVS matches its five ports at commit 2928e2e. signoff's lef check waits for the LEF writer
   * - Q3
     - A fault's copy would simulate a stale extraction
     - ``tests/test_fault_copy.py::test_the_tail_patch_gives_mpt_16_fingers_in_the_merged_extraction``, ``tests/test_merge.py``, and the faults tail_quarter and startup_removed in ``signoff run``
     - ``make layout`` routes, extracts and merges the block, so a copy with the tail patch gives MPT at 16 fingers in its schematic and its merged extraction. The merge keeps each net's resistance between its groups exactly by star-mesh elimination, and all of Magic's capacitance. startup_removed now drops MS1 from sizing.json as well, so the copy's block has no MS1 either and its LVS matches; its startup row then reads 100 us at tt. Both faults are caught in ``.ci/run`` (``doc/layout.md``, Timing)
   * - Q4
     - The prediction check has about 4% of GBW left for extraction
     - ``tests/test_mim.py`` (the met4 strip over each unit), signoff's extraction of the cell miller before and after, and the prediction check on the extracted block at nine corners (``make check-prediction`` after ``signoff run``)
     - the met4 over each unit is a 1 um strip, and the coupling from OUT to each of tn2 and bn2 fell from 152.1 to 23.5 fF (``doc/miller.md``). On the extracted block at commit 17fca11 the worst GBW error of the prediction is +10.3% at ss_cold, inside the 15% bar, and the extracted GBW is 2.221 MHz at ss_cold. The sizer's loop model does not carry the routed wiring beyond the floorplan's estimate
