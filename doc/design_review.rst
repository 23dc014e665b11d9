.. ==========================================================================
.. design_review.rst   review findings on the goshrx plan
.. ==========================================================================

goshrx design review
====================

1. Findings on the plan
-----------------------

Each finding below is a concrete case worked through the plan with real loads
and corners, found before design work began. The table gives the failing case,
its severity, the fix taken into the design and the bench or run whose printed
figure covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At tt with f1 of 1.0 and 1.6 GHz, N1 can drop at most 0.5 V with
       0.7 mA, so R1 is held near 700 ohm and the H path gives about 1.1 mS
       against the 3.7 to 8 mS that cancellation needs.
     - high
     - An NMOS sink at N1 carries H1's DC so that R1 can be about 2 kohm,
       and the H gain is budgeted per f1 and corner.
     - reach study, trim rows
   * - 2
     - The lag of the N1 network is smaller than assumed, and the H1 corners
       that null the phase at 3f1 make the H path equal g_sub at f1, so the
       wanted gain drops by 2.5 to 12 dB.
     - high
     - Null, wanted loss (at most 3 dB) and code range are treated together.
       The hr_band input splits the range, and the model must reach 20 dB
       within the loss limit before H sizes are frozen.
     - reach study, func gain rows
   * - 3
     - Below its corner a degenerated stage passes all of its current
       source's noise while the signal is high-passed, so H1's source alone
       gives an NF near 9.6 dB at 0.8 GHz with rejection on.
     - high
     - Current-source noise is filtered and budgeted source by source at the
       0.8 GHz code.
     - trim.nf_0g8_db with the per-source contributions
   * - 4
     - At slow_cold an H1 gate on X (0.68 V) plus a PMOS Vsg of 0.62 V puts
       H1's source above the 1.08 V supply, so the H path carries no current.
     - high
     - H1's gate is AC coupled from X and biased near vss from a replica.
     - H1 headroom margin printed by the trim bench
   * - 5
     - An inverter in moderate inversion at slow_cold needs 400 to 600 um of
       gate and gives 1.8 to 2.7 pF at the input, so S11 is -4 to -6 dB at
       2 GHz.
     - high
     - Input capacitance budget of 0.9 pF with the pad, Av near 5, NMOS-heavy
       gm with a split gate, a weak-inversion long-L header and an S11
       target of -10 dB.
     - ac.s11_off_db, ac.s11_on_db
   * - 6
     - With hr_en high, H2 draws 0.7 mA through the SUB header, so g_sub
       falls by 1.7 to 4.3 dB and a model fitted with rejection off picks a
       code 4 LSB away.
     - medium
     - A matched swap sink on OUT takes H2's current with rejection off, and
       the model is fitted with H2 biased.
     - SUB NMOS current with hr_en low and high, printed by the ac bench
   * - 7
     - A model within its 1 dB row can still leave a residual of 0.12
       (18 dB), and 5 degrees of phase error leaves 21 dB before any wanted
       loss.
     - medium
     - The function benches take the best of the model's choice and its
       3 x 3 neighbours by AC before the transient.
     - func and func_full rows
   * - 8
     - At f1 = 1.6 GHz at slow_cold a 1.5:1 step can leave the nearest H2
       code 20 % off (14 dB), and half an H1 step leaves 4.7 degrees.
     - medium
     - Array offsets are set from the step budget, at most 1.3:1 for H1 and
       1.15:1 for H2 over the codes used.
     - reach study step figures, trim rows at the band edges
   * - 9
     - f1 = 0.5 GHz at slow_cold needs C1 near 0.85 pF, 2.5 times the array
       top, and the fixed and off capacitance at code 0 shrinks the span to
       2.6:1.
     - medium
     - Codes and ranges are derived in the model from the network's real
       phase, H2's lead and the fixed capacitance.
     - reach study, trim rows
   * - 10
     - A 0.13 um header with about 4 mS of gds gives -4 dB from VDD to the
       output near 60 MHz at slow_cold.
     - medium
     - Long-L headers with gds of at most 0.35 mS in both LNA and SUB.
     - psrr.vdd_gain_db at slow_cold
   * - 11
     - With a 100 us ramp at fast_hot, VDD keeps rising for 24 us after it
       crosses 1.0 V, so a start-up time counted from a threshold reads 21
       to 23 us.
     - medium
     - Start-up is measured from the end of the ramp, with a bias line
       sensitivity target of 0.3 /V near 1.32 V.
     - start.settle_us

