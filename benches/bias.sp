* ==============================================================================
* bias.sp   Stage current against trim code
* ==============================================================================

.include benches/lib/coil.spice

* Coil values follow the first sizing of the core. At DC only their series
* loss matters, which degenerates M1 by a few millivolts.
.include benches/lib/board.spice

* ------------------------------------------------------------------------------
* Supply, reference and corner probe
* ------------------------------------------------------------------------------

Vsupply  vdd       0          dc {vdd}
Vmirror  vdd       vdd_bias   dc 0
Iref     vdd       iref       dc 200u
Bcorner  temp_probe 0         v=temper

* ------------------------------------------------------------------------------
* Trim bits and pd through kit buffers
* ------------------------------------------------------------------------------

Vt0      t0_drive  0          dc 0
Vt1      t1_drive  0          dc 0
Vt2      t2_drive  0          dc 0
Vt3      t3_drive  0          dc {vdd}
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

Xbias    iref t0 t1 t2 t3 pd vbias vdd_bias 0     bias_mirror
Xcore    rf_in gate src ld rf_out vbias vdd 0  lna_core

Vport    port      0          dc 0
Rport    port      rf_pad     50
Xlg      rf_pad    rf_in      coil l={lg}
Xls      src       ls_low     coil l={ls}
Vstage   ls_low    0          dc 0
Xld      vdd       ld         coil l={ld}
Rload    rf_out    0          50

* ------------------------------------------------------------------------------
* Headroom sense copies
* ------------------------------------------------------------------------------

* One finger at the terminal voltages of M1, of the replica's M1 and of its
* cascode. Their saturation voltages do not depend on device names, which
* extraction changes.
Eg1      g1        0          gate           0  1
Ed1      d1        0          xcore.drain1   0  1
Es1      s1        0          src            0  1
Xsense1  d1 g1 s1 0           sg13_lv_nmos   w=2.4u l=0.13u
Egr      gr        0          vbias          0  1
Edr      dr        0          xbias.drain_r  0  1
Xsenser  dr gr 0 0            sg13_lv_nmos   w=2.4u l=0.13u
Egc      gc        0          vdd            0  1
Edc      dc        0          xbias.stack    0  1
Esc      sc        0          xbias.drain_r  0  1
Xsensec  dc gc sc 0           sg13_lv_nmos   w=6u l=0.13u

.control

* ------------------------------------------------------------------------------
* Corner conditions
* ------------------------------------------------------------------------------

* Results go to the const plot, because each op opens a plot of its own.
op
let probe = v(temp_probe)
set temp_corner = "$&probe"
let probe = v(vdd)
set vdd_corner = "$&probe"
setplot const
let target = 5e-3
let sweep  = vector(16)

* ------------------------------------------------------------------------------
* Trim at 1.20 V and 27 C
* ------------------------------------------------------------------------------

* A part keeps the code fused at test, so the code is chosen at nominal
* supply and temperature and then judged at the corner.
option temp=27
alter vsupply dc = 1.2
let code = 0
while code < 16
  let level0 = 1.2 * (code - 2 * floor(code / 2))
  let level1 = 1.2 * (floor(code / 2) - 2 * floor(code / 4))
  let level2 = 1.2 * (floor(code / 4) - 2 * floor(code / 8))
  let level3 = 1.2 * floor(code / 8)
  alter vt0 dc = $&level0
  alter vt1 dc = $&level1
  alter vt2 dc = $&level2
  alter vt3 dc = $&level3
  op
  let probe = i(vstage)
  set stage = "$&probe"
  setplot const
  let sweep[code] = $stage
  let code = code + 1
end

let best = 0
let code = 1
while code < 16
  if abs(sweep[code] - target) < abs(sweep[best] - target)
    let best = code
  end
  let code = code + 1
end

* ------------------------------------------------------------------------------
* Judge at the corner
* ------------------------------------------------------------------------------

