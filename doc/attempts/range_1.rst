.. ==========================================================================
.. range_1.rst   trim range attempt 1, present sizes
.. ==========================================================================

Trim range attempt 1: present sizes, one band bit, split at 0.9 GHz
===================================================================

The H path of the release with hr_band doubling the H currents above
0.9 GHz, goshrx_lna and goshrx_hpf1 extracted, run on transistors in the
range bench at the three corners and the grid bench at tt (CI run of this
release).

The codes reach an end stop inside each band at every corner, so the code
margin is 0 LSB. The worst rejection on the 0.1 GHz grid at tt is 14.1 dB
at 0.9 GHz in the low band (H1/H2 11/2), and the worst edge is 14.1, 14.3
and 13.7 dB at tt, slow_cold and fast_hot, each at 0.9 GHz in the low
band. Before goshrx_hpf1 was drawn, the grid gave 16.0 dB at tt and the
edges 12.8 dB at fast_hot (0.4 GHz, both arrays at 31).
