.. ==========================================================================
.. band_margin_3.rst   code margin attempt 3, C2 offset lowered
.. ==========================================================================

Code margin attempt 3: C2 offset lowered
========================================

H2 runs onto code 0 at the top of the states at slow_cold, so the C2
offset capacitor was lowered in the model from 227 fF to 159 and 91 fF,
with the capacitance taken from it given back to the lower states through
the S2 groups (the group of state 2 grown by two and four units) and the
group of state 0 tried at 0 to 3 units. Over the same 184 points the
number short of 2 LSB stayed at 22 to 25 in every variant, against 23 for
the chosen sizes, with worst rejection 14.8 dB. H2's swing within a state
and the corners' spread (about 3:1 and 1.6:1 in capacitance) exceed what a
5-bit array with a 1.15:1 step holds, whatever the offset, so the chosen
sizes were kept.
