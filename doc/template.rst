Row template
============

Every sutrack cell is drawn on one row template of 3.33 um height, in the
manner of the high-speed rows of the PDK. Cells are hand-placed Magic layouts
(``cells/CELL.mag``) in units of 5 nm. The numbers below are the only place
where the template is stated.

Site and rows
-------------

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Row height
     - 3.33 um
   * - Site
     - ``sutrack``, 0.48 um by 3.33 um, CLASS CORE, SYMMETRY Y (``lef/sutrack_site.lef``)
   * - Cell width
     - a whole number of sites, origin at the lower left corner
   * - Cell symmetry
     - X Y, so rows can be flipped about either rail and cells mirrored in a row
   * - met1 tracks
     - horizontal, pitch 0.37 um, at y = 0.185 + 0.37 k for k = 0 to 8
   * - Signal tracks
     - k = 1 to 7; k = 0 and k = 8 lie under the rails
   * - li1 pin tracks
     - vertical, at the site centres x = 0.24 + 0.48 k
   * - met2 tracks
     - vertical, pitch 0.48 um, as in the technology LEF of the sky130hs platform

Rails and wells
---------------

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - VGND rail
     - met1, 0.48 um wide, centred on y = 0
   * - VPWR rail
     - met1, 0.48 um wide, centred on y = 3.33
   * - li1 under each rail
     - 0.17 um wide, centred on the row edge, whole cell width
   * - Rail contacts
     - one mcon (0.17 um square) at every site centre on each rail
   * - n-well
     - y = 1.665 to 3.52 and 0.18 um past each side, so that a one-site cell meets the 0.84 um well width and neighbouring wells merge
   * - NSDM in logic cells
     - y = -0.19 to 1.665, whole cell width
   * - PSDM in logic cells
     - y = 1.665 to 3.52, whole cell width
   * - Implants in TAP_X1
     - NSDM y = -0.19 to 0.61 and 2.045 to 2.72, PSDM y = 0.61 to 1.285 and 2.72 to 3.52, whole cell width

Implants are drawn as Magic mask hints (``MASKHINTS_NSDM`` and ``MASKHINTS_PSDM``),
which Magic adds to the implants it grows around each diffusion. Logic cells
carry their implants 0.19 um past both rails, so that rows flipped about a
shared rail merge them. FILL_X1 carries the rails, the n-well and both
implants of a logic cell over one site, with no device, and fills the gaps
of a routed row. Its LEF class is CORE SPACER.

TAP_X1 carries the implants of a logic cell along both rails, NSDM up to
0.61 um above VGND and PSDM down to 0.61 um below VPWR. Its p-tap
(y = 0.74 to 1.16) and n-tap (y = 2.17 to 2.59) sit in islands of the other
implant between these bands. Each island encloses its tap by 0.125 um or
more, the band of the other implant keeps 0.13 um from the tap, and the
island keeps 0.38 um from the same implant of the neighbouring cells (nsd.2
and psd.2).

