* ==============================================================================
* bias_mirror.spice   Replica bias with a 4-bit reference trim
* ==============================================================================

.subckt bias_mirror iref t0 t1 t2 t3 vbias vdd vss

* ------------------------------------------------------------------------------
* Reference, 33 units
* ------------------------------------------------------------------------------

* Every leg is made of this 0.5 um by 2 um unit. Its 3.9 mV threshold sigma
* keeps the main leg within a quarter of a trim step.
XMR1     ref_d   iref    vss     vss   sg13_lv_nmos w=0.5u l=2u
XMR2     ref_d   iref    vss     vss   sg13_lv_nmos w=0.5u l=2u
XMR3     ref_d   iref    vss     vss   sg13_lv_nmos w=0.5u l=2u
XMR4     ref_d   iref    vss     vss   sg13_lv_nmos w=0.5u l=2u
XMR5     ref_d   iref    vss     vss   sg13_lv_nmos w=0.5u l=2u
XMR6     ref_d   iref    vss     vss   sg13_lv_nmos w=0.5u l=2u
XMR7     ref_d   iref    vss     vss   sg13_lv_nmos w=0.5u l=2u
XMR8     ref_d   iref    vss     vss   sg13_lv_nmos w=0.5u l=2u
XMR9     ref_d   iref    vss     vss   sg13_lv_nmos w=0.5u l=2u
XMR10    ref_d   iref    vss     vss   sg13_lv_nmos w=0.5u l=2u
XMR11    ref_d   iref    vss     vss   sg13_lv_nmos w=0.5u l=2u
XMR12    ref_d   iref    vss     vss   sg13_lv_nmos w=0.5u l=2u
XMR13    ref_d   iref    vss     vss   sg13_lv_nmos w=0.5u l=2u
XMR14    ref_d   iref    vss     vss   sg13_lv_nmos w=0.5u l=2u
XMR15    ref_d   iref    vss     vss   sg13_lv_nmos w=0.5u l=2u
XMR16    ref_d   iref    vss     vss   sg13_lv_nmos w=0.5u l=2u
XMR17    ref_d   iref    vss     vss   sg13_lv_nmos w=0.5u l=2u
XMR18    ref_d   iref    vss     vss   sg13_lv_nmos w=0.5u l=2u
XMR19    ref_d   iref    vss     vss   sg13_lv_nmos w=0.5u l=2u
XMR20    ref_d   iref    vss     vss   sg13_lv_nmos w=0.5u l=2u
XMR21    ref_d   iref    vss     vss   sg13_lv_nmos w=0.5u l=2u
XMR22    ref_d   iref    vss     vss   sg13_lv_nmos w=0.5u l=2u
XMR23    ref_d   iref    vss     vss   sg13_lv_nmos w=0.5u l=2u
XMR24    ref_d   iref    vss     vss   sg13_lv_nmos w=0.5u l=2u
XMR25    ref_d   iref    vss     vss   sg13_lv_nmos w=0.5u l=2u
XMR26    ref_d   iref    vss     vss   sg13_lv_nmos w=0.5u l=2u
XMR27    ref_d   iref    vss     vss   sg13_lv_nmos w=0.5u l=2u
XMR28    ref_d   iref    vss     vss   sg13_lv_nmos w=0.5u l=2u
XMR29    ref_d   iref    vss     vss   sg13_lv_nmos w=0.5u l=2u
XMR30    ref_d   iref    vss     vss   sg13_lv_nmos w=0.5u l=2u
XMR31    ref_d   iref    vss     vss   sg13_lv_nmos w=0.5u l=2u
XMR32    ref_d   iref    vss     vss   sg13_lv_nmos w=0.5u l=2u
XMR33    ref_d   iref    vss     vss   sg13_lv_nmos w=0.5u l=2u

* Always-on copy of the leg switches, so both sides see the same drop
XSR      ref_c   vdd     ref_d   vss   sg13_lv_nmos w=66u l=0.13u ng=33

* Wide diode over the units sets their drain near 0.3 V at every supply.
* It must match XCL, which holds the legs at the same voltage.
XCR      iref    iref    ref_c   vss   sg13_lv_nmos w=200u l=0.5u ng=50

* ------------------------------------------------------------------------------
* Trim legs, 25 + 1, 2, 4, 8 units
* ------------------------------------------------------------------------------

* Switches are 2 um wide per unit, so every leg drops the same few millivolts.
* Code 8 adds 8 units to the 25 of the main leg, which equals the reference.

