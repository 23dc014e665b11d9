.. ==========================================================================
.. model_miss_3.rst   model miss attempt 3, conductances per band state
.. ==========================================================================

Model miss attempt 3: conductance at N1 and S1 per band state
=============================================================

Attempt 2 with the conductance at N1 and at S1 also fitted in each band
state instead of once for all states (40 free parameters). The intent was
to carry the loss of the switches that each state closes (R1 legs at N1,
capacitor groups at S1), which the block run reads at one switch per group
only.

No transistor run was made for this attempt. The figures are offline
estimates from the saved runs of 2cef2fc, made as in attempt 1 (refit from
the saved in-place and block logs, code distance to the end of the
recorded climb, ROW_WEIGHT 6). The table gives them in LSB, with the
recorded figure of 2cef2fc in parentheses.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Corner or sample
     - 0.5 GHz
     - 1.0 GHz
     - 1.6 GHz
   * - tt
     - 0 (2)
     - 0 (1)
     - 0 (1)
   * - fast_hot
     - 0 (3)
     - 0 (0)
     - 3 (3)
   * - slow_cold
     - 0 (3)
     - 0 (0)
     - 0 (0)
   * - tt sample 1
     - 0 (1)
     - 0 (1)
     - 1 (1)
   * - tt sample 2
     - 3 (4)
     - 1 (1)
     - 0 (1)
   * - tt sample 3
     - 0 (1)
     - 0 (1)
     - 1 (2)
   * - tt sample 4
     - 0 (3)
     - 1 (1)
     - 1 (1)
   * - tt sample 5
     - 0 (1)
     - 0 (0)
     - 1 (2)

The extra conductances change no 1.6 GHz figure of attempt 2. On tt
sample 2 at 0.5 GHz the model's pair moves to 16/16, 3 LSB from the
recorded climb end and outside the pairs the saved runs simulated, so the
attempt is worse than attempt 2 and was not taken.

The fast_hot 1.6 GHz row is missed by every attempt. There the
transistors' rejection over the 14 best simulated pairs spans 18.60 to
18.64 dB, and the model's pair (12/18) is 0.03 dB below the climb's end
(13/15). The model's wanted loss at 12/18 is about 1.3 dB against 1.52 dB on
transistors, so the wanted gain falls faster with H2's code on transistors
than in the model.

An offline study on the same data points to the load on OUT. The in-place
H path is taken with OUT shorted, while the trim bench loads OUT with the
mixer. On the pairs that the ring, climb and grid runs simulated, the
model's gain ratio at f1 is off by 0.09 to 0.12 (rms, at a ratio near 1),
and one code-independent complex factor per frequency brings that to 0.002
to 0.01. Such a factor shifts the rejection alike at every pair and cannot
move the model's pair. Part of the remaining code dependence is explained
by an OUT admittance with a real part of about 10 to 30 mS at f1, through
H2's drain admittance, which moves with C2. With that admittance fitted to
the transistors' own rows on the fit of 2cef2fc, the 1.6 GHz misses came
to 1 LSB at fast_hot and at most 2 LSB elsewhere, while the 0.5 GHz misses
stayed at 1 to 3 LSB. The fit sees no loaded data with rejection on, so
the next step is one loaded sweep with rejection on per state in the
in-place deck, an OUT node in the model, and both together with the fit of
attempt 2.
