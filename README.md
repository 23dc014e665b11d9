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

RESULTS_TABLE

## 2 Set-up and use

Two commands do all the set-up on a fresh machine (Debian with the ngspice,
IHP SG13G2 kit under PDK_ROOT and signoff of the chip workplace):

| Command | What it does |
|---|---|
| `make run` | installs the Python packages and runs the main job, the two-tone function bench at the typical corner |
| `make test` | installs the Python packages, builds the gm/ID tables and the reach study, runs the unit tests and `signoff run` on every configuration in signoff/ |

`.ci/run` calls `make test`. One bench at one corner is `make sim BENCH=ac CORNER=tt`.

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
| doc/ | design review table, design notes and plots |