2. Cases from a second review
-----------------------------

A second reading of the plan gave the cases below. Each was checked by the
shortest simulation that shows it, where the part exists. Cases on the trim
logic wait for that block, and their rules are held in hr_search.rst.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - No.
     - Failing case
     - Status
     - Fix
     - Covered by
   * - 12
     - A current source fed through 100 ohm and 10 pF puts those 100 ohm on
       its signal node above 160 MHz. H1 then loses its high-pass response
       (block run at tt: 11 degrees of lead at 1.5 GHz and a 1.09 ratio from
       0.5 to 1.5 GHz, against 52 degrees and 2.5 with the source connected
       directly), and N1 and the H2 source are shunted the same way.
     - fixed
     - Every H-path current source connects straight to its node, with
       only its gate filtered and a resistor at its supply end. Their output
       conductance and noise are in the model.
     - own row h1_highpass (hpass bench), trim rows, nf_0g8_db
   * - 13
     - The search stops below 15 dB where only a diagonal move improves the
       residual (error 0.06 + j0.18 against steps of 0.131 - j0.131 and
       0.14).
     - fixed
     - hr_search tries both directions of each array and the four diagonal
       pairs before it stops, and its testbench fails a final code under
       15 dB. The testbench starts at the diagonal-only codes of the model's
       maps and at the case built from these figures (14.4 dB at the start,
       23.0 dB at the end).
     - logic.failures, fault search_axis_only
   * - 14
     - Supply gain read at the mixer node sits behind the bench's 4 pF
       series capacitor, which attenuates by 38 dB at 1 MHz and would pass
       a design with +10 dB at OUT.
     - fixed
     - vdd_gain_db is read at OUT, the delivered port. The mixer-node figure
       is printed beside it (mix_gain_db) and reads 1.2 to 1.7 dB lower.
     - psrr.vdd_gain_db
   * - 15
     - A power reading that includes the wanted signal rewards cancelling
       it, so the search walks away from the null.
     - fixed
     - Readings are taken on a 3f1 tone with the wanted signal absent, in
       the logic's testbench (model) and in the search bench (whole
       circuit in ngspice).
     - logic.failures, search.rej_*_db
   * - 16
     - A reading taken before the bias settles after hr_en rises stores a
       false near-null, and the search stops at its start code near 10 dB.
     - fixed
     - meas_req follows a programmable wait (WAIT_MODE after hr_en or
       hr_band moves, WAIT_STEP after a code step), and meas_valid is taken
       only while a request is open. The testbench delivers delayed
       readings, stray valid pulses and a bias that settles with a 3 us
       time constant after hr_en rises.
     - logic.failures

3. Review of the first cut
--------------------------

