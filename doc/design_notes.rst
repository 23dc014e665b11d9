.. ==========================================================================
.. design_notes.rst   goshrx design failures and their fixes
.. ==========================================================================

goshrx design notes
===================

1. Where the notes are
----------------------

Each block keeps its own notes beside its design description. The table
lists them.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - File
     - Contents
   * - notes/bias.rst
     - reference, start-up, output filters and mode switching
   * - notes/lna.rst
     - LNA and SUB, the ac, psrr and stab benches
   * - notes/output.rst
     - the output stack's budget, the attempts on it, the plan of OUT's
       set point and the headroom bench
   * - notes/hpf.rst
     - H1, N1 and H2, the arrays and the trim bench
   * - notes/reach.rst
     - the model's reach study, the arrangements compared and the sizes chosen
   * - notes/logic.rst
     - hr_search's flow settings, the search bench and their failures

2. Integration failures
-----------------------

The failures below were met while the blocks were put together.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The power bench stopped with an ngspice error and no figure.
     - The control block saved only the nets it checked, so the supply
       voltage that the power figure multiplies was not in the transient.
     - The supply node is saved and averaged over the same window as the
       current.
   * - In the first whole sign-off run the function and trim rows missed
       15 dB at fast_hot (13.0 and 13.7 dB), and the 0.5 GHz trim reached
       only 6 to 9 dB at every corner.
     - The H path was still at an intermediate cut, with the model not yet
       guiding its currents and network.
     - The H path was resized from the reach study (notes/reach.rst and
       notes/hpf.rst list each step and its failure). The next run met
       every transistor row at every corner.

   * - Taking the rejection rows from the model's pair and its one-LSB
       neighbours alone left no figure on tt mismatch sample 4 at 1.0 GHz.
     - Every neighbour of the model's pair (0/26) lost 3.1 dB or more of
       wanted gain at transistor level, where the model had it inside 3 dB.
       A 0.5 dB guard on the model's loss limit did not move its pair.
     - The guard was dropped. The rows keep the hill climb and the
       neighbour figures are printed beside them (case 18 of the design
       review, signoff/pending).

   * - In the first clean-clone run with goshrx_lna extracted, start,
       stab and func_full gave no value: ngspice had not finished after
       signoff's 30 minutes.
     - Magic writes every finger as its own instance, so the LNA's 12
       devices became 932 and each PSP evaluation was repeated per finger.
     - tools/merge_fingers.py writes each group of parallel, identical
       fingers as one device with m (``make extract``), and the cells'
       extracted key points at that netlist, which keeps all of Magic's
       capacitance. The start bench takes 38 s at tt, with the same ac
       figures to four digits.
   * - A C2 bit with one unit too few stopped the model bench with a
       reader error, which a fault run counts as a crash and not a catch.
     - The cell reader required exactly 2^k units in bit k.
     - The reader counts the units it finds. The model bench measures each
       bit's capacitance alone and judges the array's step error
       (array_steps row).
   * - The N1 sink lost 7 to 11 % of its current when its 11 fingers of
       8.4 um became 33 of 2.8 um, the diode's own width.
     - XMO2 runs at about 0.2 V from drain to source against the diode's
       0.5 V, which the wider fingers had made up for.
     - 37 fingers, so that the current is within 2.2 % at the three
       corners (notes/layout.rst).
   * - LVS counted the mirror rows' end dummies as extra devices.
     - A dummy whose gate is on a rail and whose source and drain are on a
       signal net is compared, not dropped.
     - The dummies are in the schematic of goshrx_hpf1, each with its
       purpose beside it.

   * - With goshrx_hpf1 extracted the trim bench printed 0 % of the
       output noise for H1's source, N1's sink, R1 and Rz.
     - The noise groups matched the schematic's instance names, which the
       extracted netlist does not keep, so every device fell into H1's
       group.
     - goshrx_hpf1's noise is grouped by the nets each device touches, and
       an empty group stops the bench (design review, case 32).
   * - The sign-off run that first listed the unmet own rows gave an error
       on each of them instead of a listed miss.
     - The rows' out_of_reach held the attempts as text, where signoff
       takes the paths of record files.
     - Each attempt is a short record in doc/attempts, named by the rows.

3. Open design points
---------------------

