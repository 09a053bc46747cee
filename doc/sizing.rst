Sizing
======

``witradix size spec/dac10.toml`` picks every size of dac10 from the lookup tables and the redundancy solver
and writes build/dac10/sizes.json, whose ``summary`` a designer reads first. design/dac10/sizes.json is its
committed copy, which the layout build reads, and the sign-off lists it as a rebuilt view, so a stale copy
fails.

The figures below are those of design/dac10/sizes.json as written by ``witradix size spec/dac10.toml`` on the
tree of commit e4fa0b3, with the tables of ``make lut`` from the same tree. That run took 80 s on one core,
of which 49 s went to the count search and 18 s to the unit screen.

The chosen design
-----------------

The unit is one nfet_01v8 of W = 7 um, L = 1 um, at the lower edge of the kit's widest width bin. It carries
about 138 nA (10 uA over the reference group's 71 units), where it is in weak inversion with a gm/ID of 24.4 /V
and a sigma(ID)/ID of 3.26 % at tt 27 C.

.. list-table:: Sources (single units up to source 6, cells of 8 units, one 56 um device each, from source 7)
   :header-rows: 1

   * - source
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
     - 9
     - 10
     - 11
     - 12
   * - units
     - 1
     - 2
     - 4
     - 8
     - 16
     - 31
     - 62
     - 112
     - 224
     - 448
     - 888
     - 1776
     - 3544
   * - devices
     - 1
     - 2
     - 4
     - 8
     - 16
     - 31
     - 62
     - 14
     - 28
     - 56
     - 111
     - 222
     - 443

The 13 sources hold 7116 units in 1013 devices. The reference diode group holds 7 single units and 8 cells of 8
units (71 units, mirror ratio 100.2). Every converter of 20000 (seed 1) passes at each of the nine points, and
12 sources reach only 273 of the first 480 at tt -40 C.

.. list-table:: The unit and full scale at the nine points
   :header-rows: 1

   * - point
     - unit current (nA)
     - VGS (V)
     - gm/ID (1/V)
     - sigma(ID)/ID (%)
     - cell of 8 over 8 units
     - full scale (mA)
     - least VDS - VDSAT (mV)
     - noise (pA/rtHz)
   * - tt -40 C
     - 137.0
     - 0.540
     - 30.0
     - 3.90
     - 1.031
     - 1.007
     - 116 (reference cell of 8)
     - 25.2
   * - tt 27 C
     - 137.6
     - 0.474
     - 24.4
     - 3.26
     - 1.026
     - 1.007
     - 125 (reference cell of 8)
     - 25.9
   * - tt 125 C
     - 138.2
     - 0.379
     - 18.7
     - 2.44
     - 1.022
     - 1.008
     - 100 (reference cascode)
     - 25.9
   * - ss -40 C
     - 134.1
     - 0.555
     - 30.0
     - 3.63
     - 1.056
     - 1.007
     - 125 (reference cell of 8)
     - 25.1
   * - ss 27 C
     - 135.1
     - 0.489
     - 24.4
     - 3.32
     - 1.047
     - 1.008
     - 135 (reference cell of 8)
     - 25.7
   * - ss 125 C
     - 136.0
     - 0.394
     - 18.7
     - 2.46
     - 1.039
     - 1.007
     - 102 (reference cascode)
     - 25.7
   * - ff -40 C
     - 139.9
     - 0.524
     - 29.9
     - 3.92
     - 1.007
     - 1.007
     - 106 (reference unit)
     - 25.6
   * - ff 27 C
     - 140.1
     - 0.459
     - 24.4
     - 3.08
     - 1.006
     - 1.007
     - 114 (reference unit)
     - 26.1
   * - ff 125 C
     - 140.3
     - 0.363
     - 18.7
     - 2.64
     - 1.004
     - 1.009
     - 97 (reference cascode)
     - 26.1

Full scale runs from 1.0068 mA (ff -40 C) to 1.0094 mA (ff 125 C), well inside the full_scale row of 0.85 to
1.15 mA, because the reference group holds the array's cell types.

The array's floor plan, from the layout generator's own placement without drawing, is 358 um by 306 um
(109752 um2 against the array_area row of 120000 um2) with 35 single-unit and 6 eight-unit islands a row pair.
It holds 1013 devices and 351 dummies. With the slices, the bias and the vcas filter's capacitor, dac10 comes to
1702 transistors against the cap of 2500, with eight driver devices a slice (two inverters on the path to the
outp switch, a pass gate and an inverter on the path to the outn switch). The summed gate area of the current
sources is 49810 um2. The floor plan and gate area come from a second run of ``witradix size spec/dac10.toml``
on the tree of commit 230ab56, whose placement pairs the odd device of the reference group like that of any
other net. The transistor count comes from the sizing step of the .ci/runs of commits 3b76e5e and 871076c, whose
drivers gained the pass gate and the third inverter, and which the sign-off's rebuilt check found equal to the
committed file. Every other figure of the file came out as before in both runs.

.. list-table:: Slices (switch and driver L = 0.15 um, cascode L = 0.25 um, fingers of 7 um)
   :header-rows: 1

   * - slice
     - sources
     - cascode
     - switch, each of the pair
     - driver n / p
   * - slice0
     - 0 to 6
     - 1 finger
     - 1 finger
     - 0.45 / 1.15 um
   * - slice1
     - 7
     - 2 fingers
     - 1 finger
     - 0.45 / 1.15 um
   * - slice2
     - 8
     - 3 fingers
     - 1 finger
     - 0.45 / 1.15 um
   * - slice3
     - 9
     - 6 fingers
     - 1 finger
     - 0.45 / 1.15 um
   * - slice4
     - 10
     - 13 fingers
     - 1 finger
     - 0.45 / 1.15 um
   * - slice5
     - 11
     - 25 fingers
     - 2 fingers
     - 0.85 / 2.2 um
   * - slice6
     - 12
     - 50 fingers
     - 4 fingers
     - 1.7 / 4.4 um

The reference branch is a cascoded diode. iref enters a cascode of one 7 um finger (L = 0.25 um), whose source
holds the drains of the reference group. The group's gates sit on the iref node, which feeds the array's gate
line through the filter resistor. The cascode bias branch mirrors 16 cells of 56 um / 1 um on the gate line
(about 19 to 21 uA) into a pfet diode and mirror of 14 um / 1 um, which feed an nfet diode of 1 um / 0.25 um.
That diode sets vcas between 0.826 V and 0.935 V. The reference cascode sits on that vcas. The source cascodes
sit on a filtered copy of it, through a sky130_fd_pr__res_high_po_0p35 of 837 squares (L = 292.95 um,
292.4 kohm at 27 C) onto a MOS capacitor of 72 fingers of 7 um / 8 um (29 pF to 30 pF). The corner is
15.9 kHz to 21.2 kHz. Without that filter the diode's flicker noise reaches the output through the drain nodes
and the units' gate-drain capacitance onto the shared gate line (*Design review*, S1). The filter takes the
shortest time constant of 10, 15, 20 and 30 us at which some capacitor keeps the cascode bias within 0.7 of
the stack's share of the noise budget at every point, and the fewest fingers at that time constant. The
reference cascode stays on the unfiltered vcas, because on the filtered line the gate line overshot at
power-up in the review's decks. The units' drains sit at 0.14 V to 0.21 V for the large sources, and up to
0.33 V for the smallest, which share one cascode finger.

The gate-line filter is a sky130_fd_pr__res_high_po_0p35 of 91 squares (L = 31.85 um, 32.7 kohm at 27 C)
on the array's own gate capacitance of 212 pF or more. No MOS capacitor is needed on the gate line. The corner
is 24.6 kHz at most, and the time constant is 8.2 us at most.

.. list-table:: Noise at 1 MHz, full-scale code, at the worst point ff 27 C (pA/rtHz)
   :header-rows: 1

   * - contributor
     - budget
     - predicted
   * - current-source array
     - 28
     - 21.7
   * - gate line (filter resistor, reference diode)
     - 15
     - 11.5
   * - cascodes, switches and the cascode bias
     - 5
     - 6.4
   * - reference current through the filter
     - 10
     - 3.6
   * - total
     - 34
     - 25.6

The total lies between 24.7 and 25.6 pA/rtHz at the nine points, against the noise row of 40. The stack row
holds the cascodes (5.5), the switches (0.4) and the cascode bias through the vcas filter (3.2). It is over its
share of 5 at seven of the nine points, because the cascodes' noise reaches the gate line through the drain
nodes as well (*Design review*, S4). The total meets the row, so that is printed and does not stop the sizing.
The reference row assumes the shot noise (2qI) of the 10 uA reference. The benches' reference source is
noiseless, so the noise row sees about 25.3 pA/rtHz at that point.

The conventional 10-bit binary design, sized for sigma_u/I_u = 0.737 % of equation (2) at its worst point
(ff -40 C), needs a unit of W = 7 um and L = 10.86 um at 0.98 uA. Its current sources hold 77741 um2 of gate,
1.56 times the 49810 um2 of dac10. That figure is too high. The mismatch tables hold W = 7, 28 and 56 um only,
so the conventional unit is searched in the widest bin, while a conventional design needs no width-bin
tracking. In the design review's Monte Carlo a unit of W = 1 um, L = 16 um met equation (2) with 16368 um2 of
gate, a ratio of about 0.33 (*Design review*, S3). The stretch row area_ratio stays open until narrow widths
are tabulated.

How the sizes are chosen
------------------------

spec/dac10.toml holds the design intent only. Every limit comes from signoff/dac10.limits.toml: the corners
and their supplies and resistor corners, the three temperatures of the full_scale row, the full_scale, noise,
array_area, inl and dnl rows. The nine points are the three corners at those three temperatures.

Unit
   W is the spec's unit_width or, by default, the lower edge of the widest width bin. Every tabulated length
   that the generator can draw (0.48 um at least) is tried. For each, the sources are sized as below, with the
   count from a screen of 2000 converters at the point of the largest unit spread, and the array's floor plan,
   its noise, the units' VDSAT and the transistor count are worked out. A length is refused when the array's
   noise exceeds its share of the budget, when VDSAT plus the margin does not fit under the units' drain,
   when the transistor cap or the area row is broken, or when the generator cannot place the array. The least
   area among the rest wins. L = 0.5 um needed 14 sources and 136343 um2, so L = 1 um was chosen.

Sources
   The unit current is the reference current over the reference group's units, and the group in turn follows
   from the design, so the two are passed back and forth until the design repeats. Each pass reads, at every
   point, the ratio of each cell type's per-unit current to a single unit at the gate voltage that the unit
   sets, and the spread of each cell type at its current from the mismatch tables. The spread is taken times
   the spec's spread_margin of 1.1, because a spread from 200 samples is itself uncertain by about 5 %. Two
   probes of the sources stage at L = 0.5 um and 13 sources, with the tables' own spread and not committed, show
   why. On an intermediate build of the tables, whose mismatch runs had other seeds, the worst point passed
   19903 of 20000 converters. On the final build it passed 18308 at ff 125 C. Without the margin the choice of
   length would turn on the mismatch draw. Sources are rounded one at a time with
   equation (8) at every point and the largest per-unit current of their cell type, and constraint (4) is then
   checked in cells with lambda = 4 at each point.

Count
   The count rises from the number of bits until every point reaches a yield of 99 % over 20000 converters
   (seed 1) in the behavioural model with pre-correction. The point with the fewest passing converters is
   printed.

Reference group
   Each cell type takes the share of the array's units that the mirror ratio of 100 gives it. The largest type
   is rounded to whole cells either way, and the smaller types may take up to one large cell more of single
   units, which trims the ratio in steps of one unit. The choice whose full scale lies nearest 1.0 mA at its
   worst point wins.

Full scale
   I(outp) + I(outn) with every source on outp is the reference current times the array's units over the
   group's, each weighted by its cell type's ratio. It is predicted at every point, first with every drain at
   the spec's unit_drain and again where the stack holds each drain, and must lie inside the full_scale row
   both times.

Stack and noise
   The analog path and the noise budget are sized after the sources, from the stack and noise stages of the
   sizing. Every device of the stack must keep VDS - VDSAT of at least 50 mV at every point, at full-scale code
   with outp at vdd - 1.15 mA x 250 ohm. The tables carry the body effect of the stack's devices (*Device lookup
   tables*). The filter is the least number of squares that keeps the gate line within 0.8 of its share at
   every point, and a total over the noise row at any point stops the sizing.

