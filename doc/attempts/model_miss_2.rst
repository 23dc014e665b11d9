.. ==========================================================================
.. model_miss_2.rst   model miss attempt 2, fixed parts per band state
.. ==========================================================================

Model miss attempt 2: fixed capacitance at S1, S2 and N1 per band state
=======================================================================

Attempt 1 (ROW_WEIGHT 6) with the fixed capacitance at S1, S2 and N1
fitted in each band state instead of once for all states (34 free
parameters in place of 25). Each state closes its own capacitor groups at
S1, S2 and N1 and its own R1 legs, and the block run reads one switch per
group at the in-place levels only, so the open and closed groups' switches
and wiring leave a different error in each state. The fixed capacitance at
both gates and the conductance at N1 and S1 stay common to all states.
This is the change of the patch.

The fit was first judged offline on the saved runs of 2cef2fc, made as in
attempt 1 (refit from the saved in-place and block logs, code distance to
the end of the recorded climb, and a replay of the climb on the simulated
pairs where they cover it). The table gives the offline estimates in LSB,
with the recorded figure of 2cef2fc in parentheses.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Corner or sample
     - 0.5 GHz
     - 1.0 GHz
     - 1.6 GHz
   * - tt
     - 0 (2)
     - 0 (1)
     - 0 (1)
   * - fast_hot
     - 0 (3)
     - 0 (0)
     - 3 (3)
   * - slow_cold
     - 0 (3)
     - 0 (0)
     - 0 (0)
   * - tt sample 1
     - 0 (1)
     - 1 (1)
     - 1 (1)
   * - tt sample 2
     - 2 (4)
     - 1 (1)
     - 0 (1)
   * - tt sample 3
     - 0 (4)
     - 0 (1)
     - 1 (2)
   * - tt sample 4
     - 0 (3)
     - 0 (1)
     - 1 (1)
   * - tt sample 5
     - 0 (1)
     - 0 (0)
     - 1 (2)

On tt sample 2 at 0.5 GHz the new pair (15/16) lies outside the pairs the
saved runs simulated, so the figure there is the distance to the old
climb's end (13/17) and not a replay. Everywhere else the replayed climb
from the new pair ends at the recorded climb end.

One transistor run was made with this change, the trim bench at fast_hot
(``signoff sim signoff/goshrx.toml trim --corner fast_hot --samples 0``,
goshrx_lna and goshrx_hpf1 extracted, the same netlist and header as the
CI run of 2cef2fc). The table compares it with that CI run.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure at fast_hot
     - 0.5 GHz
     - 1.0 GHz
     - 1.6 GHz
   * - Model's pair (H1/H2), 2cef2fc
     - 24/30
     - 14/20
     - 12/18
   * - Model's pair, this attempt
     - 27/28
     - 14/20
     - 12/18
   * - Climb's end, this attempt
     - 27/28
     - 14/20
     - 13/15
   * - model_miss (LSB), 2cef2fc
     - 3
     - 0
     - 3
   * - model_miss (LSB), this attempt
     - 0
     - 0
     - 3
   * - Trimmed rejection (dB), 2cef2fc
     - 22.97
     - 20.02
     - 18.63
   * - Trimmed rejection (dB), this attempt
     - 23.00
     - 20.02
     - 18.63

The transistor figures at fast_hot agree with the offline estimates. Every
other figure of the run (noise figure, margins, the 0.8 GHz pair) is that
of the CI run. At 0.5 GHz the ring's best is now the model's pair and the
climb makes no step. The fast_hot 1.6 GHz row stays at 3 LSB, where the
transistors' rejection from 12/18 to 13/15 rises by only 0.03 dB. The
other corners and samples have not been run on transistors with this
change, so their figures remain offline estimates. The next step is
attempt 3 for the 1.6 GHz row, and a full trim run at every corner and
sample with this change.

This change was taken. The clean-clone CI run of commit e423338 (trim
bench at every corner and sample, goshrx_lna and goshrx_hpf1 extracted)
then gave 0 LSB at 0.5 GHz at every corner and sample, 0 LSB at 1.0 GHz at
the corners and at most 1 on the samples, and at 1.6 GHz 0, 3 and 0 LSB at
tt, fast_hot and slow_cold and at most 1 on the samples. model_miss_1g6
stays missed at fast_hot after the three attempts.
