* ==============================================================================
* cap_bank.spice   4-bit gate-source trim bank
* ==============================================================================

.subckt cap_bank gate src b0 b1 b2 b3 vdd vss

* ------------------------------------------------------------------------------
* Fixed part
* ------------------------------------------------------------------------------

* 13 fF trims Ctot to centre code 8 at typical
XCfix  gate   src    cap_cmim w=3u l=3u

* ------------------------------------------------------------------------------
* Unit capacitors
* ------------------------------------------------------------------------------

* 23 fF units, a step of 8 % of Ctot, top plates on the gate
XU0    gate   n0     cap_cmim w=3.9u l=3.9u
XU1    gate   n1     cap_cmim w=3.9u l=3.9u
XU2    gate   n1     cap_cmim w=3.9u l=3.9u
XU3    gate   n2     cap_cmim w=3.9u l=3.9u
XU4    gate   n2     cap_cmim w=3.9u l=3.9u
XU5    gate   n2     cap_cmim w=3.9u l=3.9u
XU6    gate   n2     cap_cmim w=3.9u l=3.9u
XU7    gate   n3     cap_cmim w=3.9u l=3.9u
XU8    gate   n3     cap_cmim w=3.9u l=3.9u
XU9    gate   n3     cap_cmim w=3.9u l=3.9u
XU10   gate   n3     cap_cmim w=3.9u l=3.9u
XU11   gate   n3     cap_cmim w=3.9u l=3.9u
XU12   gate   n3     cap_cmim w=3.9u l=3.9u
XU13   gate   n3     cap_cmim w=3.9u l=3.9u
XU14   gate   n3     cap_cmim w=3.9u l=3.9u
* Dummy for the 4 by 4 common-centroid array, both plates on vss
XU15   vss    vss    cap_cmim w=3.9u l=3.9u

* ------------------------------------------------------------------------------
* Switches
* ------------------------------------------------------------------------------

* 4 um a unit, 160 ohm with 23 fF for a branch Q near 18
XS0    n0     b0     src    vss  sg13_lv_nmos w=4u l=0.13u ng=1
XS1    n1     b1     src    vss  sg13_lv_nmos w=8u l=0.13u ng=2
XS2    n2     b2     src    vss  sg13_lv_nmos w=16u l=0.13u ng=4
XS3    n3     b3     src    vss  sg13_lv_nmos w=32u l=0.13u ng=8

* ------------------------------------------------------------------------------
* DC path of the switched nodes
* ------------------------------------------------------------------------------

* About 50 kohm, so an open bit neither floats nor loads its units
XR0    n0     src    vss  rhigh w=0.5u l=16u
XR1    n1     src    vss  rhigh w=0.5u l=16u
XR2    n2     src    vss  rhigh w=0.5u l=16u
XR3    n3     src    vss  rhigh w=0.5u l=16u

.ends cap_bank
