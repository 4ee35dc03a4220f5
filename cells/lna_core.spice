* ==============================================================================
* lna_core.spice   Inductively degenerated cascode LNA core
* ==============================================================================

.subckt lna_core rf_in gate src ld rf_out vbias vdd vss

* ------------------------------------------------------------------------------
* Input
* ------------------------------------------------------------------------------

* Bottom plate on rf_in, so its substrate capacitance stays off the gate
XCdc   gate   rf_in  cap_cmim w=30u l=30u
* 10 kohm keeps the feed noise under 0.1 dB at an input Q near 2
XRb    vbias  gate   vss  rppd w=0.5u l=19u

* ------------------------------------------------------------------------------
* Cascode
* ------------------------------------------------------------------------------

* 25 fingers of 4 um, so the 4 um replica in bias_mirror is one of them
XM1    drain1 gate   src    vss  sg13_lv_nmos w=100u l=0.13u ng=25
XM2    ld     cg     drain1 vss  sg13_lv_nmos w=100u l=0.13u ng=25

* Cascode gate held at vdd through a low-pass, so supply noise stays off it
XRcg   vdd    cg     vss  rppd w=0.5u l=4u
XCcg   cg     vss    cap_cmim w=20u l=20u

* ------------------------------------------------------------------------------
* Output
* ------------------------------------------------------------------------------

* Series half of the L match that steps 50 ohm up to about 250 ohm
XCout  rf_out ld     cap_cmim w=20u l=20u
* De-Q across the tank, for K at the fast and cold corner
XRq    vdd    ld     vss  rppd w=1u l=8u

* Supply decoupling
XCdd   vdd    vss    cap_cmim w=40u l=40u

.ends lna_core
