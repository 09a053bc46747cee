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
       wide. ``tests/test_build.py::test_every_array_device_lies_in_the_widest_bin`` holds the drawn
       dac10_array of the committed sizes to the same bound.

       The ratio tables of ``witradix lut`` give the current of 4 and 8-unit cells of the 7 um unit at all nine
       points. At L = 0.5 um and 0.15 uA they are 1.0013 to 1.0614 (*Device lookup tables*, "The unit cell").

       Now, by the sizing. ``tests/test_size.py::test_r1_narrow_bin_cells_with_a_unit_diode_are_refused``
       sizes cells of four 0.42 um units with a diode of single units, and ``witradix size`` must refuse the
       predicted full scale at a named point. The same mix in the widest bin with a replica group stays inside
       the row, and the chosen design predicts 1.0068 to 1.0094 mA at the nine points (*Sizing*).
       ``tests/test_size_fullscale.py`` holds that prediction at tt 27 C within 1 % of an ngspice operating
       point of the schematic array.

       Now, in full, by the full_scale row of the full-scale bench on the extracted dac10, which gave
       1.00736 mA at ss -40 C and 1.00645 mA at ff 27 C in the .ci/run of commit 0fbd3d0.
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

       Now, in full, by the dnl row at ss of the linearity bench on the extracted dac10 (0.168 LSB in the
       .ci/run of commit 0fbd3d0, *Linearity of the extracted block*).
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

       Now, in full, by the mc_linearity row of the linearity bench on the extracted dac10 (40 of 40 samples
       within 0.5 LSB in the .ci/run of commit 0fbd3d0, *Linearity of the extracted block*).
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

       Now, by ``witradix build``, which reads only the committed file and is what ``make layout`` runs.
       ``tests/test_build.py`` builds from the committed file into a scratch folder.

       Now, by the double_mid_source fault (tests/faults/double_mid_source.patch), whose ``[[fault]]`` entry
       fails on ``spec:dnl``. It doubles source 7 in the committed file and rebuilds with ``make layout`` only.
       Doubling a source from 7 up breaks constraint (4) at that source, so the gate on the committed counts
       is ``witradix constraint``, which ``make check-layout`` runs. ``witradix build`` draws such counts and
       prints a line that names the source and the point where the constraint fails.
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

Review of the sizing
--------------------

