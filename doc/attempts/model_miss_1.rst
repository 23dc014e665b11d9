.. ==========================================================================
.. model_miss_1.rst   model miss attempt 1, weight at the rows' f1 and 3f1
.. ==========================================================================

Model miss attempt 1: fit weighted toward f1 and 3f1 of the rows
================================================================

The in-place fit of goshrx.modelfit weighted every point of a band state's
window alike, apart from the H path over g_sub cap. In this attempt the
in-place point nearest each agreement f1 of the state, and the one nearest
its 3f1, count ROW_WEIGHT times more (0.6 and 1.5 GHz in state 0, 0.6 and
1.8 GHz in state 1, 0.9 and 3.0 GHz in state 2, 1.5 and 4.8 GHz in state 3).
Nothing else was changed. On the four-state arrangement the trimmed
rejection is a ridge along which the transistors gain 0.01 to 0.06 dB per
LSB, so an error of a few hundredths of a dB at f1 or 3f1 moves the
model's pair several LSB along it.

No transistor run was made for this attempt. Every figure below is an
offline estimate from the saved runs of 2cef2fc (CI run, trim bench at tt,
fast_hot, slow_cold and tt samples 1 to 5). The fit was rerun from each
folder's model_inplace and model_block logs and wrdata files. Without the
change the refit gives the recorded model pair at every row. The estimate
is the code distance from the refitted pair to the end of the recorded
climb, which started from the old pair. Where the new pair lies among the
pairs that the ring, climb and grid runs simulated, the climb was also
replayed on those rejections, and it ended at the recorded climb end at
every row where that replay was complete.

The table gives the estimated model_miss in LSB at 0.5, 1.0 and 1.6 GHz
with ROW_WEIGHT 6, and the recorded figure of 2cef2fc in parentheses.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Corner or sample
     - 0.5 GHz
     - 1.0 GHz
     - 1.6 GHz
   * - tt
     - 0 (2)
     - 1 (1)
     - 1 (1)
   * - fast_hot
     - 1 (3)
     - 1 (0)
     - 3 (3)
   * - slow_cold
     - 1 (3)
     - 0 (0)
     - 1 (0)
   * - tt sample 1
     - 1 (1)
     - 1 (1)
     - 1 (1)
   * - tt sample 2
     - 1 (4)
     - 1 (1)
     - 1 (1)
   * - tt sample 3
     - 1 (4)
     - 1 (1)
     - 2 (2)
   * - tt sample 4
     - 1 (3)
     - 1 (1)
     - 1 (1)
   * - tt sample 5
     - 0 (1)
     - 0 (0)
     - 2 (2)

With ROW_WEIGHT 3 the 0.5 GHz misses were 0, 1, 2, 1, 1, 2, 1 and 1 LSB
in the order of the table, and ROW_WEIGHT 10 gave the figures above except
0 LSB at fast_hot 1.0 GHz. The weight was chosen on the same saved runs
that judge it. The 0.5 GHz rows are met on these estimates, and the
1.6 GHz rows at fast_hot and on samples 3 and 5 are not. In state 3 the
model's mean error at the low end of the window is 0.14 to 0.30 dB between
1.2 and 2.1 GHz at tt, against a spread of 0.03 to 0.12 dB over the pairs.
An error shared by the pairs of one state points to that state's own
fixed parts (attempt 2).
