.. ==========================================================================
.. design_review.rst   review findings on the goshrx plan
.. ==========================================================================

goshrx design review
====================

1. Findings on the plan
-----------------------

Each finding below is a concrete case worked through the plan with real loads
and corners, found before design work began. The table gives the failing case,
its severity, the fix taken into the design and the bench or run whose printed
figure covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At tt with f1 of 1.0 and 1.6 GHz, N1 can drop at most 0.5 V with
       0.7 mA, so R1 is held near 700 ohm and the H path gives about 1.1 mS
       against the 3.7 to 8 mS that cancellation needs.
     - high
     - An NMOS sink at N1 carries H1's DC so that R1 can be about 2 kohm,
       and the H gain is budgeted per f1 and corner.
     - reach study, trim rows
   * - 2
     - The lag of the N1 network is smaller than assumed, and the H1 corners
       that null the phase at 3f1 make the H path equal g_sub at f1, so the
       wanted gain drops by 2.5 to 12 dB.
     - high
     - Null, wanted loss (at most 3 dB) and code range are treated together.
       The hr_band input splits the range, and the model must reach 20 dB
       within the loss limit before H sizes are frozen.
     - reach study, func gain rows
   * - 3
     - Below its corner a degenerated stage passes all of its current
       source's noise while the signal is high-passed, so H1's source alone
       gives an NF near 9.6 dB at 0.8 GHz with rejection on.
     - high
     - Current-source noise is filtered and budgeted source by source at the
       0.8 GHz code.
     - trim.nf_0g8_db with the per-source contributions
   * - 4
     - At slow_cold an H1 gate on X (0.68 V) plus a PMOS Vsg of 0.62 V puts
       H1's source above the 1.08 V supply, so the H path carries no current.
     - high
     - H1's gate is AC coupled from X and biased near vss from a replica.
     - H1 headroom margin printed by the trim bench
   * - 5
     - An inverter in moderate inversion at slow_cold needs 400 to 600 um of
       gate and gives 1.8 to 2.7 pF at the input, so S11 is -4 to -6 dB at
       2 GHz.
     - high
     - Input capacitance budget of 0.9 pF with the pad, Av near 5, NMOS-heavy
       gm with a split gate, a weak-inversion long-L header and an S11
       target of -10 dB.
     - ac.s11_off_db, ac.s11_on_db
   * - 6
     - With hr_en high, H2 draws 0.7 mA through the SUB header, so g_sub
       falls by 1.7 to 4.3 dB and a model fitted with rejection off picks a
       code 4 LSB away.
     - medium
     - A matched swap sink on OUT takes H2's current with rejection off, and
       the model is fitted with H2 biased.
     - SUB NMOS current with hr_en low and high, printed by the ac bench
   * - 7
     - A model within its 1 dB row can still leave a residual of 0.12
       (18 dB), and 5 degrees of phase error leaves 21 dB before any wanted
       loss.
     - medium
     - The function benches take the best of the model's choice and its
       3 x 3 neighbours by AC before the transient.
     - func and func_full rows
   * - 8
     - At f1 = 1.6 GHz at slow_cold a 1.5:1 step can leave the nearest H2
       code 20 % off (14 dB), and half an H1 step leaves 4.7 degrees.
     - medium
     - Array offsets are set from the step budget, at most 1.3:1 for H1 and
       1.15:1 for H2 over the codes used.
     - reach study step figures, trim rows at the band edges
   * - 9
     - f1 = 0.5 GHz at slow_cold needs C1 near 0.85 pF, 2.5 times the array
       top, and the fixed and off capacitance at code 0 shrinks the span to
       2.6:1.
     - medium
     - Codes and ranges are derived in the model from the network's real
       phase, H2's lead and the fixed capacitance.
     - reach study, trim rows
   * - 10
     - A 0.13 um header with about 4 mS of gds gives -4 dB from VDD to the
       output near 60 MHz at slow_cold.
     - medium
     - Long-L headers with gds of at most 0.35 mS in both LNA and SUB.
     - psrr.vdd_gain_db at slow_cold
   * - 11
     - With a 100 us ramp at fast_hot, VDD keeps rising for 24 us after it
       crosses 1.0 V, so a start-up time counted from a threshold reads 21
       to 23 us.
     - medium
     - Start-up is measured from the end of the ramp, with a bias line
       sensitivity target of 0.3 /V near 1.32 V.
     - start.settle_us
