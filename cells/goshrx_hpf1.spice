* ==========================================================================
* goshrx_hpf1.spice   H1 high-pass stage and N1 network
* ==========================================================================
.subckt goshrx_hpf1 x n1 h1_b0 h1_b1 h1_b2 h1_b3 h1_b4 vdd vss ibp_h1 ibn_h1g ibn_n1
+ bl1 bl2 bl3 bh1 bh3

* gate coupling and bias
XCC1     x        g1       cap_cmim w=61.1u l=61.1u                             $ 5.6 pF, 1 % divider loss with Cgs
XMGB     ibn_h1g  ibn_h1g  gb1      vss      sg13_lv_nmos w=4u l=1u ng=2        $ gm/ID 15, pin 0.5 to 0.65 V
XRGB     gb1      vss      vss      rppd w=2u l=27.42u                          $ 3.6 kohm, gate 90 to 180 mV with the line
XRG1     gb1      g1       vss      rhigh w=1u l=22u                            $ 30 kohm, 1 MHz with XCC1

* H1
XMH1     n1       g1       s1       s1       sg13_lv_pmos w=100u l=0.13u ng=20  $ gm/ID 10, 9 mS at 0.88 mA, low band

* H1 source, mirror of ibp_h1
* Both bulks are on vdd, so that the pair shares one well. The source drops
* are equal by design (about 28 mV at 0.88 mA), and so is the body effect.
XMD1     ibp_h1   ibp_h1   d1       vdd      sg13_lv_pmos w=6.86u l=0.25u ng=1  $ 1/44 of XMO1, one finger of its row
XRD1     vdd      d1       vss      rppd w=2u l=10.61u                          $ 1.41 kohm, 44 times XRO1
XRF1     ibp_h1   pg1      vss      rppd w=1u l=77u                             $ 20 kohm gate filter
XCF1     pg1      vdd      cap_cmim w=40u l=40u                                 $ 2.4 pF, 3 MHz
XMO1     s1       pg1      o1       vdd      sg13_lv_pmos w=301.84u l=0.25u ng=44 $ gm/ID 12, 0.88 mA, L for matching, 44 fingers of XMD1
XRO1     vdd      o1       vss      rppd w=20u l=2.19u                          $ 32 ohm, lifts ro and cuts noise
* dummies of the XMO1 row, gates on vdd
XDUM1_0  o1       vdd      o1       vdd      sg13_lv_pmos w=13.72u l=0.25u ng=2 $ row ends
XDUM1_1  d1       vdd      o1       vdd      sg13_lv_pmos w=6.86u l=0.25u ng=1  $ parts d1 from o1
XDUM1_2  ibp_h1   vdd      o1       vdd      sg13_lv_pmos w=6.86u l=0.25u ng=1  $ parts ibp_h1 from o1

