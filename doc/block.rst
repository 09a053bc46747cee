The block
=========

dac10 places the current-source array, one slice for each of the 13 sources and the bias, all drawn from the
committed sizes by ``witradix build``. The array's drain buses leave its top edge in the middle, fan out on met3
to the slices above, and every port sits on the block's top edge. The outputs, the supplies and the filtered
cascode line run across the slices as met5 rails.

.. image:: dac10_floor.png
   :width: 100%

The picture is written by ``witradix build`` (``build/dac10/dac10_floor.png``) and shows the outlines of the
placed cells and the block's own wiring. The block measures 379.1 um by 419.0 um (``build/dac10/dac10_block.txt``
of the .ci/run of commit 889b966).

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - pin
     - function
   * - vdd
     - supply
     - met4, top edge, right
     - 1.8 V supply of the drivers and the bias's pfets
   * - vss
     - supply
     - met4, top edge, right
     - ground and the only substrate tie: the array's guard ring and straps, and the rings of the slices and
       the bias
   * - iref
     - input
     - met4, top edge, over the bias
     - reference current, 10 uA sunk by the block, into the reference cascode
   * - outp, outn
     - output
     - met4, top edge, right
     - differential output currents, sunk by the block
   * - d[12:0]
     - input
     - met3, top edge, over each slice
     - switch pattern, one bit a source, high steers the source to outp

Cells
-----

.. list-table::
   :header-rows: 1

   * - cell
     - outline (um)
     - transistors
     - placed
   * - dac10_array
     - 358.7 x 306.5
     - 1013 and 351 dummies
     - once, at the bottom
   * - dac10_slice0
     - 13.3 x 14.1
     - 11
     - 7 times, sources 0 to 6
   * - dac10_slice1 to dac10_slice4
     - 13.3 x 14.1
     - 12, 13, 16 and 23
     - once each, sources 7 to 10
   * - dac10_slice5
     - 18.5 x 15.5
     - 37
     - once, source 11
   * - dac10_slice6
     - 20.2 x 26.0
     - 66
     - once, source 12
   * - dac10_bias
     - 134.3 x 59.6
     - 94
     - once, left of the slices
   * - dac10
     - 379.1 x 419.0
     - 1702 (cap 2500)
     -

A transistor is one finger of poly over diffusion. The build counts them on the drawn block, refuses a block
over the cap and prints the count with the placement (``build/dac10/dac10_block.txt``). The count equals the
sizing's.

A slice holds the cascode on the filtered cascode line vcasf, the switch pair and the drivers. The cascode is a
row of 7 um fingers with a switch at each end, and a cascode of more than 25 fingers folds into two rows. The
drivers are two matched paths from d: two inverters to the gate of the outp switch (gp), and an always-on pass
gate and an inverter to the gate of the outn switch (gn). The two paths are drawn as mirror images, so gp and gn
carry 1.661 fF and 1.653 fF of wiring in slice0 and 4.494 fF and 4.536 fF in slice6 (``signoff extract`` of the
slices as drawn in commit 3b76e5e).

The bias holds the reference cascode, the gate-line filter Rg from iref to vg, the cascode bias branch (16
mirror devices on vg, the pfet pair and the vcas diode) and the vcas filter Rc with its MOS capacitor of 72
fingers. Both resistors are sky130_fd_pr__res_high_po_0p35 drawn by the project: poly 0.35 um wide under the
kit's rpm, psdm and npc, the poly resistor marker over the body and a 0.19 um by 2.0 um licon slot in each head.
Rg is one straight body of 31.85 um. Rc is folded into 10 equal bodies of 29.29 um joined by met1, which LVS
merges into the schematic's 292.9 um.

Wiring
------

- Each drain bus of the array rises on met4 to its own met3 track and runs to the slice's src pad, where it
  rises on met4 again. The track heights are chosen so that no rise crosses a bus that is still below its
  track. ref_d, ref_g (tied to iref) and vg reach the bias the same way.
- met4 stubs take every slice's and the bias's vcasf, vdd, vss, outp and outn pads up to five met5 rails above the
  cells. The cells use no metal above met3.
- The array's two vss straps are tied by met5 across the ring at the top and at the bottom, as
  ``witradix strips`` assumes, and the top tie rises to the vss rail on the left.

Drivers
-------

