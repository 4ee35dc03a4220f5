Model parameters of lna_core with its bias
* ==============================================================================
* model_core.sp   Admittances of lna_core at its operating point
* ==============================================================================

@HEADER@
.include benches/lib/board.spice

.csparam vsupply = {vdd}
.csparam f_rf    = {f_rf}
.csparam r_ld    = {2*3.14159265*f_rf*ld/q_coil}

* ------------------------------------------------------------------------------
* Supply, reference and bias trim at code 8
* ------------------------------------------------------------------------------

Vdd    vdd    0      {vdd}
Iref   vdd    iref   200u
Vbt0   bt0    0      0
Vbt1   bt1    0      0
Vbt2   bt2    0      0
Vbt3   bt3    0      {vdd}
Vpd    pd     0      0

Xbias  iref bt0 bt1 bt2 bt3 pd vbias vdd 0 bias_mirror
Xcore  rf_in gate src ld rf_out vbias vdd 0 lna_core

* ------------------------------------------------------------------------------
* Every pin of the core held by a source
* ------------------------------------------------------------------------------

* The gate and drain sources are set to the operating point below, so the
* bias resistor carries no current and ld sits below vdd by the drop on Ld
Vin    rf_in  0      dc 0     ac 0
Vgate  gate   0      dc 0.5   ac 0
Vsrc   src    0      dc 0     ac 0
Vld    ld     0      dc {vdd} ac 0
Vout   rf_out 0      dc 0     ac 0

.control
set noaskquit

* Operating point
let pass = 0
while pass < 4
  op
  let v_bias = v(vbias)
  let v_drain = vsupply + i(vld) * r_ld
  alter vgate dc = $&v_bias
  alter vld dc = $&v_drain
  destroy all
  let pass = pass + 1
end
op
let i_drain = -i(vld)
let v_bias = v(vbias)
echo "i_drain = $&i_drain"
echo "v_bias = $&v_bias"
destroy all

* One pin driven at a time, the current into every pin read
foreach drive vin vgate vsrc vld vout
  alter vin ac = 0
  alter vgate ac = 0
  alter vsrc ac = 0
  alter vld ac = 0
  alter vout ac = 0
  alter $drive ac = 1
  ac lin 1 $&f_rf $&f_rf
  foreach sense vin vgate vsrc vld vout
    let y = -i($sense)
    let y_re = real(y)
    let y_im = imag(y)
    echo "admittance $sense $drive $&y_re $&y_im"
  end
  destroy all
end
.endc

.end
