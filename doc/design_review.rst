Design review
=============

The plan for dac10, *witradix architecture*, went through one design review before any design work started.
Three reviewers who had no part in the plan took part, and each looked for one kind of failure: ordinary
operation, then limits, errors and mode changes, then budgets. Every finding was checked before the plan was
fixed, and no requirement was eased. The findings and their fixes are those of *Design review of the
architecture*. We keep them here in the project's own terms, with the test or run that covers each one.

Equation, constraint, table and section numbers refer to "Digital Pre-Correction Method for Mismatch in DACs
with Built-in Self-Measurement" (Harpe et al.).

Findings
--------

The numbers below come from the review's ngspice decks on the kit and from the review's behavioural model of the
algorithms, as marked in each row. R1 and R2 were checked again by measuring the width ratios with the review's
ngspice decks, in which a 2 um cell carried 1.065 to 1.276 four-unit currents. R3 was checked with the review's
behavioural model, R4 by working equation (8) through, and R5 to R7 by reading the plan.

Covers marked "later" belong to parts that are not built yet. Each of them stays on the pending list
(signoff/pending) until it is built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix in the plan
     - covered by
   * - R1
     - Large sources built of 2 um cells (m = 4), with a 0.5 um unit and a reference diode of 0.5 um units. A
       cell outside the widest width bin does not carry m units. In the review's ngspice decks a 2 um cell carried
       1.07 (tt 27 C) to 1.29 (ss -40 C) times four units, and full scale ran from 0.89 mA (ff 27 C) to
       1.20 mA (ss -40 C), above the full_scale row.
     - high
     - Every current-source device lies in the widest bin (W >= 7 um), where a cell of 4 or 8 units tracks its
       units at all nine corner and temperature points. The reference diode is a replica of the array's mix of
       cells. ``witradix size`` predicts full scale at the nine points and refuses a design outside the
       full_scale row (*witradix architecture*, "Sources and cells" and "Bias and noise").
     - Now, in part, by ``tests/test_layout.py::test_current_source_devices_in_widest_bin``. Every
       current-source device the array generator draws, the reference group included, must be at least 7 um
       wide.

       The ratio tables of ``witradix lut`` give the current of 4 and 8-unit cells of the 7 um unit at all nine
       points. At L = 0.5 um and 0.15 uA they are 1.0013 to 1.0614 (*Device lookup tables*, "The unit cell").

       Now, by the sizing. ``tests/test_size.py::test_r1_narrow_bin_cells_with_a_unit_diode_are_refused``
       sizes cells of four 0.42 um units with a diode of single units, and ``witradix size`` must refuse the
       predicted full scale at a named point. The same mix in the widest bin with a replica group stays inside
       the row, and the chosen design predicts 1.0068 to 1.0094 mA at the nine points (*Sizing*).
       ``tests/test_size_fullscale.py`` holds that prediction at tt 27 C within 1 % of an ngspice operating
       point of the schematic array.

       Later, in full, by the full_scale row at ss -40 C and ff 27 C in the full-scale bench, not written yet
       and kept on signoff/pending.
   * - R2
     - Unit counts rounded with tt currents. In the review's ngspice decks source 10 (192 cells of m = 4)
       carried 906.6 unit currents at ss 125 C against 835 for the sources below it. In the review's behavioural
       model that gap of about 10 LSB gave an INL of 8.4 LSB and a DNL of 10.2 LSB. Checking at every corner
       instead, with a failing source treated as an error, stopped the sizing for every design the transistor
       cap allowed.
     - high
     - Cells of one bin, as in R1. Each source is rounded with the largest per-unit current of its cell type at
       any of the nine points, and constraint (4) is checked at each point (*witradix architecture*,
       "Algorithms").
     - Now, in part, by the integer form of the redundancy solver with given ratios.
       ``tests/test_redundancy.py::test_counts_rounded_with_one_ratio_fail_where_it_is_larger`` rounds with a
       per-unit ratio of 1.0 and must fail at source 7 at a point of 1.063, and
       ``test_rounding_takes_the_largest_ratio`` rounds with both points in both orders.

       Now also by the sizing, which rounds with the per-unit currents of the sweep tables at the nine points.
       ``tests/test_size.py::test_r2_counts_rounded_at_tt_fail_at_the_first_multi_unit_source`` rounds with
       the tt 27 C currents of the tables and must fail constraint (4) at the first source of 8-unit cells
       with those of ss 125 C, and ``test_r2_counts_rounded_at_the_worst_point_pass`` rounds at all nine
       points and passes.

       Later, in full, by the dnl row at ss in the linearity bench, not written yet and kept on
       signoff/pending.
   * - R3
     - In the review's behavioural model a design with a yield of 93 % passes 38 of 40 samples with a
       probability near 0.5. The earlier rule of 199 passes in 200 bounds the yield only to 97 %, which gives
       0.90.
     - high
     - The number of sources is chosen for a behavioural yield of at least 99 % over 20000 converters at tt,
       with the lookup-table current of each cell type (*witradix architecture*, "Algorithms").
     - Now, in part, by the yield search of the redundancy solver.
       ``tests/test_redundancy.py::test_search_refuses_a_design_just_below_target`` refuses 19799 passes of
       20000 and takes 19800, and ``witradix radix`` picks 16 sources at 12 bits. The sizing requires the
       yield at every one of the nine points, not at tt alone, and
       ``tests/test_size.py::test_count_just_below_the_target_is_refused`` refuses 19799 at one point of two.

       Later, in full, by the mc_linearity row of the linearity bench, not written yet and kept on
       signoff/pending.
   * - R4
     - Working equation (8) through with one cell as its unit, alpha_0 = 0.7416 rounds to zero cells and every
       source gets zero. With two cells and a check margin of one cell, every source of the first cut fails the
       check.
     - medium
     - The unit of equation (8) is g >= 2 cells, set in spec/dac10.toml, with a spread of
       sigma_cell / sqrt(g). After rounding, the check in cells is
       ``g - n_j + sum(n_i, i < j) >= lambda sigma_cell sqrt(sum(n_i, i <= j))``, and a source with no cell is
       an error (*witradix architecture*, "Algorithms").
     - Now, by the integer form of equation (8) in the redundancy solver.
       ``tests/test_redundancy.py::test_g_below_two_refused`` refuses g = 1, and
       ``test_first_cut_passes_with_two_cells`` checks the first cut with g = 2,
       ``test_constraint_broken_by_one_cell_fails`` and ``test_constraint_met_exactly_passes`` hold the check
       at its edge, and ``tests/test_size.py::test_g_below_two_is_refused`` refuses g = 1 in spec/dac10.toml,
       which sets g = 2.
   * - R5
     - The sizing wrote the committed sizes.json itself, so ``[[rebuilt]]`` compared the file with itself. A
       fault build through ``make`` would size the design again and undo double_mid_source.
     - medium
     - The sizing writes build/dac10/sizes.json. ``witradix build`` reads the committed
       design/dac10/sizes.json, ``[[rebuilt]]`` compares the two, and double_mid_source rebuilds with
       ``witradix build`` only (*witradix architecture*, "Tool").
     - Now, in part. ``witradix size`` writes build/dac10/sizes.json only, and signoff/dac10.toml lists
       design/dac10/sizes.json as a ``[[rebuilt]]`` view against it, which ``signoff run`` compares.

       Later, by ``witradix build``, which reads only the committed file, and by the double_mid_source fault.
       Neither is built yet, and both stay on signoff/pending.
   * - R6
     - If ``make test`` calls ``make``, the sign-off runs twice. The review puts that at about 87 minutes
       against the budget of 60.
     - medium
     - ``make test`` builds from source, runs pytest and then one whole ``signoff run``, and does not call
       ``make`` (*witradix architecture*, "Build and CI").
     - Now, by ``make test`` itself and the step times it prints in CI.
   * - R7
     - When every smaller source is kept, omega_j is only their sum, and the pre-correction of section III-D
       cannot fill the gap above it.
     - medium
     - The measurement of section III-C.1 reports such weights as saturated (*witradix architecture*,
       "Algorithms").
     - Now, by the reference model of the measurement algorithm. ``tests/test_model.py::test_measure_by_hand``
       has a source one gap too large whose weight must be reported as saturated, and
       ``tests/test_yields.py::test_a_gap_above_source_two_fails_every_converter`` shows that such a gap fails
       the DNL of every converter.

