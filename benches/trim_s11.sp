Foslar S11 and drain amplitude over the bank code
* ==============================================================================
* trim_s11.sp   Worst in-band S11, or drain amplitude at f_trim, by code
* ==============================================================================

@HEADER@
.include benches/lib/coil.spice
.include benches/lib/board.spice
.include benches/lib/bank_code.spice
.include cells/foslar.spice

* 0 for S11 and S21 with test mode off, 1 for the drain amplitude at f_trim
* with test mode on and the tester's level
.param   test_mode = 0
.csparam test_mode = {test_mode}
.csparam f_trim    = {f_trim}

* ------------------------------------------------------------------------------
* Supply, reference and ports
* ------------------------------------------------------------------------------

Vsup    vdd 0     {vdd}
Iref    vdd iref  200u
Vport1  p0 0      dc 0 ac 1 portnum 1 z0 50
XLg     p0 rf_in  coil l={lg}
XLs     src 0     coil l={ls}
XLd     vdd ld    coil l={ld}
Vport2  rf_out 0  dc 0 portnum 2 z0 50

* ------------------------------------------------------------------------------
* Logic levels, clock stopped low
* ------------------------------------------------------------------------------

Vtest   test_en 0  {test_mode*vdd}
Vpd     pd      0  0
Vclk    clk 0      0
Vlevel  level 0    {0.5 + test_mode*(level_trim - 0.5)}
Vcode   code_level 0     0
Xcode   code_level bk0 bk1 bk2 bk3 vdd bank_code
Vbt0    bt0 0  0
Vbt1    bt1 0  0
Vbt2    bt2 0  0
Vbt3    bt3 0  {vdd}

Xfoslar rf_in src ld rf_out iref bt0 bt1 bt2 bt3 bk0 bk1 bk2 bk3
+       test_en pd clk level cmp vdd 0 foslar

.control
set noaskquit
let code = 0
while code < 16
  alter vcode dc = $&code
  if test_mode = 0
    sp lin 9 2.40G 2.48G
    let s11_worst = vecmax(db(s_1_1))
    echo "s11_code$&code = $&s11_worst"
    * The sixth point is 2.45 GHz
    let s21_rf = db(s_2_1)[5]
    echo "s21_code$&code = $&s21_rf"
  else
    ac lin 1 $&f_trim $&f_trim
    let drain = vecmax(mag(v(ld)))
    echo "drain_code$&code = $&drain"
  end
  destroy
  let code = code + 1
end
.endc

.end
