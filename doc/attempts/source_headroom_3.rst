.. ==========================================================================
.. source_headroom_3.rst   source headroom attempt 3, state-3 currents
.. ==========================================================================

Source headroom attempt 3: lower state-3 currents
=================================================

With attempt 2's sizes, H1's state-3 group was cut from 5 to 3 units
(2.62 to 2.25 mA at tt) and the H1 gate line's state-3 unit removed, so
that the H1 source's saturation voltage, its resistor drop and S1 all
fall. A second variant kept the as-built H1 and H2 sink and cut H2's
state-3 group from 4.1 to 2.0 units (2.57 to 2.20 mA), with the swap sink
feed and the SUB header's state-3 group following.

The first variant brought the H1 source to +0.035 V and the N1 sink to
+0.055 V at slow_cold in state 3, but the H2 sink stayed at -0.065 V at
fast_hot, and the grid bench read a noise figure of 5.06 dB at slow_cold
and 4.99 dB at fast_hot, with the worst rejection at 16.65 dB. The second
variant left the H2 sink at -0.070 V at fast_hot.

At fast_hot OUT sits at 0.51 V, the gate-source voltage of the SUB's NMOS,
and the SUB's PMOS is itself 35 to 53 mV short of saturation there, so OUT
cannot rise. H2 and its sink need about 0.65 V below OUT in state 3 at
that corner (saturation voltages of 0.24 and 0.25 V and 0.16 V across the
sink's 50 ohm). Every change that frees the H sources costs noise at 1.9
to 2.0 GHz, where the noise figure is 4.98 dB at slow_cold as built.
Meeting source_headroom needs the output stage's rail biased from a PMOS
replica, so that OUT and the rail follow the corner, which is a change of
the SUB beyond the band states. The as-built sizes were kept.