* C1 array
* bit 0, 1 unit
XC1_0_0  s1       a1_0_0   cap_cmim w=6.27u l=6.27u                             $ unit 59 fF
XS1_0_0  a1_0_0   h1_b0    vss      vss      sg13_lv_nmos w=8u l=0.13u ng=4     $ 82 ohm, R_on C 4.9 ps
* bit 1, 2 units
XC1_1_0  s1       a1_1_0   cap_cmim w=6.27u l=6.27u
XS1_1_0  a1_1_0   h1_b1    vss      vss      sg13_lv_nmos w=8u l=0.13u ng=4
XC1_1_1  s1       a1_1_1   cap_cmim w=6.27u l=6.27u
XS1_1_1  a1_1_1   h1_b1    vss      vss      sg13_lv_nmos w=8u l=0.13u ng=4
* bit 2, 4 units
XC1_2_0  s1       a1_2_0   cap_cmim w=6.27u l=6.27u
XS1_2_0  a1_2_0   h1_b2    vss      vss      sg13_lv_nmos w=8u l=0.13u ng=4
XC1_2_1  s1       a1_2_1   cap_cmim w=6.27u l=6.27u
XS1_2_1  a1_2_1   h1_b2    vss      vss      sg13_lv_nmos w=8u l=0.13u ng=4
XC1_2_2  s1       a1_2_2   cap_cmim w=6.27u l=6.27u
XS1_2_2  a1_2_2   h1_b2    vss      vss      sg13_lv_nmos w=8u l=0.13u ng=4
XC1_2_3  s1       a1_2_3   cap_cmim w=6.27u l=6.27u
XS1_2_3  a1_2_3   h1_b2    vss      vss      sg13_lv_nmos w=8u l=0.13u ng=4
* bit 3, 8 units
XC1_3_0  s1       a1_3_0   cap_cmim w=6.27u l=6.27u
XS1_3_0  a1_3_0   h1_b3    vss      vss      sg13_lv_nmos w=8u l=0.13u ng=4
XC1_3_1  s1       a1_3_1   cap_cmim w=6.27u l=6.27u
XS1_3_1  a1_3_1   h1_b3    vss      vss      sg13_lv_nmos w=8u l=0.13u ng=4
XC1_3_2  s1       a1_3_2   cap_cmim w=6.27u l=6.27u
XS1_3_2  a1_3_2   h1_b3    vss      vss      sg13_lv_nmos w=8u l=0.13u ng=4
XC1_3_3  s1       a1_3_3   cap_cmim w=6.27u l=6.27u
XS1_3_3  a1_3_3   h1_b3    vss      vss      sg13_lv_nmos w=8u l=0.13u ng=4
XC1_3_4  s1       a1_3_4   cap_cmim w=6.27u l=6.27u
XS1_3_4  a1_3_4   h1_b3    vss      vss      sg13_lv_nmos w=8u l=0.13u ng=4
XC1_3_5  s1       a1_3_5   cap_cmim w=6.27u l=6.27u
XS1_3_5  a1_3_5   h1_b3    vss      vss      sg13_lv_nmos w=8u l=0.13u ng=4
XC1_3_6  s1       a1_3_6   cap_cmim w=6.27u l=6.27u
XS1_3_6  a1_3_6   h1_b3    vss      vss      sg13_lv_nmos w=8u l=0.13u ng=4
XC1_3_7  s1       a1_3_7   cap_cmim w=6.27u l=6.27u
XS1_3_7  a1_3_7   h1_b3    vss      vss      sg13_lv_nmos w=8u l=0.13u ng=4
* bit 4, 16 units
XC1_4_0  s1       a1_4_0   cap_cmim w=6.27u l=6.27u
XS1_4_0  a1_4_0   h1_b4    vss      vss      sg13_lv_nmos w=8u l=0.13u ng=4
XC1_4_1  s1       a1_4_1   cap_cmim w=6.27u l=6.27u
XS1_4_1  a1_4_1   h1_b4    vss      vss      sg13_lv_nmos w=8u l=0.13u ng=4
XC1_4_2  s1       a1_4_2   cap_cmim w=6.27u l=6.27u
XS1_4_2  a1_4_2   h1_b4    vss      vss      sg13_lv_nmos w=8u l=0.13u ng=4
XC1_4_3  s1       a1_4_3   cap_cmim w=6.27u l=6.27u
XS1_4_3  a1_4_3   h1_b4    vss      vss      sg13_lv_nmos w=8u l=0.13u ng=4
XC1_4_4  s1       a1_4_4   cap_cmim w=6.27u l=6.27u
XS1_4_4  a1_4_4   h1_b4    vss      vss      sg13_lv_nmos w=8u l=0.13u ng=4
XC1_4_5  s1       a1_4_5   cap_cmim w=6.27u l=6.27u
XS1_4_5  a1_4_5   h1_b4    vss      vss      sg13_lv_nmos w=8u l=0.13u ng=4
XC1_4_6  s1       a1_4_6   cap_cmim w=6.27u l=6.27u
XS1_4_6  a1_4_6   h1_b4    vss      vss      sg13_lv_nmos w=8u l=0.13u ng=4
XC1_4_7  s1       a1_4_7   cap_cmim w=6.27u l=6.27u
XS1_4_7  a1_4_7   h1_b4    vss      vss      sg13_lv_nmos w=8u l=0.13u ng=4
XC1_4_8  s1       a1_4_8   cap_cmim w=6.27u l=6.27u
XS1_4_8  a1_4_8   h1_b4    vss      vss      sg13_lv_nmos w=8u l=0.13u ng=4
XC1_4_9  s1       a1_4_9   cap_cmim w=6.27u l=6.27u
XS1_4_9  a1_4_9   h1_b4    vss      vss      sg13_lv_nmos w=8u l=0.13u ng=4
XC1_4_10 s1       a1_4_10  cap_cmim w=6.27u l=6.27u
XS1_4_10 a1_4_10  h1_b4    vss      vss      sg13_lv_nmos w=8u l=0.13u ng=4
XC1_4_11 s1       a1_4_11  cap_cmim w=6.27u l=6.27u
XS1_4_11 a1_4_11  h1_b4    vss      vss      sg13_lv_nmos w=8u l=0.13u ng=4
XC1_4_12 s1       a1_4_12  cap_cmim w=6.27u l=6.27u
XS1_4_12 a1_4_12  h1_b4    vss      vss      sg13_lv_nmos w=8u l=0.13u ng=4
XC1_4_13 s1       a1_4_13  cap_cmim w=6.27u l=6.27u
XS1_4_13 a1_4_13  h1_b4    vss      vss      sg13_lv_nmos w=8u l=0.13u ng=4
XC1_4_14 s1       a1_4_14  cap_cmim w=6.27u l=6.27u
XS1_4_14 a1_4_14  h1_b4    vss      vss      sg13_lv_nmos w=8u l=0.13u ng=4
XC1_4_15 s1       a1_4_15  cap_cmim w=6.27u l=6.27u
XS1_4_15 a1_4_15  h1_b4    vss      vss      sg13_lv_nmos w=8u l=0.13u ng=4

