.. ==========================================================================
.. output_headroom_1.rst   output headroom attempt 1, H2 sink undegenerated
.. ==========================================================================

Output headroom attempt 1: the H2 sink without its degeneration
==============================================================

Below OUT the H2 stack needs the sink's saturation voltage, H2's and the
drop across the sink's 50 ohm degeneration (XRO1), which is 0.098, 0.129
and 0.161 V at slow_cold, tt and fast_hot in state 3. In this attempt XRO1
and its copy on the diode side (XRD1) were shorted in goshrx_hpf2, which
frees that drop for the sink and H2. Nothing else was changed.

The noise bench of the output stage (.noise of the whole circuit at the
band-state release's trimmed pairs, goshrx_lna and goshrx_hpf1 extracted)
gave at slow_cold in state 3:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Point (pair H1/H2)
     - As built
     - XRO1 shorted
   * - 2.0 GHz (3/0), noise figure
     - 4.98 dB
     - 6.30 dB
   * - 2.0 GHz (3/0), gain into the mixer
     - 9.54 dB
     - 7.65 dB
   * - 1.6 GHz (6/4), noise figure
     - 4.70 dB
     - 5.85 dB
   * - H2 sink's share of the output noise at 2.0 GHz
     - 2.4 % (and 4.6 % for XRO1)
     - 16.1 %

The undegenerated sink has a far lower output resistance, so H2 passes
more of the wanted signal into OUT and the wanted gain falls, and the
sink's own channel noise reaches OUT below H2's corner without the
resistor's feedback. The change was not kept, and XRO1 stays in the stack
budget (notes/output.rst, section 1).
