Foslar tone gain from power-up with trim_ctrl co-simulated
* ==============================================================================
* tran.sp   Whole-macro tone gain from a supply ramp
* ==============================================================================

.include benches/lib/coil.spice
.include benches/lib/board.spice
.include benches/lib/bank_code.spice
.include cells/foslar.spice

.param   a_tone  = 6.325e-3
.csparam a_tone  = {a_tone}
.csparam vsupply = {vdd}

* A relative tolerance of 1e-3 with the trapezoidal rule runs this tone
* four times faster than the configuration's 1e-4 with gear. The 10 ps step
* gives 41 points a period at 2.45 GHz. At 20 ps the gain read 0.05 dB low,
* at 5 ps 0.01 dB high (typ, schematic).
.option reltol=1e-3 method=trap

* ------------------------------------------------------------------------------
* Supply, reference and ports
* ------------------------------------------------------------------------------

Vsup    supply 0  pwl(0 0 100n {vdd})
Rsup    supply vdd 0.1
Iref    vdd iref  200u

* -40 dBm available from 50 ohm at 2.45 GHz
Vport1  p1 0     dc 0 sin(0 {a_tone} {f_rf}) portnum 1 z0 50
XLg     p1 rf_in  coil l={lg}
XLs     src 0     coil l={ls}
XLd     vdd ld    coil l={ld}
Vport2  rf_out 0  dc 0 portnum 2 z0 50

* ------------------------------------------------------------------------------
* SoC side, test mode off
* ------------------------------------------------------------------------------

Vclk    clk 0      0
Vrst    rst_src 0  pwl(0 0 150n 0 151n {vdd})
Rrst    rst_src rst_n 1k
Vtest   test_en 0  0
Vpd     pd      0  0
Vstart  start 0    0
Vlevel  level 0    0.5
Vbt0    bt0 0  0
Vbt1    bt1 0  0
Vbt2    bt2 0  0
Vbt3    bt3 0  {vdd}

* ------------------------------------------------------------------------------
* Fused bank code of the corner
* ------------------------------------------------------------------------------

* The corner is known here only by its supply and temperature. A pair that
* is not one of the four corners gives code -1, and the control section then
* stops the run with an error.
Btemp   tcorner 0  v=temper
Bcode   code 0     v = abs({vdd}-1.20) < 1e-3 && abs(v(tcorner)-27) < 0.5 ? {bank_code_typ}
+                    : abs({vdd}-1.08) < 1e-3 && abs(v(tcorner)-85) < 0.5 ? {bank_code_slow_hot}
+                    : abs({vdd}-1.08) < 1e-3 && abs(v(tcorner)+40) < 0.5 ? {bank_code_slow_cold}
+                    : abs({vdd}-1.32) < 1e-3 && abs(v(tcorner)+40) < 0.5 ? {bank_code_fast_cold}
+                    : -1
Xcode   code bc0 bc1 bc2 bc3 vdd bank_code

* ------------------------------------------------------------------------------
* Controller
* ------------------------------------------------------------------------------

Actl_in  [clk rst_n test_en pd start cmp bc3 bc2 bc1 bc0]
+        [d_clk d_rst d_test d_pd d_start d_cmp d_bc3 d_bc2 d_bc1 d_bc0] to_logic
Actl     [d_clk d_rst d_test d_pd d_start d_cmp d_bc3 d_bc2 d_bc1 d_bc0]
+        [d_bk3 d_bk2 d_bk1 d_bk0 d_kp3 d_kp2 d_kp1 d_kp0 d_done d_wide d_empty] trim_ctrl
Actl_out [d_bk3 d_bk2 d_bk1 d_bk0 d_kp3 d_kp2 d_kp1 d_kp0 d_done d_wide d_empty]
+        [bk3 bk2 bk1 bk0 kp3 kp2 kp1 kp0 done wide empty] from_logic
.model to_logic   adc_bridge in_low={vdd/2} in_high={vdd/2}
.model from_logic dac_bridge out_low=0 out_high={vdd} t_rise=150p t_fall=150p
.model trim_ctrl  d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trim_ctrl_cosim.vvp"]

* ------------------------------------------------------------------------------
* Macro
* ------------------------------------------------------------------------------

Xfoslar rf_in src ld rf_out iref bt0 bt1 bt2 bt3 bk0 bk1 bk2 bk3
+       test_en pd clk level cmp vdd 0 foslar

.control
set noaskquit
save v(rf_out) v(bk0) v(bk1) v(bk2) v(bk3) v(code) v(tcorner) i(vsup)
tran 50p 500n 0 10p

meas tran fused_code find v(code) at=450n
if fused_code lt 0
  let corner_temp = v(tcorner)[0]
  echo "Error: no fused bank code is kept for $&vsupply V and $&corner_temp C"
  quit 1
end

* Bank pins read back
meas tran bank0 find v(bk0) at=450n
meas tran bank1 find v(bk1) at=450n
meas tran bank2 find v(bk2) at=450n
meas tran bank3 find v(bk3) at=450n
let high = vsupply / 2
let bank_code = (bank0 gt high) + 2*(bank1 gt high) + 4*(bank2 gt high) + 8*(bank3 gt high)
echo "bank_code = $&bank_code"
if bank_code ne floor(fused_code + 0.5)
  echo "Error: the bank pins read code $&bank_code, not the fused $&fused_code"
  quit 1
end

meas tran out_pp pp v(rf_out) from=400n to=500n
meas tran supply_a avg i(vsup) from=400n to=500n
let gain_db = 20 * log10(out_pp / a_tone)
let supply_ma = -1000 * supply_a
echo "gain_db = $&gain_db"
echo "supply_ma = $&supply_ma"
.endc

.end
