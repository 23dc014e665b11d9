* ==========================================================================
* goshrx_bias.spice   constant-gm reference and switched bias lines
* ==========================================================================
* two-input AND with its NAND, for the group enables
.subckt goshrx_bias_and2 a b y yb vdd vss
XN1     yb    a        m     vss   sg13_lv_nmos w=1u   l=0.13u ng=1
XN2     m     b        vss   vss   sg13_lv_nmos w=1u   l=0.13u ng=1
XP1     yb    a        vdd   vdd   sg13_lv_pmos w=1u   l=0.13u ng=1
XP2     yb    b        vdd   vdd   sg13_lv_pmos w=1u   l=0.13u ng=1
XN3     y     yb       vss   vss   sg13_lv_nmos w=0.5u l=0.13u ng=1
XP3     y     yb       vdd   vdd   sg13_lv_pmos w=1u   l=0.13u ng=1
.ends goshrx_bias_and2

* gate switch of a PMOS mirror group: vb when on, vdd when off
.subckt goshrx_bias_gate g on onb vb vdd vss
XTN     g     on    vb    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1          $ minimum, no DC current
XTP     g     onb   vb    vdd  sg13_lv_pmos w=1u   l=0.13u ng=1
XU      g     on    vdd   vdd  sg13_lv_pmos w=1u   l=0.13u ng=1          $ pull-up, minimum
.ends goshrx_bias_gate

.subckt goshrx_bias vdd vss hr_en hr_band0 hr_band1 ibp_lna ibn_lna ibp_sub ibn_sub
+ ibp_h1 ibn_h1g ibn_n1 ibn_h2 ibn_h2g ibn_swap bl1 bl2 bl3 bh1 bh3

* --------------------------------------------------------------------------
* Beta multiplier
* --------------------------------------------------------------------------
* K sits on the PMOS side because sg13_lv NMOS keep a gds/ID near 0.3 /V
* even at L = 2 um. Every NMOS therefore runs cascoded at a fixed drain
* voltage, and only PMOS see the supply.
XMP1    vbp   vbp   vdd   vdd   sg13_lv_pmos w=12u  l=1u   ng=3          $ gm/ID 16, 5 uA unit
XMP2    vbn   vbp   rs    vdd   sg13_lv_pmos w=192u l=2u   ng=24         $ K = 8, long L for low gds
XRREF   vdd   rs    vss   rppd  w=1u   l=70u                             $ 18.5 kohm, 5 uA at tt
XMN1C   vbp   vcn   n1    vss   sg13_lv_nmos w=8u   l=1u   ng=2          $ gm/ID 20 cascode
XMN1    n1    vbn   vss   vss   sg13_lv_nmos w=5u   l=2u   ng=1          $ gm/ID 15, 5 uA unit
XMN2C   vbn   vcn   n2    vss   sg13_lv_nmos w=8u   l=1u   ng=2          $ gm/ID 20 cascode
XMN2    n2    vbn   vss   vss   sg13_lv_nmos w=5u   l=2u   ng=1          $ gm/ID 15, diode through its cascode

* cascode bias
* The replica resistor holds every NMOS drain at 1.75 I R, 0.16 V at tt.
XMP3    vcn   vbp   vdd   vdd   sg13_lv_pmos w=6u   l=1u   ng=2          $ half unit, 2.5 uA
XMN3    vcn   vcn   rc    vss   sg13_lv_nmos w=4u   l=1u   ng=1          $ cascode density
XRC     rc    vss   vss   rppd  w=1u   l=245u                            $ 3.5 x RREF

* start-up
* The detector copies a whole cascoded branch, so it only pulls down once
* vcn is up as well. Sensing vbn alone let the injection charge vbn and
* switch itself off with the cascodes still dark.
XMSU    det   vcn   vdd   vdd   sg13_lv_pmos w=0.3u l=20u  ng=1          $ weak pull-up, fades as vcn rises
XMSDC   det   vcn   dsd   vss   sg13_lv_nmos w=8u   l=1u   ng=2          $ cascode copy
XMSD    dsd   vbn   vss   vss   sg13_lv_nmos w=5u   l=2u   ng=1          $ unit copy, wins once running
XMST    vbp   det   vss   vss   sg13_lv_nmos w=0.5u l=0.13u ng=1         $ pulls the PMOS gates down

* loop and cascode decoupling
XCVBP   vdd   vbp   cap_cmim w=10u l=10u                                 $ 150 fF
XCVCN   vcn   vss   cap_cmim w=20u l=20u                                 $ 600 fF

