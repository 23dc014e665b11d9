.. ==========================================================================
.. output_headroom_2.rst   output headroom attempt 2, wider H2 at less current
.. ==========================================================================

Output headroom attempt 2: a wider H2 at a lower current
========================================================

H2 (XMH2) was widened from 104 to 208 um at L = 0.13 um, with its gate
replica XMGR widened to match, so that it keeps its transconductance at a
lower current and the whole stack under and above OUT carries less. Two
variants were run, each on the grid bench at slow_cold (the model fitted
in place, every grid f1 trimmed) and on an operating-point deck of the
whole circuit in state 3 with rejection on at codes 16/16.

In variant A the current was cut by 0.69 in every state through the sink
mirror's ratio (XMD1 5.63 um, XRD1 1.385 kohm, XMO1 156 um kept) and the
SUB header's H2 groups were cut to follow. In variant B the sink mirror
kept its ratio of 40, the base of the H2 lines was kept and their state 2
and 3 steps were cut from 3.75 and 4.1 to 2.5 and 2.75 units, with the
swap feed, the H2 gate line and the SUB header's groups cut alike.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - As built
     - Variant A
     - Variant B
   * - H2 current at tt in state 3 (mA)
     - 2.57
     - 1.85
     - 1.94
   * - H2 sink margin at fast_hot (V)
     - -0.096
     - -0.022
     - -0.049
   * - H2 margin at fast_hot (V)
     - -0.028
     - +0.018
     - +0.021
   * - SUB PMOS margin at fast_hot (V)
     - -0.053
     - -0.046
     - -0.037
   * - XMGD margin at slow_cold (V)
     - -0.196
     - -0.157
     - -0.127
   * - range_grid at slow_cold (dB)
     - 16.5
     - 10.69
     - 14.1
   * - noise_figure_grid at slow_cold (dB)
     - 4.98
     - 4.58
     - 5.02
   * - the same at 85 C (dB)
     - 5.32
     - 4.81
     - 5.12

In variant A the wider H2 runs deeper in weak inversion in states 0 and
1, where it loses transconductance, so the H path no longer reaches g_sub
at 3f1 there, and the lower noise figure comes with codes at both stops.
In variant B H2's doubled gate-source capacitance moves the null below the
arrays' range, with H1's code on its stop from 1.0 GHz in state 2 and from
1.9 GHz in state 3. The design review (section 7, cases 44 and 45) found
the same at ff_passive_wcs and a band_lines error of 19.4 % from the
header's groups of variant A. Neither variant was kept: a wider H2 must
come with new array ranges, and it does not free the SUB PMOS or XMGD.
