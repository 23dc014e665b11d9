.. ==========================================================================
.. hpf.rst   design notes of the goshrx high-pass path
.. ==========================================================================

goshrx_hpf1 and goshrx_hpf2 design notes
========================================

1. Design
---------

goshrx_hpf1 holds H1 and the N1 network. H1 (XMH1, PMOS 100/0.13 um,
body on its source) takes X through a 5.6 pF coupling capacitor. Its gate
sits 40 mV (80 mV with hr_band high) above vss, from the ibn_h1g current
in a 2 kohm resistor below an NMOS diode that holds the pin. The gate is
that low because with hr_band high at slow_cold H1 needs 0.72 V of Vsg,
which leaves 0.28 V for its source current. The source current comes from
a PMOS mirror of ibp_h1 (1:43.75, 300/0.25 um) whose drain is H1's source
node S1 itself. Its gate is filtered to vdd (20 kohm and 2.4 pF) and it is
degenerated at vdd by 32 ohm. The C1 array sits between S1 and vss: 31
unit capacitors of 59 fF, each with its own 8/0.13 um NMOS switch at the
vss end, the units of bit k switched by h1_b<k>. The fixed capacitance at
S1 (source device drain and open switches, 0.31 pF) is the array's offset.

N1 is R1 (820 ohm) to vss beside a series Cz (2.2 pF) and Rz (4.7 kohm),
and an NMOS sink (mirror of ibn_n1, 1:32.8, 92/0.25 um with 72 ohm at vss)
that carries 0.75 of H1's current, so R1 drops 0.18 V (0.29 V with hr_band
high). In band the network is 700 ohm beside N1's own capacitance.

goshrx_hpf2 holds H2 (XMH2, NMOS 104/0.13 um), coupled from N1 by 1.7 pF.
The ibn_h2g line is held by an NMOS diode and copied through a PMOS pair
into a 1:40 replica of H2 stacked on an NMOS diode. The top of that stack
biases H2's gate through 30 kohm, so S2 sits near 0.28 V at the sink's
drain while the pin stays between 0.39 and 0.51 V. The H2 sink is a 1:40
mirror of ibn_h2 (156/0.25 um, 50 ohm at vss) on S2, with its gate
filtered to vss. The C2 array (31 units of 135 fF with 20/0.13 um
switches) and a fixed 0.45 pF sit between S2 and vss. The swap sink is a
copy of the H2 sink on OUT, fed from ibn_swap, so it draws H2's current
from OUT while rejection is off.

Every current source of the H path connects straight to its signal node,
with only its gate filtered, because a source fed through 100 ohm and
10 pF puts those 100 ohm on the signal node above 160 MHz (section 6).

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

The table gives the operating point of the two blocks with ideal 20 uA
(hr_band low) and 40 uA (high) lines and OUT held at 0.6 V. The margin is
H1's source-to-drain voltage less its saturation voltage.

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
   * - H1 current (mA)
     - 0.88
     - 1.69
     - 0.83
     - 1.58
     - 0.92
     - 1.77
   * - H1 gm (mS)
     - 9.2
     - 13.4
     - 9.5
     - 13.7
     - 8.7
     - 12.8
   * - S1 (V)
     - 0.61
     - 0.72
     - 0.69
     - 0.80
     - 0.51
     - 0.63
   * - N1 (V)
     - 0.18
     - 0.29
     - 0.16
     - 0.25
     - 0.19
     - 0.31
   * - H1 margin (V)
     - 0.24
     - 0.20
     - 0.37
     - 0.35
     - 0.10
     - 0.06
   * - H2 current (mA)
     - 0.91
     - 1.71
     - 0.93
     - 1.71
     - 0.89
     - 1.67
   * - H2 gm (mS)
     - 12.3
     - 18.9
     - 13.5
     - 20.1
     - 11.3
     - 17.5
   * - S2 (V)
     - 0.28
     - 0.31
     - 0.31
     - 0.30
     - 0.23
     - 0.26

The N1 sink runs below saturation with hr_band low (0.13 V across it
against 0.16 V of saturation voltage at tt, 0.11 against 0.14 V at
slow_cold), which the model carries as its output conductance. The H2 sink
is at the edge of saturation at fast_hot (0.19 V against 0.20 V with
hr_band high).

4. Figures
----------

The table gives the trim bench of the sign-off run of this release
(``signoff run signoff/goshrx.toml``), on the top level with the LNA, SUB
and bias blocks. Rejection is at the hill climb's pair, hr_band low for
0.5 GHz and high for 1.0 and 1.6 GHz.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - rej_0g5_db
     - 37.5
     - 38.1
     - 27.8
   * - rej_1g0_db
     - 47.3
     - 47.4
     - 34.3
   * - rej_1g6_db
     - 27.5
     - 25.5
     - 24.1
   * - nf_0g8_db
     - 3.68
     - 3.53
     - 3.88
   * - Codes at 0.5, 1.0, 1.6 GHz (H1/H2)
     - 17/31, 1/17, 3/0
     - 13/22, 0/11, 1/0
     - 31/31, 5/19, 11/0
   * - Wanted loss at 0.5, 1.0, 1.6 GHz (dB)
     - -0.04, 1.96, 0.98
     - -0.30, 0.95, 0.77
     - -0.12, 1.80, 1.81
   * - h1_headroom_v (worst run)
     - 0.208
     - 0.353
     - 0.048

On five mismatch samples at tt the trim bench of the sign-off run of this
release (``signoff run signoff/goshrx.toml``) gave 29.0 to 51.2 dB at
0.5 GHz, 31.4 to 51.5 dB at 1.0 GHz and 25.3 to 31.0 dB at 1.6 GHz.

In the same run the share of the output noise at 0.8 GHz divides at tt
into the H1 source 6.5 %, the N1 sink 5.8 %, H1 with
its gate bias 5.6 %, the H2 sink 2.6 %, R1 1.4 %, H2 1.0 % and Rz 0.2 %.
The LNA gives 53 % and the SUB 22 %.

5. Trim search
--------------

goshrx.trimsearch.best_code starts from the model's pair for the corner
and band, simulates the unvisited pairs of its 3 x 3 neighbourhood in one
ngspice run (one operating point and an AC run at f1, 2 f1 and 3 f1 per
pair, with the rejection-off gain at f1 taken first in the same run), and
moves to the best neighbour until none improves, within 40 evaluations.
Pairs within the 3 dB wanted-loss limit rank by rejection, and pairs
beyond it rank below them by their excess loss, so that a climb that
starts outside the limit first walks into it. Rejection is the gain at f1
over the gain at 3f1 into mix. When the search ends outside the limit the
bench prints no rejection figure for that f1.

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
   for 0.06 V in the block and 0.048 V in the top level.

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
