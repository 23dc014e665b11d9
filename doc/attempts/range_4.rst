.. ==========================================================================
.. range_4.rst   trim range attempt 4, band split at 0.8 GHz
.. ==========================================================================

Trim range attempt 4: band split lowered to 0.8 GHz
===================================================

The present sizes with hr_band high above 0.8 GHz instead of 0.9 GHz, run
on transistors in the range bench at the three corners and the grid bench
at tt, goshrx_lna and goshrx_hpf1 extracted.

The grid's minimum at tt rose to 15.04 dB (0.8 GHz, low band) and the
worst edge to 14.81 dB at fast_hot, with the code margin still 0 LSB. The
review of the change (design review, cases 27 to 32) found 0.8 GHz still
in the low band, under 15 dB on 11 of 18 mismatch draws (worst 14.00 dB,
slow_cold sample 1), and a noise figure of 7.6 to 9.8 dB at 0.8 GHz in
the high band, so the change was not taken.
