goshrx gain and input match, rejection off and on
* ==========================================================================
* ac.sp   gain into the mixer port and S11, 0.4 to 2 GHz
* ==========================================================================
.include cells/goshrx_top.spice
.include cells/mixer_load.spice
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

Xdut  rfin out vdd 0 hr_en hr_band0 hr_band1 h1_b0 h1_b1 h1_b2 h1_b3 h1_b4
+     h2_b0 h2_b1 h2_b2 h2_b3 h2_b4 goshrx_top
Xload out  mix 0 mixer_load

* control levels, set per case in the control block
Ven   en   0 0
Vband0 band0 0 0
Vband1 band1 0 0
Vh1   h1   0 0
Vh2   h2   0 0
Ren   en   hr_en   1k
Rband0 band0 hr_band0 1k
Rband1 band1 hr_band1 1k
R1b0  h1   h1_b0   1k
R1b1  h1   h1_b1   1k
R1b2  h1   h1_b2   1k
R1b3  h1   h1_b3   1k
R1b4  h1   h1_b4   1k
R2b0  h2   h2_b0   1k
R2b1  h2   h2_b1   1k
R2b2  h2   h2_b2   1k
R2b3  h2   h2_b3   1k
R2b4  h2   h2_b4   1k

.control
set dev_sub = @n.xdut.xcore.xsub.xmn.nsg13_lv_nmos[ids]
save vdd port mix xdut.xcore.ibn_lna xdut.xcore.ibp_lna $dev_sub

* results are kept as shell variables, because every analysis opens a new plot
set high = "$&vdd_level"
set running = 1
set gain_db = 1e9
set s11_off_db = -1e9
set s11_on_db = -1e9
set sub_in_off_ma = none
set sub_in_on_ma = none

* --------------------------------------------------------------------------
* Rejection off, every band state
* --------------------------------------------------------------------------
alter ven dc = 0
foreach band1_level 0 $high
foreach band0_level 0 $high
  alter vband0 dc = $band0_level
  alter vband1 dc = $band1_level
  op
  if v(xdut.xcore.ibn_lna) < 0.25 | v(vdd) - v(xdut.xcore.ibp_lna) < 0.25
    set running = 0
  end
  let sub_ma = $dev_sub * 1e3
  set sub_in_off_ma = "$&sub_ma"
  ac dec 25 0.4e9 2e9
  let gain = 20 * log10(abs(v(mix)) / 0.5)
  let s11 = 20 * log10(abs(2 * v(port) - 1))
  let worst = vecmin(gain)
  if worst < $gain_db
    set gain_db = "$&worst"
  end
  let worst = vecmax(s11)
  if worst > $s11_off_db
    set s11_off_db = "$&worst"
  end
end
end

* --------------------------------------------------------------------------
* Rejection on, corner codes, every band state
* --------------------------------------------------------------------------
alter ven dc = $high
foreach band1_level 0 $high
foreach band0_level 0 $high
  alter vband0 dc = $band0_level
  alter vband1 dc = $band1_level
  foreach h1_level 0 $high
    alter vh1 dc = $h1_level
    foreach h2_level 0 $high
      alter vh2 dc = $h2_level
      op
      if v(xdut.xcore.ibn_lna) < 0.25 | v(vdd) - v(xdut.xcore.ibp_lna) < 0.25
        set running = 0
      end
      let sub_ma = $dev_sub * 1e3
      set sub_in_on_ma = "$&sub_ma"
      ac dec 25 0.4e9 2e9
      let s11 = 20 * log10(abs(2 * v(port) - 1))
      let worst = vecmax(s11)
      if worst > $s11_on_db
        set s11_on_db = "$&worst"
      end
    end
  end
end
end

* SUB currents are those of the last case in each group (band state 3)
if $running = 0
  echo "reference not running"
  quit 1
end
echo "gain_db = $gain_db"
echo "s11_off_db = $s11_off_db"
echo "s11_on_db = $s11_on_db"
echo "sub_in_off_ma = $sub_in_off_ma"
echo "sub_in_on_ma = $sub_in_on_ma"
.endc
.end
