lna_core check bench
* ==============================================================================
* lna_core_check.sp   Core S21 with board coils and replica bias
* ==============================================================================

.include benches/lib/coil.spice
.include benches/lib/board.spice

* ------------------------------------------------------------------------------
* Supply and replica bias
* ------------------------------------------------------------------------------

Vdd    vdd     0       {vdd}
Iref   vdd     vbias   200u
XM2R   vbias   vdd     drain_r 0  sg13_lv_nmos w=4u l=0.13u ng=1
XM1R   drain_r vbias   0       0  sg13_lv_nmos w=4u l=0.13u ng=1

* ------------------------------------------------------------------------------
* Core, coils and bank stand-in
* ------------------------------------------------------------------------------

Xcore  rf_in   gate    src     ld  rf_out vbias vdd 0  lna_core

* About 190 fF, the bank at its middle code
XCb    gate    src     cap_cmim w=11.2u l=11.2u

Xlg    port1   rf_in   coil    l={lg}
Xls    src     0       coil    l={ls}
Xld    vdd     ld      coil    l={ld}

* ------------------------------------------------------------------------------
* Ports
* ------------------------------------------------------------------------------

V1     port1   0       dc 0 ac 1 portnum 1 z0 50
V2     rf_out  0       dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
sp lin 21 2.35g 2.55g
let s21 = db(s_2_1)
meas sp s21_db find s21 at=2.45e9
.endc

.end