The first cut departs from the plan in the H path (no fixed gate-source
capacitor on H2, N1 as 820 ohm with its own node pole, current sources
wired straight to their nodes, higher H currents) and in the trim. These
changes were reviewed against the requirements and the plan by working
cases at transistor level, with the figures below. The reviewer found the
changes themselves sound (H1 keeps 47 to 53 degrees of lead, the SUB NMOS
current spread under mismatch leaves the gain row 4.4 sigma from failing,
and the LNA loop holds 89 degrees of margin with the port removed).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - No.
     - Failing case
     - Status
     - Fix
     - Covered by
   * - 17
     - With hr_band low, rejection at f1 = 0.9 GHz is only about 15 dB
       (fast_hot 15.1 dB and tt mismatch samples 15.2 to 16.9 dB in the
       sign-off run, and one fast_hot draw 14.8 dB in the review run), between the three sampled wanted
       frequencies.
     - still open
     - Lowering the hr_band split to 0.8 GHz was tried and rejected at
       review (case 27). With goshrx_hpf1 extracted the low band gives
       14.1 dB at 0.9 GHz at tt.
     - grid.grid_min_db (range_grid) and range.edge_min_db (range_edges),
       listed in signoff/pending
   * - 18
     - The trim bench printed a hill climb's best pair, up to 12 LSB from
       the model's pair, while the rows define the best of that pair and
       its one-LSB neighbours (review run, tt sample 5 at 0.5 GHz: 16.8 dB by
       the row's definition against 35.0 dB printed).
     - fixed
     - The rows take the ring's best, and the wanted loss is judged by its
       own rows (case 21).
     - trim.rej_* and trim.loss_*
   * - 19
     - The model took g_sub with rejection off, but the SUB NMOS current
       rises with hr_en, so g_sub rises by 0.5 to 1.6 dB and the model's
       pair lands several LSB from the optimum.
     - fixed
     - The fit takes g_sub with rejection on and H2's gate at AC ground.
       The model's worst reach rose from 13.2 to 16.6 dB.
     - model.hp_err_db, trim.model_h1_* and model_h2_*
   * - 20
     - The LNA notes gave the SUB's operating point and g_sub from before
       the H path took its final currents.
     - fixed
     - Notes brought to the sign-off run and the review's g_sub runs.
     - notes/lna.rst

4. Review of the trim and range
-------------------------------

The first cut was read again against the rows' own definitions, with the
netlists, the decks and the logs of a clean-clone sign-off run and a sweep
of the trim bench's ring over f1 at tt. The table gives the points found,
each with the figures of that run, the fix and the row that now covers it.
The figures after each fix are from single-bench runs at each corner with
goshrx_lna and goshrx_hpf1 extracted (``make sim``, one bench and one corner
a run).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - No.
     - Failing case
     - Status
     - Fix
     - Covered by
   * - 21
     - The rejection rows printed a transistor-level climb of up to 40
       pairs, ending up to 12 LSB from the model's pair, while the rows
       take the best of that pair and its one-LSB neighbours. By that
       definition the worst figure was 21.2 dB (tt sample 5, 0.5 GHz), and
       tt sample 4 printed nothing at 1.0 GHz. The model's pair lay 4 to
       9 LSB of H2 from the transistors' optimum at 1.0 GHz.
     - partly open
     - The rows take exactly the ring's best, with the wanted loss printed
       beside it and judged by its own rows. The model is fitted in the
       same run to the H path in place (OUT shorted, rejection on), with a
       weight for each bit of both arrays, fixed capacitance and
       conductance at S1 and N1. The model's pair now lies 0 to 2 LSB
       from the climb's end at the three corners, and 3 LSB on tt sample 1
       at 1.0 GHz, where the climb reaches 44.7 dB against the ring's
       37.1 dB.
     - trim.rej_*, trim.loss_* (wanted_loss rows), trim.model_miss_lsb_*
       (model_miss rows, listed in signoff/pending)
   * - 22
     - The arrays ran into their end stops: H2 at 0 at 1.6 GHz at every
       corner, both arrays at 31 at 0.5 GHz fast_hot, and 15.9 dB at
       0.4 GHz at tt with H2 at 31.
     - partly open
     - Three arrangements were scored over the band (reach notes,
       section 6.2), and a lower band split was tried (case 27). None
       keeps the codes off the stops. The ring's worst rejection is
       14.1 dB on the 0.1 GHz grid at tt (0.9 GHz, low band), and the
       range bench prints the edges and the split at every corner.
     - grid.grid_min_db (range_grid), range.edge_min_db (range_edges)
       and range.code_margin_lsb (code_margin), all three listed in
       signoff/pending
   * - 23
     - H1's saturation margin was 48 mV at fast_hot.
     - fixed
     - XRGB raised from 2 to 3.6 kohm, so that H1's gate sits 144 mV
       above vss. The margin is 0.248 V at tt, 0.364 V at slow_cold and
       0.124 V at fast_hot, and at least 0.219 V on the tt samples.
     - trim.h1_headroom_v (h1_headroom rows)
   * - 24
     - The stability figure read the crossing near 0.5 MHz that the
       off-chip DC block makes, and left out the LNA loop with the port
       removed and the SUB's self-biasing loop.
     - fixed
     - The stab bench breaks each of the three loops and prints its
       margin. The figure is the worst: 86.7 degrees at tt, 82.7 at
       slow_cold and 89.3 at fast_hot.
     - stab.pm_lna_port_deg, pm_lna_open_deg, pm_sub_deg (stability)
   * - 25
     - func_full wrote its tone PWL with six-digit time stamps from 21 us
       on, which resolve 10 ps against a 5 ps sample, so the source was a
       staircase.
     - fixed
     - The PWL starts at zero and is delayed by td, so every stamp is
       exact. The deck as written was read back (5 ps stamps, td =
       21 us). function_tt_gain is 16.4 dB and function_tt_rejection
       35.5 dB at tt.
     - func_full (function_tt rows)
   * - 26
     - The two H cells were written by a schematic writer, which the
       model also imported for its sizes.
     - fixed
     - goshrx_hpf1 and goshrx_hpf2 are hand-written netlists with the
       reason for each size beside the device. The model reads the cells
       by their connections, so it also reads an extracted netlist.
     - model bench (model_agreement, array_steps)

5. Review of a lower band split
-------------------------------

Lowering the hr_band split from 0.9 to 0.8 GHz was proposed to lift the low
band's upper edge (case 17), and was reviewed before it was taken by a
reviewer who had no part in it. The reviewer worked the cases below at
transistor level with goshrx_lna and goshrx_hpf1 extracted, in trim, range
and two-tone runs at the three corners with five mismatch samples at each,
on a copy of the project with the benches' frequency lists widened. The
change was not taken, and the split stays at 0.9 GHz.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 27
     - At 0.8 GHz the product still trims in the low band, which gives
       15.04 dB at tt and slow_cold and 14.81 dB at fast_hot, and under
       15 dB on 11 of 18 mismatch draws (worst 14.00 dB, slow_cold sample
       1). The two-tone transient at 0.8 GHz, fast_hot, gives 14.40 dB.
       No split value closes the low band's top edge on the present sizes.
     - high
     - Change not taken. The low band needs more reach at its top edge,
       for example a third band state or a higher low-band loop gain.
     - range_grid, range_edges (signoff/pending)
   * - 28
     - In the high band the noise figure at 0.8 GHz is 9.8 dB at tt, 7.9 dB
       at slow_cold and 7.6 dB at fast_hot (up to 10.0 dB on the samples),
       with H1 giving 79 % of the output noise, against 3.7 to 4.1 dB in
       the low band. Lowering the split moves every f1 just above it into
       that noise.
     - high
     - Change not taken. The noise figure bench now takes the band that
       band_for gives at 0.8 GHz, so the row follows any later split.
     - trim.nf_0g8_db (noise_figure)
   * - 29
     - At the split in the high band the rejection-on gain falls 3.4 to
       4.9 dB from the low band's, while the loss figure, taken against
       the high band's own rejection-off gain, counts 2.2 dB at most.
     - medium
     - Left for the next pass of the H path: the wanted-loss rows are
       judged at 0.5, 1.0 and 1.6 GHz, away from the split.
     - trim.loss_* at those frequencies
   * - 30
     - Near 0.8 GHz in the high band H2 sits at its top stop at fast_hot
       on the nominal run and all five samples (22.9 dB nominal), so a
       search can move H2 one way only. The code-margin row does not read
       the split.
     - medium
     - Change not taken. The code margin stays unmet on its own figures.
     - code_margin (signoff/pending)
   * - 31
     - The function benches wrote hr_band high for f1 = 1.0 GHz as a
       constant, and the fit's high band started at a written 0.9 GHz,
       so neither followed the split.
     - low
     - Both now take the split from the model (band_for and
       BAND_SPLIT_HZ).
     - func, func_full, model
   * - 32
     - With goshrx_hpf1 extracted the trim bench printed 0 % for H1's
       source, N1's sink, R1 and Rz, because it grouped the noise by the
       schematic's instance names.
     - low
     - The noise of goshrx_hpf1 is grouped by the nets each device
       touches, and an empty group stops the bench.
     - trim.noise_*_pct

6. Review of the band states
----------------------------

The arrangement of four band states (reach notes, section 7) was reviewed
before any transistor of it was drawn, by a reviewer who had no part in
it and who got the specification, the plan and the change. The reviewer
built each state on the release's circuit in a separate clone (bias lines
scaled, R1 set by its length, the capacitor groups added with their
switches, goshrx_lna and goshrx_hpf1 extracted), swept and climbed the
codes at tt, slow_cold and fast_hot with the wanted loss held between -1
and 3 dB, ran .noise at the pair found, and timed the existing benches.
The table gives each failing case, its severity, the fix taken and the row
or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 33
     - The R1 legs of states 1 and 3, sized with switches for 2 % of R1 at
       slow_cold (55 and 22 um), hang their open drains on N1 in state 0.
       At slow_cold rejection at 0.5 GHz falls from 17.5 to 14.9 dB and at
       0.52 GHz from 16.5 to 14.2 dB.
     - high
     - Each leg's switch is a sixth of its leg at slow_cold (6.5 and
       2.6 um), so an open leg adds 4 and 2 fF behind its resistor. The
       fit and the study take the open legs as capacitance at N1.
     - rejection_0g5 at slow_cold and on the samples, range_edges
   * - 34
     - The model's band edges (0.56, 0.80 and 1.17 GHz) and the study's
       (0.52, 0.75 and 1.12 GHz) differed, so f1 of 0.53 to 0.56 GHz was
       trimmed in state 0, which reaches 14.96 dB there at slow_cold.
     - high
     - The edges are defined once, in the model (0.52, 0.76 and
       1.12 GHz, each with its 3f1 on the benches' 0.02 GHz grid), and
       the study, the benches, the logic testbench and the search bench
       read them.
     - range_edges (grid bench at both edges of every state),
       logic_bench
   * - 35
     - The N1 sink in state 3 leaves 0.135 V against a saturation voltage
       of 0.20 V, so its output conductance is 1.9 to 2.1 mS against the
       study's 0.6 to 1.3 mS. In state 0 the 2.09 kohm R1 turns the
       mismatch of H1's and the sink's currents into 0.03 V of N1 spread,
       with the sink in triode on 20 of 30 draws.
     - medium
     - The sink row is doubled (74 fingers, a two-finger diode) with 36 ohm
       of degeneration, and its line takes H1's current less 0.3 V over R1
       in every state. The study scales the sink from its own current.
     - source_headroom and source_headroom_mismatch (trim bench)
   * - 36
     - The noise figure at 2.0 GHz in state 3 reads 4.96, 5.12 and
       4.86 dB at tt, slow_cold and fast_hot, against 4.61, 4.48 and
       4.54 dB in the study, because the SUB PMOS runs at up to 3.3 mA
       (23 to 27 % of the output noise).
     - medium
     - The study scales the SUB PMOS's share of the main path's noise
       with the header current, and the noise figure is judged on
       transistors at every grid f1 by .noise.
     - noise_figure_grid (grid bench)
   * - 37
     - The transistors' best pair sits less than 2 LSB from a stop at 12
       of 24 state edges, and the study leaves out the open groups'
       capacitance (up to 85 fF at S1 and 66 fF at S2) and the wiring of
       the 17 new units at S1.
     - medium
     - The study and the fit carry the open groups and their wiring, and
       the group sizes were searched again in the study. The code margin
       stays short at the states' edges, where the swing of the null and
       the corners together exceed a 5-bit array (reach notes, section
       7.3).
     - code_margin (listed in signoff/pending)
   * - 38
     - The H1 source mirror in state 3 at slow_cold keeps -0.011 V of
       saturation margin.
     - low
     - H1's gate line rises only to 126 mV in state 3 (not with H1's
       current), which gives the source the difference.
     - source_headroom, h1_headroom
   * - 39
     - The SUB header's steps (0.55 mA) differ from H2's (0.67 mA), so
       the SUB NMOS runs at 1.19 mA in state 2 against 1.31 mA elsewhere.
     - low
     - The header's groups are 1.22 and 0.8 units, each step as H2's.
     - band_lines (states bench)
   * - 40
     - The study tool stopped with a key error on the release table,
       which has no noise table.
     - low
     - The tool reads the release table through its own loader.
     - python3 tools/reach.py --release, run for the reach notes