The slice's drivers were checked on the slice schematics before the block was drawn:
``python3 -m witradix.bench.slice_step`` puts one slice over its source (the kit's nfet with the source's cell
count, drain junctions as drawn in the array, gate and vcas held at the sizing's voltages), loads each output
with 250 ohm to vdd and 1 pF to vss, and drives d with 50 ps edges. Source 12 has the largest slice and the
largest unit-drain node, and source 0 the smallest. The table comes from runs of that command on the tree of
commit 871076c. The unmatched row was run once on the same slice schematic with a scratch copy of its netlist
in which the pass gate was removed and the third inverter driven from d.

.. list-table:: Slice transients (edges 10 % to 90 %, in ps; skew of gp against gn at vdd / 2)
   :header-rows: 1

   * - run
     - gp up / gn down
     - gp down / gn up
     - skew, rise / fall
     - dip of the cascode's drain (mV), rise / fall
     - unit drain moves (mV)
     - settles within 0.5 LSB (ns), rise / fall
   * - slice6 and source 12, ss 125 C
     - 97 / 79
     - 79 / 99
     - -1.4 / 20.9
     - 203 / 167
     - 0.118
     - 0.50 / 0.56
   * - slice6 and source 12, ff -40 C
     - 59 / 39
     - 38 / 59
     - 4.8 / 7.0
     - 181 / 147
     - 0.083
     - 0.57 / 0.63
   * - slice0 and source 0, ss 125 C
     - 80 / 92
     - 90 / 81
     - -1.6 / 24.6
     - 36 / 6
     - 0.158
     - 0.23 / 0.23
   * - slice0 and source 0, ff -40 C
     - 55 / 40
     - 39 / 57
     - 9.6 / 3.2
     - 109 / 39
     - 0.285
     - 0.14 / 0.14
   * - slice6, unmatched paths, ss 125 C
     - 96 / 76
     - 79 / 96
     - 21.8 / 42.3
     - 244 / 130
     - 0.165
     - 1.39 / 0.61

Every switch-gate edge of the slice bench is under 100 ps. In the whole extracted block at ss 125 C (one
transient of the 511 to 512 step in the review of the block) source 12's gates rose in 120 ps and 119 ps, with
a skew of 27.9 ps on the falling edge. The dip of the cascode's drain is recharged in about 0.5 ns, and that
sets the slice's settling. The unit drain of source 12 moves by 0.12 mV, but its slow tail (about 2.5 ns) still
reaches 0.67 uA at ss 125 C, 69 % of the band of 0.98 uA. With the first cut's unmatched paths (gn one inverter
earlier) the skew grows to 22 ps to 42 ps, the dip to 244 mV, the tail to 0.995 uA, just outside the band, and
the rising step takes 1.39 ns. The gates cross near mid-rail while the common node sits at 0.73 V at ss, so both
switches are nearly off at the crossing. The crossing level is the lever if the whole DAC needs more margin,
which the settling bench will show. The slice netlists carry no junction areas. With the template's areas added,
source 12 dipped by 163 mV and settled in 0.65 ns at ss 125 C.

Sign-off
--------

dac10 and each cell it places pass the kit's KLayout deck and Magic's rules, and LVS with pins and device
sizes, resistors included, in the sign-off of the .ci/runs of commits 3b76e5e, 871076c and 889b966. dac10 is extracted with parasitics "c". Magic's resistance extraction of the block went through, resistors and
capacitor included, but took 3365 s (56 min) in a one-off run of the sign-off's extraction on the block of commit
3b76e5e, so the block keeps "c" (signoff/pending, witradix:tool:pex_rc_dac10). On the netlist of that run the
full-scale bench gave 1.00538 mA on both outputs at tt 27 C, against 1.00668 mA with "c" (-0.13 %), in one
ngspice run of 20 min. The later commits moved only the rails' left end. The bias alone went through the resistance extraction in 14 s with both resistors
and the MOS capacitor, in a one-off sign-off run of dac10_bias with parasitics "rc" on the bias of commit
3b76e5e.

The fault shorted_cascode joins drain and source of one cascode finger of source 12's slice with met1, and LVS
of dac10 fails. The linearity rows and their two faults are described in *Linearity of the extracted block*.

Full scale
----------

The full-scale bench (``src/witradix/bench/fullscale.sp``) holds outp and outn at vdd - 0.125 V and sinks 10 uA
into iref from an ideal bench source. It takes one operating point with every d high and one with every d low,
and prints I(outp) of the first and I(outn) of the second as full_scale_ma, both judged by the full_scale row.
The idle output of each point must carry less than a fortieth of an LSB, about a sixth of one unit. A switch
pair of any source drawn the wrong way round fails the run, and so does a pair whose two switches both follow d,
which leaves half of source 0 on the idle output (``tests/test_fullscale.py``). The first cut of the bench took a
tenth of an LSB, which the review of the block (B2) showed to pass the second case.

.. list-table:: Full scale of the extracted dac10 (mA)
   :header-rows: 1

   * - point
     - -40 C
     - 27 C
     - 125 C
   * - tt
     - 1.0068 (1.007)
     - 1.0067 (1.007)
     - 1.0069 (1.008)
   * - ss
     - 1.0074 (1.007)
     - 1.0071 (1.008)
     - 1.0072 (1.007)
   * - ff
     - 1.0066 (1.007)
     - 1.0065 (1.007)
     - 1.0068 (1.009)

The sizing's prediction is in brackets, and the row is 0.85 mA to 1.15 mA. The figures come from the sign-off
of the .ci/run of commit 3b76e5e, and those of 871076c and 889b966 gave the same. Both outputs gave the same current to the
printed digits at every point, and the idle output carried 25 pA to 1 nA.

