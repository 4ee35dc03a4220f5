* ==============================================================================
* lna_core.spice   Inductively degenerated cascode LNA core
* ==============================================================================

.subckt lna_core rf_in gate src ld rf_out vbias vdd vss

* ------------------------------------------------------------------------------
* Input
* ------------------------------------------------------------------------------

* 15 times Cgs, bottom plate on rf_in to keep its substrate off the gate
XCdc   gate   rf_in  cap_cmim w=60u l=60u
* 10 kohm costs about 0.1 dB of NF at an input Q near 2
XRb    vbias  gate   vss  rppd w=0.5u l=19u

* ------------------------------------------------------------------------------
* Cascode
* ------------------------------------------------------------------------------

* 25 fingers of 2.4 um, one of which the bias replica copies
XM1    drain1 gate   src    vss  sg13_lv_nmos w=60u l=0.13u ng=25
* Wide for a low Vgs, so M1 stays saturated at slow_cold
XM2    ld     cg     drain1 vss  sg13_lv_nmos w=150u l=0.13u ng=25

* Cascode gate held at vdd through a 2 kohm, 600 fF low-pass (130 MHz)
XRcg   vdd    cg     vss  rppd w=0.5u l=4u
XCcg   cg     vss    cap_cmim w=20u l=20u

* ------------------------------------------------------------------------------
* Output
* ------------------------------------------------------------------------------

* 600 fF in series with 50 ohm looks like 250 ohm across the tank
XCout  rf_out ld     cap_cmim w=20u l=20u
* About 420 ohm of de-Q sets 15 dB at typical and keeps K above 2.6
XRq    vdd    ld     vss  rppd w=2u l=3u

* Supply decoupling
XCdd   vdd    vss    cap_cmim w=40u l=40u

.ends lna_core
