# goshrx

goshrx is a harmonic-rejecting broadband LNA for the 0.4 to 2 GHz receiver of a
software-defined-radio SoC, on IHP SG13G2 (sg13_lv devices, 1.2 V). A
resistive-feedback inverter LNA drives two paths that meet at the output. The
main path passes the signal through a complementary subtracting stage (SUB).
The high-pass path (H1, then H2) copies the LNA output through two
capacitively degenerated stages, each trimmed by a 5-bit cap_cmim array, and
injects it into the output with the opposite sign, so that a blocker at three
times the wanted frequency cancels while the wanted signal passes. The filter
capacitors sit only in the H stages' sources and never load the signal path.
The output drives the RF port of a quadrature passive mixer. Four band
states, set by two band bits from the LO plan, scale the H currents and R1 and
switch groups of array units, so that the two arrays hold the null over the
whole band. A self-biased beta-multiplier reference biases every stage through
RC-filtered mirrors, and no signal-carrying PMOS has its source on the supply,
which goshrx shares with a noisy digital baseband. The codes are trimmed on
chip by hr_search, a synthesised SystemVerilog search that steps the two
arrays one LSB at a time toward the lowest baseband power of a tone at 3f1,
starting from the model's code pair for the band state.

```
 RFIN ──┬──[LNA]──X──┬──────────────[SUB]──── OUT ──► mixer RF port
   50 Ω │   Rf ◄──┘  └─Cc─[H1]─N1─Cc─[H2]──────┘ (current into OUT)
        │               C1<4:0>     C2<4:0>
        │                  ▲           ▲
        │   [hr_search]────┴───────────┴── hr_en, hr_band[1:0] ◄── registers
        │        ▲ meas_req / meas_valid, power at 3f1 ◄── baseband
 VDD ───┴─[BIAS: beta multiplier, band-state decode, switched mirrors]──► every stage
```

## 1 Results

The table gives every row of the specification and the project's own rows
at the three corners, from the clean-clone CI run of commit f57a99f
(`.ci/run`, which ends in `signoff run` on every configuration; the report of
goshrx is build/signoff/goshrx/spec/table.md), which passed in 13 min 59 s on
8 cores with an empty HOME. Every analog bench simulates
goshrx_lna and goshrx_hpf1 extracted from their drawn layout (capacitance
only, parallel fingers merged), and goshrx_bias, goshrx_sub and goshrx_hpf2 on
their schematics, which are not drawn. Each rejection row runs in the band
state of its f1. The function rows run at the code that hr_search found with
its readings taken on that circuit. Every binding row of the specification is
met at every corner and on the mismatch samples, and the five planted faults
are caught. Six own rows are missed and stand in signoff/pending, which CI
prints: code_margin, source_headroom and output_headroom (each with its
mismatch row) after three recorded attempts each (doc/attempts), and
noise_figure_grid_slow_hot, which two of the output stack's attempts also
ran at 85 C. The output stack does not fit the supply with
50 mV for every device at tt and fast_hot, and the attempts that free it
cost noise figure at the top of state 3 or move the null off the arrays
(doc/notes/output.rst). Two misses at crossed corners stand there as the
project's own items (design notes, section 4). The run gave
SIGNOFF OPEN for goshrx and SIGNOFF PASS for goshrx_lna and goshrx_hpf1.

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| gain | ≥ 10 dB | 17.57 | 16.82 | 18.02 |
| rejection_0g5 (state 0) | ≥ 15 dB | 19.9 | 16.5 | 23.0 |
| rejection_1g0 (state 2) | ≥ 15 dB | 20.9 | 19.6 | 20.0 |
| rejection_1g6 (state 3) | ≥ 15 dB | 20.8 | 20.5 | 18.6 |
| s11_off | ≤ -8 dB | -11.47 | -11.91 | -10.80 |
| s11_on | ≤ -8 dB | -11.60 | -12.35 | -10.79 |
| noise_figure | ≤ 5 dB | 3.76 | 3.73 | 3.92 |
| supply_gain | ≤ -3 dB | -16.4 | -13.9 | -18.2 |
| reference_line | ≤ 5 % | 0.95 | 1.08 | 0.89 |
| power | ≤ 13 mW | 12.47 |  |  |
| function_tt_gain | ≥ 10 dB | 20.9 |  |  |
| function_tt_rejection | ≥ 15 dB | 20.7 |  |  |
| function_gain | ≥ 10 dB | 20.9 | 20.8 | 20.3 |
| function_rejection | ≥ 15 dB | 20.7 | 19.4 | 19.6 |
| stability | ≥ 45 deg | 86.8 | 83.3 | 89.3 |
| startup | ≤ 20 us | 4.44 | 6.66 | 3.01 |
| model_agreement | ≤ 1 dB | 0.15 | 0.14 | 0.10 |
| rejection_0g5, _1g0, _1g6 on 5 mismatch samples (tt) | ≥ 15 dB | 19.3, 20.3, 20.2 (worst) |  |  |
| reference_line on 5 mismatch samples (tt) | ≤ 5 % | 0.97 (worst) |  |  |
| logic_bench (653 cases around the model) | 0 failures | 0 |  |  |
| logic_steps | ≤ 64 | 64 |  |  |
| logic_reset | 0 unknown bits | 0 |  |  |
| flow_violations | 0 | 0 |  |  |
| flow_setup_slow, flow_hold_slow | ≥ 0 ns | 2.093, 0.325 |  |  |
| flow_setup_fast, flow_hold_fast | ≥ 0 ns | 3.084, 0.109 |  |  |
| range_grid, range_edges (own, 0.1 GHz grid and state edges) | ≥ 15 dB | 17.9 | 16.5 | 16.9 |
| noise_figure_grid (own, at f1, rejection on) | ≤ 5 dB | 4.90 | 4.98 | 4.80 |
| noise_figure_grid_slow_hot (own, slow_cold at 85 C) | ≤ 5 dB |  | 5.32, missed |  |
| wanted_loss_grid, wanted_gain_grid (own) | ≤ 3 dB, ≥ -1 dB | 1.19, -0.68 | 0.87, -0.93 | 1.60, -0.42 |
| code_margin (own) | ≥ 2 LSB | 0, missed | 0, missed | 0, missed |
| band_lines (own) | ≤ 5 % | 2.9 | 4.0 | 2.2 |
| search_rejection_0g5, _1g0, _1g6 (own, hr_search on the transistors) | ≥ 15 dB | 19.9, 20.9, 20.8 | 16.5, 19.5, 20.3 | 23.0, 20.0, 18.5 |
| search_rejection on 5 mismatch samples (own) | ≥ 15 dB | 19.2, 20.3, 20.1 (worst) |  |  |
| search_loss_0g5, _1g0, _1g6 (own) | ≤ 3 dB | 0.06, 0.11, 0.89 | 0.25, 0.14, 0.98 | 0.26, 0.65, 1.72 |
| search_readings (own) | ≤ 64 | 13 | 30 | 40 |
| h1_highpass (own) | ≥ 30 deg | 50.8 | 38.4 | 53.0 |
| wanted_loss_0g5, _1g0, _1g6 (own) | ≤ 3 dB | 0.04, 0.08, 0.80 | 0.22, 0.07, 0.77 | 0.26, 0.61, 1.37 |
| h1_headroom (own) | ≥ 0.1 V | 0.226 | 0.324 | 0.122 |
| source_headroom (own, H path sources) | ≥ 0.05 V | -0.016, missed | -0.015, missed | -0.095, missed |
| output_headroom (own, every device under OUT) | ≥ 0.05 V | -0.127, missed | -0.196, missed | -0.096, missed |
| output_headroom on 5 mismatch samples (own) | ≥ 0.05 V | -0.135 (worst), missed |  |  |
| power in states 0, 1, 2, 3 (printed beside the power row) |  | 8.79, 8.78, 10.24, 12.47 mW |  |  |
| array_steps (own) | ≤ 0.5 LSB | 0.000 | 0.000 | 0.000 |
| supply_gain_slow_hot (own, 85 C) | ≤ -3 dB |  | -6.93 |  |
| model_miss_0g5, _1g0, _1g6 (own) | ≤ 1 LSB | 0, 0, 0 | 1, 0, 0 | 0, 0, 0 |
| model_miss on 5 mismatch samples (own) | ≤ 1 LSB | 1, 1, 1 (worst) |  |  |
| range_grid_stretch (own stretch, gates nothing) | ≥ 20 dB | 17.9, missed | 16.5, missed | 16.9, missed |