Checks against second simulations
---------------------------------

The tests compare each kind of figure once with ngspice, at one or two points. The agreements below are those
the tests printed on the trees of commit 10a2924 (full scale and headroom) and e4fa0b3 (noise). The sources, the
reference group and the operating point are the same in both, and e4fa0b3 added the vcas filter.

.. list-table::
   :header-rows: 1

   * - figure
     - second simulation
     - agreement seen
     - test band
   * - full scale at tt 27 C
     - operating point of the schematic dac10_array, each drain held where the stack holds it, the reference
       group fed 10 uA with its drain held by a loop
     - 0.99682 mA against 0.9977 mA predicted
     - 1 %
   * - noise at 1 MHz, tt 27 C and ff -40 C
     - .noise of I(outp) - I(outn) of the whole analog path from design/dac10/sizes.json: every source with
       its cascode and switch pair, the reference and bias branches, the gate-line filter and the vcas filter,
       outputs held at vdd - 0.125 V
     - total 25.19 against 25.12 predicted at tt 27 C, and 25.22 against 25.14 at ff -40 C. Array, gate line
       and stack within 2 %. With the vcas filter taken out of the test's netlist, 170.4 at tt 27 C.
     - 15 % on the total, 30 % on each contributor
   * - headroom at ss 125 C
     - operating point of the slice of the largest source with the reference and bias branches
     - every device within 2.8 mV (first-cut sources within 9.4 mV)
     - 20 mV

