Redundancy, measurement and pre-correction models
=================================================

The sources of dac10 follow the variable sub-binary radix of "Digital Pre-Correction Method for Mismatch in
DACs with Built-in Self-Measurement" (Harpe et al.), section III-B. Each source is sized from the sum of the
sources below it by equation (8), so that constraint (4) holds with a confidence of lambda sigma. The code lives
in ``witradix.redundancy`` (equations and integer form), ``witradix.model`` (measurement, pre-correction,
linearity, behavioural Monte Carlo) and ``witradix.weights`` (the weights file of ``witradix correct``).

Equation (8) and the number of sources
--------------------------------------

``witradix radix --bits 12 --sigma 0.075 --lambda 4`` prints Table I of the paper to four decimals, from
alpha0 = 0.7416 to alpha15 = 16265.8430. The number of sources is the smallest count, from the number of bits
up, whose behavioural yield reaches the target (99 % of 20000 converters, seed 1, by default). A converter passes
when its largest endpoint INL and DNL are both within 0.5 LSB at the target resolution. A count passes only when
its run holds all 20000 converters and at least 19800 of them pass.

A run stops as soon as more converters have failed than the target allows, so hopeless counts cost little. In
``witradix radix --bits 12 --sigma 0.075 --lambda 4`` on commit f5006e6 (the run that the Table I test of
``tests/test_cli.py`` repeats), 12 to 14 sources stopped after 224 converters, 15 sources after 1536 converters
with 202 failures (86.8 % of those passed), and 16 sources passed 19998 of 20000.

``witradix conv --bits 12`` gives sigma_u/I_u = 0.37 % from equation (2), and 0.74 % at 10 bits.

Integer form
------------

The sizing needs whole cells. The unit of equation (8) is g cells of the smallest cell type (g >= 2), and a
source is built either of single units or of m-unit cells. The type of a source is the largest one whose
``from_units`` it reaches. ``integer_sources`` chooses one source at a time:

* At every point (corner and temperature), equation (8) is solved in cells with that point's sum of the sources
  already chosen, their summed variance, and the variance per unit current of the new source's cell type.
* The allowed current is rounded down to whole cells with that point's per-unit current of the cell type. The
  count is the least over all points, so the point with the largest per-unit current normally sets it.
* Constraint (4) is then checked in cells at every point, g - I_j + sum(I_i, i < j) >= lambda times the spread of
  sum(I_i, i <= j). A source that fails it, or that gets no cell, stops the sizing with an error that names the
  source and the point.

Rounding with the least sum of all points and the largest ratio of all points together would also be safe, but
it takes about 6 % off every multi-unit source and wastes redundancy. Solving per point keeps each source as
large as the worst point allows.

With a unit sigma of 4.9 %, g = 2, cells of m = 8 from 100 units up and an m = 8 per-unit ratio of 1.063, the
integer form gives exactly the first-cut unit counts 1, 2, 4, 8, 15, 30, 59, 104, 208, 416, 832, 1656 and 3312
(test ``test_first_cut_from_the_worst_ratio``). Rounded with the ideal ratio of 1.0 instead, source 7 gets 14
cells and fails constraint (4) at the 1.063 point (``test_counts_rounded_with_one_ratio_fail_where_it_is_larger``).

``search_sources`` runs the count search on the integer form. Every point draws the same normal deviates, so
points differ only by their currents and spreads, and the worst point decides.

Measurement
-----------

``measure`` is the algorithm of Fig. 4. For each source j from 1 up, the sources i = j-1 down to 0 are added to a
trial set one at a time, and each is kept when the trial set does not exceed I_j. The comparator is a function
that the caller gives, so the same code takes its decisions from known currents (``ideal_comparator``) or, later,
from operating points of the extracted array. It is vectorised over converters.

Two outcomes need care:

* A weight is saturated when every smaller source was kept. The measurement then knows only that I_j is at least
  the sum below it, so a gap may lie above the source. A saturated weight marks a possible gap, not a failure.
  Sources 1 to 3 of Table I are designed above the sum of the sources below them, by less than one unit. In a
  probe of 5000 Table I converters (seed 1, not committed) sources 1 and 2 were saturated in 100 % and 99 % of
  them, source 3 in 66 %, source 4 in 20 % and source 7 and above in 0.1 % or fewer.
* A source below source 0 (possible for source 1 with large mismatch) is measured as weight 0. The
  pre-correction takes zero weights.

Pre-correction and linearity
----------------------------

``precorrect`` is the algorithm of Fig. 6 with the code mapping of the plan. With M = 2^bits - 1 and W the sum of
the weights, code c starts from the residue (2c - M) W / M. From the largest source down, a source goes to outp
and its weight is subtracted when the residue is not negative, otherwise it goes to outn and its weight is added.
The residue is kept multiplied by M, so integer weights are handled exactly and a residue of exactly zero goes
to outp.

INL uses the endpoint line, LSB = (out(M) - out(0)) / M, and DNL is each step over that LSB minus one.

``witradix correct WEIGHTS.json CODE`` prints the switch of every source, the pattern with the most significant
source first, the final residue, and any saturated sources the file names. A file that is not JSON, has an
unknown key, a negative or missing weight, a wrong type of bits, or too little weight for its bits is refused.

Behavioural yields
------------------

``witradix yields`` runs 20000 pre-corrected converters (Table I, sigma 7.5 %, each source Gaussian with spread
sigma times the square root of its alpha) and 20000 conventional 12-bit binary converters (sigma 0.37 %), seed 1.
Measurement and pre-correction use the reference models above with an ideal comparator. The figures below were
printed by the yields step of ``make test`` in ``.ci/run`` on a fresh clone of commit f5006e6 (2026-12-20).

.. list-table::
   :header-rows: 1

   * - design
     - INL yield
     - paper, section IV
     - DNL yield
     - paper, section IV
   * - pre-corrected, 16 sources, sigma 7.5 %
     - 99.995 %
     - 99.9986 %
     - 99.995 %
     - 99.9967 %
   * - conventional binary, sigma 0.37 %
     - 99.970 %
     - 99.9879 %
     - 96.100 %
     - 96.2706 %

The paper ran one million converters of each kind. With 20000, one failing converter is 0.005 %, so the
pre-corrected yields agree within the count (one converter failed INL and one failed DNL). The conventional DNL
yield lies 1.3 standard errors below the paper's. The conventional INL yield shows 6 failures where the paper's
figure predicts about 2.4. The paper does not state its INL line, and a best-fit line would fail fewer
converters than our endpoint line. The step took 22 s in that run, most of it in the pre-corrected converters.

The report is for comparison only and gates nothing. A test holds the conventional DNL yield within 0.6 % of
96.27 % and shows that twice the sigma drops it below 80 %.
