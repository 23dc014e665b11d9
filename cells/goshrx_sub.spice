* ==========================================================================
* goshrx_sub.spice   split-gate subtracting stage driving the mixer
* ==========================================================================
.subckt goshrx_sub x out fbs vdd vss ibp_sub ibn_sub

* header, mirror of ibp_sub
* The header carries the NMOS current and the H2 or swap sink current drawn
* from OUT, 2.4 to 4.0 mA at tt as the band state sets H2's current, so the
* NMOS keeps 1.3 mA in every state.
XRSH  ibp_sub hdd  vss  rppd w=1u l=19u                          $ 5 kohm, pin 0.1 V below the diode
XMHD  hdd   hdd   vdd  vdd  sg13_lv_pmos w=50u l=1u ng=5          $ gm/ID 15 at 22 uA, 1/110 of XMH
XRHF  hdd   hdg   vss  rhigh w=1u l=15u                           $ 20 kohm into 40 pF of XMH gate
XMH   rail  hdg   vdd  vdd  sg13_lv_pmos w=5500u l=1u ng=550      $ gm/ID 15 at 2.4 mA, saturated to 4.0 mA at slow_cold

* rail decoupling
XMDC  vss   rail  vss  vss  sg13_lv_nmos w=400u l=5u ng=40        $ 25 pF in inversion

* PMOS gate bias from ibn_sub
XMR   ibn_sub ibn_sub pgb vss sg13_lv_nmos w=10u l=0.5u ng=2      $ gm/ID 17 at 20 uA, pin near 0.42 V
XRPB  pgb   vss   vss  rppd w=1u l=15.4u                          $ 4 kohm, 0.08 V
XRPG  pgb   gp    vss  rppd w=1u l=77u                            $ 20 kohm, 7 MHz on 1.1 pF

* PMOS drive divider
* XCD ties the gate to the rail so that a quarter of X reaches it. This holds
* g_sub near 15 mS (hr_band high) for the H path to match, and the PMOS then
* passes little of the rail ripple to OUT.
XCP   x     gp    cap_cmim w=14u l=14u                            $ 0.29 pF
XCD   gp    rail  cap_cmim w=20u l=20u                            $ 0.6 pF

* NMOS gate bias from OUT
* Below 60 MHz the NMOS is a diode on OUT, so supply ripple arriving from X
* or the rail sees 1/gm there. The corner costs 0.5 dB of gain at 0.4 GHz.
* The resistor's OUT end is its own port (fbs) so that the stability bench
* can break this loop there.
XRNG  fbs   gn    vss  rppd w=1u l=10u                            $ 2.6 kohm, 60 MHz with XCN
XCN   x     gn    cap_cmim w=26u l=26u                            $ 1 pF, ten times Cgg of XMN

* inverter
XMN   out   gn    vss  vss  sg13_lv_nmos w=96u l=0.13u ng=24      $ gm/ID 13, 1.2 mA, 14 mS
XMP   out   gp    rail rail sg13_lv_pmos w=96u l=0.13u ng=24      $ gm/ID 6, 2.4 to 4.0 mA, 14 to 20 mS
.ends goshrx_sub
