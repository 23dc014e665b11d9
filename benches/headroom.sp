goshrx saturation margins of every device under OUT in every band state
* ==========================================================================
* headroom.sp   saturation margins of the output stack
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
* Margin is |vds| less |vdss| (PSP). H2, its sink and the gate feed XMGD
* are judged with rejection on, the swap sink with rejection off, and the
* SUB pair in both modes.
set high = "$&vdd_level"
let w_sub_nmos = 10
let w_sub_pmos = 10
let w_h2 = 10
let w_h2_sink = 10
let w_swap_sink = 10
let w_h2_feed = 10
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
    let m_sub_nmos = abs(@n.xdut.xcore.xsub.xmn.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcore.xsub.xmn.nsg13_lv_nmos[vdss])
    let m_sub_pmos = abs(@n.xdut.xcore.xsub.xmp.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcore.xsub.xmp.nsg13_lv_pmos[vdss])
    let m_h2 = abs(@n.xdut.xcore.xhpf2.xmh2.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcore.xhpf2.xmh2.nsg13_lv_nmos[vdss])
    let m_h2_sink = abs(@n.xdut.xcore.xhpf2.xmo1.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcore.xhpf2.xmo1.nsg13_lv_nmos[vdss])
    let m_h2_feed = abs(@n.xdut.xcore.xhpf2.xmgd.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcore.xhpf2.xmgd.nsg13_lv_pmos[vdss])
    let v_out = v(out)
    let v_s2 = v(xdut.xcore.xhpf2.s2)
    let v_g2 = v(xdut.xcore.xhpf2.g2)
    echo "out_s$&state = $&v_out"
    echo "s2_s$&state = $&v_s2"
    echo "g2_s$&state = $&v_g2"
    echo "state $&state on: sub_nmos $&m_sub_nmos sub_pmos $&m_sub_pmos h2 $&m_h2 h2_sink $&m_h2_sink h2_feed $&m_h2_feed"
    let w_sub_nmos = min(w_sub_nmos, m_sub_nmos)
    let w_sub_pmos = min(w_sub_pmos, m_sub_pmos)
    let w_h2 = min(w_h2, m_h2)
    let w_h2_sink = min(w_h2_sink, m_h2_sink)
    let w_h2_feed = min(w_h2_feed, m_h2_feed)

    * rejection off
    alter ven dc = 0
    op
    let m_sub_nmos = abs(@n.xdut.xcore.xsub.xmn.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcore.xsub.xmn.nsg13_lv_nmos[vdss])
    let m_sub_pmos = abs(@n.xdut.xcore.xsub.xmp.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcore.xsub.xmp.nsg13_lv_pmos[vdss])
    let m_swap_sink = abs(@n.xdut.xcore.xhpf2.xmo2.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcore.xhpf2.xmo2.nsg13_lv_nmos[vdss])
    let v_out = v(out)
    echo "out_off_s$&state = $&v_out"
    echo "state $&state off: sub_nmos $&m_sub_nmos sub_pmos $&m_sub_pmos swap_sink $&m_swap_sink"
    let w_sub_nmos = min(w_sub_nmos, m_sub_nmos)
    let w_sub_pmos = min(w_sub_pmos, m_sub_pmos)
    let w_swap_sink = min(w_swap_sink, m_swap_sink)
    let state = state + 1
  end
end

* worst of each device over the states, and of all
echo "margin_sub_nmos_v = $&w_sub_nmos"
echo "margin_sub_pmos_v = $&w_sub_pmos"
echo "margin_h2_v = $&w_h2"
echo "margin_h2_sink_v = $&w_h2_sink"
echo "margin_swap_sink_v = $&w_swap_sink"
echo "margin_h2_feed_v = $&w_h2_feed"
let worst = min(w_sub_nmos, w_sub_pmos)
let worst = min(worst, w_h2)
let worst = min(worst, w_h2_sink)
let worst = min(worst, w_swap_sink)
let worst = min(worst, w_h2_feed)
echo "output_headroom_v = $&worst"
.endc
.end
