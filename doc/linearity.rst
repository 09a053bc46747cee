Linearity of the extracted block
================================

The linearity bench measures the weights of the extracted dac10 with the algorithm of Fig. 4 of "Digital
Pre-Correction Method for Mismatch in DACs with Built-in Self-Measurement" (Harpe et al.), section III-C.1,
maps every code to a switch pattern with Fig. 6 (section III-D), and gives the INL and DNL of the 1024 codes. It
is a ``signoff`` command (``src/witradix/bench/linearity.py``), run once at tt, ss and ff and once for each of
the 40 mismatch samples at tt. Each run loads the extracted netlist once into ngspice's shared library and keeps
that session for every operating point.

Bench
-----

.. list-table::
   :header-rows: 1

   * - condition
     - value
   * - outputs
     - held at vdd - 0.125 V, each through 1 mohm to its source, with a 0 V source in series that reads the
       block's current
   * - reference
     - 10 uA from vdd into iref
   * - d inputs
     - vdd or 0 V, altered between points
   * - direct codes
     - 250 ohm from each output to vdd in place of the held source
   * - solver
     - KLU (the sign-off's header), reltol = 1e-5

Every point is one ``op``. Its plot is destroyed once I(outp) and I(outn) are read, and a point whose answer is
missing, not a finite number, or comes with an error from ngspice fails the run. A pattern met twice is one
point.

Two settings keep a run short and its decisions clean:

- The first point from the kit's own start takes about 80 Newton iterations. The bench solves every d low and
  every d high first, and gives the nets that move less than 50 mV between the two (the bias lines and the
  unit drains) as nodesets when it loads the netlist again. A point then takes about 10 iterations, and the
  answer is still the free solution.
- With the default reltol of 1e-3, a trial set's point differed from the sum of its sources' own points by up
  to 0.007 LSB, seven times the comparator's tie band. With 1e-5 the difference dropped to 4e-5 LSB, with the
  idle output taken off each source, at no cost in iterations (one-off runs on tt sample 6 of the extracted
  block, before commit 0fbd3d0).

Measurement
-----------

The comparator's every decision is the sign of I(outp, phase 1) - I(outp, phase 2). Phase 1 has source j alone
on outp, phase 2 the trial set, all other sources on outn in both. The bench hands this comparator to the
project's own model of Fig. 4 (``witradix.model.measure``), unchanged, so the loop runs from source 1 up and,
for each source, from source j - 1 down.

The phase-1 points give the source currents. Each is taken less the idle output (every source on outn), which
every point carries once. The output of a code is then the sum of the currents of the sources that Fig. 6 puts on
outp, INL is taken against the endpoint line and DNL against the 10-bit LSB.

Every run checks itself against the model. The same currents go through Fig. 4 with the ideal comparator, and
the run fails when a weight differs with no decision of that source inside 1e-3 LSB, or when the INL of the two
sets of weights differs by more than 0.01 LSB. The weights are sums of smaller weights, so they come out near
half of I_j / I_0, and sources 1 to 4 keep every smaller source in every sample. Only a final residue of more
than g = 2 currents of source 0 is printed as a gap.

Eight direct codes check the summation: 0, 1023, 511, 512 and the two steps that switch the most sources after
pre-correction. They run with the 250 ohm loads, where the outputs move with the code and the sources' output
resistance shows. Each set is taken against its own endpoint line, so that only bending counts, and the run
fails when the two differ by more than 0.1 LSB.

.. list-table:: Figures of a run
   :header-rows: 1

   * - figure
     - meaning
   * - inl_lsb, inl_code
     - largest \|INL\| after pre-correction and its code
   * - dnl_lsb, dnl_code
     - largest \|DNL\| and the code that the step enters
   * - within
     - 1 when both are within 0.5 LSB, else 0
   * - gaps
     - sources whose residue exceeds g
   * - model_inl_diff_lsb
     - largest INL difference from the model's weights on the same currents
   * - direct_lsb
     - largest bending of the direct codes against the summation
   * - idle_outp_ua
     - I(outp) with every source on outn
   * - points, seconds_per_point
     - operating points of the run and their mean time

The weights, the residues and the currents go into the run's weights file (``weights.json`` in the run's own
folder), which ``witradix correct`` reads.
