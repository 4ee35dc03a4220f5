* ==============================================================================
* bias_mirror.spice   Replica bias with a 4-bit reference trim
* ==============================================================================

.subckt bias_mirror iref t0 t1 t2 t3 pd vbias vdd vss

* ------------------------------------------------------------------------------
* Reference, 32 units
* ------------------------------------------------------------------------------

* Unit of every leg, 1 um2 for 3.9 mV of threshold sigma. It runs in triode
* with 0.2 to 0.3 V on its drain, so every leg must see the reference's drain.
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

* Switch and cascode at 2 um and 1 um a unit, as in every leg, so every
* unit sees the same drain voltage
XSR      ref_c   vdd     ref_d   vss   sg13_lv_nmos w=64u l=0.13u ng=8
XCR      iref    iref    ref_c   vss   sg13_lv_nmos w=64u l=1u ng=8

* ------------------------------------------------------------------------------
* Trim legs, 25 + 1, 2, 4, 8 units
* ------------------------------------------------------------------------------

* Code 8 puts 33 units on sum against the reference's 32, which centres the
* stage current on 5 mA at code 8. Each leg's switch is 2 um a unit, as XSR,
* in fingers of up to 10 um, so every leg drops the same few millivolts.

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

* Leg cascode as wide as the reference's, so at code 8 both run at the same
* current density and the units of both see the same drain. Both are 1 um
* long, so sum's swing with vdd moves legs by a few millivolts only.
XCL      sum     iref    legs    vss   sg13_lv_nmos w=66u l=1u ng=8

* ------------------------------------------------------------------------------
* Turn-around, 1:1
* ------------------------------------------------------------------------------

* Long and wide for matching, ten fingers of 10 um, the widest finger the
* kit's models cover. The loop below holds XPO's drain one PMOS threshold
* under vdd, so XPO stays saturated at every corner.
XPD      sum     sum     vdd     vdd   sg13_lv_pmos w=100u l=1u ng=10
XPO      stack   sum     vdd     vdd   sg13_lv_pmos w=100u l=1u ng=10

* ------------------------------------------------------------------------------
* Replica of M1 and M2, one finger of each
* ------------------------------------------------------------------------------

* One 2.4 um finger of M1 and one 6 um finger of M2, at the stage's own
* current density. XM2R has its gate at vdd like M2, so drain_r follows the
* drain of M1.
XM1R     drain_r vbias   vss     vss   sg13_lv_nmos w=2.4u l=0.13u ng=1
XM2R     stack   vdd     drain_r vss   sg13_lv_nmos w=6u l=0.13u ng=1

* ------------------------------------------------------------------------------
* Level shift from stack to vbias
* ------------------------------------------------------------------------------

* vbias = stack - RS * (Iq - In). XQ senses XPO's drain: its current Iq
* falls steeply as stack rises, so the loop settles with stack one XQ
* source-gate voltage under vdd, about 0.4 V, which leaves XM2R 0.1 V or
* more above saturation. The shift runs from about -0.1 V at slow_cold to
* +0.3 V at fast_cold.

* XQ is wide, so it runs near threshold at 3 to 11 uA, and 1 um long like
* XPO, so its threshold follows XPO's. XQN, XSV and XSN are 4 um2 each, so
* the mismatch of their copies of Iq moves the replica by an estimated 0.2 %.
XQ       q_sw    stack   vdd     vdd   sg13_lv_pmos w=40u l=1u ng=4
XQN      q_d     q_d     vss     vss   sg13_lv_nmos w=2u l=2u ng=1
XSV      vbias   q_d     vss     vss   sg13_lv_nmos w=2u l=2u ng=1
* XSN draws Iq from sum too, so XPO supplies the Iq that leaves the stack
* through XRS, and the replica keeps the legs' current
XSN      sum     q_d     vss     vss   sg13_lv_nmos w=2u l=2u ng=1

* In, 1/20 of XPD's current, lets the shift go below zero. XPN2 feeds sum
* the same In, so XPO carries In less and the stack gets it back through XRS.
XPN      vbias   sum     vdd     vdd   sg13_lv_pmos w=5u l=1u ng=1
XPN2     sum     sum     vdd     vdd   sg13_lv_pmos w=5u l=1u ng=1

* 50 kohm: In * RS is about 0.5 V
XRS      stack   vbias   vss   rhigh w=0.5u l=18u

* 0.6 pF across RS makes vbias follow stack at the loop's crossover
XCB      stack   vbias   cap_cmim w=20u l=20u

* ------------------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------------------

* pd high pulls iref and vbias to vss, cuts XQ from XQN and lifts sum to vdd,
* so no branch of the mirror or the stage conducts. A reference current that
* the SoC leaves on goes to vss through XPDI.
XPDI     iref    pd      vss     vss   sg13_lv_nmos w=4u l=0.13u
XPDV     vbias   pd      vss     vss   sg13_lv_nmos w=2u l=0.13u
* On XQ's drain, where its drop leaves Iq and the stack as they were. With
* the stack at vss XQ would otherwise run fully on into XQN.
XPDQ     q_sw    pd_b    q_d     vss   sg13_lv_nmos w=4u l=0.13u
* Without it XPD and XPO copy the legs' leakage into the stack
XPDS     sum     pd_b    vdd     vdd   sg13_lv_pmos w=1u l=0.5u
XPDN     pd_b    pd      vss     vss   sg13_lv_nmos w=0.5u l=0.13u
XPDP     pd_b    pd      vdd     vdd   sg13_lv_pmos w=1u l=0.13u

.ends bias_mirror
