.. ==========================================================================
.. lna.rst   design notes of the goshrx LNA and subtracting stage
.. ==========================================================================

goshrx_lna and goshrx_sub design notes
======================================

1. Design
---------

goshrx_lna is a complementary inverter with a 500 ohm rsil feedback
resistor from fb to rfin. The NMOS (384/0.13 um) takes its gate directly
from rfin and its DC through the feedback resistor, so X sits at the NMOS
Vgs. The PMOS (96/0.13 um) is AC coupled from rfin by 2 pF and biased at
0.11 V through 20 kohm from a diode and resistor fed by ibn_lna. The gm is
NMOS-heavy (45 mS against 18 mS at tt), because every micron of PMOS adds
both its gate capacitance and its Miller capacitance to the input, while
the PMOS channel noise per mS is about 2.5 times that of the NMOS.

The inverter sits on an internal rail fed by a PMOS header (7000/1 um,
gm/ID 15), a 1:175 mirror of ibp_lna whose gate is filtered to vdd by
20 kohm and its own 60 pF of gate capacitance. A 62 pF NMOS capacitor
decouples the rail. The rail settles at the PMOS gate bias plus its Vsg,
so the supply left over the X level is split between the header and the
PMOS by the gate bias voltage.

goshrx_sub is the same stack with its own header (4400/1 um, 2.2 mA). The
NMOS gate is AC coupled from X by 1 pF and takes its DC from OUT through
2.6 kohm, so below 60 MHz the NMOS is a diode on OUT. The PMOS gate is fed
through a divider of 0.29 pF from X and 0.6 pF to the rail, so only about
a quarter of X reaches it. The header also supplies the DC current of H2
(or of the swap sink with rejection off), so with the H path at its final
currents the NMOS carries only 0.34 mA at tt with hr_band high and
rejection off (0.17 mA at slow_cold), from the ac bench of the sign-off run
(sub_in_off_ma).

The table gives g_sub, the current into a short on OUT per volt at X, at
1.5 GHz with H2's gate held at AC ground. The figures come from a g_sub
deck run in the design review of the first cut, at tt and slow_cold only.
g_sub rises when hr_en does, because the swap sink and H2's sink sit at
different drain voltages, so the model is fitted in the rejection-on
state.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - g_sub at 1.5 GHz (mS), rejection off and on
     - tt
     - slow_cold
     - fast_hot
   * - hr_band low
     - 15.8, 16.7
     - 13.5, 14.4
     - not run
   * - hr_band high
     - 9.1, 10.2
     - 7.0, 8.4
     - not run

The SUB's operating points below are those of the one-band-bit release,
in which the 2.2 mA header fed both the SUB NMOS and H2. In the band states
the header carries 2.4 to 4.0 mA at tt, following H2's current, so the
SUB NMOS keeps about 1.3 mA in every state and mode (the states bench
checks the header line against its table).

2. Operating point
------------------

The operating points below are from development runs of the top level
with the real bias block, rejection off and hr_band high, made before the
H path took its final currents. The SUB NMOS row alone is from the ac
bench of the sign-off run of this release (sub_in_off_ma and
sub_in_on_ma), because H2's larger final current lowered it. The LNA
current follows the bias lines, which carry less current at slow_cold and
more at fast_hot.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Quantity
     - tt
     - slow_cold
     - fast_hot
   * - LNA current (mA)
     - 3.36
     - 2.45
     - 4.58
   * - X (V)
     - 0.515
     - 0.573
     - 0.453
   * - LNA header Vsd (V)
     - 0.33
     - 0.19
     - 0.46
   * - LNA PMOS Vsd (V)
     - 0.36
     - 0.31
     - 0.40
   * - LNA header gds (mS)
     - 0.51
     - 0.83
     - 0.41
   * - LNA gm, NMOS and PMOS (mS)
     - 45.2, 17.8
     - 39.3, 15.6
     - 52.7, 20.9
   * - SUB NMOS current, rejection off and on (mA)
     - 0.34, 0.45
     - 0.17, 0.27
     - 0.60, 0.77
   * - SUB header current (mA)
     - 2.14
     - 1.57
     - 2.91
   * - OUT (V)
     - 0.530
     - 0.582
     - 0.475
   * - SUB header and PMOS Vsd (V)
     - 0.41, 0.25
     - 0.26, 0.23
     - 0.57, 0.28
   * - ibp pins below vdd, ibn_lna pin (V)
     - 0.54, 0.45
     - 0.57, 0.48
     - 0.50, 0.42

