sparam bench
* ==============================================================================
* sparam.sp   S-parameters over the sixteen bank codes
* ==============================================================================

.include benches/lib/coil.spice
.include benches/lib/board.spice
.include benches/lib/bank_code.spice
.include cells/foslar.spice

* ------------------------------------------------------------------------------
* Supply, reference and test mode off
* ------------------------------------------------------------------------------

Vdd    vdd    0      {vdd}
Iref   vdd    iref   200u
Vbt0   bt0    0      0
Vbt1   bt1    0      0
Vbt2   bt2    0      0
Vbt3   bt3    0      {vdd}
Vtest  test_en 0     0
Vpd    pd      0     0
Vclk   clk    0      0
Vlevel level  0      0.5

* ------------------------------------------------------------------------------
* Macro
* ------------------------------------------------------------------------------

Xfoslar rf_in src ld rf_out iref bt0 bt1 bt2 bt3 b0 b1 b2 b3
+       test_en pd clk level cmp vdd 0 foslar

Xlg    port1  rf_in  coil   l={lg}
Cpad   rf_in  0      {c_pad}
Xls    src    0      coil   l={ls}
Xld    vdd    ld     coil   l={ld}

* ------------------------------------------------------------------------------
* Ports and bank code
* ------------------------------------------------------------------------------

V1     port1  0      dc 0 ac 1 portnum 1 z0 50
V2     rf_out 0      dc 0 ac 0 portnum 2 z0 50

Vcode  code_level   0      0
Xcode  code_level   b0 b1 b2 b3 vdd  bank_code

* Corner temperature, kept for the return from the nominal pass
Btemp  tcorner 0     v=temper

.control
set wr_singlescale
set wr_vecnames
op
setplot const
let tcorner = op1.tcorner
let vcorner = op1.vdd
echo "corner_temp = $&tcorner"
echo "corner_vdd = $&vcorner"

* A part keeps one fused code, so the code is chosen at 1.2 V and 27 C and
* judged at the corner's own supply and temperature
let pass = 0
while pass < 2
  if pass = 0
    option temp=27
    alter vdd dc = 1.2
    let vsupply = 1.2
    set prefix = nominal
  else
    option temp=$&tcorner
    alter vdd dc = $&vcorner
    let vsupply = vcorner
    set prefix = corner
  end

  let code = 0
  while code < 16
    alter vcode dc = $&code
    sp lin 991 0.1g 10g
    set number = $&code
    wrdata {$prefix}_{$number}.txt s_1_1 s_2_1 s_1_2 s_2_2
    setplot const
    destroy all
    let code = code + 1
  end
  let pass = pass + 1
end
.endc

.end
