Foslar exhaustive S11 sweep over the bank code
* ==============================================================================
* trim_s11.sp   Worst in-band S11 at each bank code
* ==============================================================================

@HEADER@
.include benches/lib/coil.spice
.include benches/lib/board.spice
.include cells/foslar.spice

.csparam vsupply = {vdd}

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
* Logic levels, test mode off
* ------------------------------------------------------------------------------

Vtest   test_en 0  0
Vpd     pd      0  0
Vclk    clk 0      0
Vlevel  level 0    0.5
Vbk0    bk0 0  0
Vbk1    bk1 0  0
Vbk2    bk2 0  0
Vbk3    bk3 0  0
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
  let b0 = (code % 2) * vsupply
  let b1 = (floor(code / 2) % 2) * vsupply
  let b2 = (floor(code / 4) % 2) * vsupply
  let b3 = (floor(code / 8) % 2) * vsupply
  alter vbk0 dc = $&b0
  alter vbk1 dc = $&b1
  alter vbk2 dc = $&b2
  alter vbk3 dc = $&b3
  sp lin 9 2.40G 2.48G
  let s11_worst = vecmax(db(s_1_1))
  echo "s11_code$&code = $&s11_worst"
  * The sixth point is 2.45 GHz
  let s21_rf = db(s_2_1)[5]
  echo "s21_code$&code = $&s21_rf"
  destroy
  let code = code + 1
end
.endc

.end
