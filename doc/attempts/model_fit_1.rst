.. ==========================================================================
.. model_fit_1.rst   model fit attempt 1, block device values
.. ==========================================================================

Model fit attempt 1: block device values with ideal bias lines
==============================================================

The model took the device values of goshrx_hpf1 and goshrx_hpf2 from a
block run with ideal 20 uA bias lines, and scaled the open switches'
capacitance to a block AC run. goshrx_lna was on its schematic.

The model's pair missed the end of a transistor-level climb from it by
4, 9 and 5 LSB at tt, slow_cold and fast_hot (largest over 0.5, 1.0 and
1.6 GHz, trim bench at the three corners). The next attempt took the
device values at the H cells' levels in place (attempt 2).
The reach notes, section 5, hold the table of all four attempts.