* --------------------------------------------------------------------------
* Output filters
* --------------------------------------------------------------------------
* 52 kohm into 0.6 pF plus the output gates, corners between 1 and 3 MHz
XRFPA   vbp   vbpa  vss   rppd  w=0.5u l=100u                            $ 52 kohm, no DC current
XCFPA   vdd   vbpa  cap_cmim w=20u l=20u                                 $ 600 fF
XRFPH   vbp   vbph  vss   rppd  w=0.5u l=100u
XCFPH   vdd   vbph  cap_cmim w=20u l=20u
XRFNA   vbn   vbna  vss   rppd  w=0.5u l=100u
XCFNA   vbna  vss   cap_cmim w=20u l=20u
XRFNH   vbn   vbnh  vss   rppd  w=0.5u l=100u
XCFNH   vbnh  vss   cap_cmim w=20u l=20u

* --------------------------------------------------------------------------
* Mode logic
* --------------------------------------------------------------------------
* Band state s = 2 hr_band1 + hr_band0. Every group below is named by the
* condition that turns it on: b1 for s >= 2, b3 for s = 3, l1 for s = 0,
* each gated by hr_en (prefix e) or by its inverse (prefix w).

* hr_en and its inverse
XLI1N   enb   hr_en    vss   vss   sg13_lv_nmos w=0.5u l=0.13u ng=1     $ minimum, drives gates only
XLI1P   enb   hr_en    vdd   vdd   sg13_lv_pmos w=1u   l=0.13u ng=1
XLI2N   en    enb      vss   vss   sg13_lv_nmos w=0.5u l=0.13u ng=1
XLI2P   en    enb      vdd   vdd   sg13_lv_pmos w=1u   l=0.13u ng=1

* state lines to the H cells
* bl3 = not (b0 and b1), s < 3
XLA1N   bl3   hr_band0 la1   vss   sg13_lv_nmos w=1u   l=0.13u ng=1     $ series pair at twice the width
XLA2N   la1   hr_band1 vss   vss   sg13_lv_nmos w=1u   l=0.13u ng=1
XLA1P   bl3   hr_band0 vdd   vdd   sg13_lv_pmos w=1u   l=0.13u ng=1
XLA2P   bl3   hr_band1 vdd   vdd   sg13_lv_pmos w=1u   l=0.13u ng=1
XLA3N   bh3   bl3      vss   vss   sg13_lv_nmos w=0.5u l=0.13u ng=1
XLA3P   bh3   bl3      vdd   vdd   sg13_lv_pmos w=1u   l=0.13u ng=1
* bl1 = not (b0 or b1), s < 1
XLB1N   bl1   hr_band0 vss   vss   sg13_lv_nmos w=0.5u l=0.13u ng=1
XLB2N   bl1   hr_band1 vss   vss   sg13_lv_nmos w=0.5u l=0.13u ng=1
XLB1P   bl1   hr_band0 lb1   vdd   sg13_lv_pmos w=2u   l=0.13u ng=1     $ series pair at twice the width
XLB2P   lb1   hr_band1 vdd   vdd   sg13_lv_pmos w=2u   l=0.13u ng=1
XLB3N   bh1   bl1      vss   vss   sg13_lv_nmos w=0.5u l=0.13u ng=1
XLB3P   bh1   bl1      vdd   vdd   sg13_lv_pmos w=1u   l=0.13u ng=1
* bl2 = not b1, s < 2
XLC1N   bl2   hr_band1 vss   vss   sg13_lv_nmos w=0.5u l=0.13u ng=1
XLC1P   bl2   hr_band1 vdd   vdd   sg13_lv_pmos w=1u   l=0.13u ng=1

* group enables, y high and yb low when on
XGEB1   en    hr_band1 eb1   eb1b  vdd vss goshrx_bias_and2          $ H lines, s >= 2
XGEB3   en    bh3      eb3   eb3b  vdd vss goshrx_bias_and2          $ H lines, s = 3
XGEL1   en    bl1      el1   el1b  vdd vss goshrx_bias_and2          $ N1 sink, s = 0
XGWB1   enb   hr_band1 wb1   wb1b  vdd vss goshrx_bias_and2          $ swap sink, s >= 2
XGWB3   enb   bh3      wb3   wb3b  vdd vss goshrx_bias_and2          $ swap sink, s = 3

* --------------------------------------------------------------------------
* Sink lines (ibp), cascoded NMOS, 5 uA a unit of 5/2 um
* --------------------------------------------------------------------------
XMOLNA  oln    vbna  vss   vss  sg13_lv_nmos w=20u  l=2u   ng=4          $ 4 units, 20 uA
XMCLNA  ibp_lna vcn  oln   vss  sg13_lv_nmos w=32u  l=1u   ng=8          $ gm/ID 20 cascode

