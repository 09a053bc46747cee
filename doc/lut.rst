Device lookup tables
====================

The sizing reads every device figure from tables that ``witradix lut`` builds with ngspice on the kit's combined
model library (libs.tech/combined/sky130.lib.spice). ``make lut`` builds nfet_01v8, which carries the current
sources, cascodes and switches, and pfet_01v8 for the switch drivers. Each table covers the three corners at the
three temperatures of the specification (-40, 27 and 125 C, read from signoff/dac10.limits.toml), so nine points
in all.

What is run
-----------

At every point three kinds of deck are run, each in its own folder under build/lut/runs with one ngspice thread,
spread over the cores.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - deck
     - contents
   * - sweep
     - Every width and length on one gate and one drain source. A dc sweep of VGS from 0 to 1.8 V in 10 mV steps
       at each VDS gives ID, gm, gds, the gate capacitance cgg, VT and VDSAT. Then .noise at 1 MHz on a 50 mV grid
       from 0.2 V to 1.8 V, with the gate held by an ideal source, gives each device's own drain current noise
       density (channel thermal and flicker together). ngspice's ``showmod`` reports the model bin of every
       geometry, and the build fails if it differs from the bin that the kit's lmin, lmax, wmin and wmax give.
   * - mismatch
     - 200 instances of each mismatch width at two lengths, each with its own drain source at VDS = 0.5 V, from the
       kit's mismatch section of the same corner (tt_mm, ss_mm, ff_mm). One dc sweep of VGS from 0.2 V to 1.2 V
       gives every sample, and sigma(ID)/ID is taken at each VGS over the 200 samples.
   * - ratio
     - A diode-connected unit (W = 7 um) is fed each reference current from 0.05 uA to 2 uA and sets the gate of
       cells of 4 and 8 unit widths. The cells' drains follow the gate, so every device sits at the same VDS.
       The ratio is the cell's current over m times the unit's, at every length.

The cascodes and switches of the stack have their sources above vss and their bulk on it. For nfet_01v8 a
fourth deck, body, therefore holds the stack's geometries (W = 7 and 14 um, L = 0.15, 0.25, 0.5 and 1 um) with the
bulk on a source of its own and repeats the VGS sweep at every VDS for VSB from 0 to 1.8 V in 0.3 V steps. It runs
no .noise. The nine body runs added 7 s to the nfet_01v8 build on 8 cores (232 s against 225 s without them, run
back to back on the same machine).

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - axis
     - values
   * - W (nfet_01v8)
     - 0.42, 0.55, 1, 2, 3, 5, 7, 14, 28, 56 um (pfet_01v8 up to 28 um)
   * - L
     - 0.15, 0.18, 0.25, 0.35, 0.5, 1, 2, 4, 8, 20 um
   * - VDS
     - 0.1, 0.2, 0.3, 0.5, 0.9, 1.8 V (pfet_01v8 with both signs reversed)
   * - mismatch W
     - 7, 28 and 56 um (the unit and cells of 4 and 8 units), every L; none for pfet_01v8
   * - ratio
     - unit W = 7 um, cells of 4 and 8 units, every L, 8 reference currents; none for pfet_01v8

The kit bins nfet_01v8 by width at 0.42, 0.55, 1, 3, 5 and 7 um and by length at 0.15, 0.18, 0.25, 0.5, 1, 2,
4 and 8 um. Every bin holds at least one tabulated geometry.

The kit draws its mismatch (AGAUSS) while ngspice reads the deck, where the seed in .spiceinit has no effect.
Each deck therefore starts with ``.options seed``. A mismatch run gets the base seed (1) plus its place in the
list of runs, so every run draws its own samples and a rebuild gives the same tables. ``tests/test_lut.py`` runs one deck twice
with one seed and once with another.

Files
-----

.. list-table::
   :header-rows: 1
   :widths: 32 68

   * - file
     - contents
   * - build/lut/DEVICE.npz
     - the tables (format ``witradix-lut-2``), described below
   * - build/lut/DEVICE_summary.csv
     - one row a point and geometry at VDS = 0.5 V: bin, convergence, VT, and at gm/ID of 10, 15 and 20 /V the
       VGS, ID/W, sigma(ID)/ID and the noise power over 2qI
   * - build/lut/nfet_01v8_ratio.csv
     - every ratio with its point, length, reference current and gate voltage
   * - build/lut/DEVICE_gmid.png
     - gm/ID against ID/W at 27 C for W = 7 um, one panel a corner, one line a length
   * - build/lut/nfet_01v8_sigma.png
     - sigma(ID)/ID against ID at tt_mm 27 C, one panel a mismatch width

