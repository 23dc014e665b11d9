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
at the three corners, from the clean-clone CI run of commit 7477c79
(`.ci/run`, which ends in `signoff run` on every configuration; the report of
goshrx is build/signoff/goshrx/spec/table.md). Every analog bench simulates
goshrx_lna and goshrx_hpf1 extracted from their drawn layout (capacitance
only, parallel fingers merged), and goshrx_bias, goshrx_sub and goshrx_hpf2 on
their schematics, which are not drawn. The function rows run at the code that
hr_search found with its readings taken on that circuit. The verdict of that
run is SIGNOFF OPEN for goshrx and SIGNOFF PASS for goshrx_lna and
goshrx_hpf1. Every binding row of the specification is met at every corner
and on the mismatch samples, and the four planted faults are caught. Six own
rows are missed after four recorded attempts each (doc/attempts) and stand in
signoff/pending, which CI prints. The CI run took 7 min 15 s on 8 cores, from
a clean clone with an empty HOME. A second clean-clone run at commit 353436b,
after the bench support was merged into one fixture module, gave the same
figures and verdicts in 7 min 35 s.

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| gain | ≥ 10 dB | 14.42 | 12.79 | 15.58 |
| rejection_0g5 | ≥ 15 dB | 40.0 | 30.0 | 35.7 |
| rejection_1g0 | ≥ 15 dB | 48.2 | 32.6 | 48.6 |
| rejection_1g6 | ≥ 15 dB | 24.7 | 23.2 | 21.8 |
| s11_off | ≤ -8 dB | -11.46 | -11.92 | -10.79 |
| s11_on | ≤ -8 dB | -11.68 | -12.38 | -10.78 |
| noise_figure | ≤ 5 dB | 3.92 | 3.77 | 3.95 |
| supply_gain | ≤ -3 dB | -13.4 | -10.1 | -15.7 |
| reference_line | ≤ 5 % | 0.95 | 1.08 | 0.89 |
| power | ≤ 13 mW | 9.02 | | |
| function_tt_gain | ≥ 10 dB | 16.4 | | |
| function_tt_rejection | ≥ 15 dB | 35.5 | | |
| function_gain | ≥ 10 dB | 16.5 | 17.4 | 16.6 |
| function_rejection | ≥ 15 dB | 41.2 | 31.8 | 36.8 |
| stability | ≥ 45 deg | 86.7 | 82.7 | 89.3 |
| startup | ≤ 20 us | 4.29 | 6.54 | 2.87 |
| model_agreement | ≤ 1 dB | 0.13 | 0.15 | 0.14 |
| rejection_0g5, _1g0, _1g6 on 5 mismatch samples (tt) | ≥ 15 dB | 28.2, 28.7, 22.2 (worst) | | |
| reference_line on 5 mismatch samples (tt) | ≤ 5 % | 0.97 (worst) | | |
| logic_bench (224 cases around the model) | 0 failures | 0 | | |
| logic_steps | ≤ 64 | 64 | | |
| logic_reset | 0 unknown bits | 0 | | |
| flow_violations | 0 | 0 | | |
| flow_setup_slow, flow_hold_slow | ≥ 0 ns | 2.058, 0.314 | | |
| flow_setup_fast, flow_hold_fast | ≥ 0 ns | 3.066, 0.096 | | |
| search_rejection_0g5, _1g0, _1g6 (own, hr_search on the transistors) | ≥ 15 dB | 40.2, 48.2, 24.6 | 30.0, 32.6, 23.2 | 36.1, 48.6, 21.8 |
| search_rejection on 5 mismatch samples (own) | ≥ 15 dB | 28.2, 28.7, 22.2 (worst) | | |
| search_loss_0g5, _1g0, _1g6 (own) | ≤ 3 dB | -0.65, 1.61, 1.50 | -0.79, -0.31, 1.70 | -0.15, 1.98, 2.03 |
| search_readings (own) | ≤ 64 | 11 | 24 | 33 |
| h1_highpass (own) | ≥ 30 deg | 50.9 | 41.8 | 52.7 |
| wanted_loss_0g5, _1g0, _1g6 (own) | ≤ 3 dB | -0.62, 1.61, 1.46 | -0.79, -0.31, 1.70 | -0.11, 1.98, 2.04 |
| h1_headroom (own) | ≥ 0.1 V | 0.248 | 0.364 | 0.124 |
| array_steps (own) | ≤ 0.5 LSB | 0.000 | 0.000 | 0.000 |
| supply_gain_slow_hot (own, 85 C) | ≤ -3 dB | | -6.01 | |
| range_grid (own, 0.1 GHz grid) | ≥ 15 dB | 14.1, missed | 14.34, missed | 13.72, missed |
| range_edges (own) | ≥ 15 dB | 14.1, missed | 14.34, missed | 13.72, missed |
| code_margin (own) | ≥ 2 LSB | 0, missed | 0, missed | 0, missed |
| model_miss_0g5, _1g0, _1g6 (own) | ≤ 1 LSB | 2 (missed), 1, 1 | 1, 0, 0 | 2 (missed), 1, 0 |
| model_miss on 5 mismatch samples (own) | ≤ 1 LSB | 2, 3 (missed), 1 | | |
| noise_figure_high_band (own stretch, gates nothing) | ≤ 5 dB | 8.60, missed | 7.21, missed | 7.40, missed |

The rejection rows take exactly the best of the model's code pair and its
one-LSB neighbours, as the specification defines them. The drawn blocks
pass their own configurations (signoff/goshrx_lna.toml and
signoff/goshrx_hpf1.toml): zero DRC errors in the kit's KLayout deck, an
LVS match and one row each. doc/datasheet.rst is the datasheet, with the
main curves, the model's rejection map and the layout of the drawn core, and
doc/hr_search.rst describes the trim logic.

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
model's parameter table (`make fit`, tools/fit_model.py, which runs the model
bench at each corner and on the typical corner's mismatch samples) and the
datasheet plots (`make plots`, tools/plot_datasheet.py, from the tables of the
last `make test`).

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
