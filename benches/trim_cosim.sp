Foslar input-match trim with trim_ctrl co-simulated
* ==============================================================================
* trim_cosim.sp   Co-simulated trim sweep and kept-code gain
* ==============================================================================

@HEADER@
.include benches/lib/coil.spice
.include benches/lib/board.spice
.include cells/foslar.spice

.param   a_trim  = {2*sqrt(100*pwr(10, (p_trim_dbm - 30)/10))}
.param   a_gain  = 6.325e-3
.param   t_gain  = 5.9u
.csparam a_gain  = {a_gain}
.csparam t_gain  = {t_gain}
.csparam t_stop  = 6.05u
.csparam t_step  = 30p
.csparam vsupply = {vdd}

* The sweep is 5 us of a 2 GHz tone. A relative tolerance of 1e-3 with the
* trapezoidal rule runs it three times faster than the configuration's 1e-4
* with gear. The step is held to 30 ps, 17 points a period at f_trim, because
* the whole macro did not finish the sweep in 90 minutes at 10 ps. The
* trapezoidal rule moves the tone up by about (2 pi f h)^2 / 12, 1.3 % at 30 ps,
* so the readings belong to about 2.04 GHz. This is an open item.
.option reltol=1e-3 method=trap

* ------------------------------------------------------------------------------
* Supply, reference and ports
* ------------------------------------------------------------------------------

Vsup    supply 0  pwl(0 0 100n {vdd})
Rsup    supply vdd 0.1
Iref    vdd iref  200u

* The trim tone is p_trim_dbm available, the gain tone -40 dBm, both from 50 ohm.
* The tone moves to 2.45 GHz once the sweep is over, at the code it kept.
Btone   tone 0    v = time < t_gain ? a_trim*sin(6.283185307*f_trim*time) : a_gain*sin(6.283185307*f_rf*time)
Vport1  tone p1   dc 0 ac 1 portnum 1 z0 50
XLg     p1 rf_in  coil l={lg}
XLs     src 0     coil l={ls}
XLd     vdd ld    coil l={ld}
Vport2  rf_out 0  dc 0 portnum 2 z0 50

* ------------------------------------------------------------------------------
* Tester
* ------------------------------------------------------------------------------

Vclk    clk_src 0     pulse(0 {vdd} 10n 1n 1n 24n 50n)
Rclk    clk_src clk   50
Vrst    rst_src 0     pwl(0 0 150n 0 151n {vdd})
Rrst    rst_src rst_n 1k
Vtest   test_src 0    pwl(0 0 200n 0 201n {vdd})
Rtest   test_src test_en 1k
* Start waits 0.5 us after test_en, as the production trim does, for the
* detector bias to settle at the slow and cold corner
Vstart  start_src 0   pwl(0 0 700n 0 701n {vdd} 900n {vdd} 901n 0)
Rstart  start_src start 1k
Vlevel  level_src 0   dc {level_trim}
Rlevel  level_src level 1k
Vbc0    bc0 0  0
Vbc1    bc1 0  0
Vbc2    bc2 0  0
Vbc3    bc3 0  0
Vbt0    bt0 0  0
Vbt1    bt1 0  0
Vbt2    bt2 0  0
Vbt3    bt3 0  {vdd}

* ------------------------------------------------------------------------------
* Controller
* ------------------------------------------------------------------------------

Actl_in  [clk rst_n test_en start cmp bc3 bc2 bc1 bc0]
+        [d_clk d_rst d_test d_start d_cmp d_bc3 d_bc2 d_bc1 d_bc0] to_logic
Actl     [d_clk d_rst d_test d_start d_cmp d_bc3 d_bc2 d_bc1 d_bc0]
+        [d_bk3 d_bk2 d_bk1 d_bk0 d_kp3 d_kp2 d_kp1 d_kp0 d_done d_wide d_empty] trim_ctrl
Actl_out [d_bk3 d_bk2 d_bk1 d_bk0 d_kp3 d_kp2 d_kp1 d_kp0 d_done d_wide d_empty]
+        [bk3 bk2 bk1 bk0 kp3 kp2 kp1 kp0 done wide empty] from_logic
.model to_logic   adc_bridge in_low={vdd/2} in_high={vdd/2}
.model from_logic dac_bridge out_low=0 out_high={vdd} t_rise=150p t_fall=150p
.model trim_ctrl  d_cosim simulation="ivlng" sim_args=["@VVP@"]

* ------------------------------------------------------------------------------
* Macro
* ------------------------------------------------------------------------------

Xfoslar rf_in src ld rf_out iref bt0 bt1 bt2 bt3 bk0 bk1 bk2 bk3
+       test_en clk level cmp vdd 0 foslar

.control
set noaskquit

save v(bk0) v(bk1) v(bk2) v(bk3) v(kp0) v(kp1) v(kp2) v(kp3) v(done) v(wide) v(empty) v(rf_out) v(xfoslar.vdet) v(cmp)
tran 50p $&t_stop 0 $&t_step

* ------------------------------------------------------------------------------
* Detector readings at the last strobe of each code
* ------------------------------------------------------------------------------

let half = vsupply / 2
meas tran t_code1 when v(bk0)=$&half rise=1 from=700n
let code = 0
while code < 16
  let t_read = t_code1 + (code - 1) * 300n + 248n
  let reading = -1
  meas tran reading find v(xfoslar.vdet) at=$&t_read
  echo "reading_code$&code = $&reading"
  let t_decided = t_read + 30n
  let decided = -1
  meas tran decided find v(cmp) at=$&t_decided
  echo "decision_code$&code = $&decided"
  let code = code + 1
end

let t_end = t_gain - 20n
foreach node done wide empty kp0 kp1 kp2 kp3 bk0 bk1 bk2 bk3
  let level_at_end = -1
  meas tran level_at_end find v($node) at=$&t_end
  echo "$node = $&level_at_end"
end

let t_from = t_gain + 60n
meas tran out_pp pp v(rf_out) from=$&t_from to=$&t_stop
let kept_gain_db = 20 * log10(out_pp / a_gain)
echo "kept_gain_db = $&kept_gain_db"
.endc

.end