* band-state capacitance at S1, in C1 units, closed below a state
* 4 units below state 1, 7 below state 2, 6 below state 3
XC1BL1_0  s1       q1bl1_0   cap_cmim w=6.27u l=6.27u
XS1BL1_0  q1bl1_0   bl1      vss      vss      sg13_lv_nmos w=8u l=0.13u ng=4
XC1BL1_1  s1       q1bl1_1   cap_cmim w=6.27u l=6.27u
XS1BL1_1  q1bl1_1   bl1      vss      vss      sg13_lv_nmos w=8u l=0.13u ng=4
XC1BL1_2  s1       q1bl1_2   cap_cmim w=6.27u l=6.27u
XS1BL1_2  q1bl1_2   bl1      vss      vss      sg13_lv_nmos w=8u l=0.13u ng=4
XC1BL1_3  s1       q1bl1_3   cap_cmim w=6.27u l=6.27u
XS1BL1_3  q1bl1_3   bl1      vss      vss      sg13_lv_nmos w=8u l=0.13u ng=4
XC1BL2_0  s1       q1bl2_0   cap_cmim w=6.27u l=6.27u
XS1BL2_0  q1bl2_0   bl2      vss      vss      sg13_lv_nmos w=8u l=0.13u ng=4
XC1BL2_1  s1       q1bl2_1   cap_cmim w=6.27u l=6.27u
XS1BL2_1  q1bl2_1   bl2      vss      vss      sg13_lv_nmos w=8u l=0.13u ng=4
XC1BL2_2  s1       q1bl2_2   cap_cmim w=6.27u l=6.27u
XS1BL2_2  q1bl2_2   bl2      vss      vss      sg13_lv_nmos w=8u l=0.13u ng=4
XC1BL2_3  s1       q1bl2_3   cap_cmim w=6.27u l=6.27u
XS1BL2_3  q1bl2_3   bl2      vss      vss      sg13_lv_nmos w=8u l=0.13u ng=4
XC1BL2_4  s1       q1bl2_4   cap_cmim w=6.27u l=6.27u
XS1BL2_4  q1bl2_4   bl2      vss      vss      sg13_lv_nmos w=8u l=0.13u ng=4
XC1BL2_5  s1       q1bl2_5   cap_cmim w=6.27u l=6.27u
XS1BL2_5  q1bl2_5   bl2      vss      vss      sg13_lv_nmos w=8u l=0.13u ng=4
XC1BL2_6  s1       q1bl2_6   cap_cmim w=6.27u l=6.27u
XS1BL2_6  q1bl2_6   bl2      vss      vss      sg13_lv_nmos w=8u l=0.13u ng=4
XC1BL3_0  s1       q1bl3_0   cap_cmim w=6.27u l=6.27u
XS1BL3_0  q1bl3_0   bl3      vss      vss      sg13_lv_nmos w=8u l=0.13u ng=4
XC1BL3_1  s1       q1bl3_1   cap_cmim w=6.27u l=6.27u
XS1BL3_1  q1bl3_1   bl3      vss      vss      sg13_lv_nmos w=8u l=0.13u ng=4
XC1BL3_2  s1       q1bl3_2   cap_cmim w=6.27u l=6.27u
XS1BL3_2  q1bl3_2   bl3      vss      vss      sg13_lv_nmos w=8u l=0.13u ng=4
XC1BL3_3  s1       q1bl3_3   cap_cmim w=6.27u l=6.27u
XS1BL3_3  q1bl3_3   bl3      vss      vss      sg13_lv_nmos w=8u l=0.13u ng=4
XC1BL3_4  s1       q1bl3_4   cap_cmim w=6.27u l=6.27u
XS1BL3_4  q1bl3_4   bl3      vss      vss      sg13_lv_nmos w=8u l=0.13u ng=4
XC1BL3_5  s1       q1bl3_5   cap_cmim w=6.27u l=6.27u
XS1BL3_5  q1bl3_5   bl3      vss      vss      sg13_lv_nmos w=8u l=0.13u ng=4

