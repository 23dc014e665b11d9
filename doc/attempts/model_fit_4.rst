.. ==========================================================================
.. model_fit_4.rst   model fit attempt 4, null-region pairs
.. ==========================================================================

Model fit attempt 4: null-region pairs of each band
===================================================

Attempt 3 with two pairs in the low band's null region and four in the high
band's added to the fit. This is the fit of the release.

With goshrx_lna extracted, the model's pair missed the climb's end by 1, 2
and 1 LSB at tt, slow_cold and fast_hot. With goshrx_hpf1 also extracted
(the CI run of this release) the misses are 2, 1 and 2 LSB: 2 LSB at
0.5 GHz at tt and fast_hot, where the climb gains at most 0.4 dB over the
ring's best, and on tt mismatch sample 1 2 LSB at 0.5 GHz and 3 LSB at
1.0 GHz, where the climb reaches 44.7 dB against the ring's 37.1 dB.

The misses lie where one array rests at or next to a stop and the null is
a search along the other (reach notes, sections 5 and 6). At slow_cold,
before goshrx_hpf1 was drawn, one LSB of H2 moved the H path there by
about 0.16 dB, near the model's remaining error (0.13 to 0.15 dB in the
CI run of this release).