The rejection rows take exactly the best of the model's code pair and its
one-LSB neighbours, as the specification defines them. The drawn blocks
pass their own configurations (signoff/goshrx_lna.toml and
signoff/goshrx_hpf1.toml): zero DRC errors in the kit's KLayout deck, an
LVS match and one row each. doc/datasheet.rst is the datasheet, with the
band states, the main curves, the model's rejection map and the layout of
the drawn core, and doc/hr_search.rst describes the trim logic.
`make crossed` runs each block's shortest bench at five crossed corners
outside CI, and the design notes (section 4) give its table.

## 2 Set-up and use

Two commands do all the set-up on a fresh machine (Debian with ngspice,
Icarus Verilog, Yosys, OpenROAD with its flow scripts under FLOW_HOME, the IHP
SG13G2 kit under PDK_ROOT and signoff of the chip workplace):

| Command | What it does |
|---|---|
| `make run` | installs the Python packages and runs the main job, the two-tone function bench at the typical corner at the code that hr_search finds on the circuit |
| `make test` | installs the Python packages, builds the gm/ID tables, the drawn core and its extracted netlists, runs the unit tests and `signoff run` on every configuration in signoff/ |

`.ci/run` installs make and GNU time (which the flow wraps around each step) where they are missing, and calls `make test`. One bench at one corner is `make sim BENCH=ac CORNER=tt`.
Two kinds of file are generated and committed with their generators: the
model's parameter table goshrx/model_table.py (`make fit`,
tools/fit_model.py, which runs the model bench at each corner and on the
typical corner's mismatch samples) and the
datasheet plots (`make plots`, tools/plot_datasheet.py, from the grid tables
of the last `make test` and a run of the curves bench, which CI does not run).

The project needs the `signoff` command, which judges every row of the
specification at every corner. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that all that failed is
listed in signoff/pending, which CI prints.

## 3 Files

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block (goshrx_bias, goshrx_lna, goshrx_sub, goshrx_hpf1, goshrx_hpf2), the top level and the mixer load |
| benches/ | ngspice testbenches (decks), command benches (Python), the cocotb testbenches of hr_search and its reset test |
| rtl/ | hr_search, the trim search logic (SystemVerilog, one module a file) |
| flow/ | the OpenROAD flow configuration and SDC of hr_search, run by benches/flow.py |
| goshrx/ | the model, the transistor-level trim support, the search bench's ngspice reader, the measurement code and the bench support |
| tools/ | gm/ID table generator, the model reach study and the merge of an extracted netlist's parallel fingers |
| layout/ | goshrx_core.py, the gdstk script that draws goshrx_lna and goshrx_hpf1 into build/gds (`make layout`) |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests of the measurement code and the model, with their cases in tests/cases, and the planted faults of the sign-off run in tests/faults |
| doc/ | datasheet, design review table, design notes, trim logic rules and plots |