* N1 network
XR1      n1       vss      vss      rppd w=2u l=15.8u                           $ R1 2.09 kohm in state 0, N1 near 0.3 V
* Each leg's switch is a sixth of the leg at slow_cold, so that its open
* drain hangs on N1 with a few fF behind the leg in state 0.
XR1A     n1       r1a      vss      rppd w=2u l=4.27u                           $ 590 ohm, R1 530 ohm from state 1
XSR1A    r1a      bh1      vss      vss      sg13_lv_nmos w=6.5u l=0.13u ng=2   $ 120 ohm at slow_cold
XR1B     n1       r1b      vss      rppd w=2u l=6.23u                           $ 845 ohm, R1 330 ohm in state 3
XSR1B    r1b      bh3      vss      vss      sg13_lv_nmos w=5.2u l=0.13u ng=2   $ 150 ohm at slow_cold
XCN1     n1       qn1      cap_cmim w=7.75u l=7.75u                             $ 90 fF at N1 in state 0
XSN1     qn1      bl1      vss      vss      sg13_lv_nmos w=8u l=0.13u ng=4
XCZ      n1       nz       cap_cmim w=38.5u l=38.5u                             $ Cz 2.2 pF
XRZ      nz       vss      vss      rppd w=2u l=35.88u                          $ Rz 4.7 kohm, below Cz for a DC path

* N1 sink, mirror of ibn_n1
* XMO2 runs at about 0.25 V from drain to source against the diode's 0.5 V, and
* each of its fingers carries 11 % less than XMD2, so 74 fingers against two
* give a ratio of 33. The row is twice the release's, so that 1.5 mA in state 3
* leaves the sink in saturation with N1 near 0.3 V.
XMD2     ibn_n1   ibn_n1   d2       vss      sg13_lv_nmos w=5.6u l=0.25u ng=2   $ 2/74 of XMO2, two fingers of its row
XRD2     d2       vss      vss      rppd w=2u l=10.05u                          $ 1.33 kohm, 37 times XRO2
XRF2     ibn_n1   ng1      vss      rppd w=1u l=77u                             $ 20 kohm gate filter
XCF2     ng1      vss      cap_cmim w=40u l=40u                                 $ 2.4 pF, 3 MHz
XMO2     n1       ng1      o2       vss      sg13_lv_nmos w=207.2u l=0.25u ng=74 $ gm/ID 13, 0.5 to 1.5 mA, 74 fingers of 2.8 um
XRO2     o2       vss      vss      rppd w=20u l=2.5u                           $ 36 ohm, 53 mV at 1.5 mA
* dummies of the XMO2 row, gates on vss
XDUM2_0  o2       vss      o2       vss      sg13_lv_nmos w=2.8u l=0.25u ng=1   $ left end
XDUM2_1  n1       vss      d2       vss      sg13_lv_nmos w=2.8u l=0.25u ng=1   $ parts n1 from d2, left of XMD2
XDUM2_2  d2       vss      o2       vss      sg13_lv_nmos w=2.8u l=0.25u ng=1   $ parts d2 from o2, right of XMD2
XDUM2_3  n1       vss      n1       vss      sg13_lv_nmos w=2.8u l=0.25u ng=1   $ right end, on the last drain
.ends goshrx_hpf1
