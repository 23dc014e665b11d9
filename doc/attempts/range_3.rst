.. ==========================================================================
.. range_3.rst   trim range attempt 3, band bit on fixed capacitance
.. ==========================================================================

Trim range attempt 3: one band bit switching fixed capacitance, 250 designs
==========================================================================

250 designs on the model (seed 2), scored as in attempt 2, with the band
bit switching fixed capacitance at S1, S2 and N1 (up to 1.5, 3.0 and
0.6 pF) and the high band's currents in both bands. Array and N1 sizes
varied as in attempt 2.

The best design kept a code margin of 0 LSB, with a worst rejection of
14.0 dB. The reach notes, section 6.2, give the study.
