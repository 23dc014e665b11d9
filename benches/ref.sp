goshrx reference line regulation, rejection on, band state 3
* ==========================================================================
* ref.sp   reference current against supply, bias line sensitivity
* ==========================================================================
.include cells/goshrx_top.spice
.include cells/mixer_load.spice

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

* rejection on, band state 3, codes 16/16
Vhi   hi 0 {vdd}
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
* reference and output devices
set dev_ref   = @n.xdut.xcore.xbias.xmp1.nsg13_lv_pmos[ids]
set dev_plna  = @n.xdut.xcore.xbias.xmolna.nsg13_lv_nmos[ids]
set dev_psub  = @n.xdut.xcore.xbias.xmosub.nsg13_lv_nmos[ids]
set dev_ph1   = @n.xdut.xcore.xbias.xmoh1b.nsg13_lv_nmos[ids]
set dev_nlna  = @n.xdut.xcore.xbias.xmolnap.nsg13_lv_pmos[ids]
set dev_nsub  = @n.xdut.xcore.xbias.xmosubp.nsg13_lv_pmos[ids]
set dev_nh1g  = @n.xdut.xcore.xbias.xmoh1gb.nsg13_lv_pmos[ids]
set dev_nn1   = @n.xdut.xcore.xbias.xmon1b.nsg13_lv_pmos[ids]
set dev_nh2   = @n.xdut.xcore.xbias.xmoh2b.nsg13_lv_pmos[ids]
set dev_nh2g  = @n.xdut.xcore.xbias.xmoh2gb.nsg13_lv_pmos[ids]

* every path from vdd or a consumer through the block, for its current
set block = ( $dev_ref
+ @n.xdut.xcore.xbias.xmp2.nsg13_lv_pmos[ids]
+ @n.xdut.xcore.xbias.xmp3.nsg13_lv_pmos[ids]
+ @n.xdut.xcore.xbias.xmsu.nsg13_lv_pmos[ids]
+ $dev_plna $dev_psub $dev_ph1
+ @n.xdut.xcore.xbias.xmosb1.nsg13_lv_nmos[ids]
+ @n.xdut.xcore.xbias.xmosb3.nsg13_lv_nmos[ids]
+ @n.xdut.xcore.xbias.xmoh11.nsg13_lv_nmos[ids]
+ @n.xdut.xcore.xbias.xmoh13.nsg13_lv_nmos[ids]
+ $dev_nlna $dev_nsub $dev_nh1g $dev_nn1 $dev_nh2 $dev_nh2g
+ @n.xdut.xcore.xbias.xmoh1g1.nsg13_lv_pmos[ids]
+ @n.xdut.xcore.xbias.xmoh1g3.nsg13_lv_pmos[ids]
+ @n.xdut.xcore.xbias.xmon1l.nsg13_lv_pmos[ids]
+ @n.xdut.xcore.xbias.xmon11.nsg13_lv_pmos[ids]
+ @n.xdut.xcore.xbias.xmon13.nsg13_lv_pmos[ids]
+ @n.xdut.xcore.xbias.xmoh21.nsg13_lv_pmos[ids]
+ @n.xdut.xcore.xbias.xmoh23.nsg13_lv_pmos[ids]
+ @n.xdut.xcore.xbias.xmoh2g1.nsg13_lv_pmos[ids]
+ @n.xdut.xcore.xbias.xmoh2g3.nsg13_lv_pmos[ids]
+ @n.xdut.xcore.xbias.xmoswb.nsg13_lv_pmos[ids]
+ @n.xdut.xcore.xbias.xmosw1.nsg13_lv_pmos[ids]
+ @n.xdut.xcore.xbias.xmosw3.nsg13_lv_pmos[ids] )
save vdd vsup xdut.xcore.ibn_lna xdut.xcore.ibp_lna $block

op
let ref_n = v(xdut.xcore.ibn_lna)
let ref_p = v(vdd) - v(xdut.xcore.ibp_lna)
if ref_n lt 0.25 or ref_p lt 0.25
  echo "reference not running"
  quit 1
end
let iref_op = abs($dev_ref)
set iref_nom = "$&iref_op"
let block_a = 0
foreach dev $block
  let block_a = block_a + abs($dev)
end
set block_ua = "$&block_a"

* sweep down from the top, so that every point starts from a running loop
* Index 0 is 1.32 V, 24 is 1.08 V and 72 is 0.60 V.
dc Vsup 1.32 0.60 -0.01
let iref = abs($dev_ref)
if length(iref) lt 73
  echo "reference sweep incomplete"
  quit 1
end
let span = iref[0,24]
let line_pct = 100 * (vecmax(span) - vecmin(span)) / $iref_nom
let iref_ua = $iref_nom * 1e6

* spare supply below 1.08 V: lowest point down to which the reference
* sensitivity stays at or below 0.3 /V
let knee = 24
let k = 24
while k lt 72
  let slope = (iref[k] - iref[k + 1]) / iref[k] / 0.01
  if slope gt 0.3
    break
  end
  let k = k + 1
  let knee = k
end
let headroom_v = 1.08 - v(vsup)[knee]

* line sensitivity between 1.30 and 1.32 V
let i_plna = abs($dev_plna)
let i_psub = abs($dev_psub)
let i_ph1 = abs($dev_ph1)
let i_nlna = abs($dev_nlna)
let i_nsub = abs($dev_nsub)
let i_nh1g = abs($dev_nh1g)
let i_nn1 = abs($dev_nn1)
let i_nh2 = abs($dev_nh2)
let i_nh2g = abs($dev_nh2g)
let sens_ibp_lna  = (i_plna[0] - i_plna[2]) / i_plna[0] / 0.02
let sens_ibp_sub  = (i_psub[0] - i_psub[2]) / i_psub[0] / 0.02
let sens_ibp_h1   = (i_ph1[0]  - i_ph1[2])  / i_ph1[0]  / 0.02
let sens_ibn_lna  = (i_nlna[0] - i_nlna[2]) / i_nlna[0] / 0.02
let sens_ibn_sub  = (i_nsub[0] - i_nsub[2]) / i_nsub[0] / 0.02
let sens_ibn_h1g  = (i_nh1g[0] - i_nh1g[2]) / i_nh1g[0] / 0.02
let sens_ibn_n1   = (i_nn1[0]  - i_nn1[2])  / i_nn1[0]  / 0.02
let sens_ibn_h2   = (i_nh2[0]  - i_nh2[2])  / i_nh2[0]  / 0.02
let sens_ibn_h2g  = (i_nh2g[0] - i_nh2g[2]) / i_nh2g[0] / 0.02

echo "line_pct = $&line_pct"
echo "iref_ua = $&iref_ua"
let bias_ua = $block_ua * 1e6
echo "bias_ua = $&bias_ua"
echo "headroom_v = $&headroom_v"
echo "sens_ibp_lna = $&sens_ibp_lna"
echo "sens_ibp_sub = $&sens_ibp_sub"
echo "sens_ibp_h1 = $&sens_ibp_h1"
echo "sens_ibn_lna = $&sens_ibn_lna"
echo "sens_ibn_sub = $&sens_ibn_sub"
echo "sens_ibn_h1g = $&sens_ibn_h1g"
echo "sens_ibn_n1 = $&sens_ibn_n1"
echo "sens_ibn_h2 = $&sens_ibn_h2"
echo "sens_ibn_h2g = $&sens_ibn_h2g"
.endc
.end
