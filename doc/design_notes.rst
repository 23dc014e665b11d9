.. ==========================================================================
.. design_notes.rst   goshrx design failures and their fixes
.. ==========================================================================

goshrx design notes
===================

1. Where the notes are
----------------------

Each block keeps its own notes beside its design description. The table
lists them.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - File
     - Contents
   * - notes/bias.rst
     - reference, start-up, output filters and mode switching
   * - notes/lna.rst
     - LNA and SUB, the ac, psrr and stab benches
   * - notes/hpf.rst
     - H1, N1 and H2, the arrays and the trim bench
   * - notes/reach.rst
     - the model's reach study, the arrangements compared and the sizes chosen

2. Integration failures
-----------------------

The failures below were met while the blocks were put together.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The power bench stopped with an ngspice error and no figure.
     - The control block saved only the nets it checked, so the supply
       voltage that the power figure multiplies was not in the transient.
     - The supply node is saved and averaged over the same window as the
       current.
   * - In the first whole sign-off run the function and trim rows missed
       15 dB at fast_hot (13.0 and 13.7 dB), and the 0.5 GHz trim reached
       only 6 to 9 dB at every corner.
     - The H path was still at an intermediate cut, with the model not yet
       guiding its currents and network.
     - The H path was resized from the reach study (notes/reach.rst and
       notes/hpf.rst list each step and its failure). The next run met
       every transistor row at every corner.

   * - Taking the rejection rows from the model's pair and its one-LSB
       neighbours alone left no figure on tt mismatch sample 4 at 1.0 GHz.
     - Every neighbour of the model's pair (0/26) lost 3.1 dB or more of
       wanted gain at transistor level, where the model had it inside 3 dB.
       A 0.5 dB guard on the model's loss limit did not move its pair.
     - The guard was dropped. The rows keep the hill climb and the
       neighbour figures are printed beside them (case 18 of the design
       review, signoff/pending).

3. Open design points
---------------------

The points below meet every row but leave little room, and are the first
candidates for the next pass. Each figure is from the sign-off run of this
release unless a bench is named.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Point
     - Figure
   * - SUB NMOS current with rejection off and hr_band high
     - 0.17 mA at slow_cold, 0.34 mA at tt (ac bench, sub_in_off_ma), because
       the 2.2 mA SUB header also feeds H2 or the swap sink
   * - Swap sink against H2's DC
     - the SUB NMOS current moves from 0.34 to 0.45 mA at tt when hr_en
       rises (sub_in_off_ma and sub_in_on_ma), so g_sub still shifts with
       the mode
   * - Trim range at fast_hot, 0.5 GHz
     - both arrays at code 31 (trim bench)
   * - H1 saturation margin at fast_hot
     - 48 mV (trim bench, h1_headroom_v)
   * - LNA header output conductance
     - 0.41 to 0.83 mS at its operating point against a 0.35 mS target
       (notes/lna.rst), with the supply row still met by 8 dB
