.. ==========================================================================
.. hpf.rst   design notes of the goshrx high-pass path
.. ==========================================================================

goshrx_hpf1 and goshrx_hpf2 design notes
========================================

1. Design
---------

goshrx_hpf1 holds H1 and the N1 network. H1 (XMH1, PMOS 100/0.13 um,
body on its source) takes X through a 5.6 pF coupling capacitor. Its gate
sits 90 mV (108 mV in state 2, 126 mV in state 3) above vss, from the
ibn_h1g current in a 3.6 kohm resistor below an NMOS diode that holds the
pin. H1's saturation margin is about the gate level plus its threshold
less N1, so the gate level sets the margin at fast_hot, while at
slow_cold the gate sets how much of the supply is left to the H1 source.
The source current comes from a PMOS mirror of ibp_h1 (1:44, 44 fingers
of 6.86/0.25 um with both bulks on vdd, so that the pair shares one
interdigitated row) whose drain is H1's source node S1 itself. Its gate is
filtered to vdd (20 kohm and 2.4 pF) and it is degenerated at vdd by
32 ohm. It carries 1.32 mA in states 0 and 1, 1.76 mA in state 2 and
2.86 mA in state 3 at tt. The C1 array sits between S1 and vss: 31 unit
capacitors of 59 fF, each with its own 8/0.13 um NMOS switch at the vss
end, the units of bit k switched by h1_b<k>. Three groups of the same
units (4, 7 and 6) with their own switches on bl1, bl2 and bl3 add
capacitance at S1 below states 1, 2 and 3.