Arrays in the npz file, with c, t, w, l, d and g the indices of corner, temperature, width, length, VDS and VGS:

.. list-table::
   :header-rows: 1
   :widths: 28 26 46

   * - key
     - shape
     - contents
   * - corners, temps, widths, lengths, vds, vgs
     - axes
     - corner names, C, um, um, V, V
   * - id, gm, gds, cgg, vth, vdsat
     - c, t, w, l, d, g
     - A, S, S, F, V, V; magnitudes for pfet_01v8
   * - noise, noise_vgs, frequency
     - c, t, w, l, d, noise VGS
     - drain current noise density in A/rtHz at frequency (1 MHz)
   * - bins, bin_edges
     - w, l and one row a bin
     - the bin ngspice chose, and each bin's number, lmin, lmax, wmin, wmax in um
   * - converged
     - c, t, w, l
     - False where the kit's model gave no solution and the curves are NaN
   * - mismatch_mean, mismatch_sigma
     - c, t, mismatch w, mismatch l, mismatch VGS
     - mean ID in A and sigma(ID)/ID, with mismatch_count, mismatch_vds and mismatch_seeds
   * - ratio, ratio_vgs
     - c, t, ratio l, reference current, cell
     - ratio to m units, and the unit's VGS
   * - body_id, body_gm, body_gds, body_cgg, body_vth, body_vdsat
     - c, t, body w, body l, VSB, d, g
     - as id to vdsat, on the axes body_widths, body_lengths and body_vsb, with body_converged
   * - device, kit, command, seed
     - scalars
     - what built the file

Reading the tables
------------------

``witradix.lut.table.Lut.read(path)`` loads a file and refuses one with a missing key, a wrong shape or a value
that is not finite where the model converged. Its lookups are the ones the sizing uses:

- ``op(corner, temp, W, L, VDS, gm_id= | current= | vgs=)`` gives VGS, ID, gm, gds, cgg, VT, VDSAT and the noise
  density. On each tabulated curve it finds VGS for the given gm/ID (above the peak of gm/ID), current or VGS,
  interpolating ID, gm and gds logarithmically. The results are then interpolated in log L, linearly in VDS, and
  linearly in W as figures per unit width.
- ``sigma(corner, temp, W, L, ID)`` gives sigma(ID)/ID from the mismatch section of the corner, interpolated as
  sigma times the square root of the area.
- ``ratio(corner, temp, L, ID, m)`` gives the current of an m-unit cell over m units at the gate voltage that a
  unit fed ID sets.
- ``op(..., vsb=VSB)`` reads the body tables instead, linearly in VSB. Because the body deck runs no .noise, such a
  point takes its noise density from the plain tables at the same drain current and VDS.

A width is interpolated only between tabulated widths of its own width bin, because the kit's current does not
scale with width across bins. A request across a bin, outside the axes, on a geometry that did not converge or
at a point the tables do not hold is an error that names it.

The unit cell
-------------

The unit of the plan (W = 7 um, L = 0.5 um, VDS = 0.5 V) at 0.15 uA, from the tables that ``.ci/run`` built on a
fresh clone of commit 115239c (``witradix lut --device nfet_01v8 --corners tt,ss,ff --temps -40,27,125 --seed 1``,
printed at the end of the command):

