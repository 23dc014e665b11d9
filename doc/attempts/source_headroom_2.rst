.. ==========================================================================
.. source_headroom_2.rst   source headroom attempt 2, wider H2 sink
.. ==========================================================================

Source headroom attempt 2: wider H2 sink
========================================

On top of attempt 1, the H2 sink XMO1 and its diode XMD1 in goshrx_hpf2
were doubled in width (312 um and 7.8 um, ratio 40 kept), which lowers the
sink's saturation voltage at the same current. The sink's drain adds about
92 fF at S2 (operating-point capacitances at tt), so the C2 offset XC2F was
cut from 227 to 135 fF to keep S2's fixed capacitance.

The H2 sink's worst margin rose from -0.096 to -0.065 V (fast_hot, state
3), with the N1 sink as in attempt 1 and the H1 source unchanged at
-0.017 V (slow_cold, state 3). The grid bench at slow_cold read 16.69 dB
worst rejection and a noise figure of 5.17 dB at the top of the band,
because the wider sink has more transconductance under the same 50 ohm
degeneration. The change was not kept. Attempt 3 lowers the state-3
currents.
