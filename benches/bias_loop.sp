* ==============================================================================
* bias_loop.sp   Replica loop start-up and step response
* ==============================================================================

.include benches/lib/coil.spice

.include benches/lib/board.spice

* ------------------------------------------------------------------------------
* Supply and reference ramp together, then a 5 % step in iref
* ------------------------------------------------------------------------------

Vsupply  vdd       0          dc {vdd} pwl(0 0 1u {vdd})
Vmirror  vdd       vdd_bias   dc 0
Iref     vdd       iref       dc 200u ac 1 pwl(0 0 1u 200u 4u 200u 4.001u 210u)

* ------------------------------------------------------------------------------
* Trim bits and pd through kit buffers
* ------------------------------------------------------------------------------

Vt0      t0_drive  0          dc 0
Vt1      t1_drive  0          dc 0
Vt2      t2_drive  0          dc 0
Vt3      t3_drive  vdd        dc 0
Rt0      t0_drive  t0_in      1k
Rt1      t1_drive  t1_in      1k
Rt2      t2_drive  t2_in      1k
Rt3      t3_drive  t3_in      1k
Xbuf0    t0        t0_in      vdd  0  sg13g2_buf_1
Xbuf1    t1        t1_in      vdd  0  sg13g2_buf_1
Xbuf2    t2        t2_in      vdd  0  sg13g2_buf_1
Xbuf3    t3        t3_in      vdd  0  sg13g2_buf_1
Vpd      pd_drive  0          dc 0
Rpd      pd_drive  pd_in      1k
Xbufpd   pd        pd_in      vdd  0  sg13g2_buf_1

* ------------------------------------------------------------------------------
* Stage and bias
* ------------------------------------------------------------------------------

* AC probe into the replica loop, zero at DC
Iprobe   0         vbias      dc 0 ac 0

Xbias    iref t0 t1 t2 t3 pd vbias vdd_bias 0     bias_mirror
Xcore    rf_in gate src ld rf_out vbias vdd 0  lna_core

Vport    port      0          dc 0
Rport    port      rf_pad     50
Xlg      rf_pad    rf_in      coil l={lg}
Xls      src       ls_low     coil l={ls}
Vstage   ls_low    0          dc 0
Xld      vdd       ld         coil l={ld}
Rload    rf_out    0          50

.control

* ------------------------------------------------------------------------------
* Closed-loop transfer from iref to the stage
* ------------------------------------------------------------------------------

op
let stage_dc = i(vstage)
set stage_dc = "$&stage_dc"
ac dec 20 1k 1g
let gain = db(i(vstage))
meas ac gain_low find gain at=1k
meas ac gain_peak max gain
let peaking = gain_peak - gain_low
set peaking = "$&peaking"

alter @iref[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 1k 1g
let impedance = db(v(vbias))
meas ac impedance_low find impedance at=1k
meas ac impedance_peak max impedance
let impedance_peaking = impedance_peak - impedance_low
set impedance_peaking = "$&impedance_peaking"

* ------------------------------------------------------------------------------
* Power-up and step
* ------------------------------------------------------------------------------

tran 1n 8u
meas tran stage_up avg i(vstage) from=3.5u to=4u
meas tran stage_end avg i(vstage) from=7.5u to=8u
meas tran stage_max max i(vstage) from=4u to=8u
let overshoot = 100 * (stage_max - stage_end) / (stage_end - stage_up)
let startup_error = 100 * abs(stage_up - $stage_dc) / $stage_dc
let step_ratio = (stage_end - stage_up) / 10u
let level90 = stage_up + 0.9 * (stage_end - stage_up)
meas tran time90 when i(vstage)=$&level90 rise=1 from=4u
let settle_ns = 1e9 * (time90 - 4u)

echo peaking_db = $peaking
echo vbias_peaking_db = $impedance_peaking
echo settle_ns = $&settle_ns
echo overshoot_pct = $&overshoot
echo startup_error_pct = $&startup_error
echo step_gain = $&step_ratio

.endc
.end
