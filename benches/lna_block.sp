goshrx LNA block gain to X and input match
* ==========================================================================
* lna_block.sp   LNA alone, gain to X and S11 with bench bias
* ==========================================================================
* The bias lines are fed by bench current sources at the reference's
* typical 20 uA, and X carries the inputs of SUB and H1 as a capacitor.
.csparam vdd_level = {vdd}

* supply through board and bond wire
Vsup  vsup  0     {vdd}
Rsup  vsup  vsupl 0.5
Lsup  vsupl vdd   1n

* 50 ohm port, DC block and pad
Vs    src   0     dc 0 ac 1
Rs    src   port  50 noisy=0
Cblk  port  rfin  10n
XCpad rfin  0     cparasitic c=100f

* bias lines
Ibp   ibp_lna 0       20u
Ibn   vdd     ibn_lna 20u

* feedback end joined to X as on the top level
Xdut  rfin x x vdd 0 ibp_lna ibn_lna goshrx_lna

* next stages seen from X: SUB and H1 gates through their coupling capacitors
XCL   x     0     cap_cmim w=18.3u l=18.3u       $ 0.5 pF
XCW   x     0     cparasitic c=30f               $ wire to SUB and H1

.control
save x port vsup#branch

* operating point
op
let lna_ma = -i(vsup) * 1e3
let x_v = v(x)
if lna_ma < 1 | x_v < 0.3 | x_v > 0.9
  echo "LNA not biased: $&lna_ma mA, X at $&x_v V"
  quit 1
end
echo "lna_ma = $&lna_ma"
echo "x_v = $&x_v"

* gain to X from the available voltage, and S11
ac dec 25 0.4e9 2e9
let gain = 20 * log10(abs(v(x)) / 0.5)
let s11 = 20 * log10(abs(2 * v(port) - 1))
let x_gain = vecmin(gain)
let x_gain_0g4 = gain[0]
let s11_worst = vecmax(s11)
echo "x_gain_db = $&x_gain"
echo "x_gain_0g4_db = $&x_gain_0g4"
echo "s11_db = $&s11_worst"
.endc
.end
