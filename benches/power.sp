Foslar supply power from power-up with the test mode off
* ==============================================================================
* power.sp   Supply power, detector and comparator off
* ==============================================================================

.include benches/lib/coil.spice
.include benches/lib/board.spice
.include benches/lib/bank_code.spice
.include cells/foslar.spice

* ------------------------------------------------------------------------------
* Supply, reference and ports
* ------------------------------------------------------------------------------

Vsup    supply 0  pwl(0 0 100n {vdd})
Rsup    supply vdd 0.1
Iref    vdd iref  200u
Vport1  p0 0      dc 0 portnum 1 z0 50
XLg     p0 rf_in  coil l={lg}
XLs     src 0     coil l={ls}
XLd     vdd ld    coil l={ld}
Vport2  rf_out 0  dc 0 portnum 2 z0 50

* ------------------------------------------------------------------------------
* SoC side, test mode off and the test clock stopped
* ------------------------------------------------------------------------------

Vclk    clk 0      0
Vrst    rst_src 0  pwl(0 0 150n 0 151n {vdd})
Rrst    rst_src rst_n 1k
Vtest   test_en 0  0
Vpd     pd      0  0
Vstart  start 0    0
Vlevel  level 0    0.5
Vcode   code_level 0  {bank_code_typ}
Xcode   code_level bc0 bc1 bc2 bc3 vdd bank_code
Vbt0    bt0 0  0
Vbt1    bt1 0  0
Vbt2    bt2 0  0
Vbt3    bt3 0  {vdd}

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
save i(vsup) v(vdd)
tran 100p 600n 0 1n
meas tran supply_a avg i(vsup) from=500n to=600n
meas tran supply_v avg v(vdd) from=500n to=600n
let supply_mw = -1000 * supply_a * supply_v
echo "supply_mw = $&supply_mw"
.endc

.end
