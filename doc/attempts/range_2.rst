.. ==========================================================================
.. range_2.rst   trim range attempt 2, band bit on the H currents
.. ==========================================================================

Trim range attempt 2: one band bit doubling the H currents, 300 designs
======================================================================

300 designs at random on the model (seed 1), scored on the worst code
margin and the worst rejection at the model's pair over f1 = 0.4 to
2.0 GHz in 0.1 GHz steps at the three corners, with the wanted loss held
to 3 dB. The H currents varied 0.7 to 1.6 times per band, the C1 and C2
units 0.5 to 2.5 and 0.4 to 2.0 times, with their offsets, R1 from 600 to
1400 ohm, up to 0.3 pF added at N1, and the split at 0.8, 0.9 or 1.0 GHz.

The best design kept a code margin of 0 LSB, with a worst rejection of
13.9 dB. The reach notes, section 6.2, give the study.