N1 is R1 to vss beside a series Cz (2.2 pF) and Rz (4.7 kohm), and an
NMOS sink (mirror of ibn_n1, 74 fingers of 2.8/0.25 um against a
two-finger diode, 36 ohm at vss, about 1:33 in current because the output
runs at 0.3 V from drain to source against the diode's 0.5 V) that takes
H1's current less about 0.3 V over R1. R1 is 2.09 kohm in state 0, 530 ohm
in states 1 and 2 with a 590 ohm leg switched on by bh1, and 410 ohm in
state 3 with a 1.51 kohm leg switched on by bh3. Each leg's switch is a
sixth of its leg at slow_cold, so that an open leg hangs a few fF on N1.
A 90 fF capacitor on bl1 loads N1 in state 0.

goshrx_hpf2 holds H2 (XMH2, NMOS 104/0.13 um), coupled from N1 by 1.7 pF.
The ibn_h2g line is held by an NMOS diode and copied through a PMOS pair
into a 1:40 replica of H2 stacked on an NMOS diode. The top of that stack
biases H2's gate through 30 kohm, so S2 sits near 0.28 V at the sink's
drain. The H2 sink is a 1:40 mirror of ibn_h2 (156/0.25 um, 50 ohm at
vss) on S2, with its gate filtered to vss, and carries 1.11 mA in states
0 and 1, 1.94 mA in state 2 and 2.72 mA in state 3 at tt. The C2 array
(31 units of 68 fF with 10/0.13 um switches) and a fixed 0.23 pF sit
between S2 and vss, and three groups of C2 units (2, 4 and 5) on bl1, bl2
and bl3 add capacitance below states 1, 2 and 3. The swap sink is a copy
of the H2 sink on OUT, fed from ibn_swap, so it draws H2's current from
OUT while rejection is off.

Every current source of the H path connects straight to its signal node,
with only its gate filtered, because a source fed through 100 ohm and
10 pF puts those 100 ohm on the signal node above 160 MHz (section 6).

Both cells are hand-written netlists with one instance for each array
unit, so that each unit draws its own mismatch and the layout draws each.
The model fit reads the sizes it needs from their instance lines, and
finds the band-state groups and R1 legs by the lines that gate their
switches.

2. Ports
--------

The tables give the ports in netlist order.

.. list-table:: goshrx_hpf1
   :header-rows: 1
   :widths: 20 80

   * - Port
     - Function
   * - x
     - LNA output, into the H1 coupling capacitor
   * - n1
     - N1, H1's drain, to goshrx_hpf2
   * - h1_b0 to h1_b4
     - C1 code, a high bit closes its switches
   * - vdd, vss
     - supply
   * - ibp_h1
     - H1 source line, held by a PMOS diode
   * - ibn_h1g
     - H1 gate bias line, held by an NMOS diode
   * - ibn_n1
     - N1 sink line, held by an NMOS diode

.. list-table:: goshrx_hpf2
   :header-rows: 1
   :widths: 20 80

   * - Port
     - Function
   * - n1
     - N1, into the H2 coupling capacitor
   * - out
     - OUT, H2's drain and the swap sink
   * - h2_b0 to h2_b4
     - C2 code, a high bit closes its switches
   * - vdd, vss
     - supply
   * - ibn_h2
     - H2 sink line, held by an NMOS diode
   * - ibn_h2g
     - H2 gate bias line, held by an NMOS diode
   * - ibn_swap
     - swap sink line, held by an NMOS diode

3. Operating point
------------------

The operating point and the figures of sections 3 to 5 are those of the
one-band-bit release (hr_band low and high). The band states' currents
are in section 1 and their figures in the datasheet and the reach notes,
section 7.

The table gives the operating point in the top level with rejection on,
from the model fit of the trim bench: node levels in place, device values
from the schematic of the cells at those levels. The lines come from the
beta multiplier, so H1's current and gm differ from the 20 uA (40 uA)
lines of the block testbench, by up to 20 % at fast_hot.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Quantity
     - tt low
     - tt high
     - slow_cold low
     - slow_cold high
     - fast_hot low
     - fast_hot high
   * - S1 (V)
     - 0.635
     - 0.772
     - 0.681
     - 0.792
     - 0.588
     - 0.755
   * - N1 (V)
     - 0.169
     - 0.267
     - 0.128
     - 0.197
     - 0.217
     - 0.349
   * - OUT (V)
     - 0.544
     - 0.476
     - 0.594
     - 0.531
     - 0.490
     - 0.423
   * - H1 gm (mS)
     - 9.2
     - 13.4
     - 8.2
     - 11.8
     - 10.5
     - 15.2
   * - H1 saturation voltage (V)
     - 0.193
     - 0.231
     - 0.155
     - 0.186
     - 0.235
     - 0.281
   * - H2 gm (mS)
     - 12.3
     - 18.2
     - 11.3
     - 16.8
     - 13.6
     - 19.0

H1's margin (its source-drain voltage less its saturation voltage) is
worst at fast_hot with hr_band high, 0.125 V. The N1 sink runs below
saturation with hr_band low at slow_cold (0.13 V across it), which the
model carries as its output conductance.

4. Figures
----------

The table gives the trim bench (``signoff sim signoff/goshrx.toml trim
--corner CORNER``) with goshrx_lna and goshrx_hpf1 extracted and the other
blocks on their schematics. Rejection is at the ring's pair, hr_band low
for 0.5 GHz and high for 1.0 and 1.6 GHz.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - rej_0g5_db, rej_1g0_db, rej_1g6_db
     - 40.0, 48.2, 24.7
     - 30.0, 32.6, 23.2
     - 35.7, 48.6, 21.8
   * - loss_0g5_db, loss_1g0_db, loss_1g6_db
     - -0.62, 1.61, 1.46
     - -0.79, -0.31, 1.70
     - -0.11, 1.98, 2.04
   * - Model's pair at 0.5, 1.0, 1.6 GHz (H1/H2)
     - 31/11, 0/13, 3/0
     - 24/6, 0/4, 0/0
     - 31/27, 3/19, 7/1
   * - Ring's pair
     - 30/11, 0/14, 2/0
     - 23/6, 0/4, 0/0
     - 31/26, 3/20, 7/1
   * - Climb's pair
     - 29/11, 0/14, 2/0
     - 23/6, 0/4, 0/0
     - 31/25, 3/20, 7/1
   * - Climb's rejection (dB)
     - 40.2, 48.2, 24.7
     - 30.0, 32.6, 23.2
     - 36.1, 48.6, 21.8
   * - model_miss_lsb at 0.5, 1.0, 1.6 GHz
     - 2, 1, 1
     - 1, 0, 0
     - 2, 1, 0
   * - nf_0g8_db
     - 3.92
     - 3.77
     - 3.95
   * - h1_headroom_v
     - 0.248
     - 0.364
     - 0.124

On the five mismatch samples at tt the rejection rows gave 28.2 to
53.9 dB at 0.5 GHz, 28.7 to 42.7 dB at 1.0 GHz and 22.2 to 26.3 dB at
1.6 GHz. The wanted loss was at most 2.27 dB (1.6 GHz) and H1's margin at
least 0.219 V. The model's pair missed the climb's end by 2 LSB at 0.5 GHz
and 3 LSB at 1.0 GHz on sample 1, and by at most one LSB elsewhere.

The range benches (``signoff sim signoff/goshrx.toml range --corner
CORNER`` and ``grid --corner tt``) gave the figures below. The code
margin is 0 LSB at every corner, because the arrays reach their stops
inside the band (notes/reach.rst, section 6).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - grid_min_db (0.4 to 2.0 GHz)
     - 14.1 (0.9 GHz, band 0)
     - not run
     - not run
   * - edge_min_db (0.4, 2.0 GHz, threshold)
     - 14.1 (0.9 GHz, band 0)
     - 14.3 (0.9 GHz, band 0)
     - 13.7 (0.9 GHz, band 0)
   * - Rejection at 0.4 and 2.0 GHz (dB)
     - 22.1, 19.4
     - 35.0, 19.2
     - 16.7, 18.4
   * - code_margin_lsb
     - 0
     - 0
     - 0

In the same run at tt the share of the output noise at 0.8 GHz divides
into the H1 source 9.8 %, the N1 sink 7.3 %, H1 with its gate bias and
array 5.1 %, the H2 sink 2.5 %, R1 1.8 %, H2 1.2 % and Rz 0.3 %. The LNA
gives 49 % and the SUB 22 %.

5. Trim search
--------------

The rejection rows take the best of the model's pair and its eight
one-LSB neighbours (the ring, goshrx.trimsearch.ring_code), with the model
fitted in the same run at the same corner and sample. Pairs within the
3 dB wanted-loss limit rank by rejection. Where no pair of the ring is
within it, the pair that loses least is taken, and its rejection is still
printed. The wanted loss at the chosen pair is printed beside it
(loss_0g5_db and so on) and has its own rows.

One ngspice run holds every pair of one band. Each pair gets its own
operating point and an AC sweep from 0.4 to 6.0 GHz in 0.1 GHz steps,
which holds f1 and 3f1 for every f1 of the band, and the rejection-off
gain is swept once at the start. Rings of neighbouring f1 share most of
their pairs, which the range bench uses. Rejection is the gain at f1 over
the gain at 3f1 into mix.

The trim bench also climbs from the model's pair (goshrx.trimsearch.
best_code): each round simulates the unvisited neighbours of the current
pair and moves to the best, until none improves or 40 pairs have run,
starting from the ring's results. The climb's rejection and codes are
printed only. The larger of the two arrays' distances between the model's
pair and the climb's end is printed as model_miss_lsb and must be at most
one LSB, which shows that the ring holds the transistors' null.

