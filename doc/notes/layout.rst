.. ==========================================================================
.. layout.rst   design notes of the drawn core
.. ==========================================================================

goshrx_lna and goshrx_hpf1 layout notes
=======================================

1. Design
---------

The drawn core is written by one gdstk script, layout/goshrx_core.py,
which ``make layout`` runs into build/gds/goshrx_lna.gds and
build/gds/goshrx_hpf1.gds, one top cell each with the subcircuit's name.
``make layout-plot`` also writes the plots doc/layout_lna.png and
doc/layout_hpf1.png. Each cell is one function driven by a size table at
its head, in which the schematic's sizes are typed in. The script draws
its own devices from the kit's layers (a MOS row with fingers, a matched
row that holds several devices and their dummies on one diffusion, a tie
ring or strip, an rsil, rppd or rhigh resistor and a cap_cmim), following
the geometry of the kit's KLayout PCells, and places no PCell.

The metal levels are used in the same way throughout, so that crossings
need no checking by hand:

- Metal1 stays inside a device: source and drain strips, gate bars and
  tie rings.
- Metal2 carries the source and drain straps across each row, and the
  short drops from a source strap to its tie.
- Metal3 and Metal4 carry the wiring between devices, Metal3 mostly
  vertical and Metal4 mostly as bars along a row.
- Metal5 and TopMetal1 are the capacitor plates, with TopMetal1 used for
  the C1 top-plate straps and the taps onto the top plates.

Every NMOS group sits in a ptap ring (strips between rows in the large
groups) and every PMOS group in an ntap ring on its own NWell. Every port
is labelled on metal in the top cell with the schematic's name.

2. Floorplan
------------

goshrx_lna is 132 x 245 um (32,400 um² by its bounding box). The table
lists its groups from the bottom up.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Group
     - Placement
   * - XMDC
     - five rows of 20 fingers (10/5 um each), gates joined on Metal3 at
       the right into the rail
   * - XMN, XMP, XRF
     - NMOS row (96 fingers) under the shared drain X and PMOS row
       (24 fingers) over it, both centred on one axis, the X straps joined
       by three short Metal2 links. XRF runs horizontally under the NMOS
       ring with its rfin end beside the NMOS gate bar
   * - XCP
     - left of the pair, its top plate (rfin) tapped beside the NMOS gate
       and its bottom plate (gp) beside the PMOS gate
   * - XRPG, XRPB, XMR
     - a resistor column left of XCP and XMDC, XMR in its own ring below
   * - XMH, XMHD
     - ten rows of 70 fingers (10/1 um each) with XMHD alone in the
       centre row, gates joined at the left (hdg), drains at the right
       (rail)
   * - XRHF, XRSH
     - above the header, hdd reaching them from XMHD on Metal3

goshrx_hpf1 is 197 x 205 um (40,300 um² by its bounding box). It was
redrawn for the four band states of H1 and N1, which add 17 units at s1 on
the lines bl1, bl2 and bl3, the capacitor XCN1 on n1 with its switch on
bl1, and the legs XR1A and XR1B of R1 with their switches on bh1 and bh3.
The N1 sink doubled to 74 output fingers at the same time. The table lists
the groups from the top down.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Group
     - Placement
   * - C1 array
     - upper right, the core of 6 x 8 units (C1 and the band-state units)
       in a ring of dummy units, the eight gate lines in the bands between
       the rows and their buses on Metal4 at the left
   * - XCC1
     - upper left, x on its top plate and g1 tapped at its right edge
   * - XMGB, XRGB, XRG1
     - under XCC1 at the left edge, XRGB running straight down from the
       XMGB ring and XRG1 lying horizontally under XCC1
   * - XMH1
     - in its own ring on s1, left of the H1 source mirror
   * - XMO1, XMD1
     - one row of 49 fingers in an ntap ring on vdd, centred under the
       TopMetal1 spine of s1 (section 3). s1 runs on Metal4 above the
       ring, o1 on Metal2 below it and pg1 on Metal4 under o1
   * - XRO1, XRD1, XRF1, XCF1
     - under the mirror, XRO1 with a Metal2 plate of o1 across its
       20 um, XRD1 below it, XRF1 down the right and XCF1 at the lower
       right. vdd joins them and the mirror's ring on Metal5
   * - XMO2, XMD2
     - one row of 80 fingers in a ptap ring under XMH1, its right end
       below the left side of the XMO1 ring, n1 on Metal3 above the ring,
       o2 on Metal4 and ng1 on Metal2 below it
   * - XR1, XR1A, XR1B, XCN1
     - left of the sink, the three resistors hanging straight down from
       n1 and XCN1 beside them. XSR1A, XSR1B and XSN1 share one ptap ring
       below, each leg's switch at its vss end and XSN1 under XCN1
   * - XCZ, XRZ
     - under the N1 network, the top plate of XCZ reaching n1 on Metal3
       right of the ring, XRZ at its left
   * - XRO2, XRD2, XRF2, XCF2
     - under the sink, XRO2 at the left, XRD2 under XMD2, XRF2 down the
       left and XCF2 at the bottom