The LNA header reaches 0.83 mS of gds at slow_cold because it has only
0.19 V there. Its gds is 0.27 mS at 0.6 V. The supply row is still met,
with 1 dB to spare at the stretch limit at slow_cold in the sign-off run,
because the SUB NMOS shorts OUT below 60 MHz (section 4).

3. Results
----------

The bench figures (ac, psrr, stab) come from the sign-off run of this
release (``signoff run signoff/goshrx.toml``). The LNA-alone rows and the
noise figures into the mixer port come from development decks on the top
level (X probed, rejection off), run before the H path took its final
currents, so they describe the LNA and SUB with the earlier H path. The
noise figure with rejection on is at codes 16/16 with hr_band high.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - ac.gain_db
     - 15.0
     - 13.4
     - 16.0
   * - ac.s11_off_db
     - -11.6
     - -12.2
     - -10.9
   * - ac.s11_on_db
     - -11.9
     - -12.7
     - -11.0
   * - psrr.vdd_gain_db
     - -13.9
     - -11.0
     - -16.3
   * - psrr.mix_gain_db
     - -15.2
     - -12.7
     - -17.5
   * - stab.pm_deg
     - 145.5
     - 150.9
     - 143.0
   * - stab.ugf_ghz
     - 0.00044
     - 0.00055
     - 0.00040
   * - LNA gain to X, 0.4 and 2 GHz (dB)
     - 17.1, 13.7
     - 17.1, 13.4
     - 17.2, 14.1
   * - LNA input capacitance at 2 GHz with pad (pF)
     - 0.73
     - 0.61
     - 0.88
   * - LNA noise figure at X (dB)
     - 2.35
     - 2.27
     - 2.42
   * - Noise figure into mix, rejection off and on (dB)
     - 3.15, 3.76
     - 3.06, 4.00
     - 3.24, 3.59

The loop gain of the LNA stays below unity over the band, because the
feedback factor into the 50 ohm port is near 0.1. Its only unity crossing
is near 0.5 MHz, where the 10 nF DC block raises the feedback factor, and
that crossing sets stab.pm_deg.

4. Design failures
------------------

Decoupling capacitor wired as a diode
  The first rail capacitor had drain and gate both on the rail, so it took
  the whole header current and the inverter ran at 17 uA. Its drain now
  goes to vss.

Header gate does not follow the supply
  The header gate is filtered to vdd, but its gate to drain capacitance
  (several pF for 7000 um) pulls it toward the rail, so it moves about 5 %
  less than vdd from 1 to 200 MHz. With a gm near 50 mS this injects more
  ripple current than the gds does. A 2.7 kohm filter resistor brought the
  error only to 3.7 %, and a PMOS capacitor on the gate left it unchanged,
  so the SUB was changed instead (next entry).

Supply gain of +8.7 dB at slow_cold
  With a PMOS gate bias of 0.14 V and bench currents of 3.5 mA the LNA
  header had 0.10 V at slow_cold and went into triode (gds 8 mS). The SUB
  amplified the ripple on X near 20 to 50 MHz, where its NMOS gate was
  already AC coupled and OUT saw its full load. The SUB NMOS gate bias
  corner was raised from 3 MHz to 60 MHz (2.6 kohm with 1 pF), which makes
  the NMOS a diode on OUT across most of the supply band, and the supply
  gain fell to between -15 and -20 dB on the top level.

SUB gain of +10 dB at 2 GHz
  With both SUB gates fully driven, g_sub was 27 mS and the gain from X
  to the mixer port 10 dB at 2 GHz, twice the transconductance that the H
  path is sized to cancel. The PMOS gate is now a divider to the rail,
  which gives +6 dB at 2 GHz at tt. This costs 0.5 dB of noise figure,
  since the PMOS still carries 2.2 mA of channel noise into OUT.

Feedback capacitor across Rf
  A cap_cmim of 14 to 75 fF across Rf made S11 worse (up to 0.9 dB at
  2 GHz), because the lag of the LNA gain is small and the capacitor mainly
  adds Miller capacitance. A capacitor on X improved S11 by 0.5 dB at the
  cost of gain flatness and was not kept.

Nested loops in the bench control blocks
  ``continue`` inside the innermost of three nested ``foreach`` loops
  skipped the rest of the enclosing loop too, so one case of psrr was
  never simulated. The benches use a skip flag. Vectors made with ``let``
  belong to the plot of the last analysis, so running results are kept in
  shell variables.
