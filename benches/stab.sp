goshrx feedback loop phase margins, Tian probes at X and OUT
* ==========================================================================
* stab.sp   LNA and SUB loop gains by Tian's method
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

Xdut  rfin out vdd 0 hr_en hr_band0 hr_band1 h1_b0 h1_b1 h1_b2 h1_b3 h1_b4
+     h2_b0 h2_b1 h2_b2 h2_b3 h2_b4 x fb fbs goshrx_loop
Xload out  mix 0 mixer_load

* Tian probes, series source toward the feedback resistor, shunt source at
* the stage's drain node
Vprobe fb  x   dc 0 ac 0
Iprobe 0   x   dc 0 ac 0
Vprobs fbs out dc 0 ac 0
Iprobs 0   out dc 0 ac 0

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
save vdd x fb out fbs vprobe#branch vprobs#branch xdut.ibn_lna xdut.ibp_lna

* Three loops are judged: the LNA loop with the 50 ohm port, the same loop
* with the port removed (rfin left with the pad alone), and the SUB's
* self-biasing loop from OUT through its gate resistor. Results are kept as
* shell variables, because every analysis opens a new plot.
set high = "$&vdd_level"
set running = 1
set pm_lna_port_deg = 1e9
set pm_lna_open_deg = 1e9
set pm_sub_deg = 1e9
set ugf_lna_port_ghz = none
set ugf_lna_open_ghz = none
set ugf_sub_ghz = none
set crossed_lna_port = 0
set crossed_lna_open = 0
set crossed_sub = 0
set small_lna_port = 1
set small_lna_open = 1
set small_sub = 1

* rejection off in every band state, then on at the corner codes in every band state
foreach en_level 0 $high
  foreach band1_level 0 $high
  foreach band0_level 0 $high
    foreach h1_level 0 $high
      foreach h2_level 0 $high
        set skip = 0
        if $en_level = 0 & ( $h1_level <> 0 | $h2_level <> 0 )
          set skip = 1
        end
        if $skip = 0
          alter ven dc = $en_level
          alter vband0 dc = $band0_level
          alter vband1 dc = $band1_level
          alter vh1 dc = $h1_level
          alter vh2 dc = $h2_level

          foreach loop_kind 1 2 3
            if $loop_kind = 2
              alter rs = 1e12
            else
              alter rs = 50
            end
            op
            if v(xdut.ibn_lna) < 0.25 | v(vdd) - v(xdut.ibp_lna) < 0.25
              set running = 0
            end

            * voltage injection
            if $loop_kind = 3
              alter vprobs acmag = 1
            else
              alter vprobe acmag = 1
            end
            ac dec 40 1e3 100e9
            if $loop_kind = 3
              let tv = -v(out) / v(fbs)
            else
              let tv = -v(x) / v(fb)
            end
            set voltage_plot = $curplot
            alter vprobe acmag = 0
            alter vprobs acmag = 0

            * current injection
            if $loop_kind = 3
              alter iprobs acmag = 1
            else
              alter iprobe acmag = 1
            end
            ac dec 40 1e3 100e9
            if $loop_kind = 3
              let i_fb = -i(vprobs)
            else
              let i_fb = -i(vprobe)
            end
            alter iprobe acmag = 0
            alter iprobs acmag = 0
            let i_node = 1 - i_fb
            let ti = i_node / i_fb
            let tv = {$voltage_plot}.tv
            let loop = (tv * ti - 1) / (tv + ti + 2)
            let mag_db = 20 * log10(abs(loop))
            let phase = cph(loop) * 180 / pi

            * every unity crossing counts, the worst sets the loop's margin
            set worst = 1e9
            set worst_ugf = none
            set crossed = 0
            set small_gain = 1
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
                if margin < $worst
                  set worst = "$&margin"
                  let ugf = real(cross_freq) / 1e9
                  set worst_ugf = "$&ugf"
                end
              end
              if mag_db[k] >= 0
                set small_gain = 0
              end
              let k = k + 1
            end

            if $loop_kind = 1
              if $crossed = 1
                set crossed_lna_port = 1
                if $worst < $pm_lna_port_deg
                  set pm_lna_port_deg = $worst
                  set ugf_lna_port_ghz = $worst_ugf
                end
              end
              if $small_gain = 0
                set small_lna_port = 0
              end
            end
            if $loop_kind = 2
              if $crossed = 1
                set crossed_lna_open = 1
                if $worst < $pm_lna_open_deg
                  set pm_lna_open_deg = $worst
                  set ugf_lna_open_ghz = $worst_ugf
                end
              end
              if $small_gain = 0
                set small_lna_open = 0
              end
            end
            if $loop_kind = 3
              if $crossed = 1
                set crossed_sub = 1
                if $worst < $pm_sub_deg
                  set pm_sub_deg = $worst
                  set ugf_sub_ghz = $worst_ugf
                end
              end
              if $small_gain = 0
                set small_sub = 0
              end
            end
            destroy all
          end
        end
      end
    end
  end
  end
end
alter rs = 50

if $running = 0
  echo "reference not running"
  quit 1
end

* Without a unity crossing the margin is undefined. Such a loop is judged
* stable only if its gain stays below unity over the whole sweep (positive
* gain margin at every phase), and its margin is printed as 180 degrees. A
* loop that neither crosses nor stays below unity prints nothing, so the
* row fails.
if $crossed_lna_port = 0 & $small_lna_port = 1
  set pm_lna_port_deg = 180
end
if $crossed_lna_open = 0 & $small_lna_open = 1
  set pm_lna_open_deg = 180
end
if $crossed_sub = 0 & $small_sub = 1
  set pm_sub_deg = 180
end
set defined = 1
if $pm_lna_port_deg > 999 | $pm_lna_open_deg > 999 | $pm_sub_deg > 999
  set defined = 0
end
if $defined = 1
  set pm_deg = $pm_lna_port_deg
  if $pm_lna_open_deg < $pm_deg
    set pm_deg = $pm_lna_open_deg
  end
  if $pm_sub_deg < $pm_deg
    set pm_deg = $pm_sub_deg
  end
  echo "pm_lna_port_deg = $pm_lna_port_deg"
  echo "pm_lna_open_deg = $pm_lna_open_deg"
  echo "pm_sub_deg = $pm_sub_deg"
  echo "pm_deg = $pm_deg"
  echo "ugf_lna_port_ghz = $ugf_lna_port_ghz"
  echo "ugf_lna_open_ghz = $ugf_lna_open_ghz"
  echo "ugf_sub_ghz = $ugf_sub_ghz"
else
  echo "a loop neither crosses unity nor stays below it"
end
.endc
.end