The sizing (*Sizing*) fills in what the plan left open and departs from it in places: a unit length of 1 um
instead of 0.5 um, a margin of 1.1 on the tables' spread, the yield required at all nine points, a reference
group trimmed with extra single units, the cascode bias branch and the drain voltages it sets, the filter, and
the conventional design. It had the same kind of review as the plan, by one reviewer who had no part in the
sizing. The reviewer rebuilt the whole analog path in ngspice from design/dac10/sizes.json (every source with its
cell count, cascodes, switches, drivers, the reference and bias branches and the kit's resistor) and ran
operating points, .noise, transients and Monte Carlo decks on it, with at most two ngspice runs at a time. The
decks gave the devices no drain or source areas, so drain capacitance is understated in them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - Output noise at 1 MHz and full-scale code was 133 to 201 pA/rtHz over the nine points against the noise
       row of 40, where the sizing predicted 25.1 to 26.1. The cascode bias branch gave 131 to 200 of it, and
       the vcas diode alone 168 at ff 27 C, almost all flicker. The drain nodes follow vcas and pull the shared
       gate line through the units' gate-drain capacitance, and at 1 MHz the gate line is held only by its own
       capacitance. With the gate line held by 1 F the bias branch gave 27.8, and with an ideal vcas the total
       was 24.5 to 24.9. The sizing's noise model held every cascode gate quiet.
     - high
     - A filter on the source cascodes' vcas (a res_high_po resistor from the vcas diode and a MOS capacitor),
       with the reference cascode left on the diode's own vcas, because on the filtered line the gate line
       overshot to 21.5 mA of full scale at power-up. In the reviewer's decks 400 kohm and 25 pF gave 24.2 to
       25.0 pA/rtHz. The noise model gains the gate line as a node and the bias branch as a contributor.
     - Now, by the sizing's vcas filter (837 squares and 72 capacitor fingers, *Sizing*) and its noise model,
       which puts the gate line and the drain nodes in one network at 1 MHz. ``tests/test_size_noise.py`` runs
       .noise on the whole analog path built from design/dac10/sizes.json at tt 27 C and ff -40 C, holds the
       sizing's total within 15 % and each contributor within 30 % (25.19 against 25.12 pA/rtHz at tt 27 C),
       and shows that the same netlist without the vcas filter gives 170.4 pA/rtHz.

       Later, by the noise row on the extracted dac10, and by a fault that removes the vcas filter and must
       fail spec:noise. Neither the bench nor the fault exists yet, and dac10:spec:noise stays on
       signoff/pending.
   * - S2
     - I(outp) alone settled after the 511 to 512 step in 6.1 ns at tt 27 C, 7.8 ns at ss 125 C, 6.1 ns at
       ss -40 C and 4.9 ns at ff -40 C against the settling row of 5 ns, and in 8.4 ns and 9.4 ns with drawn
       junction areas. The differential output settled in 1.6 to 2.7 ns. vcas dipped by about 30 mV on the
       step, and the outp switch turned on one inverter delay after the outn switch turned off, so the tail
       of source 12 fell to 0.33 V to 0.38 V at ss.
     - medium
     - The vcas filter of S1, which brought I(outp) to 2.6 to 4.0 ns (3.6 to 4.7 ns with junction areas) in
       the reviewer's decks, and drivers that switch both gates together, which gave 1.2 to 1.7 ns at ss 125 C.
     - Now, in part, by the slice schematics of ``witradix build``, whose drivers are two matched paths (two
       inverters to the outp switch, a pass gate and an inverter to the outn switch). On source 12's slice at
       ss 125 C the gates crossed within 21 ps of each other and I(outp) - I(outn) settled in 0.56 ns, against
       1.39 ns with the unmatched paths (*The block*, "Drivers"). Later, by the settling bench, which must hold
       the larger of I(outp) alone and the differential output at ss 125 C and ss -40 C in both directions. It
       is not built yet, and dac10:spec:settling stays on signoff/pending.
   * - S3
     - The area ratio of 1.56 rests on a conventional unit of 7 um by 10.86 um, because the mismatch tables
       hold W = 7, 28 and 56 um only. In the reviewer's 400-sample Monte Carlo a unit of W = 1 um, L = 16 um
       at 0.978 uA met sigma_u/I_u of 0.737 % at every corner (0.40 % to 0.62 %), with a VDSAT of 0.26 V to
       0.44 V. Its 16368 um2 of gate would give a ratio of about 0.33.
     - medium
     - Narrow widths in the mismatch sweep, and the conventional unit's VDSAT bounded by the headroom its own
       stack leaves.
     - A listed miss for now. ``tests/test_size.py::test_conventional_unit_no_larger_than_a_narrow_unit``
       requires no more than 16368 um2 and is marked as an expected failure. The area_ratio row stays on
       signoff/pending with this reason.
   * - S4
     - With vcas quiet or filtered, the cascodes gave 4.1 to 6.4 pA/rtHz, over the 5 pA/rtHz share at five
       points, against 1.0 to 1.7 predicted. The cause is the gate-line coupling of S1. The total still passed.
     - low
     - The gate-line node of S1 in the noise model.
     - Now, by the same noise model and test as S1, in which the stack row (cascodes 5.1, switches 0.4 and
       cascode bias 2.8 pA/rtHz at tt 27 C) agrees with ngspice within 2 %. The stack row stays over its share at
       seven points, which the sizing prints, and the total meets the noise row.

These held in the reviewer's decks:

- The DC point agrees with the sizing. Full scale was 1.0064 to 1.0074 mA against 1.0068 to 1.0094 mA
  predicted, and vg, vcas and the drain voltages were within 1.8 mV of the sizing's.
- The least VDS - VDSAT was 98 mV at the reference cascode at ff 125 C, against 97.1 mV predicted.
- The cell of 8 units carried 1.026 unit currents at its real drain voltage of 0.17 V, as the tables give at
  0.3 V.
- 1000-sample runs gave a unit spread of 3.24 % to 3.31 % at tt 27 C (tables 3.26 %) and 3.96 % to 4.05 % at
  tt -40 C (tables 3.90 %), inside the margin of 1.1, with no difference between VDS of 0.17 V and 0.5 V.
- With the transistor-level source currents, every one of 20000 converters passed at all nine points, and
  weights measured at one temperature kept INL within 0.43 LSB and DNL within 0.35 LSB at the others.
- The output resistance was 2.1 to 5.7 Mohm, which moves full scale by 0.05 to 0.12 LSB over 0.25 V of swing.
- Full scale entered 0.5 LSB 74 to 87 us after a 1 us power-up ramp, without overshoot, with a reference that
  cannot lift iref above vdd. A power-up bench must limit the reference in that way.
- 1574 transistors against the cap of 2500 (1646 with the vcas filter of S1), and an array of 110003 um2
  against the row of 120000 um2.

Review of the array
-------------------

The drawn dac10_array departs from the plan in its vss return. The plan took the guard ring as the ground of
the row pairs' vss strips, but the ring's met1 is 0.23 um wide and would carry the whole 1 mA to one pin, so
the array gained vss straps of met4 and met5 on its left and right sides (*Layout*, "Wire resistance"). The
array, its build and its checks had the same kind of review as the plan, by one reviewer who had no part in
them. The reviewer built the views from design/dac10/sizes.json, ran the layout check and ``witradix strips``,
solved the vss and drain networks again on their own, and ran small ngspice decks on the kit (one row of 8-unit
cells with its gate poly as a resistor chain at 1 MHz, and source 12's slice with its cells as distributed poly
lines in a transient), one run at a time.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - A1
     - The shared gate's own poly adds noise that nothing in the sign-off sees, because the kit's models set
       rgatemod = 0 and Magic does not extract the poly over a channel. Each row's gate stripe was one poly run
       contacted at one end, 16.4 kohm for a row of 8-unit cells. In the reviewer's deck of one such row at
       1 MHz the poly added 1.55 pA/rtHz at tt 27 C (1.57 by gm x sqrt(4kT R / 3)). Over the 156 runs the
       formula gives 16.8 to 20.4 pA/rtHz, which would take the output noise to 31.6 to 32.6 pA/rtHz against
       the noise row of 40.
     - medium
     - Contact every run of the shared gate at both ends, which takes its poly noise to R / 12.
     - Now, in part. The generator puts a head at every end of a run whose met2 jumper crosses only islands
       that are dummies in both rows, which holds at both ends for 144 of the 156 runs of dac10_array; the other
       12 lie beside the reference group or beside half-filled islands. By the same formula that is about
       10 pA/rtHz. No check computes this contributor yet, and the row dac10:spec:noise on signoff/pending names it.
   * - A2
     - The 8-unit cells of each source sit in bands of rows (source 12 alone in the outer row pairs, the
       reference group in the middle), so point symmetry cancels a linear gradient but not a bowl. With a bowl
       of b (dy / Y)^2, source 12 moves by 0.57 b against the reference group, and constraint (4) fails from
       b = 0.45 % (source 12, ss -40 C). Through the project's Fig. 4 and Fig. 6 model (4000 converters,
       seed 1) a bowl of 1.5 % left a yield of 93.8 % at tt 27 C and 57.9 % at ss -40 C. The centroid check
       compares first moments only and passes this placement.
     - medium
     - Deal the pairs of 8-unit cells to the sources in proportion across the bands, and add a second-moment
       term to the layout check against the margin that constraint (4) leaves.
     - Not built. The floor plan's track bands would grow with more nets a row pair, so the area has to be
       found again. witradix:check:centroid stays on signoff/pending with this reason.
   * - A3
     - A successful ``witradix build`` left an earlier build's extra views in place (a dac10_slice7 schematic
       beside the new views), and a slice type with no source was accepted.
     - low
     - Remove the earlier views on success too, and refuse slice types that do not hold every source once.
     - Now, by ``witradix build`` and ``tests/test_build.py::test_a_later_build_leaves_no_view_of_an_earlier_one``
       and ``test_slice_types_must_hold_every_source_once``.

