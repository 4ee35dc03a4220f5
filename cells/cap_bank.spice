* ==============================================================================
* cap_bank.spice   4-bit gate-source trim bank
* ==============================================================================

.subckt cap_bank gate src b0 b1 b2 b3 vdd vss

* ------------------------------------------------------------------------------
* Fixed part
* ------------------------------------------------------------------------------

* 80 fF lifts Ctot to about 270 fF at code 8 without a larger step
XCfix  gate   src    cap_cmim w=7.3u l=7.3u

* ------------------------------------------------------------------------------
* Unit capacitors
* ------------------------------------------------------------------------------

* 14 fF units, a step near 5 % of Ctot
* Top plates on the gate, bottom plates on the switched nodes
XU0    gate   n0     cap_cmim w=3.06u l=3.06u
XU1    gate   n1     cap_cmim w=3.06u l=3.06u
XU2    gate   n1     cap_cmim w=3.06u l=3.06u
XU3    gate   n2     cap_cmim w=3.06u l=3.06u
XU4    gate   n2     cap_cmim w=3.06u l=3.06u
XU5    gate   n2     cap_cmim w=3.06u l=3.06u
XU6    gate   n2     cap_cmim w=3.06u l=3.06u
XU7    gate   n3     cap_cmim w=3.06u l=3.06u
XU8    gate   n3     cap_cmim w=3.06u l=3.06u
XU9    gate   n3     cap_cmim w=3.06u l=3.06u
XU10   gate   n3     cap_cmim w=3.06u l=3.06u
XU11   gate   n3     cap_cmim w=3.06u l=3.06u
XU12   gate   n3     cap_cmim w=3.06u l=3.06u
XU13   gate   n3     cap_cmim w=3.06u l=3.06u
XU14   gate   n3     cap_cmim w=3.06u l=3.06u
* Dummy for the 4 by 4 common-centroid array, both plates on vss
XU15   vss    vss    cap_cmim w=3.06u l=3.06u

* ------------------------------------------------------------------------------
* Switches
* ------------------------------------------------------------------------------

* 4 um a unit gives 160 ohm in series with 14 fF, a branch Q near 30 at
* 1.2 V, while the off capacitance stays near a fifth of the unit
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

* ------------------------------------------------------------------------------
* Estimated wire load
* ------------------------------------------------------------------------------

XW1    gate   vss    cparasitic c=4f
XW2    n3     vss    cparasitic c=3f
XW3    n2     vss    cparasitic c=2f
XW4    n1     vss    cparasitic c=1f
XW5    n0     vss    cparasitic c=1f

.ends cap_bank
