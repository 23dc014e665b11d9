goshrx supply power from a transient, rejection on, every band state
* ==========================================================================
* power.sp   supply power, rejection on, every band state
* ==========================================================================
.include cells/goshrx_top.spice
.include cells/mixer_load.spice

* supply through board and bond wire
Vsup  vsup  0     {vdd}
Rsup  vsup  vsupl 0.5
Lsup  vsupl vdd   1n

* 50 ohm port, DC block and pad
Vs    src   0     dc 0
Rs    src   port  50
Cblk  port  rfin  10n
XCpad rfin  0     cparasitic c=100f

Xdut  rfin out vdd 0 hr_en hr_band0 hr_band1 h1_b0 h1_b1 h1_b2 h1_b3 h1_b4
+     h2_b0 h2_b1 h2_b2 h2_b3 h2_b4 goshrx_top
Xload out  mix 0 mixer_load

* rejection on, codes 16/16, band state set in the control block
.csparam vdd_level = {vdd}
Vhi   hi 0 {vdd}
Vlo   lo 0 0
Vb0   b0 0 {vdd}
Vb1   b1 0 {vdd}
Ren   hi hr_en   1k
Rband0 b0 hr_band0 1k
Rband1 b1 hr_band1 1k
R1b0  lo h1_b0 1k
R1b1  lo h1_b1 1k
R1b2  lo h1_b2 1k
R1b3  lo h1_b3 1k
R1b4  hi h1_b4 1k
R2b0  lo h2_b0 1k
R2b1  lo h2_b1 1k
R2b2  lo h2_b2 1k
R2b3  lo h2_b3 1k
R2b4  hi h2_b4 1k

.control
save vdd vsup xdut.xcore.ibn_lna xdut.xcore.ibp_lna vsup#branch
op
let ref_n = v(xdut.xcore.ibn_lna)
let ref_p = v(vdd) - v(xdut.xcore.ibp_lna)
if ref_n < 0.25 | ref_p < 0.25
  echo "reference not running"
  quit 1
end

* idle current from a transient, because a failed op would hide in it
* State 3 is the locked row, and the lower states are printed beside it.
* Each state's measures get their own names, since a failed measure keeps
* its old value.
set high = "$&vdd_level"

* band state 3
alter vb1 dc = $high
alter vb0 dc = $high
tran 1n 4u
meas tran isup3 avg vsup#branch from=2u to=4u
meas tran vsupply3 avg v(vsup) from=2u to=4u
let power_w = -isup3 * vsupply3
if power_w > 0
  let power_mw = power_w * 1000
  echo "power_s3_mw = $&power_mw"
  echo "power_mw = $&power_mw"
end

* band state 2
alter vb1 dc = $high
alter vb0 dc = 0
tran 1n 4u
meas tran isup2 avg vsup#branch from=2u to=4u
meas tran vsupply2 avg v(vsup) from=2u to=4u
let power_w = -isup2 * vsupply2
if power_w > 0
  let power_mw = power_w * 1000
  echo "power_s2_mw = $&power_mw"
end

* band state 1
alter vb1 dc = 0
alter vb0 dc = $high
tran 1n 4u
meas tran isup1 avg vsup#branch from=2u to=4u
meas tran vsupply1 avg v(vsup) from=2u to=4u
let power_w = -isup1 * vsupply1
if power_w > 0
  let power_mw = power_w * 1000
  echo "power_s1_mw = $&power_mw"
end

* band state 0
alter vb1 dc = 0
alter vb0 dc = 0
tran 1n 4u
meas tran isup0 avg vsup#branch from=2u to=4u
meas tran vsupply0 avg v(vsup) from=2u to=4u
let power_w = -isup0 * vsupply0
if power_w > 0
  let power_mw = power_w * 1000
  echo "power_s0_mw = $&power_mw"
end
.endc
.end
