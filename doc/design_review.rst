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
     - Not built: ``swank:fits:thevenin``, ``swank:playback:glitch``.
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
       Liberty at ss_n40C_1v44 and ff_150C_1v95 beside tt_025C_1v80 (``doc/ci_sample.rst``). The models built at
       60 C and 137.5 C from interpolated tables are not built: ``swank:playback:interpolated_temperatures``.
   * - 10
     - The nand2_4 holding resistances nearly meet when hot, so the table-swap fault vanishes at 150 C.
     - medium
     - Fault cases at tt_025C_1v80.
     - Not built: ``swank:faults:nand2_4_table_swap``, ``swank:faults:doc``.

2. Cases of the second review
=============================

The second review of the plan raised the four cases below. Each is kept with what was run for it and where the rule
now stands. Cases 1, 2 and 4 concern parts that are not built, so no simulation was run for them. Case 2 was
worked by hand from its own figures (a 1.8 V/ns victim, a 0.4 V dip at 1.3 V, 222 ps late), and it holds.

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
     - not built yet
     - Ramp subcircuits serve as aggressor models only, and a switching victim is always the macromodel, held to
       the unchanged glitch and pushout bounds. ``swank:pushout:ramp_family_role``.
   * - 2
     - A first-crossing measure of the noisy delay misses a victim that crosses 50 % again after a late dip.
     - not built yet
     - The noisy delay is measured to the last 50 % crossing at the receiver input, in both decks and in the
       search, with a case that crosses 50 % more than once. ``swank:pushout:last_crossing``.
   * - 3
     - Driver models are fitted and played back at one input slew only.
     - held; not built yet
     - The deck ``tests/cases/review/input_slew.sp`` (hd inv_2, tt, 25 C), which ``tests/review.rs`` renders and runs,
       shows it. From a 20 ps to a 600 ps input (20 to 80 %), the output rise into 5 fF moves from 37 to 199 ps of delay
       and from 32 to 119 ps of 20 to 80 % time. Into 100 fF the delay moves from 389 to 659 ps and the edge from 531 to
       539 ps. Driver subcircuits must take an input-slew parameter, ramps are fitted over several NLDM slews and the
       covering rule spreads input slews. ``swank:fits:input_slew``.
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
     - Not built: ``swank:faults:nand2_4_table_swap``, ``swank:faults:nor2_1_holding_length``,
       ``swank:faults:doc``.
   * - 14
     - A holding model with one output capacitance at the rail erred by up to 5.9 mV.
     - medium
     - Output capacitance over output voltage and a charge table in the holding model.
     - Output capacitance at nine biases from 0 to Vdd for every held and disabled state, over temperature:
       ``src/measure/sweep.rs`` tests ``step_check_holds_its_limit_both_ways`` and
       ``step_past_the_limit_fails_the_results`` (the ac figure against the charge of a 20 mV output step, in every
       sweep deck), ``tests/sweeps.rs`` ``hd_inv_2_sweeps_at_tt``. The charge table and the holding subcircuit are
       not built: ``swank:subcircuits:holding``.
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
