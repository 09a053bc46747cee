Layout of the central cells
===========================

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
   * - dac10_unit
     - one nfet_01v8, W = 7 um, L = 0.5 um
     - d, g, vss
   * - dac10_cell8
     - one nfet_01v8, W = 56 um, L = 0.5 um, a single straight gate
     - d, g, vss
   * - dac10_slice
     - cascode (8 x 4 um, L = 0.15 um), switches (4 x 4 um each, L = 0.15 um), two inverters
       (nfet 1 um, pfet 2 um)
     - vdd, vss, d, vcas, src, outp, outn
   * - dac10_trial
     - sources of 1, 2, 4, 8, 15, 30 and 59 units and one of 13 cells of m = 8, reference group of 8 units
       and 2 cells, dummies
     - src0 to src7, ref_d, ref_g, vg, vss

The m = 8 cell is one device rather than eight fingers, so the extracted netlist holds one transistor for it.
That keeps dac10 under its transistor cap. In the slice the switch of outp is driven by the buffered input
(on when d is high) and the switch of outn by the inverted input.

Array
-----

``witradix.layout.array`` draws dac10_trial and will draw dac10_array from the sizes. The array is a stack of
row pairs. The two rows of a pair share their source strip (vss), so an island of diffusion holds two devices
with their drains on the outer edges. The gates run along the rows on poly. A p-tap row lies between every two
row pairs and at the top and bottom, so every n-diffusion is well within the 15 um that Magic's LU.2 allows.

Rows of single units sit in the middle of the array and rows of m = 8 cells above and below them. Every row
ends in a dummy column of one unit width, and a row pair of dummies lies above and below the whole stack. A
dummy has its gate, source and drain on vss, so LVS drops it. It therefore needs its own poly, cut from the
shared gate. A dummy whose gate stays on the shared gate with source and drain on vss is not dropped, and
fails LVS.

Every device is placed by point-symmetric pairs of slots, so that the centroid of a net with an even count
lies exactly at the array centre. The reference group takes the pairs nearest the centre. The odd device of
each net shares a pair with the odd device of another next to it, which puts the single-unit source beside
the reference. Slots left over become dummies and are moved to the end of their row, so that the shared gate
of a row stays one run that reaches an end.

Routing
~~~~~~~

- The poly of the shared gate is contacted in the 0.8 um gap beside the dummy column and joined on met2 lines
  at the left and right. The two lines meet above the top dummy row and leave as port vg.
- The reference gate is contacted in an inner gap next to its islands and routed like a drain.
- Each drain rises on a met2 stub to a met3 track of its row pair, one track for each net in a row. The tracks
  reach met4 buses, one per net, near the array centre. The buses leave at the top edge as the ports.
- The source strips run on met1 from ring to ring.

The stripe must be at least 0.48 um long for a poly head's met1 pad to clear the drain and source strips. The
generator refuses a shorter L.

Layout check
------------

``witradix check-layout`` reads the GDS of an array and fails unless:

- one tap shape is a rectangle whose filled outline equals its bounding box, holds every gate in its holes,
  and is covered by psdm (a closed p-tap guard ring)
- the outermost real gate of every row and column has a dummy beyond it on that side, a dummy being a device
  whose gate, source and drain are all on the ring's net

A gap in the ring shows as a bay in its outline, so a tap row behind the gap cannot close the ring in its
place. A ring that is not a rectangle is refused as well. A missing, unreadable or truncated GDS, or an unknown
cell, is an error (exit 2), never a pass.

The faults missing_guard_ring and missing_dummy_row patch the generator in a copy of the project, rebuild
with ``make layout``, and must make ``make check-layout`` fail.