The points below meet every row but leave little room, and are the first
candidates for the next pass. Each figure is from the sign-off run of this
release unless a bench is named.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Point
     - Figure
   * - SUB NMOS current with rejection off and hr_band high
     - 0.17 mA at slow_cold, 0.34 mA at tt (ac bench, sub_in_off_ma), because
       the 2.2 mA SUB header also feeds H2 or the swap sink
   * - Swap sink against H2's DC
     - the SUB NMOS current moves from 0.34 to 0.45 mA at tt when hr_en
       rises (sub_in_off_ma and sub_in_on_ma), so g_sub still shifts with
       the mode
   * - Trim range at fast_hot, 0.5 GHz
     - H1 at code 31 and H2 at 26 (trim bench at fast_hot)
   * - H1 saturation margin at fast_hot
     - 124 mV (trim bench, h1_headroom_v). A trim run with the mismatch
       samples moved to fast_hot, which the locked rows do not ask for,
       gave 98 mV on sample 3
   * - Supply gain at slow transistors, 1.08 V and 85 C
     - -6.0 dB against the -3 dB limit (psrr bench, kept as the
       supply_gain_slow_hot row)
   * - LNA header output conductance
     - 0.41 to 0.83 mS at its operating point against a 0.35 mS target
       (notes/lna.rst), with the supply row still met by 8 dB
   * - hr_search hold slack at the fast corner
     - 0.096 ns with the 5 % derate (flow bench), set by the flow's
       0.10 ns hold margin on the register writes
   * - Readings of the longest search
     - 64 in the logic bench, reached only from starts at a far corner of
       the code square. From the model's pair the search bench takes at
       most 33 on the transistors (fast_hot, 0.5 GHz)

4. Crossed corners
------------------

Each block's shortest bench ran once, outside CI, at the crossings that
the specification's ranges allow (``make crossed``, which runs ref, start,
ac, psrr, stab, hpass, states, model, trim and grid from
signoff/extra/crossed.toml without mismatch, goshrx_lna and goshrx_hpf1
extracted, at commit f57a99f's design, whose model carries OUT's
admittance; the headroom bench ran beside it in its own call). The
corners are ss_hot_low (ss, 85 C, 1.08 V, passives wcs), ff_cold_low (ff,
-20 C, 1.08 V, passives bcs), ff_hot_low (ff, 85 C, 1.08 V, passives bcs),
ss_passive_bcs (ss, -20 C, 1.08 V, passives bcs) and ff_passive_wcs (ff,
85 C, 1.32 V, passives wcs). The table gives the worst crossing of each
row.

