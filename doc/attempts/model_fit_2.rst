.. ==========================================================================
.. model_fit_2.rst   model fit attempt 2, in place at single-bit codes
.. ==========================================================================

Model fit attempt 2: in place, single-bit codes
===============================================

The top level ran with rejection on and OUT shorted for AC, which gave the
DC levels of the H cells and their H path in place. The block ran at those
levels for the device values, and the free parameters were fitted to the
H path in place at single-bit codes of each array, goshrx_lna extracted.

The model's pair missed the climb's end by 1, 2 and 2 LSB at tt,
slow_cold and fast_hot (trim bench at the three corners). The N1
capacitance and conductance ran onto their bounds, and the model read
0.7 dB high at code 0 of H1, so codes 0 and 31 entered the fit
(attempt 3).