Each test also shows that a prediction twice or half as large, or of the wrong sense, falls outside its band.
The noise and headroom checks run on the committed design, whose stack and filters are sized again from
design/dac10/sizes.json and must come out the same within one square and one capacitor finger, because the file
holds figures to four digits. The headroom check also runs on the first-cut sources. R1 to R4 of the design review
are covered in ``tests/test_size.py`` (*Design review*).

Limits
------

- The area is the generator's estimate with its present dummy rule. 83 of the 166 column choices were refused
  by the generator's placement, and the array's drawing and sign-off are still to come.
- The units' drains sit below the spec's nominal 0.3 V, where the sources were rounded. The full scale at the
  stack's drains moves by 0.5 % at most, and the ratios used in the rounding are not read again.
- The mismatch tables hold VDS = 0.5 V only, and the spread of a cell is read there.
- The noise of a stack device above vss is read at VSB = 0 at the same current, because the body tables carry
  no noise. ngspice 45 refuses .noise with KLU, so the noise test switches to the sparse solver for .noise, and
  the noise bench will need the same.
- The noise model takes junction capacitance at zero bias and the units' intrinsic gate-drain capacitance from a
  weak-inversion estimate. The power-up transient and the settling with the vcas filter have not been simulated.
- The cells drawn so far pin the cascode gate as vcas. The slice and bias schematics of ``witradix build`` must
  give the source cascodes the filtered line and keep the reference cascode on vcas.
- Settling is not part of the sizing. The drivers follow a fanout rule on the tables' gate capacitance.
