Linearity of the extracted block
================================

The linearity bench measures the weights of the extracted dac10 with the algorithm of Fig. 4 of "Digital
Pre-Correction Method for Mismatch in DACs with Built-in Self-Measurement" (Harpe et al.), section III-C.1,
maps every code to a switch pattern with Fig. 6 (section III-D), and gives the INL and DNL of the 1024 codes. It
is a ``signoff`` command (``src/witradix/bench/linearity.py``), run once at tt, ss and ff and once for each of
the 40 mismatch samples at tt. Each run loads the extracted netlist into ngspice's shared library and keeps
that session for every operating point. The netlist is loaded a second time, once, to give it nodesets (below).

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
  unit drains) as nodesets when it loads the netlist again. A point then takes about 10 iterations at tt
  (one-off runs of 20 random patterns), and the answer is still the free solution.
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

At least eight direct codes check the summation: 0, 1023, 511, 512 and both codes of the two steps that switch the most sources after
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

Results
-------

The .ci/run of commit 0fbd3d0 on 8 cores gave the figures below. *Measured linearity* holds the weights of every
source at each corner with their residues, the INL and DNL plots before and after pre-correction, and the
histogram of the 40 samples beside the behavioural model. ``python3 -m witradix.bench.linearity_report`` wrote it
from that run's folders.

.. list-table:: Linearity of the extracted dac10 after pre-correction
   :header-rows: 1

   * - corner
     - max \|INL\|, LSB (code)
     - max \|DNL\|, LSB (code)
     - direct codes, LSB
     - idle outp, nA
     - weight of source 12
   * - tt 27 C
     - 0.280 (152)
     - 0.228 (385)
     - 0.018
     - 0.027
     - 1758
   * - ss 125 C
     - 0.257 (914)
     - 0.168 (44)
     - 0.011
     - 0.99
     - 1772
   * - ff -40 C
     - 0.275 (811)
     - 0.224 (82)
     - 0.030
     - 0.030
     - 1726

In every run the weights equal those of the model on the same currents, no run found a gap, and sources 1 to 4 are
saturated at every corner, as the design intends. Without pre-correction, with the weights that Fig. 4 gives
for the committed unit counts, the same currents give a DNL of 0.541 LSB at ss, over the row, and 0.360 and
0.245 LSB at tt and ff.

All 40 mismatch samples at tt are within 0.5 LSB on both. Their largest INL is 0.348 LSB (sample 14) and their
largest DNL 0.282 LSB (sample 30). A behavioural Monte Carlo of the committed sizes at tt 27 C (2000 converters,
seed 1, with the sizing's spread margin of 1.1) gives 0.376 and 0.330 LSB at most and puts every converter
within the limit, which agrees with the sizing's 20000 of 20000.

The direct codes bend at most 0.030 LSB from the summation (ff), so the sources' output resistance with the
250 ohm loads leaves the summation a fair stand-in.

Faults
------

Both faults of the linearity rows are caught in the same run. Each runs the inl or dnl row alone at the three
corners.

.. list-table::
   :header-rows: 1

   * - fault
     - planted
     - max \|INL\|, LSB
     - max \|DNL\|, LSB
     - gaps
   * - double_mid_source
     - source 7 at 28 cells of 8 units instead of 14, drawn by ``make layout`` and extracted again
     - 12.69 to 13.23
     - 13.33 to 13.91
     - sources 7, 10, 11 and 12
   * - ascending_measurement
     - Fig. 4 tries the smaller sources from source 0 up
     - 95.54 to 95.81
     - 143.67 to 143.70
     - sources 5 to 12

The doubled source leaves a gap of about 100 units above the sources below it, which pre-correction cannot
fill. The ascending loop fills each trial set with the smallest sources first and leaves residues of up to 1750
currents of source 0.

``witradix build`` draws the doubled source with a printed line, because the fault must reach the benches.
``witradix constraint``, run by ``make check-layout``, is the gate that refuses such counts in the committed
sizes.

Run time
--------

A run loads the netlist twice (about 5 s each) and solves 88 points: the idle output, 13 sources alone, 66
decisions of Fig. 4 that no earlier point answered, and 8 direct codes. In the .ci/run of commit 0fbd3d0 the
runs took, from the bench's first file to its weights file:

.. list-table::
   :header-rows: 1

   * - run
     - seconds
     - seconds per point
   * - tt
     - 42.8
     - 0.354
   * - ss
     - 37.0
     - 0.320
   * - ff
     - 311.7
     - 3.399
   * - 40 samples at tt
     - 34.7 to 44.8, 1573 in all
     - 0.33 on average

At ff -40 C plain Newton ran out of iterations at every point before gmin stepping converged. Since commit
ad6b8b7 the bench goes to gmin stepping first once a point has needed it, and the ff run of the same netlist
then took 95 s (0.955 s a point) with the same figures. The 43 runs come to about 29 CPU-minutes, against the
plan's 23. Under ``taskset -c 0,1`` (the .ci/run of commit ad6b8b7) the runs took 31.5 s (tt), 46.6 s (ss),
106.5 s (ff) and 35.1 s to 47.3 s (samples), and the 43 runs 1022 s side by side. The CI step times are in *The
block*, "CI budget".