.. list-table::
   :header-rows: 1
   :widths: 14 12 14 14 18 14 14

   * - point
     - VGS (V)
     - gm/ID (1/V)
     - sigma(ID)/ID (%)
     - noise at 1 MHz (pA/rtHz)
     - m = 4 ratio
     - m = 8 ratio
   * - tt -40 C
     - 0.5457
     - 30.29
     - 6.06
     - 0.2873
     - 1.0270
     - 1.0316
   * - tt 27 C
     - 0.4752
     - 24.44
     - 5.27
     - 0.2952
     - 1.0226
     - 1.0264
   * - tt 125 C
     - 0.3743
     - 18.70
     - 3.79
     - 0.2967
     - 1.0183
     - 1.0214
   * - ss -40 C
     - 0.5626
     - 30.28
     - 5.66
     - 0.2898
     - 1.0525
     - 1.0614
   * - ss 27 C
     - 0.4923
     - 24.44
     - 4.69
     - 0.2941
     - 1.0440
     - 1.0514
   * - ss 125 C
     - 0.3917
     - 18.70
     - 4.16
     - 0.2963
     - 1.0357
     - 1.0417
   * - ff -40 C
     - 0.5287
     - 30.31
     - 6.66
     - 0.2897
     - 1.0022
     - 1.0026
   * - ff 27 C
     - 0.4581
     - 24.44
     - 4.84
     - 0.2944
     - 1.0017
     - 1.0021
   * - ff 125 C
     - 0.3569
     - 18.70
     - 3.72
     - 0.2961
     - 1.0013
     - 1.0015

- The unit is in weak inversion at every point. At this current gm/ID follows the temperature and hardly the
  corner, as kT/q sets it.
- sigma(ID)/ID is 5.3 % at tt 27 C, against 4.9 % in the plan. Each figure comes from 200 samples of its own
  seed, so it carries about 5 % of its value as sampling spread (tt and ss at 125 C differ by that much).
- The noise is 0.29 to 0.30 pA/rtHz, as in the plan (0.29 pA/rtHz). For 6647 units that is 23.4 to
  24.2 pA/rtHz. The noise power is 1.7 to 1.8 times 2qI. In a probe of one device at tt 27 C (ngspice's
  per-source noise summary, not committed), the model's channel noise (BSIM4 holistic thermal noise) was 1.26
  times 2qI in amplitude at 0.15 uA and 1.24 to 1.38 times from 1.7 nA to 0.9 uA. The rest is flicker.
- The cell of 8 units carries 1.0015 (ff 125 C) to 1.0614 (ss -40 C) times 8 units, and the cell of 4 units
  1.0013 to 1.0525 times 4, within the plan's 1.001 to 1.063. The sizing is to round each cell type with the
  largest of these at its length and current.

Limits of the tables
--------------------

- nfet_01v8 of W = 0.42 um and L = 20 um gives a singular matrix at ss at all three temperatures. The build
  runs the sweep again without it, prints the geometry as not converged and leaves it NaN, and the reader refuses
  it. No other geometry failed.
- Outside the body geometries the bulk is tied to the source, so a device with its source above vss can only be
  read at those geometries. Between the VSB rows the threshold's square-root rise is taken as linear.
- Mismatch is tabulated at VDS = 0.5 V only, and only in the widest width bin.
- The ratios hold for a unit of W = 7 um only. A unit of another width needs the tables run again with that
  unit.
- ``witradix lut`` took 3 min 12 s for nfet_01v8 and about 1 min for pfet_01v8 on 8 cores in the run above.

Checks
------

``tests/test_lut_physics.py`` builds a small table at tt 27 C and compares it at the unit's point (W = 7 um,
L = 0.5 um, VDS = 0.5 V, 0.15 uA) with independent figures. Each band excludes twice and half the table value,
which the file also tests.

.. list-table::
   :header-rows: 1
   :widths: 30 45 25

   * - figure
     - reference
     - band (table over reference)
   * - gm/ID
     - finite difference of ln ID over VGS +/- 2 mV, from a second ngspice run
     - 0.97 to 1.03
   * - sigma(ID)/ID
     - gm/ID times sigma(VT) from the kit's delvto expression (3.356 mV um over the root of W L, with its
       geometry factors)
     - 0.85 to 1.15
   * - noise at 1 MHz
     - 2qI plus the flicker density at 10 Hz from a second .noise run, scaled by (10 Hz / 1 MHz)^EF with the EF
       of the bin's model card
     - 1.10 to 1.45, since the model's channel noise sits above 2qI

``tests/test_lut.py`` checks the reader on tables of known EKV curves (gm/ID, current and width lookups, the
width-bin refusal, length and VDS interpolation), the bins against the kit, the refusal of nokit, an unknown
device or corner and garbled temperatures, every kind of garbled or truncated ngspice output, a geometry that
does not converge, the mismatch seed, the body lookup on known curves with a lifted threshold, and a small body
build that must meet the plain sweep at VSB = 0.
