* ==============================================================================
* cap_bank_check.sp   Bank capacitance against code
* ==============================================================================

.include benches/lib/bank_code.spice

Vsupply  vdd   0  dc {vdd}
Vgate    gate  0  dc 0 ac 1
Vcode    code_level  0  dc 0
Xcode    code_level  b0 b1 b2 b3 vdd  bank_code

Xbank    gate 0 b0 b1 b2 b3 vdd 0  cap_bank

.control

setplot const
let cap = vector(16)

* ------------------------------------------------------------------------------
* Sweep of all codes
* ------------------------------------------------------------------------------

let code = 0
while code < 16
  alter vcode dc = $&code
  ac lin 1 2.00e9 2.00e9
  let probe = imag(-i(vgate)) / (2 * pi * 2.00e9)
  set value = "$&probe"
  setplot const
  let cap[code] = $value
  destroy all
  let code = code + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

let cap_ff = 1e15 * cap
let lsb    = (cap_ff[15] - cap_ff[0]) / 15
let worst  = 0
let code   = 0
while code < 15
  let error = abs((cap_ff[code + 1] - cap_ff[code]) / lsb - 1)
  if error > worst
    let worst = error
  end
  let code = code + 1
end

let c_code0  = cap_ff[0]
let c_code8  = cap_ff[8]
let c_code15 = cap_ff[15]
print cap_ff
echo c_code0_ff = $&c_code0
echo c_code8_ff = $&c_code8
echo c_code15_ff = $&c_code15
echo lsb_ff = $&lsb
echo dnl_lsb = $&worst

.endc
.end
