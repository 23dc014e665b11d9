goshrx start-up from a supply ramp, rejection on, band state 3
* ==========================================================================
* start.sp   bias and supply settling after VDD ramps of 1 and 100 us
* ==========================================================================
.include cells/goshrx_top.spice
.include cells/mixer_load.spice

.param tramp = 1u

* supply ramp through board and bond wire
Vsup  vsup  0     pwl(0 0 {tramp} {vdd})
Rsup  vsup  vsupl 0.5
Lsup  vsupl vdd   1n

* 50 ohm port, DC block and pad
Vs    src   0     dc 0 ac 1
Rs    src   port  50 noisy=0
Cblk  port  rfin  10n
XCpad rfin  0     cparasitic c=100f

Xdut  rfin out vdd 0 hr_en hr_band0 hr_band1 h1_b0 h1_b1 h1_b2 h1_b3 h1_b4
+     h2_b0 h2_b1 h2_b2 h2_b3 h2_b4 goshrx_top
Xload out  mix 0 mixer_load

* rejection on, band state 3, codes 16/16, driven from the same ramp
Vhi   hi 0 pwl(0 0 {tramp} {vdd})
Vlo   lo 0 0
Ren   hi hr_en   1k
Rband0 hi hr_band0 1k
Rband1 hi hr_band1 1k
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
* output devices that conduct in this mode (state 3)
* The swap feed (xmoswb, xmosw1, xmosw3) and the N1 sink's state-0 group
* (xmon1l) are off and carry only leakage, which has no meaningful 2 % band.
set currents = ( vsup#branch
+ @n.xdut.xcore.xbias.xmolna.nsg13_lv_nmos[ids]
+ @n.xdut.xcore.xbias.xmosub.nsg13_lv_nmos[ids]
+ @n.xdut.xcore.xbias.xmosb1.nsg13_lv_nmos[ids]
+ @n.xdut.xcore.xbias.xmosb3.nsg13_lv_nmos[ids]
+ @n.xdut.xcore.xbias.xmoh1b.nsg13_lv_nmos[ids]
+ @n.xdut.xcore.xbias.xmoh11.nsg13_lv_nmos[ids]
+ @n.xdut.xcore.xbias.xmoh13.nsg13_lv_nmos[ids]
+ @n.xdut.xcore.xbias.xmolnap.nsg13_lv_pmos[ids]
+ @n.xdut.xcore.xbias.xmosubp.nsg13_lv_pmos[ids]
+ @n.xdut.xcore.xbias.xmoh1gb.nsg13_lv_pmos[ids]
+ @n.xdut.xcore.xbias.xmoh1g1.nsg13_lv_pmos[ids]
+ @n.xdut.xcore.xbias.xmoh1g3.nsg13_lv_pmos[ids]
+ @n.xdut.xcore.xbias.xmon1b.nsg13_lv_pmos[ids]
+ @n.xdut.xcore.xbias.xmon11.nsg13_lv_pmos[ids]
+ @n.xdut.xcore.xbias.xmon13.nsg13_lv_pmos[ids]
+ @n.xdut.xcore.xbias.xmoh2b.nsg13_lv_pmos[ids]
+ @n.xdut.xcore.xbias.xmoh21.nsg13_lv_pmos[ids]
+ @n.xdut.xcore.xbias.xmoh23.nsg13_lv_pmos[ids]
+ @n.xdut.xcore.xbias.xmoh2gb.nsg13_lv_pmos[ids]
+ @n.xdut.xcore.xbias.xmoh2g1.nsg13_lv_pmos[ids]
+ @n.xdut.xcore.xbias.xmoh2g3.nsg13_lv_pmos[ids] )

* both ramps
set settle_all = 0
foreach ramp 1e-6 100e-6
  alterparam tramp = $ramp
  reset
  save vdd xdut.xcore.ibn_lna xdut.xcore.ibp_lna $currents

  * run 50 us past the end of the ramp, 20 ns steps at most
  let tstop = $ramp + 50e-6
  tran 20n $&tstop 0 20n

  * reference running at the end
  let last = length(time) - 1
  let ref_n = v(xdut.xcore.ibn_lna)[last]
  let ref_p = v(vdd)[last] - v(xdut.xcore.ibp_lna)[last]
  if ref_n lt 0.25 or ref_p lt 0.25
    echo "reference not running"
    quit 1
  end

  * Each current is judged from its last sample outside the 2 % band. A
  * current still drifting at the end stays outside until the last few
  * samples, so it reports nearly the whole 50 us.
  let settle_run = 0
  foreach current $currents
    let wave = $current
    let final = wave[last]
    let outside = abs(wave - final) gt 0.02 * abs(final)
    let t_out = vecmax(time * outside) - $ramp
    if t_out gt settle_run
      let settle_run = t_out
    end
  end
  let settle_before = $settle_all
  if settle_run gt settle_before
    set settle_all = "$&settle_run"
  end

  * idle current at the end of the run
  let settle_run_us = settle_run * 1e6
  let idle_ma = -vsup#branch[last] * 1e3
  if $ramp lt 10e-6
    set settle_fast = "$&settle_run_us"
  else
    set settle_slow = "$&settle_run_us"
    set idle = "$&idle_ma"
  end
end

if $?settle_fast & $?settle_slow
  let settle_us = $settle_all * 1e6
  echo "settle_us = $&settle_us"
  echo "settle_fast_us = $settle_fast"
  echo "settle_slow_us = $settle_slow"
end
if $?idle
  echo "idle_ma = $idle"
end
.endc
.end
