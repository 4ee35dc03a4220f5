Foslar tone gain after pd falls
* ==============================================================================
* wake.sp   Tone gain from the fall of pd
* ==============================================================================

.include benches/lib/coil.spice
.include benches/lib/board.spice
.include benches/lib/bank_code.spice
.include cells/foslar.spice

.param   a_tone  = 6.325e-3
.param   t_wake  = 20n
.csparam a_tone  = {a_tone}
.csparam t_wake  = {t_wake}
.csparam t_stop  = {t_wake + 1.01u}

* Both runs take the same step, so the step's error of about 0.05 dB in the
* gain cancels in their difference
.option reltol=1e-3 method=trap

* ------------------------------------------------------------------------------
* Supply, reference and ports
* ------------------------------------------------------------------------------

Vsup    vdd 0     dc {vdd}

* Vasleep at 1 holds pd high and the reference off until t_wake, and both
* change within 200 ps. At 0 the macro runs from the start.
Vasleep asleep 0  dc 0
Bhold   hold 0    v = v(asleep) * max(0, min(1, ({t_wake} + 200p - time) / 200p))
Bpd     pd_src 0  v = {vdd} * v(hold)
Rpd     pd_src pd 1k
Biref   vdd iref  i = 200u * (1 - v(hold))

* -40 dBm available from 50 ohm at 2.45 GHz
Vport1  p1 0      dc 0 sin(0 {a_tone} {f_rf}) portnum 1 z0 50
XLg     p1 rf_in  coil l={lg}
Cpad    rf_in 0   {c_pad}
XLs     src 0     coil l={ls}
XLd     vdd ld    coil l={ld}
Vport2  rf_out 0  dc 0 portnum 2 z0 50

* ------------------------------------------------------------------------------
* SoC side, test mode off
* ------------------------------------------------------------------------------

Vtest   test_en 0 0
Vclk    clk 0     0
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
save v(rf_out)

* Settled gain, from the operating point with pd low
tran 20p 30n 0 20p
meas tran settled_pp pp v(rf_out) from=10n to=30n
let settled_db = 20 * log10(settled_pp / a_tone)
echo "settled_db = $&settled_db"
set settled = $&settled_db

* Wake, from the operating point with pd high and the reference off. The run
* ends 1 us after pd falls, and the gain is read in windows of 10 ns.
alter vasleep dc = 1
tran 20p $&t_stop 0 20p
let window = 10n
let t_from = t_wake
let last_out = t_wake
let first_db = 0
while t_from + window le t_stop + 1p
  let t_to = t_from + window
  meas tran window_pp pp v(rf_out) from=$&t_from to=$&t_to
  let window_db = 20 * log10(window_pp / a_tone)
  if abs(window_db - $settled) gt 0.5
    let last_out = t_to
  end
  let t_from = t_to
end
let wake_time_ns = 1e9 * (last_out - t_wake)
let final_db = window_db - $settled
echo "wake_time_ns = $&wake_time_ns"
echo "final_offset_db = $&final_db"
.endc

.end
