.. ==========================================================================
.. reach.rst   model reach of the 3f1 cancellation
.. ==========================================================================

goshrx cancellation reach study
===============================

1. Arrangement chosen
---------------------

The high-pass path is H1, a PMOS capacitively degenerated stage with the
C1 array at its source, into N1, then H2, an NMOS capacitively degenerated
stage with the C2 array at its source, whose drain current enters OUT
against the SUB. N1 is R1 (820 ohm) to vss beside a series Cz (2.2 pF) and
Rz (4.7 kohm). The Rz branch has its pole and zero near 14 MHz, so in band
N1 is 700 ohm in parallel with its own capacitance (about 0.2 pF, a pole
near 1.1 GHz), and that pole is the lag that H1 and H2 cancel at 3f1. H2
has no added gate-source capacitor. Both stages run at more current than
the first budget: H1 0.88 mA (1.75 mA with hr_band high) and H2 0.89 mA
(1.7 mA).

The study was run with goshrx.model on parameters from block operating
points at each corner (gm, gds and the device capacitances of every H-path
transistor read from ngspice, the array units and the resistor corner from
probe devices) and on the main path measured in the top level with
rejection off (g_sub as the current into a short on OUT, the gain into mix,
and the noise figure at 0.8 GHz). The switch off-capacitance carries one
hand-fitted factor of 0.8. Against block AC simulations of the H-path gain
at 1.5, 3.0 and 4.8 GHz over six code pairs in both bands, the model reads
0 to 1.4 dB high and up to 10 degrees ahead, the worst at H1 code 0 and
1.5 GHz. That is outside the 1 dB agreement row, and the error at low C1
codes is not yet explained.

2. Arrangements compared
------------------------

The table lists the arrangements in the order they were studied, with the
worst rejection over f1 = 0.5, 1.0 and 1.6 GHz at the three corners, each
at the model's best code pair with a wanted loss of at most 3 dB.

.. list-table::
   :header-rows: 1
   :widths: 55 15 30

   * - Arrangement
     - Worst rejection (dB)
     - Limit
   * - Plan sizes: lag-lead N1 (0.3 and 2.6 GHz), H2 gate-source capacitor
       several times C2, H1 0.7/1.4 mA, H2 0.5/1.0 mA, first estimated
       device values
     - 2.0
     - H-path gain 0.18 mS at 3 GHz in block simulation, against g_sub of
       13.8 mS
   * - Same currents, no H2 gate-source capacitor, passives searched
     - 11.0
     - gain in the low band and H1 range at 1.6 GHz
   * - As above with g_sub set to 8 mS
     - 20.9
     - none
   * - Fitted device values, SUB as drawn (g_sub 13 to 21 mS), first
       currents, passives searched
     - 6.6
     - H-path gain in the low band
   * - H1 current times 1.25 and H2 current times 1.6, R1 at most 900 ohm
       for the N1 operating point, passives searched
     - 15.5
     - H1 at code 0 (slow_cold, hr_band high), H2 at code 31 (0.5 GHz)
   * - H2 current times 1.3 at most, R1 free
     - 14.1
     - needs R1 of 2 kohm, which the N1 operating point cannot take
   * - Drawn sizes (table in section 4), refitted
     - 12.4
     - slow_cold at 1.0 GHz, H1 at code 0

No arrangement reached 20 dB in the model with the SUB as drawn. Two causes
remain. The SUB's transconductance is 13 to 19 mS with hr_band low, two to
three times what the H path can supply at 1.5 GHz with the low band's
halved currents, so in the low band H2 sits at or near code 31. The fixed
capacitance at H1's source (the source device's drain, about 0.19 pF, and
the open switches, about 0.11 pF) sets the bottom of the C1 range, so with
hr_band high at slow_cold H1 sits at code 0. The H2 current also comes
through the SUB's header, which lowers g_sub with hr_band high to 7.0 to
11.5 mS and helps the high band.

The transistor-level trim of section 3 does much better than the model,
because its search walks from the model's pair to the best pair nearby
(up to 40 evaluations). The model's own complex error at the chosen pairs
was not checked against the 0.3 dB and 3 degree target.

The study was run before the N1 sink share was raised from 0.72 to 0.75 of
H1's current for H1's margin at fast_hot, and before H2's gate bias was
rebuilt to keep the ibn_h2g pin in its range. The tables below are from
the parameters refitted after those changes.

3. Model and transistor figures
-------------------------------

