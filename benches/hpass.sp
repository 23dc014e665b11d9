goshrx H1 high-pass transconductance, block level
* ==========================================================================
* hpass.sp   H1 transconductance lead into a held N1
* ==========================================================================
* H1 alone in band state 3 with its bias lines from bench sources and N1
* held at its DC level, so that the current into N1 is the stage's own
* transconductance. Its lead at 1.5 GHz shows the source capacitance
* degenerating H1, which a filter at the source node removes.

Vdd   vdd  0  {vdd}
Vx    x    0  dc 0.6 ac 1
Ibp   ibp_h1 0   50u
Ibg   vdd  ibn_h1g 35u
Ibn   vdd  ibn_n1  44u
Vn1   n1   0  0.30

* code 8, the middle of the array
Vb0   h1_b0 0 0
Vb1   h1_b1 0 0
Vb2   h1_b2 0 0
Vb3   h1_b3 0 {vdd}
Vb4   h1_b4 0 0

* band state 3: the band-state units switched off, both legs of R1 switched in
Vbl1  bl1   0 0
Vbl2  bl2   0 0
Vbl3  bl3   0 0
Vbh1  bh1   0 {vdd}
Vbh3  bh3   0 {vdd}

X1    x n1 h1_b0 h1_b1 h1_b2 h1_b3 h1_b4 vdd 0 ibp_h1 ibn_h1g ibn_n1 bl1 bl2 bl3 bh1 bh3 goshrx_hpf1

.control
save vn1#branch x
op
ac lin 3 0.5e9 1.5e9
let y = -i(vn1) / v(x)
let lead = cph(y) * 180 / pi
let gm_ms = abs(y) * 1000
let slope = abs(y[2]) / abs(y[0])
let lead_1g5 = lead[2]
let gm_1g5 = gm_ms[2]
if gm_1g5 gt 0.5
  echo "h1_lead_deg = $&lead_1g5"
  echo "h1_gm_1g5_ms = $&gm_1g5"
  echo "h1_slope = $&slope"
else
  echo "H1 carries no signal current"
end
.endc
.end
