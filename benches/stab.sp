goshrx LNA feedback loop phase margin, Tian probe at X
* ==========================================================================
* stab.sp   loop gain of the LNA feedback by Tian's method
* ==========================================================================
.include cells/goshrx_top.spice
.include cells/mixer_load.spice
.csparam vdd_level = {vdd}

* supply through board and bond wire
Vsup  vsup  0     {vdd}
Rsup  vsup  vsupl 0.5
Lsup  vsupl vdd   1n

* 50 ohm port, DC block and pad
Vs    src   0     dc 0
Rs    src   port  50 noisy=0
Cblk  port  rfin  10n
XCpad rfin  0     cparasitic c=100f

Xdut  rfin out vdd 0 hr_en hr_band h1_b0 h1_b1 h1_b2 h1_b3 h1_b4
+     h2_b0 h2_b1 h2_b2 h2_b3 h2_b4 x fb goshrx_loop
Xload out  mix 0 mixer_load

* Tian probe, series source toward the feedback resistor, shunt source at X
Vprobe fb  x   dc 0 ac 0
Iprobe 0   x   dc 0 ac 0

* control levels, set per case in the control block
Ven   en   0 0
Vband band 0 0
Vh1   h1   0 0
Vh2   h2   0 0
Ren   en   hr_en   1k
Rband band hr_band 1k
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
save vdd x fb vprobe#branch xdut.ibn_lna xdut.ibp_lna

* results are kept as shell variables, because every analysis opens a new plot
set high = "$&vdd_level"
set running = 1
set pm_deg = 1e9
set ugf_ghz = none
set crossed = 0
set small_gain = 1

* rejection off in both bands, then on at the corner codes in both bands
foreach en_level 0 $high
  foreach band_level 0 $high
    foreach h1_level 0 $high
      foreach h2_level 0 $high
        set skip = 0
        if $en_level = 0 & ( $h1_level <> 0 | $h2_level <> 0 )
          set skip = 1
        end
        if $skip = 0
          alter ven dc = $en_level
          alter vband dc = $band_level
          alter vh1 dc = $h1_level
          alter vh2 dc = $h2_level
          op
          if v(xdut.ibn_lna) < 0.25 | v(vdd) - v(xdut.ibp_lna) < 0.25
            set running = 0
          end

          * voltage injection
          alter vprobe acmag = 1
          alter iprobe acmag = 0
          ac dec 40 1e3 100e9
          let tv = -v(x) / v(fb)
          set voltage_plot = $curplot

          * current injection
          alter vprobe acmag = 0
          alter iprobe acmag = 1
          ac dec 40 1e3 100e9
          let i_fb = -i(vprobe)
          let i_x = 1 - i_fb
          let ti = i_x / i_fb
          let tv = {$voltage_plot}.tv
          let loop = (tv * ti - 1) / (tv + ti + 2)
          let mag_db = 20 * log10(abs(loop))
          let phase = cph(loop) * 180 / pi

          * every unity crossing counts, the worst sets the margin
          if mag_db[0] >= 0
            set small_gain = 0
          end
          let k = 1
          while k < length(mag_db)
            if (mag_db[k - 1] >= 0 & mag_db[k] < 0) | (mag_db[k - 1] < 0 & mag_db[k] >= 0)
              let share = mag_db[k - 1] / (mag_db[k - 1] - mag_db[k])
              let cross_phase = phase[k - 1] + share * (phase[k] - phase[k - 1])
              let cross_freq = frequency[k - 1] * (frequency[k] / frequency[k - 1]) ^ share
              let margin = 180 + cross_phase
              set crossed = 1
              if margin < $pm_deg
                set pm_deg = "$&margin"
                let ugf = real(cross_freq) / 1e9
                set ugf_ghz = "$&ugf"
              end
            end
            if mag_db[k] >= 0
              set small_gain = 0
            end
            let k = k + 1
          end
          destroy all
        end
      end
    end
  end
end

if $running = 0
  echo "reference not running"
  quit 1
end

* Without a unity crossing the margin is undefined. The loop is then judged
* stable only if its gain stays below unity over the whole sweep (positive
* gain margin at every phase), and the margin is printed as 180 degrees.
if $crossed = 1
  echo "pm_deg = $pm_deg"
  echo "ugf_ghz = $ugf_ghz"
else
  if $small_gain = 1
    echo "pm_deg = 180"
  end
end
.endc
.end
