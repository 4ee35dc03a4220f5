* ==============================================================================
* bias_mirror_check.sp   Replica current against iref at code 8
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply, reference, code 8 on the trim pins and pd low
* ------------------------------------------------------------------------------

Vsupply  vdd       0          dc {vdd}
Vmirror  vdd       vdd_bias   dc 0
Iref     vdd       iref       dc 200u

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
* Block
* ------------------------------------------------------------------------------

Xbias    iref t0 t1 t2 t3 pd vbias vdd_bias 0  bias_mirror

* ------------------------------------------------------------------------------
* Level-shift current sense
* ------------------------------------------------------------------------------

* A copy of XQ at its terminal voltages. Net names hold in the extracted
* netlist, device names do not.
Vsense   vdd       vdd_sense  dc 0
Egq      gq        0          xbias.stack    0  1
Edq      dq        0          xbias.q_sw     0  1
Xsenseq  dq gq vdd_sense vdd_sense  sg13_lv_pmos  w=40u l=1u ng=4

.control
set num_threads=1
op

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

* The replica current is not on a pin. The supply carries the legs, the
* replica and three times the level-shift current (XQ, and its copies
* into sum and out of vbias, which XPD and XPO pass on). The leg current is
* taken as 33/32 of iref, which the legs copy at code 8, so a leg error is
* counted twice, once in the legs and once in the replica.
let reference    = 200e-6 * 33 / 32
let shift        = i(vsense)
let supply       = i(vmirror)
let replica      = supply - reference - 3 * shift
let mirror_error = 100 * abs(replica - reference) / reference
let supply_ua    = 1e6 * supply
let vbias_mv     = 1e3 * v(vbias)
echo supply_ua = $&supply_ua
let shift_ua     = 1e6 * shift
echo vbias_mv = $&vbias_mv
echo shift_ua = $&shift_ua
echo mirror_error = $&mirror_error

.endc
.end