The table gives the model's choice (tools/reach.py) and, in the last
column, the rejection that the trim bench found at transistor level
(`signoff sim signoff/goshrx.toml trim --corner CORNER`). The step
columns are the ratio of the source capacitance one LSB up from the chosen
code. The H-path noise is referred to X and given against the source's
own noise at X.

.. list-table::
   :header-rows: 1
   :widths: 13 8 7 7 7 10 10 9 9 10 10

   * - Corner
     - f1 (GHz)
     - Band
     - H1
     - H2
     - Model (dB)
     - Loss (dB)
     - Step 1
     - Step 2
     - H noise (dB)
     - Trim (dB)
   * - tt
     - 0.5
     - 0
     - 13
     - 31
     - 23.3
     - -0.31
     - 1.054
     - 1.027
     - 1.0
     - 37.6
   * - tt
     - 1.0
     - 1
     - 0
     - 14
     - 18.9
     - -0.63
     - 1.173
     - 1.047
     - 7.8
     - 47.3
   * - tt
     - 1.6
     - 1
     - 0
     - 0
     - 50.5
     - -0.20
     - 1.173
     - 1.139
     - 3.0
     - 27.5
   * - slow_cold
     - 0.5
     - 0
     - 6
     - 31
     - 15.7
     - -0.45
     - 1.089
     - 1.027
     - 2.5
     - 37.6
   * - slow_cold
     - 1.0
     - 1
     - 0
     - 3
     - 12.4
     - -1.06
     - 1.175
     - 1.102
     - 4.3
     - 47.4
   * - slow_cold
     - 1.6
     - 1
     - 0
     - 0
     - 21.0
     - -0.83
     - 1.175
     - 1.146
     - 3.9
     - 25.5
   * - fast_hot
     - 0.5
     - 0
     - 31
     - 22
     - 20.3
     - 0.29
     - 1.028
     - 1.034
     - -2.3
     - 27.8
   * - fast_hot
     - 1.0
     - 1
     - 2
     - 20
     - 36.2
     - 0.08
     - 1.122
     - 1.036
     - 6.6
     - 44.2
   * - fast_hot
     - 1.6
     - 1
     - 4
     - 0
     - 23.7
     - 0.49
     - 1.098
     - 1.130
     - 0.8
     - 24.1

H1's steps stay below 1.18:1 at every code used, inside its 1.3:1 budget.
H2's step at code 0 is 1.13:1 to 1.15:1, at the edge of its budget, and
below 1.11:1 from code 1 up.

The noise figure at 0.8 GHz in the model is 3.71, 4.01 and 3.74 dB at
tt, slow_cold and fast_hot. The H1 source and the N1 sink are the largest
H-path sources (6.5 and 7.9 % of the source's noise at tt, 17.7 and 15.4 %
at slow_cold, where the model's code sits at a larger wanted loss), then
H1's own channel and H2's sink. The trim bench gives 3.68, 3.61 and
3.88 dB.

4. Sizes
--------

The table gives the sizes that the study settled on. Every other device of
the two blocks is sized for its bias alone and is listed in the block
notes.

.. list-table::
   :header-rows: 1
   :widths: 35 25 40

   * - Element
     - Value
     - Reason
   * - H1 (sg13_lv_pmos)
     - 100/0.13 um, ng 20
     - 9 mS at 0.88 mA with hr_band low
   * - H1 source, degeneration
     - 300/0.25 um, 32 ohm
     - 0.88 mA, mirror kept within 7 % over the corners
   * - C1 unit, switch
     - 59 fF, 8/0.13 um
     - range 0.31 to 2.0 pF with the fixed source capacitance
   * - Cc1
     - 5.6 pF
     - search result, 1 % divider loss
   * - R1, Rz, Cz
     - 820 ohm, 4.7 kohm, 2.2 pF
     - N1 at 0.18 V (hr_band low) and 0.29 V (high), 700 ohm in band
   * - N1 sink
     - 92/0.25 um, 72 ohm, 0.75 of H1
     - R1 carries the rest of H1's current
   * - Cc2
     - 1.7 pF
     - search result
   * - H2 (sg13_lv_nmos)
     - 104/0.13 um, ng 26
     - 12 mS at 0.89 mA with hr_band low
   * - C2 unit, switch, offset
     - 135 fF, 20/0.13 um, 0.45 pF
     - range 0.91 to 4.9 pF, step at most 1.15:1
   * - H2 sink
     - 156/0.25 um, 50 ohm
     - 0.89 mA, matched by the swap sink
