Layout
======

Every cell is drawn with klayout.db from our own primitives in ``witradix.layout.primitives``: a MOS device
with vertical gate fingers and licon, li1, mcon and met1 contacts on each source and drain, poly heads with
npc, substrate and well tap strips, and a closed p-tap guard ring. Each cell is a block with its own substrate
tie, one vss that taps the substrate, and every port labelled on metal in the top cell. The schematics for LVS
are written apart from the layouts, in xschem for the cells (``xschem/``) and in Python for the arrays.

Cells
-----

.. list-table::
   :header-rows: 1

   * - cell
     - devices
     - ports
   * - dac10_array
     - the 13 sources and the reference group of the committed sizes, 1013 devices and 351 dummies
     - src0 to src12, ref_d, ref_g, vg, vss
   * - dac10_unit
     - one nfet_01v8 of the committed unit, W = 7 um, L = 1 um
     - d, g, vss
   * - dac10_cell8
     - one nfet_01v8 of eight unit widths, W = 56 um, L = 1 um, a single straight gate
     - d, g, vss
   * - dac10_slice0 to dac10_slice6
     - a slice type of the committed sizes: cascode, switch pair and the drivers' two matched paths
     - vdd, vss, d, vcas, src, outp, outn
   * - dac10_bias
     - reference cascode, gate-line filter, cascode bias branch, vcas filter and its MOS capacitor
     - vdd, vss, iref, ref_d, vg, vcas, vcasf
   * - dac10
     - the block: dac10_array, 13 slices and the bias (*The block*)
     - vdd, vss, iref, outp, outn, d[12:0]
   * - dac10_trial
     - first cut (L = 0.5 um): sources of 1, 2, 4, 8, 15, 30 and 59 units and one of 13 cells of m = 8,
       reference group of 8 units and 2 cells, dummies
     - src0 to src7, ref_d, ref_g, vg, vss

The m = 8 cell is one device rather than eight fingers, so the extracted netlist holds one transistor for it.
That keeps dac10 under its transistor cap. dac10_trial keeps its first-cut sizes. It is a probe of the array
generator, and the layout faults of the array are planted on it.

Build
-----

``witradix build design/dac10/sizes.json --out build`` makes every view from the committed sizes, never from
the sizing's own output:

.. list-table::
   :header-rows: 1

   * - view
     - written to
   * - layouts of dac10, dac10_array, dac10_bias, dac10_slice0 to dac10_slice6, dac10_unit, dac10_cell8 and
       dac10_trial
     - build/gds
   * - xschem schematics of dac10_unit, dac10_cell8, the slice types dac10_slice0 to dac10_slice6 and
       dac10_bias, filled with the sizes, and the top schematic dac10 with a symbol for each cell it places
     - build/xschem
   * - their netlists, and those of the arrays (Python, one line a source with m = its cell count)
     - build/schematic
   * - the floor plans of dac10_array and dac10, and the block's placement and transistor count
     - build/dac10/dac10_array_floor.png, dac10_floor.png and dac10_block.txt

The templates in ``xschem/`` hold the first-cut values. The build sets W, L, nf and mult of each named
instance and fails when a template lacks the instance or the property. A slice type fills the cascode, the
switch pair and the four driver devices of each path of ``dac10_slice.sch``. ``dac10_bias.sch`` holds the reference cascode (iref to
ref_d, gate on vcas), the gate-line filter from iref to vg, the cascode bias branch (mirror devices on vg, the
pfet pair and the vcas diode) and the vcas filter with its MOS capacitor on vcasf. The top schematic is
written by the build, because it places one slice a source.

Before anything is drawn, the committed counts are checked against constraint (4) at every point, with the
cell ratios and spreads that the sizing wrote and its spread margin. Counts that break the constraint are
still drawn, with a printed line that names the first source and point where it fails, so that a fault can
plant them (double_mid_source). The gate is ``witradix constraint``, which ``make check-layout`` runs and which
fails on such counts. A missing or garbled sizes file, a figure that the check cannot judge, or a template
that does not fit stops the build with a message that names it.
The views are made in a scratch folder and moved into place only when all of them are made. A failed build
also removes the views of an earlier one, so that a stale view is never signed off.

