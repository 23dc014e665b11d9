.. ==========================================================================
.. model_fit_3.rst   model fit attempt 3, end codes and gate network
.. ==========================================================================

Model fit attempt 3: codes 0 and 31 and the switches' gate network
==================================================================

Attempt 2 with codes 0 and 31 of each array added to the fit, and the
switches' gate network (code driver resistance and gate capacitances) in
the model, goshrx_lna extracted.

The model's pair missed the climb's end by 1, 2 and 3 LSB at tt,
slow_cold and fast_hot (trim bench at the three corners). The next
attempt added pairs in the null region of each band to the fit
(attempt 4).
