* ==========================================================================
* goshrx_hpf2.spice   H2 high-pass stage and swap sink
* ==========================================================================
.subckt goshrx_hpf2 n1 out h2_b0 h2_b1 h2_b2 h2_b3 h2_b4 vdd vss ibn_h2 ibn_h2g ibn_swap
+ bl1 bl2 bl3

* gate coupling and bias
XCC2     n1       g2       cap_cmim w=33.7u l=33.7u                             $ 1.7 pF
XMGA     ibn_h2g  ibn_h2g  vss      vss      sg13_lv_nmos w=4u l=1u ng=2        $ gm/ID 15, pin near 0.5 V
XMGB     pr2      ibn_h2g  vss      vss      sg13_lv_nmos w=4u l=1u ng=2        $ copies the line into the PMOS pair
XMGC     pr2      pr2      vdd      vdd      sg13_lv_pmos w=8u l=1u ng=2        $ gm/ID 15
XMGD     gt2      pr2      vdd      vdd      sg13_lv_pmos w=8u l=1u ng=2        $ feeds the replica stack from vdd
XMGR     gt2      gt2      gr2      vss      sg13_lv_nmos w=2.60u l=0.13u ng=1  $ H2 replica at 1/40
XMGL     gr2      gr2      vss      vss      sg13_lv_nmos w=20u l=1u ng=4       $ gm/ID 18, S2 near 0.28 V
XRG2     gt2      g2       vss      rhigh w=1u l=22u                            $ 30 kohm, 3 MHz with XCC2

* H2
XMH2     out      g2       s2       vss      sg13_lv_nmos w=104u l=0.13u ng=26  $ gm/ID 14, 12 mS at 0.89 mA, 2.0 mA in state 3

* H2 sink, mirror of ibn_h2
XMD1     ibn_h2   ibn_h2   d1       vss      sg13_lv_nmos w=3.9u l=0.25u ng=1   $ 1/40 of XMO1
XRD1     d1       vss      vss      rppd w=2u l=15.12u                          $ 2 kohm, 40 times XRO1
XRF1     ibn_h2   ng2      vss      rppd w=1u l=77u                             $ 20 kohm gate filter
XCF1     ng2      vss      cap_cmim w=40u l=40u                                 $ 2.4 pF, 3 MHz
XMO1     s2       ng2      o1       vss      sg13_lv_nmos w=156u l=0.25u ng=13  $ gm/ID 14, 0.89 to 2.0 mA
XRO1     o1       vss      vss      rppd w=10u l=1.65u                          $ 50 ohm, lifts ro and cuts noise

