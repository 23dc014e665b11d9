goshrx bias lines in every band state
* ==========================================================================
* states.sp   H bias lines against the band state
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
+     h2_b0 h2_b1 h2_b2 h2_b3 h2_b4 goshrx_top
Xload out  mix 0 mixer_load

* control levels, codes 16/16
Ven    en    0 {vdd}
Vband0 band0 0 0
Vband1 band1 0 0
Vlo    lo    0 0
Vhi    hi    0 {vdd}
Ren    en    hr_en    1k
Rband0 band0 hr_band0 1k
Rband1 band1 hr_band1 1k
R1b0   lo    h1_b0    1k
R1b1   lo    h1_b1    1k
R1b2   lo    h1_b2    1k
R1b3   lo    h1_b3    1k
R1b4   hi    h1_b4    1k
R2b0   lo    h2_b0    1k
R2b1   lo    h2_b1    1k
R2b2   lo    h2_b2    1k
R2b3   lo    h2_b3    1k
R2b4   hi    h2_b4    1k

.control
* output groups of each line, in the bias block
set h1 = ( @n.xdut.xcore.xbias.xmoh1b.nsg13_lv_nmos[ids] @n.xdut.xcore.xbias.xmoh11.nsg13_lv_nmos[ids]
+ @n.xdut.xcore.xbias.xmoh13.nsg13_lv_nmos[ids] )
set n1 = ( @n.xdut.xcore.xbias.xmon1b.nsg13_lv_pmos[ids] @n.xdut.xcore.xbias.xmon1l.nsg13_lv_pmos[ids]
+ @n.xdut.xcore.xbias.xmon11.nsg13_lv_pmos[ids] @n.xdut.xcore.xbias.xmon13.nsg13_lv_pmos[ids] )
set h2 = ( @n.xdut.xcore.xbias.xmoh2b.nsg13_lv_pmos[ids] @n.xdut.xcore.xbias.xmoh21.nsg13_lv_pmos[ids]
+ @n.xdut.xcore.xbias.xmoh23.nsg13_lv_pmos[ids] )
set sub = ( @n.xdut.xcore.xbias.xmosub.nsg13_lv_nmos[ids] @n.xdut.xcore.xbias.xmosb1.nsg13_lv_nmos[ids]
+ @n.xdut.xcore.xbias.xmosb3.nsg13_lv_nmos[ids] )
set swap = ( @n.xdut.xcore.xbias.xmoswb.nsg13_lv_pmos[ids] @n.xdut.xcore.xbias.xmosw1.nsg13_lv_pmos[ids]
+ @n.xdut.xcore.xbias.xmosw3.nsg13_lv_pmos[ids] )
set unit = @n.xdut.xcore.xbias.xmolna.nsg13_lv_nmos[ids]
save vdd xdut.xcore.ibn_lna xdut.xcore.ibp_lna $unit $h1 $n1 $h2 $sub $swap

* line currents of each state in units of the LNA line's quarter, which
* no state switches, from the band-state table
* h1: H1 source, n1: N1 sink, h2: H2 sink and swap, sub: SUB header
* They sit in the const plot, which every analysis's plot can read.
setplot const
compose want_h1  values 6 6 8 13
compose want_n1  values 7.02 4.5 7.13 11.64
compose want_h2  values 5 5 8.75 12.85
compose want_sub values 4.4 4.4 5.93 7.57

set high = "$&vdd_level"
set err = 0
let state = 0
foreach b1 0 $high
  foreach b0 0 $high
    alter vband0 dc = $b0
    alter vband1 dc = $b1

    * rejection on
    alter ven dc = $high
    op
    if v(xdut.xcore.ibn_lna) < 0.25 | v(vdd) - v(xdut.xcore.ibp_lna) < 0.25
      echo "reference not running"
      quit 1
    end
    let i_h1 = 0
    foreach dev $h1
      let i_h1 = i_h1 + abs($dev)
    end
    let i_n1 = 0
    foreach dev $n1
      let i_n1 = i_n1 + abs($dev)
    end
    let i_h2 = 0
    foreach dev $h2
      let i_h2 = i_h2 + abs($dev)
    end
    let i_sub = 0
    foreach dev $sub
      let i_sub = i_sub + abs($dev)
    end
    let unit = abs($unit) / 4
    let e_h1 = 100 * abs(i_h1 / (unit * want_h1[$&state]) - 1)
    let e_n1 = 100 * abs(i_n1 / (unit * want_n1[$&state]) - 1)
    let e_h2 = 100 * abs(i_h2 / (unit * want_h2[$&state]) - 1)
    let e_sub = 100 * abs(i_sub / (unit * want_sub[$&state]) - 1)
    set e_h1 = "$&e_h1"
    set e_n1 = "$&e_n1"
    set e_h2 = "$&e_h2"
    set e_sub = "$&e_sub"
    set unit_a = "$&unit"

    * rejection off, the swap sink takes H2's line
    alter ven dc = 0
    op
    let i_swap = 0
    foreach dev $swap
      let i_swap = i_swap + abs($dev)
    end
    let e_swap = 100 * abs(i_swap / ($unit_a * want_h2[$&state]) - 1)
    let worst = e_swap
    foreach part $e_h1 $e_n1 $e_h2 $e_sub
      if $part > worst
        let worst = $part
      end
    end
    echo "state $&state: h1 $e_h1 n1 $e_n1 h2 $e_h2 sub $e_sub swap $&e_swap %"
    if worst > $err
      set err = "$&worst"
    end
    let state = state + 1
  end
end
echo "line_err_pct = $err"
.endc
.end
