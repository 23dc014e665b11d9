.. ==========================================================================
.. hr_search.rst   trim search logic, interface rules
.. ==========================================================================

hr_search trim logic
====================

hr_search is not built yet. This page holds the rules that its design must
meet, so that the logic, its cocotb testbench and the datasheet start from
them. Each rule comes from a case found in review of the plan (section 2 of
the design review).

1. Operation
------------

The search steps the H1 and H2 codes by one LSB at a time toward a lower
baseband power reading. It starts from the model's codes for the band,
keeps a direction for each array, never leaves 0 to 31, keeps its code on a
tie, and stops where no move improves or after 64 readings. Its registers
drive hr_en, hr_band and the ten code bits through kit buffers.

2. Rules
--------

The rules below are binding on the first design.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Rule
     - Reason
   * - The reading is taken on a test tone (or blocker) at 3f1 with the
       wanted signal absent, and the cocotb testbench computes its readings
       under the same condition.
     - A reading that holds the wanted signal rewards cancelling it. From a
       perfect null with equal wanted and blocker, two H2 steps lower the
       reading from 0.563 to 0.459 while rejection falls to about 6 dB.
   * - Each reading answers a measurement request that the search sends
       after a programmable settling wait, longer after a change of hr_en or
       hr_band than after a code step. valid answers only a measurement
       begun after its request, and the testbench delivers delayed readings.
     - Bias may take up to 20 us (1000 clocks at 50 MHz) to settle. A first
       reading taken at 77 % of the final H gain stores a false near-null,
       and the search then stops at its start code with about 10 dB.
   * - Before stopping, the search tries both directions of each array and
       the four diagonal pairs, each reached by single-LSB steps.
     - With 45 degrees of lead, an error of 0.06 + j0.18 against g_sub is
       made worse by every single step, while H1 up with H2 down gives 0.07,
       about 9 dB better. A single-axis search stops there at 14.4 dB.
   * - The cocotb testbench fails if the final code gives under 15 dB at any
       f1 or corner.
     - The trim rows try all 3 x 3 neighbours, so no row otherwise holds the
       search's own final code to the limit.