* C2 array
XC2F     s2       vss      cap_cmim w=12.3u l=12.3u                             $ 227 fF offset for the step budget
* bit 0, 1 unit
XC2_0_0  s2       a2_0_0   cap_cmim w=6.71u l=6.71u                             $ unit 68 fF
XS2_0_0  a2_0_0   h2_b0    vss      vss      sg13_lv_nmos w=10u l=0.13u ng=4    $ 66 ohm, R_on C 4.5 ps
* bit 1, 2 units
XC2_1_0  s2       a2_1_0   cap_cmim w=6.71u l=6.71u
XS2_1_0  a2_1_0   h2_b1    vss      vss      sg13_lv_nmos w=10u l=0.13u ng=4
XC2_1_1  s2       a2_1_1   cap_cmim w=6.71u l=6.71u
XS2_1_1  a2_1_1   h2_b1    vss      vss      sg13_lv_nmos w=10u l=0.13u ng=4
* bit 2, 4 units
XC2_2_0  s2       a2_2_0   cap_cmim w=6.71u l=6.71u
XS2_2_0  a2_2_0   h2_b2    vss      vss      sg13_lv_nmos w=10u l=0.13u ng=4
XC2_2_1  s2       a2_2_1   cap_cmim w=6.71u l=6.71u
XS2_2_1  a2_2_1   h2_b2    vss      vss      sg13_lv_nmos w=10u l=0.13u ng=4
XC2_2_2  s2       a2_2_2   cap_cmim w=6.71u l=6.71u
XS2_2_2  a2_2_2   h2_b2    vss      vss      sg13_lv_nmos w=10u l=0.13u ng=4
XC2_2_3  s2       a2_2_3   cap_cmim w=6.71u l=6.71u
XS2_2_3  a2_2_3   h2_b2    vss      vss      sg13_lv_nmos w=10u l=0.13u ng=4
* bit 3, 8 units
XC2_3_0  s2       a2_3_0   cap_cmim w=6.71u l=6.71u
XS2_3_0  a2_3_0   h2_b3    vss      vss      sg13_lv_nmos w=10u l=0.13u ng=4
XC2_3_1  s2       a2_3_1   cap_cmim w=6.71u l=6.71u
XS2_3_1  a2_3_1   h2_b3    vss      vss      sg13_lv_nmos w=10u l=0.13u ng=4
XC2_3_2  s2       a2_3_2   cap_cmim w=6.71u l=6.71u
XS2_3_2  a2_3_2   h2_b3    vss      vss      sg13_lv_nmos w=10u l=0.13u ng=4
XC2_3_3  s2       a2_3_3   cap_cmim w=6.71u l=6.71u
XS2_3_3  a2_3_3   h2_b3    vss      vss      sg13_lv_nmos w=10u l=0.13u ng=4
XC2_3_4  s2       a2_3_4   cap_cmim w=6.71u l=6.71u
XS2_3_4  a2_3_4   h2_b3    vss      vss      sg13_lv_nmos w=10u l=0.13u ng=4
XC2_3_5  s2       a2_3_5   cap_cmim w=6.71u l=6.71u
XS2_3_5  a2_3_5   h2_b3    vss      vss      sg13_lv_nmos w=10u l=0.13u ng=4
XC2_3_6  s2       a2_3_6   cap_cmim w=6.71u l=6.71u
XS2_3_6  a2_3_6   h2_b3    vss      vss      sg13_lv_nmos w=10u l=0.13u ng=4
XC2_3_7  s2       a2_3_7   cap_cmim w=6.71u l=6.71u
XS2_3_7  a2_3_7   h2_b3    vss      vss      sg13_lv_nmos w=10u l=0.13u ng=4
* bit 4, 16 units
XC2_4_0  s2       a2_4_0   cap_cmim w=6.71u l=6.71u
XS2_4_0  a2_4_0   h2_b4    vss      vss      sg13_lv_nmos w=10u l=0.13u ng=4
XC2_4_1  s2       a2_4_1   cap_cmim w=6.71u l=6.71u
XS2_4_1  a2_4_1   h2_b4    vss      vss      sg13_lv_nmos w=10u l=0.13u ng=4
XC2_4_2  s2       a2_4_2   cap_cmim w=6.71u l=6.71u
XS2_4_2  a2_4_2   h2_b4    vss      vss      sg13_lv_nmos w=10u l=0.13u ng=4
XC2_4_3  s2       a2_4_3   cap_cmim w=6.71u l=6.71u
XS2_4_3  a2_4_3   h2_b4    vss      vss      sg13_lv_nmos w=10u l=0.13u ng=4
XC2_4_4  s2       a2_4_4   cap_cmim w=6.71u l=6.71u
XS2_4_4  a2_4_4   h2_b4    vss      vss      sg13_lv_nmos w=10u l=0.13u ng=4
XC2_4_5  s2       a2_4_5   cap_cmim w=6.71u l=6.71u
XS2_4_5  a2_4_5   h2_b4    vss      vss      sg13_lv_nmos w=10u l=0.13u ng=4
XC2_4_6  s2       a2_4_6   cap_cmim w=6.71u l=6.71u
XS2_4_6  a2_4_6   h2_b4    vss      vss      sg13_lv_nmos w=10u l=0.13u ng=4
XC2_4_7  s2       a2_4_7   cap_cmim w=6.71u l=6.71u
XS2_4_7  a2_4_7   h2_b4    vss      vss      sg13_lv_nmos w=10u l=0.13u ng=4
XC2_4_8  s2       a2_4_8   cap_cmim w=6.71u l=6.71u
XS2_4_8  a2_4_8   h2_b4    vss      vss      sg13_lv_nmos w=10u l=0.13u ng=4
XC2_4_9  s2       a2_4_9   cap_cmim w=6.71u l=6.71u
XS2_4_9  a2_4_9   h2_b4    vss      vss      sg13_lv_nmos w=10u l=0.13u ng=4
XC2_4_10 s2       a2_4_10  cap_cmim w=6.71u l=6.71u
XS2_4_10 a2_4_10  h2_b4    vss      vss      sg13_lv_nmos w=10u l=0.13u ng=4
XC2_4_11 s2       a2_4_11  cap_cmim w=6.71u l=6.71u
XS2_4_11 a2_4_11  h2_b4    vss      vss      sg13_lv_nmos w=10u l=0.13u ng=4
XC2_4_12 s2       a2_4_12  cap_cmim w=6.71u l=6.71u
XS2_4_12 a2_4_12  h2_b4    vss      vss      sg13_lv_nmos w=10u l=0.13u ng=4
XC2_4_13 s2       a2_4_13  cap_cmim w=6.71u l=6.71u
XS2_4_13 a2_4_13  h2_b4    vss      vss      sg13_lv_nmos w=10u l=0.13u ng=4
XC2_4_14 s2       a2_4_14  cap_cmim w=6.71u l=6.71u
XS2_4_14 a2_4_14  h2_b4    vss      vss      sg13_lv_nmos w=10u l=0.13u ng=4
XC2_4_15 s2       a2_4_15  cap_cmim w=6.71u l=6.71u
XS2_4_15 a2_4_15  h2_b4    vss      vss      sg13_lv_nmos w=10u l=0.13u ng=4

