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
its own devices from the kit's layers (a MOS row with fingers, a tie ring
or strip, an rsil, rppd or rhigh resistor and a cap_cmim), following the
geometry of the kit's KLayout PCells, and places no PCell.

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

goshrx_hpf1 is 195 x 188 um (36,600 um²). The C1 array takes the upper
right, XCC1 the upper left, and H1 with the source mirror sits in one row
under the array, where the TopMetal1 spine of s1 comes down. The N1 sink
lies under H1, and the resistors and the capacitors XCZ, XCF1 and XCF2
fill the lower half.

3. Matching
-----------

The C1 core is 4 x 8 units in a ring of 28 dummy units. Each pair of units
placed point-symmetric about the core's centre carries one bit, the pairs
nearest the centre taking the bits in the order 0, 1, 4, 3, 4, 2, 4, 3,
4, 3, 4, 2, 4, 3, 4, 4, so every bit has its centroid at the centre. Bit 0
has one unit, and its partner cell holds a spare unit whose plates are
shorted to s1. Each switch sits at the right of its own unit, its gate
dropping to the bit line in the band below the row. The dummies' plates
are shorted and tied to the nearest substrate tie.

The inverter's NMOS and PMOS cannot share an active, so they are placed
symmetric about the X straps instead of interleaved. XMHD sits alone at
the centre of the header array. In the H1 source mirror the two halves of
XMO1 flank XMD1, and in the N1 sink the parts of XMO2 (6 and 5 fingers)
flank XMD2. Neither pair can be interdigitated as the netlist stands. The
bodies of XMD1 and XMO1 are their own sources (d1 and o1), so they need
separate wells, and the finger widths differ (6.86 against 10 um, and 2.8
against 8.36 um).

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
the bit lines (goshrx_hpf1).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Net (fF)
     - goshrx_lna
     - goshrx_hpf1
   * - CELL.wiring_fF
     - 3071
     - 811
   * - x
     - 14.1
     - 12.8
   * - rfin
     - 33.1
     -
   * - n1
     -
     - 23.3
   * - s1
     -
     - 87.4
   * - g1
     -
     - 49.4

Of the 87 fF on s1, 31 fF goes to vss and 28 fF to the 31 switch nodes
(0.7 to 1.3 fF each, beside each unit's 59 fF). Both add to the array's
offset.

The block benches compare the schematic with the extracted cell. The
lna_block bench is the LNA alone with bench bias of 20 uA on each line
and 0.53 pF on X. The hpass bench is H1 at code 8 with hr_band high bias.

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
     - 51.60, 51.29
     - 47.03, 47.13
     - 52.90, 52.70

The table gives the top-level benches at tt with goshrx_lna extracted and
every other block schematic, against the whole schematic.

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
     - -13.64
   * - stab.pm_deg
     - 85.94
     - 87.14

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

6. Kit traps
------------

Every finger is at least 2 um wide, so the PCells' contact trap below
0.3 um does not arise. XMO2's 92 um in 11 fingers is drawn at 8.365 um a
finger to stay on the 5 nm grid (92.015 um, within the 1 % that LVS
allows). The ntap rings carry no nBuLay, so NBL.a does not apply to them.
Resistors use square contacts (no ContBar) and are drawn straight, and
rppd and rhigh carry EXTBlock, rhigh with both nSD and pSD. The
capacitors have no guard ring, so each one extracts as a cap_cmim.
