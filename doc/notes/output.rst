.. ==========================================================================
.. output.rst   output stage architecture and stack budget
.. ==========================================================================

goshrx output stage: architecture and stack budget
==================================================

1. Stack under the supply
-------------------------

OUT is held by two stacks in parallel. Above it the SUB header (XMH) and
the SUB PMOS (XMP) carry the SUB NMOS current and, in the band-state
release, H2's current as well. Below it the SUB NMOS (XMN) sits beside H2
(XMH2), its sink (XMO1) and the sink's 50 ohm degeneration (XRO1), or the
swap sink (XMO2) with rejection off. H2's gate comes from a replica
(XMGD feeding XMGR over XMGL), which pins S2 near the gate-source voltage
of XMGL whatever OUT is. OUT itself sits at the gate-source voltage of
the SUB NMOS, because the NMOS gate takes its DC from OUT through XRNG.

The table gives the saturation voltage (PSP vdss) of every device in the
stack, from operating-point runs of the band-state release's whole
circuit in state 3 with rejection on at codes 16/16 (goshrx_lna and
goshrx_hpf1 extracted). The stack need adds 50 mV to each saturation
voltage and the drop across XRO1.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Device, state 3 (V)
     - slow_cold
     - fast_hot
     - ss, 1.08 V, 85 C, bcs
   * - SUB header XMH, vdss
     - 0.129
     - 0.190
     - 0.193
   * - SUB PMOS XMP, vdss (current, mA)
     - 0.271 (2.83)
     - 0.390 (5.34)
     - 0.364 (4.25)
   * - H2 XMH2, vdss (current, mA)
     - 0.173 (1.96)
     - 0.240 (3.22)
     - 0.218 (2.94)
   * - H2 sink XMO1, vdss
     - 0.161
     - 0.245
     - 0.247
   * - drop across XRO1
     - 0.098
     - 0.161
     - 0.147
   * - SUB NMOS XMN, vdss
     - 0.135
     - 0.206
     - 0.175
   * - Need above OUT (header and PMOS)
     - 0.500
     - 0.680
     - 0.657
   * - Need below OUT (H2, sink, XRO1)
     - 0.532
     - 0.746
     - 0.712
   * - Total against the supply
     - 1.032 of 1.08
     - 1.426 of 1.32
     - 1.369 of 1.08
   * - OUT as built
     - 0.595
     - 0.508
     - 0.573

Two things fail. The stack does not fit the supply at fast_hot or at
1.08 V and 85 C, and OUT does not sit inside its window even where the
stack fits, because the SUB NMOS's gate-source voltage falls at fast_hot
while the H2 stack's need rises. XMGD, which feeds the replica from vdd,
has only 0.08 V at slow_cold, because H2's gate sits at S2 plus 0.70 V
there.

2. Attempts on the stack
------------------------