Checked and holding
-------------------

These are the reviewers' results. Only the first was run again at the time of the review, and the others are
carried over as the reviewers reported them.

- Equation (8) gives Table I, and the yield rule picks 16 sources at 12 bits, where 15 sources reach 84 % to
  87 % (the review's behavioural model). Our own model agrees. ``witradix radix`` picks 16 sources, and 15
  sources passed 86.8 % of the 1536 converters run before the search stopped them (see *Redundancy,
  measurement and pre-correction models*).
- The ascending measurement loop gives an INL near 96 LSB, and doubling any of sources 3 to 10 gives a DNL of
  1.5 to 112 LSB (the review's behavioural model). Both ascending_measurement and double_mid_source can
  therefore fail their rows once the clean design passes.
- Array noise at 1 MHz was 23 to 27 pA/rtHz over the corners with a quiet gate line, and with a filter of
  300 kohm to 500 kohm the total stayed near 25 to 29 pA/rtHz (the review's ngspice decks). Our lookup tables
  give 0.287 to 0.297 pA/rtHz for one unit at 0.15 uA at the nine points, which is 23.4 to 24.2 pA/rtHz for
  6647 units with a quiet gate line (*Device lookup tables*, "The unit cell").
- A 2000-transistor netlist loads in about 9 s and 1.6 GB (the review's ngspice decks), and the benches fit the
  CI budget at -j 3.
- A rough transistor model settled from 511 to 512 and back within 0.5 LSB in 0.9 ns with the 250 ohm, 1 pF
  load (the review's ngspice decks).
- The switch of the largest source sits at 0.53 V to 0.66 V at ss, lower than the first plan said, with over
  0.3 V left for the cascode and the unit (the review's ngspice decks).