The ports added with the band states are labelled as the table gives.

.. list-table::
   :header-rows: 1
   :widths: 25 20 55

   * - Port
     - Metal
     - Place
   * - bl1
     - Metal4
     - bus at the left of the array, carried down to the gate of XSN1
   * - bl2, bl3
     - Metal4
     - buses at the left of the array
   * - bh1, bh3
     - Metal3
     - gates of XSR1A and XSR1B, below the N1 switch ring

3. Matching
-----------

The C1 core is 6 x 8 cells in a ring of 32 dummy units and holds every
unit at s1, the five bits and the three band-state groups, each on its own
gate line. The units of each line are typed into one table at the head of
the H1 part of the script (C1_LINES), so that a group that changes size is
a one-line edit. The cells are taken in pairs placed point-symmetric about
the core's centre, and each line takes whole pairs. The odd units of h1_b0
and bl2 share the pair nearest the centre, and the other pairs are dealt
out so that each line has pairs both near the centre and far from it. If
the units outgrow the core, it gains a row, and the cells left over hold
spare units with both plates on s1. The table gives each line's units and
the distance of its centroid from the core's centre.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Line
     - Units
     - Centroid off centre (um)
   * - h1_b0
     - 1
     - 8.7
   * - h1_b1, h1_b2, h1_b3, h1_b4
     - 2, 4, 8, 16
     - 0
   * - bl1
     - 4
     - 0
   * - bl2
     - 7
     - 1.2
   * - bl3
     - 6
     - 0

Each switch sits at the right of its own unit, its gate dropping to its
line in the band below the row. The eight lines are 0.3 um Metal3 at a
0.55 um pitch, over the substrate strip at the foot of the band. The
dummies' plates are shorted and tied to the nearest substrate tie.

The inverter's NMOS and PMOS cannot share an active, so they are placed
symmetric about the X straps instead of interleaved. XMHD sits alone at
the centre of the header array.

Each mirror of goshrx_hpf1 is one row of equal fingers on one continuous
diffusion. The diode's fingers are at the centre of the row and the
output's fingers are split evenly about them, so that both devices share
one centroid. XMD1 and XMO1 have their bulk on vdd and share one ntap
ring on vdd, and XMD2 and XMO2 share one ptap ring on vss. The table
gives the rows from left to right, with o for an output finger, d for a
diode finger and x for a dummy.

.. list-table::
   :header-rows: 1
   :widths: 20 20 40 20

   * - Row
     - Finger w/l (um)
     - Order
     - Centroids apart
   * - XMO1, XMD1
     - 6.86/0.25
     - x, 22 o, x, d, x, 22 o, x
     - 0
   * - XMO2, XMD2
     - 2.8/0.25
     - x, 37 o, x, 2 d, x, 37 o, x
     - 0

Neighbouring fingers share their source and drain strips, so the diode
is parted from the output by a dummy on each side rather than by a break
in the diffusion. The diode's fingers then see the same diffusion on both
sides as the output's fingers. In the XMO1 row the dummies part d1 and
ibp_h1 from o1. XMD2's two fingers share their drain (ibn_n1) at the
centre and have d2 on both outer strips, and each part of XMO2 has 37
fingers, so it starts on o2 and ends on n1. The dummy left of XMD2 then
parts n1 from d2, and the one right of it parts d2 from o2. The dummies
at the row ends repeat the net of the last strip, which is o1 at both ends
of the XMO1 row, and o2 at the left and n1 at the right of the XMO2 row.
Every dummy has its gate on the ring's rail and is contacted into the ring
above the row. LVS does not drop a dummy whose source and drain are
shorted while its gate is on the rail, so the schematic lists every dummy
(XDUM1_0 to XDUM1_2 and XDUM2_0 to XDUM2_3).

