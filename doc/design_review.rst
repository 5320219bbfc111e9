Design review
=============

The plan was reviewed by reviewers who had no part in writing it. They worked
concrete cases through the plan and reported each fault with the case that
makes it fail. The first table holds the findings of the design review of the
first plan. The second holds four cases of a second review, worked from the
plan and the specification, which concerned parts not built at the time. The
third holds a case that the first run of the tight capacitance check found,
the fourth two cases from building the three-state arcs, the fifth the
review of the change to per-table grids, per-set model copies and the pool's
worker count, the sixth the cases from building the Monte Carlo chains
and the review of them, the seventh the review of the sigma check and the
depth-4 replay, and the eighth the fourth review of the shared plan, which
made the release run fit one machine, with the cases found while building it.
The ninth holds the review of the change to the CI sample and the cases found
while building the mapping, SDF and path checks, and the tenth the fifth review
of the shared plan, which made the nominal library a release as the Monte Carlo
views are, and which plans every cell's extraction from layout. The shared plan numbers the first two cases of the
second review R12 and R13, and this table keeps those names.
Each row gives the fix or the rule adopted and the test or run in this project
that covers it. Where that test does not exist yet, the row says "not built
yet" and names the missing part.

Design review of the first plan
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Yosys cannot map any design onto the six cells of the first set,
       because ABC finds no two-input NAND or AND and no buffer among them.
     - high
     - nand2_1 and buf_1 join the first set, so the locked cell list holds
       eight cells.
     - nand2_1 and buf_1 are characterised in CI and written into the
       library. ``make map`` maps the four designs of ``designs/`` onto every
       library in ``build/lib/`` in CI and fails on an ABC error, a cell
       outside the library or an empty netlist. ``tests/test_map.py`` maps
       the adder onto a hand-written library without a NAND, AND or buffer
       and requires the ABC failure.
   * - R2
     - Monte Carlo as first planned needs several times the CI budget,
       because every transistor expands all 48 model bins and six chains
       share one deck.
     - high
     - The decks use trimmed models that keep only the bins the netlists
       need, and a sample is one deck per chain. CI runs three arcs and
       ``make release`` runs all of them.
     - The trimmed models are built, and ``tests/test_kit.py`` holds them to
       the whole library within 0.01 % on a clkinv_8 arc and on one deck for
       each device and size bin that the configured cells use, with one copy
       per set of cells that share a deck (R16 below).
       ``test_trimmed_mismatch_models_match_whole_library_per_bin`` does the
       same for the tt_mm copies with a fixed seed. A chain sample is one
       deck, CI runs the three arcs of ``[ci] montecarlo_arcs`` and
       ``make release`` runs every arc. ``.ci/run`` prints the minutes of
       each step and the Monte Carlo step's CPU time, and the README gives
       them for a 2-core run.
   * - R3
     - An ebufn_2 enable arc never reaches 50 %, because a disabled Z on a
       capacitor rests near its driven level. A disable arc into a capacitor
       never gets there either, and in a chain every later stage starts
       already enabled.
     - high
     - Enable arcs start Z at the other rail by ``.ic``. Disable arcs add a
       pull resistor and end at a 10 % departure, tried against signoff
       first. Three-state Monte Carlo tables are composed from single stages.
     - signoff ``arcs`` passes the ebufn_2 enable tables in CI with Z
       started at the other rail. signoff does not simulate disable arcs,
       so ``osocvgen/qa/disable.py`` checks them in CI against a second
       simulation (case 6 below).
       ``test_enable_deck_starts_at_the_other_rail_and_triggers`` renders
       the enable deck, finds the ``.ic`` line and runs it with both
       measures triggered, and
       ``test_disable_deck_pulls_to_the_other_rail_and_triggers`` does the
       same for the disable deck. ``make release`` composes the enable and
       disable tables from single stages (case R23 below), and
       ``test_three_state_stage_deck_runs`` and
       ``test_composed_arc_in_the_side_files`` cover the deck and the
       composition. The CI sample holds no three-state arc.
   * - R4
     - A fault planted in the project's fa_1 extraction cannot fail ``arcs``
       while signoff simulates the same netlist, and the kit median moves
       too little to show it.
     - high
     - signoff extracts fa_1 on its own. If the two extractions disagree
       beyond the arc bound, fa_1 is left out and listed (case 3 below).
     - fa_1 is characterised in CI on the project's Magic extraction
       (``osocvgen/extract.py``, ``tcl/extract.tcl``), and signoff extracts
       it on its own (``parasitics = "c"``). In the run on commit 6dfd0a4
       the unfaulted fa_1 passed ``arcs`` against signoff's extraction, with
       an extracted median of 8.24 %. The ``[[fault]]`` entry of
       ``tests/faults/fa1_carry_pmos_length.patch`` rebuilds fa_1 with the
       carry pull-up at twice its length and must fail ``arcs``.
   * - R5
     - fa_1 and o311ai_4 have so many side states that their refined files
       grow past 50 KB.
     - medium
     - Side states that agree within 2 % or 0.5 ps share one group with the
       slowest state's values. Each table is refined on its own centre
       points and boundary edge midpoints at 80 % of the arc bound, every
       refined grid is written as a named template shared by the tables
       that have it, and the writer refuses a file over 50 KB.
     - Merging, per-table refinement and the 50 KB refusal are built.
       Refinement renders the file on the larger grids before it adds
       points (``test_refinement_counts_bytes_first``), only a table whose
       own centre points or boundary edge midpoints miss gains points
       (``test_only_the_missing_table_is_refined``), and the writer refuses
       a file one byte over the limit (``test_write_at_the_limit``).
       o311ai_4 refines 20 of its 60 tables in two rounds and comes to
       44201 bytes in the run named in ``reports/refinement-tt.md``, and
       ``test_o311ai_4_fits_at_the_grid_its_bound_needs`` renders those
       grids under 50 KB. fa_1 keeps its 18 side states in 18 groups at the
       kit's grids, needs no refinement and comes to 44129 bytes.
       ``test_fa_1_fits_at_the_kit_grid`` renders 18 groups of values in
       its range at those grids.
   * - R6
     - A rule that late derate must not rise with depth fails clean tables
       of inverting cells, whose edges alternate along the chain, and the
       depth-4 replay is too weak to catch a reversed table.
     - high
     - The shape rule is dropped. Every written entry is checked against
       derates recomputed from the stored samples, and late at least 1 and
       early at most 1 stay.
     - ``osocvgen/qa/derate_tables.py`` and
       ``osocvgen/qa/derate_invariants.py`` run in ``make check`` in CI.
       The ``aocv_depth_reversed`` fault fails the table check and passes
       the invariant check, and the ``derate_swapped`` fault fails both.
       ``tests/test_derates.py`` holds the table check to the written
       rounding at the first and the last depth and the invariants to 1
       from both sides.
   * - R7
     - A sigma bound of one or three sampling errors fails often by chance,
       and with fixed seeds the same failure comes back on every run.
     - medium
     - The bound is k times the root sum of both runs' sampling errors, with
       k set for a 1 % chance of any false failure in the run. The kurtosis
       in it is capped (case 2 below).
     - ``osocvgen/qa/sigma_check.py`` and ``osocvgen/qa/derate_replay.py``
       in ``make check`` in CI (case R29 below).
       ``test_sigma_bound_by_hand_at_100_and_200_samples`` holds the bound
       to a hand calculation, ``test_sigma_check_just_inside_and_past_the_bound``
       puts a difference one part in a million inside and past it with the
       runs in both orders, and ``test_replay_just_inside_and_past_its_bound``
       does the same for the replay. The ``sigma_doubled`` fault fails the
       sigma check, as ``test_sigma_check_compares_the_written_coefficient``
       does on one arc line.
   * - R8
     - OpenSTA's default SDF rounding moves a three-stage mux2i_2 path by
       more than 0.5 ps after read-back.
     - medium
     - The SDF is written with ``-digits 6``, and SDF values are compared
       within the written rounding.
     - The SDF read-back in ``make map`` on every design in CI (bound
       0.1 ps, 0.002 ps the largest move on commit 3286797), and the
       views-agree check in ``make views``, which holds 768 SDF values to
       the Liberty lookup within the sixth decimal.
       ``tests/test_map.py`` and ``tests/test_views_agree.py`` hold both
       checks to cases just past their bounds.
   * - R9
     - o311ai_4 differs from the kit's tables by up to 42 %, so its own
       median can miss the bound, and mux2i_2 has little margin.
     - high
     - signoff judges the median pooled over each netlist kind, and the
       project reports each cell's own. Where the pool misses, the furthest
       cell is left out and listed, and its fix is extraction.
     - signoff ``reference`` runs in CI on the seven written plain cells,
       o311ai_4 among them, and ``reports/kit-correlation-tt.md`` gives
       each cell's own median with the run that made it.
   * - R10
     - LVF taken from chain samples would spread one point's sigma over
       tables where sigma varies about 25 times, and the mean delay can be
       negative at slow slews and light loads.
     - medium
     - LVF, in the next release, gets a single-stage mismatch run at every
       grid point. No ratio is taken of a mean that is not positive.
     - ``test_non_positive_mean_fails`` (a zero and a negative mean). LVF
       belongs to the next release.
   * - R11
     - CharLib builds one circuit per point, which takes hours with the
       whole model library, and it does not run with PyPI's PySpice.
     - medium
     - CharLib gets the trimmed models and a 3 x 3 grid on the CI sample,
       with the full run in ``make release``. A tested adapter bridges the
       PySpice gap.
     - Not built yet. The CharLib job and its adapter are missing.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - #
     - Failing case
     - Severity
     - Rule adopted
     - Covered by
   * - R12
     - Depth n is timed from the chain input, so depth 1 spans the driver
       and the first measured stage. A stage of 50 ps mean and 2 ps sigma
       then gives a 2.8 % coefficient and a 1.085 late derate instead of
       4.0 % and 1.12, and every check that shares the definition agrees.
     - high
     - Depth n is timed from the driver stage's output, which is the input
       of measured stage 1, to the output of stage n. One depth-1 mean and
       sigma is checked against a separate single-stage mismatch deck.
     - ``osocvgen/qa/depth_one.py`` in ``make check`` in CI compares every
       arc and edge of the CI sample with ``osocvgen/decks/single_stage.sp.j2``,
       a deck of its own with its own measures and seeds.
       ``test_depth_one_check_passes_equal_runs_and_fails_a_shifted_one``
       holds the check to equal and shifted runs, and its first CI-sample
       run found case R21 below.
   * - R13
     - One mis-measured sample raises both the written sigma and the
       sample kurtosis. The larger kurtosis widens the bound enough to pass
       a sigma 2.2 times too large.
     - high
     - The kurtosis used in the sigma sampling-error bound is taken from the
       samples but never above 4. A sample set whose kurtosis exceeds 6
       fails until its outlying samples are explained.
     - ``test_kurtosis_past_the_limit_fails`` runs the set of 99 normal
       samples and one 20 sigma high through ``derates.check_kurtosis`` and
       the depth-1 check, which must fail, and
       ``test_sigma_error_caps_the_kurtosis`` and
       ``test_samples_with_kurtosis_above_four_are_capped`` hold
       the cap. In the 200-sample sigma check,
       ``test_outlier_twenty_sigma_high_fails_the_sigma_check`` runs that
       set against a clean one and must fail, and
       ``test_kurtosis_just_inside_and_past_the_limit_in_either_run`` and
       ``test_replay_kurtosis_just_inside_and_past_the_limit`` put a
       kurtosis just inside and just past the run's limit into either run.
       The fixed limit of 6 has since given way to a limit computed for the
       run's number of sets (``tests/test_kurtosis_limit.py``).
   * - 3
     - If the two fa_1 extractions disagree and signoff is pointed at the
       project's netlist, ``arcs`` compares the tables with the netlist that
       made them. A netlist that lost capacitance then passes, since the
       netgen check sees only devices and the kit median allows 10 %.
     - high
     - The ``netlist =`` fallback is dropped. If the extractions disagree
       beyond the arc bound, fa_1 is left out of the library and listed
       with its error, with a ``tool:`` row if signoff is at fault.
     - signoff ``arcs`` on fa_1 against signoff's own extraction in CI.
       fa_1 is never pointed at the project's netlist.
   * - 4
     - The tight check compares the whole driver delay, most of which is
       the driver's own. ``bench/capacitance_case.py`` shows it on clkinv_8
       driving mux2i_2 A0. A capacitor 25 % above the written value moves
       the driver delay by 4.4 %, inside a 5 % bound.
     - medium
     - Compare charge, not delay. A clkinv_8 driver, its input at the
       grid's slowest slew, drives the pin in the side state and at the
       load that set the written value, through the resistor that gives
       the written value a single-pole edge of that slew. The
       voltage-weighted charge that it delivers over the pin's own voltage
       must lie within 5 % of the written capacitance.
     - ``osocvgen/qa/pincap.py`` runs in CI as ``make check`` on the
       rise and fall capacitance of every written pin.
       ``tests/test_pincap.py`` holds the bound just inside and just past
       5 % on both sides and both edges, finds a 2.5 fF capacitor cell as
       2.5 fF with an edge of 1.45 to 1.7 ns and fails it when written 6 %
       high, checks the series resistor against a hand calculation on
       both edges, and fails on a charge of the other edge's sign, an
       unsettled run, a missing measure, slew thresholds out of order or
       a garbled Liberty value.

