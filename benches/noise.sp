noise bench
* ==============================================================================
* noise.sp   Noise figure at 2.45 GHz at the best bank code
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
* Source, load and bank code
* ------------------------------------------------------------------------------

Vin    source 0      dc 0 ac 1
Rsource source port1 50
Rload  rf_out 0      50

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

* Input match of every code at 1.2 V and 27 C, for the choice of code
option temp=27
alter vdd dc = 1.2
let code = 0
while code < 16
  alter vcode dc = $&code
  ac lin 9 2.40g 2.48g
  let s11 = 2*v(port1) - 1
  set number = $&code
  wrdata nominal_{$number}.txt s11
  setplot const
  destroy all
  let code = code + 1
end

* Noise of every code at the corner. The instance temp of a resistor is
* read 27 C high in .noise, so the source is held at 290 K through dtemp.
option temp=$&tcorner
alter vdd dc = $&vcorner
alter rsource dtemp = 16.85 - tcorner
let code = 0
while code < 16
  alter vcode dc = $&code
  noise v(rf_out) vin lin 1 2.45g 2.45g 1
  setplot noise1
  set number = $&code
  wrdata noise_{$number}.txt onoise_spectrum inoise_spectrum onoise_rsource onoise_rload
  setplot const
  destroy all
  let code = code + 1
end
.endc

.end