Second simulations
------------------

``witradix second`` (``make second``) runs on the netlist of ``signoff extract`` and holds the figures that the
sign-off does not compare with the sizing:

.. list-table::
   :header-rows: 1

   * - figure
     - extracted
     - sizing
     - bound
   * - full scale at tt 27 C, outputs at vdd - 0.125 V
     - 1.0067 mA
     - 1.007 mA
     - 2 %
   * - gate-line filter corner at tt 27 C, v(vg) / v(iref) down 3 dB
     - 22.6 kHz
     - 21.8 kHz
     - a factor of 1.25
   * - vcas filter corner at tt 27 C, v(vcasf) / v(vcas) down 3 dB
     - 16.9 kHz
     - 18.4 kHz
     - a factor of 1.25
   * - unit drains at ss 125 C, outputs at 1.333 V
     - 0.2077 V (source 9) to 0.4020 V (source 0)
     - 0.2086 V to 0.4045 V
     - 20 mV each
   * - vcasf at ss 125 C
     - 0.8852 V
     - 0.8853 V
     - 20 mV

Each bound fails a factor of 2 and a swapped output. The largest difference of a unit drain was 2.5 mV, at
source 0. The figures come from ``make second`` in the .ci/run of commit 889b966. The runs of commits 3b76e5e
and 871076c, which did not yet measure the vcas filter, gave the same for the rest.
Rg of the kit's device (36.06 kohm at tt 27 C, below) and the measured corner give 195 pF on the gate line,
against the sizing's 223 pF with its 32.65 kohm, so the two differences partly cancel.

CI budget
---------

``make test`` prints the time of each step. The install of the packages is timed only as part of the whole
``.ci/run``. The sign-off step holds DRC, LVS and extraction of every cell, the nine full-scale runs, the 43
linearity runs and the six faults, which signoff runs side by side. The plan's budget is in brackets.

.. list-table:: Step times of .ci/run on a fresh clone, minutes
   :header-rows: 1

   * - step
     - 8 cores
     - 2 cores (``taskset -c 0,1``)
   * - lookup tables
     - 2.9
     - 8.9
   * - sizing, build and layout check
     - 1.1
     - 0.9
   * - pytest
     - 3.4 (3)
     - 3.4 (4)
   * - behavioural yields
     - 0.2
     - 0.2
   * - sign-off: DRC, LVS, extraction, 9 full-scale and 43 linearity runs, 6 faults
     - 14.8 (18 for all three rows)
     - 30.1 (34 for all three rows)
   * - second simulations, with their own extraction
     - 1.4
     - 1.4
   * - whole .ci/run, install included
     - 24.1 (28)
     - 45.0 (52)

The 8-core column comes from the .ci/run of commit 0fbd3d0 and the 2-core column from that of commit ad6b8b7,
which sends the linearity bench to gmin stepping first at ff (*Linearity of the extracted block*). In the
8-core run the ff runs still took about 310 s each, and the sign-off's checks took 323 s (DRC), 89 s (LVS),
89 s (extraction), 407 s (benches) and 481 s (faults). On 2 cores they took 441 s, 456 s, 467 s, 1377 s and
426 s, with DRC, LVS and extraction side by side. The noise and settling benches (3 and 3 runs, the settling
runs each with its own measurement of the weights) are still to come, and the 2-core run has 7 minutes left
of the plan's 52.

Known gaps
----------

- The sizing gives the filter resistors the resistance of the generic high-resistance poly model. The kit's
  sky130_fd_pr__res_high_po_0p35, which the schematics and the layout use, gave 36.06 kohm for Rg against the
  sizing's 32.65 kohm, and 326.2 kohm for Rc against 292.4 kohm at tt 27 C, and the fold adds 1.9 % to Rc
  (one-off ngspice runs of the schematic's and the extracted bias's resistors). The extracted block's vcas
  filter corner is 16.9 kHz against the sizing's 18.4 kHz at tt 27 C, so its time constant is about 9 % over the
  sizing's figure, which sits at the sizing's own limit of 10 us at ss 125 C. That moves the start-up time and
  the filters' noise corners, not the DC point. The sizing's resistor model is not changed here.
- The vcas stub of every slice runs beside the outp stub, so outp couples 57.7 fF onto vcasf and outn 8.8 fF
  (review of the block, B3). The SFDR bench will show whether that matters against its stretch row.
- With vdd ramped over 10 us, every d high and the transient load (review of the block, B5), full scale
  overshoots to 1.145 mA (ss 125 C) to 1.202 mA (ff -40 C) at power-up and is within 0.1 % of its final value
  from 70 us (ff -40 C) to 86 us (ss 125 C). A slow ramp with a reference that already conducts at low supply
  overshoots much further while vdd is still rising, because iref and the gate line rise toward vdd before the
  cascode bias turns the reference cascode on. The datasheet is not written yet.
