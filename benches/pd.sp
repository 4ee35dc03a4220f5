Foslar supply current and input match with pd high
* ==============================================================================
* pd.sp   Supply current and input match in power-down
* ==============================================================================

.include benches/lib/coil.spice
.include benches/lib/board.spice
.include benches/lib/bank_code.spice
.include cells/foslar.spice

.csparam f_band = {f_rf}
.csparam vsupply = {vdd}

* ------------------------------------------------------------------------------
* Supply, reference and ports
* ------------------------------------------------------------------------------

Vsup    vdd 0     dc {vdd}

* The SoC turns the reference off with pd. Ikeep stands for a reference left
* on, from a supply of its own, so the macro's current stays apart from it.
Iref    vdd iref  dc 200u pwl(0 200u 20n 200u 30n 0)
Vkeep   keep 0    dc {vdd}
Ikeep   keep iref dc 0

Vport1  p1 0      dc 0 ac 1 portnum 1 z0 50
XLg     p1 rf_in  coil l={lg}
Cpad    rf_in 0   {c_pad}
XLs     src 0     coil l={ls}
XLd     vdd ld    coil l={ld}
Vport2  rf_out 0  dc 0 ac 0 portnum 2 z0 50

* ------------------------------------------------------------------------------
* SoC side, test mode on and the test clock running
* ------------------------------------------------------------------------------

* test_en stays high and the 20 MHz clock runs, so the run shows pd turning
* the test mode off on its own. pd rises at 20 ns through the macro's buffer.
Vpd     pd_src 0  dc 0 pwl(0 0 20n 0 20.2n {vdd})
Rpd     pd_src pd 1k
Vtest   test_en 0 {vdd}
Vclk    clk_src 0 pulse(0 {vdd} 10n 1n 1n 24n 50n)
Rclk    clk_src clk 50
Vlevel  level 0   0.5
Vcode   code_level 0     {bank_code_typ}
Xcode   code_level bk0 bk1 bk2 bk3 vdd bank_code
Vbt0    bt0 0     0
Vbt1    bt1 0     0
Vbt2    bt2 0     0
Vbt3    bt3 0     {vdd}

* ------------------------------------------------------------------------------
* Macro
* ------------------------------------------------------------------------------

Xfoslar rf_in src ld rf_out iref bt0 bt1 bt2 bt3 bk0 bk1 bk2 bk3
+       test_en pd clk level cmp vdd 0 foslar

.control
set noaskquit

* Input match for a receiver that shares the antenna, from the operating
* point with pd high and the reference off
alter vpd dc = $&vsupply
alter iref dc = 0
sp lin 1 $&f_band $&f_band
let pd_s11_db = db(s_1_1)
let pd_s21_db = db(s_2_1)
echo "pd_s11_db = $&pd_s11_db"
echo "pd_s21_db = $&pd_s21_db"
alter vpd dc = 0
alter iref dc = 200u

save i(vsup) v(iref)

* Awake at the start, from the operating point with pd low. Steps of up to
* 0.5 ns, because with the comparator left clocked in power-down longer ones
* stopped on a timestep too small. The current still falls slowly after 1 us,
* so the mean from 1 to 1.5 us overstates it a little.
tran 1n 1.5u 0 0.5n
meas tran awake_a avg i(vsup) from=5n to=15n
meas tran supply_a avg i(vsup) from=1u to=1.5u
meas tran early_a avg i(vsup) from=0.5u to=1u
let awake_ma = -1000 * awake_a
let pd_current_ua = -1e6 * supply_a
let pd_current_drift_ua = 1e6 * abs(supply_a - early_a)
echo "awake_ma = $&awake_ma"
echo "pd_current_ua = $&pd_current_ua"
echo "pd_current_drift_ua = $&pd_current_drift_ua"

* The reference left on
alter ikeep dc = 200u
tran 1n 1.5u 0 0.5n
meas tran supply_a avg i(vsup) from=1u to=1.5u
meas tran iref_v max v(iref) from=1u to=1.5u
let pd_iref_current_ua = -1e6 * supply_a
let pd_iref_pin_mv = 1000 * iref_v
echo "pd_iref_current_ua = $&pd_iref_current_ua"
echo "pd_iref_pin_mv = $&pd_iref_pin_mv"
alter ikeep dc = 0

.endc

.end
