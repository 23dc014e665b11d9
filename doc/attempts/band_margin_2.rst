.. ==========================================================================
.. band_margin_2.rst   code margin attempt 2, group sizes searched
.. ==========================================================================

Code margin attempt 2: group sizes searched
===========================================

The sizes of the three capacitor groups at S1 and at S2 were searched in
the model (tools/reach.py on the release's fits at the three corners and
the five tt samples, 184 points of the grid and the state edges), one
group at a time by one or two units, keeping any change that lowered the
number of points with less than 2 LSB of margin, with rejection and noise
figure held. The search ended at 4, 7 and 5 units at S1 and 0, 4 and 5 at
S2, with 24 points short against 25 for the chosen sizes, worst rejection
14.8 dB and worst noise figure 4.94 dB. The points left short are the
states' edges, as on transistors, so the chosen sizes were kept.