option temp=$temp_corner
alter vsupply dc = $vdd_corner
let code   = best
let level0 = $vdd_corner * (code - 2 * floor(code / 2))
let level1 = $vdd_corner * (floor(code / 2) - 2 * floor(code / 4))
let level2 = $vdd_corner * (floor(code / 4) - 2 * floor(code / 8))
let level3 = $vdd_corner * floor(code / 8)
alter vt0 dc = $&level0
alter vt1 dc = $&level1
alter vt2 dc = $&level2
alter vt3 dc = $&level3
op
let probe = i(vstage)
set stage_trim = "$&probe"
let probe = i(vmirror)
set mirror = "$&probe"
let probe = v(temp_probe)
set temp_check = "$&probe"
let probe = @n.xsense1.nsg13_lv_nmos[vds] - @n.xsense1.nsg13_lv_nmos[vdss]
set margin_m1 = "$&probe"
let probe = @n.xsenser.nsg13_lv_nmos[vds] - @n.xsenser.nsg13_lv_nmos[vdss]
set margin_replica = "$&probe"
let probe = @n.xsensec.nsg13_lv_nmos[vds] - @n.xsensec.nsg13_lv_nmos[vdss]
set margin_cascode = "$&probe"
let probe = v(xcore.drain1) - v(xbias.drain_r)
set drain_split = "$&probe"

alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = $vdd_corner
op
let probe = i(vstage)
set stage_untrim = "$&probe"

* ------------------------------------------------------------------------------
* Supply drift at the corner's process and temperature, trimmed code
* ------------------------------------------------------------------------------

* The stage current at the kept code at 1.08, 1.20 and 1.32 V, with the trim
* bits at the supply as the fuses drive them. The drift is the larger step
* from 1.20 V to either end, against the 5 mA target.
setplot const
let drift = vector(3)
let step = 0
while step < 3
  let supply = 1.08 + 0.12 * step
  alter vsupply dc = $&supply
  let level0 = supply * (code - 2 * floor(code / 2))
  let level1 = supply * (floor(code / 2) - 2 * floor(code / 4))
  let level2 = supply * (floor(code / 4) - 2 * floor(code / 8))
  let level3 = supply * floor(code / 8)
  alter vt0 dc = $&level0
  alter vt1 dc = $&level1
  alter vt2 dc = $&level2
  alter vt3 dc = $&level3
  op
  let probe = i(vstage)
  set stage_supply = "$&probe"
  setplot const
  let drift[step] = $stage_supply
  let step = step + 1
end

* Back at 1.20 V and 27 C the chosen code must repeat its sweep value,
* which shows that the mismatch sample and the temperature were restored.
option temp=27
alter vsupply dc = 1.2
let level0 = 1.2 * (code - 2 * floor(code / 2))
let level1 = 1.2 * (floor(code / 2) - 2 * floor(code / 4))
let level2 = 1.2 * (floor(code / 4) - 2 * floor(code / 8))
let level3 = 1.2 * floor(code / 8)
alter vt0 dc = $&level0
alter vt1 dc = $&level1
alter vt2 dc = $&level2
alter vt3 dc = $&level3
op
let probe = i(vstage)
set stage_repeat = "$&probe"
setplot const

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

let trim_code      = best
let stage_ma       = 1e3 * $stage_trim
let err_trim_pct   = 100 * abs($stage_trim - target) / target
let err_untrim_pct = 100 * abs($stage_untrim - target) / target
let mirror_ua      = 1e6 * $mirror
let repeat_pct     = 100 * abs($stage_repeat - sweep[best]) / target
let sweep_ma       = 1e3 * sweep
let drift_ma       = 1e3 * drift
let drift_step       = abs(drift - drift[1])
let supply_drift_pct = 100 * vecmax(drift_step) / target
print sweep_ma
print drift_ma
echo judged at $temp_check C and $vdd_corner V
echo trim_code = $&trim_code
echo stage_ma = $&stage_ma
echo err_trim_pct = $&err_trim_pct
echo err_untrim_pct = $&err_untrim_pct
echo mirror_ua = $&mirror_ua
echo repeat_pct = $&repeat_pct
echo supply_drift_pct = $&supply_drift_pct
let m1_margin_mv       = 1e3 * $margin_m1
let replica_margin_mv  = 1e3 * $margin_replica
let cascode_margin_mv  = 1e3 * $margin_cascode
let drain_split_mv     = 1e3 * $drain_split
echo m1_margin_mv = $&m1_margin_mv
echo replica_margin_mv = $&replica_margin_mv
echo cascode_margin_mv = $&cascode_margin_mv
echo drain_split_mv = $&drain_split_mv

.endc
.end