The reviewer found these sound: the settling of every line and gate
filter after a band change (within 4 us at slow_cold, against 20 us of
WAIT_MODE), the decode in the RTL, power in state 3 (11.0 to 11.2 mW at
tt), supply gain in state 3 (-13.9 dB at slow_cold), the bias-line
switches (at most 0.07 V) and cascode margins, and the CI time (14 to 18
minutes on 8 cores, func_full at tt on the critical path).

7. Review of the output stage's bias
------------------------------------

The output stage's step was reviewed in two parts. Cases 41 to 43 are the
plan's own review of the step, recomputed against the band-state
release's netlists. Cases 44 to 52 come from a reviewer who had no part
in the change, who got the specification, the plan, the stack budget and
the change (doc/notes/output.rst and a first transistor step that widened
H2 to 208 um and cut its current by 0.69 through the sink mirror), and
who ran each case in a clone of the project. The first step was not kept
(notes/output.rst, section 2), so the fixes below that name it are the
reasons it was dropped, and the OUT loop is still a plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 41
     - With a replica in place of the SUB NMOS diode, OUT is set by the
       difference of two nearly equal currents. 1 % mismatch of header
       and SUB moves OUT by about 0.1 V, supply gain below 60 MHz gets
       18 to 21 dB worse, and a fixed level shift gives 0.92 V at
       slow_cold.
     - high
     - OUT keeps a DC loop sensed at its low-frequency node, with the
       diode through XRNG kept below 60 MHz (notes/output.rst,
       section 3). Not built.
     - output_headroom with OUT printed at every corner and sample, psrr
   * - 42
     - H2's gate replica pins S2 near 0.28 to 0.30 V whatever OUT is,
       while the H2 sink needs S2 of at least 0.46 V at fast_hot, so
       raising OUT alone does not free it.
     - high
     - S2 becomes a set point from a copy of the sink's diode voltage
       less a weak-inversion NMOS (plan). Not built.
     - output_headroom prints S2 and H2's gate in every state
   * - 43
     - Header, SUB PMOS, H2, its sink and XRO1 need 1.43 V at fast_hot
       and 1.37 V at ss, 1.08 V, 85 C with 50 mV margins (stack budget,
       notes/output.rst, section 1).
     - high
     - XRO1 cannot go (noise figure 6.30 dB at slow_cold without it).
       Widening H2 at a lower current was tried twice and not kept
       (cases 44 and 45). Open.
     - output_headroom, signoff/pending
   * - 44
     - The first step moves the null off the arrays. Grid bench at
       slow_cold: range_grid 16.5 to 10.69 dB (0.5 GHz, state 0, pair
       2/6), 1.0 GHz in state 2 19.57 to 15.03 dB, 2.0 GHz in state 3 at
       the stops 0/0. At ff_passive_wcs range_grid 15.83 to 10.73 dB and
       code_margin 1 LSB. The lower noise figure comes with codes at both
       stops.
     - high
     - The step was not kept. A wider H2 must be taken with the arrays'
       new ranges, through the reach study and the coarse trim.
     - grid bench at every corner, trim rejection rows
   * - 45
     - The first step cut the SUB header's H2 share by 0.948 while H2 fell
       by 0.69, so band_lines reads 19.4 % in state 3 at tt against 5 %,
       and the SUB NMOS runs at 1.507 mA in state 0 against 1.310 mA
       (g_sub +0.85 dB).
     - high
     - The step was not kept. A header share must be derived from H2's
       measured steps and the states bench's table changed with it.
     - band_lines (states bench)
   * - 46
     - The stack window is empty at ss, 1.08 V, 85 C with bcs passives
       even after the first step: 1.224 V needed against 1.08 V in state 3,
       -62 mV in state 2. As built the header is -59 mV and the H2 sink
       -23 mV short there.
     - high
     - A second element must give up at least 0.15 V at that crossing
       (a header with lower saturation voltage or a further H2 cut in
       state 3). Open.
     - headroom bench at ss_passive_bcs moved to 85 C (make crossed)
   * - 47
     - XMGD cannot be saturated at slow_cold. S2 needs at least 0.268 V
       and H2's Vgs is 0.626 V at 1.37 mA, so its gate needs 0.894 V,
       while XMGD (vdss 0.280 V) keeps 50 mV only up to 0.750 V. As built
       XMGD has 0.122 V and gives 28 of the 50 uA that the replica needs.
     - high
     - XMGD and XMGC as a weak-inversion pair (about ten times wider,
       vdss near 0.1 V), and H2's Vgs lowered as well, because bcs still
       needs 0.969 V. Open.
     - output_headroom (margin_h2_feed_v)
   * - 48
     - The planned set point is H2's gate less an NMOS, but the gate
       replica is off with hr_en low (gate 0.12 to 0.16 V at every
       corner), so the loop would drive OUT toward 0 V where the binding
       gain row is measured.
     - high
     - The set-point replica is fed by a line that runs in both modes
       (notes/output.rst, section 3).
     - ac gain row, start bench from hr_en low
   * - 49
     - An error amplifier on XRNG's end cannot hold OUT at 1/gm from 1 to
       60 MHz and stay stable. At tt in state 3 the diode gives 56, 64
       and 79 ohm at 1, 30 and 60 MHz (1/gm is 61 ohm), and with the gate
       held 661, 263 and 174 ohm. A single-pole amplifier with 60 MHz of
       bandwidth leaves about 3 degrees of phase margin near 80 MHz.
     - high
     - XRNG stays on OUT so that the diode stays, and the DC is shifted
       by a current drawn from the gate node through XRNG from a
       high-impedance source set by a slow amplifier (pole below
       100 kHz). The impedance target is the diode's measured impedance.
     - an OUT impedance bench from 1 to 60 MHz, stab breaking the new loop
   * - 50
     - Supply gain at ss, 1.08 V, 85 C with bcs passives misses by 0.05 dB
       as built (-2.95 dB, rejection off, state 3, 1 MHz), and scaling by
       the gate-held impedance gives +6.9 dB at 60 MHz with the loop as
       first drawn.
     - medium
     - As case 49. Open, and listed in signoff/pending.
     - psrr at ss_passive_bcs moved to 85 C (make crossed)
   * - 51
     - The swap sink sits near 0.5 V while H2's sink sits near its
       saturation voltage, so the SUB NMOS current moves with hr_en:
       0.947 against 0.824 mA at slow_cold in state 3 (g_sub -0.83 dB),
       1.579 against 1.357 mA at the bcs crossing.
     - medium
     - Cascode the swap sink with a dummy of H2 fed from H2's gate line,
       so that its drain sits at S2. Open.
     - ac bench's SUB current with hr_en on and off, model agreement
   * - 52
     - Labels of the first step were stale (replica 1/40 for 1/27.6, XRD1
       2 kohm for 1.385 kohm, header units), and the budget claimed
       0.17 V freed under OUT where 0.121 V was measured.
     - low
     - The step was not kept, and the budget now gives the measured
       figures.
     - notes/output.rst

The reviewer found these sound: the replica ratio of the first step (81
against 84.8 uA at fast_hot in state 3), the OUT window at the three
locked corners after it (+115, +153 and +61 mV in state 3), the power in
every state (8.60 to 11.65 mW with the first step, 8.79 to 12.47 mW as
built, at tt), and the CPU time that the loop's stab and start runs and
the bcs crossing would add (about 14 CPU-minutes, 2 minutes on 8 cores).