Each attempt was run on a working copy of the circuit with goshrx_lna and
goshrx_hpf1 extracted. Its margins come from an operating-point deck of
the whole circuit in state 3 with rejection on at codes 16/16 (the
headroom bench for the last attempt), and its rejection and noise figure
from the grid bench at slow_cold (``signoff sim signoff/goshrx.toml grid
--corner slow_cold``, which fits the model in place and trims every grid
f1), except the first attempt, whose noise figure is from .noise at the
release's trimmed pairs, and the last, which also ran the trim bench at
fast_hot. The grid bench of the circuit as built gives 16.5 dB worst
rejection and a noise figure of 4.98 dB at slow_cold (5.32 dB at 85 C)
in the CI run of ff86d2b. No attempt was kept.

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Attempt
     - Headroom (state 3)
     - Rejection and noise (slow_cold)
   * - XRO1 and XRD1 shorted, so that the sink loses its degeneration
     - frees the 0.10 to 0.16 V across XRO1
     - at the same pair the noise figure at 2.0 GHz rose from 4.98 to
       6.30 dB (the sink's share of the output noise from 2.4 to 16 %)
       and the wanted gain fell by 1.9 dB, because the sink's low output
       resistance lets H2 pass more of the wanted signal
   * - H2 widened from 104 to 208 um, its current cut by 0.69 in every
       state through the sink mirror's ratio, the SUB header's H2 share
       cut to follow
     - H2 sink -0.050 V and H2 +0.003 V at fast_hot, SUB PMOS -0.036 V
     - worst rejection 10.7 dB (0.5 GHz, state 0) and noise figure
       4.58 dB (4.81 dB at 85 C): in states 0 and 1 the wider H2 runs
       deeper in weak inversion and loses transconductance, so the H path
       no longer reaches g_sub at 3f1
   * - H2 widened to 208 um with the base current kept and the state 2
       and 3 steps of its lines cut from 3.75 and 4.1 to 2.5 and 2.75
       units
     - H2 sink -0.049 V and H2 +0.021 V at fast_hot, SUB PMOS -0.037 V,
       XMGD -0.127 V at slow_cold
     - worst rejection 14.1 dB and noise figure 5.02 dB (5.12 dB at
       85 C), with H1's code at its stop from 1.0 GHz in state 2 and from
       1.9 GHz in state 3, because H2's larger gate-source capacitance
       moves the null below the arrays' range
   * - H2's current fed into OUT by its own PMOS source from vdd
       (320/0.25 um, 110 ohm), the SUB header cut to the SUB's share and
       the swap sink taken off OUT
     - SUB PMOS at 1.63 mA against 5.34 mA at fast_hot (saturation voltage
       0.27 against 0.39 V); OUT, S2 and the margins under OUT unchanged
     - worst rejection 17.66 dB, wanted_loss_grid 3.83 dB and noise
       figure 5.56 dB (6.06 dB at 85 C): the feed's noise, about 4kT/R,
       exceeds what the SUB PMOS saves, and its drain adds about 0.15 pF
       at OUT
   * - H2's gate feed XMGD and its diode XMGC widened from 8 to 80 um
       (L = 1 um), so that XMGD runs in weak inversion
     - worst device under OUT -0.025 V (SUB PMOS) at tt, -0.084 V (XMGD)
       at slow_cold and -0.078 V (H2 sink) at fast_hot, against -0.127,
       -0.196 and -0.096 V as built; H2's margin at tt falls to 0.001 V,
       because S2 rises with the replica's current
     - worst rejection 16.75 dB and noise figure 4.99 dB (5.36 dB at
       85 C); the trim bench at fast_hot misses model_miss_1g0 by 1 LSB
       (2 LSB), a row that the release meets

Widening H2 keeps its transconductance at a lower current and frees about
0.1 V under OUT at fast_hot, but it moves the null across the arrays, so
it belongs with the arrays' new ranges of the coarse trim. A feed that
takes H2's current past the SUB header frees the SUB PMOS but costs more
noise than the PMOS saves. A weak-inversion gate feed brings XMGD within
reach at tt and fast_hot but not at slow_cold, where H2's gate sits
0.13 V below vdd. None of them frees the SUB PMOS at fast_hot, whose drain
at OUT is set by the SUB NMOS's gate-source voltage and whose gate is
fixed near vss, so OUT must become a set point as well.

3. Output stage plan
--------------------

The next step of the output stage, reviewed as a plan (design review,
section 7) and not built yet, gives OUT a DC loop of its own. An error
amplifier compares OUT, filtered to its low-frequency node, with a set
point taken from H2's replica, and shifts the SUB NMOS gate away from OUT
through the existing 2.6 kohm (XRNG), so below 60 MHz the NMOS stays a
diode on OUT and keeps the supply rejection that it gives. The set point
is H2's gate less a weak-inversion NMOS of H2's length, which is S2 plus
H2's overdrive plus about 50 mV and tracks both the threshold and the
overdrive. S2 becomes a set point too: the bottom of the replica stack is
held at a copy of the sink's diode voltage less a weak-inversion NMOS of
the sink's length, which is the copy of XRO1's drop plus the sink's
overdrive plus about 50 mV. The SUB PMOS gate follows OUT through a PMOS
diode in weak inversion, so that the PMOS keeps its overdrive plus about
0.1 V between the rail and OUT at every corner. The H2 gate line must run
in both modes, so that the set point holds with rejection off.

The loop's level shift needs up to 50 uA into or out of the SUB NMOS gate
node. Every source of that current adds noise at the gate, which the SUB
NMOS amplifies by about gm Z, near 2 at 2 GHz, so the injector must be
degenerated or filtered to keep its share of the output noise near 1 %.
XMGD cannot be saturated at slow_cold while H2's gate sits at S2 plus
0.70 V there, so the plan also lowers H2's gate-source voltage (a longer
H2, whose threshold is 0.47 V at L = 0.18 um against 0.51 V at 0.13 um
at slow_cold, from the gm/ID tables), which changes the H path and is
taken with the arrays' ranges.

The review of the plan (design review, section 7) worked the window for
OUT with every device placed ideally. It is -17 mV at tt and -92 mV at
fast_hot in state 3 with 50 mV for every device, so the loop and the set
points alone cannot meet output_headroom at those corners, and the plan
was not built. Its amplifier must draw the shift current from a
high-impedance source with a pole below 100 kHz (case 49), and its
replica must run with rejection off (case 48).

4. Rows
-------

The headroom bench (benches/headroom.sp) prints the saturation margin
of every device under OUT in every band state, with OUT, S2 and H2's gate
voltage, and the rows output_headroom and output_headroom_mismatch hold
the worst of them to 50 mV. The table gives the bench's figures on the
circuit as built (``signoff sim signoff/goshrx.toml headroom``, design
runs at each corner).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Worst margin over the states (V)
     - tt
     - slow_cold
     - fast_hot
   * - SUB NMOS XMN
     - 0.375
     - 0.452
     - 0.290
   * - SUB PMOS XMP
     - -0.025
     - 0.002
     - -0.053
   * - H2 XMH2
     - 0.037
     - 0.129
     - -0.028
   * - H2 sink XMO1
     - -0.017
     - 0.026
     - -0.096
   * - swap sink XMO2 (rejection off)
     - 0.209
     - 0.310
     - 0.093
   * - H2 gate feed XMGD
     - -0.127
     - -0.196
     - -0.035

The power bench prints the supply power in every band state at tt beside
the locked row (state 3): 8.79, 8.78, 10.24 and 12.47 mW in states 0 to
3 from a design run (``signoff sim signoff/goshrx.toml power --corner
tt``).
