* ==========================================================================
* mixer_load.spice   passive mixer RF port, bench load
* ==========================================================================
* A 25 % quadrature passive mixer with 50 ohm switches and a 2.2 kohm
* baseband is seen at its RF port as about 2.2k * 2/pi^2 = 450 ohm plus the
* switch resistance, with the switches' capacitance beside it.

.subckt mixer_load out mix vss
XCS   out mix cap_cmim w=51.6u l=51.6u      $ 4 pF coupling, 80 MHz corner into 500 ohm
XCSW  mix vss cap_cmim w=8.16u l=8.16u      $ 100 fF switch capacitance
XRBB  mix vss vss rppd w=2u l=3.6u          $ 500 ohm, 450 baseband plus 50 switch
.ends mixer_load
