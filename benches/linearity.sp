linearity bench
* ==============================================================================
* linearity.sp   Two-tone and swept-power transients at code 8
* ==============================================================================

.include benches/lib/coil.spice
.include benches/lib/board.spice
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
Xls    src    0      coil   l={ls}
Xld    vdd    ld     coil   l={ld}

* ------------------------------------------------------------------------------
* Source, load and bank code
* ------------------------------------------------------------------------------

* Two tones 50 MHz apart about 2.45 GHz, both on the 25 MHz grid of a
* 40 ns window. Amplitudes are EMFs into 50 ohm, set from the control block.
Vtone1 tone   0      dc 0 sin(0 0 2.425g)
Vtone2 source tone   dc 0 sin(0 0 2.475g)
Rsource source port1 50
Rload  rf_out 0      50

* Code 8 is the best code of the sparam bench at typical
Vb0    b0     0      0
Vb1    b1     0      0
Vb2    b2     0      0
Vb3    b3     0      {vdd}

.control
set wr_singlescale
set wr_vecnames
save v(port1) v(rf_out)

* Steps of 4 ps give 100 points a period at 2.45 GHz

* Two tones of -30 dBm each, 10 ns to settle, then 40 ns
let emf = 2*sqrt(2*50*1e-3*10^(-30/10))
alter vtone1 sin = [ 0 $&emf 2.425g ]
alter vtone2 sin = [ 0 $&emf 2.475g ]
tran 2p 50n 9.9n 4p
wrdata twotone.txt v(rf_out)
setplot const
destroy all

* One tone at 2.45 GHz, -35 to -3 dBm, 4 ns to settle, then 20 cycles
alter vtone2 sin = [ 0 0 2.475g ]
let power = -35
while power < -2
  let emf = 2*sqrt(2*50*1e-3*10^(power/10))
  alter vtone1 sin = [ 0 $&emf 2.45g ]
  tran 2p 12.16327n 3.9n 4p
  set label = $&power
  wrdata sweep_{$label}.txt v(rf_out)
  setplot const
  destroy all
  let power = power + 2
end
.endc

.end