The output's source is strapped on Metal2 over the lower half of the row
and its drain over the upper half, and each strap is broken where the
diode's strip shares its half. The diode's drain and gate are joined on
Metal3 right of its gate, and its source and drain leave downward on
0.3 um Metal3, the source from the left end of its strap. Each pair is degenerated in the ratio of its fingers (XRD1 is 44
times XRO1 and XRD2 is 37 times XRO2). The o1 net reaches XRO1 through a
Metal2 plate across the resistor's full width, because wiring in series
with the 32 ohm of XRO1 shifts the ratio.

4. Parasitics and results
-------------------------

The inverter's source and drain strips are contacted only under their own
1.2 um straps, and the strips of H1, the mirrors and the switches only
under their own halves. The drain and source Metal1 then never run side by
side, which took the wiring capacitance of X from 85 fF to 14 fF.
Extraction is capacitance only and does not see the price, which is the
salicided diffusion between a strap and the far end of the finger. With
an assumed 8 ohm/sq (the kit's extraction files give no salicided
diffusion figure) it comes to about 20 ohm in each finger's source of the
input NMOS, a loss of about 1 % of its gm.

The table gives the wiring capacitance that ``signoff extract`` reports,
summed per net from the extracted netlist. CELL.wiring_fF covers every
net and is dominated by the rail, vdd and hdg (goshrx_lna) and by vss and
the eight gate lines of the array, which run side by side through every
band (goshrx_hpf1).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Net (fF)
     - goshrx_lna
     - goshrx_hpf1
   * - CELL.wiring_fF
     - 3071
     - 1646
   * - x
     - 14.1
     - 12.8
   * - rfin
     - 33.1
     -
   * - n1
     -
     - 42.3
   * - s1
     -
     - 116.5
   * - g1
     -
     - 50.0

