.. ---------------------------------------------------------------------------
.. design_review.rst      Design review findings and what covers them
.. ---------------------------------------------------------------------------

=============
Design Review
=============

1. Findings of the plan review
==============================

The table below keeps each finding of the design review of the plan with its severity, its fix and the test or run
of this project that covers it. A finding whose part is not built yet names its row of ``signoff/pending`` instead.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test, run or pending row
   * - 1
     - A ramp fitted into 100 fF alone missed the glitch bound on every line tried.
     - high
     - Ramp fitted at five loads and taken at the effective capacitance; escalation on any miss.
     - The ramp is fitted at the five loads and seven input slews and interpolated over load and slew
       (``src/fit/thevenin.rs`` tests, ``tests/ramp_fit.rs``, ``tests/ramps.rs``, README section 8). Not built: the
       effective-capacitance index, ``swank:fits:thevenin``, and the glitch playback on lines,
       ``swank:playback:glitch``.
   * - 2
     - A ramp cannot follow a switching victim pushed by an aggressor (clkbuf_4 pushout 40 % low).
     - high
     - Current-source macromodel as the acceptance model.
     - Not built: ``swank:fits:macromodel``, ``swank:playback:pushout``.
   * - 3
     - hdll headers set ``slew_derate_from_library`` to 0.75, which puts every hdll table off if ignored.
     - high
     - One conversion function with the header's derate for every edge, transition and kit look-up.
     - ``tests/slew.rs``: ``hdll_inv_2_hand_calculation`` on the kit header and index, and
       ``libraries_have_their_own_derate``, which fails when both libraries are given the same derate. The CI
       sign-off of ``signoff/ci_hdll.toml`` re-simulates the hdll arcs.
   * - 4
     - ebufn_2 with TE_B=1 floats near mid-rail, so enable and disable measures stay unresolved.
     - high
     - Enable edges from the opposite rail, disable edges into a resistor, disabled I-V for both levels of A.
     - ``tests/liberty.rs``: ``every_ebufn_2_edge_resolves`` (every ebufn_2 edge of both libraries at the three CI
       corners tt_025C_1v80, ss_n40C_1v44 and ff_150C_1v95, at the lightest and heaviest kit loads) and
       ``disable_edge_that_never_moves_fails_naming_its_arc``;
       ``src/measure/nldm.rs`` tests ``enable_starts_at_the_opposite_rail_and_disable_pulls_through_a_resistor``,
       ``disable_values_need_room_for_the_move``, ``disable_delay_step_by_hand`` and
       ``disable_check_limit_both_ways``. The CI sign-off re-simulates the A and enable arcs of ebufn_2 in both
       libraries; it does not simulate ``three_state_disable``, so every run holds the disable delay step between the
       two heaviest loads to the hand figure of the resistor's charging (run report). Disabled I-V and output
       capacitance at both levels of A: ``tests/sweeps.rs`` ``hd_ebufn_2_disabled_output_at_tt`` and the
       ``src/measure/sweep.rs`` tests ``disabled_tables_and_floating_levels``, ``floating_level_limits`` and
       ``free_level_check_just_past_its_limit_both_ways`` (the free output's operating point against the table's
       zero crossing, in every sweep deck of a three-state cell). hd ebufn_2's hvt pull-up holds only 0.27 V
       against 10 kohm at ss and -40 C, so a disable edge needs its enabled level further than the 10 % move from the
       resistor's rail rather than on its own rail's side of mid-supply. The CI sample writes ebufn_2 at
       tt_025C_1v80, ss_n40C_1v44 and ff_150C_1v95, and the full run at all 14 corners (``reports/full.md``).
   * - 5
     - One deck for each search step would need 12,320 decks and 146 min on 8 cores.
     - high
     - Whole search in one deck by ``alter``; temperatures looped in one deck; N found once a geometry.
     - Temperatures looped in one deck: the sweep deck of ``src/measure/sweep.rs``. Deck, run and time counts of
       the main job, the ngspice time of every cell-corner and the wall time of ``.ci/run`` on 8 and 2 cores are in
       ``reports/ci.md`` (runs L and M). Every deck carries the model section inline, which ngspice reads in a
       median 0.43 s where the ``.lib`` call took 6.78 s (``reports/ci.md``, section 4; ``tests/liberty.rs``
       ``inline_model_section_equals_the_lib_call`` holds both to equal figures). The search is not built:
       ``swank:search:alignment``.
   * - 6
     - The met2 ground capacitance read from the rule file is 8 % above OpenRCX's extraction.
     - high
     - Per-unit tables characterised with OpenRCX, wire totals gated within 0.5 %.
     - Not built: ``swank:wires:model``, ``swank:wires:check``.
   * - 7
     - Random cases cannot serve a CI sample; fault entries would fail at random.
     - medium
     - Covering rule with only geometry drawn; CI and fault cases named.
     - Not built: ``swank:cases:covering_rule``.
   * - 8
     - The Devgan slope taken from the fitted ramp understates the peak (61 mV against 120.5 mV).
     - medium
     - Bound check with the steepest aggressor slope of the reference run.
     - Not built: ``swank:closed_forms:devgan``.
   * - 9
     - The CI corners had one temperature a process, so no temperature interpolation ran in CI.
     - medium
     - ff at 100 C and 150 C in one deck, a model at 125 C from interpolated tables, one-point axes refused.
     - ``src/table.rs`` tests ``one_point_axis_refuses_interpolation`` and
       ``temperature_axis_off_the_grid_and_in_its_last_interval`` (five temperatures, 60 C and 137.5 C against hand
       figures). The CI sweeps run every temperature of tt, ss and ff in one deck a process and cell, and CI writes
       Liberty at ss_n40C_1v44 and ff_150C_1v95 beside tt_025C_1v80 (``doc/ci_sample.rst``). The holding models at
       60 C and 137.5 C from interpolated tables are played back at tt in CI and at every process in the full run
       (README section 7), with the current's logarithm straight in 1/T between grid temperatures
       (``src/fit/model.rs`` tests ``current_off_the_grid_in_an_inner_and_the_last_interval`` and
       ``current_on_the_grid_is_its_column_and_off_the_table_fails``); the switching half is not built:
       ``swank:playback:interpolated_temperatures``.
   * - 10
     - The nand2_4 holding resistances nearly meet when hot, so the table-swap fault vanishes at 150 C.
     - medium
     - Fault cases at tt_025C_1v80.
     - Not built: ``swank:faults:nand2_4_table_swap``, ``swank:faults:doc``.

