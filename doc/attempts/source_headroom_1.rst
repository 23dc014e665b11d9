.. ==========================================================================
.. source_headroom_1.rst   source headroom attempt 1, N1 sink per state
.. ==========================================================================

Source headroom attempt 1: N1 sink current set per state
========================================================

The N1 sink ran within 7 to 12 mV of its saturation voltage in state 3 at
every corner, because H1's current less the sink's left only 0.25 V across
R1 there. The sink's state-3 group in goshrx_bias was cut from 4.51 to 2.9
units and its state-0 group from 2.52 to 2.40 units, which lifts N1 to
0.31 V (tt) in state 3.

An operating-point run of the whole circuit on the schematics at the middle
code, in every state at tt, slow_cold and fast_hot, gave these worst margins
(drain-source voltage less the saturation voltage):

.. list-table::
   :header-rows: 1

   * - Device
     - As built
     - Attempt 1
   * - H1 source
     - -0.014 V (slow_cold, state 3)
     - -0.017 V (slow_cold, state 3)
   * - N1 sink
     - +0.007 V (slow_cold, state 3)
     - +0.056 V (fast_hot, state 0)
   * - H2 sink
     - -0.096 V (fast_hot, state 3)
     - -0.096 V (fast_hot, state 3)

The grid bench at slow_cold (every block on its schematic) then read a
noise figure of 5.07 dB at 1.9 GHz against 4.98 dB as built, over the
5 dB of noise_figure_grid, and the row stayed missed through the H2 sink,
so the change was not kept. Attempt 2 widens the H2 sink.