* SUB header, 4.4 units, 1.53 more at s >= 2 and 1.64 more at s = 3, each
* step as H2's
* The header carries the SUB NMOS current and H2's, so every state leaves
* the SUB NMOS at the same current. It follows the band with rejection off
* too, because the swap sink then takes H2's current.
XMOSUB  osb    vbna  vss   vss  sg13_lv_nmos w=22u  l=2u   ng=4          $ 4.4 units, 22 uA
XMCSUB  ibp_sub vcn  osb   vss  sg13_lv_nmos w=35.2u l=1u  ng=8
XMOSB1  osb1   vbna  vss   vss  sg13_lv_nmos w=7.65u l=2u  ng=2          $ 1.53 units, 0.84 mA of header
XMCSB1  ssb1   vcn   osb1  vss  sg13_lv_nmos w=8u   l=1u   ng=2
XSSB1A  ibp_sub hr_band1 ksb1 vss sg13_lv_nmos w=4u l=0.13u ng=2         $ two in series for leakage
XSSB1B  ksb1   hr_band1 ssb1 vss sg13_lv_nmos w=4u l=0.13u ng=2
XMOSB3  osb3   vbna  vss   vss  sg13_lv_nmos w=8.2u l=2u   ng=2          $ 1.64 units, 0.90 mA of header
XMCSB3  ssb3   vcn   osb3  vss  sg13_lv_nmos w=8u   l=1u   ng=2
XSSB3A  ibp_sub bh3  ksb3  vss  sg13_lv_nmos w=4u   l=0.13u ng=2
XSSB3B  ksb3   bh3   ssb3  vss  sg13_lv_nmos w=4u   l=0.13u ng=2

* H1 source, 6 units with hr_en, 2 more at s >= 2 and 5 more at s = 3
* Two short switches in series keep the off current below 10 nA at
* fast_hot, where a single one leaks through drain-induced barrier lowering.
XMOH1B  oh1b   vbnh  vss   vss  sg13_lv_nmos w=30u  l=2u   ng=6          $ 6 units, 30 uA
XMCH1B  sh1b   vcn   oh1b  vss  sg13_lv_nmos w=48u  l=1u   ng=12
XSH1BA  ibp_h1 en    kh1b  vss  sg13_lv_nmos w=4u   l=0.13u ng=2         $ 2 to 3.5 kohm per pair, 90 mV at most
XSH1BB  kh1b   en    sh1b  vss  sg13_lv_nmos w=4u   l=0.13u ng=2
XMOH11  oh11   vbnh  vss   vss  sg13_lv_nmos w=10u  l=2u   ng=2          $ 2 units
XMCH11  sh11   vcn   oh11  vss  sg13_lv_nmos w=16u  l=1u   ng=4
XSH11A  ibp_h1 eb1   kh11  vss  sg13_lv_nmos w=4u   l=0.13u ng=2
XSH11B  kh11   eb1   sh11  vss  sg13_lv_nmos w=4u   l=0.13u ng=2
XMOH13  oh13   vbnh  vss   vss  sg13_lv_nmos w=25u  l=2u   ng=5          $ 5 units
XMCH13  sh13   vcn   oh13  vss  sg13_lv_nmos w=40u  l=1u   ng=10
XSH13A  ibp_h1 eb3   kh13  vss  sg13_lv_nmos w=4u   l=0.13u ng=2
XSH13B  kh13   eb3   sh13  vss  sg13_lv_nmos w=4u   l=0.13u ng=2

* --------------------------------------------------------------------------
* Source lines (ibn), PMOS, 5 uA a unit of 12/1 um
* --------------------------------------------------------------------------
XMOLNAP ibn_lna vbpa vdd   vdd  sg13_lv_pmos w=48u  l=1u   ng=12         $ 4 units, 20 uA
XMOSUBP ibn_sub vbpa vdd   vdd  sg13_lv_pmos w=48u  l=1u   ng=12         $ as XMOLNAP

* gate switches
* An off group has its gates at vdd and its drain switches open, so the
* two stacked devices leak little.
XGHB    ghb   en    enb   vbph vdd vss goshrx_bias_gate                  $ H lines, hr_en
XGH1    gh1   eb1   eb1b  vbph vdd vss goshrx_bias_gate                  $ H lines, s >= 2
XGH3    gh3   eb3   eb3b  vbph vdd vss goshrx_bias_gate                  $ H lines, s = 3
XGL1    gl1   el1   el1b  vbph vdd vss goshrx_bias_gate                  $ N1 sink, s = 0
XGSB    gsb   enb   en    vbph vdd vss goshrx_bias_gate                  $ swap feed, hr_en low
XGS1    gs1   wb1   wb1b  vbph vdd vss goshrx_bias_gate                  $ swap feed, s >= 2
XGS3    gs3   wb3   wb3b  vbph vdd vss goshrx_bias_gate                  $ swap feed, s = 3

