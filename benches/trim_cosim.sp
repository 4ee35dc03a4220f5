Foslar input-match trim with trim_ctrl co-simulated
* ==============================================================================
* trim_cosim.sp   Co-simulated trim sweep and kept-code gain
* ==============================================================================

@HEADER@
.include benches/lib/coil.spice
.include benches/lib/board.spice
.include benches/lib/bank_code.spice
.include cells/foslar.spice

* ------------------------------------------------------------------------------
* Step, tolerance and tones
* ------------------------------------------------------------------------------

* At a uniform step h the trapezoidal rule shows the circuit a source tone f as
* tan(pi f h) / (pi h), 0.7 % high at 15 ps, so both tones are pre-warped from
* t_step. The pre-warp holds only while every step is t_step. With the
* controller's bridges in the deck and the default chgtol, the truncation-error
* control cut the step to 6.5 ps twice in every period of the tone (trtol had no
* effect), so chgtol is raised until it no longer acts, also at a reltol of
* 1e-5, and t_step alone sets the accuracy. Every run prints full_step_share.
* At 20 ps the reading of code 8 moved 0.059 mV at half the step (held-code
* runs, typ, extracted core), so the step is 15 ps.
.param   t_step  = 15p
* KLU ran a held-code run 10 % faster and read the same within 1 uV (typ, extracted core)
.option  reltol=1e-4 method=trap klu chgtol=1e-8

.param   pi_step       = {3.14159265358979*t_step}
.param   f_trim_warped = {atan(pi_step*f_trim)/pi_step}
.param   f_rf_warped   = {atan(pi_step*f_rf)/pi_step}
.param   a_trim        = {2*sqrt(100*pwr(10, (p_trim_dbm - 30)/10))}
.param   a_gain        = 6.325e-3
.param   t_gain        = 5.9u
.csparam a_gain        = {a_gain}
.csparam t_gain        = {t_gain}
.csparam t_stop        = 6.05u
.csparam t_step        = {t_step}
.csparam t_settle      = 248n
.csparam held_code     = -1
.csparam vsupply       = {vdd}

* Level search of a held-code run, from the strobe after its read
.param   search        = 0
.param   t_search      = 1410.5n
.param   search_window = 2m
.param   search_steps  = 10
.param   search_reach  = {search_window*(1 - pwr(2, -search_steps))}
.csparam search        = {search}
.csparam t_search      = {t_search}
.csparam search_window = {search_window}
.csparam search_steps  = {search_steps}
.csparam search_reach  = {search_reach}

* ------------------------------------------------------------------------------
* Supply, reference and ports
* ------------------------------------------------------------------------------

Vsup    supply 0  pwl(0 0 100n {vdd})
Rsup    supply vdd 0.1
Iref    vdd iref  200u

* The trim tone is p_trim_dbm available, the gain tone -40 dBm, both from 50 ohm.
* The tone moves to f_rf once the sweep is over, at the code it kept.
Btone   tone 0    v = time < t_gain ? a_trim*sin(6.283185307*f_trim_warped*time) : a_gain*sin(6.283185307*f_rf_warped*time)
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
Vpd     pd_src 0      0
Rpd     pd_src pd     1k
* Start waits 0.5 us after test_en, as the production trim does, for the
* detector bias to settle at the slow and cold corner
Vstart  start_src 0   pwl(0 0 700n 0 701n {vdd} 900n {vdd} 901n 0)
Rstart  start_src start 1k
Blevel  level_src 0   v = level_trim + v(search_on)*(v(held) + v(offset) - level_trim)
Rlevel  level_src level 1k
* A reference run holds its code on bank_code and gets no start. The bank then
* takes bank_code through the controller and the same bridges as in the sweep.
Vcode   code_level 0  0
Xcode   code_level bc0 bc1 bc2 bc3 vdd bank_code
Vbt0    bt0 0  0
Vbt1    bt1 0  0
Vbt2    bt2 0  0
Vbt3    bt3 0  {vdd}

* ------------------------------------------------------------------------------
* Level search
* ------------------------------------------------------------------------------

