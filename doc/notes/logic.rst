.. ==========================================================================
.. logic.rst   hr_search logic, flow and search bench notes
.. ==========================================================================

hr_search logic and flow notes
==============================

1. Implementation
-----------------

hr_search is synthesised and placed by the kit's stock OpenROAD flow
(OpenROAD-flow-scripts, platform ihp-sg13g2) from flow/config.mk, driven by
benches/flow.py. The flow repairs at the slow and fast corners together,
and the script then times the routed design in OpenSTA one corner at a
time with a 5 % derate on cells and nets. Parasitics come from the flow's
own extraction of the final route (6_final.spef, the platform's nominal
rules) and serve both corners. The settings that differ from the flow's
defaults are listed below.

.. list-table::
   :header-rows: 1
   :widths: 35 25 40

   * - Setting
     - Value
     - Reason
   * - CORNERS, SLOW_LIB_FILES, FAST_LIB_FILES
     - slow fast, the kit's slow_1p08V_125C and fast_1p32V_m40C
     - repair at both corners, since the flow otherwise repairs one
   * - Liberty files
     - from the kit, typical included
     - the platform's copies are an older revision with other footprints
   * - HOLD_SLACK_MARGIN
     - 0.10 ns
     - hold at the fast corner with the derate
   * - CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE
     - 8, 100 um
     - the Liberty fanout limit of 8 binds the clock tree too
   * - SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL
     - 1, flow/post_cts.tcl
     - the port budgets follow the clock tree, so the SDC is read again
       once the tree is built and repair runs after it
   * - MAKE_TRACKS, FASTROUTE_TCL
     - 0.48 by 0.42 um on Metal1 to Metal5, layer adjustment 0.3
     - the platform's tracks miss the cells' grid
   * - FILL_CELLS
     - fill_1 to fill_8
     - decap cells break rule M1.b
   * - CORE_UTILIZATION, PLACE_DENSITY
     - 35 %, 0.60
     - a small block routes clean with room for hold buffers
   * - OR_SEED
     - 1
     - repeatable placement

The SDC (flow/hr_search.sdc) gives a 20 ns clock with 0.20 ns setup and
0.05 ns hold uncertainty, a kit buf_4 driving every input and 10 fF on
every output. Every port is registered in the SoC on the same clock, so
8 ns of the period is left outside on each side, counted from the mean
clock arrival at the block's registers (signoff's at_mean_arrival).

The violation figure adds five counts: the detailed router's DRC report,
drt::check_drc on the final database with its fill, check_antennas,
unplaced instances and signal nets of two or more pins with no wire. Each
count was shown to move on a deliberately broken copy of the layout
(cells moved by one site, wires removed, a placement cleared), and a run
without the SPEF stops on the unannotated nets.

2. Failures met
---------------

The failures below were met while the logic, its flow and the search bench
were put together.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The parasitics check of the timing script flagged nets that do not
       exist.
     - The clock tree adds dummy loads (clkload) with unconnected outputs,
       and OpenSTA returns the string NULL as their net.
     - An unannotated driver is counted only where it has a real net.
   * - The derate was not applied as written.
     - In this OpenSTA, -early and -late are flags, so one command with
       both values does not parse as meant.
     - One set_timing_derate each for early and late, on cells and nets.
   * - Cells from synthesis did not match the slow and fast Liberty.
     - The platform's Liberty is an older revision than the kit's, with
       renamed footprints.
     - Every Liberty file, typical included, is taken from the kit.
   * - The first search bench stopped after 600 s with "ngspice stopped
       answering", although ngspice had answered.
     - The reader waited on select() and then read a line through Python's
       buffered pipe, which had already taken the answer into its buffer,
       so select() waited for bytes that had arrived.
     - The reader takes raw bytes from the pipe and splits the lines
       itself.
   * - The datasheet curves were missing after a whole sign-off run.
     - signoff runs only the benches that a row names, and no row named
       the curves bench.
     - The curves bench prints the noise figure with rejection on in the
       high band, judged by the stretch row noise_figure_high_band.
   * - The noise run of the curves bench stopped with "no data saved".
     - A save list set before .noise leaves the noise vectors out.
     - The save list is set after the noise run.
   * - The reset test built and ran against the two-bit hr_band while its
       testbench still declared one bit.
     - Icarus connects a port to a narrower net through .* with only a
       warning, so bit 1 of hr_band was left out of the unknown count.
     - The testbench declares both bits, and the logic bench fails if the
       reset test's build gives any warning.
   * - 61 cases in band state 1 (0.8 GHz at every fit, 0.68 GHz at
       tt_sample1) end at 12.3 to 14.5 dB.
     - No code pair of the provisional four-state table reaches 15 dB
       there, and each search ends within 0.3 dB of the map's best.
     - None in the logic. The cases stay as listed misses until the table
       is refitted.
   * - slow_cold in state 1 at 0.68 GHz, started 4 LSB above the tt pair in
       H1, ends at 14.998 dB.
     - The final code reads 0.17 % above the map's lowest, inside the
       detector noise, and the map's best is only 15.2 dB.
     - None. The case stays as a listed miss.
   * - Five far-corner starts (31, 0) in state 2 at 0.8 GHz stop on H2 = 0
       at 13.0 to 14.3 dB.
     - An H1 step along H2 = 0 changes the reading by less than 1.4 %, and
       every step that moves H2 reads 1 to 29 % higher, so the search ends
       in that valley far from the minimum near H1 = 0.
     - None. The cases stay as listed misses. The model's pair of the same
       fits reaches at least 18.9 dB.
