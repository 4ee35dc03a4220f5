* ==============================================================================
* bank_code.spice   Bank code split into its four bit levels
* ==============================================================================

* The code is the voltage on node code, and a bit is high at the supply on vdd
.subckt bank_code code b0 b1 b2 b3 vdd
Bb0    b0  0  v = v(vdd) * (nint(v(code)) - 2*floor(nint(v(code))/2))
Bb1    b1  0  v = v(vdd) * (floor(nint(v(code))/2) - 2*floor(nint(v(code))/4))
Bb2    b2  0  v = v(vdd) * (floor(nint(v(code))/4) - 2*floor(nint(v(code))/8))
Bb3    b3  0  v = v(vdd) * floor(nint(v(code))/8)
.ends bank_code