The range bench (benches/range.py) runs the rings at f1 = 0.4 and
2.0 GHz, at the band threshold (0.9 GHz) in both bands and at 0.5, 1.0 and
1.6 GHz at every corner, and at every f1 from 0.4 to 2.0 GHz in 0.1 GHz
steps at tt. It prints the worst rejection on the grid and at the edges
and thresholds, and the code margin, the distance of the chosen codes from
the nearer end stop at 0.4, 0.5, 1.0, 1.6 and 2.0 GHz.

H1's saturation margin (h1_headroom_v) is its source-drain voltage in each
trim run, read from the terminals S1 and N1, less the saturation voltage
that the block run of the model fit reads from the schematic of H1 at the
same bias. Both survive extraction of goshrx_hpf1, whose devices are
renumbered.

6. Design failures
------------------

RC-fed current sources short the signal nodes
   H1 at code 8 with hr_band high gave 2.0 mS at 0.5 GHz and 5.0 mS at
   1.5 GHz with 63 and 48 degrees of lead with its source connected
   straight to S1. Fed through 100 ohm with 10 pF at the source's drain it
   gave 4.9 and 5.5 mS with 13 and 12 degrees, so the high-pass response
   was gone. Every source now connects to its node, with its gate filtered
   to its own rail and rppd degeneration at the supply end.

H2's fixed gate-source capacitor cost the H-path gain
   With 2.4 pF across H2's gate and source (eight times its C2) the first
   cut gave 0.18 mS from X to OUT at 3 GHz against 13.8 mS of g_sub. The
   capacitor was removed and the C2 offset is a fixed capacitor to vss.