Array
-----

``witradix.layout.array`` draws dac10_array from the committed sizes and dac10_trial from the first cut. The
array is a stack of row pairs. The two rows of a pair share their source strip (vss), so an island of diffusion holds two devices
with their drains on the outer edges. The gates run along the rows on poly. A p-tap row lies between every two
row pairs and at the top and bottom, so every n-diffusion is well within the 15 um that Magic's LU.2 allows.

Rows of single units sit in the middle of the array and rows of m = 8 cells above and below them. Every row
ends in a dummy column of one unit width, and a row pair of dummies lies above and below the whole stack. A
dummy has its gate, source and drain on vss, so LVS drops it. It therefore needs its own poly, cut from the
shared gate. A dummy whose gate stays on the shared gate with source and drain on vss is not dropped, and
fails LVS.

Every device is placed by point-symmetric pairs of slots, so that the centroid of a net with an even count
lies exactly at the array centre. The reference group takes the pairs nearest the centre. The odd device of
each net, the reference group's included, shares a pair with the odd device of another next to it, which puts
the single-unit source beside the reference. Slots left over become dummies and are moved to the end of their
row, so that the shared gate of a row stays one run that reaches an end. An odd device that shares its pair
with such a filler moves out with it.

``draw()`` calls the parts of the array in order: the implants, the tap rows, the row pairs (islands, contact
strips, poly stripes and heads), the gate routing, the drain stubs, tracks and buses, the guard ring and the
ports. Each part returns what a later one needs, such as the gate heads or the lowest track of each net.

Routing
~~~~~~~