* A held-code run bisects the level around its reading, one strobe a step. held
* keeps vdet from the read on, and each step moves offset by half the last step
* towards the decision, 4.5 to 15.5 ns after its strobe. The level then settles
* for 35 ns, over six of the level filter's time constants, so its lag does not
* enter the flip. The sweep keeps the fixed level.
Bhold   0 held    i = 1m*(v(xfoslar.vdet) - v(held))*v(track)
Chold   held 0    1p
Rhold   held 0    1T
Vtrack  track 0   pwl(0 1 {t_search - 2.5n} 1 {t_search - 2n} 0)
Von     search_on 0  pwl(0 0 {t_search + 4.5n} 0 {t_search + 5.5n} {search})
Vstep   step_on 0    pulse(0 {search} {t_search + 54.5n} 1n 1n 9n 50n {search_steps})
Boffset 0 offset  i = 1p/10n*search_window*pwr(2, -floor((time - t_search)/50n))
+                 * v(step_on)*(v(cmp) > vdd/2 ? 1 : -1)
Coffset offset 0  1p
Roffset offset 0  1T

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
.model trim_ctrl  d_cosim simulation="ivlng" sim_args=["@VVP@"]

* ------------------------------------------------------------------------------
* Macro
* ------------------------------------------------------------------------------

Xfoslar rf_in src ld rf_out iref bt0 bt1 bt2 bt3 bk0 bk1 bk2 bk3
+       test_en pd clk level cmp vdd 0 foslar

.control
set noaskquit

save v(bk0) v(bk1) v(bk2) v(bk3) v(kp0) v(kp1) v(kp2) v(kp3) v(done) v(wide) v(empty) v(rf_out) v(xfoslar.vdet) v(cmp) v(clk) v(test_en) v(level_src) v(held)
tran 50p $&t_stop 0 $&t_step
let half = vsupply / 2

* Share of the run at the full step
let last = length(time) - 1
let before = last - 1
let steps = time[1,$&last] - time[0,$&before]
let full = steps ge 0.999 * t_step
let full_step_share = mean(full * steps) / mean(steps)
echo "full_step_share = $&full_step_share"

* ------------------------------------------------------------------------------
* Reference reading of a held code
* ------------------------------------------------------------------------------

* Read at the sweep's clock phase, on the first edge that leaves the read at
* least 1.2 us after test_en. The gate's bias settles through Rb and the 5.4 pF
* Cdc, and a read 0.4 us after test_en came 1.7 mV under the sweep's (typ).
if held_code >= 0
  meas tran t_test when v(test_en)=$&half rise=1
  let t_from = t_test + 1200n - t_settle
  meas tran t_edge when v(clk)=$&half rise=1 from=$&t_from
  let t_read = t_edge + t_settle
  let reading = -1
  meas tran reading find v(xfoslar.vdet) at=$&t_read
  let after_test_ns = (t_read - t_test) * 1e9
  let t_decided = t_read + 30n
  let decided = -1
  meas tran decided find v(cmp) at=$&t_decided
  echo "reference_code$&held_code = $&reading"
  echo "reference_decision = $&decided"
  echo "reference_after_test_ns = $&after_test_ns"

  * Mean of vdet over the clock period that ends at the read
  let t_mean = t_read - 50n
  let reading_mean = -1
  meas tran reading_mean avg v(xfoslar.vdet) from=$&t_mean to=$&t_read
  echo "reference_mean = $&reading_mean"

  * The search must start on the strobe after the read
  if search gt 0
    if abs(t_read + 2n - t_search) gt 0.5n
      echo "Error: the level search starts at $&t_search s, not on the strobe after the read"
      quit
    end
    let t_flip = t_search + (search_steps + 0.4) * 50n
    let flip = -1
    meas tran flip find v(level_src) at=$&t_flip
    let held_level = -1
    meas tran held_level find v(held) at=$&t_flip
    let search_edge = abs(flip - held_level) gt 0.99 * search_reach
    echo "reference_flip = $&flip"
    echo "reference_search_edge = $&search_edge"
  end
  quit
end

* ------------------------------------------------------------------------------
* Detector readings before the last strobe of each code
* ------------------------------------------------------------------------------

* Each code's dwell starts on the clock edge that moves bk0 to code 1 and runs
* six periods, and every read falls t_settle after its start
meas tran t_code1 when v(bk0)=$&half rise=1 from=700n
let t_launch = t_code1 - 25n
meas tran t_edge1 when v(clk)=$&half rise=1 from=$&t_launch
let code = 0
while code < 16
  let t_read = t_edge1 + (code - 1) * 300n + t_settle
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