Pin capacitance method
----------------------

The first run of the tight capacitance check found one more case in the
plan. It changes the measurement of pin capacitance, so it is kept here in
the same form.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - #
     - Failing case
     - Severity
     - Rule adopted
     - Covered by
   * - 5
     - A pin is not one fixed capacitor. Its charge before the delay
       threshold sets a driver's delay, and the gate-drain charge that
       flows while the cell's own output switches slows the second half
       of the driver's edge.
     - high
     - ``rise_capacitance`` and ``fall_capacitance`` are the
       voltage-weighted capacitance, 2 / V^2 times the integral of the
       drawn charge over the input voltage, measured over the ramp at the
       slowest slew of the grid, each the largest over the loads and side
       states. The whole-swing charge that signoff's rough check compares
       lies within its factor of 1.35.
     - The tight capacitance check and the design paths of
       ``config/design_paths.toml`` in CI, and
       ``test_charge_is_averaged_over_the_input_ramp``,
       ``test_ramp_capacitance_of_an_ideal_and_a_two_part_pin``,
       ``test_pin_capacitance_is_the_largest_at_the_given_slew`` and
       ``test_written_capacitance_names_its_state_and_edge``.
   * - R74
     - A strong driver into clkinv_8 A falling is timed slow when the
       whole swing is written, and a weak one fast when only the charge
       to the delay threshold is.
     - high
     - The voltage-weighted capacitance of case 5.
     - Design path rows ``clkinv_fanout_in_y0`` and
       ``clkinv_fanout_in_y0_light``, and the adder4 rows, among them
       ``adder4_cin_sum0``, where nand2_1 drives clkinv_8 A over three
       stages.