2. Cases of the second review
=============================

The second review of the plan raised the four cases below. Each is kept with what was run for it and where the rule
now stands. Cases 2 and 4 concern parts that are not built, so no simulation was run for them, and case 1 a
pairing that is not built yet. Case 2 was worked by hand from its own figures (a 1.8 V/ns victim, a 0.4 V dip at 1.3 V, 222 ps late), and it holds.

.. list-table::
   :header-rows: 1
   :widths: 4 40 16 40

   * - No.
     - Case
     - State
     - Rule and cover
   * - 1
     - The ramp family is held to a pushout bound that section 5.2 expects it to miss, so its rows never leave the
       pending list.
     - ramps built; the pairing not built yet
     - Ramp subcircuits serve as aggressor models only, and a switching victim is always the macromodel, held to
       the unchanged glitch and pushout bounds. The ramp subcircuits are written and played back against the
       transistor cells as drivers of lumped loads (README section 8, ``tests/ramps.rs``). The glitch and pushout
       playback that pairs them with the macromodel is not built: ``swank:pushout:ramp_family_role``.
   * - 2
     - A first-crossing measure of the noisy delay misses a victim that crosses 50 % again after a late dip.
     - not built yet
     - The noisy delay is measured to the last 50 % crossing at the receiver input, in both decks and in the
       search, with a case that crosses 50 % more than once. ``swank:pushout:last_crossing``.
   * - 3
     - Driver models are fitted and played back at one input slew only.
     - held; ramps built, covering rule not built yet
     - The deck ``tests/cases/review/input_slew.sp`` (hd inv_2, tt, 25 C), which ``tests/review.rs`` renders and runs,
       shows it. From a 20 ps to a 600 ps input (20 to 80 %), the output rise into 5 fF moves from 37 to 199 ps of delay
       and from 32 to 119 ps of 20 to 80 % time. Into 100 fF the delay moves from 389 to 659 ps and the edge from 531 to
       539 ps. Driver subcircuits must take an input-slew parameter, ramps are fitted over several NLDM slews and the
       covering rule spreads input slews. The V-t sweep now runs seven slews of each arc's kit index, and each ramp
       subcircuit takes the parameter ``slew`` and is played back between fitted slews (README section 8,
       ``src/measure/sweep.rs`` test ``vt_tables_by_arc_edge_slew_and_load``, ``tests/sweeps.rs``
       ``hd_inv_2_sweeps_at_tt``, ``tests/ramps.rs``). The covering rule is not built:
       ``swank:fits:input_slew``.
   * - 4
     - Test cases have a width but the wire tables hold minimum width only.
     - not built yet
     - A width axis in the OpenRCX tables, widths outside it refused, widths between grid points spread by the
       covering rule. ``swank:wires:width_axis``.

