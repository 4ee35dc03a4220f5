Model parameters of cap_bank
* ==============================================================================
* model_bank.sp   Admittances of cap_bank at every code
* ==============================================================================

@HEADER@
.include benches/lib/board.spice
.include benches/lib/bank_code.spice

.csparam vsupply = {vdd}
.csparam f_rf    = {f_rf}

Vdd    vdd    0      {vdd}
Vcode  code_level   0      0
Xcode  code_level   b0 b1 b2 b3 vdd  bank_code

* Bits through the macro's kit buffers and wire loads, because the buffers'
* output resistance sets the AC level on the switch gates
Xbuf0  bank0  b0     vdd 0  sg13g2_buf_1
Xbuf1  bank1  b1     vdd 0  sg13g2_buf_1
Xbuf2  bank2  b2     vdd 0  sg13g2_buf_1
Xbuf3  bank3  b3     vdd 0  sg13g2_buf_1
XWk0   bank0  0      cparasitic c=2f
XWk1   bank1  0      cparasitic c=2f
XWk2   bank2  0      cparasitic c=2f
XWk3   bank3  0      cparasitic c=2f

Xbank  gate src bank0 bank1 bank2 bank3 vdd 0 cap_bank

* Gate at the core's bias, source at ground
Vgate  gate   0      dc @VBIAS@ ac 0
Vsrc   src    0      dc 0       ac 0

.control
set noaskquit
let code = 0
while code < 16
  alter vcode dc = $&code
  foreach drive vgate vsrc
    alter vgate ac = 0
    alter vsrc ac = 0
    alter $drive ac = 1
    ac lin 1 $&f_rf $&f_rf
    foreach sense vgate vsrc
      let y = -i($sense)
      let y_re = real(y)
      let y_im = imag(y)
      echo "admittance $&code $sense $drive $&y_re $&y_im"
    end
    destroy all
  end
  let code = code + 1
end
.endc

.end