Three-state outputs
-------------------

Building ebufn_2 found two more cases in the plan. Both were worked through
against the plan and the specification before the parts below were built.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - #
     - Failing case
     - Severity
     - Rule adopted
     - Covered by
   * - 6
     - The plan tries its disable convention against signoff and adopts
       signoff's if they differ. signoff does not simulate disable arcs at
       all and only notes them, so nothing would ever hold a disable table,
       and a table measured the wrong way round would pass.
     - medium
     - The plan's convention stays (a 100 kOhm pull to the other rail and
       a 10 % departure). The project checks each disable table at two
       points that no grid or refinement step simulated, against its own
       waveform deck and a crossing search in Python, within the arc bound.
     - ``osocvgen/qa/disable.py`` in ``make check`` in CI.
       ``tests/test_disable.py`` holds the crossing search to a hand
       calculation, the bound just inside and just past both of its terms,
       and one ebufn_2 point to ngspice, and fails on a garbled or missing
       Liberty, a missing waveform and an output that never departs.
   * - 7
     - The plan takes Z's capacitance by the input pins' method. That
       method ends the charge at the input's delay threshold, which means
       nothing on an output that no edge of the cell drives, and a value
       measured with the driver still on would take the driver's current
       for charge.
     - medium
     - Z is swung from rail to rail by a source in every state that floats
       it, and the charge over the swing, divided by the supply, is written.
       A small-signal AC measure averaged over 18 biases across the swing
       must agree within 10 %, and a conductance as large as the
       susceptance fails the check as a driven output.
     - ``osocvgen/qa/three_state_cap.py`` in ``make check`` in CI.
       ``tests/test_three_state.py`` finds a 2.5 fF capacitor as 2.5 fF,
       holds the bound just inside and just past 10 % on both sides, and
       shows both the transient measure and the check failing with the
       driver on.

Per-table grids, model copies and workers
-----------------------------------------

After the first seven cells landed, the plan changed in four places: grid
refinement per table, one trimmed model copy per set of cells that share a
deck, workers from the affinity mask, and the landed pin capacitance
definition. One reviewer who had no part in the change worked cases through
it on this machine.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - #
     - Failing case
     - Severity
     - Rule adopted
     - Covered by
   * - R16
     - The tight capacitance deck drives mux2i_2 A0 from clkinv_8. With one
       trimmed copy per cell it includes two copies that both define
       ``sky130_fd_pr__nfet_01v8``, and ngspice stops with a fatal error.
       clkinv_8's copy alone lacks a bin that mux2i_2 needs.
     - high
     - One trimmed copy for each set of cells that share a deck, cut from
       the union of their netlists and named by the sorted cell names
       (``build/kit/models/tt/clkinv_8+mux2i_2.spice``). A deck includes
       exactly one copy.
     - ``test_two_cell_deck_includes_one_trimmed_copy`` runs the two-cell
       deck with its one copy, holds its bins to the union of the two
       cells', and shows the same deck with both cells' own copies failing
       in ngspice. In signoff's fa_1 fault build only fa_1's decks are
       simulated again.
   * - R17
     - A buf_1 cell_rise table with its own 8-slew ``index_1`` under a
       7-slew template reads in OpenSTA and in ``yosys read_liberty -lib``,
       but ``abc -liberty`` asserts in its Liberty reader and ends "ABC
       failed with status 6", so no design maps.
     - high
     - A refined grid is written only as a named template, shared by every
       table of the cell with that grid, never as table-level index lines.
     - ``test_yosys_maps_onto_a_library_with_a_refined_table`` maps a
       four-bit adder with ``abc -liberty`` onto a library that holds a
       refined table, and
       ``test_refined_table_reads_back_in_the_project_reader_and_opensta``
       reads the refined entry back through the project's reader and
       OpenSTA. The Yosys mapping of the written library itself belongs to
       ``plan:yosys_mapping``.
   * - R18
     - Moving Z's capacitance to the charge up to the delay threshold gives
       ebufn_2 Z 2.488 fF rising and 2.626 fF falling, 18.1 % and 13.6 %
       below the 3.038 fF small-signal mean, because the floating stack node
       takes charge only in half of the swing.
     - medium
     - Z keeps the charge over the whole swing divided by the supply, as
       built (case 7).
     - The three-state capacitance check in ``make check`` in CI.
   * - R19
     - o311ai_4's first-round misses cover 20 of its 60 tables, so per-table
       grids were estimated at 45 to 52 KB, not clearly under 50 KB.
     - medium
     - Shared named templates count each grid once. If the file still
       passes 50 KB, o311ai_4 stays out and listed with the figures of each
       round, and no rule of the plan changes in the repair.
     - The refinement prints the file's bytes at each round. o311ai_4 came
       to 39125, 43756 and 44201 bytes over its three rounds and is in the
       library. ``test_o311ai_4_fits_at_the_grid_its_bound_needs`` holds
       the size.
   * - R20
     - The two capacitance items of signoff's rough check stand as
       ``tool:`` rows, though signoff measures what it documents (charge
       over the whole swing) and offers ``[models] differs`` for a
       definition that differs.
     - low
     - Resolved by case 5: the written value is the charge over the whole
       swing, signoff's rough check passes every pin, and no ``tool:`` row
       stands.
     - signoff ``arcs`` in CI, and the tight capacitance check on every
       pin edge in ``make check``.

Monte Carlo chains
------------------

