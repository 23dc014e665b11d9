goshrx supply gain from the VDD pin to the output
* ==========================================================================
* psrr.sp   gain from VDD to OUT and to the mixer port, 1 to 200 MHz
* ==========================================================================
.include cells/goshrx_top.spice
.include cells/mixer_load.spice
.csparam vdd_level = {vdd}

* supply through board and bond wire, ripple injected at the board
Vsup  vsup  0     dc {vdd} ac 1
Rsup  vsup  vsupl 0.5
Lsup  vsupl vdd   1n

* 50 ohm port, DC block and pad
Vs    src   0     dc 0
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
save vdd out mix xdut.xcore.ibn_lna xdut.xcore.ibp_lna

* results are kept as shell variables, because every analysis opens a new plot
set high = "$&vdd_level"
set running = 1
set vdd_gain_db = -1e9
set mix_gain_db = -1e9

* rejection off, then on at codes 0/0 and 31/31, each in every band state
foreach en_level 0 $high
  foreach band1_level 0 $high
  foreach band0_level 0 $high
    foreach code_level 0 $high
      set skip = 0
      if $en_level = 0 & $code_level <> 0
        set skip = 1
      end
      if $skip = 0
        alter ven dc = $en_level
        alter vband0 dc = $band0_level
        alter vband1 dc = $band1_level
        alter vh1 dc = $code_level
        alter vh2 dc = $code_level
        op
        if v(xdut.xcore.ibn_lna) < 0.25 | v(vdd) - v(xdut.xcore.ibp_lna) < 0.25
          set running = 0
        end
        ac dec 20 1e6 200e6
        let gain_out = 20 * log10(abs(v(out) / v(vdd)))
        let gain_mix = 20 * log10(abs(v(mix) / v(vdd)))
        let worst = vecmax(gain_out)
        if worst > $vdd_gain_db
          set vdd_gain_db = "$&worst"
        end
        let worst = vecmax(gain_mix)
        if worst > $mix_gain_db
          set mix_gain_db = "$&worst"
        end
      end
    end
  end
  end
end

if $running = 0
  echo "reference not running"
  quit 1
end
echo "vdd_gain_db = $vdd_gain_db"
echo "mix_gain_db = $mix_gain_db"
.endc
.end