- The poly of the shared gate is contacted in the 0.8 um gap beside the dummy column and joined on met2 lines
  at the left and right. The two lines meet above the top dummy row and leave as port vg. A run is contacted
  at both ends wherever the met2 jumper to the far line crosses only islands that are dummies in both rows,
  because the other row's drain stubs can reach across a jumper in a half-filled island. That holds for 144 of
  the 156 runs of dac10_array, and it takes their poly noise to a quarter (*Design review*, "Review of the
  array", A1).
- The reference gate is contacted in an inner gap next to its islands and routed like a drain.
- Each drain rises on a met2 stub to a met3 track of its row pair, one track for each net in a row. The tracks
  reach met4 buses, one per net, near the array centre. The buses leave at the top edge as the ports.
- The source strips run on met1 from ring to ring.
- The ring's met1 is 0.23 um wide and cannot carry the array's 1 mA to one pin. Via stacks every 1 um along
  its left and right sides lift the strips' current onto a vss strap of met4 and met5 on each side, 8.4 um
  wide, over the ring, the dummy zone and the outermost dummy column. The vss port is labelled on the left
  strap's top end. The block must tie both straps to vss at their top and bottom ends, which is what
  ``witradix strips`` assumes.

The stripe must be at least 0.48 um long for a poly head's met1 pad to clear the drain and source strips. The
generator refuses a shorter L.

dac10_array
~~~~~~~~~~~

.. image:: dac10_array_floor.png
   :alt: floor plan of dac10_array, each device coloured by its source

The floor plan above is written by ``witradix build`` (build/dac10/dac10_array_floor.png) from the committed
sizes and copied here. It shows every device as a box coloured by its net, inside the guard ring.

The array is 358.4 um by 306.2 um inside and including the ring. From the bottom it holds a dummy row pair of
8-unit cells, 37 row pairs of 8-unit cells, the two row pairs of single units with the reference group in the
middle, 37 more row pairs of 8-unit cells and the top dummy row pair. A row pair of 8-unit cells holds 6
islands and one of single units 35, each between two dummy columns of one unit width. The column counts are
the sizing's floor choice (area.columns in sizes.json), the least area of the generator's placements within an
aspect ratio of 2.

.. list-table:: Devices of dac10_array
   :header-rows: 1

   * - group
     - devices
     - units
   * - src0 to src6, single units
     - 124
     - 124
   * - src7 to src12, cells of 8 units
     - 874
     - 6992
   * - reference group
     - 15 (7 single units, 8 cells)
     - 71
   * - dummy columns
     - 304 (296 in the rows of 8-unit cells)
     -
   * - dummy row pairs, top and bottom
     - 32
     -
   * - fillers
     - 15 (9 single units, 6 cells)
     -
   * - total
     - 1364
     -

The dummies are those that the layout check and the matching need: a dummy column at both ends of every row
pair, a dummy row pair above and below, and the slots that the point-symmetric pairs leave over. The dummy
columns dominate because the 8-unit cells take 74 row pairs of 6 islands. Wider rows of cells would need fewer
of them but give a larger area (sizing note, "The chosen design").

.. list-table:: Sign-off of dac10_array (``signoff run signoff/dac10.toml`` in ``.ci/run`` on a fresh clone of commit fed081f)
   :header-rows: 1

   * - check
     - result
   * - drc
     - no violation in the kit's KLayout deck and Magic's rules
   * - lvs
     - 15 devices and 17 ports match (sizes included); the dummies are dropped as shorted
   * - area (array_area row, at most 120000 um2)
     - 109920 um2
   * - pex
     - extracted with parasitics = "c" (see "Wire resistance"); dac10_trial with "rc"

Wire resistance
~~~~~~~~~~~~~~~

The units run in weak inversion, where a source that sits dV above vss loses about dV / UT of its current
(3.9 % a millivolt at 27 C). The drop along the vss return therefore matters more than its size suggests.

Magic's resistance extraction of dac10_array took 2623 s in ``signoff run signoff/dac10.toml --only
drc,lvs,pex`` (the array drawn from commit b912a08, before the placement fix and the straps), against 8 minutes for all of DRC, LVS and
extraction in the CI budget. The array is therefore signed off with parasitics = "c", and the item stays on
signoff/pending as witradix:tool:pex_rc_dac10_array. dac10_trial, drawn by the same generator, is extracted
with "rc" in every run (17 s).

A one-off comparison on the rc and c netlists of dac10_trial (commit ba54bf9, tt 27 C, every drain at 0.3 V,
10 uA into the reference group) showed that the ring's own met1 carried the strips' current to the single vss
pin with a drop of about 1.3 mV, more than ten times the strips' 40 to 120 uV. Scaled to dac10_array (1 mA
through the same 0.23 um ring) that is 40 to 90 mV. Most of such a rise is common to every row and the reference
group follows it, but what differs from row to row was enough to move the sources by percents (below). The vss
straps of met4 and met5 were added for this reason. On the trial with the straps (commit 487931d less a met1 line that DRC
needed, with the straps held at both ends), the strap drop fell to about 1 uV and the ring's met1 at the strip
ends sat 14 to 19 uV above the straps in every row, so it largely cancels against the reference group.

``witradix strips`` stands in for the resistance extraction. It solves each row pair's strip as a met1 line of
the generator's width fed at each island's centre, with its ends on the straps, and each strap as a line of
met4 and met5 in parallel held at its top and bottom ends (the sheets come from the kit's Magic technology
file). A source rise dV takes exp(-dV / UT) - 1 of a device's current, the most it can take at any inversion
level, and each source's change is taken against the reference group's, which sets the gate. It then checks
constraint (4) at every point with each source shifted by its change. On the committed design (``make
check-layout`` in ``.ci/run`` on a fresh clone of commit 47c8bad) the least margin left is 0.018 single
units, at source 4 at ff -40 C, whose constraint leaves no room by design (bottom sources have no
redundancy). Source 12 keeps 9.8 units there.

The model is not the extraction. On the trial with the straps it put the strips' rise 1.14 to 1.59 times above
the extracted one in the single-unit rows, and 2.7 to 3.1 times above in the rows of 8-unit cells. In those rows
Magic joins each wide device's source to every one of its contacts through resistor fans of 185 ohm, which
bridges the strip along the 56 um device as if its source were one node. That does not happen in silicon, where
each part of the channel returns its current to the nearest contact, so we take the extraction as low there.
Because 16 of the trial reference group's 24 units sit in such rows, the model and the extraction disagree on
the sign of most sources' change relative to the reference (all changes within 0.2 %). The current law holds:
the extracted source voltages put through exp(-dV / UT) gave the right sign for every source and 1.03 to 1.89
times the extracted change.