* band-state capacitance at S2, in C2 units, closed below a state
* 2 units below state 1, 4 below state 2, 5 below state 3
XC2BL1_0  s2       q2bl1_0   cap_cmim w=6.71u l=6.71u
XS2BL1_0  q2bl1_0   bl1      vss      vss      sg13_lv_nmos w=10u l=0.13u ng=4
XC2BL1_1  s2       q2bl1_1   cap_cmim w=6.71u l=6.71u
XS2BL1_1  q2bl1_1   bl1      vss      vss      sg13_lv_nmos w=10u l=0.13u ng=4
XC2BL2_0  s2       q2bl2_0   cap_cmim w=6.71u l=6.71u
XS2BL2_0  q2bl2_0   bl2      vss      vss      sg13_lv_nmos w=10u l=0.13u ng=4
XC2BL2_1  s2       q2bl2_1   cap_cmim w=6.71u l=6.71u
XS2BL2_1  q2bl2_1   bl2      vss      vss      sg13_lv_nmos w=10u l=0.13u ng=4
XC2BL2_2  s2       q2bl2_2   cap_cmim w=6.71u l=6.71u
XS2BL2_2  q2bl2_2   bl2      vss      vss      sg13_lv_nmos w=10u l=0.13u ng=4
XC2BL2_3  s2       q2bl2_3   cap_cmim w=6.71u l=6.71u
XS2BL2_3  q2bl2_3   bl2      vss      vss      sg13_lv_nmos w=10u l=0.13u ng=4
XC2BL3_0  s2       q2bl3_0   cap_cmim w=6.71u l=6.71u
XS2BL3_0  q2bl3_0   bl3      vss      vss      sg13_lv_nmos w=10u l=0.13u ng=4
XC2BL3_1  s2       q2bl3_1   cap_cmim w=6.71u l=6.71u
XS2BL3_1  q2bl3_1   bl3      vss      vss      sg13_lv_nmos w=10u l=0.13u ng=4
XC2BL3_2  s2       q2bl3_2   cap_cmim w=6.71u l=6.71u
XS2BL3_2  q2bl3_2   bl3      vss      vss      sg13_lv_nmos w=10u l=0.13u ng=4
XC2BL3_3  s2       q2bl3_3   cap_cmim w=6.71u l=6.71u
XS2BL3_3  q2bl3_3   bl3      vss      vss      sg13_lv_nmos w=10u l=0.13u ng=4
XC2BL3_4  s2       q2bl3_4   cap_cmim w=6.71u l=6.71u
XS2BL3_4  q2bl3_4   bl3      vss      vss      sg13_lv_nmos w=10u l=0.13u ng=4

* swap sink, mirror of ibn_swap matched to the H2 sink
XMD2     ibn_swap ibn_swap d2       vss      sg13_lv_nmos w=3.9u l=0.25u ng=1   $ as XMD1
XRD2     d2       vss      vss      rppd w=2u l=15.12u                          $ as XRD1
XRF2     ibn_swap ng3      vss      rppd w=1u l=77u                             $ 20 kohm gate filter
XCF2     ng3      vss      cap_cmim w=40u l=40u                                 $ 2.4 pF, 3 MHz
XMO2     out      ng3      o2       vss      sg13_lv_nmos w=156u l=0.25u ng=13  $ takes H2's 0.89 mA with rejection off
XRO2     o2       vss      vss      rppd w=10u l=1.65u                          $ as XRO1
.ends goshrx_hpf2
