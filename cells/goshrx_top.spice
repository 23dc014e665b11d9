* ==========================================================================
* goshrx_top.spice   goshrx top level with wire loads
* ==========================================================================
* Included by the benches, never listed as a cell, so that every leaf block
* keeps its own netlist under sign-off.  goshrx_loop leaves the LNA feedback
* end (fb) apart from X, and the SUB's gate bias end (fbs) apart from OUT, so
* that the stability bench can break either loop there.

.subckt goshrx_loop rfin out vdd vss hr_en hr_band0 hr_band1
+ h1_b0 h1_b1 h1_b2 h1_b3 h1_b4 h2_b0 h2_b1 h2_b2 h2_b3 h2_b4 x fb fbs

* reference and bias distribution
Xbias  vdd vss hr_en hr_band0 hr_band1 ibp_lna ibn_lna ibp_sub ibn_sub
+      ibp_h1 ibn_h1g ibn_n1 ibn_h2 ibn_h2g ibn_swap bl1 bl2 bl3 bh1 bh3 goshrx_bias

* main path
Xlna   rfin x fb vdd vss ibp_lna ibn_lna goshrx_lna
Xsub   x out fbs vdd vss ibp_sub ibn_sub goshrx_sub

* high-pass path
Xhpf1  x n1 h1_b0 h1_b1 h1_b2 h1_b3 h1_b4 vdd vss ibp_h1 ibn_h1g ibn_n1
+      bl1 bl2 bl3 bh1 bh3 goshrx_hpf1
Xhpf2  n1 out h2_b0 h2_b1 h2_b2 h2_b3 h2_b4 vdd vss ibn_h2 ibn_h2g ibn_swap
+      bl1 bl2 bl3 goshrx_hpf2

* wire loads
* Estimated at 0.2 fF/um of Metal2 over substrate on the planned floorplan.
XCW_X    x        vss cparasitic c=30f     $ X to LNA, SUB and H1, 150 um
XCW_N1   n1       vss cparasitic c=12f     $ H1 to H2, 60 um
XCW_OUT  out      vss cparasitic c=30f     $ SUB and H2 to the pin, 150 um
XCW_RF   rfin     vss cparasitic c=10f     $ pad to LNA, 50 um
XCW_B1   ibp_lna  vss cparasitic c=40f     $ bias lines, 200 um each
XCW_B2   ibn_lna  vss cparasitic c=40f
XCW_B3   ibp_sub  vss cparasitic c=40f
XCW_B4   ibn_sub  vss cparasitic c=40f
XCW_B5   ibp_h1   vss cparasitic c=40f
XCW_B6   ibn_h1g  vss cparasitic c=40f
XCW_B7   ibn_n1   vss cparasitic c=40f
XCW_B8   ibn_h2   vss cparasitic c=40f
XCW_B9   ibn_h2g  vss cparasitic c=40f
XCW_B10  ibn_swap vss cparasitic c=40f
XCW_S1   bl1      vss cparasitic c=40f     $ band-state lines, 200 um each
XCW_S2   bl2      vss cparasitic c=40f
XCW_S3   bl3      vss cparasitic c=40f
XCW_S4   bh1      vss cparasitic c=40f
XCW_S5   bh3      vss cparasitic c=40f
.ends goshrx_loop

.subckt goshrx_top rfin out vdd vss hr_en hr_band0 hr_band1
+ h1_b0 h1_b1 h1_b2 h1_b3 h1_b4 h2_b0 h2_b1 h2_b2 h2_b3 h2_b4
Xcore rfin out vdd vss hr_en hr_band0 hr_band1 h1_b0 h1_b1 h1_b2 h1_b3 h1_b4
+     h2_b0 h2_b1 h2_b2 h2_b3 h2_b4 x x out goshrx_loop
.ends goshrx_top