N1 capacitance lagged the H path by 100 degrees
   The first cut's 1 pF coupling into H2, a 120 um sink and the
   0.3/2.6 GHz lag-lead network put N1's pole near 1 GHz. The sink was
   shortened to L = 0.25 um and the passives were set by the reach study,
   which moved the lag-lead corners below band.

N1 sink in triode at slow_cold
   N1's level is the difference of two mirrored currents across R1. With
   the H1 source at L = 0.13 um its current moved from 0.62 to 0.84 mA
   over the corners, so N1 fell to 0.15 V at slow_cold. The source went to
   L = 0.25 um, which holds it within 7 %.

H1 at the edge of saturation at fast_hot
   N1 rises with the doubled current of hr_band high while S1 falls with
   the PMOS threshold. Doubling the gate bias resistor (40 and 80 mV) gave
   0.03 V of margin in the block and 0.013 V in the top level. Raising the
   N1 sink's share from 0.72 to 0.75 of H1's current lowered N1 by 30 mV,
   for 0.06 V in the block and 0.048 V in the top level. The gate resistor
   went from 2 to 3.6 kohm (72 and 144 mV), which gave 0.125 V in the top
   level and left S1 at 0.79 V at slow_cold with hr_band high. H1's lead
   (h1_highpass) fell from 47.0 to 41.3 degrees at slow_cold.

Model pair up to 9 LSB from the transistors' best pair
   The first fit took every device value from a block deck that fed the H
   cells ideal 20 uA lines and held OUT at 0.6 V. In the top level the
   beta multiplier's lines, OUT at 0.42 to 0.59 V and the code drivers'
   1 kohm made the H path 0.4 to 1.9 dB weaker than the block, most at the
   low codes, so the model's pair sat 4 to 9 LSB of H2 from the climb's at
   1.0 GHz. The fit now measures the H path in place in the top level,
   runs the block deck at the lines' and OUT's levels read there, models
   the open switches' gates behind their driver, and fits its free
   parameters to the H path in place (notes/reach.rst, section 5).

Open switches' gates follow their drains
   The code drivers hold each bit's gates through 1 kohm, so above 1 GHz
   the gates of the open switches follow their drains through Cgd, and
   the open switch's capacitance falls. With the gates at AC ground in the
   model, the H path at code 0 read 0.5 to 0.9 dB high. The model carries
   each bit's gate node and the driver resistance of the bench fixture.

Every operating point of the extracted LNA starts with gmin stepping
   With goshrx_lna extracted (about 1000 finger devices) every operating
   point took 5.6 s, and each first Newton attempt failed into dynamic
   gmin stepping. The sweep decks set noopiter, which goes to gmin
   stepping at once and takes 3.8 s.

Singular matrix at the Rz node
   With Rz at 4.7 kohm between N1 and Cz, ngspice warned of a singular
   matrix at the resistor's inner node on every operating point after an
   alter, and the run was rejected. Cz now sits on N1 and Rz below it to
   vss, which gives the node a DC path.

ibn_h2g pin above its range
   The first H2 gate bias stacked the replica of H2 and a diode on the pin
   itself, so the pin sat at 0.76 to 1.03 V against its 0.70 V limit and
   left the bias block's source 50 mV at slow_cold. The pin now sees an
   NMOS diode, and a PMOS pair feeds the replica stack from vdd. S2 fell
   from 0.35 to 0.28 V, so the H2 sink was widened to 156 um to stay near
   saturation at fast_hot.

Two-point AC sweep returned one point
   `ac lin 2 f1 3f1` gave a single frequency in this ngspice, so the
   search runs `ac lin 3 f1 3f1` and reads points 0 and 2. A vector named
   after a node (out) cannot be indexed, so the mix voltage is copied
   under another name first.

7. Interaction with the SUB
---------------------------

H2's current (0.89 mA, 1.7 mA with hr_band high) and the swap sink's are
drawn through the SUB's 2.2 mA header, so the SUB's NMOS carries about
1.3 mA (0.5 mA with hr_band high) and g_sub falls from 15.7 to 9.0 mS at
tt with hr_band high. The cancellation relies on that fall in the high
band. The same fall lowers OUT to 0.42 V at fast_hot with hr_band high,
which leaves H2 about 0.16 V across it in the top level, at the edge of
saturation. A SUB with g_sub near 8 mS in both bands, as the first budget
had it, would need less H-path current.