Of the 117 fF on s1, 38 fF goes to vss and 44 fF to the 48 switch nodes
(0.7 to 1.2 fF each, beside each unit's 59 fF). Both add to the array's
offset. Of the 42 fF on n1, 19 fF goes to vss and 10 fF to o2, whose
Metal4 runs under the doubled sink.

The block benches compare the schematic with the extracted cell. The
lna_block bench is the LNA alone with bench bias of 20 uA on each line
and 0.53 pF on X. The hpass bench is H1 at code 8 in band state 3, with
the state-3 bias and N1 held at 0.30 V. The lna_block figures were not
rerun, because goshrx_lna is unchanged.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure, schematic and extracted
     - tt
     - slow_cold
     - fast_hot
   * - lna_block.x_gain_db
     - 14.03, 13.61
     - 14.27, 13.80
     - 13.76, 13.38
   * - lna_block.s11_db
     - -13.50, -13.15
     - -15.25, -14.85
     - -12.13, -11.87
   * - hpass.h1_lead_deg
     - 51.74, 50.81
     - 37.59, 38.39
     - 54.04, 52.99

The table gives the top-level benches at tt with goshrx_lna extracted and
every other block schematic, against the whole schematic. It predates the
band states and was not rerun with this drawing.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure at tt
     - schematic
     - goshrx_lna extracted
   * - ac.gain_db
     - 14.95
     - 14.55
   * - ac.s11_off_db
     - -11.65
     - -11.34
   * - ac.s11_on_db
     - -11.93
     - -11.55
   * - psrr.vdd_gain_db
     - -13.85
     - -13.44
   * - stab.pm_deg
     - 85.78
     - 87.00

5. Design failures
------------------

Contacts of a tie strip merged with the ring's
  A strip that runs from one side of its ring to the other put its end
  contacts onto the ring's own column, and the merged cuts failed Cnt.b
  (the ring corners failed CntB.a1 in the same way). The strips' contacts
  now stop 0.67 um short of each end and the rings' side columns stop
  short of the corners.

Metal2 straps under the minimum area
  A strap over a single narrow strip fell under M2.d (0.144 um²). Every
  strap is now at least 0.6 um long.

X at 85 fF
  With full-width source and drain Metal1 and straps across half the
  finger, 63 fF of X went to vss through the neighbouring source strips.
  Partial contacting under narrow straps (section 4) fixed it.

NMOS in an ntap ring
  The first ring helper took the device kind for the tie kind and drew an
  NWell around the N1 sink. The helper now picks the opposite tie.

Local substrate ties
  The ties of the N1 sink and of XMGB reached vss only through the
  substrate, which the LVS check refuses because XRO2 and XRGB returned
  through them. Both rings are now joined to the array's ring on Metal2.

Floating dummy plates
  The ring dummies of C1 were shorted but left floating, so the extracted
  hpass bench found its operating point only through ngspice's transient
  fallback. Each dummy now reaches a substrate tie on Metal5, and the
  operating point converges directly.

Overlapping Via1
  The o1 bar had its own Via1 row on the XMO1 rings, on top of the source
  drops' vias, and the merged cuts failed V1.a and V1.b. The drops alone
  now join the bar to the rings.

Dummies counted by LVS
  The first matched rows ended in dummies whose source and drain were
  shorted and whose gate was on the rail, on the expectation that LVS
  drops them. It counted them as extra devices. The dummies are now in
  the schematic, which also let the dummies beside each diode part two
  nets on one diffusion.

XRO1 into XRF1
  When the mirror row became one diffusion, its ring shrank, and XRO1,
  placed from the ring's left edge, ran into the top end of XRF1. The two
  ends merged o1 with pg1 and failed Sal.e, CntB.a1 and Rppd.c. XRO1 and
  XCF1 are now placed so that 1.7 um is left between the resistors.

XMH1 drain off n1
  When the sink grew to 80 fingers and moved left, the n1 bar still ended
  at the sink's right drain pad, short of the XMH1 drain, and LVS found n1
  without its PMOS drain. The bar now runs to the furthest pad on n1.

Dummies of the two-finger diode
  With XMD2 on two fingers the left part of XMO2 ends on n1, so the
  dummies beside the diode part n1 from d2 and d2 from o2. LVS matched once
  the XDUM2 lines of the schematic were rewritten to the drawn row.

Metal2 under the minimum area at the gate lines
  The via stack from each switch's gate onto its line was 0.4 by 0.3 um,
  which leaves 0.12 um² of Metal2 and failed M2.d at all 48 switches. The
  stacks are now 0.5 um long.

Gate line beside the dummy ties
  The lowest of the eight lines ran 0.23 um from the Metal3 of the side
  dummies' tie stacks, under the 0.24 um that M3.e asks of a wide line
  over a parallel run of more than 1 um. The substrate strips moved down
  0.07 um.

Tie link short of the array's ring
  The Metal2 link of the local substrate ties ended at the sink's ring,
  which now lies left of the array's ring, so the rings of the sink, of
  XMGB and of the N1 switches reached vss only through the substrate.
  Magic's match passed, but the sign-off LVS check refused XSN1 as fed
  through the substrate. The link now runs on to the array's ring.

XRZ below XCF2
  With XCZ lowered under the N1 network, the foot of XRZ fell below the
  bottom plate of XCF2, so its Metal4 to vss would have ended beside the
  plate. It was seen on the plot before any check ran, and the Metal4 now
  steps up into the plate.

XMD1's source strap beside the XMO1 strap
  XMD1 has one finger, so its source strap covers a single strip and was
  widened to 0.6 um evenly about it. That brought it 0.225 um from the
  14.7 um XMO1 source strap one pitch to its left, under the 0.24 um that
  M2.e asks beside a line wider than 0.39 um over a run of more than 1 um.
  A strap of one strip is now widened on the side with room, so it keeps
  its 0.6 um and lies 0.24 um from the XMO1 strap, and XRD1 below follows
  its source 0.015 um to the right.

6. Kit traps
------------

Every finger is at least 2 um wide, so the PCells' contact trap below
0.3 um does not arise. The ntap rings carry no nBuLay, so NBL.a does not
apply to them. Resistors use square contacts (no ContBar) and are drawn
straight (XRGB at 27.42 um and XR1 at 15.8 um too), so no bend correction
applies, and
rppd and rhigh carry EXTBlock, rhigh with both nSD and pSD. The
capacitors have no guard ring, so each one extracts as a cap_cmim.

The kit's KLayout deck, run here on its metal2 table, passed the 0.225 um
gap between XMD1's and XMO1's source straps above, although both straps
are wider than 0.39 um and run side by side for 3.28 um. A KLayout space
check at 0.24 um over runs of more than 1 um on merged Metal2 finds it, so
a clean run of the deck does not show that a wide strap keeps its M2.e
spacing.