These held in the reviewer's work:

- The centroids agree with *Layout* exactly, and the built floor plan is the one in that note.
- ``witradix strips`` passes with source 4 at 0.018 single units, which is the sizing's own margin for it. An
  independent solve of the vss network gave the same result whether the block ties all four strap ends, the
  top ends only, the left strap only or the labelled pin alone (0.015 units, with rises up to 1.18 mV).
- The met4 drain buses drop up to 12.1 mV at source 12's farthest cell (7.3 mV on average), which lowers the
  larger sources slightly against the smaller ones. That adds 4.7 units of margin to source 12 in constraint
  (4), and the headroom margin stays above 0.12 V.
- The gate line settles as before with its poly resistance in place (2.70 ns against 3.02 ns at ss 125 C for
  source 12's slice), and the unit drain moves by 0.5 to 0.7 mV on a step.
- The vss strips' thermal noise is 2.5 to 2.8 pA/rtHz, negligible when added in power.
- A bound of 3 pitches is 23.4 um in x, which costs source 4 0.023 % at a linear gradient of 1 %/mm.

Review of the block and its benches
-----------------------------------

Before the block and its benches were built, their plan (the block, the linearity, noise and settling benches
and the CI budget) had one more review of the same kind, by one reviewer with no part in it. The reviewer built a
flat schematic-level dac10 from design/dac10/sizes.json (1437 transistors, every cell its own kit device, with
the dummies) and a behavioural model of Fig. 4 and Fig. 6 as the plan words them, and ran both on the kit at one
thread. There was no layout yet, so nothing was extracted. N1 was checked again with the project's own
measurement model, and N3 and N4 by reading the sign-off command's help.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - N1
     - The bottom sources (1, 2, 4, 8 and 16 units) have no redundancy, so Fig. 4 keeps every smaller source and
       the weights come out as 1, 1, 2, 4, 8, ... up to about 1800 for source 12, where I_j / I_0 runs 1, 2, 4,
       8, 16, ... 3544. A weight check against I_j / I_0 fails at source 2, and a "saturated" flag marks sources
       1 to 4 in every clean sample, although INL and DNL stay within 0.37 and 0.32 LSB (2000 samples at
       3.26 %). The project's model gave 1, 1, 2, 4, 8, 16, 31, 57, ... 1804 on one such draw.
     - medium
     - A weight is a sum of smaller weights, near half of I_j / I_0. Only a final residue of more than g units
       of source 0 is a gap. The bench's weights are held against the project's Fig. 4 model fed the same
       run's per-source currents, identical except for decisions inside the operating point's numerical noise
       (about 1e-3 LSB), with the same INL.
     - Now, by the linearity bench (*Linearity of the extracted block*). Every run compares its weights with
       the model's on its own currents and stops when a weight differs with no decision inside 1e-3 LSB, or
       when the INL of the two differs by more than 0.01 LSB. Only a residue of more than g units is printed
       as a gap. ``tests/test_linearity.py::test_comparator_gives_the_model_weights_on_the_hand_cases``,
       ``test_weights_against_outn_fail_the_model_comparison``,
       ``test_weights_measured_from_source_zero_up_fail_the_model_comparison``,
       ``test_a_weight_that_differs_on_a_tie_is_accepted``, ``test_gap_just_past_g`` and
       ``test_bench_on_the_schematic_block_agrees_with_the_model`` hold these, and the fault
       ascending_measurement must fail the inl row.
   * - N2
     - An operating point after an alter took 0.21 to 0.23 s on the 1437-transistor netlist with each plot
       destroyed and 0.49 to 0.55 s when 100 to 200 plots piled up. A linearity run of 99 to 177 points and the
       43 runs take 23 to 71 CPU-minutes, and CI on 2 cores comes to 42 to 70 minutes.
     - high
     - Destroy each point's plot, take the levels from the phase-1 points (about 99 a run), print each bench's
       point count and seconds per point, and keep a 2-core column in the CI budget, measured with
       ``taskset -c 0,1``.
     - Now, in part, by the step times that ``make test`` prints on 8 cores and under ``taskset -c 0,1`` (*The
       block*, "CI budget"), by the full-scale bench's point count, and by the linearity bench, which destroys
       each point's plot once read (``tests/test_linearity.py::test_session_reads_a_divider``), reuses a
       pattern's point (``test_a_pattern_met_twice_is_one_point``) and prints its point count and seconds per
       point. Later, by the settling bench's own timing lines.
   * - N3
     - Two checks that cannot fail. With every d high and then every d low, I(outp) + I(outn) is the total
       current either way, so a swapped switch pair passes (0.999352 mA both ways at ss 125 C with source 12's
       gates swapped). With both outputs held, no source's current depends on the pattern, so a superposition
       check measured 3e-5 to 5.5e-4 LSB and can see no output resistance.
     - medium
     - The full-scale bench holds I(outp) with every d high and I(outn) with every d low to the full_scale
       row, and the idle output must carry less than a fortieth of an LSB, about a sixth of one unit. The
       direct codes run with the 250 ohm loads and are held within 0.1 LSB of the summation.
     - The first half now, by the full_scale row on the extracted dac10 at tt, ss and ff and at -40, 27 and
       125 C, and by ``tests/test_fullscale.py::test_swapped_switch_pair_of_the_smallest_source_fails``,
       ``test_both_switches_of_the_smallest_source_following_d_fail`` and ``test_idle_output_bound``. The second
       half now, by the linearity bench's eight direct codes with the 250 ohm loads at every corner and
       sample, which stop the run above 0.1 LSB, and by
       ``tests/test_linearity.py::test_direct_bend_just_inside_and_past``,
       ``test_direct_bend_ignores_gain_and_offset`` and ``test_direct_bend_refuses_garbled_sets``.
   * - N4
     - The settling bench read its patterns from the linearity bench's weights, but the sign-off gives every
       run its own folder, empties the build folder and runs a fault's row alone, so that bench would find no
       weights or stale ones. The band of 0.5 LSB was not said to be of the differential output.
     - medium
     - Settling and SFDR are commands that measure the weights in their own ngspice session (about 99 points,
       22 s) before the transient. The band is 0.5 LSB of I(outp) - I(outn), with that LSB 2 x full scale /
       1023.
     - Later, by the settling bench. It is not built, and dac10:spec:settling stays on signoff/pending.

These held in the reviewer's schematic-level decks, without wire parasitics:

- At ss 125 C with the outputs at 1.333 V, the largest slice held its unit drain at 0.205 V and its cascode
  drain at 0.718 V, as the sizing predicted.
- With two matched inverter paths as drivers and the 250 ohm, 1 pF load, 511 to 512 settled in 1.71 ns and back
  in 1.72 ns at ss 125 C, and in 1.58 ns at ff -40 C. I(outp) alone took 2.2 ns. The sizing review's 4.9 to 7.8 ns
  (S2) was not seen again. The slow mode is source 12's unit-drain node (about 24 pF against 10 mS, 2.4 ns), and
  with 400 ps switch-gate edges source 12 alone took 6.5 ns.
- Switching kickback through both filters moved neither the settling nor the final value (0.8 pA).
- .noise ran with ``option sparse`` in the deck's control section although the configuration sets KLU, and gave
  24.6 pA/rtHz at tt 27 C against the sizing's 25.3.
- The ascending measurement loop gave an INL of 94 LSB. Doubling source 2 gave a DNL of only 0.72 LSB, and
  doubling source 7 or above about 14 LSB.

Review of the drawn block
-------------------------

The drawn dac10 departs from the plan in three places: its drivers are an inverter pair to the outp switch and
a pass gate and an inverter to the outn switch, it is signed off with parasitics "c" rather than "rc"
(witradix:tool:pex_rc_dac10), and the bias and the slices sit in a row above the array that is wider than the
array, under met5 rails. It had the same kind of review as the plan, by one reviewer with no part in it, who read
the plan, the limits, *The block*, *Layout*, *Sizing* and the generators, and ran ngspice decks on the extracted
block (parasitics "c") and on the schematic with the kit's continuous models, one run at a time. No wire
resistance, supply inductance, Monte Carlo, linearity or SFDR run was made.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - B1
     - Nothing run on the drawn block checked the vcas filter. With the 72 fingers of the MOS capacitor deleted
       from the extracted netlist, ``witradix second`` still passed, because it read only the DC of vcasf, and
       .noise of that netlist gave 89.1 pA/rtHz at 1 MHz at tt 27 C against 24.95 for the intact block.
     - medium
     - Measure the vcas filter's corner, v(vcasf) / v(vcas), in the AC run that ``witradix second`` already
       makes, within a factor of 1.25 of the sizing's.
     - Now, by ``witradix second`` (16.9 kHz against 18.4 kHz) and
       ``tests/test_second.py::test_vcas_corner_just_past_or_without_its_capacitor_fails``. The same netlist
       without the capacitor gives 582 kHz and fails.
   * - B2
     - The full-scale bench passed a slice whose two switches both follow d on source 0. With xslice0's outn
       switch driven from gp, the idle outn carried 0.0716 uA at tt 27 C and 0.0743 uA at ff 125 C, under the
       bound of a tenth of an LSB (0.098 uA), and the run exited 0. On source 1 the same fault failed.
     - low
     - An idle bound well under one unit, still far above the off switches' leakage (0.99 nA at ff 125 C).
     - Now, by a bound of a fortieth of an LSB (24.6 nA) in the bench and
       ``tests/test_fullscale.py::test_both_switches_of_the_smallest_source_following_d_fail``.
   * - B3
     - outp couples 57.7 fF onto vcasf and outn 8.8 fF, because the vcas stub of each slice runs beside the outp
       stub. With the outputs driven by +1 V and -1 V at the full-scale code (tt 27 C), vcasf moved 2.0 mV
       (0.41 mV in the schematic) and the differential current 5.49 uA at 100 kHz (2.20 uA), which scales to an
       HD2 near -69 dBc on the transient load, against -77 dBc for the schematic. This is a hand estimate, not
       a transient.
     - low
     - Give vcas a slot flanked by the supplies, away from both outputs, and hold the two couplings equal.
     - Not built. The slot order also sets which output the d line runs beside. The SFDR bench (a stretch row,
       on signoff/pending) will measure it, and *The block* lists it.
   * - B4
     - In the whole extracted block at ss 125 C, source 12's gates rose in 120 ps and 119 ps with a falling
       skew of 27.9 ps, where *The block* gave only the slice bench's 97 ps, 99 ps and 20.9 ps.
     - low
     - State the block's own edges beside the slice bench's.
     - Now, in *The block*, "Drivers".
   * - B5
     - At power-up (vdd ramped over 10 us, d high, transient load) full scale overshot to 1.145 mA at ss 125 C,
       1.164 mA at tt 27 C and 1.202 mA at ff -40 C, 28 us to 30 us in, and was within 0.1 % of its final value
       from 86 us, 77 us and 70 us.
     - low
     - Give the start-up time and the overshoot in the datasheet.
     - Later, by the datasheet (witradix:view:datasheet on signoff/pending). *The block* lists it.
   * - B6
     - Found later. *The block* gave B5's overshoot without its ramp, and a slow ramp with a reference
       conducting at low supply overshoots much further.
     - low
     - Give B5's conditions and the slow ramp.
     - Now, in *The block*, "Known gaps".

These held in the reviewer's runs on the extracted block:

- The 511 to 512 step and back, with the transient load, 50 ps edges and patterns pre-corrected with nominal
  weights, settled within 0.5 LSB in 1.62 ns and 1.24 ns at ss 125 C, 1.56 ns and 1.28 ns at tt 27 C, and
  1.57 ns and 1.27 ns at ff -40 C. The tail (about 0.37 ns) comes from the middle sources of slice0, so the
  slice bench's sources 0 and 12 do not bound the block's settling, which the settling bench will measure.
- On that step the common nodes dipped by 152 mV (source 12) and 156 mV (source 11), vcasf by 0.85 mV at most,
  vg by 0.03 mV to 0.04 mV, and src12 moved by 0.40 mV.
- Output noise at 1 MHz and the full-scale code was 24.95 pA/rtHz at tt 27 C, 25.07 at ff -40 C and 24.50 at
  ss 125 C (25.18 and 25.21 on the schematic), so the block's wiring adds nothing measurable.
- Full scale, the idle currents and the DC at ss 125 C agree with *The block*. Power-up reached the normal
  operating point at all three corners.
- The fault shorted_cascode touches only the first source and drain strips of source 12's upper cascode row.
- By hand, source 12's met3 fan-out drops 4.6 mV to 5.5 mV at 0.5 mA, and the array's return over the left tie
  and the vss rail 5 mV to 7 mV, against margins of at least 97 mV.