Source currents
~~~~~~~~~~~~~~~

``witradix currents NETLIST`` loads a netlist of dac10_array into one ngspice run at tt 27 C and takes two
operating points. In the first, every source drain is held at its cascode's source voltage from the sizes and
10 uA flows into the reference group, whose drain an ideal loop on its gate holds at the reference cascode's
source. Each source's current is printed over its units times the reference group's per-unit current
(10 uA / 71). In the second every drain is held at 0.3 V, where the lookup tables were read, and the per-unit
current of the 8-unit sources over that of the single-unit sources must agree with the sizing's cell ratio
within 1 %. ``tests/test_currents.py`` runs it on the schematic netlist.

By hand, with the cell ratio r = 1.026 at tt 27 C, a single unit carries 71 / (7 + 64 r) = 0.977 of a
reference unit and an 8-unit cell r times that, 1.0025. The table below gives the runs of
``witradix currents`` on the schematic netlist of ``witradix build`` and on Magic's c and rc netlists of
``signoff extract`` (commit 487931d, the vss network of today's array). The small sources sit above the hand
figure because their drains are held higher, up to 0.33 V against the reference group's 0.17 V.

.. list-table:: Source currents over units times 10 uA / 71 at tt 27 C (``witradix currents``; the schematic and c netlists give the same figures)
   :header-rows: 1

   * - net
     - units
     - hand
     - schematic and c
     - rc
     - rc over c, %
     - strips model, %
   * - src0
     - 1
     - 0.977
     - 1.0161
     - 1.0131
     - -0.28
     - +0.11
   * - src1
     - 2
     - 0.977
     - 1.0112
     - 1.0082
     - -0.32
     - +0.12
   * - src2
     - 4
     - 0.977
     - 1.0062
     - 1.0033
     - -0.28
     - +0.13
   * - src3
     - 8
     - 0.977
     - 1.0008
     - 0.9981
     - -0.26
     - +0.15
   * - src4
     - 16
     - 0.977
     - 0.9949
     - 0.9929
     - -0.21
     - +0.24
   * - src5
     - 31
     - 0.977
     - 0.9887
     - 0.9886
     - -0.01
     - +0.52
   * - src6
     - 62
     - 0.977
     - 0.9811
     - 0.9794
     - -0.17
     - +0.29
   * - src7
     - 112
     - 1.0025
     - 1.0078
     - 1.0091
     - +0.13
     - +0.28
   * - src8
     - 224
     - 1.0025
     - 1.0041
     - 1.0048
     - +0.07
     - +0.16
   * - src9
     - 448
     - 1.0025
     - 1.0039
     - 1.0046
     - +0.07
     - +0.24
   * - src10
     - 888
     - 1.0025
     - 1.0049
     - 1.0051
     - +0.03
     - +0.22
   * - src11
     - 1776
     - 1.0025
     - 1.0044
     - 1.0040
     - -0.04
     - +0.23
   * - src12
     - 3544
     - 1.0025
     - 1.0044
     - 1.0038
     - -0.06
     - +0.32

.. list-table:: Totals of the same runs
   :header-rows: 1

   * - figure
     - schematic and c
     - rc
     - sizing
   * - full scale, mA
     - 1.0064
     - 1.0061
     - 1.007
   * - 8-unit cell ratio, every drain at 0.3 V
     - 1.0264
     - 1.0282
     - 1.026

The rc netlist holds 553740 resistors on 9152 nodes, and its run took 1702 s against 11.5 s for the c netlist.
The wire resistance moves full scale by 0.03 % and each source by 0.32 % or less against the reference
group, so every 8-unit cell ratio stays within 1 % of the sizing's (+0.22 %). The strips model puts the
sources 0.11 % to 0.52 % above the reference group, the extraction puts the small ones up to 0.32 % below it.
The difference lies in the reference group, 64 of whose 71 units are 8-unit cells, where the extraction
understates the strips' drop as described above. Both stay well inside the margins of constraint (4) that
``witradix strips`` holds.

The same command on the rc netlist of the array before the straps (the array drawn from commit b912a08,
517546 resistors) shows why they were added. With every drain at 0.3 V it moved the sources by -2.6 % to
+4.1 % against the c netlist (source 12 +4.1 %) and gave an 8-unit cell ratio of 1.0502, 2.4 % over the
sizing's, which the command fails. Its stack point could not be measured: the sweep toward the stack's drains
jumped to a second solution of the wired array, with vg near 2 V and the reference group in triode, which the
bench refuses because vg left the sizing's gate voltage by more than 0.1 V. A solution of that kind, taken by
an earlier form of the deck that lacked this guard, had printed a full scale of 6.69 mA; it is not a figure of
the array.

``witradix check-layout`` reads the GDS of an array and fails unless:

- one tap shape is a rectangle whose filled outline equals its bounding box, holds every gate in its holes,
  and is covered by psdm (a closed p-tap guard ring)
- the outermost real gate of every row and column has a dummy beyond it on that side, a dummy being a device
  whose gate, source and drain are all on the ring's net
- the centroid of the units of every current source lies within 3 unit pitches of the array centre

A source is found by connectivity from its port label on met4 (src0 and up, and ref_d), and its devices are
the gates with a terminal on that net. A device counts its gate width in units, the narrowest real gate being
one unit. The centre is that of the bounding box of every gate, dummies included. Offsets are given in the
pitch of neighbouring single-unit gates along a row (x) and of the gate rows (y), both taken from the GDS. The
bound of 3 pitches leaves room for the odd device of each net, which sits in the first pair outside the
reference group. It puts src0 of dac10_trial 2.5 columns from the centre. A source moved to one side of the
array lies far beyond the bound.

.. list-table:: Centroids of dac10_array (``witradix check-layout`` on the GDS of ``witradix build``, commit af6b7e7), in unit pitches of 7.8 um (x) and 1.915 um (y)
   :header-rows: 1

   * - net
     - devices
     - units
     - dx
     - dy
     - distance
   * - src0
     - 1
     - 1
     - 2.000
     - 1.123
     - 2.294
   * - src1
     - 2
     - 2
     - 0.000
     - -0.091
     - 0.091
   * - src2
     - 4
     - 4
     - 0.000
     - -0.091
     - 0.091
   * - src3
     - 8
     - 8
     - 0.000
     - -0.091
     - 0.091
   * - src4
     - 16
     - 16
     - 0.000
     - -0.091
     - 0.091
   * - src5
     - 31
     - 31
     - 0.548
     - -0.131
     - 0.564
   * - src6
     - 62
     - 62
     - 0.000
     - -0.091
     - 0.091
   * - src7
     - 14
     - 112
     - 0.000
     - 0.000
     - 0.000
   * - src8
     - 28
     - 224
     - 0.000
     - 0.000
     - 0.000
   * - src9
     - 56
     - 448
     - 0.000
     - 0.000
     - 0.000
   * - src10
     - 111
     - 888
     - -0.164
     - -0.034
     - 0.167
   * - src11
     - 222
     - 1776
     - 0.000
     - 0.000
     - 0.000
   * - src12
     - 443
     - 3544
     - 0.041
     - 0.009
     - 0.042
   * - ref_d
     - 15
     - 71
     - -0.028
     - -0.026
     - 0.038

The single-unit sources sit 0.091 y pitches (0.17 um) below the centre because the bands of the row pairs
above and below them need different numbers of tracks. src0 is one device, and src5 and src10 have an odd
count, so each of them keeps one device off its mirror slot. The check compares first moments only. A bowl-shaped
gradient is not cancelled by point symmetry, and the 8-unit cells of each source sit in bands of rows, so a bowl
of 0.45 % would break constraint (4) at source 12 (*Design review*, "Review of the array", A2). That part stays open on signoff/pending.

A gap in the ring shows as a bay in its outline, so a tap row behind the gap cannot close the ring in its
place. A ring that is not a rectangle is refused as well. A missing, unreadable or truncated GDS, or an unknown
cell, is an error (exit 2), never a pass.

The faults missing_guard_ring, missing_dummy_row and off_centre_source patch the generator in a copy of the
project, rebuild with ``make layout``, and must make ``make check-layout`` fail. The last moves every device
of src5 to the right of its cell type's slots and leaves the ring and the dummies whole, so that only the
centroid check can catch it.