Building the Monte Carlo step found two more cases, and one reviewer who had
no part in it then worked cases through the built step on this machine,
with probes of their own. The rows name the run or probe behind each figure.
The probes ran on the working tree of the change, before it was committed on
top of commit 81376a6.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - #
     - Failing case
     - Severity
     - Rule adopted
     - Covered by
   * - R21
     - The single-stage deck's load stage drove nothing, while stage 1 of
       the chain drives a load stage that is itself loaded. In the first
       run of the depth-1 check on the CI sample, clkinv_8's single-stage
       rise mean was 28.341 ps against the chain's 28.827 ps, with a bound
       of 0.104 ps, and the check failed.
     - high
     - The load stage drives one more copy of the cell, in the chain and in
       the single-stage deck, so that stage 8 and the single stage see the
       load that stage 1 sees. The next run gave 28.849 ps against
       28.827 ps.
     - The depth-1 check in ``make check`` in CI.
   * - R22
     - A largest transient step of 2 ps costs about twice the CPU time of
       10 ps on the CI sample (a 40-sample probe of clkinv_8 chains took
       233 CPU-s at 2 ps and 117 CPU-s at 10 ps on 8 workers).
     - low
     - The largest step is 10 ps. In that probe the means of the three CI
       arcs at depths 1 and 8 moved by at most 0.1 % and sigma / mean by
       at most 1 % of itself between the two steps.
     - The probe only. No test in CI compares the two steps.
   * - R23
     - ebufn_2's enable and disable arcs have no chain, and each of their
       side states gives one edge, where the writers and the table check
       expected both edges for every arc.
     - medium
     - Their samples are single stages with TE_B driven through buffer
       copies of ebufn_2, Z started at the other rail or pulled towards it
       as in the nominal decks, and one edge per arc. The side files mark
       them composed, and the cell-level table of an edge is the worst
       over the arcs that have it.
     - ``test_three_state_stage_deck_runs``,
       ``test_composed_arc_in_the_side_files`` and
       ``test_composed_depths_sum_disjoint_samples``. A run of every arc of
       ebufn_2 passed the three derate checks, and so did the release pass
       on commit d717f90, whose four composed arcs are committed.
   * - R24
     - Stage 1 was driven by a cell copy that was driven by an ideal 40 ps
       ramp, so its input was cleaner than that of every later stage, and
       the single-stage deck shared the arrangement. In the reviewer's probe
       on the built clkinv_8 samples, stage 1 rise had a sigma of 0.211 ps
       against 0.27 to 0.33 ps for the deeper rise stages, and one more
       copy in front of the driver moved the depth-1 rise mean from 28.827
       to 29.533 ps and the POCV rise coefficient from 0.00732 to 0.00898.
     - high
     - A pre-driver copy drives the driver stage, in the chain and in the
       single-stage deck. The depth-1 check also compares stage 1 with
       stage 3 of the same chains, which drives the same edge through two
       measured stages.
     - The stage-3 comparison of the depth-1 check in ``make check`` in CI,
       and ``test_depth_one_check_fails_a_first_stage_unlike_stage_three``,
       where stage 1 and the single-stage deck move together by 5 ps and
       only the stage-3 comparison fails.
       The run after the change gave clkinv_8 a depth-1 rise mean of
       29.526 ps and a rise coefficient of 0.01004, and every stage-3
       comparison passed.
   * - R25
     - With the sample kurtosis in the sigma bound, the depth-1 check fails
       clean data more often than the 1 % that k is set for. A sample
       kurtosis below 3 narrows the bound, and the limit of 6 fails 0.03 %
       of clean sets on its own. The reviewer's simulation gave 1.78 % of
       clean runs of 12 comparisons and 8.4 % for a release run of 232.
     - medium
     - Not adopted. The plan fixes the formula (the kurtosis from the
       samples, never above 4, and a limit of 6), and the reviewer's fix
       (a floor of 3 and a limit of 8) changes it. Because the seeds are
       fixed, a false failure would come back on every run and would be
       listed as a miss with its figures.
     - ``test_clean_runs_fail_at_most_one_percent`` is a listed miss
       (strict xfail): 1.93 % of 3000 simulated clean runs of the CI
       sample's 24 comparisons failed. Since the depth-1 check reads the
       200-sample sigma run (case R29), 1.50 % of 3000 fail. Since it takes
       one kurtosis per arc class and run and the kurtosis limit is computed
       for the run's number of sets, 0.93 % fail, and the test is a plain
       one.
   * - R26
     - Composing depth n from samples i to i + n - 1 taken round the run
       reuses each stage sample at every depth, which raised the sampling
       error of sigma to 11.8 % at depth 4 and 16.6 % at depth 8 in the
       reviewer's simulation, against the 7.1 % of 100 independent samples,
       and biased sigma low by 2.2 % and 4.9 %.
     - medium
     - A composed arc runs 800 single stages, and depth n of sample i sums
       stage samples i n to i n + n - 1, so that no stage sample serves
       twice within a depth. The side files state that the correlation of
       neighbouring stages is not modelled.
     - ``test_composed_depths_sum_disjoint_samples``.
   * - R27
     - The CI sample's Monte Carlo takes about 20 CPU-minutes on this host
       (chains of 2.2 to 3.9 CPU-s a sample and single stages of 0.5 to
       1.0 CPU-s, from the reviewer's probe), against the plan's budget of
       8 CPU-minutes, which was measured on a host about twice as fast. A
       200-sample sigma run on chains and a depth-4 replay would add about
       39 CPU-minutes, and CI would pass 50 minutes on 2 cores.
     - medium
     - The CI step's minutes are measured and printed, and the README gives
       them for a 2-core run. The sigma check can run on the single-stage
       deck, which the depth-1 check holds equal to the chain's stage 1 (about
       7 CPU-minutes for 200 samples of the three arcs). That choice belongs
       to the sigma check's issue.
     - ``.ci/run`` prints the Monte Carlo step's CPU time.
   * - R28
     - A tool that reads the POCV blocks applies the cell's worst arc to
       every arc. On mux2i_2 the readable fall coefficient came from A0 to
       Y and was 2.29 times S to Y's own value in the reviewer's reading of
       the built files.
     - low
     - The file header and the README say that the readable values are the
       worst over the arcs run, and every arc's value stands in a comment
       line of a fixed layout.
     - ``tests/test_derates.py`` reads the arc lines back and holds them to
       the samples.

Sigma check and depth-4 replay
------------------------------

