.. ==========================================================================
.. band_margin_1.rst   code margin attempt 1, chosen band states
.. ==========================================================================

Code margin attempt 1: the chosen band states
=============================================

Four band states with edges at 0.52, 0.76 and 1.12 GHz, capacitor groups
of 4, 7 and 6 C1 units at S1 and 2, 4 and 5 C2 units at S2, and the C2
offset at 227 fF (reach notes, section 7), run on transistors in the grid
bench at tt, slow_cold and fast_hot while designing (every block on its
schematic).

Rejection held at least 15.1 dB at every grid f1 and state edge, the
noise figure at most 4.91 dB and the wanted loss between -0.77 and
1.29 dB, but the code margin was 0 LSB at every corner. At slow_cold H2
reaches code 0 at the top of states 1, 2 and 3 (0.76, 1.1 and 1.7 to
2.0 GHz). At fast_hot H1 and H2 reach code 31 at the bottom of states 0
and 1 (0.4, 0.52 and 0.6 GHz). At tt H2 reaches 0 at 2.0 GHz.
