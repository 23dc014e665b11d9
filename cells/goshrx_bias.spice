* ==========================================================================
* goshrx_bias.spice   constant-gm reference and switched bias lines
* ==========================================================================
.subckt goshrx_bias vdd vss hr_en hr_band ibp_lna ibn_lna ibp_sub ibn_sub
+ ibp_h1 ibn_h1g ibn_n1 ibn_h2 ibn_h2g ibn_swap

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
XLI1N   enb   hr_en   vss   vss   sg13_lv_nmos w=0.5u l=0.13u ng=1       $ minimum, drives gates only
XLI1P   enb   hr_en   vdd   vdd   sg13_lv_pmos w=1u   l=0.13u ng=1
XLI2N   en    enb     vss   vss   sg13_lv_nmos w=0.5u l=0.13u ng=1
XLI2P   en    enb     vdd   vdd   sg13_lv_pmos w=1u   l=0.13u ng=1

* hbb = not (hr_en and hr_band)
XLA1N   hbb   hr_en   la    vss   sg13_lv_nmos w=1u   l=0.13u ng=1       $ series pair at twice the width
XLA2N   la    hr_band vss   vss   sg13_lv_nmos w=1u   l=0.13u ng=1
XLA1P   hbb   hr_en   vdd   vdd   sg13_lv_pmos w=1u   l=0.13u ng=1
XLA2P   hbb   hr_band vdd   vdd   sg13_lv_pmos w=1u   l=0.13u ng=1
XLI3N   hb    hbb     vss   vss   sg13_lv_nmos w=0.5u l=0.13u ng=1
XLI3P   hb    hbb     vdd   vdd   sg13_lv_pmos w=1u   l=0.13u ng=1

* sbb = not (not hr_en and hr_band)
XLB1N   sbb   enb     lb    vss   sg13_lv_nmos w=1u   l=0.13u ng=1
XLB2N   lb    hr_band vss   vss   sg13_lv_nmos w=1u   l=0.13u ng=1
XLB1P   sbb   enb     vdd   vdd   sg13_lv_pmos w=1u   l=0.13u ng=1
XLB2P   sbb   hr_band vdd   vdd   sg13_lv_pmos w=1u   l=0.13u ng=1
XLI4N   sb    sbb     vss   vss   sg13_lv_nmos w=0.5u l=0.13u ng=1
XLI4P   sb    sbb     vdd   vdd   sg13_lv_pmos w=1u   l=0.13u ng=1

* --------------------------------------------------------------------------
* Sink lines (ibp), cascoded NMOS
* --------------------------------------------------------------------------
XMOLNA  oln    vbna  vss   vss  sg13_lv_nmos w=20u  l=2u   ng=4          $ 4 units, 20 uA
XMCLNA  ibp_lna vcn  oln   vss  sg13_lv_nmos w=32u  l=1u   ng=8          $ gm/ID 20 cascode
XMOSUB  osb    vbna  vss   vss  sg13_lv_nmos w=20u  l=2u   ng=4          $ as XMOLNA
XMCSUB  ibp_sub vcn  osb   vss  sg13_lv_nmos w=32u  l=1u   ng=8

* H1 source, base and band halves
* Two short switches in series keep the off current below 10 nA at
* fast_hot, where a single one leaks through drain-induced barrier lowering.
XMOH1B  oh1b   vbnh  vss   vss  sg13_lv_nmos w=20u  l=2u   ng=4          $ as XMOLNA
XMCH1B  sh1b   vcn   oh1b  vss  sg13_lv_nmos w=32u  l=1u   ng=8
XSH1BA  ibp_h1 en    kh1b  vss  sg13_lv_nmos w=4u   l=0.13u ng=2         $ 2 to 3.5 kohm per pair, 55 mV at most
XSH1BB  kh1b   en    sh1b  vss  sg13_lv_nmos w=4u   l=0.13u ng=2
XMOH1D  oh1d   vbnh  vss   vss  sg13_lv_nmos w=20u  l=2u   ng=4
XMCH1D  sh1d   vcn   oh1d  vss  sg13_lv_nmos w=32u  l=1u   ng=8
XSH1DA  ibp_h1 hb    kh1d  vss  sg13_lv_nmos w=4u   l=0.13u ng=2
XSH1DB  kh1d   hb    sh1d  vss  sg13_lv_nmos w=4u   l=0.13u ng=2