* H1 gate line: 5 units, one more at s >= 2 and at s = 3
* The gate rises less than H1's current in state 3, which leaves the H1
* source mirror its saturation margin at slow_cold.
XMOH1GB ph1gb  ghb   vdd   vdd  sg13_lv_pmos w=60u  l=1u   ng=15         $ 5 units, gate 90 mV
XSH1GB  ibn_h1g enb  ph1gb vdd  sg13_lv_pmos w=8u   l=0.25u ng=2         $ 3 to 6 kohm on, 90 mV at most
XMOH1G1 ph1g1  gh1   vdd   vdd  sg13_lv_pmos w=12u  l=1u   ng=3          $ 1 unit
XSH1G1  ibn_h1g eb1b ph1g1 vdd  sg13_lv_pmos w=8u   l=0.25u ng=2
XMOH1G3 ph1g3  gh3   vdd   vdd  sg13_lv_pmos w=12u  l=1u   ng=3          $ 1 unit, gate 126 mV in state 3
XSH1G3  ibn_h1g eb3b ph1g3 vdd  sg13_lv_pmos w=8u   l=0.25u ng=2

* N1 sink line: 4.5 units, 2.52 more at s = 0, 2.63 more at s >= 2, 4.51
* more at s = 3. H1's current less the sink's leaves about 0.3 V across R1
* in every state.
XMON1B  pn1b   ghb   vdd   vdd  sg13_lv_pmos w=54u  l=1u   ng=14         $ 4.5 units, 0.75 mA of sink
XSN1B   ibn_n1 enb   pn1b  vdd  sg13_lv_pmos w=8u   l=0.25u ng=2
XMON1L  pn1l   gl1   vdd   vdd  sg13_lv_pmos w=30.2u l=1u  ng=8          $ 2.52 units, R1 of 2.09 kohm
XSN1L   ibn_n1 el1b  pn1l  vdd  sg13_lv_pmos w=8u   l=0.25u ng=2
XMON11  pn11   gh1   vdd   vdd  sg13_lv_pmos w=31.6u l=1u  ng=8          $ 2.63 units
XSN11   ibn_n1 eb1b  pn11  vdd  sg13_lv_pmos w=8u   l=0.25u ng=2
XMON13  pn13   gh3   vdd   vdd  sg13_lv_pmos w=54.1u l=1u  ng=14         $ 4.51 units
XSN13   ibn_n1 eb3b  pn13  vdd  sg13_lv_pmos w=8u   l=0.25u ng=2

* H2 sink and gate lines: 5 units, 3.75 more at s >= 2, 4.1 more at s = 3
XMOH2B  ph2b   ghb   vdd   vdd  sg13_lv_pmos w=60u  l=1u   ng=15         $ 5 units
XSH2B   ibn_h2 enb   ph2b  vdd  sg13_lv_pmos w=8u   l=0.25u ng=2
XMOH21  ph21   gh1   vdd   vdd  sg13_lv_pmos w=45u  l=1u   ng=11         $ 3.75 units
XSH21   ibn_h2 eb1b  ph21  vdd  sg13_lv_pmos w=8u   l=0.25u ng=2
XMOH23  ph23   gh3   vdd   vdd  sg13_lv_pmos w=49.2u l=1u  ng=12         $ 4.1 units
XSH23   ibn_h2 eb3b  ph23  vdd  sg13_lv_pmos w=8u   l=0.25u ng=2
XMOH2GB ph2gb  ghb   vdd   vdd  sg13_lv_pmos w=60u  l=1u   ng=15
XSH2GB  ibn_h2g enb  ph2gb vdd  sg13_lv_pmos w=8u   l=0.25u ng=2
XMOH2G1 ph2g1  gh1   vdd   vdd  sg13_lv_pmos w=45u  l=1u   ng=11
XSH2G1  ibn_h2g eb1b ph2g1 vdd  sg13_lv_pmos w=8u   l=0.25u ng=2
XMOH2G3 ph2g3  gh3   vdd   vdd  sg13_lv_pmos w=49.2u l=1u  ng=12
XSH2G3  ibn_h2g eb3b ph2g3 vdd  sg13_lv_pmos w=8u   l=0.25u ng=2

* swap sink feed, as the H2 sink line with hr_en low
XMOSWB  pswb   gsb   vdd   vdd  sg13_lv_pmos w=60u  l=1u   ng=15
XSSWB   ibn_swap en  pswb  vdd  sg13_lv_pmos w=8u   l=0.25u ng=2
XMOSW1  psw1   gs1   vdd   vdd  sg13_lv_pmos w=45u  l=1u   ng=11
XSSW1   ibn_swap wb1b psw1 vdd  sg13_lv_pmos w=8u   l=0.25u ng=2
XMOSW3  psw3   gs3   vdd   vdd  sg13_lv_pmos w=49.2u l=1u  ng=12
XSSW3   ibn_swap wb3b psw3 vdd  sg13_lv_pmos w=8u   l=0.25u ng=2
.ends goshrx_bias
