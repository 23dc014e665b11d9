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
The output drives the RF port of a quadrature passive mixer. A self-biased
beta-multiplier reference biases every stage through RC-filtered mirrors, and
no signal-carrying PMOS has its source on the supply, which goshrx shares with
a noisy digital baseband.

```
 RFIN ──┬──[LNA]──X──┬──────────────[SUB]──── OUT ──► mixer RF port
   50 Ω │   Rf ◄──┘  └─Cc─[H1]─N1─Cc─[H2]──────┘ (current into OUT)
        │               C1<4:0>     C2<4:0>
 VDD ───┴─[BIAS: beta multiplier, start-up, RC-filtered mirrors]──► every stage
```

## 1 Results

Every row with a figure below was met at every corner on the schematic
(with estimated wire loads) in the run `signoff run signoff/goshrx.toml` of this release,
whose report is build/signoff/goshrx/spec/table.md. The verdict of that run
is SIGNOFF OPEN, because the rows of the trim logic (hr_search and its
flow) are not built yet and stand in signoff/pending with the other open
items. The stretch rows (rejection of 20 dB, supply gain of -10 dB) were met
too. h1_highpass is the project's own row. The rejection rows come from
a transistor-level climb from the model's pair, which differs from the
rows' own definition and is listed in signoff/pending (trim_search).

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| gain | ≥ 10 dB | 15.0 | 13.4 | 16.0 |
| rejection_0g5 | ≥ 15 dB | 37.5 | 38.1 | 27.8 |
| rejection_1g0 | ≥ 15 dB | 47.3 | 47.4 | 34.3 |
| rejection_1g6 | ≥ 15 dB | 27.5 | 25.5 | 24.1 |
| s11_off | ≤ -8 dB | -11.6 | -12.2 | -10.9 |
| s11_on | ≤ -8 dB | -11.9 | -12.7 | -11.0 |
| noise_figure | ≤ 5 dB | 3.68 | 3.53 | 3.88 |
| supply_gain | ≤ -3 dB | -13.9 | -11.0 | -16.3 |
| reference_line | ≤ 5 % | 0.95 | 1.08 | 0.89 |
| power | ≤ 13 mW | 9.02 |  |  |
| function_tt_gain | ≥ 10 dB | 15.7 |  |  |
| function_tt_rejection | ≥ 15 dB | 37.8 |  |  |
| function_gain | ≥ 10 dB | 15.8 | 17.3 | 17.4 |
| function_rejection | ≥ 15 dB | 45.4 | 28.9 | 29.0 |
| stability | ≥ 45 deg | 145.5 | 150.9 | 143.0 |
| startup | ≤ 20 us | 4.30 | 6.52 | 2.88 |
| model_agreement | ≤ 1 dB | 0.29 | 0.29 | 0.27 |
| rejection_0g5_mismatch | ≥ 15 dB | 29.0 (worst of 5 samples) | | |
| rejection_1g0_mismatch | ≥ 15 dB | 31.4 (worst of 5 samples) | | |
| rejection_1g6_mismatch | ≥ 15 dB | 25.3 (worst of 5 samples) | | |
| reference_line_mismatch | ≤ 5 % | 0.97 (worst of 5 samples) | | |
| h1_highpass | ≥ 30 deg | 51.6 | 47.0 | 52.9 |
| logic_bench, logic_steps, logic_reset, flow_* | see the limits | not built, pending | | |

## 2 Set-up and use

Two commands do all the set-up on a fresh machine (Debian with the ngspice,
IHP SG13G2 kit under PDK_ROOT and signoff of the chip workplace):

| Command | What it does |
|---|---|
| `make run` | installs the Python packages and runs the main job, the two-tone function bench at the typical corner |
| `make test` | installs the Python packages, builds the gm/ID tables and the reach study, runs the unit tests and `signoff run` on every configuration in signoff/ |

`.ci/run` calls `make test`. One bench at one corner is `make sim BENCH=ac CORNER=tt`.
Two files are generated and committed with their generators: the model's
parameter table (`make fit`, tools/fit_model.py, which runs the model bench
at each corner) and the datasheet curves (`make plots`, tools/plot_datasheet.py).

The project needs the `signoff` command, which judges every row of the
specification at every corner. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that all that failed is
listed in signoff/pending, which CI prints.

## 3 Files

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block (goshrx_bias, goshrx_lna, goshrx_sub, goshrx_hpf1, goshrx_hpf2), the top level and the mixer load |
| benches/ | ngspice testbenches (decks) and command benches (Python) |
| goshrx/ | the model, the trim search, the measurement code and the bench support |
| tools/ | gm/ID table generator and the model reach study |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests of the measurement code, with their cases in tests/cases |
| doc/ | datasheet, design review table, design notes, trim logic rules and plots |
