.. ==========================================================================
.. bias.rst   design notes of the goshrx reference and bias lines
.. ==========================================================================

goshrx_bias design notes
========================

1. Design
---------

goshrx_bias is a self-biased beta multiplier with its resistor (rppd) on the
PMOS side. The diode XMP1 and the eight-times device XMP2 with XRREF in its
source set a unit current of 4.9 uA at tt, so the gm of every device biased
from it follows 1/R. The product gm R of XMP1 stays within 2.5 % of 1.39
over the three corners.

sg13_lv NMOS have a gds/ID near 0.3 /V even at L = 2 um, while a PMOS of
L = 1 um is near 0.03 /V. Every NMOS of the core and of the sink lines
therefore runs under a cascode whose gate (vcn) comes from a replica
branch (XMP3, XMN3, XRC), which holds the NMOS drains at about 1.75 I R
(0.13 to 0.22 V over the corners). Only PMOS see the supply.

The start-up detector (XMSU, XMSDC, XMSD) copies a whole cascoded NMOS
branch and releases XMST only once vbn and vcn are both up. Its pull-up
has its gate on vcn, so it weakens as the loop comes up and leaves 0.03 to
0.26 uA once running. XMST then carries below 1 nA.

Each line has its own output device, four unit widths for 20 uA. The
outputs hang off four RC-filtered copies of vbp and vbn (52 kohm rppd with
0.6 pF cap_cmim and the output gates, corners between 1 and 3 MHz), so
every filter sits outside the loop. The switched source lines have their
gates switched between the filter and vdd by transmission gates, and a
drain switch (L = 0.25 um) in series. The switched sink line has two short
NMOS switches in series. The mode logic is built from sg13_lv inverters and
NAND gates.

2. Lines
--------

The band state s is hr_band1 hr_band0 as a binary number. The mode logic
decodes it into the thermometer lines bl1, bl2 and bl3 (high below states
1, 2 and 3) and bh1 and bh3 (high from states 1 and 3 on), which switch the
capacitor groups and R1 legs of the H cells, and into group enables gated
by hr_en. Every line is a base group and further groups that join with the
state, each group of 5 uA units (NMOS 5/2 um, PMOS 12/1 um a unit at tt)
with its own switches. The table gives each line's current in units.

.. list-table::
   :header-rows: 1
   :widths: 22 14 16 12 12 12 12

   * - Line
     - Direction
     - On with
     - State 0
     - State 1
     - State 2
     - State 3
   * - ibp_lna, ibn_lna, ibn_sub
     - sink, source
     - always
     - 4
     - 4
     - 4
     - 4
   * - ibp_sub (SUB header)
     - sink
     - always
     - 4.4
     - 4.4
     - 5.93
     - 7.33
   * - ibp_h1 (H1 source)
     - sink
     - hr_en
     - 6
     - 6
     - 8
     - 13
   * - ibn_h1g (H1 gate)
     - source
     - hr_en
     - 5
     - 5
     - 6
     - 7
   * - ibn_n1 (N1 sink)
     - source
     - hr_en
     - 7.02
     - 4.5
     - 7.13
     - 12.7
   * - ibn_h2, ibn_h2g (H2 sink and gate)
     - source
     - hr_en
     - 5
     - 5
     - 8.75
     - 12.25
   * - ibn_swap
     - source
     - not hr_en
     - 5
     - 5
     - 8.75
     - 12.25

The SUB header follows H2's line in every state, so the SUB NMOS keeps
1.3 mA whatever the state and mode, and the swap sink takes H2's current
with rejection off. The N1 sink takes H1's current less about 0.3 V over
each state's R1. The H1 gate line rises less than H1's current, which
leaves the H1 source its margin in state 3. The states bench
(benches/states.sp) checks every line against this table in units of the
LNA line (band_lines row).

3. Results
----------

The figures below come from the ref and start benches on the whole top
level (rejection on, hr_band high, codes 16/16), run with
``signoff sim CONFIG ref --corner C`` and ``signoff sim CONFIG start
--corner C``. The bias current counts every path through the block,
including the sink lines that come from the consumers. The off current is
the largest line current with its line switched off, from an operating
point of the top level.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Reference current (uA)
     - 4.89
     - 3.70
     - 6.52
   * - ref.line_pct (%)
     - 0.95
     - 1.08
     - 0.89
   * - Spare supply below 1.08 V (V)
     - 0.43
     - 0.41
     - 0.45
   * - Largest line sensitivity near 1.32 V (/V)
     - 0.16
     - 0.24
     - 0.12
   * - start.settle_us
     - 4.3
     - 6.5
     - 2.9
   * - Bias current (uA)
     - 288
     - 210
     - 387
   * - Off current (nA)
     - 0.07
     - 0.001
     - 5.3

The spare supply is how far the supply can fall below 1.08 V before the
reference sensitivity rises above 0.3 /V. The bias lines settle within
1.7 us of the end of the 1 us ramp at every corner, and the start-up
figure is set by the supply current of the whole circuit. Halving the
maximum step moves it by 1 %. The largest line sensitivity is
that of ibn_h2g, whose consumer holds its pin above 0.7 V (section 4).
The other lines stay below 0.12 /V. Five mismatch samples at tt give a
line_pct of 0.93 to 0.97 % and a bias current of 288 to 303 uA, because
the reference current moves with them by up to 5 %.

A change of hr_en or hr_band recharges the gates of a switched group from
vbph, which pulls the reference and the always-on lines down by up to
25 % for about 0.5 us. Every line is back within 2 % after 1 us.

4. Design failures
------------------

Switched source lines leaked 50 nA
  With hr_en low, each ibn H line leaked 50 nA at fast_hot through its
  short (0.13 um) PMOS drain switch, whose drain-induced barrier lowering
  at 1.2 V of drain voltage defeats a stack. The output gates are now
  switched to vdd and the drain switch is 0.25 um long, which gives 5 nA.

Switched sink line leaked 17 nA
  A single 0.13 um NMOS switch on ibp_h1 leaked 17 nA at fast_hot. Two
  switches in series bring it to 3.5 nA.

Start-up took 45 us
  The first start-up injected from vbp into vbn and sensed vbn alone. After
  a 1 us ramp, the injection charged vbn and tripped its own detector while
  the cascode gate vcn was still near 0 V, so the loop crept up for 45 us.
  The detector now copies a cascoded branch and XMST pulls vbp to vss,
  which starts the loop within the ramp.

Reference line at 1.5 %
  With 0.5 um NMOS cascodes and XMP2 at L = 1 um the line figure was
  1.5 %. Cascodes of 1 um and XMP2 at 2 um bring it to 1.1 % at worst.

Bench comparisons in let
  In an ngspice control block, ``>`` inside ``let`` is an output
  redirection, so a comparison silently gave a wrong vector and a settling
  time of 0. The benches use ``gt`` and ``lt``. ``reset`` also drops the
  save list, so start.sp saves again after every reset.

ibn_h2g out of range
  The consumer of ibn_h2g in goshrx_hpf2 holds its pin at 0.93 V (tt) and
  1.0 V (slow_cold, hr_band high), above the 0.7 V limit of the line, so
  the output device leaves saturation and the line gives 11.7 of 14.7 uA
  at slow_cold. This is not fixable in the bias block.

H1 line 6.8 % high
  Groups of 1.25 units drawn as fingers of 6.25 um gave 6.8 % more current
  than the table, through the narrow-width effect of the 2 um sinks. The
  H1 groups are now whole units of 5 um fingers.