The design of the sigma check, the replay and their runs was written down
before it was built, and one reviewer who had no part in it worked cases
through it with numpy simulations of their own on a copy of the CI sample's
stored samples, while it was built. The run figures come from the CI sample's
run on the working tree before it was committed on top of commit 0302c27,
and the ebufn_2 figures from a run of every arc of ebufn_2 on the same tree
(6000 decks, 3089 CPU-s on 6 workers), which is not in CI.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - #
     - Failing case
     - Severity
     - Rule adopted
     - Covered by
   * - R29
     - A 200-sample sigma run on chains of depth 8 would add about 2300
       CPU-s to CI, and CI would pass its 50 minutes on 2 cores (case R27).
       One sample took 4.1 to 6.4 CPU-s as a chain of depth 8, 1.8 to 3.3
       as a chain of depth 4 and 1.0 to 1.5 as a single stage on the three
       CI arcs, on 6 workers.
     - medium
     - The sigma run is 200 single-stage decks (the three-state stage deck
       for an enable or disable arc) from the seeds of ``[seeds] sigma``,
       because the POCV coefficient is a depth-1 figure and the depth-1
       check holds that deck to the chain's stage 1. The separate run of
       100 single stages is dropped, and the depth-1 check reads the sigma
       run. The replay is 100 chains of depth 4 from the seeds of
       ``[seeds] replay``, and 400 summed stages for a composed arc. The
       sigma and replay runs of the CI sample took 753 and 767 CPU-s on 6
       workers.
     - ``.ci/run`` prints the CPU time of every step, and the Monte Carlo
       step prints that of each run and writes it to
       ``build/montecarlo/tt/run.json`` for the report.
   * - R30
     - With each set's own kurtosis in the sigma bound, a set whose
       kurtosis falls below 3 narrows its own bound. The reviewer's
       simulation of 100000 clean CI runs (100 against 200 normal
       samples, 6 comparisons) failed 1.97 % of them. The specification
       asks for the bound as one figure per arc class.
     - medium
     - The kurtosis in the bound is one figure per arc class and run: the
       greatest over the class's depth-1 sets (depth-4 sets in the
       replay), never above 4. A set whose own kurtosis passes 6 still
       fails its arc and edge. The same simulation failed 0.91 % of clean
       runs. The classes are inverting, non-inverting and three-state, from
       the sense in the logic step's result. The depth-1 check keeps each
       set's own kurtosis (case R25).
     - ``test_class_kurtosis_takes_the_greatest_capped`` in both orders,
       ``test_arc_class_from_the_sense``, and the rate tests of
       ``tests/test_variation_rates.py``. Of 3000 simulated clean CI runs
       of the sigma check 1.20 % failed, and that test is a listed miss
       (strict xfail). The replay's 0.67 % passes. With the kurtosis limit
       computed for the run's number of sets, 1.03 % and 0.37 % fail.
   * - R31
     - The plan gives the sampling error of sigma only, and the replay
       compares derates, whose error also holds the error of the mean and
       its covariance with sigma.
     - medium
     - The error of (mean +- 3 sigma) / mean is 3 v sqrt((K - 1) / 4n +
       v^2 / n - g v / n) with v = sigma / mean and g the skewness, as the
       README derives. The reviewer's repeated sampling put it within 0.996
       to 1.005 of the sampled spread for normal and skewed sets, and a
       bootstrap of every stored depth-4 set within 0.996 to 1.005.
     - ``test_derate_error_by_hand`` and
       ``test_derate_error_against_a_bootstrap_of_one_sample_set``, on a
       wide set where the two small terms move the error by 15 % and on a
       narrow one.
   * - R32
     - The written derate is rounded to four digits, half a unit of which
       is about 4 % of the replay bound, and a true difference inside the
       bound can be pushed out by the rounding.
     - low
     - Half a unit of the written value's last digit is added to the bound
       of both checks, as the table check allows it.
     - ``test_written_rounding_widens_both_bounds_by_itself``.
   * - R33
     - Leaving an arc that misses out of the side files lowers the
       cell's ``lib_cell`` entries, which a tool then applies to that arc
       too. If mux2i_2 A0 to Y fall were listed, the readable fall
       coefficient would drop from 0.04608 to S to Y's 0.01649.
     - high
     - A cell with an arc listed as a miss of the sigma check, the replay
       or the depth-1 check (whose deck the sigma check trusts) gets no
       side files until the row is removed. The checks judge its arcs on
       the recomputed values and name them held back. A listed arc that
       passes fails the check, and a miss on a CI sample arc fails CI
       whether it is listed or not.
     - ``test_writer_holds_back_a_cell_with_a_listed_arc`` with either arc
       listed by either check, ``test_depth_one_miss_holds_back_the_cell``,
       ``test_listed_miss_outside_the_ci_sample_passes_and_a_listed_pass_fails``
       and ``test_listed_miss_alone_passes_outside_the_ci_sample``.
   * - R34
     - The kurtosis limit of 6 fails clean sets that are a little skewed.
       With lognormal samples of skewness 0.4, the largest skewness seen in
       the stored sets, 0.77 % of 100-sample sets pass 6, the limit alone
       fails 6.7 % of clean CI runs and 75 % of clean release runs of 120
       comparisons. With the kurtosis capped at 4, one sample 9 sigma out
       already fails the bound by itself.
     - medium
     - Not adopted. The plan fixes the limit, and a set past it fails until
       its outliers are explained. A release run that fails on it is
       listed with its figures. The stored sets had skewness -0.38 to 0.40,
       which normal sets of 100 also show.
     - ``test_sigma_check_clean_skewed_runs_fail_at_most_one_percent`` is
       a listed miss (strict xfail): 7.80 % of 3000 simulated clean CI runs
       with skewness 0.4 failed. With the limit computed for the run's
       number of sets (9.77 for the CI sample's sets of 100), 1.57 % fail.
   * - R35
     - The depth-1 check and the sigma check now read the same sigma run
       and test nearly the same statistic, so one chance failure can fail
       both. The reviewer's simulation put any of the three checks failing
       in 3.6 % of clean CI runs, against 3.9 % with the separate run.
     - low
     - Accepted, because both must pass and the separate run bought no
       lower rate. The sigma check trusts the single-stage deck only while
       the depth-1 check passes (case R33).
     - The depth-1 check and the sigma check in ``make check`` in CI.
   * - R36
     - A path sigma summed from the POCV coefficients treats the stages as
       independent, but a slow stage also slows the edge into the next
       one. On the CI sample the chain's sigma at depth 8 was up to 1.38
       times the root sum of the stage sigmas from the coefficients
       (clkinv_8 fall, mux2i_2 S to Y fall). The composed three-state arcs
       leave that correlation out too.
     - medium
     - The POCV header says that the coefficients treat stages as
       independent, and the Monte Carlo report gives the ratio for every
       arc and edge of the CI sample. It is reported and not gated. The AOCV
       derates come from the chains and hold the correlation.
     - ``test_report_holds_the_sigma_check_and_replay`` holds one ratio to
       a hand calculation.
   * - R37
     - With fixed seeds, a chance failure of a CI sample arc comes back on
       every run and cannot be listed, because a miss on the CI sample
       fails CI.
     - low
     - Not adopted for now. A new seed base would be a reviewed change of
       ``[seeds]``, with the failing figures kept in this table.
     - None. No CI sample arc has failed a variation check.
   * - R38
     - The first CI run of the change took 52.7 minutes on 2 cores, with the
       Monte Carlo step at 22.7 minutes (1323 CPU-s for the main chains,
       663 for the sigma run and 671 for the replay). Each deck ran a full
       half period after its second edge, although no edge follows it.
     - medium
     - A deck ends a tail after its second edge: twice its number of copies
       times the arc's nominal stage delay, at most a half period, with the
       second settle check at 98 % of the tail. The pulse keeps its points,
       so the deck is the same up to the new stop time. In a probe of three
       samples of each run of each CI arc, every delay equalled the full
       deck's to the last bit, at 8 % less CPU time in all. Two other
       savings were probed and not adopted: a largest step of 25 or 50 ps
       saved 3 to 24 % of a deck's CPU time but moved paired delays by up
       to 0.10 %, and the KLU solver ran a single-stage deck no faster.
       The CI run on commit 383a13d still took 53.1 minutes, so
       ``plan:ci_minutes`` stands in ``signoff/pending``.
     - ``test_every_deck_takes_the_chain_half_period_and_its_own_tail``
       (the tail is now the deck's own copies' stage delays in whole
       100 ps, case R40). ``test_tail_cut_leaves_every_delay_as_the_full_deck_gives_it``
       is a listed miss (strict xfail) since the 20 ps largest step was
       adopted: the cut tail moves clkinv_8's replay delays by up to 2e-5 of
       their value. The settings study ran every deck with its tail.

Release run and cheaper decks
-----------------------------

The shared plan's fourth review found R39 to R43 before the change was built.
R44 to R46 came from the settings study and the release run. R47 to R53 came
from one reviewer who had no part in the change and worked cases through the
built code with probes of its own, without ngspice. R54 came from the release
run of fa_1. The study's
figures come from ``reports/montecarlo-settings-tt.md``, generated on commit
a67d0a2.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - #
     - Failing case
     - Severity
     - Rule adopted
     - Covered by
   * - R39
     - A Dask worker runs tasks as threads of one process, so decks of one
       worker would share a run folder and its ``deck.sp``, and a sample
       could be filed under another seed's deck.
     - high
     - Each job gets a run folder of its own (host, process and thread) and
       its CPU time from its own child process, with the Dask backend.
     - Not built yet. The Dask backend comes with the ss and ff corners.
       The pool runs joblib's process workers, one folder each.
   * - R40
     - Without a floor, a half period of twelve stage delays moves by about
       1 ps when a nominal delay moves by 0.1 ps, which moved second-edge
       delays by up to 0.05 ps and a written coefficient's last digit.
     - high
     - Half periods and tails are whole 100 ps of the arc's stage delay
       times the deck's copies, and the record of the release holds each CI
       arc's deck hashes, so that a difference names the decks that changed.
     - ``test_small_nominal_change_leaves_the_chain_deck_alone`` (every CI
       arc, depth 8 and 4), ``test_half_period_is_whole_grains_of_the_stage_delays``
       and the record check in ``make check``
       (``tests/test_release_record.py``).
   * - R41
     - A study that bounds the mean shift as a share of the mean lets a chain
       shifted 0.45 % against the single-stage deck through, and the
       depth-1 check then fails on every run.
     - medium
     - The study bounds the paired sigma ratio of candidate to present
       (within 1 %, paired standard error below 0.5 %) and the difference of
       the chain's and the single-stage deck's depth-1 mean shifts (below a
       tenth of the depth-1 check's mean bound), and reports every shift.
     - ``bench/montecarlo_settings.py`` and its report. At 40 seeds the
       20 ps largest step passed (worst ratio 0.9945, shift difference 0.07
       of its limit) and was adopted. Every trtol above 0.15 missed.
   * - R42
     - No limit in robust sigmas meets both aims, and the fixed kurtosis
       limit of 6 fails clean skewed sets (case R34).
     - medium
     - The kurtosis limit is computed for the run's number of sets of each
       size: 9.77 (sets of 100) and 8.15 (sets of 200) for the CI sample,
       14.57 and 12.06 for a release of 476 and 120 sets.
     - ``tests/test_kurtosis_limit.py``: the limit against a plain
       simulation, sets just inside and past it, one sample 8 sigma out
       (fails), and the 7-sigma set that passes, a listed miss.
   * - R43
     - A release arc outside the CI sample that misses a check holds back
       its cell's side files, so a check of committed side files would fail
       on a missing file and a listed miss would fail CI.
     - medium
     - The release commits ``lib/tt/montecarlo_record.csv`` with every arc's
       values, held-back cells marked, and the record check reports a
       held-back cell as held back.
     - ``test_held_back_cell_passes`` and the failing cases of
       ``tests/test_release_record.py``.
   * - R44
     - With each deck on a half period of its own copies, the single-stage
       deck's second edge came 0.6 ns after the first, against the chain's
       1.4 ns, and on mux2i_2 A0 to Y rise the two depth-1 mean shifts
       differed by 0.20 ps against the study's limit of 0.041 ps (20 seeds).
     - high
     - Every deck of an arc takes the main chain's half period (twelve
       copies), and ends its own copies' settling time after the second
       edge. The same comparison then gave 0.0055 ps.
     - The settings study's depth-1 shift table, and
       ``test_every_deck_takes_the_chain_half_period_and_its_own_tail``.
   * - R45
     - One deck of each run of the 55 arcs outside the CI cells took 1251
       CPU-s on 3 workers beside the settings study, with a 10 ps step.
       Scaled to 100 chains, 200 single stages and 100 replay chains, the
       release comes to about 39 CPU-hours on a loaded host, past one
       session of 300 minutes on the host's 8 cores.
     - high
     - The release runs cell by cell in a fixed order (CI cells, then the
       cheap cells, o311ai_4 and fa_1), every deck goes to the simulation
       cache with its CPU time, and a cell that a run did not reach stands in
       ``signoff/pending`` as ``plan:montecarlo_release:CELL/tt``. The record
       holds the cells that were run whole, and its check fails on a cell
       that is neither in the record nor listed.
     - ``test_cell_listed_as_not_run_is_left_out_of_the_record`` and the two
       failing cases beside it.
   * - R46
     - The three-state stage decks keep the nominal decks' integration
       settings, which the study did not cover. A released output on the
       100 kOhm pull settles slowly, so the 2.5 ns floor was kept for them
       at first.
     - low
     - A probe of four seeds of each of ebufn_2's four enable and disable
       arcs settled within its band on five stage delays in whole 100 ps
       (0.6 to 1.0 ns), so those decks lost their floor too.
     - The settle check of every three-state sample in the release run.
   * - R47
     - A release miss listed for an arc outside the CI sample (mux2i_2 A1 to
       Y) names nothing that CI's three-arc run judges, so the sigma check,
       the replay and the depth-1 check failed it as a stale row, and a
       held-back cell could never pass CI.
     - high
     - A listed row of an arc that the logic step knows but the run did not
       simulate is printed and kept. A row of an arc that the run simulated
       and did not judge, or of an arc that the logic step does not know,
       still fails.
     - ``test_release_miss_of_an_arc_that_the_run_did_not_simulate_stands``
       for the three checks.
   * - R48
     - The record held deck hashes of the CI arcs alone, so a nominal change
       of 0.73 ps to mux2i_2 A0 to Y with A1 high and S low moves its half
       period from 1600 to 1700 ps and its committed rows go stale while CI
       passes.
     - medium
     - The record holds, for every arc, the SHA-256 over the first seed's
       deck of each run, and the record check renders those decks (without
       simulating them) and fails on any arc whose decks changed.
     - ``test_changed_decks_of_an_arc_outside_the_ci_sample_fail`` and
       ``test_first_decks_of_a_first_only_build_equal_the_full_run``.
   * - R49
     - The outlier limit judges the depth-1, stage-3 and depth-4 sets, and
       one sample 20 stage sigmas high at stage 6 left every judged set under
       the CI limit while its depth-6 set passed it in 94 % of the
       reviewer's trials and lifted the written depth-6 late derate from
       about 1.049 to 1.063.
     - medium
     - Not adopted in this change. Judging every written depth set changes
       the set counts that the limits are computed for and every check's
       verdicts, and it goes with the next change of the variation checks.
     - ``test_an_outlier_at_stage_six_fails_a_judged_set`` is a listed miss
       (strict xfail).
   * - R50
     - A grain crossing of one arc fails the record check with the decks that
       changed, but the advice was a whole ``make release`` of about 30
       CPU-hours.
     - low
     - The advice names ``RELEASE_CELLS`` for a release that stops short.
       The half periods themselves are not stored in the record.
     - ``test_changed_digit_or_hash_fails_and_names_the_deck``.
   * - R51
     - A cached deck's stored CPU time was written whenever a worker's clock
       moved, so the first cached deck of each worker took the time of the
       ``ngspice --version`` call, and a file cut short by a stopped run made
       every later run fail.
     - low
     - The version is asked before the clock starts, the time is stored only
       when the deck was simulated, under a name of the process's own and
       then moved into place, and an unreadable time counts as not stored.
       Stored times that earlier passes of this kind overwrote were removed
       from the cache, so those decks count as without a stored time.
     - ``test_cached_deck_reports_the_cpu_time_of_its_run``.
   * - R52
     - Two runs sharing the cache wrote the same ``.tmp`` file for a deck,
       and the later move could fail with an error outside the pool's.
     - low
     - Cache files are written under a temporary name of the process's own.
       Runs are not locked against each other, so a deck that both run is
       simulated twice.
     - Every deck of the pool tests is written that way. No test runs two
       processes on one cache.
   * - R53
     - A ``plan:montecarlo_release`` row for a cell that is not configured was
       accepted and passed forever.
     - low
     - The record's write and check fail on such a row.
     - ``test_not_run_row_of_a_cell_that_is_not_configured_fails``.
   * - R54
     - A release resumed from the cache sent every deck to the workers.
       joblib sized its batches on the fast cached decks, so fa_1's last
       300 or so fresh decks sat in one worker's batch and ran on one core
       while the other seven stood idle.
     - medium
     - The pool reads cached decks in the calling process and sends only
       fresh decks to the workers, one at a time.
     - ``test_cached_and_fresh_decks_come_back_in_order``, and the release
       pass on commit 1695952, which ran fa_1's last decks on 8 workers.

CI sample, mapping, SDF and paths
---------------------------------

R55 to R58 came from one reviewer who had no part in the change of the CI
sample, given the specification, the plan and the change, who worked cases
through it in copies of the project with decks read from the simulation cache.
R59 to R62 came from building the mapping, SDF, views-agree and path checks.
R63 to R66 came from a second reviewer of the change that completes the SDF's
three-state IOPATHs (R60), who ran OpenSTA on copies of the SDF before it was
built.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - #
     - Failing case
     - Severity
     - Rule adopted
     - Covered by
   * - R55
     - With buf_1 A to X in place of mux2i_2 S to Y in ``[ci]
       montecarlo_arcs``, 54 unit tests failed, because the release record
       tests built a release of clkinv_8 and mux2i_2 but read the real CI
       sample, and a listed-miss test took S to Y for a CI arc.
     - high
     - The release record tests write their own configuration with the CI
       arcs they build, and the listed-miss test names S to Y as a CI arc in
       a configuration of its own. The test that catches swapped edges stays
       on S to Y, whose rise and fall differ by 45 %, where buf_1's differ by
       0.2 %.
     - ``tests/test_release_record.py``,
       ``test_listed_miss_alone_passes_outside_the_ci_sample`` and
       ``test_chain_edges_match_liberty_lookup``.
   * - R56
     - The saving was given from the release's stored CPU times, which run
       about 1.2 times CI's, so the change saves about 7.9 minutes of CI
       rather than 9.5, and CI stays above the plan's 45 minutes.
     - medium
     - The change is kept for its measured saving, and ``plan:ci_minutes``
       keeps the figures of a timed CI run.
     - The CI run named in the README's CI table.
   * - R57
     - With buf_1 fourth in ``release_order``, a release that stopped after
       the third cell could not write its record, because a CI arc was not
       among its arcs.
     - low
     - buf_1 runs third, after the other CI sample cells.
     - ``[montecarlo] release_order`` in ``config/library.toml``.
   * - R58
     - The Monte Carlo report called the settings study's CPU table one of
       "each CI arc" and so named mux2i_2 S to Y as a CI arc.
     - low
     - The report names the study's arcs as the CI sample of the study's
       commit.
     - ``reports/montecarlo-tt.md`` from the release pass on a27ebae.
   * - R59
     - OpenSTA 3.1.0 passes on the largest slew over every arc into a pin,
       including arcs from side inputs that case analysis holds constant. On
       path10 with a falling input it put o311ai_4's A1 arc slew (132.6 ps)
       on fa_1's CIN where ngspice gave 30.6 ps, and the path came out
       +10.05 %, past the 10 % bound.
     - high
     - ``tcl/paths.tcl`` disables the side inputs' arcs of every stage with
       ``set_disable_timing`` beside the case analysis. path10 fall then lies
       at -1.03 %. The merge over the timing groups of the active pin pair
       remains and is reported as the slew term.
     - ``test_passed_slew_is_the_active_arcs_own`` and
       ``test_case_analysis_alone_passes_the_held_arcs_slew``, and ``make
       paths`` in CI.
   * - R60
     - OpenSTA 3.1.0 writes one ``IOPATH TE_B Z`` for ebufn_2 with the
       enable delays only, so an SDF reader takes them for 0Z and 1Z, and
       ``read_sdf`` annotates neither TE_B to Z edge from it. The bus
       driver's worst max path runs through a disable arc, where the
       read-back could not see an SDF error.
     - medium
     - The map step completes each three-state IOPATH to six values with
       OpenSTA's own disable delays and one comment line (R63 to R66). The
       read-back fails on any unannotated cell arc, and the views-agree
       check judges 0Z and 1Z against the disable tables.
     - ``test_every_cell_arc_of_the_bus_driver_is_annotated``,
       ``test_slower_disable_delays_fail_the_bus_driver_read_back``,
       ``test_sdf_carries_the_disable_delays`` and the three-state tests of
       ``tests/test_map.py`` and ``tests/test_views_agree.py``.
   * - R61
     - ABC maps the adder, the multiplexer tree and the bus driver onto
       clkinv_8, nand2_1, mux2i_2 and ebufn_2 only, so fa_1, o311ai_4,
       a2bb2o_1 and buf_1 never reached an SDF or the views-agree check.
     - medium
     - ``designs/cell_chain.v`` instantiates every library cell, and the map
       script reads the library as cells before the design.
     - ``make views`` in CI, 220 SDF values of ``cell_chain``.
   * - R62
     - OpenSTA adds a three-state output's own pin capacitance to the load
       of the net that it drives, which the A-to-Z and enable tables
       already hold in the extracted cell. The bus_driver design path
       a[0] rise to bus[0] came out +17.0 % (min +15.6 %) on commit
       0f9e915, where the path bound is 10 %.
     - high
     - ebufn_2 is left out of the library and listed with that figure.
       Z's capacitance must be measured with the driver off, and tables
       on the total net capacitance, which would suit OpenSTA, would miss
       signoff's ``arcs`` items by 5.1 % to 35.2 %.
     - The bus_driver row of ``config/design_paths.toml``, ebufn_2's row
       in ``signoff/pending``, and the three-state checks on the file
       that CI writes to ``build/left_out/tt/``.
   * - R63
     - A rule that completes every IOPATH ending on a pin with disable arcs
       also takes ebufn_2's ``(COND TE_B == 1'b0 (IOPATH A Z ...))``, which
       has no disable arc.
     - medium
     - The rewrite selects by pin pair: the IOPATH without a COND from a
       disable group's related pin, with exactly one enable and one disable
       group behind it.
     - ``test_conditional_iopath_of_the_output_is_left_alone``.
   * - R64
     - Every TE_B IOPATH of the four designs has equal min and max, so a
       rewrite that swapped them or wrote max twice would pass. Where TE_B
       is driven by a cell, OpenSTA gives 1Z a min above its max, because
       the disable cell_fall falls with slew.
     - medium
     - min and max are written as calculated, unsorted, and no check
       requires min at most max.
     - ``test_unequal_min_and_max_keep_their_order`` and
       ``test_unequal_min_and_max_agree_with_the_views`` on
       ``tests/cases/map/tiny_minmax.lib``, with min below max on 0Z and
       above it on 1Z.
   * - R65
     - OpenSTA never reads the 01 and 10 slots of a six-value IOPATH, so a
       wrong repeat passes the read-back.
     - low
     - The views-agree check requires 01 to equal Z1 and 10 to equal Z0.
     - ``test_repeat_that_differs_fails``.
   * - R66
     - ``report_dcalc`` prints two decimals by default, 3.2 ps off for
       ``_48_``, and the SDF run fails on any printed line.
     - low
     - The disable delays come from ``tcl/dcalc.tcl`` with nine decimals,
       in a run of their own, rounded once to six.
     - ``test_disable_delay_rounded_once_half_up``,
       ``test_hand_calculation_of_the_disable_delay`` and the views-agree
       check on every design.