* Main leg
XMA1     leg_m   iref    vss     vss   sg13_lv_nmos w=0.5u l=2u
XMA2     leg_m   iref    vss     vss   sg13_lv_nmos w=0.5u l=2u
XMA3     leg_m   iref    vss     vss   sg13_lv_nmos w=0.5u l=2u
XMA4     leg_m   iref    vss     vss   sg13_lv_nmos w=0.5u l=2u
XMA5     leg_m   iref    vss     vss   sg13_lv_nmos w=0.5u l=2u
XMA6     leg_m   iref    vss     vss   sg13_lv_nmos w=0.5u l=2u
XMA7     leg_m   iref    vss     vss   sg13_lv_nmos w=0.5u l=2u
XMA8     leg_m   iref    vss     vss   sg13_lv_nmos w=0.5u l=2u
XMA9     leg_m   iref    vss     vss   sg13_lv_nmos w=0.5u l=2u
XMA10    leg_m   iref    vss     vss   sg13_lv_nmos w=0.5u l=2u
XMA11    leg_m   iref    vss     vss   sg13_lv_nmos w=0.5u l=2u
XMA12    leg_m   iref    vss     vss   sg13_lv_nmos w=0.5u l=2u
XMA13    leg_m   iref    vss     vss   sg13_lv_nmos w=0.5u l=2u
XMA14    leg_m   iref    vss     vss   sg13_lv_nmos w=0.5u l=2u
XMA15    leg_m   iref    vss     vss   sg13_lv_nmos w=0.5u l=2u
XMA16    leg_m   iref    vss     vss   sg13_lv_nmos w=0.5u l=2u
XMA17    leg_m   iref    vss     vss   sg13_lv_nmos w=0.5u l=2u
XMA18    leg_m   iref    vss     vss   sg13_lv_nmos w=0.5u l=2u
XMA19    leg_m   iref    vss     vss   sg13_lv_nmos w=0.5u l=2u
XMA20    leg_m   iref    vss     vss   sg13_lv_nmos w=0.5u l=2u
XMA21    leg_m   iref    vss     vss   sg13_lv_nmos w=0.5u l=2u
XMA22    leg_m   iref    vss     vss   sg13_lv_nmos w=0.5u l=2u
XMA23    leg_m   iref    vss     vss   sg13_lv_nmos w=0.5u l=2u
XMA24    leg_m   iref    vss     vss   sg13_lv_nmos w=0.5u l=2u
XMA25    leg_m   iref    vss     vss   sg13_lv_nmos w=0.5u l=2u
XSA      legs    vdd     leg_m   vss   sg13_lv_nmos w=50u l=0.13u ng=25

* Bit 0
XMB0_1   leg_0   iref    vss     vss   sg13_lv_nmos w=0.5u l=2u
XSB0     legs    t0      leg_0   vss   sg13_lv_nmos w=2u l=0.13u ng=1

* Bit 1
XMB1_1   leg_1   iref    vss     vss   sg13_lv_nmos w=0.5u l=2u
XMB1_2   leg_1   iref    vss     vss   sg13_lv_nmos w=0.5u l=2u
XSB1     legs    t1      leg_1   vss   sg13_lv_nmos w=4u l=0.13u ng=2

* Bit 2
XMB2_1   leg_2   iref    vss     vss   sg13_lv_nmos w=0.5u l=2u
XMB2_2   leg_2   iref    vss     vss   sg13_lv_nmos w=0.5u l=2u
XMB2_3   leg_2   iref    vss     vss   sg13_lv_nmos w=0.5u l=2u
XMB2_4   leg_2   iref    vss     vss   sg13_lv_nmos w=0.5u l=2u
XSB2     legs    t2      leg_2   vss   sg13_lv_nmos w=8u l=0.13u ng=4

* Bit 3
XMB3_1   leg_3   iref    vss     vss   sg13_lv_nmos w=0.5u l=2u
XMB3_2   leg_3   iref    vss     vss   sg13_lv_nmos w=0.5u l=2u
XMB3_3   leg_3   iref    vss     vss   sg13_lv_nmos w=0.5u l=2u
XMB3_4   leg_3   iref    vss     vss   sg13_lv_nmos w=0.5u l=2u
XMB3_5   leg_3   iref    vss     vss   sg13_lv_nmos w=0.5u l=2u
XMB3_6   leg_3   iref    vss     vss   sg13_lv_nmos w=0.5u l=2u
XMB3_7   leg_3   iref    vss     vss   sg13_lv_nmos w=0.5u l=2u
XMB3_8   leg_3   iref    vss     vss   sg13_lv_nmos w=0.5u l=2u
XSB3     legs    t3      leg_3   vss   sg13_lv_nmos w=16u l=0.13u ng=8

* Leg cascode
XCL      sum     iref    legs    vss   sg13_lv_nmos w=200u l=0.5u ng=50

* ------------------------------------------------------------------------------
* Turn-around, 1:1
* ------------------------------------------------------------------------------

* Low overdrive keeps XPO saturated with under 0.4 V across it at 1.08 V
XPD      sum     sum     vdd     vdd   sg13_lv_pmos w=400u l=2u ng=20
XPO      vbias   sum     vdd     vdd   sg13_lv_pmos w=400u l=2u ng=20

* ------------------------------------------------------------------------------
* Replica of M1 and M2, one finger of 4 um
* ------------------------------------------------------------------------------

* XM2R has its gate at vdd like M2, so the drain of XM1R follows the drain
* of M1 as the supply moves. The loop closes from the top of the stack.
XM1R     drain_r vbias   vss     vss   sg13_lv_nmos w=4u l=0.13u ng=1
XM2R     vbias   vdd     drain_r vss   sg13_lv_nmos w=4u l=0.13u ng=1

* 0.6 pF filters mirror noise ahead of the gate feed
XCB      vbias   vss     cap_cmim w=20u l=20u

.ends bias_mirror
