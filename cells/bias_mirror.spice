* ==============================================================================
* bias_mirror.spice   Replica bias with a 4-bit reference trim
* ==============================================================================

.subckt bias_mirror iref t0 t1 t2 t3 pd vbias vdd vss

* ------------------------------------------------------------------------------
* Reference, 32 units
* ------------------------------------------------------------------------------

* Unit of every leg, 1 um2 for 3.9 mV of threshold sigma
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

* Switch and cascode as in every leg, so every unit sees the same drain
XSR      ref_c   vdd     ref_d   vss   sg13_lv_nmos w=64u l=0.13u ng=8
XCR      iref    iref    ref_c   vss   sg13_lv_nmos w=64u l=1u ng=8

* ------------------------------------------------------------------------------
* Trim legs, 25 + 1, 2, 4, 8 units
* ------------------------------------------------------------------------------

* 33 units at code 8 against 32 centre the stage on 5 mA, switches as XSR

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
XSA      legs    vdd     leg_m   vss   sg13_lv_nmos w=50u l=0.13u ng=5

* Bit 0
XMB0_1   leg_0   iref    vss     vss   sg13_lv_nmos w=0.5u l=2u
XSB0     legs    t0      leg_0   vss   sg13_lv_nmos w=2u l=0.13u ng=1

* Bit 1
XMB1_1   leg_1   iref    vss     vss   sg13_lv_nmos w=0.5u l=2u
XMB1_2   leg_1   iref    vss     vss   sg13_lv_nmos w=0.5u l=2u
XSB1     legs    t1      leg_1   vss   sg13_lv_nmos w=4u l=0.13u ng=1

* Bit 2
XMB2_1   leg_2   iref    vss     vss   sg13_lv_nmos w=0.5u l=2u
XMB2_2   leg_2   iref    vss     vss   sg13_lv_nmos w=0.5u l=2u
XMB2_3   leg_2   iref    vss     vss   sg13_lv_nmos w=0.5u l=2u
XMB2_4   leg_2   iref    vss     vss   sg13_lv_nmos w=0.5u l=2u
XSB2     legs    t2      leg_2   vss   sg13_lv_nmos w=8u l=0.13u ng=1

* Bit 3
XMB3_1   leg_3   iref    vss     vss   sg13_lv_nmos w=0.5u l=2u
XMB3_2   leg_3   iref    vss     vss   sg13_lv_nmos w=0.5u l=2u
XMB3_3   leg_3   iref    vss     vss   sg13_lv_nmos w=0.5u l=2u
XMB3_4   leg_3   iref    vss     vss   sg13_lv_nmos w=0.5u l=2u
XMB3_5   leg_3   iref    vss     vss   sg13_lv_nmos w=0.5u l=2u
XMB3_6   leg_3   iref    vss     vss   sg13_lv_nmos w=0.5u l=2u
XMB3_7   leg_3   iref    vss     vss   sg13_lv_nmos w=0.5u l=2u
XMB3_8   leg_3   iref    vss     vss   sg13_lv_nmos w=0.5u l=2u
XSB3     legs    t3      leg_3   vss   sg13_lv_nmos w=16u l=0.13u ng=2

* As XCR, so both cascodes run at one current density at code 8
XCL      sum     iref    legs    vss   sg13_lv_nmos w=66u l=1u ng=8

* ------------------------------------------------------------------------------
* Turn-around, 1:1
* ------------------------------------------------------------------------------

* Ten fingers of 10 um, the widest that the models cover, for matching
XPD      sum     sum     vdd     vdd   sg13_lv_pmos w=100u l=1u ng=10
XPO      stack   sum     vdd     vdd   sg13_lv_pmos w=100u l=1u ng=10

* ------------------------------------------------------------------------------
* Replica of M1 and M2, one finger of each
* ------------------------------------------------------------------------------

* One finger each of M1 and M2, at the stage's current density
XM1R     drain_r vbias   vss     vss   sg13_lv_nmos w=2.4u l=0.13u ng=1
XM2R     stack   vdd     drain_r vss   sg13_lv_nmos w=6u l=0.13u ng=1

* ------------------------------------------------------------------------------
* Level shift from stack to vbias
* ------------------------------------------------------------------------------

* vbias = stack - RS * (Iq - In)

* Wide, near threshold, and 1 um long, so it follows XPO's threshold
XQ       q_sw    stack   vdd     vdd   sg13_lv_pmos w=40u l=1u ng=4
* 4 um2 each, so their copies of Iq match within about 0.2 %
XQN      q_d     q_d     vss     vss   sg13_lv_nmos w=2u l=2u ng=1
XSV      vbias   q_d     vss     vss   sg13_lv_nmos w=2u l=2u ng=1
* Draws Iq from sum, so the replica keeps the legs' current
XSN      sum     q_d     vss     vss   sg13_lv_nmos w=2u l=2u ng=1

* In, 1/20 of XPD's current, lets the shift go below zero
XPN      vbias   sum     vdd     vdd   sg13_lv_pmos w=5u l=1u ng=1
* The same In into sum, which the stack gets back through XRS
XPN2     sum     sum     vdd     vdd   sg13_lv_pmos w=5u l=1u ng=1

* 50 kohm: In * RS is about 0.5 V
XRS      stack   vbias   vss   rhigh w=0.5u l=18u

* 0.6 pF across RS makes vbias follow stack at the loop's crossover
XCB      stack   vbias   cap_cmim w=20u l=20u

* ------------------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------------------

* Reference current left on by the SoC goes to vss
XPDI     iref    pd      vss     vss   sg13_lv_nmos w=4u l=0.13u
XPDV     vbias   pd      vss     vss   sg13_lv_nmos w=2u l=0.13u
* On XQ's drain, so its drop leaves Iq and the stack as they were
XPDQ     q_sw    pd_b    q_d     vss   sg13_lv_nmos w=4u l=0.13u
* Holds sum at vdd, so XPD and XPO copy no leakage into the stack
XPDS     sum     pd_b    vdd     vdd   sg13_lv_pmos w=1u l=0.5u
XPDN     pd_b    pd      vss     vss   sg13_lv_nmos w=0.5u l=0.13u
XPDP     pd_b    pd      vdd     vdd   sg13_lv_pmos w=1u l=0.13u

.ends bias_mirror