* --------------------------------------------------------------------------
* Source lines (ibn), PMOS
* --------------------------------------------------------------------------
XMOLNAP ibn_lna vbpa vdd   vdd  sg13_lv_pmos w=48u  l=1u   ng=12         $ 4 units, 20 uA
XMOSUBP ibn_sub vbpa vdd   vdd  sg13_lv_pmos w=48u  l=1u   ng=12         $ as XMOLNAP

* gate switches
* An off group has its gates at vdd and its drain switches open, so the
* two stacked devices leak little.
XTHBN   ghb    en    vbph  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1         $ minimum, no DC current
XTHBP   ghb    enb   vbph  vdd  sg13_lv_pmos w=1u   l=0.13u ng=1
XUHB    ghb    en    vdd   vdd  sg13_lv_pmos w=1u   l=0.13u ng=1         $ pull-up, minimum
XTHDN   ghd    hb    vbph  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
XTHDP   ghd    hbb   vbph  vdd  sg13_lv_pmos w=1u   l=0.13u ng=1
XUHD    ghd    hb    vdd   vdd  sg13_lv_pmos w=1u   l=0.13u ng=1
XTSBN   gsb    enb   vbph  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
XTSBP   gsb    en    vbph  vdd  sg13_lv_pmos w=1u   l=0.13u ng=1
XUSB    gsb    enb   vdd   vdd  sg13_lv_pmos w=1u   l=0.13u ng=1
XTSDN   gsd    sb    vbph  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
XTSDP   gsd    sbb   vbph  vdd  sg13_lv_pmos w=1u   l=0.13u ng=1
XUSD    gsd    sb    vdd   vdd  sg13_lv_pmos w=1u   l=0.13u ng=1

* H lines, base halves on with hr_en
XMOH1GB ph1gb  ghb   vdd   vdd  sg13_lv_pmos w=48u  l=1u   ng=12         $ as XMOLNAP
XSH1GB  ibn_h1g enb  ph1gb vdd  sg13_lv_pmos w=8u   l=0.25u ng=2         $ 3 to 6 kohm on, 90 mV at most
XMON1B  pn1b   ghb   vdd   vdd  sg13_lv_pmos w=48u  l=1u   ng=12
XSN1B   ibn_n1 enb   pn1b  vdd  sg13_lv_pmos w=8u   l=0.25u ng=2
XMOH2B  ph2b   ghb   vdd   vdd  sg13_lv_pmos w=48u  l=1u   ng=12
XSH2B   ibn_h2 enb   ph2b  vdd  sg13_lv_pmos w=8u   l=0.25u ng=2
XMOH2GB ph2gb  ghb   vdd   vdd  sg13_lv_pmos w=48u  l=1u   ng=12
XSH2GB  ibn_h2g enb  ph2gb vdd  sg13_lv_pmos w=8u   l=0.25u ng=2

* H lines, band halves on with hr_en and hr_band
XMOH1GD ph1gd  ghd   vdd   vdd  sg13_lv_pmos w=48u  l=1u   ng=12
XSH1GD  ibn_h1g hbb  ph1gd vdd  sg13_lv_pmos w=8u   l=0.25u ng=2
XMON1D  pn1d   ghd   vdd   vdd  sg13_lv_pmos w=48u  l=1u   ng=12
XSN1D   ibn_n1 hbb   pn1d  vdd  sg13_lv_pmos w=8u   l=0.25u ng=2
XMOH2D  ph2d   ghd   vdd   vdd  sg13_lv_pmos w=48u  l=1u   ng=12
XSH2D   ibn_h2 hbb   ph2d  vdd  sg13_lv_pmos w=8u   l=0.25u ng=2
XMOH2GD ph2gd  ghd   vdd   vdd  sg13_lv_pmos w=48u  l=1u   ng=12
XSH2GD  ibn_h2g hbb  ph2gd vdd  sg13_lv_pmos w=8u   l=0.25u ng=2

* swap sink feed, on with hr_en low
XMOSWB  pswb   gsb   vdd   vdd  sg13_lv_pmos w=48u  l=1u   ng=12
XSSWB   ibn_swap en  pswb  vdd  sg13_lv_pmos w=8u   l=0.25u ng=2
XMOSWD  pswd   gsd   vdd   vdd  sg13_lv_pmos w=48u  l=1u   ng=12
XSSWD   ibn_swap sbb pswd  vdd  sg13_lv_pmos w=8u   l=0.25u ng=2
.ends goshrx_bias