.. list-table::
   :header-rows: 1
   :widths: 24 16 22 38

   * - Row
     - Limit
     - Worst crossing
     - Outcome
   * - gain
     - at least 10 dB
     - 16.46 dB, ff_cold_low
     - met
   * - s11_off, s11_on
     - at most -8 dB
     - -9.36 and -9.50 dB, ff_passive_wcs
     - met
   * - noise_figure
     - at most 5 dB
     - 4.10 dB, ss_hot_low
     - met
   * - supply_gain
     - at most -3 dB
     - -6.93 dB, ss_hot_low, and -2.95 dB with the row supply_gain_slow_hot
       moved to 85 C at ss_passive_bcs
     - missed at ss_passive_bcs at 85 C, with rejection off in state 3,
       where the swap sink carries H2's current; the locked corners cannot
       set slow transistors with bcs passives, so it stands in
       signoff/pending as an own item
   * - reference_line
     - at most 5 %
     - 1.14 %, ss_passive_bcs
     - met
   * - stability
     - at least 45 deg
     - 83.4 deg, ss_passive_bcs
     - met
   * - startup
     - at most 20 us
     - 6.38 us, ss_hot_low
     - met
   * - h1_highpass
     - at least 30 deg
     - 37.0 deg, ss_hot_low
     - met
   * - band_lines
     - at most 5 %
     - 3.68 %, ss_passive_bcs
     - met
   * - rejection_0g5, _1g0, _1g6
     - at least 15 dB
     - 16.1, 18.1 and 15.9 dB (ff_passive_wcs, ff_passive_wcs,
       ff_hot_low)
     - met
   * - wanted_loss rows, wanted_loss_grid, wanted_gain_grid
     - at most 3 dB, at least -1 dB
     - 1.77 dB at 1.6 GHz, ff_hot_low, and -0.94 dB, ss_passive_bcs
     - met
   * - h1_headroom
     - at least 0.1 V
     - 0.107 V, ff_passive_wcs
     - met
   * - model_agreement, array_steps
     - at most 1 dB, 0.5 LSB
     - 0.18 dB, ss_hot_low, and under 0.001 LSB
     - met
   * - range_grid, range_edges
     - at least 15 dB
     - 15.38 dB, ff_hot_low
     - met, stretch of 20 dB missed at every crossing
   * - noise_figure_grid
     - at most 5 dB
     - 5.32 dB at 2.0 GHz, ss_hot_low, and 5.00 dB (4.995), ff_passive_wcs
     - missed at ss_hot_low, which is kept as the row
       noise_figure_grid_slow_hot (slow_cold at 85 C); met at
       ff_passive_wcs, where the model's new pairs gave 5.11 dB before
   * - model_miss rows
     - at most 1 LSB
     - 2 LSB at 0.5, 1.0 and 1.6 GHz at ss_hot_low, at most 1 LSB at every
       other crossing (3 LSB at 1.0 GHz at ss_passive_bcs before the model
       took OUT's admittance)
     - missed at ss_hot_low (slow_cold at 85 C), which stands as an own
       item in signoff/pending
   * - code_margin, source_headroom
     - at least 2 LSB, 0.05 V
     - 0 LSB at every crossing, and -0.138 V, ss_hot_low
     - missed, as at the locked corners (signoff/pending)
   * - output_headroom
     - at least 0.05 V
     - -0.242 V (XMGD), ss_hot_low; the SUB PMOS -0.054 V and the H2 sink
       -0.132 V at ff_hot_low
     - missed, as at the locked corners (signoff/pending)

No block stopped working at a crossing. The binding supply_gain row is
missed by 0.05 dB at one crossing, and every other binding row of the
specification is met.

5. Schematic and extracted core
-------------------------------

The table compares the main figures at tt with every block on its
schematic and with goshrx_lna and goshrx_hpf1 extracted (capacitance
only, parallel fingers merged). Both columns come from single-bench runs
at tt of this release (``signoff sim signoff/goshrx.toml BENCH --corner
tt``, with ``--schematic`` for the first column and without mismatch).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Schematic
     - Extracted
     - Change
   * - gain (dB)
     - 14.95
     - 14.42
     - -0.53
   * - s11_off, s11_on (dB)
     - -11.65, -11.93
     - -11.46, -11.68
     - +0.19, +0.25
   * - noise_figure (dB)
     - 3.77
     - 3.92
     - +0.15
   * - supply_gain (dB)
     - -13.85
     - -13.39
     - +0.46
   * - stability (deg)
     - 85.8
     - 86.7
     - +0.9
   * - startup (us)
     - 4.28
     - 4.29
     - +0.01
   * - power (mW)
     - 9.02
     - 9.02
     - 0.00
   * - h1_highpass (deg)
     - 51.2
     - 50.9
     - -0.3
   * - rejection_0g5, _1g0, _1g6 (dB)
     - 41.8, 37.5, 26.4
     - 40.0, 48.2, 24.7
     - -1.8, +10.7, -1.7
   * - wanted_loss_0g5, _1g0, _1g6 (dB)
     - -0.05, 1.28, 1.15
     - -0.62, 1.61, 1.46
     - -0.57, +0.33, +0.31
   * - function_gain, function_rejection (dB)
     - 16.98, 34.7
     - 16.45, 41.2
     - -0.53, +6.5
   * - model_agreement (dB)
     - 0.16
     - 0.13
     - -0.03

Magic finds 3.1 pF of wiring capacitance in goshrx_lna, 14 fF of it at X,
and 13 fF at X in goshrx_hpf1. The gain and noise changes were not split
further between the nets. The rejection at a null
moves by several dB with any small change of the H path, so its change
says little beyond that both stay far above 15 dB.

6. Band states
--------------

The failures below were met while the H path went from one band bit to
four band states.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - In the release the noise figure with rejection on reached 8.6 to
       9.1 dB from 1.0 to 2.0 GHz.
     - The high band's H2 current came through the SUB header, which left
       the SUB NMOS at 0.5 mA and g_sub at 10 mS, so H1 sat at code 0 far
       below its corner and passed its source's and the N1 sink's noise
       at full strength (69 % of the output noise at 1.0 GHz).
     - The SUB header carries H2's current on top of a SUB NMOS current
       that no state changes, so every state works against the same
       g_sub and H1 sits nearer its corner.
   * - The grid bench stopped with "5.2e+08 Hz is not in the sweep".
     - The code sweep ran on a 0.1 GHz grid, which holds no state edge.
     - The sweep runs on a 0.02 GHz grid from 0.4 to 6.0 GHz, and every
       state edge and its 3f1 lie on it.
   * - The states bench read every figure as an invalid expression.
     - Vectors made before an operating point live in that analysis's
       plot, which the next analysis replaces.
     - The design currents sit in the const plot and each state's errors
       in shell variables.
   * - With the redrawn goshrx_hpf1 extracted, rejection at 0.5 GHz fell
       to 14.2 dB at tt, against 18.7 dB with its schematic.
     - The layout adds wiring at N1 (29 fF with the doubled sink row), at
       S1 (116 fF) and between the control lines. With only the extracted
       capacitance removed the same code scan gave 17.8 dB, without N1's
       alone 16.0 dB. The H path in place lost about 15 % of its gain, so
       the null was out of reach at the states' upper edges.
     - Every H current was raised by a quarter and state 3's by a further
       tenth (12.5 mW at tt in state 3), which brought rejection at
       0.5 GHz back to 19.9 dB at tt.
   * - The logic bench failed 34 cases at 0.52 and 0.76 GHz and at
       2.0 GHz at fast_hot, each ending within 0.7 dB of a map whose best
       was 14.6 to 15.3 dB.
     - The fitted model's maps at the upper edges of states 0 and 1 and at
       2.0 GHz at fast_hot stay just under 15 dB.
     - The state edges moved to 0.50, 0.70 and 1.10 GHz, where the model's
       worst edge is 15.3 dB, and state 3 runs 8 % more H current.
   * - The H1 source line of the bias block read 6.8 % high in every
       state.
     - Groups of 1.25 units were drawn as fingers of 6.25 um against the
       5 um unit, and the narrow-width effect of the long-L sinks gave the
       wider fingers more current per micron.
     - The H1 groups are whole units of 5 um fingers, and other groups
       keep their fingers within 1.2 um of the unit (band_lines at most
       2.9 % at tt).
   * - The model bench stopped with a key error in the band-state loop.
     - The bench still listed the fit pairs of two bands.
     - It takes the states from the fit (modelfit.STATES).
   * - The first CI run of the four states took 2039 s, and the sign-off
       of goshrx alone 1672 s.
     - Every operating point of the command benches started from nothing
       and ended in gmin stepping, about 470 Newton iterations or 1.5 s on
       the whole circuit, and the in-place model run alone holds 54 of
       them. The function bench's tones were a PWL with a corner every
       5 ps, after each of which ngspice takes about four short steps.
       The function bench with power-up, which runs alone, took 17 min.
     - A first run of each deck's circuit gives its operating point, and
       the deck starts every later one from it as a nodeset, one in-place
       run a state. The trim bench at fast_hot printed the same figures in
       3.0 min against 5.1 min. Without power-up the tones are two sine
       sources (0.02 dB from the PWL's figures, 2.1 min against 8.2 min).
       The power-up's maximum step went from 1 to 2 ns, which left the
       full bench's figures unchanged (20.871 and 20.716 dB). Sine tones
       after power-up, with the step then set by the truncation error,
       moved its rejection by 0.65 dB, so its PWL was kept. The sign-off
       of goshrx took 1203 s in the CI run of commit e423338, bounded by
       the full function bench.
   * - The fault run stopped with a rejected hunk of sub_header_digit.
     - The patch still held the release's 4400 um header.
     - It was made again against the 5500 um header.
   * - source_headroom read -0.095 V at fast_hot and -0.015 V at
       slow_cold.
     - In state 3 at fast_hot the H2 sink is 96 mV short of saturation,
       with OUT at 0.51 V, and at slow_cold the H1 source 14 mV. Three
       attempts (doc/attempts/source_headroom_1 to 3) freed the sources
       but raised the noise figure at 1.9 GHz over 5 dB at slow_cold.
     - The row stays in signoff/pending. It needs the SUB's rail biased
       from a PMOS replica, so that OUT follows the corner.
   * - The CI run of commit e423338 failed on signoff/pending.
     - Its model_miss_0g5_mismatch line had been written from the offline
       estimate of the new fit (2 LSB on tt sample 2), and the run met the
       row on every sample.
     - The line was removed, and the next clean-clone run (b119bc0) passed
       with the same figures.
   * - make plots stopped with grid.csv "garbled" at its first state edge.
     - The grid bench takes no noise figure at a state's edges and writes
       nan there, which the plot tool's reader refused.
     - The reader lets the noise column alone hold nan.
   * - doc/layout_hpf1.png differed from the present script's drawing in
       129 pixels.
     - It was drawn before the script's last change to goshrx_hpf1.
     - It was drawn again with ``make layout-plot``.