Every column of a row must carry one implant along each rail, because of the
way Magic writes a placed block. Where the implants that it grows around the
diffusions of two cells come closer than 0.38 um, across a rail too, Magic
joins them, and it writes into the top cell the part of the join that no
cell's own implant covers. The earlier TAP_X1 left NSDM under VPWR in its
column, and the pFET diffusion of DFF_SP18_X1, 0.255 um below VPWR, drew PSDM
slivers 5 nm wide into the top cell where the tap lay across the rail from
the end of that diffusion. These broke the PSDM width and spacing of 0.38 um
(psdm.2 and psdm.1 in the kit's KLayout deck), which Magic's own rules do not
see. ``tests/implant.test`` places that arrangement and checks it with the
nsdm and psdm rules of the kit's KLayout deck.

Devices
-------

Transistors are Magic's standard-cell devices (``scnmos`` and ``scpmos``), so
that areaid.standardc is generated. Every device has L = 0.15 um.

.. list-table::
   :header-rows: 1

   * - Device
     - Model
     - Base width
   * - nFET narrower than 0.42 um
     - ``sky130_fd_pr__special_nfet_01v8``
     - 0.36 um
   * - nFET of 0.42 um or more
     - ``sky130_fd_pr__nfet_01v8``
     -
   * - pFET
     - ``sky130_fd_pr__pfet_01v8``
     - r times the nFET it complements, 0.62 um for r = 1.722

Magic extracts an nFET narrower than 0.42 um inside areaid.standardc as
``sky130_fd_pr__special_nfet_01v8``, and the model library has no
``sky130_fd_pr__nfet_01v8`` bin below 0.42 um, so every schematic names each
nFET by this rule. The special device's bins cover 0.36 um to 0.42 um only,
so a wider nFET is drawn at 0.42 um or more, or as parallel 0.36 um fingers.
The ratio r comes from the sizing study (``doc/sizing.rst``). Stacked devices
keep the base width.

In the gates the nFET diffusion lies at y = 0.29 to 0.65 and the pFET
diffusion at y = 2.36 to 2.98. Gates are vertical poly lines from y = 0.16 to
3.11, and poly contacts sit between the two rows. A poly contact must keep
its top edge at y = 1.555 or lower, 0.11 um clear of the PSDM edge at
y = 1.665 (licon.9). The kit's KLayout deck does not code that rule, and
Magic checks a poly contact only against p-diffusion, so ``make
check-licon`` checks it. OAI21_X1, DFF_TG_X1 and DFF_SP18_X1 break it and
are listed in signoff/pending.

Keep-out at the cell sides
--------------------------

Each shape keeps half of its spacing rule from the left and right cell edges,
so that every pair of cells abuts cleanly in every flip. Rails and wells are
exempt, because they merge.

.. list-table::
   :header-rows: 1

   * - Layer
     - Least distance from a side
     - Rule
   * - Diffusion and tap
     - 0.135 um
     - diff/tap.3, 0.27 um
   * - Poly
     - 0.105 um
     - poly.2, 0.21 um
   * - NPC, grown 0.1 um around each poly contact
     - 0.135 um, so a poly contact lies 0.235 um or more inside
     - npc.2, 0.27 um
   * - li1 other than the rails
     - 0.085 um
     - li.3, 0.17 um

Poly ends 0.105 um or more inside the top and bottom edges for the same
reason.

Pins
----

Signal pins are li1. Each input and output pin has at least two hit points,
where an mcon centred on a li1 pin track and a signal track lies wholly inside
the pin, so that the router reaches it from more than one track.

Every cell has the power pins VPWR and VGND (met1 rails with the li1 beneath),
VPB (a label on the n-well) and VNB (a label on Magic's ``pwell`` layer, which
names the substrate). No cell ties its own wells. TAP_X1 ties VPB to VPWR and
VNB to VGND, so its LEF abstract has the two pins VPWR and VGND only.

In the LEF abstract VPB and VNB are pins with a USE and no PORT. The
technology LEF of the sky130hs platform defines neither ``nwell`` nor
``pwell``, and OpenROAD warns of every well shape it reads, so the views
script removes the well shapes that Magic writes, together with the obsolete
``NOWIREEXTENSIONATPIN`` statement. OpenROAD reads each pin with no shape and
connects it to the power nets by name. The kit's own sky130_fd_sc_hs abstracts
in the sky130hs platform put VPB and VNB on small met1 squares inside the
rails instead, which would place each well pin on its rail's metal.
``flow/check_lef.tcl`` reads the abstracts into OpenROAD after a technology
LEF and fails on any line of the log other than the record of each file read.

Taps
----

TAP_X1 is one site wide and places a p-tap and an n-tap, each joined to its
rail by li1. OpenROAD places it with ``tapcell -distance 14``, which puts a tap
every 27.84 um along a row and staggers alternate rows by half of that, so
that every cell lies within 15 um of a tap through its own row or a
neighbouring row that shares its well.

Cells
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Sites
     - Area (um2)
     - sky130_fd_sc_hs counterpart (um2)
   * - INV_X1
     - 2
     - 3.20
     - inv_1, 4.80
   * - NAND2_X1
     - 3
     - 4.80
     - nand2_1, 4.80
   * - AOI21_X1
     - 4
     - 6.39
     - a21oi_1, 6.39
   * - NOR2_X1
     - 3
     - 4.80
     - nor2_1, 4.80
   * - OAI21_X1
     - 4
     - 6.39
     - o21ai_1, 7.99
   * - AOI22_X1
     - 5
     - 7.99
     - a22oi_1, 9.59
   * - TIEHI_X1
     - 2
     - 3.20
     - conb_1 (HI and LO), 4.80
   * - TIELO_X1
     - 2
     - 3.20
     - conb_1 (HI and LO), 4.80
   * - DFF_TG_X1
     - 17
     - 27.17
     - dfxtp_1, 27.17
   * - DFF_SP18_X1
     - 13
     - 20.78
     - dfxtp_1, 27.17
   * - TAP_X1
     - 1
     - 1.60
     - tapvpwrvgnd_1, 1.60
   * - FILL_X1
     - 1
     - 1.60
     - fill_1, 1.60

The areas are the figures ``CELL.area_um2`` that ``signoff run
signoff/sutrack.toml`` printed in ``.ci/run`` on a clean clone of commit
cc533a3, for DFF_TG_X1 of commit f2823d2, for DFF_SP18_X1 of commit
4f3d594, and for FILL_X1 of commit 003c5eb. Those of NOR2_X1, OAI21_X1,
AOI22_X1, TIEHI_X1 and TIELO_X1 are the same figures from ``signoff run
--only drc,abutment,lvs,pex,lef,original`` on their first drawings, with
every other cell of the library in the abutment check. The counterparts are the SIZE of
each cell in the merged LEF of the sky130hs platform of
OpenROAD-flow-scripts.