3. Findings of the review of the second turn
============================================

The review of the changes made after the first slice raised findings 11 to 15. Each is kept below with the test or
run that covers it here, or the row of ``signoff/pending`` where its part is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test, run or pending row
   * - 11
     - The first slice averaged 221 s of ngspice a cell-corner, past what the 45 min budget of 168 cell-corners
       allows.
     - high
     - Cost target of about 100 s a cell-corner, cell-corners run side by side, error-controlled stepping.
     - The ngspice time of each cell-corner of the CI sample and the summed ngspice time over wall time over
       workers are in ``reports/ci.md``. The full run of all 168 cell-corners, ``swank run --sample full`` on 8
       cores, gives its wall time, summed ngspice time, mean ngspice time a cell-corner, parallel efficiency, peak
       memory and warm-cache time in ``reports/full.md``.
   * - 12
     - The job failed when any arc missed the unseen-point bound, so a staged publish would leave CI with no
       Liberty at all.
     - high
     - An arc that misses leaves its cell out of the written Liberty, and the job requires its pending row with the
       measured error. A miss without its row fails the job, as does any run error.
     - ``tests/liberty.rs``: ``arc_past_the_bound_is_left_out_and_needs_its_row`` (one arc at 100.4 % of the
       bound: the Liberty holds the other cell and reads back in OpenSTA, the missing row is named with its error,
       the row on the list lets the job pass, and at 100 % both cells are written) and
       ``unmeasured_share_fails_the_selection``. ``tests/flow.rs``:
       ``two_jobs_at_once_succeed_and_a_failed_job_leaves_the_last_set`` runs a job whose NLDM decks fail and
       checks that the last published set stands whole.
   * - 13
     - The planted holding faults had no work item, and a lumped bench moved the nor2_1 peak by only 14.6 mV.
     - high
     - Both holding faults on a named 1 mm coupled ladder, with the hand calculation.
     - ``[[fault]]`` entries ``nand2_4_table_swap`` and ``nor2_1_holding_length`` of ``signoff/ci_hd.toml``, each a
       patch of ``tests/faults/`` caught by its named case of ``tests/cases/holding_faults.toml`` on a 1 mm met2
       ladder (1237.8 ohm, 52.1 fF to ground, 104.5 fF coupling) at tt_025C_1v80; only the nor2_1 case's reference
       deck reads the copied netlist ``tests/fixtures/sky130_fd_sc_hd__nor2_1.spice``. ``doc/faults.rst`` gives the
       hand calculation of each case and the runs F1 to F8 that confirm it (clean +0.5 and +0.2 mV, faulted -126.3
       and -43.3 mV; clean +0.3 and +0.1 mV in run V of ``reports/ci.md``, after the capacitance moved to the I-V
       table's points); ``tests/cases.rs`` ``fixture_equals_the_kit_cell``. CI runs ``swank cases`` clean and the
       sign-off's faults check runs both patches (run V of ``reports/ci.md``). The third fault stands on
       ``swank:faults:coupling_scaled`` and ``swank:faults:doc``.
   * - 14
     - A holding model with one output capacitance at the rail erred by up to 5.9 mV.
     - medium
     - Output capacitance over output voltage and a charge table in the holding model.
     - Output capacitance at the 81 points of the I-V table, -0.5 Vdd to 1.5 Vdd, for every held and disabled state, over
       temperature (README section 4): ``src/measure/sweep.rs`` tests ``step_check_holds_its_limit_both_ways``,
       ``step_past_the_limit_fails_the_results`` and ``capacitance_biases_span_the_iv_table``,
       ``tests/sweeps.rs`` ``hd_inv_2_sweeps_at_tt``. The charge table of ``src/fit/model.rs`` (tests
       ``charge_*``) and the holding subcircuit of ``src/write/subckt.rs``; ``tests/subcircuits.rs``
       ``charge_current_on_a_ramp_against_a_hand_figure`` and ``pwl_current_off_its_grid_against_a_hand_figure``
       hold the written subcircuit in ngspice to hand figures. Every run plays each model back against its
       transistor cell and reports the table model beside the linear form (section "Holding playback" of the run
       report, run V of ``reports/ci.md``). The 1 mV share is met at 39 of the 124 places played in CI, and each
       model that misses it somewhere stands on ``signoff/pending`` as ``swank:holding_share:*`` with its worst
       figure; in the two-stage cells the output stage's gate feedback is most of the error
       (``tests/cases/review/holding_gate_feedback.sp``).
   * - 15
     - Two jobs that both succeed could move ``tables/`` and ``lib/`` in turn, so sign-off would read one job's
       tables beside the other's Liberty.
     - medium
     - Run folders belong to one runner, and a job publishes its outputs in one step: the staged set is renamed
       into ``build/published/`` and the link ``build/current`` is swapped to it, under a publish lock.
     - ``tests/flow.rs``: ``two_jobs_at_once_succeed_and_a_failed_job_leaves_the_last_set`` (two jobs on one
       build folder from an empty cache, both succeed, one whole set is published). ``src/stage.rs`` tests:
       a staged set is not visible before its publish, a dropped stage leaves nothing, and a folder of an older
       layout is replaced.

4. Findings of the review of the wire, glitch and pushout work items
====================================================================

The review of the work items that follow the ramp fits (wire tables and cases, glitch playback with the closed
forms, and the macromodel with the alignment search) raised findings 16 to 20. None of their parts is built yet, so
each names the rows of ``signoff/pending`` that stand for it until it is.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test, run or pending row
   * - 16
     - A TE_B disable edge of hd ebufn_2 gave 5.0 mV of glitch on an inv_2 victim at 1 mm of met2, far below the
       100 mV that the covering rule asked of every aggressor edge.
     - high
     - Disable edges leave the aggressor and switching-victim coverage; the disabled output is covered as a held
       victim at A=0 and A=1.
     - Not built: ``swank:cases:covering_rule``, ``swank:playback:glitch``.
   * - 17
     - OpenRCX interpolates between the distances of its rule table, and a plain spacing grid put 4.8 % on the met2
       coupling at its 0.35 um breakpoint.
     - high
     - The spacing grid of each layer is made of its rule table's distances; met2 is the rule file's Metal 3.
     - Not built: ``swank:wires:model``, ``swank:wires:check``.
   * - 18
     - An hd nor2_1 victim held high on 2 mm of met2 dipped below half the supply, and its last 50 % crossing
       followed every later aggressor edge, so the search found no worst skew inside its window.
     - high
     - The last crossing is taken within the quiet crossing plus the output transition; a held glitch past the
       threshold is a noise failure.
     - Not built: ``swank:pushout:last_crossing``, ``swank:search:alignment``.
   * - 19
     - The kit's OpenRCX rule files hold one width a layer, so a width axis could not fail its own test.
     - medium
     - Lines keep the minimum width, other widths are refused, and the width row stays on the list.
     - Not built: ``swank:wires:width_axis``.
   * - 20
     - ``alter`` of a parameter on a subcircuit instance fails in ngspice 45, and ``alterparam`` with ``reset``
       undid an earlier ``alter`` of a capacitor.
     - medium
     - The search alters a voltage source, the aggressor's input ``pwl`` or the ramp source inside its subcircuit.
     - Not built: ``swank:search:alignment``.

5. Findings of the review of a0d4051
====================================

A review of commit a0d4051 ran the project as a new user would and probed its failure modes. Its findings are
numbered 21 to 30 and kept below with the test or run that covers each here.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test, run or pending row
   * - 21
     - A deck whose ngspice never ends hung the job with its progress line frozen.
     - high
     - Every child run has a fixed time limit (ngspice 30 min, Yosys 120 s), past which its process group is ended
       and the job fails naming the deck or Liberty and the kept log.
     - ``tests/runner.rs``: ``a_deck_whose_ngspice_never_ends_fails_at_the_time_limit`` (a sleeping stand-in with a
       1 s limit set by the test). ``src/spice/stop.rs`` tests ``a_child_past_its_limit_is_ended_with_its_group``
       and ``a_child_that_ignores_sigterm_past_its_limit_gets_sigkill``. The Yosys limit runs through the same
       wait; no test reaches it end to end. A failed mapping keeps its files under ``build/runs/failed/mapping/``:
       the last step of ``tests/flow.rs`` ``sigterm_and_sigkill_during_mapping_leave_no_yosys``.
   * - 22
     - Yosys outlived a SIGTERM of the job, and ngspice runs outlived a SIGKILL of it.
     - high
     - One spawn path for every child: its own process group, ``PR_SET_PDEATHSIG`` set before exec, and a guard
       process, told of each group by the child before exec, that ends the groups still open when the job dies.
     - ``tests/flow.rs``: ``sigkill_during_ngspice_runs_leaves_no_run``, ``sigterm_during_ngspice_runs_leaves_no_run``
       and ``sigterm_and_sigkill_during_mapping_leave_no_yosys`` (a stand-in Yosys with a child of its own).
       ``src/spice/stop.rs`` tests ``helpers_of_a_child_that_ended_end_with_it``,
       ``the_guard_ends_the_groups_still_open_when_its_input_closes``, ``the_guard_ends_only_the_groups_left_open``
       and ``guard_lines_by_hand``. Repeat counts of the first test under load: ``reports/ci.md``, runs AM to AO.
   * - 23
     - A job narrowed to one corner replaced the whole published set, so ``build/lib`` lost the Liberty that
       sign-off reads.
     - high
     - A job carries the Liberty files and tables of the last set that it did not make, when the same program,
       ngspice and kit files made them; it refuses to drop cells of a file it rewrites unless ``--replace`` is
       given. A narrowing that leaves a Liberty without an inverter, a buffer and a two-input gate fails before
       any run, and a full sample narrowed by cell keeps every corner.
     - ``tests/flow.rs``: ``narrowed_job_carries_what_it_did_not_run`` and
       ``unmappable_narrowing_fails_before_any_run``. ``src/stage.rs`` tests
       ``outputs_not_made_are_carried_with_their_job_and_report``,
       ``a_rewritten_liberty_without_cells_of_the_last_set_is_refused``,
       ``a_stale_output_is_refused_and_replace_drops_it``, ``files_no_record_names_are_refused`` and
       ``a_garbled_or_partial_record_fails_naming_it``. ``src/flow.rs`` tests ``stale_outputs_are_told_apart`` and
       ``full_sample_narrowed_by_cell_keeps_every_corner``.
   * - 24
     - A cell missing from the kit netlist was published around with exit 0; asked alone it failed naming a
       deleted staged file.
     - high
     - A missing cell is printed on stderr with its row ``swank:cells:LIB/CELL``, and the job stops before its runs
       unless the list holds that row; a Liberty that would hold no cell fails naming the cell and the kit file.
     - ``tests/flow.rs``: ``missing_cell_fails_without_its_row_and_when_asked_alone`` and
       ``missing_cell_with_its_row_is_left_out_and_named``, on a copied kit whose hd netlist lacks buf_8.
   * - 25
     - The pending list accepted a one-word reason, a repeated key, items naming no known cell, corner or arc, and
       a list with no configuration beside it.
     - medium
     - Each is refused with the file, line and reason; project items come from one list in
       ``src/report/pending.rs``.
     - ``src/report/pending.rs`` tests ``strict_rows_fail_naming_file_line_and_reason`` (cases under
       ``tests/cases/pending/strict/``), ``list_without_configuration_fails`` and
       ``strict_rows_of_every_known_form_pass``.
   * - 26
     - After SIGINT the last line blamed an unrelated deck, and stopped decks were counted as failed.
     - medium
     - A stopped job prints one line naming its signal and counts nothing as failed.
     - ``tests/flow.rs``: ``sigterm_ends_the_job_and_its_ngspice_runs``, ``sigint_ends_the_job_and_its_ngspice_runs``
       and ``sighup_ends_the_job_and_its_ngspice_runs`` read the job's stderr.
   * - 27
     - In a log the progress line was printed for every deck, and its time left misled while refinement added
       decks.
     - medium
     - In a log a line each 5 % of the total and one at the end; while refinement is under way the line gives no
       time left.
     - ``src/spice/progress.rs`` tests ``a_log_gets_a_line_each_twentieth_of_the_decks``,
       ``a_growing_total_keeps_a_log_to_a_line_each_twentieth_of_the_total``, ``refinement_under_way_gives_no_time``
       and ``a_terminal_gets_a_line_each_deck``.
   * - 28
     - The enable bench copied the timing of the sign-off's own enable decks.
     - high
     - The other driver on the bus is defined from the arc's own index. An enable edge starts from an output that it
       holds at the opposite rail from the operating point (finding 36), and the run report gives each enable arc's
       widest delay spread after a bus turnaround.
     - ``src/measure/nldm.rs`` tests ``enable_starts_at_the_opposite_rail_and_disable_pulls_through_a_resistor``,
       ``enable_falls_from_a_held_output_or_after_a_turnaround``,
       ``turnaround_needs_a_cycle_no_shorter_than_its_fast_ramp``,
       ``enable_energy_from_the_ramp_and_the_bus_at_its_rail``, ``spread_share_of_the_bound_by_hand`` and
       ``widest_spread_in_either_order``; ``src/report/run.rs`` ``enable_spread_row_by_hand``;
       ``tests/liberty.rs`` ``enable_spread_against_a_separate_deck`` (a second deck,
       ``tests/cases/liberty/ebufn_2_enable.sp``). The review deck ``tests/cases/review/enable_history.sp`` moves
       each choice of the turnaround. Sign-off of every enable item at all 14 corners: ``reports/full.md``,
       sections 8 and 13.
   * - 29
     - The slow-cold kit medians (18.4 % hd, 19.4 % hdll) were about twice those of the other corners, and their
       cause was not looked into.
     - medium
     - Measured: the ss section of the model library slows the nfet less, against its tt section, than the kit's
       slow-cold tables do; a pre-driven input removes a further part in hdll. Swank's figures and the sign-off's
       own ngspice runs agree at ss.
     - ``reports/full.md`` section 9, runs Q to W. ``tests/review.rs`` renders and runs the slow-cold decks and holds
       their figures: ``slow_cold_drive_keeps_its_figures``, ``slow_cold_threshold_keeps_its_figures``,
       ``slow_cold_typical_keeps_its_figures``, ``slow_cold_original_models_keep_their_figures``,
       ``slow_cold_predriver_keeps_its_figures`` and ``slow_cold_grid_keeps_its_medians``.
   * - 30
     - The committed test decks named the kit by the absolute path where it lies on one machine.
     - medium
     - The decks are templates whose ``{{models}}`` and ``{{netlist}}`` fields are filled from ``$PDK_ROOT`` as the
       main job fills its own.
     - ``tests/review.rs``: ``committed_decks_load_no_file_of_their_own`` and
       ``review_deck_runs_from_a_kit_elsewhere`` (a kit under a linked root), with the figures of each earlier review
       deck held by ``input_slew_keeps_the_figures_of_review_case_3``, ``held_state_ties_keeps_its_figures`` and
       ``capacitance_frequency_keeps_its_figures``.

6. Findings after the reviews
=============================

Findings raised after the reviews are kept below with the test, run or pending row that covers each. Rows 36 and 37
come from the project's own runs, and row 38 from coupled-line decks that this repository does not hold.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test, run or pending row
   * - 36
     - Enable tables after a bus turnaround were faster than an output held at the opposite rail, by up to 2.8
       times the bound (hdll ff_150C_1v95).
     - high
     - Enable tables from the held output.
     - ``tests/liberty.rs`` ``hdll_ebufn_2_enable_table_against_a_held_output`` and
       ``ebufn_2_enable_tables_against_a_held_output_where_the_sign_off_differs``; ``reports/full.md`` section 13.
   * - 37
     - Ramps missed between fitted loads at slow inputs (hd nor2_1, 10 fF: +21.3 %); 17 of 24 cells unplayed.
     - high
     - Grids grow at interval thirds; every cell played, at no read point (review finding 31).
     - ``src/fit/ramp_grid.rs`` and ``tests/ramp_grid.rs`` tests.
   * - 38
     - README read as laid-out cells; written disabled ebufn_2 models fail 15 mV on short coupled lines from a rail
       start.
     - medium
     - README says both.
     - README opening and section 7; not built: ``swank:playback:glitch``.
