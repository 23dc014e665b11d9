* ==========================================================================
* goshrx_lna.spice   split-gate inverter LNA with rsil feedback
* ==========================================================================
.subckt goshrx_lna rfin x fb vdd vss ibp_lna ibn_lna

* header, mirror of ibp_lna
XRSH  ibp_lna hdd  vss  rppd w=1u l=19u                          $ 5 kohm, pin 0.1 V below the diode
XMHD  hdd   hdd   vdd  vdd  sg13_lv_pmos w=40u l=1u ng=4          $ gm/ID 15 at 20 uA, 1/175 of XMH
XRHF  hdd   hdg   vss  rhigh w=1u l=15u                           $ 20 kohm into 60 pF of XMH gate
XMH   rail  hdg   vdd  vdd  sg13_lv_pmos w=7000u l=1u ng=700      $ gm/ID 15, 3.5 mA, gds 0.27 mS at 0.6 V

* rail decoupling
XMDC  vss   rail  vss  vss  sg13_lv_nmos w=1000u l=5u ng=100      $ 62 pF in inversion

* PMOS gate bias from ibn_lna
XMR   ibn_lna ibn_lna pgb vss sg13_lv_nmos w=10u l=0.5u ng=2      $ gm/ID 17 at 20 uA, pin near 0.45 V
XRPB  pgb   vss   vss  rppd w=1u l=21u                            $ 5.5 kohm, 0.11 V
XRPG  pgb   gp    vss  rppd w=1u l=77u                            $ 20 kohm, 4 MHz with XCP
XCP   rfin  gp    cap_cmim w=36u l=36u                            $ 2 pF, twelve times Cgg of XMP

* inverter
XMN   x     rfin  vss  vss  sg13_lv_nmos w=384u l=0.13u ng=96     $ gm/ID 13, 45 mS
XMP   x     gp    rail rail sg13_lv_pmos w=96u l=0.13u ng=24      $ gm/ID 5, 18 mS, low Cgg

* feedback
XRF   fb    rfin  vss  rsil w=1u l=71u                            $ 500 ohm, Rin 50 ohm, Av near 6
.ends goshrx_lna