Nominal release, CI sample of cells and extraction
--------------------------------------------------

R67 to R73 came from the fifth review of the shared plan, by one reviewer who
had no part in the change, who ran the project's Magic script on all eight
cells, applied the fa_1 fault patch to a copy, laid out a copy as CI would
leave it, and timed decks at tt, ss and ff. The shared plan keeps the
numbering. The cases that concern the ss and ff corners concern parts that
are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - #
     - Failing case
     - Severity
     - Rule adopted
     - Covered by
   * - R67
     - A device comparison in the extraction step stops the fa_1 fault's
       build, because the patch writes five pull-ups at L 0.30 where the
       kit has 0.15, and signoff counts a failed build as no catch, so an
       ``arcs`` fault entry would fail CI on every run.
     - high
     - The comparison is made on the written netlist and the carry fault
       becomes a ``command`` fault caught by it. Until that comparison is
       built, the fault stays an ``arcs`` fault, and its build names fa_1
       (``python -m osocvgen --corner tt sky130_fd_sc_hd__fa_1``), so the
       faulted copy characterises that cell alone and takes the others
       from ``lib/tt/``.
     - ``test_carry_fault_stops_the_extraction``
       and the cases of ``tests/test_extract.py``, which name the first
       device that differs, and the ``command`` fault
       ``fa1_carry_pmos_length`` in ``signoff/osocvgen.toml``, caught by
       the ``.ci/run`` of the README's CI table.
   * - R68
     - A copy laid out as CI leaves it (nominal results of the four sample
       cells only) stops the tight capacitance check and the release record
       check on a missing ``build/nominal/tt`` file, signoff's ``rebuilt``
       fails an entry whose globs hold 8 committed and 4 built files, and
       no Verilog model of a non-sample cell is written.
     - high
     - The checks read committed files and the records only. The nominal
       record holds the side state, edge and load that set each written
       capacitance, the Monte Carlo decks take each stage delay from the
       written Liberty, the merge and the Verilog writer read non-sample
       cells from ``lib/tt/``, the path and three-state capacitance checks
       read the merged library, and ``rebuilt`` has one entry per sample
       cell. The merged library names, cell by cell, whether a cell was
       made in the run or taken from the release of a named commit.
     - ``test_named_cell_is_made_and_the_others_are_released``,
       ``test_record_sources_give_the_decks_of_the_nominal_results``,
       ``test_stage_delay_by_hand``,
       ``test_check_reads_every_cell_from_the_merged_library``, and
       ``.ci/run`` on a clean clone, which characterises four cells.
   * - R69
     - At three corners the nominal and Monte Carlo samples come to 3 x 13.6
       minutes on 2 cores, and with the steps that run once CI reaches 60.7
       minutes before ``make check`` at ss and ff.
     - high
     - CI runs the Monte Carlo sample at tt only, and at ss and ff the
       nominal sample, with the side files of those corners from the
       release under its record.
     - Not built yet: the ss and ff corners. A timed ``.ci/run`` with three
       corners comes before the corner entries land.
   * - R70
     - ``python -m osocvgen`` imports none of the Monte Carlo modules, and
       CI's three Monte Carlo arcs hold no composed arc, so a change to
       ``derates.compose`` left CI green while the committed ebufn_2 AOCV
       file kept the old values.
     - medium
     - The Monte Carlo record holds the SHA-256 of each module and template
       that ``python -m osocvgen.montecarlo`` and ``python -m osocvgen.ocv``
       import, and the record check names each file that differs and asks
       for a release pass. The nominal record holds the same for ``python
       -m osocvgen``, its templates, the extraction script and the
       configuration less ``[ci]`` and ``[[path]]``.
     - ``test_changed_compose_in_a_copy_fails``,
       ``test_source_unlike_the_record_fails_and_is_named`` and
       ``test_changed_source_fails``.
   * - R71
     - The budget rows contradicted the measurements: tests and the fa_1
       rebuild came to 15.7 CPU-minutes against 10, a 35-minute CI left 1.5
       minutes for CharLib, and a 45 CPU-minute release cannot end in under
       5 minutes on 8 cores.
     - low
     - The budgets are restated from measured runs, each naming its run,
       with CharLib measured when it is built.
     - The timed ``.ci/run`` and the timed ``make release`` in the README.
   * - R72
     - With every cell extracted (capacitance only), signoff's pooled
       extracted median is 10.7 % against 10 %, o311ai_4 furthest at
       18.7 %, and the pool without it 9.2 %.
     - high
     - Extraction stays one method for every cell. The extraction work
       studies the furthest cells before it adopts the result, and where
       the pool still misses, the furthest cell is left out and listed with
       its signed median.
     - signoff ``reference`` in the ``.ci/run`` of the README's CI table
       (9.21 % over the seven cells of the library), o311ai_4's
       row in ``signoff/pending`` with its signed median, and
       ``reports/kit-correlation-tt.md``, which gives every cell's medians
       by table kind, plain and extracted, the grid regions and side
       states of the two furthest cells, and a second simulation on
       signoff's RC extraction of o311ai_4.
   * - R73
     - At ss, fa_1's deck stops before its output settles, because its
       settle floor was set at tt, and o311ai_4 cannot meet the arc bound
       within 50 KB on the ss grid.
     - high
     - A deck's settle time follows the cell's own delay at the corner, and
       a cell that cannot meet the bound within 50 KB at a corner is left
       out of that corner and listed with its figures.
     - Not built yet: the ss and ff corners.
   * - R75
     - Once ebufn_2 left the library, the map step failed bus_driver,
       because only instantiated cells were matched with the pending
       list and techmap places ebufn_2.
     - medium
     - One rule for instantiated and mapped cells.
     - ``tests/test_map.py``, listed, unlisted and mixed cases.
   * - R76
     - No path timed clkinv_8 driving four clkinv_8, a clock
       inverter's ordinary use, which OpenSTA timed 13.4 % slow.
     - high
     - Two fan-out design path rows.
     - ``config/design_paths.toml``.
